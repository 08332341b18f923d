package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Samples of f(t) on a grid of uneven steps from 0 to stop.
proc samples {body stop} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        lappend times $time
        lappend values [apply [list t $body] $time]
        set time [expr {$time + $stop * (1 + $index % 3) / 3000.0}]
        incr index
    }
    return [list $times $values]
}

# WINDOW MEAN

test average-ramp "the mean of a ramp over 0.2 .. 0.6 is 0.4" -body {
    lassign [samples {expr {$t}} 1.0] times values
    near [meas::average $times $values 0.2 0.6] 0.4 1e-9
} -result 1

test average-sine "a sine over whole periods averages to its offset" -body {
    lassign [samples {expr {0.7 + 0.1 * sin(2 * acos(-1) * 5 * $t)}} 1.0] times values
    near [meas::average $times $values 0.1 0.9] 0.7 1e-4
} -result 1

test average-outside "a window beyond the run fails" -body {
    meas::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {average: window*}

test average-garbled "a value that is not a number fails" -body {
    meas::average {0 1 2} {0 nan 2} 0 2
} -returnCodes error -match glob -result {average:*not a number}

# SETTLED LEVEL

# Means of level + step*exp(-t/tau) over three windows of length width from start.
proc window_means {level step tau start width} {
    lmap k {0 1 2} {
        set t0 [expr {$start + $k * $width}]
        expr {$level + $step * $tau / $width * (exp(-$t0 / $tau) - exp(-($t0 + $width) / $tau))}
    }
}

test settled-rising "a rise of 1.5 V with 10 us settles to its level, where the last mean is 5 mV short" -body {
    set means [window_means 1.5 -1.5 10e-6 30e-6 10e-6]
    list [expr {1.5 - [lindex $means end] > 5e-3}] [near [meas::settled_level $means 1e-4] 1.5 1e-9]
} -result {1 1}

test settled-falling "an approach from above gives its level as well" -body {
    near [meas::settled_level [window_means 2.9 0.4 8e-6 40e-6 10e-6] 1e-4] 2.9 1e-9
} -result 1

test settled-flat "a level that no longer moves gives its last mean" -body {
    meas::settled_level {1.49341 1.49343 1.49342} 1e-4
} -result 1.49342

test settled-ramp "a ramp that does not slow down fails" -body {
    meas::settled_level {1.0 1.1 1.2} 1e-4
} -returnCodes error -match glob -result {settled_level: the level still moves*}

test settled-short "two means fail" -body {
    meas::settled_level {1.0 1.1} 1e-4
} -returnCodes error -match glob -result {settled_level: needs three*}

test settled-garbled "a mean that is not a number fails" -body {
    meas::settled_level {1.0 nan 1.2} 1e-4
} -returnCodes error -match glob -result {*not a number}

# RIPPLE

test ripple-on-ramp "a 1 mV sine on a 10 mV ramp reads 2 mV, not 12 or 1" -body {
    lassign [samples {expr {1.5 + 0.01 * $t + 0.001 * sin(2 * acos(-1) * 20 * $t)}} 1.0] times values
    near [meas::ripple $times $values 0.0 1.0] 0.002 0.05
} -result 1

test ripple-window "only the samples in the window count, about their own line" -body {
    near [meas::ripple {0 1 2 3 4 5} {0 5 0 0 1 0} 2 5] 1.1 1e-9
} -result 1

test ripple-short "a window of two samples fails" -body {
    meas::ripple {0 1 2 3} {0 1 0 1} 0.5 2
} -returnCodes error -match glob -result {ripple: window*}

# RISE TIME

test rise-ramp "a ramp rises through 0.632 at 0.632" -body {
    lassign [samples {expr {$t}} 1.0] times values
    near [meas::rise_time $times $values 0.632 0.0] 0.632 1e-9
} -result 1

test rise-after-start "a crossing before the start does not count" -body {
    meas::rise_time {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 1.5
} -result 3.5

test rise-never "a signal that stays under the level fails" -body {
    meas::rise_time {0 1 2} {0 0.2 0.4} 0.5 0
} -returnCodes error -match glob -result {rise_time: the signal never rises*}

# CELL LAW

proc cell {g k3 v} { expr {$g * ($v - $k3 * $v * $v * $v)} }

test cubic-compressive "G of 2 uS and k3 of 3 /V2 come back from 10 and 80 mV" -body {
    set law [meas::cubic_law 0.01 [cell 2e-6 3.0 0.01] 0.08 [cell 2e-6 3.0 0.08]]
    list [near [dict get $law g] 2e-6 1e-9] [near [dict get $law k3] 3.0 1e-6]
} -result {1 1}

test cubic-expansive "a negative k3 keeps its sign" -body {
    set law [meas::cubic_law 0.01 [cell 0.26e-6 -2.6 0.01] 0.08 [cell 0.26e-6 -2.6 0.08]]
    list [near [dict get $law g] 0.26e-6 1e-9] [near [dict get $law k3] -2.6 1e-6]
} -result {1 1}

test cubic-steps-swapped "a large step under the small one fails" -body {
    meas::cubic_law 0.08 1e-7 0.01 2e-8
} -returnCodes error -match glob -result {cubic_law: needs steps*}

test cubic-inverted "a current against the step fails" -body {
    meas::cubic_law 0.01 -2e-8 0.08 -1.6e-7
} -returnCodes error -match glob -result {cubic_law: the current does not follow*}

test cubic-garbled "a current that is not a number fails" -body {
    meas::cubic_law 0.01 nan 0.08 1.6e-7
} -returnCodes error -match glob -result {*not a number}

# OVERDRIVE LAW

proc grid {from to step} {
    set values {}
    for {set index 0} {$from + $index * $step <= $to + 1e-9} {incr index} {
        lappend values [expr {$from + $index * $step}]
    }
    return $values
}

test overdrive-known-law "a law with its knee at 1.42 V is fitted within 0.1% and its knee within 5 mV" -body {
    set truth [dict create von 1.42 slope 0.04 c1 3.3e-6 c2 -6e-7 c3 1.2e-7]
    set vgates [grid 1.44 3.05 0.02]
    set values [lmap vgate $vgates {meas::overdrive_law $truth $vgate}]
    set fit [meas::fit_overdrive_law $vgates $values]
    list [expr {[dict get $fit error] < 1e-3}] [expr {abs([dict get $fit von] - 1.42) < 5e-3}] \
        [near [meas::overdrive_law $fit 1.49] [meas::overdrive_law $truth 1.49] 1e-3]
} -result {1 1 1}

test overdrive-straight "a straight law in strong inversion fits within 0.5%" -body {
    set vgates [grid 1.6 3.0 0.02]
    set values [lmap vgate $vgates {expr {2e-6 * ($vgate - 1.3)}}]
    expr {[dict get [meas::fit_overdrive_law $vgates $values] error] < 5e-3}
} -result 1

test overdrive-knee-matters "the knee moves the fitted G at the bottom by more than a factor of 2 when it moves by 80 mV" -body {
    set vgates [grid 1.44 3.0 0.02]
    set early [dict create von 1.34 slope 0.04 c1 3.3e-6 c2 -6e-7 c3 1.2e-7]
    set late [dict create von 1.42 slope 0.04 c1 3.3e-6 c2 -6e-7 c3 1.2e-7]
    set first [meas::fit_overdrive_law $vgates [lmap vgate $vgates {meas::overdrive_law $early $vgate}]]
    set second [meas::fit_overdrive_law $vgates [lmap vgate $vgates {meas::overdrive_law $late $vgate}]]
    expr {[meas::overdrive_law $first 1.45] / [meas::overdrive_law $second 1.45] > 2}
} -result 1

test overdrive-equivalent "the vgate that gives a law's own G at 1.5 V is 1.5 V, and a G 10% higher lies above it" -body {
    set law [dict create von 1.42 slope 0.04 c1 3.3e-6 c2 -6e-7 c3 1.2e-7]
    set g [meas::overdrive_law $law 1.5]
    list [expr {abs([meas::equivalent_vgate $law $g 1.6] - 1.5) < 1e-9}] [expr {[meas::equivalent_vgate $law [expr {1.1 * $g}] 1.5] > 1.5}]
} -result {1 1}

test overdrive-equivalent-outside "a G beyond the law's reach fails" -body {
    meas::equivalent_vgate [dict create von 1.42 slope 0.04 c1 3.3e-6 c2 -6e-7 c3 1.2e-7] 1e-3 1.5
} -returnCodes error -match glob -result {equivalent_vgate: G of*}

test overdrive-zero "a G of zero fails" -body {
    meas::fit_overdrive_law {1.5 1.6 1.7 1.8 1.9 2.0} {0 1e-7 2e-7 3e-7 4e-7 5e-7}
} -returnCodes error -match glob -result {fit_overdrive_law: G is 0*}

test overdrive-falling "vgate that does not rise fails" -body {
    meas::fit_overdrive_law {1.5 1.6 1.7 1.7 1.9 2.0} {1e-7 2e-7 3e-7 4e-7 5e-7 6e-7}
} -returnCodes error -match glob -result {fit_overdrive_law: vgate does not rise*}

test overdrive-short "five points fail" -body {
    meas::fit_overdrive_law {1.5 1.6 1.7 1.8 1.9} {1e-7 2e-7 3e-7 4e-7 5e-7}
} -returnCodes error -match glob -result {fit_overdrive_law: needs six*}

test overdrive-garbled "a G that is not a number fails" -body {
    meas::fit_overdrive_law {1.5 1.6 1.7 1.8 1.9 2.0} {1e-7 2e-7 nan 4e-7 5e-7 6e-7}
} -returnCodes error -match glob -result {*not a number pair}

# NOISE

test noise-white-and-flicker "a floor of 1e-24 A2/Hz with a 300 Hz corner comes back from 10 Hz and 10 kHz" -body {
    set fit [meas::noise_fit 10 [expr {1e-24 * (1 + 300 / 10.0)}] 10e3 [expr {1e-24 * (1 + 300 / 10e3)}]]
    list [near [dict get $fit white] 1e-24 1e-9] [near [dict get $fit corner] 300 1e-9]
} -result {1 1}

test noise-white "a flat density has no corner" -body {
    dict get [meas::noise_fit 10 4e-25 10e3 4e-25] corner
} -result 0.0

test noise-rising "a density that rises with frequency fails" -body {
    meas::noise_fit 10 1e-25 10e3 2e-25
} -returnCodes error -match glob -result {noise_fit: the density rises*}

test noise-zero "a density of zero fails" -body {
    meas::noise_fit 10 0 10e3 1e-25
} -returnCodes error -match glob -result {noise_fit: densities*}

test noise-garbled "a density that is not a number fails" -body {
    meas::noise_fit 10 nan 10e3 1e-25
} -returnCodes error -match glob -result {*not a number}

# LAG, SERIES RC AND DEVIATION

test lag-first-order "a lag of 1.2 us reads 1.2 us at 20 kHz" -body {
    set w [expr {2 * acos(-1) * 20e3 * 1.2e-6}]
    near [meas::lag 20e3 [meas::ratio {1.0 0.0} [list 1.0 $w]]] 1.2e-6 1e-9
} -result 1

test lag-lead "a leading phase fails" -body {
    meas::lag 20e3 {1.0 0.1}
} -returnCodes error -match glob -result {lag: * leads}

test series-rc "17.4 kOhm in series with 33.5 pF come back from the admittance at 20 kHz" -body {
    set w [expr {2 * acos(-1) * 20e3}]
    set y [meas::ratio {1.0 0.0} [list 17.4e3 [expr {-1.0 / ($w * 33.5e-12)}]]]
    set branch [meas::series_rc 20e3 $y]
    list [near [dict get $branch r] 17.4e3 1e-9] [near [dict get $branch c] 33.5e-12 1e-9]
} -result {1 1}

test series-rc-inductive "an inductive admittance fails" -body {
    meas::series_rc 20e3 {1e-6 -1e-6}
} -returnCodes error -match glob -result {series_rc: * not capacitive}

test deviation-both-orders "the larger deviation wins in both orders" -body {
    list [format %.6f [meas::largest_deviation {{1.05 1.0} {0.97 1.0}}]] [format %.6f [meas::largest_deviation {{0.97 1.0} {1.05 1.0}}]]
} -result {5.000000 5.000000}

test deviation-below "a model 10% under the transistors reads 10, not -10 or 11.1" -body {
    format %.6f [meas::largest_deviation {{0.9 1.0} {1.02 1.0}}]
} -result 10.000000

test deviation-garbled "a corner that is not a number fails" -body {
    meas::largest_deviation {{nan 1.0}}
} -returnCodes error -match glob -result {*not a number}

test deviation-empty "no pairs fail" -body {
    meas::largest_deviation {}
} -returnCodes error -match glob -result {largest_deviation: no pairs}

# LOADS

test spice-numbers "suffixes scale as SPICE reads them" -body {
    list [near [model::spice_number 30f] 30e-15 1e-12] [near [model::spice_number 1p] 1e-12 1e-12] \
        [near [model::spice_number 10meg] 1e7 1e-12] [model::spice_number 2.5]
} -result {1 1 1 2.5}

test spice-number-garbled "a word that is not a number fails" -body {
    model::spice_number fast
} -returnCodes error -match glob -result {'fast' is not a SPICE number}

set scratch [makeDirectory loads]
set file [file join $scratch loads.spice]
set channel [open $file w]
puts $channel "cw_outp outp vss 50f      \$ route"
puts $channel "cw_voutp outp vss 20f"
puts $channel "cw_outn outn vss 50f"
puts $channel "cloadp outp 0 1p"
close $channel

test capacitance-sum "the wire loads on one net add up, other nets and prefixes apart" -body {
    list [near [model::capacitance_on $file outp cw] 70e-15 1e-9] [near [model::capacitance_on $file outp cload] 1e-12 1e-9]
} -result {1 1}

test capacitance-missing "a net with no load fails" -body {
    model::capacitance_on $file v1p cw
} -returnCodes error -match glob -result {no capacitor cw* from v1p*}

cleanupTests
