#!/usr/bin/env tclsh
# Regenerates every leaf schematic under cells/ from its cell source and netlists it into build/netlist/NAME.spice.
# Runs one xschem at a time, since several started together can cut a netlist short.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
file mkdir $out
file mkdir [file join $::env(HOME) .xschem]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

source [file join $root tcl schematic.tcl]

set failed 0
set broken {}
foreach source [schematic::sources] {
    if {[catch {schematic::generate $source} message]} {
        puts stderr "schematic: $message"
        lappend broken [file rootname [file tail $source]]
        incr failed
        continue
    }
    puts "schematic: $message"
}

foreach sch [lsort [glob -nocomplain [file join $root cells * *.sch]]] {
    set name [file rootname [file tail $sch]]
    if {$name ne [file tail [file dirname $sch]]} continue
    file delete -force [file join $out $name.spice]
    if {$name in $broken} continue

    # xschem exits 10 on an unconnected pin and still writes a netlist, so any non-zero exit fails
    set code [catch {
        exec xschem -n -s -q -x --rcfile $rc --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $out $sch </dev/null 2>@1
    } message options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { set status 1 }
    }
    if {$status != 0 || ![file exists [file join $out $name.spice]]} {
        puts stderr "netlist: $name failed (exit $status)\n$message"
        incr failed
        continue
    }
    puts "netlist: $name"
}
if {$failed} { exit 1 }
