#!/usr/bin/env tclsh
# THD of the held circuit and clock spur with the doubler running, at the 6 kHz setting, one mismatch sample a run.

source [file join [file dirname [info script]] .. tcl bench.tcl]

set fullScale 0.2
set tone 2000.0
set largest 2.4e-6
set settle 0.3e-3
set spurSettle 0.2e-3
set window 0.5e-3
set heldStep 0.25e-6

proc drive {amplitude} {
    upvar largest largest
    set onPd [expr {min($amplitude, $largest)}]
    return [list $onPd [expr {$amplitude - $onPd}]]
}

bench::guard thd_mm {
    set harmonics [lmap k {1 2 3 4 5 6 7 8 9} {expr {$k * $tone}}]
    set products [meas::clock_products 500e3 $tone 4 3]

    # HELD THD
    # No clock edges here, so the tone run takes steps far longer than the clocked benches'.
    bench::open_held thd_mm_held
    set held [bench::find_held_setting 6000.0]
    set amplitude [expr {$fullScale / [bench::transimpedance $held $tone]}]
    set stop [expr {$settle + $window}]
    meas::whole_periods $harmonics $settle $stop
    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        lassign [drive $amplitude] onPd onSet
        bench::set_parameters [list vgate_set [dict get $held vgate] tone1 $onPd freq1 $tone tone2 0 counter1 $onSet]
        set plot [bench::transient $stop $settle {v(outp) v(outn)} $heldStep]
        set harmonicLines [bench::output_lines $plot $harmonics $settle $stop]
        set fundamental [lindex $harmonicLines 0]
        if {abs($fundamental / $fullScale - 1) <= 0.02} break
        set amplitude [expr {$amplitude * $fullScale / $fundamental}]
    }
    if {abs($fundamental / $fullScale - 1) > 0.02} {
        error "the held fundamental is [format %.1f [expr {1000 * $fundamental}]] mV, not 200 mV within 2%"
    }
    session::stop

    # CLOCKED SPUR
    # One clocked run at vtune = vgate - VDD with the held drive. The sidebands scale with the
    # tone, so a fundamental a few percent off full scale moves the spur by a fraction of a dB.
    bench::open_deck thd_mm {.option klu}
    set vtune [expr {min($bench::vdd, max(0.0, [dict get $held vgate] - $bench::vdd))}]
    bench::set_parameters [list vtune_set $vtune tone1 $onPd freq1 $tone tone2 0 counter1 $onSet]
    set spurStop [expr {$spurSettle + $window}]
    meas::whole_periods [concat $harmonics $products] $spurSettle $spurStop
    set plot [bench::transient $spurStop $spurSettle {v(outp) v(outn)}]
    set clocked [bench::output_lines $plot [concat $tone $products] $spurSettle $spurStop]
    set spurs [lrange $clocked 1 end]
    lassign [meas::largest_line $products $spurs] spurFrequency
}

# FIGURES
bench::figure thd_db [meas::thd $harmonicLines]
bench::figure spur_dbc [meas::spur $spurs $fullScale]
bench::figure spur_khz [expr {$spurFrequency / 1000.0}]
bench::figure fund_mv [expr {1000 * $fundamental}]
bench::figure clocked_fund_mv [expr {1000 * [lindex $clocked 0]}]
bench::figure vgate_v [dict get $held vgate]
bench::figure vtune_v $vtune
bench::figure fc_held_khz [expr {[dict get $held fc] / 1000.0}]
