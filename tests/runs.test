package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl meas.tcl]
source [file join $here .. tcl runs.tcl]
set scratch [makeDirectory runs]

# FIGURES

set printed "netlist: heilo_gm
pump ss_cold: ripple_mv=0.54, gap_ns=12.5, settle_us=-3e-2
row vgate_ripple, met on the schematic: 0.54 mV (at most 5) at ss_cold
settle ss_cold: t_us=62.8, t_us=71.2, fc_set_khz=6.01"

test figures-known "figures of one bench at one corner, by name" -body {
    set figures [runs::figures $printed pump ss_cold]
    list [dict get $figures ripple_mv] [dict get $figures gap_ns] [dict get $figures settle_us]
} -result {0.54 12.5 -3e-2}

test figures-repeated "a figure printed twice keeps both values, and the worst picks either order" -body {
    set figures [runs::figures $printed settle ss_cold]
    set swapped [dict create t_us {71.2 62.8}]
    list [dict get $figures t_us] [runs::figure $figures t_us max] [runs::figure $swapped t_us max] \
        [runs::figure $figures t_us min] [runs::figure $swapped t_us min]
} -result {{62.8 71.2} 71.2 71.2 62.8 62.8}

test figures-range "a figure that signoff sim sums up as least..greatest keeps both ends" -body {
    set figures [runs::figures "range tt: fc_lo_khz=1.2725, cm_diff_mv=0.22199..0.46865, t_us=-1.5e-3..2e+01" range tt]
    list [dict get $figures fc_lo_khz] [dict get $figures cm_diff_mv] [dict get $figures t_us]
} -result {1.2725 {0.22199 0.46865} {-1.5e-3 2e+01}}

test figures-range-garbled "a range with a garbled end fails" -body {
    runs::figures "range tt: cm_diff_mv=0.2..x" range tt
} -returnCodes error -match glob -result {figures: cm_diff_mv of range at tt is x*}

test figures-other-corner "a line of another corner is not read" -body {
    runs::figures $printed pump tt
} -returnCodes error -match glob -result {figures: signoff sim printed no line for pump at tt}

test figures-garbled "a garbled pair fails" -body {
    runs::figures "thd tt: thd_db=-59.3, spur_dbc" thd tt
} -returnCodes error -match glob -result {figures: ' spur_dbc' in the line*}

test figures-not-number "a value that is not a number fails" -body {
    runs::figures "thd tt: thd_db=nan" thd tt
} -returnCodes error -match glob -result {figures: thd_db of thd at tt is nan*}

test figure-missing "asking for a figure that was not printed fails" -body {
    runs::figure [runs::figures $printed pump ss_cold] spur_dbc
} -returnCodes error -match glob -result {figure: no spur_dbc among ripple_mv*}

# AGREEMENT

test agrees-relative "ripple within 10% agrees, 12% or a factor of 2 does not, in both orders" -body {
    list [runs::agrees 0.35 0.32 relative 0.1] [runs::agrees 0.32 0.35 relative 0.1] \
        [runs::agrees 0.36 0.32 relative 0.1] [runs::agrees 0.32 0.36 relative 0.1] \
        [runs::agrees 0.64 0.32 relative 0.1] [runs::agrees -0.32 0.32 relative 0.1]
} -result {1 1 0 0 0 0}

test agrees-decibel "THD within 1 dB agrees, 2 dB or a swapped sign does not, in both orders" -body {
    list [runs::agrees -59.3 -60.2 decibel 1.0] [runs::agrees -60.2 -59.3 decibel 1.0] \
        [runs::agrees -58.0 -60.0 decibel 1.0] [runs::agrees -60.0 -58.0 decibel 1.0] \
        [runs::agrees 59.3 -59.3 decibel 1.0]
} -result {1 1 0 0 0}

test agrees-garbled "a value that is not a number, or an unknown kind, fails" -body {
    list [catch {runs::agrees x 0.3 relative 0.1}] [catch {runs::agrees 0.3 0.3 percent 0.1}] \
        [catch {runs::agrees 0.3 0.0 relative 0.1}]
} -result {1 1 1}

# DECKS AND OVERLAY

test deck-line-replaced "one tran line is replaced and the rest kept" -body {
    set source [makeFile "Title\nvdd vdd 0 1\n.control\ntran 2n 100u\n.endc\n.end" pump.sp $scratch]
    set target [runs::deck_with $source [file join $scratch pump_5n.sp] "tran 2n 100u" "tran 5n 100u"]
    set channel [open $target]
    set text [read $channel]
    close $channel
    list [string first "tran 5n 100u" $text] [string first "tran 2n" $text] [llength [split [string trim $text] "\n"]]
} -result {27 -1 6}

test deck-line-missing "a line that is not there, or is there twice, fails" -body {
    set source [makeFile "Title\ntran 2n 100u\ntran 2n 100u\n.end" twice.sp $scratch]
    list [catch {runs::deck_with $source [file join $scratch a.sp] "tran 1n 100u" "tran 5n 100u"} message] $message \
        [catch {runs::deck_with $source [file join $scratch b.sp] "tran 2n 100u" "tran 5n 100u"}]
} -match glob -result {1 {deck_with: 'tran 1n 100u' occurs 0 times*} 1}

test overlay-corner "a crossing is written as a corner of a configuration that includes the project's" -body {
    set path [runs::overlay [file join $scratch heilo.toml] \
        {x_hv {process ss vdd 1.65 temp 0 res low cap low}} {pump_5n build/pump_5n.sp}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match {include = "signoff/heilo.toml"*} $text] [string match "*vdd = 1.650\ntemp = 0\nres = \"low\"*" $text] \
        [string match {*deck = "build/pump_5n.sp"*} $text]
} -result {1 1 1}

test overlay-incomplete "a corner without its passives fails" -body {
    runs::overlay [file join $scratch bad.toml] {x {process ss vdd 1.65 temp 0}} {}
} -returnCodes error -match glob -result {overlay: corner x has no res}

removeDirectory runs
cleanupTests
