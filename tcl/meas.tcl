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
