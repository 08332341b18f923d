#!/usr/bin/env tclsh
# Netlists every leaf schematic cells/NAME/NAME.sch into build/netlist/NAME.spice.
# Runs one xschem at a time, since several started together can cut a netlist short.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
file mkdir $out
file mkdir [file join $::env(HOME) .xschem]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

set schematics {}
foreach sch [lsort [glob -nocomplain [file join $root cells * *.sch]]] {
    if {[file rootname [file tail $sch]] eq [file tail [file dirname $sch]]} {
        lappend schematics $sch
    }
}
if {![llength $schematics]} {
    puts stderr "netlist: no schematic under cells/"
    exit 1
}

set failed 0
foreach sch $schematics {
    set name [file rootname [file tail $sch]]
    file delete -force [file join $out $name.spice]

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
    set netlist [file join $out $name.spice]
    if {$status != 0 || ![file exists $netlist]} {
        puts stderr "netlist: $name failed (exit $status)\n$message"
        incr failed
        continue
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $name " $text]} {
        puts stderr "netlist: $name.spice holds no .subckt $name"
        incr failed
        continue
    }

    # a symbol that xschem cannot find leaves only a comment in the netlist, with exit 0
    if {[regexp -line {^\*.*IS MISSING} $text line]} {
        puts stderr "netlist: $name has a missing symbol: $line"
        incr failed
        continue
    }
    puts "netlist: $name"
}
if {$failed} { exit 1 }
