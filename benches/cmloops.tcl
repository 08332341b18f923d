#!/usr/bin/env tclsh
# Phase margins of the filter's common-mode loops at the tuning ends and the 6 kHz setting, held circuit.

source [file join [file dirname [info script]] .. tcl bench.tcl]

# An AC current into the vcm net moves the reference of both loops. Each loop follows it
# with its node pair's common mode cm, so its return ratio is T = cm / (vcm - cm).
set probe {".param ac_cm=0" "iprobe 0 xdut.vcm dc 0 ac {ac_cm}"}
set loops {v1 {v(xdut.v1p) v(xdut.v1n)} vout {v(outp) v(outn)}}

proc margins {vgate} {
    global loops
    session::send "alter vhold dc=$vgate"
    session::send "ac dec 50 10 100meg"
    set plot [bench::write {v(xdut.vcm) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)}]
    set frequencies [lmap z [meas::vector $plot frequency] {lindex $z 0}]
    set found {}
    dict for {loop nodes} $loops {
        lassign $nodes p n
        set ratios [lmap ref [meas::vector $plot v(xdut.vcm)] a [meas::vector $plot $p] b [meas::vector $plot $n] {
            set cm [list [expr {0.5 * ([lindex $a 0] + [lindex $b 0])}] [expr {0.5 * ([lindex $a 1] + [lindex $b 1])}]]
            meas::ratio $cm [list [expr {[lindex $ref 0] - [lindex $cm 0]}] [expr {[lindex $ref 1] - [lindex $cm 1]}]]
        }]
        dict set found $loop [meas::loop_margin $frequencies $ratios]
    }
    return $found
}

bench::guard cmloops {
    bench::open_held cmloops 0 $probe
    set vdd [bench::setting SIGNOFF_VDD]
    set setting [bench::find_held_setting 6000.0]
    bench::set_parameters {ac_pd 0 ac_cm 1e-6}
    set results {}
    foreach {name vgate} [list low $vdd 6k [dict get $setting vgate] high [expr {2 * $vdd}]] {
        dict set results $name [margins $vgate]
    }
}

# FIGURES
dict for {name found} $results {
    dict for {loop margin} $found {
        bench::figure ${loop}_pm_deg_$name [dict get $margin margin]
        bench::figure ${loop}_fu_khz_$name [expr {[dict get $margin crossing] / 1000.0}]
        bench::figure pm_deg [dict get $margin margin]
    }
}
bench::figure vgate_6k_v [dict get $setting vgate]
bench::figure fc_6k_khz [expr {[dict get $setting fc] / 1000.0}]
bench::note "held circuit: the clock stands still and vgate is set through its probe pin at VDD, the 6 kHz setting and 2 VDD"
