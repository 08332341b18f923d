#!/usr/bin/env tclsh
# Prints the specification rows of a signoff run's report as a Markdown table, for the README:
#   tclsh tcl/results.tcl build/signoff/heilo/report.json

package require json

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/results.tcl REPORT.json"
    exit 2
}
set channel [open [lindex $argv 0]]
set report [json::json2dict [read $channel]]
close $channel

if {![dict exists $report checks spec items]} {
    puts stderr "results: [lindex $argv 0] has no spec items"
    exit 1
}
set states {pass met fail missed error error}
puts "| Row | Worst figure, limit and corner | Status |"
puts "|---|---|---|"
foreach item [dict get $report checks spec items] {
    set status [dict get $item status]
    if {[dict exists $states $status]} { set status [dict get $states $status] }
    if {[dict exists $item pending]} { append status " (pending)" }
    set text [string map {| /} [dict get $item text]]
    puts "| [dict get $item name] | $text | $status |"
}
puts ""
puts "Verdict: [dict get $report verdict]"
