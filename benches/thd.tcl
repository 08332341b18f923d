#!/usr/bin/env tclsh
# THD and clock spur at 200 mV peak differential output, 2 kHz, at the 6 kHz setting.

source [file join [file dirname [info script]] .. tcl bench.tcl]

set fullScale 0.2
set tone 2000.0
set largest 2.4e-6
set settle 0.3e-3
set window 0.5e-3
set heldStep 0.25e-6

# Puts the whole tone on ipd while it fits in the photodiode range (0.1 to 5 uA about
# 2.5 uA), and only the rest in antiphase on iset.
proc drive {amplitude} {
    upvar largest largest
    set onPd [expr {min($amplitude, $largest)}]
    set onSet [expr {$amplitude - $onPd}]
    return [list $onPd $onSet]
}

bench::guard thd {
    set stop [expr {$settle + $window}]
    set harmonics [lmap k {1 2 3 4 5 6 7 8 9} {expr {$k * $tone}}]
    meas::whole_periods $harmonics $settle $stop

    # DRIVE, ON THE HELD CIRCUIT
    # The tone that gives 200 mV is found on the held circuit at its 6 kHz setting, where a
    # transient takes steps far longer than a clocked one. At 2 kHz, a third of the corner, the
    # transimpedance moves by about 0.1% for 1% of corner, so the clocked run lands close to it.
    bench::open_held thd_held
    set held [bench::find_held_setting 6000.0]
    set amplitude [expr {$fullScale / [lindex [dict get $held z] 0]}]
    bench::set_parameters [list vgate_set [dict get $held vgate] tone2 0]
    for {set calibration 1} {$calibration <= 3} {incr calibration} {
        lassign [drive $amplitude] onPd onSet
        bench::set_parameters [list tone1 $onPd freq1 $tone counter1 $onSet]
        set plot [bench::transient $stop $settle {v(outp) v(outn)} $heldStep]
        set heldFundamental [lindex [bench::output_lines $plot $tone $settle $stop] 0]
        set amplitude [expr {$amplitude * $fullScale / $heldFundamental}]
        if {abs($heldFundamental / $fullScale - 1) <= 0.005} break
    }
    session::stop

    # CLOCKED RUN
    set setting [bench::find_setting thd 6000.0 {.option klu} $held]
    set vtune [dict get $setting vtune]
    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        lassign [drive $amplitude] onPd onSet
        bench::set_parameters [list vtune_set $vtune tone1 $onPd freq1 $tone tone2 0 counter1 $onSet]
        set plot [bench::transient $stop $settle {v(outp) v(outn)}]
        set times [meas::vector $plot time]
        set out [bench::difference $plot v(outp) v(outn)]
        set lines [lmap line [meas::dft $times $out $harmonics $settle $stop] {meas::magnitude $line}]
        set fundamental [lindex $lines 0]
        if {abs($fundamental / $fullScale - 1) <= 0.02} break
        set amplitude [expr {$amplitude * $fullScale / $fundamental}]
    }
    if {abs($fundamental / $fullScale - 1) > 0.02} {
        error "the fundamental is [format %.1f [expr {1000 * $fundamental}]] mV, not 200 mV within 2%"
    }

    # the window holds 250 k +- n periods of each line, so no line leaks into another
    set products [meas::clock_products 500e3 $tone 4 3]
    meas::whole_periods [concat $harmonics $products] $settle $stop
    set spurs [lmap line [meas::dft $times $out $products $settle $stop] {meas::magnitude $line}]
    lassign [meas::largest_line $products $spurs] spurFrequency
}

# FIGURES
bench::figure thd_db [meas::thd $lines]
bench::figure spur_dbc [meas::spur $spurs $fullScale]
bench::figure spur_khz [expr {$spurFrequency / 1000.0}]
bench::figure fund_mv [expr {1000 * $fundamental}]
bench::figure vtune_v $vtune
bench::figure fc_set_khz [expr {[dict get $setting fc] / 1000.0}]
bench::figure held_vtune_v [dict get $setting held_vtune]
bench::figure ipd_tone_ua [expr {1e6 * $onPd}]
bench::figure iset_tone_ua [expr {1e6 * $onSet}]
bench::figure attempts $attempt
bench::figure held_calibrations [expr {min($calibration, 3)}]
