package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl meas.tcl]

# SIGNALS

# Samples of a sum of sines {amplitude frequency phaseDegrees} plus an offset, on a uniform grid.
proc tones {components offset stop step} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set time [expr {$index * $step}]
        set value $offset
        foreach component $components {
            lassign $component amplitude frequency phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $time + $phase * $pi / 180)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Complex response of a low-pass biquad with a real pole, at f.
proc response {f h0 f0 q pole} {
    set s [list 0.0 [expr {double($f) / $f0}]]
    lassign $s sr si
    # 1 + s/q + s^2
    set denominator [list [expr {1 - $si * $si}] [expr {$si / $q}]]
    set h [meas::ratio [list $h0 0.0] $denominator]
    if {$pole > 0} {
        set h [meas::ratio $h [list 1.0 [expr {double($f) / $pole}]]]
    }
    return $h
}

proc phase {z} {
    lassign $z re im
    return [expr {atan2($im, $re) * 180 / acos(-1)}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# THD

test thd-known-third "a sine with a third harmonic 40 dB down reads -40 dB within 0.5 dB" -body {
    lassign [tones {{0.2 2000 0} {0.002 6000 30}} 1.0 2e-3 2e-7] times values
    set lines [meas::dft $times $values {2000 4000 6000 8000 10000 12000 14000 16000 18000} 0 2e-3]
    set amplitudes [lmap line $lines {meas::magnitude $line}]
    expr {abs([meas::thd $amplitudes] + 40.0) <= 0.5}
} -result 1

test thd-doubled-harmonic "doubling the third harmonic moves THD by 6 dB" -body {
    lassign [tones {{0.2 2000 0} {0.004 6000 30}} 1.0 2e-3 2e-7] times values
    set lines [meas::dft $times $values {2000 4000 6000 8000} 0 2e-3]
    set amplitudes [lmap line $lines {meas::magnitude $line}]
    expr {abs([meas::thd $amplitudes] + 33.98) <= 0.5}
} -result 1

test thd-no-fundamental "THD of no fundamental fails" -body {
    meas::thd {0.0 0.1}
} -returnCodes error -match glob -result {thd: needs*}

# DFT

test dft-uneven-grid "amplitude and phase of a sine on an uneven grid" -body {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time < 1e-3} {
        lappend times $time
        lappend values [expr {0.5 * sin(2 * acos(-1) * 5000 * $time + acos(-1) / 3) + 0.1}]
        set time [expr {$time + (($index % 3) + 1) * 1e-7}]
        incr index
    }
    lappend times 1e-3
    lappend values [expr {0.5 * sin(2 * acos(-1) * 5 + acos(-1) / 3) + 0.1}]
    set line [lindex [meas::dft $times $values {5000} 0 1e-3] 0]
    # sin(x + 60 deg) has the complex amplitude 0.5 at -30 degrees
    list [near [meas::magnitude $line] 0.5 1e-3] [expr {abs([phase $line] + 30) < 0.1}]
} -result {1 1}

test dft-window-outside "a window outside the run fails" -body {
    meas::dft {0 1 2} {0 1 0} {1} 0 3
} -returnCodes error -match glob -result {dft: window*}

# SPUR

test spur-largest-line "the largest clock line sets the spur" -body {
    lassign [tones {{0.2 2000 0} {2e-4 500000 0} {1e-4 1000000 0}} 0 2e-3 1e-8] times values
    set lines [meas::dft $times $values {500000 1000000 1500000 2000000} 0 2e-3]
    set spur [meas::spur [lmap line $lines {meas::magnitude $line}] 0.2]
    expr {abs($spur + 60.0) < 0.1}
} -result 1

test spur-products-listed "clock lines and their tone sidebands, in rising order" -body {
    list [meas::clock_products 500e3 2e3 1 1] [llength [meas::clock_products 500e3 2e3 4 3]]
} -result {{498000.0 500000.0 502000.0} 28}

test spur-mixing-product "a line at 2 x 500 kHz + 2 x 2 kHz sets the spur and its frequency" -body {
    lassign [tones {{0.2 2000 0} {2e-5 1004000 40} {5e-6 500000 0} {4e-6 1496000 0}} 0 0.5e-3 2e-8] times values
    set products [meas::clock_products 500e3 2e3 4 3]
    meas::whole_periods $products 0 0.5e-3
    set amplitudes [lmap line [meas::dft $times $values $products 0 0.5e-3] {meas::magnitude $line}]
    lassign [meas::largest_line $products $amplitudes] frequency
    list [expr {abs([meas::spur $amplitudes 0.2] + 80.0) < 0.1}] $frequency
} -result {1 1004000.0}

test spur-largest-both-orders "the largest line wins whether it lies below or above the other" -body {
    list [meas::largest_line {498000 502000 1000000} {1e-5 3e-5 2e-5}] \
        [meas::largest_line {498000 502000 1000000} {3e-5 1e-5 2e-5}] \
        [meas::largest_line {498000 502000 1000000} {1e-5 2e-5 3e-5}]
} -result {{502000 3e-5} {498000 3e-5} {1000000 3e-5}}

test spur-whole-periods "0.3 to 2.3 ms holds whole periods of every line, 0.3 to 2.25 ms does not" -body {
    set lines [concat {2000 4000 18000} [meas::clock_products 500e3 2e3 4 3]]
    list [meas::whole_periods $lines 0.3e-3 2.3e-3] [catch {meas::whole_periods $lines 0.3e-3 2.25e-3}]
} -result {1 1}

test spur-lines-unmatched "amplitudes that do not match the frequencies fail" -body {
    meas::largest_line {498000 500000} {1e-5}
} -returnCodes error -match glob -result {largest_line: 2 frequencies for 1*}

test spur-garbled-amplitude "an amplitude that is not a number fails" -body {
    meas::largest_line {498000 500000} {1e-5 garbage}
} -returnCodes error -match glob -result {worst: garbage*}

test spur-negative-product "an order that reaches below zero fails" -body {
    meas::clock_products 500e3 200e3 1 3
} -returnCodes error -match glob -result {clock_products: line 1 x*}

# BIQUAD FIT

test fit-alone "f0, Q and H(0) of a known biquad within 1%" -body {
    set fit [meas::fit_biquad 2000 [response 2000 2.0 6000 0.707 0] 5000 [response 5000 2.0 6000 0.707 0]]
    list [near [dict get $fit f0] 6000 0.01] [near [dict get $fit q] 0.707 0.01] \
        [near [dict get $fit h0] 2.0 0.01] [near [dict get $fit fc] 6000 0.01]
} -result {1 1 1 1}

test fit-magnitude "the fit's magnitude at 3 kHz matches the biquad's" -body {
    set fit [meas::fit_biquad 4000 [response 4000 2.0 6000 0.707 0] 10000 [response 10000 2.0 6000 0.707 0]]
    near [meas::fit_magnitude $fit 3000] [meas::magnitude [response 3000 2.0 6000 0.707 0]] 0.001
} -result 1

test fit-corner-of-low-q "the -3 dB corner differs from f0 where Q is not 0.707" -body {
    set fit [meas::fit_biquad 4000 [response 4000 2.0 10000 0.5 0] 11000 [response 11000 2.0 10000 0.5 0]]
    # Q = 0.5 gives a corner at 0.6436 f0
    list [near [dict get $fit q] 0.5 0.01] [near [dict get $fit fc] 6436 0.01]
} -result {1 1}

test fit-inverted-sign "an inverting channel reads a negative H(0)" -body {
    set fit [meas::fit_biquad 2000 [response 2000 -2.0 6000 0.707 0] 5000 [response 5000 -2.0 6000 0.707 0]]
    list [near [dict get $fit h0] -2.0 0.01] [near [dict get $fit q] 0.707 0.01]
} -result {1 1}

test fit-real-pole-divided-out "a real pole ahead of the biquad divides out of the ratio of two transients" -body {
    # input tones pass a 20 kHz real pole (the TIA), then the biquad; both waveforms are sampled
    set pole 20000
    set components {}
    set after {}
    foreach f {2000 5000} amplitude {0.05 0.05} {
        set front [response $f 1.0 1e12 1.0 $pole]
        set whole [response $f 2.0 6000 0.707 $pole]
        lappend components [list [expr {$amplitude * [meas::magnitude $front]}] $f [phase $front]]
        lappend after [list [expr {$amplitude * [meas::magnitude $whole]}] $f [phase $whole]]
    }
    lassign [tones $components 1.0 1e-3 2e-7] times inputs
    lassign [tones $after 0.0 1e-3 2e-7] times outputs
    set in [meas::dft $times $inputs {2000 5000} 0 1e-3]
    set out [meas::dft $times $outputs {2000 5000} 0 1e-3]
    set fit [meas::fit_biquad 2000 [meas::ratio [lindex $out 0] [lindex $in 0]] \
        5000 [meas::ratio [lindex $out 1] [lindex $in 1]]]
    list [near [dict get $fit f0] 6000 0.01] [near [dict get $fit q] 0.707 0.01] [near [dict get $fit h0] 2.0 0.01]
} -result {1 1 1}

test fit-no-low-pass "a high-pass response fails the fit" -body {
    meas::fit_biquad 2000 {0.1 0.3} 5000 {0.9 0.2}
} -returnCodes error -match glob -result {fit_biquad: no second-order*}

# SEARCH SLOPE

test slope-last-two "the slope comes from the last two runs, not the first" -body {
    list [format %.1f [meas::slope {{1.0 5000} {1.2 6000} {1.3 6200}} 1e4]] \
        [format %.1f [meas::slope {{1.3 6200} {1.2 6000}} 1e4]]
} -result {2000.0 2000.0}

test slope-falling "a falling law keeps its sign" -body {
    format %.1f [meas::slope {{0.5 6000} {0.6 5000}} 1e4]
} -result -10000.0

test slope-fallback "one run, or two at one x, give the fallback" -body {
    list [meas::slope {{1.0 5000}} 7500] [meas::slope {{1.0 5000} {1.0 5100}} 7500] [meas::slope {} 7500]
} -result {7500 7500 7500}

test slope-garbled "a history entry that is not a number pair fails" -body {
    meas::slope {{1.0 5000} {1.2 nan}} 1e4
} -returnCodes error -match glob -result {slope: history holds nan*}

# PEAK TO PEAK

test pp-window "only the samples inside the window count" -body {
    set times {0 1 2 3 4 5}
    set values {9.0 1.0 -2.0 4.0 0.5 -9.0}
    list [meas::pp $times $values 1 4] [meas::pp $times $values 0 2] [meas::pp $times [lreverse $values] 0 2]
} -result {6.0 11.0 13.0}

test pp-sine "a 1 mV sine reads 2 mV peak to peak, not 1 or 4" -body {
    lassign [tones {{1e-3 500000 0}} 1.8 10e-6 1e-9] times values
    expr {abs([meas::pp $times $values 2e-6 10e-6] - 2e-3) < 1e-6}
} -result 1

test pp-empty "a window with no samples fails" -body {
    meas::pp {0 1 2} {0 1 0} 5 6
} -returnCodes error -match glob -result {pp: window*}

test pp-garbled "a value that is not a number fails" -body {
    meas::pp {0 1 2} {0 x 0} 0 2
} -returnCodes error -match glob -result {pp: x is not*}

# SETTLING

test settle-exponential "a decay of 50 us enters a 1% band at 230 us" -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend times $time
        lappend values [expr {$time < 100e-6 ? 0.0 : 1.0 - exp(-($time - 100e-6) / 50e-6)}]
    }
    set t [meas::settle $times $values 100e-6 1.0 0.01]
    expr {abs($t - 230.26e-6) < 1e-6}
} -result 1

test settle-other-edge "counting from a later edge gives a shorter time" -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend times $time
        lappend values [expr {$time < 100e-6 ? 0.0 : 1.0 - exp(-($time - 100e-6) / 50e-6)}]
    }
    set t [meas::settle $times $values 200e-6 1.0 0.01]
    expr {abs($t - 130.26e-6) < 1e-6}
} -result 1

test settle-never-settles "a signal that ends outside its band fails" -body {
    meas::settle {0 1 2 3} {0 0.5 0.8 0.9} 0 1.0 0.01
} -returnCodes error -match glob -result {settle: the signal ends*}

test drift-slope "the drift of a ramp over a window is half its rise" -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times $index
        lappend values [expr {0.01 * $index}]
    }
    expr {abs([meas::drift $times $values 0 100] - 0.5) < 0.02}
} -result 1

# HELD OFFSET

# Output of a channel of transresistance rt with an offset vos at the output, for pin currents.
proc channel {rt vos ipd iset} {
    return [lmap a $ipd b $iset {expr {$rt * ($a - $b) + $vos}}]
}

test offset-pin-leak "90 nA more out of iset than its source reads as no offset" -body {
    set ipd {2.0006e-6 2.5006e-6 3.0006e-6}
    set iset {2.59e-6 2.59e-6 2.59e-6}
    set found [meas::held_offset [channel 80e3 0.0 $ipd $iset] $ipd $iset {0.9 1.0 1.1} {1.0 1.0 1.0}]
    list [near [dict get $found rt] 80e3 1e-6] [expr {abs([dict get $found ios]) < 1e-12}] \
        [dict get $found ipd] [dict get $found iset] [dict get $found v1_cm]
} -result {1 1 2.5006e-6 2.59e-6 1.0}

test offset-known-answer "1 mV at the output of 80 kOhm is -12.5 nA, and -1 mV is +12.5 nA" -body {
    set ipd {2e-6 2.5e-6 3e-6}
    set iset {2.59e-6 2.59e-6 2.59e-6}
    set up [meas::held_offset [channel 80e3 1e-3 $ipd $iset] $ipd $iset {1 1 1} {1 1 1}]
    set down [meas::held_offset [channel 80e3 -1e-3 $ipd $iset] $ipd $iset {1 1 1} {1 1 1}]
    list [near [dict get $up ios] -12.5e-9 1e-6] [near [dict get $up vos] 1e-3 1e-6] \
        [near [dict get $down ios] 12.5e-9 1e-6]
} -result {1 1 1}

test offset-transresistance-from-pins "the transresistance is taken over the pin current difference" -body {
    # iset drifts by 0.5 uA over the sweep, so the difference moves by 0.5 uA, not 1 uA
    set ipd {2e-6 2.5e-6 3e-6}
    set iset {2.5e-6 2.75e-6 3e-6}
    set found [meas::held_offset [channel 80e3 0.0 $ipd $iset] $ipd $iset {1 1 1} {1 1 1}]
    near [dict get $found rt] 80e3 1e-6
} -result 1

test offset-short-sweep "a sweep of two points fails" -body {
    meas::held_offset {0 1} {1 2} {0 0} {1 1} {1 1}
} -returnCodes error -match glob -result {held_offset: out has 2 points*}

test offset-garbled "a pin current that is not a number fails" -body {
    meas::held_offset {0 1 2} {1e-6 nan 3e-6} {0 0 0} {1 1 1} {1 1 1}
} -returnCodes error -match glob -result {held_offset: ipd holds nan*}

test offset-inverted "an output that falls with ipd fails" -body {
    set ipd {2e-6 2.5e-6 3e-6}
    set iset {2.5e-6 2.5e-6 2.5e-6}
    meas::held_offset [channel -80e3 0.0 $ipd $iset] $ipd $iset {1 1 1} {1 1 1}
} -returnCodes error -match glob -result {held_offset: transresistance*}

# WORST CASE

test worst-max-both-orders "the largest of unequal values, in both orders" -body {
    list [meas::worst {1.0 3.0 2.0} max] [meas::worst {3.0 1.0 2.0} max] [meas::worst {2.0 1.0 3.0} max]
} -result {3.0 3.0 3.0}

test worst-min-both-orders "the smallest of unequal values, in both orders" -body {
    list [meas::worst {1.0 3.0 2.0} min] [meas::worst {3.0 2.0 1.0} min]
} -result {1.0 1.0}

test worst-abs-both-orders "the largest magnitude keeps its sign, in both orders" -body {
    list [meas::worst {0.1 -0.3 0.2} abs] [meas::worst {-0.3 0.1 0.2} abs]
} -result {-0.3 -0.3}

test worst-not-a-number "a value that is not a number fails" -body {
    meas::worst {1.0 nan} max
} -returnCodes error -match glob -result {worst:*}

# SEARCH

test search-tuning-law "the secant search finds 6 kHz on a sublinear law" -body {
    proc law {x} { return [expr {12000.0 * ($x + 0.15) / (1 + 0.3 * ($x + 0.15))}] }
    set found [meas::search law 6000.0 0.3 10000.0 0.0 1.65 0.01 6]
    list [near [dict get $found y] 6000 0.01] [expr {[dict get $found runs] <= 4}]
} -result {1 1}

test search-out-of-range "a target beyond the range fails" -body {
    proc law {x} { return [expr {1000.0 * $x}] }
    meas::search law 6000.0 0.5 1000.0 0.0 1.65 0.01 6
} -returnCodes error -match glob -result {search: target*}

# LOOP GAIN

# Return ratio k / ((j f / f1) (1 + j f / f2) ... ) over a log grid of 50 points a decade.
proc loop {k f1 poles} {
    set frequencies {}
    set values {}
    for {set index 0} {$index <= 350} {incr index} {
        set f [expr {10 ** (1 + $index / 50.0)}]
        set t [meas::ratio [list $k 0.0] [list 0.0 [expr {$f / $f1}]]]
        foreach pole $poles {
            set t [meas::ratio $t [list 1.0 [expr {$f / $pole}]]]
        }
        lappend frequencies $f
        lappend values $t
    }
    return [list $frequencies $values]
}

test margin-known-answer "an integrator crossing at its 100 kHz pole has 45 degrees there" -body {
    set found [meas::loop_margin {*}[loop 1.0 [expr {sqrt(2) * 1e5}] 1e5]]
    list [near [dict get $found margin] 45 0.01] [near [dict get $found crossing] 1e5 0.01] [dict get $found crossings]
} -result {1 1 1}

test margin-second-pole "a second pole at the crossing takes its 45 degrees more, not 90" -body {
    # k f1 / (f sqrt(2) sqrt(2)) = 1 at 100 kHz
    set found [meas::loop_margin {*}[loop 1.0 2e5 {1e5 1e5}]]
    list [expr {abs([dict get $found margin]) < 0.5}] [near [dict get $found crossing] 1e5 0.01]
} -result {1 1}

test margin-past-180 "a loop that crosses beyond -180 degrees reads a negative margin" -body {
    set found [meas::loop_margin {*}[loop 1.0 1e6 {1e5 1e5 1e5}]]
    expr {[dict get $found margin] < -5}
} -result 1

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# |T| falls through 1 twice, near 450 Hz and near 45 kHz, with the given phases on either side
proc two_crossings {first second} {
    return [list {100 2000 10000 200000} \
        [list [polar 4.0 $first] [polar 0.5 $first] [polar 4.0 $first] [polar 0.25 $second]]]
}

test margin-least-both-orders "the least margin of two crossings wins whether it comes first or last" -body {
    set early [meas::loop_margin {*}[two_crossings -150 -100]]
    set late [meas::loop_margin {*}[two_crossings -100 -150]]
    list [dict get $early crossings] [near [dict get $early margin] 30 0.01] [expr {[dict get $early crossing] < 2000}] \
        [near [dict get $late margin] 55 0.01] [expr {[dict get $late crossing] > 10000}]
} -result {2 1 1 1 1}

test margin-below-one "a loop that starts with |T| below 1 fails" -body {
    meas::loop_margin {*}[loop 1e-3 1.0 {}]
} -returnCodes error -match glob -result {loop_margin: |T| is*}

test margin-no-crossing "a loop that never falls through 1 fails" -body {
    meas::loop_margin {*}[loop 1e9 1.0 {}]
} -returnCodes error -match glob -result {loop_margin: |T| never*}

test margin-garbled "a value that is not a number fails" -body {
    meas::loop_margin {10 100} {{2.0 0.0} {nan 0.0}}
} -returnCodes error -match glob -result {loop_margin: nan is not*}

test margin-unmatched "frequencies and values of different lengths fail" -body {
    meas::loop_margin {10 100 1000} {{2.0 0.0} {0.5 0.0}}
} -returnCodes error -match glob -result {loop_margin: 3 frequencies*}

# RAW FILES

set cases [file join $here cases]
set scratch [makeDirectory raw]
set deck [file join $scratch rc_step.sp]
set source [open [file join $cases rc_step.sp]]
set text [read $source]
close $source
set output [open $deck w]
puts $output [string map [list @DIR@ $scratch] $text]
close $output
set made [catch {exec ngspice -b $deck >& [file join $scratch rc_step.log]} message]

test raw-binary "the step of an RC low-pass read from a binary raw file" -constraints {} -body {
    set raw [meas::read_raw [file join $scratch rc_step.raw]]
    set times [meas::vector $raw time]
    set out [meas::vector $raw v(out)]
    # 1 kOhm and 1 nF, a 1 V step at 1 us: 1 - 1/e at 2 us
    set index [lsearch -bisect -real $times 2e-6]
    list [dict get $raw plot] [expr {abs([lindex $out $index] - 0.632) < 0.01}]
} -result {{Transient Analysis} 1}

test raw-ascii "the same run read from an ascii raw file" -body {
    set binary [meas::read_raw [file join $scratch rc_step.raw]]
    set ascii [meas::read_raw [file join $scratch rc_step_ascii.raw]]
    expr {abs([lindex [meas::vector $binary v(out)] end] - [lindex [meas::vector $ascii v(out)] end]) < 1e-6}
} -result 1

test raw-complex "an AC raw file gives complex values" -body {
    set raw [meas::read_raw [file join $scratch rc_ac.raw]]
    set values [meas::vector $raw v(out)]
    set frequencies [meas::vector $raw frequency]
    # at the pole (159 kHz) the magnitude is 0.707
    set index [lsearch -bisect -real [lmap f $frequencies {lindex $f 0}] 159155]
    expr {abs([meas::magnitude [lindex $values $index]] - 0.707) < 0.02}
} -result 1

test raw-truncated "a truncated raw file fails" -body {
    set channel [open [file join $scratch rc_step.raw] rb]
    set text [read $channel]
    close $channel
    set cut [open [file join $scratch cut.raw] wb]
    puts -nonewline $cut [string range $text 0 [expr {[string length $text] - 100}]]
    close $cut
    meas::read_raw [file join $scratch cut.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-garbled "a raw file with a garbled header fails" -body {
    set channel [open [file join $scratch rc_step.raw] rb]
    set text [read $channel]
    close $channel
    set bad [open [file join $scratch garbled.raw] wb]
    puts -nonewline $bad [string map {{No. Points:} {No. Pts:}} $text]
    close $bad
    meas::read_raw [file join $scratch garbled.raw]
} -returnCodes error -match glob -result {*header has no No. Points*}

test raw-missing "a missing raw file fails" -body {
    meas::read_raw [file join $scratch none.raw]
} -returnCodes error -match glob -result {*no such file*}

test raw-no-vector "asking for a vector that the plot lacks fails" -body {
    meas::vector [meas::read_raw [file join $scratch rc_step.raw]] v(nowhere)
} -returnCodes error -match glob -result {no vector v(nowhere)*}

cleanupTests
