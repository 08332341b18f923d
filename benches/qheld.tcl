#!/usr/bin/env tclsh
# Corner and Q of the held channel at the tuning ends: the range bench's two-tone fit taken from
# .ac at the same tones, and the pole pair of the whole response.

source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl poles.tcl]

# Transfer (outp - outn)/(vtp - vtn) of one .ac sweep, with its frequencies.
proc transfer {sweep} {
    session::send $sweep
    set plot [bench::write {v(outp) v(outn) v(xdut.vtp) v(xdut.vtn)}]
    set values {}
    foreach p [meas::vector $plot v(outp)] n [meas::vector $plot v(outn)] \
        tp [meas::vector $plot v(xdut.vtp)] tn [meas::vector $plot v(xdut.vtn)] {
        lappend values [meas::ratio [list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]] \
            [list [expr {[lindex $tp 0] - [lindex $tn 0]}] [expr {[lindex $tp 1] - [lindex $tn 1]}]]]
    }
    return [list [lmap z [meas::vector $plot frequency] {lindex $z 0}] $values]
}

bench::guard qheld {
    bench::open_held qheld
    set vdd [bench::setting SIGNOFF_VDD]
    # vgate = VDD + vtune, with the range bench's tones at each end
    set results {}
    foreach {end vgate tones} [list hi [expr {2 * $vdd}] {4000 12000} lo $vdd {1250 2500}] {
        session::send "alter vhold dc=$vgate"
        lassign $tones f1 f2
        # ac lin 2 gives a single point in ngspice, so take the ends of four
        lassign [transfer "ac lin 4 $f1 $f2"] frequencies values
        set fit [meas::fit_biquad $f1 [lindex $values 0] $f2 [lindex $values end]]
        lassign [transfer "ac dec 20 10 1e6"] frequencies values
        set pair [poles::pair $frequencies $values [dict get $fit f0]]
        if {[dict get $pair misfit] > 1e-3} { error "pole fit at the $end end misses by [dict get $pair misfit]" }
        dict set results $end [list $fit $pair]
    }
}

# FIGURES
foreach end {hi lo} {
    lassign [dict get $results $end] fit pair
    bench::figure q_held_$end [dict get $fit q]
    bench::figure fc_held_khz_$end [expr {[dict get $fit fc] / 1000.0}]
    bench::figure q_pole_held_$end [dict get $pair q]
    bench::figure f_pole_held_khz_$end [expr {[dict get $pair f] / 1000.0}]
}
