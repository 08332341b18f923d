#!/usr/bin/env tclsh
# Runs each block's shortest bench, range and thd once at the crossings and writes doc/crossings.md.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl meas.tcl]
source [file join $root tcl runs.tcl]
cd $root

# CROSSINGS
# Corners that the specification's ranges allow and the four locked corners leave out.
set crossings {
    ss_cold_hv_rclow  {process ss vdd 1.65 temp 0  res low  cap low}
    ff_hot_lv_rchigh  {process ff vdd 1.35 temp 70 res high cap high}
    ss_cold_rclow     {process ss vdd 1.35 temp 0  res low  cap low}
    ss_hot_rclow      {process ss vdd 1.35 temp 70 res low  cap low}
    ff_cold_rchigh    {process ff vdd 1.65 temp 0  res high cap high}
    ss_cold_hv_rchigh {process ss vdd 1.65 temp 0  res high cap high}
}
set allBenches {start gmdc nodes pump stab range thd}
set folder build/crossings

# CROSSINGS and CROSSING_BENCHES narrow the run, as for a trial of the target.
proc chosen {variable all} {
    if {![info exists ::env($variable)] || [string trim $::env($variable)] eq ""} { return $all }
    set picked [split [string trim $::env($variable)] ", "]
    set picked [lmap name $picked {expr {$name eq "" ? [continue] : $name}}]
    foreach name $picked {
        if {$name ni $all} { error "$variable names $name, which is not one of: [join $all {, }]" }
    }
    return $picked
}
set names [chosen CROSSINGS [dict keys $crossings]]
set benches [chosen CROSSING_BENCHES $allBenches]
# JOBS crossings run side by side, one core each.
set cores [exec nproc]
set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : 2}]
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > $cores} {
    error "JOBS is $jobs; give 1 to $cores crossings at once, one core each"
}

set config [runs::overlay $folder/heilo.toml [dict filter $crossings script {name corner} {expr {$name in $names}}] {}]

# RUNS
# With CROSSINGS_REUSE=1 a crossing whose run has finished under build/crossings is not run
# again, and the document is written from it, as after a fix to this script's report.
set reuse [expr {[info exists ::env(CROSSINGS_REUSE)] && $::env(CROSSINGS_REUSE) eq "1"}]

proc handle {name} {
    global benches folder
    return [dict create bench $benches corner $name out $folder/$name]
}

proc start {name} {
    global config benches folder
    set out $folder/$name
    file delete -force $out
    file mkdir $out
    set channel [open $out/commit.txt w]
    puts $channel [runs::commit]
    close $channel
    puts "signoff sim $config [join $benches] --corner $name -j 1 --out $out/signoff"
    runs::start $config $benches $name $out
}

set waiting [expr {$reuse ? [lmap name $names {expr {[runs::done [handle $name]] ? [continue] : $name}}] : $names}]
set running {}
while {[llength $waiting] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $waiting]} {
        set waiting [lassign $waiting name]
        start $name
        lappend running $name
    }
    after 10000
    set running [lmap name $running {expr {[runs::done [handle $name]] ? [continue] : $name}}]
}

set results {}
set failures 0
foreach name $names {
    set out $folder/$name
    set channel [open $out/status.txt]
    set code [string trim [read $channel]]
    close $channel
    set channel [open $out/output.txt]
    set output [read $channel]
    close $channel
    set table $out/signoff/spec/table.md
    if {![file exists $table]} {
        puts $output
        puts "crossings: signoff sim wrote no table at $name (exit $code)"
        incr failures
        dict set results $name [dict create code $code table {} figures {}]
        continue
    }
    set channel [open $table]
    set text [string trim [read $channel]]
    close $channel
    set figures {}
    foreach bench $benches {
        if {[catch {runs::figures $output $bench $name} found]} {
            dict set figures $bench {}
            incr failures
        } else {
            dict set figures $bench $found
        }
    }
    if {[string match "*| not measured*" $text]} { incr failures }
    dict set results $name [dict create code $code table $text figures $figures]
}

# REPORT
set lines {}
lappend lines "# Crossings" ""
lappend lines "The four locked corners pair slow transistors with high passives and fast transistors with low ones, each at its own end of the supply and temperature range. The specification's ranges also allow the crossings below, where a block's headroom, loop gain or tuning can run out in a way that the locked corners do not show. We run each block's shortest bench (start, gmdc, nodes, pump, stab) and the range and thd benches once at each crossing, outside CI." ""
lappend lines "The crossings are corners of an overlay configuration, $folder/heilo.toml, which includes signoff/heilo.toml and adds them. It stays under build/, so make test never runs it, and the locked limits are the ones that judge every figure. Rows that the configuration holds at tt alone, such as gm_x_typ, are judged at the crossing too and read as information there." ""
lappend lines "| Crossing | Process | VDD (V) | Temperature (C) | res, cap | Run |" "|---|---|---|---|---|---|"
dict for {name corner} $crossings {
    set run [expr {$name in $names ? "yes" : "not run"}]
    lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [dict get $corner res] | $run |"
}
lappend lines ""
set skipped [lmap bench $allBenches {expr {$bench in $benches ? [continue] : $bench}}]
if {[llength $skipped] > 0} {
    lappend lines "Benches not run: [join $skipped {, }]." ""
}
foreach name $names {
    lappend lines "## $name" ""
    set result [dict get $results $name]
    if {[dict get $result table] eq ""} {
        lappend lines "signoff sim wrote no table here (exit [dict get $result code])." ""
        continue
    }
    lappend lines "signoff sim's table at this crossing:" "" [dict get $result table] ""
    lappend lines "| Bench | Figures |" "|---|---|"
    foreach bench $benches {
        set found [dict get $result figures $bench]
        if {$found eq ""} {
            lappend lines "| $bench | no figures |"
            continue
        }
        set words {}
        dict for {figure values} $found { lappend words "$figure [join $values {, }]" }
        lappend lines "| $bench | [join $words {; }] |"
    }
    lappend lines ""
}
set commit [runs::commit]
set runCommits [lsort -unique [lmap name $names {
    expr {[file exists $folder/$name/commit.txt] ? [string trim [exec cat $folder/$name/commit.txt]] : "unknown"}
}]]
set trial [expr {[llength $names] < [dict size $crossings] || [llength $skipped] > 0}]
set called "make crossings"
if {[llength $names] < [dict size $crossings]} { append called " CROSSINGS=[join $names ,]" }
if {[llength $skipped] > 0} { append called " CROSSING_BENCHES=[join $benches ,]" }
lappend lines "## Run" ""
set origin "from commit $commit"
if {$runCommits ne [list $commit]} { append origin ", with the runs of commit [join $runCommits {, }]" }
lappend lines "Generated by `$called` (tcl/crossings.tcl) $origin, with the drawn core's extraction in range and thd, and the other blocks' schematics with estimated wire loads ($jobs crossings side by side, signoff sim -j 1 each)."
if {$trial} {
    lappend lines "This was a trial of the target on part of the set, not the crossings run itself."
}

set channel [open doc/crossings.md w]
puts $channel [join $lines "\n"]
close $channel
puts "wrote doc/crossings.md"
exit [expr {$failures > 0}]
