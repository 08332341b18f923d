#!/usr/bin/env tclsh
# Threshold shift of every MOSFET in one mismatch sample of the held circuit, which the budget
# report sets against the offset bench's sample of the same seed.

source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join $bench::root tcl budget.tcl]

bench::guard draws {
    if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
        error "draws reads the threshold shifts of a mismatch sample, so it runs with --samples"
    }
    set held [budget::open_gated draws]
    set values [budget::device_values [dict get $held devices] [budget::read_kit] delvto]
}

set rows [lmap {path value} $values { list $path [format %.6g [expr {1e3 * [dict get $value delvto]}]] }]
budget::write_table [file join [bench::setting SIGNOFF_DIR] draws.tsv] {device delvto_mv} $rows
bench::figure mosfets [llength $rows]
