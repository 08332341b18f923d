package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl bench.tcl]

proc with {name value body} {
    set ::env($name) $value
    set code [catch {uplevel 1 $body} result]
    unset ::env($name)
    return -code $code $result
}

# STEP

test step-default "without HEILO_STEP a tone run steps 20 ns and a fit 50 ns" -body {
    unset -nocomplain ::env(HEILO_STEP)
    list [bench::step] [bench::step tone] [bench::step fit]
} -result {20e-9 20e-9 50e-9}

test step-override "HEILO_STEP sets the tone runs' step in seconds, and a fit keeps its own" -body {
    with HEILO_STEP 5e-9 { list [bench::step tone] [bench::step fit] }
} -result {5e-9 50e-9}

test step-use "a use other than tone or fit fails" -body {
    bench::step settle
} -returnCodes error -match glob -result {step: use is tone or fit*}

test step-unit-missing "a step written in nanoseconds, zero or a garbled one fails" -body {
    list [catch {with HEILO_STEP 5 { bench::step }}] [catch {with HEILO_STEP 0 { bench::step }}] \
        [catch {with HEILO_STEP 5n { bench::step }}] [catch {with HEILO_STEP -1e-8 { bench::step }}]
} -result {1 1 1 1}

# OPTIONS

test options-added "HEILO_OPTIONS adds its words to the product's" -body {
    with HEILO_OPTIONS "reltol=2e-3 method=gear" { bench::options }
} -result {reltol=2e-3 method=gear}

test options-garbled "a word that is not an .option setting fails" -body {
    with HEILO_OPTIONS "reltol=2e-3 {.tran 1n}" { bench::options }
} -returnCodes error -match glob -result {HEILO_OPTIONS holds '.tran 1n'*}

cleanupTests
