package provide poles 1.0

# Poles of a measured frequency response: a rational fit N(s)/D(s) by Sanathanan-Koerner
# iteration, then the roots of D. Complex values are {re im}.

namespace eval poles {}

proc poles::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc poles::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} { error "poles: division by zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Value of the polynomial with real coefficients (lowest power first) at complex s.
proc poles::polyval {coefficients s} {
    set value {0.0 0.0}
    foreach c [lreverse $coefficients] {
        set value [cmul $value $s]
        set value [list [expr {[lindex $value 0] + $c}] [lindex $value 1]]
    }
    return $value
}

# LEAST SQUARES
# Householder QR of the rows (each a list of n reals) against b; returns x.
proc poles::least_squares {rows b} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    if {$m < $n} { error "poles: $m equations for $n unknowns" }
    # columns scaled to unit norm, which the powers of s need
    set scale {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $j] ** 2}] }
        lappend scale [expr {$sum > 0 ? sqrt($sum) : 1.0}]
    }
    set a [lmap row $rows {lmap value $row factor $scale {expr {$value / $factor}}}]
    for {set k 0} {$k < $n} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $m} {incr i} { set norm [expr {$norm + [lindex $a $i $k] ** 2}] }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0} { error "poles: the fit is singular" }
        set alpha [expr {[lindex $a $k $k] > 0 ? -$norm : $norm}]
        set v {}
        for {set i $k} {$i < $m} {incr i} { lappend v [lindex $a $i $k] }
        lset v 0 [expr {[lindex $v 0] - $alpha}]
        set vv 0.0
        foreach x $v { set vv [expr {$vv + $x * $x}] }
        if {$vv == 0} continue
        for {set j $k} {$j < $n} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $m} {incr i} { set dot [expr {$dot + [lindex $v [expr {$i - $k}]] * [lindex $a $i $j]}] }
            set factor [expr {2 * $dot / $vv}]
            for {set i $k} {$i < $m} {incr i} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $v [expr {$i - $k}]]}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $m} {incr i} { set dot [expr {$dot + [lindex $v [expr {$i - $k}]] * [lindex $b $i]}] }
        set factor [expr {2 * $dot / $vv}]
        for {set i $k} {$i < $m} {incr i} {
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $v [expr {$i - $k}]]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $a $k $j] * [lindex $x $j]}] }
        lset x $k [expr {$sum / [lindex $a $k $k]}]
    }
    return [lmap value $x factor $scale {expr {$value / $factor}}]
}

# ROOTS
# Durand-Kerner on the polynomial with real coefficients, lowest power first.
proc poles::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} { return {} }
    set lead [lindex $coefficients end]
    set monic [lmap c $coefficients {expr {double($c) / $lead}}]
    set radius 1.0
    foreach c [lrange $monic 0 end-1] { set radius [expr {max($radius, 1.0 + abs($c))}] }
    set roots {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $degree + 0.4}]
        lappend roots [list [expr {0.5 * $radius * cos($angle)}] [expr {0.5 * $radius * sin($angle)}]]
    }
    for {set iteration 0} {$iteration < 5000} {incr iteration} {
        set largest 0.0
        set next {}
        for {set k 0} {$k < $degree} {incr k} {
            set z [lindex $roots $k]
            set denominator {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $k} continue
                set other [lindex $roots $j]
                set denominator [cmul $denominator [list [expr {[lindex $z 0] - [lindex $other 0]}] [expr {[lindex $z 1] - [lindex $other 1]}]]]
            }
            set step [cdiv [polyval $monic $z] $denominator]
            set largest [expr {max($largest, hypot([lindex $step 0], [lindex $step 1]) / max(1e-300, hypot([lindex $z 0], [lindex $z 1])))}]
            lappend next [list [expr {[lindex $z 0] - [lindex $step 0]}] [expr {[lindex $z 1] - [lindex $step 1]}]]
        }
        set roots $next
        if {$largest < 1e-13} { return $roots }
    }
    # a double root converges only linearly, to about the square root of the precision
    if {$largest < 1e-6} { return $roots }
    error "poles: the roots did not converge"
}

# RATIONAL FIT
# Fits N/D of orders numerator and denominator to h at frequencies f, with s taken as
# j f / scale, and returns a dict of the poles (complex, in Hz of the s-plane scaled back)
# and the largest relative misfit.
proc poles::fit {frequencies values scale numerator denominator {iterations 30}} {
    set s [lmap f $frequencies {list 0.0 [expr {double($f) / $scale}]}]
    set weights [lrepeat [llength $s] {1.0 0.0}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set rows {}
        set b {}
        foreach point $s h $values weight $weights {
            set row {}
            set power {1.0 0.0}
            set terms {}
            for {set k 0} {$k <= $numerator} {incr k} {
                lappend terms [cdiv $power $weight]
                set power [cmul $power $point]
            }
            set power $point
            for {set k 1} {$k <= $denominator} {incr k} {
                set term [cmul $h $power]
                lappend terms [cdiv [list [expr {-[lindex $term 0]}] [expr {-[lindex $term 1]}]] $weight]
                set power [cmul $power $point]
            }
            set right [cdiv $h $weight]
            lappend rows [lmap term $terms {lindex $term 0}] [lmap term $terms {lindex $term 1}]
            lappend b [lindex $right 0] [lindex $right 1]
        }
        set x [least_squares $rows $b]
        set top [lrange $x 0 $numerator]
        set bottom [concat 1.0 [lrange $x [expr {$numerator + 1}] end]]
        set weights [lmap point $s {polyval $bottom $point}]
    }
    set misfit 0.0
    foreach point $s h $values {
        set model [cdiv [polyval $top $point] [polyval $bottom $point]]
        set error [expr {hypot([lindex $model 0] - [lindex $h 0], [lindex $model 1] - [lindex $h 1]) / hypot([lindex $h 0], [lindex $h 1])}]
        set misfit [expr {max($misfit, $error)}]
    }
    set found [lmap root [roots $bottom] {list [expr {[lindex $root 0] * $scale}] [expr {[lindex $root 1] * $scale}]}]
    set zeros [lmap root [roots $top] {list [expr {[lindex $root 0] * $scale}] [expr {[lindex $root 1] * $scale}]}]
    return [dict create poles $found zeros $zeros misfit $misfit]
}

# Complex pole pair of least magnitude within the band f0/10 to 5 f0 of a response h:
# returns its frequency |p| in Hz and its Q = |p| / (2 |Re p|), with the fit's misfit.
# A pole with a zero of the fit within 1% of it is a spare order of the fit and is skipped.
proc poles::pair {frequencies values f0 {numerator 4} {denominator 6}} {
    set kept {}
    set picked {}
    foreach f $frequencies h $values {
        if {$f >= 0.1 * $f0 && $f <= 5 * $f0} { lappend kept $f; lappend picked $h }
    }
    set result [fit $kept $picked $f0 $numerator $denominator]
    set best {}
    foreach pole [dict get $result poles] {
        lassign $pole re im
        if {$im <= 1e-9 * hypot($re, $im)} continue
        set spare 0
        foreach zero [dict get $result zeros] {
            if {hypot($re - [lindex $zero 0], $im - [lindex $zero 1]) < 0.01 * hypot($re, $im)} { set spare 1 }
        }
        if {$spare} continue
        if {$best eq "" || hypot($re, $im) < hypot([lindex $best 0], [lindex $best 1])} { set best $pole }
    }
    if {$best eq ""} { error "poles: no complex pair near $f0 Hz" }
    lassign $best re im
    set magnitude [expr {hypot($re, $im)}]
    return [dict create f $magnitude q [expr {$magnitude / (2 * abs($re))}] misfit [dict get $result misfit]]
}
