#!/usr/bin/env tclsh
# The 3 kHz setting with the doubler running, found as the thd bench finds the 6 kHz one.

source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::guard setting_3k {
    set setting [bench::find_setting setting_3k 3000.0]
}

bench::figure fc_set_khz [expr {[dict get $setting fc] / 1000.0}]
bench::figure vtune_v [dict get $setting vtune]
bench::figure held_vtune_v [dict get $setting held_vtune]
bench::figure q_set [dict get $setting q]
