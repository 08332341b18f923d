#!/usr/bin/env tclsh
# Input-referred offset at the 3 kHz setting, held circuit, one mismatch sample a run.

source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::guard offset {
    bench::open_held offset
    set setting [bench::find_held_setting 3000.0]
    session::send "dc ipd 2u 3u 0.5u"
    set plot [bench::write {v(outp) v(outn)}]
    set out [bench::difference $plot v(outp) v(outn)]
    if {[llength $out] != 3} { error "the sweep gave [llength $out] points, not 3" }
}

# FIGURES
set transresistance [expr {([lindex $out 2] - [lindex $out 0]) / 1e-6}]
set offset [lindex $out 1]
bench::figure ios_ua [expr {-1e6 * $offset / $transresistance}]
bench::figure vos_mv [expr {1000 * $offset}]
bench::figure rt_held_kohm [expr {$transresistance / 1000.0}]
bench::figure vgate_v [dict get $setting vgate]
