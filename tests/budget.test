package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl budget.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# PELGROM SIGMA

set excerpt [budget::slurp [file join $cases kit_excerpt.spice]]
set test [budget::read_models $excerpt $excerpt]

test sigma-excerpt-long "2 mV*um over sqrt(2 x 8), size factor 1" -body {
    near [budget::sigma $test test_fet 2 8 1 1] 5.0e-4 1e-9
} -result 1

test sigma-excerpt-short "the size factor (0.5*8/l + 0.5) is 1.5 at L = 4" -body {
    near [budget::sigma $test test_fet 2 4 1 1] 1.06066e-3 1e-5
} -result 1

test sigma-excerpt-mult "mult = 4 halves the sigma" -body {
    near [budget::sigma $test test_fet 2 8 1 4] 2.5e-4 1e-9
} -result 1

test sigma-no-delvto "a subcircuit without delvto fails" -body {
    budget::sigma $test no_delvto 1 1 1 1
} -returnCodes error -result {no_delvto sets no delvto}

test sigma-no-mismatch "a delvto without a mismatch draw fails" -body {
    budget::sigma $test no_mismatch 1 1 1 1
} -returnCodes error -match glob -result {*holds no threshold mismatch term}

test sigma-not-linear "a delvto that is not linear in its draw fails" -body {
    budget::sigma $test squared 1 1 1 1
} -returnCodes error -match glob -result {*not linear in its draw}

test sigma-garbled "a garbled .param line fails once that subcircuit is used" -body {
    budget::sigma $test garbled 1 1 1 1
} -returnCodes error -match glob -result {garbled: garbled .param word*}

test sigma-unknown "a model that the kit lacks fails" -body {
    budget::sigma $test sky130_fd_pr__nfet_05v0_nvt 1 1 1 1
} -returnCodes error -result {the kit has no subcircuit sky130_fd_pr__nfet_05v0_nvt}

test sigma-no-size "a size that is no number fails" -body {
    budget::sigma $test test_fet 2 {} 1 1
} -returnCodes error -match glob -result {*l =  is not a size}

# the kit's own files: slopes and factors worked by hand from their text
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
set models [budget::read_models [budget::slurp [file join $kit models_fet.spice]] \
    [budget::slurp [file join $kit models_global.spice]]]

test sigma-kit-nfet "nfet_01v8 W 5 L 8: 3.356 mV*um / sqrt(40) x 1.0 x 1.014 x 1.0004" -body {
    near [budget::sigma $models sky130_fd_pr__nfet_01v8 5 8 5 1] 5.382742e-4 1e-5
} -result 1

test sigma-kit-nfet-small "nfet_01v8 W 0.42 L 0.15, where the size factors give 4.15" -body {
    near [budget::sigma $models sky130_fd_pr__nfet_01v8 0.42 0.15 1 1] 5.544635e-2 1e-5
} -result 1

test sigma-kit-pfet-lvt "pfet_01v8_lvt W 13 L 4: 10.89 mV*um / sqrt(52), no size factor" -body {
    near [budget::sigma $models sky130_fd_pr__pfet_01v8_lvt 13 4 1 1] 1.510171e-3 1e-5
} -result 1

test sigma-kit-pfet-lvt-mult "pfet_01v8_lvt W 13 L 4, mult 2" -body {
    near [budget::sigma $models sky130_fd_pr__pfet_01v8_lvt 13 4 1 2] 1.067852e-3 1e-5
} -result 1

# GATE SOURCES

set stage [budget::gate_sources [budget::slurp [file join $cases gain_stage.spice]]]

test gate-rewrite "each gate moves behind its own source, the bracketed name is renamed" -body {
    lrange [split [dict get $stage text] \n] 0 7
} -result {{.subckt stage a b out} {xma 0 xma_gate out 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 mult=1 m=1} {vsens_xma a xma_gate 0} {xmb_1_ out xmb_1__gate 0 0 sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 mult=1 m=1} {vsens_xmb_1_ b xmb_1__gate 0} {rout out 0 1k} .ends {.subckt sky130_fd_pr__nfet_01v8 d g s b}}

test gate-devices "the devices as written and as simulated" -body {
    lmap device [dict get $stage devices] {
        list [dict get $device cell] [dict get $device name] [dict get $device instance] [dict get $device model] [dict get $device source]
    }
} -result {{stage xma xma sky130_fd_pr__nfet_01v8 vsens_xma} {stage {xmb[1]} xmb_1_ sky130_fd_pr__pfet_01v8_lvt vsens_xmb_1_}}

test gate-quoted-values "quoted values with spaces stay whole" -body {
    set text ".subckt c a b\nxm a b a b sky130_fd_pr__nfet_01v8 l=1 w=2 ad='int((nf+1)/2) * W/nf * 0.29'\n+ mult=2\n.ends\n"
    set result [budget::gate_sources $text]
    list [lindex [split [dict get $result text] \n] 1] [dict get [lindex [dict get $result devices] 0] mult]
} -result {{xm a xm_gate a b sky130_fd_pr__nfet_01v8 l=1 w=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=2} 2}

test gate-collision "a node already named like the new gate node fails" -body {
    budget::gate_sources ".subckt c a b\nxm a b a b sky130_fd_pr__nfet_01v8 l=1 w=1\nr1 xm_gate 0 1k\n.ends\n"
} -returnCodes error -result {xm_gate is already used in c}

test gate-plain-mosfet "a plain MOSFET line fails" -body {
    budget::gate_sources ".subckt c a b\nm1 a b 0 0 nmos l=1 w=1\n.ends\n"
} -returnCodes error -match glob -result {m1 is a plain MOSFET line*}

test gate-three-nodes "a kit MOSFET with three nodes fails" -body {
    budget::gate_sources ".subckt c a b\nxm a b 0 sky130_fd_pr__nfet_01v8 l=1 w=1\n.ends\n"
} -returnCodes error -result {xm has 3 nodes, not 4}

test gate-mult-expression "a mult that is no plain number fails" -body {
    budget::gate_sources ".subckt c a b\nxm a b 0 0 sky130_fd_pr__nfet_01v8 l=1 w=1 mult={k}\n.ends\n"
} -returnCodes error -result {xm has mult={k}, which is no plain number}

test gate-unbalanced "an unbalanced quote fails" -body {
    budget::gate_sources ".subckt c a b\nxm a b 0 0 sky130_fd_pr__nfet_01v8 l=1 w='2\n.ends\n"
} -returnCodes error -match glob -result {unbalanced quote or brace*}

test gate-no-mosfet "a netlist without kit MOSFETs fails" -body {
    budget::gate_sources ".subckt c a b\nr1 a b 1k\n.ends\n"
} -returnCodes error -result {the netlist holds no kit MOSFET}

# HIERARCHY AND BLOCKS

set cells [budget::gate_sources [budget::slurp [file join $cases channel_cells.spice]]]
set paths [budget::hierarchy [list [budget::slurp [file join $cases channel_levels.spice]] [dict get $cells text]]]
set found [budget::devices $paths [dict get $cells cells] [dict get $cells devices]]

test hierarchy-devices "every MOSFET of every instance of the cell, under its block" -body {
    lsort -index 0 [lmap {path device} $found { list $path [dict get $device block] [dict get $device vector] }]
} -result {{xdut.xcell.xm1 xdut.xcell v.xdut.xcell.vsens_xm1} {xdut.xcell.xm2 xdut.xcell v.xdut.xcell.vsens_xm2} {{xdut.xcore.xgm[1].xm1} {xdut.xcore.xgm[1]} {v.xdut.xcore.xgm[1].vsens_xm1}} {{xdut.xcore.xgm[1].xm2} {xdut.xcore.xgm[1]} {v.xdut.xcore.xgm[1].vsens_xm2}} {xdut.xfront.xtia.xm1 xdut.xfront.xtia v.xdut.xfront.xtia.vsens_xm1} {xdut.xfront.xtia.xm2 xdut.xfront.xtia v.xdut.xfront.xtia.vsens_xm2}}

test hierarchy-kit-devices "kit instances are listed with their subcircuit" -body {
    dict get $paths xdut.xcore.xr
} -result sky130_fd_pr__res_high_po_0p35

test block-of-resistor "a device in a level lies in no cell" -body {
    budget::block xdut.xcore.xr $paths [dict get $cells cells]
} -returnCodes error -result {xdut.xcore.xr lies in no cell}

test block-of-capacitor "a cell without MOSFETs is a block too" -body {
    budget::block xdut.xfront.xcap.xc1 $paths [dict get $cells cells]
} -result xdut.xfront.xcap

# SENSITIVITY READ-BACK

set scratch [makeDirectory sens]
set copy [file join $scratch gated.spice]
set channel [open $copy w]
puts -nonewline $channel [dict get $stage text]
close $channel
set deck [file join $scratch stage.sp]
set channel [open $deck w]
puts $channel "gain stage for the sensitivity tests\n.include $copy\nxdut in1 in2 out stage\nvin1 in1 0 0.4\nvin2 in2 0 0.1\n.end"
close $channel

test sens-gain-stage "d v(out) / d Vt is -3 for the first gate and +2 for the second" -body {
    set result [budget::sensitivities $deck {} v(out) {v.xdut.vsens_xma v.xdut.vsens_xmb_1_} {v(out)} $scratch]
    list [dict get $result sens v.xdut.vsens_xma] [dict get $result sens v.xdut.vsens_xmb_1_] \
        [near [dict get $result probes v(out)] 1.0 1e-9]
} -result {-3.0 2.0 1}

test sens-missing-source "a source that the circuit lacks fails" -body {
    budget::sensitivities $deck {} v(out) {v.xdut.vsens_xma v.xdut.vsens_nowhere} {v(out)} $scratch
} -returnCodes error -match glob -result {ngspice in the sens run: *vsens_nowhere is not available*}

test sens-flood-accepted "the kit's sens messages pass" -body {
    budget::check_sens_output \
        "GET ERROR: BSIM4v5:xdut.xgm:nshort_model.29:m.xdut.xgm.msky130_fd_pr__nfet_01v8 -> mparam lvtl (436)\nNo. of Data Rows : 1" \
        "Fatal error: BSIM4v5: mosfet xa.xm2:pshort_model.29, model m.xa.xm2.msky130_fd_pr__pfet_01v8: Effective channel width for C-V <= 0"
} -result {}

test sens-other-error "any other error line fails" -body {
    budget::check_sens_output "No. of Data Rows : 1" "Error: singular matrix: check node xdut.v1p"
} -returnCodes error -match glob -result {ngspice in the sens run: Error: singular matrix*}

# NOISE CONTRIBUTIONS

proc noise_plot {values} {
    set names [dict keys $values]
    set data [dict map {name value} $values { list $value }]
    return [dict create plot "Integrated Noise - V^2 or A^2" names $names data $data points 1]
}

test noise-per-device "body and head of one resistor add, MOS and bench entries keep their names" -body {
    set noise [budget::noise_contributions [noise_plot {
        onoise_total 10.0
        onoise_total.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8 6.0
        onoise_total_r.xdut.xtia.xr1.rbody 2.5
        onoise_total_r.xdut.xtia.xr1.rhead 0.5
        onoise_total_rpd 1.0
        inoise_total 3.0
    }]]
    list [dict get $noise devices] [dict get $noise models]
} -result {{xdut.xgm.xm1 6.0 xdut.xtia.xr1 3.0 bench.rpd 1.0} {xdut.xgm.xm1 sky130_fd_pr__nfet_01v8}}

test noise-negative "a negative contribution fails" -body {
    budget::noise_contributions [noise_plot {onoise_total 1.0 onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5 -1.0 onoise_total_rpd 2.0}]
} -returnCodes error -result {negative or nan contributions: xdut.xm1 -1.0}

test noise-short "devices that do not add up to the total fail" -body {
    budget::noise_contributions [noise_plot {onoise_total 2.0 onoise_total_rpd 1.0}]
} -returnCodes error -match glob -result {the devices add up to 1 V2, the total is 2 V2}

test noise-wrong-plot "a plot other than the integrated one fails" -body {
    budget::noise_contributions [dict create plot "Noise Spectral Density Curves" names {} data {}]
} -returnCodes error -match glob -result {expected the integrated noise plot*}

# SHARES

test rss-by-block "3 and 4 in one block give 5, ahead of 2 in another" -body {
    budget::rss_by_block {a 3.0 b 4.0 c 2.0} {a x b x c y}
} -result {{x 5.0} {y 2.0}}

test rss-by-block-other-order "the larger block comes first in either order" -body {
    budget::rss_by_block {c 2.0 a 3.0 b 4.0} {a y b y c x}
} -result {{y 5.0} {x 2.0}}

test rss-sign "a negative share adds as its square" -body {
    budget::rss {-3.0 4.0}
} -result 5.0

test rss-no-block "a share without a block fails" -body {
    budget::rss_by_block {a 1.0} {}
} -returnCodes error -result {no block for a}

test rss-not-a-number "a share that is no number fails" -body {
    budget::rss_by_block {a nan} {a x}
} -returnCodes error -match glob -result {share of a is not a number*}

test largest-both-orders "the largest share comes first in both orders" -body {
    list [budget::largest {a 1.0 b 2.0}] [budget::largest {b 2.0 a 1.0}]
} -result {{{b 2.0} {a 1.0}} {{b 2.0} {a 1.0}}}

# RUN RESULTS

set tables [makeDirectory tables]

test table-read "a written table reads back as rows of dicts" -body {
    set path [file join $tables good.tsv]
    budget::write_table $path {device share_na} {{xm1 3.5} {{xm2[1]} 1.5}}
    budget::read_table $path {device share_na}
} -result {{device xm1 share_na 3.5} {device {xm2[1]} share_na 1.5}}

test table-short-row "a row with a missing field fails" -body {
    set path [file join $tables short.tsv]
    set channel [open $path w]
    puts $channel "device\tshare_na\nxm1"
    close $channel
    budget::read_table $path {device share_na}
} -returnCodes error -match glob -result {*a row has 1 fields, not 2*}

test table-no-column "a table without a column asked for fails" -body {
    set path [file join $tables good.tsv]
    budget::read_table $path {device sigma_mv}
} -returnCodes error -match glob -result {*has no column sigma_mv}

test table-missing "a missing table fails" -body {
    budget::read_table [file join $tables none.tsv] {device}
} -returnCodes error -match glob -result {*no such file*}

test figures-missing "a log without a figure asked for fails" -body {
    set path [file join $tables command.log]
    set channel [open $path w]
    puts $channel "note: a note\nios_ua = 0.25\nvos_mv = nan"
    close $channel
    list [dict get [budget::read_figures $path ios_ua] ios_ua] [catch {budget::read_figures $path {ios_ua vos_mv}} message] $message
} -result [list 0.25 1 "[file join $tables command.log] has no figure vos_mv"]

cleanupTests
