#!/usr/bin/env tclsh
# Runs every bench of a configuration at the typical corner and prints the results table.

set config [lindex $argv 0]
set channel [open $config]
set text [read $channel]
close $channel

# names of the [[bench]] tables
set names {}
foreach block [lrange [split [string map {{[[} \x01} $text] \x01] 1 end] {
    if {[regexp {^bench\]\]} $block] && [regexp -line {^name\s*=\s*"([\w-]+)"} $block -> name]} {
        lappend names $name
    }
}
if {![llength $names]} {
    puts stderr "$config has no bench"
    exit 1
}

set folder build/table
file delete -force $folder
set status [catch {exec signoff sim $config {*}$names --corner tt --out $folder >@ stdout 2>@ stderr}]
set table [file join $folder spec table.md]
if {![file exists $table]} {
    puts stderr "no results table was written"
    exit 1
}
set channel [open $table]
puts [read $channel]
close $channel
exit $status
