#!/usr/bin/env tclsh
# Settling from enable at the 6 kHz setting, 2.5 uA on both inputs, from the parked state.

source [file join [file dirname [info script]] .. tcl bench.tcl]

set rise 20e-6
set enabled 0.5e-3
set parked 100e-6
set tail 100e-6

# Settling time of one enabled stretch: the slowest of outp - outn (2 mV band) and of
# each output (1% of its own final value), against the mean of its last 100 us.
proc settling {plot edge stop} {
    upvar tail tail
    set times {}
    set traces {diff {} outp {} outn {}}
    foreach t [meas::vector $plot time] p [meas::vector $plot v(outp)] n [meas::vector $plot v(outn)] {
        if {$t > $stop} break
        lappend times $t
        dict lappend traces diff [expr {$p - $n}]
        dict lappend traces outp $p
        dict lappend traces outn $n
    }
    set results {}
    dict for {name values} $traces {
        set window [lmap t $times v $values {expr {$t >= $stop - $tail ? $v : [continue]}}]
        set final [meas::mean $window]
        set band [expr {$name eq "diff" ? 2e-3 : 0.01 * abs($final)}]
        set drift [meas::drift $times $values [expr {$stop - $tail}] $stop]
        if {abs($drift) > 0.2 * $band} {
            error "$name still drifts by [format %.3g [expr {1000 * $drift}]] mV over the 100 us before [format %.0f [expr {1e6 * $stop}]] us"
        }
        lappend results [meas::settle $times $values $edge $final $band]
    }
    return [meas::worst $results max]
}

bench::guard settle {
    # The held setting stands in for a clocked search, since the settling time moves by no
    # more than the corner's error; the thd bench's check run measures that error.
    set setting [bench::held_vtune settle 6000.0]
    set vtune [dict get $setting vtune]

    set fall [expr {$rise + $enabled}]
    set back [expr {$fall + $parked}]
    set stop [expr {$back + $enabled}]
    bench::set_parameters [list vtune_set $vtune tone1 0 tone2 0 counter1 0 en_rise $rise en_fall $fall en_back $back]
    set plot [bench::transient $stop 0 {v(outp) v(outn)} [bench::step fit]]
    set first [settling $plot $rise $fall]
    set second [settling $plot $back $stop]
}

# FIGURES
bench::figure t_us [expr {1e6 * $first}]
bench::figure t_us [expr {1e6 * $second}]
bench::figure vtune_v $vtune
bench::figure fc_held_khz [expr {[dict get $setting fc] / 1000.0}]
