#!/usr/bin/env tclsh
# Runs the qparts and qheld benches at the locked corners and the crossings of Q at vtune = VDD, one after another on one core, and prints their figures as a table.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl meas.tcl]
source [file join $root tcl runs.tcl]
cd $root

# CORNERS
# The crossing, and steps to it from ff_cold one condition at a time.
set added {
    ff_hot_lv_rchigh {process ff vdd 1.35 temp 70 res high cap high}
    ff_cold_rchigh   {process ff vdd 1.65 temp 0  res high cap high}
    ff_cold_lv       {process ff vdd 1.35 temp 0  res low  cap low}
    ff_hot_lv        {process ff vdd 1.35 temp 70 res low  cap low}
    ff_hot_rchigh    {process ff vdd 1.65 temp 70 res high cap high}
}
set corners [concat {tt ss_cold ss_hot ff_cold} [dict keys $added]]
if {[info exists ::env(CORNERS)] && [string trim $::env(CORNERS)] ne ""} {
    set corners [split [string trim $::env(CORNERS)] ", "]
}
set folder build/qstudy

# BENCHES
# qparts runs the blocks' schematics; qheld runs the held channel with the drawn core's extraction.
set benches {
    qparts {"heilo_bias", "heilo_gm", "heilo_gbias", "heilo_cmfb", "heilo_caps"}
    qheld {"heilo_tia", "heilo_servo", "heilo_bias", "heilo_gm", "heilo_gbias", "heilo_cmfb", "heilo_caps", "heilo_clkgen", "heilo_doubler", "heilo_core"}
}
if {[info exists ::env(BENCHES)] && [string trim $::env(BENCHES)] ne ""} {
    set benches [dict filter $benches script {name cells} {expr {$name in [split [string trim $::env(BENCHES)] ", "]}}]
}
set config [runs::overlay $folder/heilo.toml $added {}]
set channel [open $config a]
foreach {name cells} $benches {
    puts $channel "\n\[\[bench\]\]\nname = \"$name\"\ncommand = \"tclsh benches/$name.tcl\"\ncell = \[$cells\]"
}
close $channel

# RUNS
set results {}
foreach corner $corners {
    set figures {}
    foreach bench [dict keys $benches] {
        set out $folder/$corner/$bench
        set run [runs::sim $config $bench $corner $out]
        if {[dict get $run status] != 0} {
            puts [dict get $run output]
            error "$bench failed at $corner (exit [dict get $run status])"
        }
        # signoff sim's summary line holds the first figures only, so they are read from the bench's own log
        set channel [open $out/signoff/spec/$bench/$corner/command.log]
        set found 0
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict lappend figures $name $value; incr found }
        }
        close $channel
        if {$found == 0} { error "$bench printed no figures at $corner" }
        puts "$bench at $corner: [format %.0f [dict get $run cpu]] s of CPU"
    }
    dict set results $corner $figures
}

# TABLE
set names [dict keys [dict get $results [lindex $corners 0]]]
puts "\n[join [dict keys $benches] { and }] on commit [runs::commit]\n"
puts "| Figure | [join $corners { | }] |"
puts "|---|[string repeat ---| [llength $corners]]"
foreach name $names {
    set row [lmap corner $corners {
        set values [dict get $results $corner $name]
        join [lmap value $values {format %.4g $value}] ", "
    }]
    puts "| $name | [join $row { | }] |"
}
