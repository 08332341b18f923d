#!/usr/bin/env tclsh
# Tuning range: corner and Q at vtune = 0 and vtune = VDD, doubler running.

source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::guard range {
    bench::open_deck range {.option klu}
    # The low end keeps 0.5 ms to settle and a 1 ms window, since its corner falls to 1.4 kHz
    # at ss_cold; 0.4 ms and 0.5 ms there read Q 7% low.
    set low [bench::two_tone 0.0 {2000 5000} 0.25e-6 0.5e-3 1e-3]
    set high [bench::two_tone $bench::vdd {8000 16000} 0.25e-6 0.3e-3 0.25e-3]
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
