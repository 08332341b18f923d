package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl meas.tcl]
source [file join $here .. tcl poles.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Low-pass biquad of f0 and q with a real pole and a zero, on a grid of 20 points a decade.
proc grid {f0 q pole zero} {
    set frequencies {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        set f [expr {10.0 ** (1 + $k / 20.0)}]
        set x [expr {$f / $f0}]
        set h [meas::ratio {1.0 0.0} [list [expr {1 - $x * $x}] [expr {$x / $q}]]]
        set h [meas::ratio $h [list 1.0 [expr {$f / $pole}]]]
        set h [poles::cmul $h [list 1.0 [expr {$f / $zero}]]]
        lappend frequencies $f
        lappend values $h
    }
    return [list $frequencies $values]
}

test poles-roots "the roots of (s + 1)(s^2 + s + 4)" -body {
    set found [lsort -real [lmap root [poles::roots {4 5 2 1}] {format %.6f [lindex $root 0]}]]
} -result {-1.000000 -0.500000 -0.500000}

test poles-pair "a biquad behind a real pole and a zero gives back its own pair" -body {
    lassign [grid 20000 0.8 90000 300000] frequencies values
    set pair [poles::pair $frequencies $values 22000]
    list [near [dict get $pair f] 20000 1e-6] [near [dict get $pair q] 0.8 1e-6] [expr {[dict get $pair misfit] < 1e-6}]
} -result {1 1 1}

test poles-pair-none "a response with real poles alone has no pair" -body {
    lassign [grid 20000 0.4 90000 300000] frequencies values
    catch {poles::pair $frequencies $values 20000} message
    set message
} -result {poles: no complex pair near 20000 Hz}

cleanupTests
