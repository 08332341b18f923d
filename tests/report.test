package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl report.tcl]

set scratch [makeDirectory report]
file mkdir [file join $scratch signoff]

proc config_file {name text} {
    global scratch
    return [makeFile $text $name [file join $scratch signoff]]
}

# Run folder of a bench with the cells that signoff gave it.
proc cells_file {bench run text} {
    global scratch
    set folder [file join $scratch spec $bench $run]
    file mkdir $folder
    makeFile $text cells.spice $folder
}

config_file limits.toml {kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "fc_low"
figure = "range.fc_lo_khz"
max = 3.0
about = "corner at vtune = 0"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_db"
max = -42.0
stretch = true
about = "THD, stretch goal"   # same run
}
config_file main.toml {include = "signoff/limits.toml"

[library]
cells = ["heilo_gm"]

[[bench]]
name = "range"
command = "tclsh benches/range.tcl"

[[spec]]
name = "node_g_v1"
figure = "nodes.g_v1_ns"
max = 12.0

[[spec]]
name = "model_fc"
figure = "model.fc_err_pct"
max = 5.0
}

cells_file range tt "* The cells of bench range\n* heilo_core, extracted by Magic\n.subckt heilo_core a b\n.ends\n* heilo_tia\n.subckt heilo_tia a b\n.ends\n"
cells_file nodes ss_cold "* The cells of bench nodes\n* heilo_gm\n.subckt heilo_gm a b\n.ends\n"
cells_file nodes tt "* The cells of bench nodes\n* heilo_gm\n.subckt heilo_gm a b\n.ends\n"
cells_file thd tt "* The cells of bench thd\n* heilo_core, extracted by Magic\n.subckt heilo_core a b\n.ends\n"
cells_file stab tt "* The cells of bench stab\n"

# CONFIGURATION

test spec-rows-known "rows of the included file come first, with their figure, about and stretch" -body {
    lmap row [report::spec_rows signoff/main.toml $scratch] {
        list [dict get $row name] [dict get $row figure] [dict get $row about] [dict get $row stretch]
    }
} -result {{fc_low range.fc_lo_khz {corner at vtune = 0} 0} {thd_stretch thd.thd_db {THD, stretch goal} 1} {node_g_v1 nodes.g_v1_ns {} 0} {model_fc model.fc_err_pct {} 0}}

test spec-rows-missing "a missing configuration fails" -body {
    report::spec_rows signoff/none.toml $scratch
} -returnCodes error -match glob -result {no configuration *none.toml}

test spec-rows-no-figure "a row without its figure fails" -body {
    config_file nofigure.toml "\[\[spec\]\]\nname = \"iq\"\nmax = 60.0\n"
    report::spec_rows signoff/nofigure.toml $scratch
} -returnCodes error -match glob -result {*the \[\[spec\]\] at line 1 has no figure}

test spec-rows-garbled "a line that is not key = value fails" -body {
    config_file garbled.toml "\[\[spec\]\]\nname = \"iq\"\nfigure iq.idd_ua\n"
    report::spec_rows signoff/garbled.toml $scratch
} -returnCodes error -match glob -result {*line 3: 'figure iq.idd_ua' is not key = value}

test spec-rows-unterminated "an unterminated string fails" -body {
    config_file open.toml "\[\[spec\]\]\nname = \"iq\nfigure = \"iq.idd_ua\"\n"
    report::spec_rows signoff/open.toml $scratch
} -returnCodes error -match glob -result {*line 2: unterminated string*}

# FIGURES

test text-known "worst figure, unit, limit and corner" -body {
    report::parse_text "1.73172 kHz (at most 3) at ff_cold; 4 values from 0.87862 to 1.7317"
} -result {value 1.73172 unit kHz limit {at most 3} where ff_cold}

test text-no-unit "a figure with no unit and two bounds" -body {
    report::parse_text "0.653982 (at least 0.6363, at most 0.7777) at ss_cold; 4 values from 0.65398 to 0.67101"
} -result {value 0.653982 unit {} limit {at least 0.6363, at most 0.7777} where ss_cold}

test text-statistic "a negative figure taken as a statistic keeps its sign and where" -body {
    report::parse_text "-0.3236534 uA (at least -0.4, at most 0.4) at tt, 3sigma of 30 samples; 2 values from -0.32365 to 0.26425"
} -result {value -0.3236534 unit uA limit {at least -0.4, at most 0.4} where {tt, 3sigma of 30 samples}}

test text-sample "a sample as the worst place" -body {
    dict get [report::parse_text "70.9006 kOhm (at least 76, at most 84) at tt sample 29; 30 values from 70.901 to 85.161, 6 outside"] where
} -result {tt sample 29}

test text-garbled "text that is not a figure fails" -body {
    list [catch {report::parse_text "there is no \[\[bench\]\] named model yet"}] \
        [catch {report::parse_text "fast kHz (at most 3) at tt"}] \
        [catch {report::parse_text "1.7 kHz (below 3) at tt"}] \
        [catch {report::parse_text "1.7 kHz at tt"}]
} -result {1 1 1 1}

# NETLIST

test netlist-mixed "an extracted core with schematic blocks says so" -body {
    report::netlist [file join $scratch spec] range
} -result {heilo_core extracted, other blocks schematic}

test netlist-kinds "schematic, extracted, model and not run" -body {
    list [report::netlist [file join $scratch spec] nodes] [report::netlist [file join $scratch spec] thd] \
        [report::netlist [file join $scratch spec] model] [report::netlist [file join $scratch spec] gain]
} -result {schematic {extracted layout} model {not run}}

test netlist-no-cells "a run whose cells hold no subcircuit fails" -body {
    report::netlist [file join $scratch spec] stab
} -returnCodes error -match glob -result {*holds no cell}

test netlist-missing-file "a run without cells.spice fails" -body {
    file mkdir [file join $scratch spec iq tt]
    report::netlist [file join $scratch spec] iq
} -returnCodes error -match glob -result {the iq run * has no cells.spice}

# DATASHEET ROWS

set report {
    name main verdict OPEN
    checks {spec {
        items {
            {name fc_low status pass text {1.73172 kHz (at most 3) at ff_cold; 4 values from 0.87862 to 1.7317}}
            {name node_g_v1 status fail text {14.2 nS (at most 12) at ss_hot; 4 values from 1.1 to 14.2} pending {the v1 outputs}}
            {name model_fc status fail text {there is no [[bench]] named model yet} pending {not built}}
        }
        notes {
            {heilo_tia: simulated from the SPICE netlist, with no layout extracted}
            {stretch row thd_stretch, met on the schematic: -56.4148 dB (at most -42) at ss_cold; 4 values from -60.598 to -56.415}
        }
    }}
}

test rows-known "every row in the configuration's order, stretch rows from the notes" -body {
    lmap row [report::datasheet_rows $report [report::spec_rows signoff/main.toml $scratch] [file join $scratch spec]] {
        list [dict get $row name] [dict get $row worst] [dict get $row limit] [dict get $row where] \
            [dict get $row netlist] [dict get $row status]
    }
} -result {{fc_low {1.73172 kHz} {at most 3} ff_cold {heilo_core extracted, other blocks schematic} met} {thd_stretch {-56.4148 dB} {at most -42} ss_cold {extracted layout} {met (stretch)}} {node_g_v1 {14.2 nS} {at most 12} ss_hot schematic {missed (pending)}} {model_fc {not measured (there is no [[bench]] named model yet)} {} {} model {missed (pending)}}}

test rows-missing "a configuration row that the report does not hold fails" -body {
    set short $report
    dict set short checks spec notes {}
    report::datasheet_rows $short [report::spec_rows signoff/main.toml $scratch] [file join $scratch spec]
} -returnCodes error -result {the report holds no figure for row thd_stretch}

test rows-unknown "a report row that the configuration does not name fails" -body {
    set long $report
    dict set long checks spec items [concat [dict get $report checks spec items] \
        [list {name iq status pass text {43.9 uA (at most 60) at tt}}]]
    report::datasheet_rows $long [report::spec_rows signoff/main.toml $scratch] [file join $scratch spec]
} -returnCodes error -result {the report has a row iq that the configuration does not name}

test rows-met-without-figure "a met row whose text gives no figure fails" -body {
    set odd $report
    dict set odd checks spec items [list {name fc_low status pass text {measured}} \
        {name node_g_v1 status pass text {1 nS (at most 12) at tt}} {name model_fc status pass text {1 % (at most 5) at tt}}]
    report::datasheet_rows $odd [report::spec_rows signoff/main.toml $scratch] [file join $scratch spec]
} -returnCodes error -result {row fc_low is met with no figure: 'measured'}

test report-garbled "a report that is not JSON, or has no spec items, fails" -body {
    set bad [makeFile "\x7b\"name\": \"heilo\", " bad.json $scratch]
    set empty [makeFile "\x7b\"name\": \"heilo\", \"checks\": \x7b\x7d\x7d" empty.json $scratch]
    list [catch {report::read $bad} one] [string match "*is not JSON*" $one] \
        [catch {report::read $empty} two] [string match "*has no spec items" $two] \
        [catch {report::read [file join $scratch none.json]}]
} -result {1 1 1 1 1}

cleanupTests
