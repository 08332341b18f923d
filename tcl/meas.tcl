package provide meas 1.0

namespace eval meas {
    namespace export read_raw vector dft ratio fit_biquad thd spur clock_products whole_periods largest_line held_offset settle drift worst search slope pp mean
}

# RAW FILES

# Reads one plot of an ngspice raw file, binary or ascii.
# Returns a dict: plot, flags, names, points and data (name -> list; complex values as {re im}).
proc meas::read_raw {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel

    set binary [string first "\nBinary:\n" $text]
    set ascii [string first "\nValues:\n" $text]
    if {$binary < 0 && $ascii < 0} {
        error "raw file $path: no Binary: or Values: section"
    }
    set start [expr {$binary >= 0 ? $binary : $ascii}]
    set header [split [string range $text 0 $start] "\n"]

    set fields {}
    set names {}
    set inside 0
    foreach line $header {
        if {$inside && [regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $names]} {
                error "raw file $path: variable $index out of order"
            }
            lappend names $name
            continue
        }
        set inside 0
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            dict set fields [string trim $key] [string trim $value]
            if {[string trim $key] eq "Variables"} { set inside 1 }
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            error "raw file $path: header has no $key"
        }
    }
    set count [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $points < 1} {
        error "raw file $path: bad counts ($count variables, $points points)"
    }
    if {[llength $names] != $count} {
        error "raw file $path: $count variables announced, [llength $names] listed"
    }
    set complex [string match *complex* [dict get $fields Flags]]
    set width [expr {$complex ? 2 : 1}]

    if {$binary >= 0} {
        set body [string range $text [expr {$binary + 9}] end]
        set needed [expr {$points * $count * $width * 8}]
        if {[string length $body] < $needed} {
            error "raw file $path: truncated, [string length $body] of $needed data bytes"
        }
        binary scan $body q[expr {$points * $count * $width}] numbers
    } else {
        set numbers {}
        foreach word [string range $text [expr {$ascii + 9}] end] {
            foreach part [split $word ,] {
                if {$part ne ""} { lappend numbers $part }
            }
        }
        # ascii rows start with the point index
        set expected [expr {$points * ($count * $width + 1)}]
        if {[llength $numbers] < $expected} {
            error "raw file $path: truncated, [llength $numbers] of $expected values"
        }
        set kept {}
        for {set row 0} {$row < $points} {incr row} {
            set base [expr {$row * ($count * $width + 1)}]
            lappend kept {*}[lrange $numbers [expr {$base + 1}] [expr {$base + $count * $width}]]
        }
        set numbers $kept
    }

    set data {}
    set step [expr {$count * $width}]
    for {set column 0} {$column < $count} {incr column} {
        set values {}
        for {set index [expr {$column * $width}]} {$index < [llength $numbers]} {incr index $step} {
            set value [lindex $numbers $index]
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "raw file $path: [lindex $names $column] has a value that is not a finite number"
            }
            if {$complex} {
                set imaginary [lindex $numbers [expr {$index + 1}]]
                if {![string is double -strict $imaginary] || $imaginary != $imaginary} {
                    error "raw file $path: [lindex $names $column] has a value that is not a finite number"
                }
                lappend values [list $value $imaginary]
            } else {
                lappend values $value
            }
        }
        dict set data [lindex $names $column] $values
    }
    return [dict create plot [dict get $fields Plotname] flags [dict get $fields Flags] \
        names $names points $points data $data]
}

# One vector of a plot read by read_raw, by name (case-insensitive).
proc meas::vector {raw name} {
    foreach known [dict get $raw names] {
        if {[string equal -nocase $known $name]} {
            return [dict get $raw data $known]
        }
    }
    error "no vector $name in plot [dict get $raw plot] (has [join [dict get $raw names] {, }])"
}

proc meas::mean {values} {
    if {[llength $values] == 0} { error "mean of no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# SPECTRA

# Complex amplitudes (peak, as {re im}) of x(t) at each frequency over [t0, t1].
# x is taken as linear between samples and each segment is integrated exactly, so an
# uneven time step adds no error of its own. The window must hold whole periods of
# every frequency for a coherent result.
proc meas::dft {times values frequencies t0 t1} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "dft: times and values differ in length or are too short"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "dft: window $t0 .. $t1 lies outside the run"
    }
    set omegas {}
    foreach frequency $frequencies {
        if {$frequency <= 0} { error "dft: frequency $frequency must be above zero" }
        lappend omegas [expr {2.0 * acos(-1) * $frequency}]
    }

    # segments clipped to the window
    set segments {}
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne "" && $time > $t0 && $previousTime < $t1 && $time > $previousTime} {
            set ta [expr {max($previousTime, $t0)}]
            set tb [expr {min($time, $t1)}]
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            lappend segments $ta $tb [expr {$previousValue + $slope * ($ta - $previousTime)}] $slope
        }
        set previousTime $time
        set previousValue $value
    }

    # integral of (xa + m (t - ta)) exp(-j w t) over each segment
    set scale [expr {2.0 / ($t1 - $t0)}]
    set result {}
    foreach omega $omegas {
        set re 0.0
        set im 0.0
        foreach {ta tb xa slope} $segments {
            set ca [expr {cos($omega * $ta)}]
            set sa [expr {sin($omega * $ta)}]
            set cb [expr {cos($omega * $tb)}]
            set sb [expr {sin($omega * $tb)}]
            set first [expr {$xa / $omega}]
            set second [expr {$slope * ($tb - $ta) / $omega}]
            set third [expr {$slope / ($omega * $omega)}]
            set re [expr {$re + $first * ($sb - $sa) + $second * $sb + $third * ($cb - $ca)}]
            set im [expr {$im + $first * ($cb - $ca) + $second * $cb - $third * ($sb - $sa)}]
        }
        lappend result [list [expr {$scale * $re}] [expr {$scale * $im}]]
    }
    return $result
}

proc meas::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

# a / b for complex {re im}
proc meas::ratio {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} { error "ratio: division by zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# THD in dB from peak amplitudes: the fundamental first, then harmonics 2, 3, ...
proc meas::thd {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {[llength $amplitudes] < 2 || $fundamental <= 0} {
        error "thd: needs a fundamental above zero and at least one harmonic"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power == 0} { error "thd: the harmonics are exactly zero" }
    return [expr {10.0 * log10($power) - 20.0 * log10($fundamental)}]
}

# Largest line against a full-scale peak amplitude, in dBc.
proc meas::spur {amplitudes fullScale} {
    set largest [worst $amplitudes max]
    if {$largest <= 0 || $fullScale <= 0} { error "spur: needs lines and a full scale above zero" }
    return [expr {20.0 * log10($largest / $fullScale)}]
}

# Lines k*clock +- n*tone for k = 1 .. clockOrders and n = 0 .. toneOrders, in rising order.
# Ripple on the triode gates modulates G, so the clock lines carry the tone as sidebands.
proc meas::clock_products {clock tone clockOrders toneOrders} {
    if {$clock <= 0 || $tone <= 0} { error "clock_products: clock and tone must be above zero" }
    if {![string is integer -strict $clockOrders] || ![string is integer -strict $toneOrders] \
        || $clockOrders < 1 || $toneOrders < 0} {
        error "clock_products: orders must be whole numbers, at least 1 and 0"
    }
    set lines {}
    for {set k 1} {$k <= $clockOrders} {incr k} {
        for {set n 0} {$n <= $toneOrders} {incr n} {
            foreach sign {-1 1} {
                set frequency [expr {$k * $clock + $sign * $n * $tone}]
                if {$frequency <= 0} {
                    error "clock_products: line $k x $clock [expr {$sign < 0 ? "-" : "+"}] $n x $tone is not above zero"
                }
                lappend lines [expr {double($frequency)}]
            }
        }
    }
    return [lsort -real -unique $lines]
}

# Fails unless the window t0 .. t1 holds a whole number of periods of every frequency.
proc meas::whole_periods {frequencies t0 t1} {
    if {$t1 <= $t0} { error "whole_periods: window $t0 .. $t1 is empty" }
    foreach frequency $frequencies {
        set periods [expr {$frequency * ($t1 - $t0)}]
        if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
            error "whole_periods: $frequency Hz has [format %.4f $periods] periods in $t0 .. $t1"
        }
    }
    return 1
}

# Frequency and amplitude of the largest line; the first one wins a tie.
proc meas::largest_line {frequencies amplitudes} {
    if {[llength $frequencies] != [llength $amplitudes] || [llength $frequencies] == 0} {
        error "largest_line: [llength $frequencies] frequencies for [llength $amplitudes] amplitudes"
    }
    set largest [worst $amplitudes max]
    return [list [lindex $frequencies [lsearch -exact -real $amplitudes $largest]] $largest]
}

# BIQUAD FIT

# Fits 1/H(s) = a0 + a1*s + a2*s^2 with real coefficients to H at two frequencies.
# Returns h0, f0, q, fc (the -3 dB frequency of the fit) and the misfit of the imaginary parts.
proc meas::fit_biquad {f1 h1 f2 h2} {
    set pi [expr {acos(-1)}]
    set w1 [expr {2 * $pi * $f1}]
    set w2 [expr {2 * $pi * $f2}]
    if {$w1 == $w2} { error "fit_biquad: the two frequencies must differ" }
    lassign [ratio {1.0 0.0} $h1] r1 i1
    lassign [ratio {1.0 0.0} $h2] r2 i2

    set a2 [expr {($r1 - $r2) / ($w2 * $w2 - $w1 * $w1)}]
    set a0 [expr {$r1 + $a2 * $w1 * $w1}]
    set a1 [expr {($i1 * $w1 + $i2 * $w2) / ($w1 * $w1 + $w2 * $w2)}]
    # a stable low-pass has a0, a1 and a2 of one sign; an inverting one has all three negative
    if {$a0 == 0 || $a2 == 0 || $a0 / $a2 <= 0 || $a1 / $a0 <= 0} {
        error "fit_biquad: no second-order low-pass fits (a0 $a0, a1 $a1, a2 $a2)"
    }
    set w0 [expr {sqrt($a0 / $a2)}]
    set q [expr {sqrt($a0 * $a2) / abs($a1)}]

    # -3 dB: (a0 - a2 x)^2 + a1^2 x = 2 a0^2 with x = w^2
    set b [expr {$a1 * $a1 - 2 * $a0 * $a2}]
    set x [expr {(-$b + sqrt($b * $b + 4 * $a2 * $a2 * $a0 * $a0)) / (2 * $a2 * $a2)}]
    set misfit [expr {abs($a1 * $w1 - $i1) + abs($a1 * $w2 - $i2)}]
    return [dict create h0 [expr {1.0 / $a0}] f0 [expr {$w0 / (2 * $pi)}] q $q \
        fc [expr {sqrt($x) / (2 * $pi)}] misfit [expr {$misfit / abs($a0)}] a0 $a0 a1 $a1 a2 $a2]
}

# Magnitude of a fit of fit_biquad at frequency f.
proc meas::fit_magnitude {fit f} {
    set w [expr {2 * acos(-1) * $f}]
    set re [expr {[dict get $fit a0] - [dict get $fit a2] * $w * $w}]
    set im [expr {[dict get $fit a1] * $w}]
    return [expr {1.0 / hypot($re, $im)}]
}

# SETTLING

# Time after tStart at which x last leaves final +- band. Zero where it never does.
proc meas::settle {times values tStart final band} {
    if {$band <= 0} { error "settle: band must be above zero" }
    if {$tStart < [lindex $times 0] || $tStart >= [lindex $times end]} {
        error "settle: start $tStart lies outside the run"
    }
    set last $tStart
    set previousTime {}
    set previousExcess {}
    foreach time $times value $values {
        set excess [expr {abs($value - $final) - $band}]
        if {$time >= $tStart && $excess > 0} {
            set last $time
        } elseif {$time > $tStart && $previousExcess ne "" && $previousExcess > 0} {
            # crossing back into the band, interpolated
            set last [expr {$previousTime + ($time - $previousTime) * $previousExcess / ($previousExcess - $excess)}]
            set last [expr {max($last, $tStart)}]
        }
        set previousTime $time
        set previousExcess $excess
    }
    if {[lindex $values end] != [lindex $values end] || abs([lindex $values end] - $final) > $band} {
        error "settle: the signal ends outside its band"
    }
    return [expr {$last - $tStart}]
}

# Change of the mean between the two halves of [t0, t1].
proc meas::drift {times values t0 t1} {
    set middle [expr {0.5 * ($t0 + $t1)}]
    set first {}
    set second {}
    foreach time $times value $values {
        if {$time >= $t0 && $time < $middle} { lappend first $value }
        if {$time >= $middle && $time <= $t1} { lappend second $value }
    }
    if {[llength $first] == 0 || [llength $second] == 0} {
        error "drift: window $t0 .. $t1 holds no samples"
    }
    return [expr {[mean $second] - [mean $first]}]
}

# HELD OFFSET

# Offset from a DC sweep of three points about the balanced input, with the output
# (outp - outn), the currents drawn out of the ipd and iset pins, and the two common modes.
# The transresistance and the offset are referred to the pin currents, so a leak at either
# pin (the setpoint source's own resistance) is not read as offset.
proc meas::held_offset {out ipd iset v1Cm voutCm} {
    foreach name {out ipd iset v1Cm voutCm} {
        set values [set $name]
        if {[llength $values] != 3} {
            error "held_offset: $name has [llength $values] points, not 3"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "held_offset: $name holds $value, not a number"
            }
        }
    }
    set difference [lmap a $ipd b $iset {expr {$a - $b}}]
    set step [expr {[lindex $difference 2] - [lindex $difference 0]}]
    if {$step == 0} { error "held_offset: the pin currents do not move over the sweep" }
    set rt [expr {([lindex $out 2] - [lindex $out 0]) / $step}]
    if {$rt <= 0} { error "held_offset: transresistance $rt is not above zero" }
    set vos [expr {[lindex $out 1] - $rt * [lindex $difference 1]}]
    return [dict create rt $rt vos $vos ios [expr {-$vos / $rt}] \
        ipd [lindex $ipd 1] iset [lindex $iset 1] v1_cm [lindex $v1Cm 1] vout_cm [lindex $voutCm 1]]
}

# LOOP GAIN

# Phase margin of a return ratio T, given as complex {re im} values over rising frequencies.
# The phase is unwrapped from the first point, which must lie inside the loop's bandwidth
# (|T| above 1). Every fall of |T| through 1 is a crossing, found by interpolation in log f;
# returns the least margin 180 + phase there, with its crossing frequency and the count.
proc meas::loop_margin {frequencies values} {
    if {[llength $frequencies] != [llength $values]} {
        error "loop_margin: [llength $frequencies] frequencies against [llength $values] values"
    }
    if {[llength $frequencies] < 2} { error "loop_margin: fewer than two points" }
    set pi [expr {acos(-1)}]
    set points {}
    set previousF {}
    set previousPhase {}
    foreach f $frequencies z $values {
        if {[llength $z] != 2} { error "loop_margin: '$z' is not a complex value" }
        foreach value [concat $f $z] {
            if {![string is double -strict $value] || $value != $value} {
                error "loop_margin: $value is not a number"
            }
        }
        if {$f <= 0 || ($previousF ne "" && $f <= $previousF)} {
            error "loop_margin: frequencies must rise from above zero ($previousF then $f)"
        }
        set phase [expr {atan2([lindex $z 1], [lindex $z 0]) * 180 / $pi}]
        if {$previousPhase ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previousPhase) / 360.0)}]
        }
        lappend points [list $f [magnitude $z] $phase]
        set previousF $f
        set previousPhase $phase
    }
    if {[lindex $points 0 1] <= 1} { error "loop_margin: |T| is [lindex $points 0 1] at the first point, not above 1" }
    set worst {}
    set crossings 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a f0 m0 p0
        lassign $b f1 m1 p1
        if {!($m0 > 1 && $m1 <= 1)} continue
        incr crossings
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set f [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        set margin [expr {180 + $p0 + $share * ($p1 - $p0)}]
        if {$worst eq "" || $margin < [dict get $worst margin]} {
            set worst [dict create margin $margin crossing $f]
        }
    }
    if {$worst eq ""} { error "loop_margin: |T| never falls through 1 up to [lindex $points end 0] Hz" }
    dict set worst crossings $crossings
    return $worst
}

# WORST CASE

# The worst of several values of one figure. direction is max (a limit from above),
# min (a limit from below) or abs (largest magnitude).
proc meas::worst {values direction} {
    if {[llength $values] == 0} { error "worst: no values" }
    set chosen {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "worst: $value is not a number"
        }
        switch -- $direction {
            max { set better [expr {$chosen eq "" || $value > $chosen}] }
            min { set better [expr {$chosen eq "" || $value < $chosen}] }
            abs { set better [expr {$chosen eq "" || abs($value) > abs($chosen)}] }
            default { error "worst: direction is max, min or abs, not $direction" }
        }
        if {$better} { set chosen $value }
    }
    return $chosen
}

# SETTING SEARCH

# Secant search of x so that [command x] returns target within tolerance (relative).
# start is the first x (from the tuning law) and slope the law's dy/dx, which sets the second step.
# Stops after runs evaluations; returns a dict x, y, runs and history. Fails if not converged.
proc meas::search {command target start slope low high tolerance runs} {
    if {$slope == 0} { error "search: the law's slope must not be zero" }
    set history {}
    set x $start
    set previousX {}
    set previousY {}
    for {set run 1} {$run <= $runs} {incr run} {
        set x [expr {min(max($x, $low), $high)}]
        set y [{*}$command $x]
        lappend history [list $x $y]
        if {abs($y - $target) <= $tolerance * abs($target)} {
            return [dict create x $x y $y runs $run history $history]
        }
        if {$previousX eq "" || $y == $previousY || $x == $previousX} {
            set next [expr {$x + ($target - $y) / $slope}]
        } else {
            set next [expr {$x + ($target - $y) * ($x - $previousX) / ($y - $previousY)}]
        }
        set previousX $x
        set previousY $y
        if {($next <= $low && $x == $low) || ($next >= $high && $x == $high)} {
            error "search: target $target lies outside $low .. $high (last $x gave $y)"
        }
        set x $next
    }
    error "search: no x within [expr {100 * $tolerance}]% of $target after $runs runs: $history"
}

# dy/dx of the last two runs of a search history ({x y} pairs), or fallback where there are
# fewer than two runs or their x are equal.
proc meas::slope {history fallback} {
    foreach pair $history {
        if {[llength $pair] != 2} { error "slope: history entry '$pair' is not an x y pair" }
        foreach value $pair {
            if {![string is double -strict $value] || $value != $value} {
                error "slope: history holds $value, not a number"
            }
        }
    }
    if {[llength $history] < 2} { return $fallback }
    lassign [lindex $history end-1] x0 y0
    lassign [lindex $history end] x1 y1
    if {$x1 == $x0} { return $fallback }
    return [expr {($y1 - $y0) / ($x1 - $x0)}]
}

# Peak-to-peak of the samples within [t0, t1].
proc meas::pp {times values t0 t1} {
    if {[llength $times] != [llength $values]} { error "pp: times and values differ in length" }
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time < $t0 || $time > $t1} continue
        if {![string is double -strict $value] || $value != $value} {
            error "pp: $value is not a number"
        }
        if {$low eq "" || $value < $low} { set low $value }
        if {$high eq "" || $value > $high} { set high $value }
    }
    if {$low eq ""} { error "pp: window $t0 .. $t1 holds no samples" }
    return [expr {$high - $low}]
}

# MODEL PARAMETERS

# Time-weighted mean of x(t) over [t0, t1], x linear between samples.
proc meas::average {times values t0 t1} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "average: times and values differ in length or are too short"
    }
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "average: window $t0 .. $t1 lies outside the run"
    }
    set sum 0.0
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "average: $value is not a number"
        }
        if {$previousTime ne "" && $time > $t0 && $previousTime < $t1 && $time > $previousTime} {
            set ta [expr {max($previousTime, $t0)}]
            set tb [expr {min($time, $t1)}]
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            set xa [expr {$previousValue + $slope * ($ta - $previousTime)}]
            set xb [expr {$previousValue + $slope * ($tb - $previousTime)}]
            set sum [expr {$sum + 0.5 * ($xa + $xb) * ($tb - $ta)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Final level of a first-order approach, from its means over three successive windows of equal
# length (Aitken's extrapolation). Where the last change is within tolerance, the last mean
# stands corrected only if the changes shrink as an approach does.
proc meas::settled_level {means tolerance} {
    if {[llength $means] != 3} { error "settled_level: needs three window means, not [llength $means]" }
    foreach mean $means {
        if {![string is double -strict $mean] || $mean != $mean} {
            error "settled_level: $mean is not a number"
        }
    }
    lassign $means first second third
    set early [expr {$second - $first}]
    set late [expr {$third - $second}]
    set converging [expr {$early != 0 && $late / $early > 0 && $late / $early < 0.8}]
    if {$converging} {
        set ratio [expr {$late / $early}]
        return [expr {$third + $late * $ratio / (1 - $ratio)}]
    }
    if {abs($late) <= $tolerance} { return $third }
    error "settled_level: the level still moves by [format %.3g $late] between windows ($means)"
}

# Peak-to-peak of x(t) over [t0, t1] about its least-squares straight line, so that a level
# still settling is not read as ripple.
proc meas::ripple {times values t0 t1} {
    if {[llength $times] != [llength $values]} { error "ripple: times and values differ in length" }
    set kept {}
    foreach time $times value $values {
        if {$time < $t0 || $time > $t1} continue
        if {![string is double -strict $value] || $value != $value} {
            error "ripple: $value is not a number"
        }
        lappend kept $time $value
    }
    set count [expr {[llength $kept] / 2}]
    if {$count < 3} { error "ripple: window $t0 .. $t1 holds $count samples" }
    set st 0.0
    set sx 0.0
    foreach {time value} $kept {
        set st [expr {$st + $time}]
        set sx [expr {$sx + $value}]
    }
    set tm [expr {$st / $count}]
    set xm [expr {$sx / $count}]
    set stt 0.0
    set stx 0.0
    foreach {time value} $kept {
        set stt [expr {$stt + ($time - $tm) ** 2}]
        set stx [expr {$stx + ($time - $tm) * ($value - $xm)}]
    }
    set slope [expr {$stx / $stt}]
    set low {}
    set high {}
    foreach {time value} $kept {
        set rest [expr {$value - $xm - $slope * ($time - $tm)}]
        if {$low eq "" || $rest < $low} { set low $rest }
        if {$high eq "" || $rest > $high} { set high $rest }
    }
    return [expr {$high - $low}]
}

# First time after t0 at which x rises through level, interpolated between samples.
proc meas::rise_time {times values level t0} {
    if {[llength $times] != [llength $values]} { error "rise_time: times and values differ in length" }
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "rise_time: $value is not a number"
        }
        if {$previousTime ne "" && $time > $t0 && $previousValue < $level && $value >= $level} {
            set crossing [expr {$previousTime + ($time - $previousTime) * ($level - $previousValue) / ($value - $previousValue)}]
            if {$crossing >= $t0} { return $crossing }
        }
        set previousTime $time
        set previousValue $value
    }
    error "rise_time: the signal never rises through $level after $t0"
}

# G and k3 of a symmetric cell's law i = G*(v - k3*v^3) per side, from the currents per side
# at two differential input steps.
proc meas::cubic_law {small currentSmall large currentLarge} {
    foreach value [list $small $currentSmall $large $currentLarge] {
        if {![string is double -strict $value] || $value != $value} {
            error "cubic_law: $value is not a number"
        }
    }
    if {$small <= 0 || $large <= $small} { error "cubic_law: needs steps 0 < small < large, not $small and $large" }
    set rs [expr {$currentSmall / $small}]
    set rl [expr {$currentLarge / $large}]
    if {$rs <= 0 || $rl <= 0} { error "cubic_law: the current does not follow the step ($currentSmall A at $small V, $currentLarge A at $large V)" }
    set k3 [expr {($rs - $rl) / ($rs * $large * $large - $rl * $small * $small)}]
    set g [expr {$rs / (1 - $k3 * $small * $small)}]
    return [dict create g $g k3 $k3]
}

# Effective overdrive of the triode: a softplus of vgate about its knee von, of width slope.
proc meas::overdrive {vgate von slope} {
    set x [expr {($vgate - $von) / $slope}]
    if {$x > 30} { return [expr {$slope * $x}] }
    if {$x < -30} { return [expr {$slope * exp($x)}] }
    return [expr {$slope * log(1 + exp($x))}]
}

# Least-squares coefficients c1, c2, c3 of y = c1*u + c2*u^2 + c3*u^3 in the overdrive u, each
# point weighted. Returns {c1 c2 c3 cost}, cost being the weighted sum of squares.
proc meas::overdrive_basis {vgates values weights von slope} {
    set a {0.0 0.0 0.0 0.0 0.0 0.0}
    set b {0.0 0.0 0.0}
    foreach vgate $vgates value $values weight $weights {
        set u [overdrive $vgate $von $slope]
        set row [list [expr {$weight * $u}] [expr {$weight * $u * $u}] [expr {$weight * $u * $u * $u}]]
        set y [expr {$weight * $value}]
        lassign $row p q r
        lset a 0 [expr {[lindex $a 0] + $p * $p}]
        lset a 1 [expr {[lindex $a 1] + $p * $q}]
        lset a 2 [expr {[lindex $a 2] + $p * $r}]
        lset a 3 [expr {[lindex $a 3] + $q * $q}]
        lset a 4 [expr {[lindex $a 4] + $q * $r}]
        lset a 5 [expr {[lindex $a 5] + $r * $r}]
        lset b 0 [expr {[lindex $b 0] + $p * $y}]
        lset b 1 [expr {[lindex $b 1] + $q * $y}]
        lset b 2 [expr {[lindex $b 2] + $r * $y}]
    }
    lassign $a m11 m12 m13 m22 m23 m33
    lassign $b y1 y2 y3
    set det [expr {$m11 * ($m22 * $m33 - $m23 * $m23) - $m12 * ($m12 * $m33 - $m23 * $m13) + $m13 * ($m12 * $m23 - $m22 * $m13)}]
    if {$det == 0 || $det != $det} { return {} }
    set c1 [expr {($y1 * ($m22 * $m33 - $m23 * $m23) - $m12 * ($y2 * $m33 - $m23 * $y3) + $m13 * ($y2 * $m23 - $m22 * $y3)) / $det}]
    set c2 [expr {($m11 * ($y2 * $m33 - $m23 * $y3) - $y1 * ($m12 * $m33 - $m23 * $m13) + $m13 * ($m12 * $y3 - $y2 * $m13)) / $det}]
    set c3 [expr {($m11 * ($m22 * $y3 - $y2 * $m23) - $m12 * ($m12 * $y3 - $y2 * $m13) + $y1 * ($m12 * $m23 - $m22 * $m13)) / $det}]
    set cost 0.0
    foreach vgate $vgates value $values weight $weights {
        set u [overdrive $vgate $von $slope]
        set cost [expr {$cost + ($weight * ($c1 * $u + $c2 * $u * $u + $c3 * $u * $u * $u - $value)) ** 2}]
    }
    return [list $c1 $c2 $c3 $cost]
}

# Fit of G(vgate) = c1*u + c2*u^2 + c3*u^3 in the overdrive u, by least relative error: the
# knee and its width by a grid search refined three times, the coefficients by least squares.
# A plain cubic in vgate misses the moderate-inversion knee that vtune = 0 sits on by several
# per cent. Returns von, slope, c1, c2, c3 and error, the largest relative misfit.
proc meas::fit_overdrive_law {vgates values} {
    if {[llength $vgates] != [llength $values] || [llength $vgates] < 6} {
        error "fit_overdrive_law: needs six or more points of vgate and G, has [llength $vgates] and [llength $values]"
    }
    set previous {}
    foreach vgate $vgates value $values {
        if {![string is double -strict $vgate] || $vgate != $vgate || ![string is double -strict $value] || $value != $value} {
            error "fit_overdrive_law: point $vgate, $value is not a number pair"
        }
        if {$value <= 0} { error "fit_overdrive_law: G is $value at $vgate V" }
        if {$previous ne "" && $vgate <= $previous} { error "fit_overdrive_law: vgate does not rise at $vgate V" }
        set previous $vgate
    }
    set weights [lmap value $values {expr {1.0 / $value}}]
    set low [lindex $vgates 0]
    set span [expr {[lindex $vgates end] - $low}]
    set vonLow [expr {$low - 0.5 * $span}]
    set vonHigh [expr {$low + 0.5 * $span}]
    set slopeLow 0.002
    set slopeHigh 0.2
    set best {}
    for {set pass 0} {$pass < 4} {incr pass} {
        set vonStep [expr {($vonHigh - $vonLow) / 24.0}]
        set slopeStep [expr {($slopeHigh - $slopeLow) / 16.0}]
        for {set i 0} {$i <= 24} {incr i} {
            set von [expr {$vonLow + $i * $vonStep}]
            for {set j 0} {$j <= 16} {incr j} {
                set slope [expr {$slopeLow + $j * $slopeStep}]
                set trial [overdrive_basis $vgates $values $weights $von $slope]
                if {$trial eq ""} continue
                if {$best eq "" || [lindex $trial 3] < [lindex $best 5]} {
                    set best [list $von $slope {*}$trial]
                }
            }
        }
        lassign $best von slope
        set vonLow [expr {$von - 2 * $vonStep}]
        set vonHigh [expr {$von + 2 * $vonStep}]
        set slopeLow [expr {max(0.5 * $slope, $slope - 2 * $slopeStep)}]
        set slopeHigh [expr {$slope + 2 * $slopeStep}]
    }
    if {$best eq ""} { error "fit_overdrive_law: no fit found" }
    lassign $best von slope c1 c2 c3
    set fit [dict create von $von slope $slope c1 $c1 c2 $c2 c3 $c3]
    set worst 0.0
    foreach vgate $vgates value $values {
        set worst [expr {max($worst, abs([overdrive_law $fit $vgate] / $value - 1))}]
    }
    dict set fit error $worst
    return $fit
}

# Value of a law of fit_overdrive_law at vgate.
proc meas::overdrive_law {fit vgate} {
    set u [overdrive $vgate [dict get $fit von] [dict get $fit slope]]
    return [expr {[dict get $fit c1] * $u + [dict get $fit c2] * $u * $u + [dict get $fit c3] * $u * $u * $u}]
}

# White level and flicker corner of S(f) = white*(1 + corner/f), from its densities at two
# frequencies.
proc meas::noise_fit {f1 s1 f2 s2} {
    foreach value [list $f1 $s1 $f2 $s2] {
        if {![string is double -strict $value] || $value != $value} {
            error "noise_fit: $value is not a number"
        }
    }
    if {$f1 <= 0 || $f2 <= $f1} { error "noise_fit: needs frequencies 0 < f1 < f2, not $f1 and $f2" }
    if {$s1 <= 0 || $s2 <= 0} { error "noise_fit: densities must be above zero, not $s1 and $s2" }
    set white [expr {($s2 * $f2 - $s1 * $f1) / ($f2 - $f1)}]
    if {$white <= 0} { error "noise_fit: no white floor under $s2 at $f2 Hz" }
    set corner [expr {($s1 / $white - 1) * $f1}]
    if {$corner < 0} { error "noise_fit: the density rises with frequency ($s1 at $f1 Hz, $s2 at $f2 Hz)" }
    return [dict create white $white corner $corner]
}

# Time constant of the first-order lag that gives z its phase at frequency f.
proc meas::lag {f z} {
    lassign $z re im
    if {$f <= 0} { error "lag: frequency $f must be above zero" }
    if {$re <= 0} { error "lag: the phase of $z lies beyond 90 degrees" }
    if {$im > 0} { error "lag: $z leads" }
    return [expr {-$im / $re / (2 * acos(-1) * $f)}]
}

# Series resistance and capacitance of a complex admittance y at frequency f.
proc meas::series_rc {f y} {
    if {$f <= 0} { error "series_rc: frequency $f must be above zero" }
    lassign [ratio {1.0 0.0} $y] r x
    if {$x >= 0} { error "series_rc: the admittance $y is not capacitive" }
    if {$r < 0} { error "series_rc: the admittance $y has a negative resistance" }
    return [dict create r $r c [expr {-1.0 / (2 * acos(-1) * $f * $x)}]]
}

# Largest |a/b - 1| in per cent over pairs {a b}, such as a model's corner against the
# transistors' at each tuning end.
proc meas::largest_deviation {pairs} {
    if {[llength $pairs] == 0} { error "largest_deviation: no pairs" }
    set deviations {}
    foreach pair $pairs {
        if {[llength $pair] != 2} { error "largest_deviation: '$pair' is not a pair" }
        lassign $pair a b
        foreach value $pair {
            if {![string is double -strict $value] || $value != $value} {
                error "largest_deviation: $value is not a number"
            }
        }
        if {$b == 0} { error "largest_deviation: reference of zero" }
        lappend deviations [expr {100.0 * abs($a / $b - 1)}]
    }
    return [worst $deviations max]
}

# vgate within 0.3 V of near at which a law of fit_overdrive_law gives G, by bisection.
proc meas::equivalent_vgate {fit g near} {
    set low [expr {$near - 0.3}]
    set high [expr {$near + 0.3}]
    if {[overdrive_law $fit $low] > $g || [overdrive_law $fit $high] < $g} {
        error "equivalent_vgate: G of $g lies outside the law within 0.3 V of $near V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[overdrive_law $fit $middle] < $g} { set low $middle } else { set high $middle }
    }
    return [expr {0.5 * ($low + $high)}]
}
