#!/usr/bin/env tclsh
# Runs every *.test file and prints 'N passed, N failed'. A failed test listed in
# tests/misses (name and reason) is reported as a known miss and does not fail the run.

package require tcltest
set here [file dirname [file normalize [info script]]]

set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([^#\s]\S*)\s+(\S.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set passed 0
set failed {}
foreach file [lsort [glob [file join $here *.test]]] {
    set log [exec [info nameofexecutable] $file -verbose e 2>@1]
    puts $log
    foreach line [split $log "\n"] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} { lappend failed $name }
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> p s f]} {
            incr passed $p
            if {$s > 0} {
                puts "$file skipped $s tests, which counts as a failure"
                lappend failed "$file:skipped"
            }
        }
    }
}

set unexpected [lmap name $failed {expr {[dict exists $misses $name] ? [continue] : $name}}]
foreach name $failed {
    if {[dict exists $misses $name]} { puts "known miss: $name ([dict get $misses $name])" }
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unexpected] > 0}]
