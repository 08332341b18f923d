#!/usr/bin/env tclsh
# Runs every bench of a configuration at the typical corner and prints the results table.

set config [lindex $argv 0]
set channel [open $config]
set benches [regexp -all -inline -line {^name\s*=\s*"(\w+)"} [read $channel]]
close $channel
set names [lmap {whole name} $benches {set name}]

catch {exec signoff sim $config {*}$names --corner tt >@ stdout 2>@ stderr}
set tables [glob -nocomplain build/signoff/*.sim.[join $names +]*/spec/table.md]
if {[llength $tables] != 1} {
    puts stderr "no results table was written"
    exit 1
}
set channel [open [lindex $tables 0]]
puts [read $channel]
close $channel
