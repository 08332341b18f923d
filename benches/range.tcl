#!/usr/bin/env tclsh
# Tuning range: corner and Q at vtune = 0 and vtune = VDD, doubler running.

source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::guard range {
    bench::open_deck range {.option klu}
    set ends [bench::tuning_ends]
    set low [dict get $ends low]
    set high [dict get $ends high]
}

# FIGURES
bench::figure fc_lo_khz [expr {[dict get $low fc] / 1000.0}]
bench::figure q_lo [dict get $low q]
bench::figure fc_hi_khz [expr {[dict get $high fc] / 1000.0}]
bench::figure q_hi [dict get $high q]
bench::figure h0_lo [dict get $low h0]
bench::figure h0_hi [dict get $high h0]
foreach end {low high} {
    set run [set $end]
    bench::figure v1_cm_mv [expr {1000 * [dict get $run v1_cm]}]
    bench::figure vout_cm_mv [expr {1000 * [dict get $run vout_cm]}]
    bench::figure cm_diff_mv [expr {1000 * abs([dict get $run v1_cm] - [dict get $run vout_cm])}]
    bench::note "$end end: fit misfit [format %.2g [dict get $run misfit]] of a0"
}
