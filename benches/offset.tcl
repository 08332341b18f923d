#!/usr/bin/env tclsh
# Input-referred offset at the 3 kHz setting, held circuit, one mismatch sample a run.

source [file join [file dirname [info script]] .. tcl bench.tcl]

# DC sweep of ipd about 2.5 uA at the held setting's vgate. Returns the held transresistance,
# the pin currents and common modes at the middle point, and the output there.
proc sweep {vgate} {
    session::send "alter vhold dc=$vgate"
    session::send "dc ipd 2u 3u 0.5u"
    set plot [bench::write {v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) i(vpin_pd) i(vpin_set)}]
    set out [bench::difference $plot v(outp) v(outn)]
    if {[llength $out] != 3} { error "the sweep gave [llength $out] points, not 3" }
    return [meas::held_offset $out [meas::vector $plot i(vpin_pd)] [meas::vector $plot i(vpin_set)] \
        [bench::average $plot v(xdut.v1p) v(xdut.v1n)] [bench::average $plot v(outp) v(outn)]]
}

bench::guard offset {
    bench::open_held offset 1
    set low [bench::find_held_setting 3000.0]
    set lowSweep [sweep [dict get $low vgate]]
    set high [bench::find_held_setting 6000.0]
    set highSweep [sweep [dict get $high vgate]]
    set lowOverdrive [bench::overdrive [dict get $low vgate]]
    set highOverdrive [bench::overdrive [dict get $high vgate]]
}

# FIGURES
bench::figure ios_ua [expr {1e6 * [dict get $lowSweep ios]}]
bench::figure vos_mv [expr {1000 * [dict get $lowSweep vos]}]
bench::figure ipd_pin_ua [expr {1e6 * [dict get $lowSweep ipd]}]
bench::figure iset_pin_ua [expr {1e6 * [dict get $lowSweep iset]}]
bench::figure rt_3k_kohm [expr {[dict get $lowSweep rt] / 1000.0}]
bench::figure rt_6k_kohm [expr {[dict get $highSweep rt] / 1000.0}]
foreach run [list $lowSweep $highSweep] {
    bench::figure v1_cm_mv [expr {1000 * [dict get $run v1_cm]}]
    bench::figure vout_cm_mv [expr {1000 * [dict get $run vout_cm]}]
    bench::figure cm_diff_mv [expr {1000 * abs([dict get $run v1_cm] - [dict get $run vout_cm])}]
}
bench::figure vgate_3k_v [dict get $low vgate]
bench::figure vgate_6k_v [dict get $high vgate]
bench::figure overdrive_3k_mv [expr {1000 * $lowOverdrive}]
bench::figure overdrive_6k_mv [expr {1000 * $highOverdrive}]
bench::figure fc_3k_khz [expr {[dict get $low fc] / 1000.0}]
bench::figure fc_6k_khz [expr {[dict get $high fc] / 1000.0}]
