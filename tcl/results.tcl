#!/usr/bin/env tclsh
# Prints the specification rows of a signoff run's report as a Markdown table, for the README:
#   tclsh tcl/results.tcl build/signoff/heilo/report.json
# or, with --datasheet, every row of the configuration with its netlist, for the datasheet:
#   tclsh tcl/results.tcl --datasheet build/signoff/heilo/report.json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl report.tcl]

set datasheet 0
if {[lindex $argv 0] eq "--datasheet"} {
    set datasheet 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/results.tcl \[--datasheet\] REPORT.json"
    exit 2
}
set path [lindex $argv 0]
if {[catch {report::read $path} report]} {
    puts stderr "results: $report"
    exit 1
}

# README TABLE
if {!$datasheet} {
    puts "| Row | Worst figure, limit and corner | Status |"
    puts "|---|---|---|"
    foreach item [dict get $report checks spec items] {
        set status [report::status [dict get $item status]]
        if {[dict exists $item pending]} { append status " (pending)" }
        set text [string map {| /} [dict get $item text]]
        puts "| [dict get $item name] | $text | $status |"
    }
    puts ""
    puts "Verdict: [dict get $report verdict]"
    exit 0
}

# DATASHEET TABLE
# The configuration is the one the report is named after, and the bench runs sit beside it.
set config signoff/[dict get $report name].toml
if {[catch {
    set rows [report::datasheet_rows $report [report::spec_rows $config $root] \
        [file join [file dirname $path] spec]]
} message]} {
    puts stderr "results: $message"
    exit 1
}
puts "| Row | Requirement | Worst figure | Limit | Corner | Netlist | Status |"
puts "|---|---|---|---|---|---|---|"
foreach row $rows {
    set cells [lmap key {name about worst limit where netlist status} {string map {| /} [dict get $row $key]}]
    puts "| [join $cells { | }] |"
}
puts ""
puts "Verdict: [dict get $report verdict]"
