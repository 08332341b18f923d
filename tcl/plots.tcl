#!/usr/bin/env tclsh
# Draws the datasheet's curves into doc/ with gnuplot, from runs at tt and the model's records.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl curves.tcl]
source [file join $root tcl runs.tcl]
cd $root

# PLOTS
set config signoff/heilo.toml
set transistorPlots {
    noise  {bench noise  file spectrum.raw columns {frequency_hz density_v_rthz}}
    settle {bench settle file {}           columns {time_us outp_v outn_v diff_mv}}
    vgate  {bench pump   file pump.raw     columns {time_us vgate_lo_v vgate_hi_v}}
}
set modelPlots {
    tuning    {columns {vtune fc_khz q}}
    linearity {columns {amplitude_mv thd_db hd3_db}}
}
set corners {tt ss_cold ss_hot ff_cold}
set folder build/plots
set largest 200000    ;# bytes of a committed PNG

proc environment {name} {
    if {![info exists ::env($name)]} { return "" }
    return [string trim $::env($name)]
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

set records [environment RECORDS]
if {$records eq ""} { set records build/records }

# CHOICE
# PLOTS names the plots to draw. Without it every transistor plot is drawn, and each model plot
# whose records are there.
set known [concat [dict keys $transistorPlots] [dict keys $modelPlots]]
set asked [lmap name [split [environment PLOTS] ", "] {expr {$name eq "" ? [continue] : $name}}]
foreach name $asked {
    if {$name ni $known} { fail "PLOTS names $name, which is not one of: [join $known {, }]" }
}
set chosen [expr {[llength $asked] ? $asked : $known}]

proc record_path {plot corner} {
    global records
    return [file join $records ${plot}_$corner.dat]
}

set modelChosen {}
foreach plot [dict keys $modelPlots] {
    if {$plot ni $chosen} continue
    set missing [lmap corner $corners {expr {[file exists [record_path $plot $corner]] ? [continue] : [record_path $plot $corner]}}]
    if {[llength $missing] == [llength $corners] && $plot ni $asked} {
        puts "plots: $plot not drawn, since $records holds none of its records (make records writes them)"
        continue
    }
    if {[llength $missing]} {
        fail "$plot needs the model's records at every corner, and [join $missing {, }] [expr {[llength $missing] > 1 ? "are" : "is"}] missing; run make records first"
    }
    lappend modelChosen $plot
}
set transistorChosen [lmap plot [dict keys $transistorPlots] {expr {$plot in $chosen ? $plot : [continue]}}]

set jobs [environment JOBS]
if {$jobs eq ""} { set jobs 2 }
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > [exec nproc]} {
    fail "JOBS is $jobs; give 1 to [exec nproc] runs at once, one core each"
}
if {[catch {exec which gnuplot}]} { fail "gnuplot is not installed (Debian package gnuplot-nox)" }

# MODEL RECORDS
# Read before any run starts, so a garbled record fails at once.
set modelData {}
foreach plot $modelChosen {
    foreach corner $corners {
        if {[catch {curves::read_records [record_path $plot $corner] [dict get $modelPlots $plot columns]} rows]} {
            fail $rows
        }
        dict set modelData $plot $corner $rows
    }
}

# TRANSISTOR RUNS
# With PLOTS_REUSE=1 a bench whose run has finished under build/plots_BENCH is not run again.
set reuse [expr {[environment PLOTS_REUSE] eq "1"}]
set benches [lsort -unique [lmap plot $transistorChosen {dict get $transistorPlots $plot bench}]]

proc handle {bench} {
    return [dict create bench $bench corner tt out build/plots_$bench]
}

proc start {bench} {
    global config
    set out build/plots_$bench
    file delete -force $out
    file mkdir $out
    set channel [open $out/commit.txt w]
    puts $channel [runs::commit]
    close $channel
    puts "signoff sim $config $bench --corner tt -j 1 --out $out/signoff"
    runs::start $config $bench tt $out
}

set waiting [expr {$reuse ? [lmap bench $benches {expr {[runs::done [handle $bench]] ? [continue] : $bench}}] : $benches}]
set running {}
while {[llength $waiting] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $waiting]} {
        set waiting [lassign $waiting bench]
        start $bench
        lappend running $bench
    }
    after 5000
    set running [lmap bench $running {expr {[runs::done [handle $bench]] ? [continue] : $bench}}]
}

# A missed row does not stop a plot, but a run that left no data does.
set runs {}
foreach bench $benches {
    set result [runs::finish [handle $bench]]
    set commit [string trim [exec cat build/plots_$bench/commit.txt]]
    if {[dict get $result status] != 0} {
        puts "plots: signoff sim $bench at tt exited [dict get $result status]: [dict get $result trouble]"
    }
    dict set runs $bench [dict create commit $commit cpu [dict get $result cpu] \
        folder build/plots_$bench/signoff/spec/$bench/tt]
}

# DRAWING
# gnuplot is silent when it succeeds, so any output fails the plot. The picture is drawn under
# build/ and copied into doc/ only when it is whole.
proc draw {plot arguments} {
    global largest folder
    set drawn $folder/heilo_$plot.png
    file delete -force $drawn
    if {[catch {exec gnuplot -c doc/plots/$plot.gp {*}$arguments $drawn 2>@1} output] || [string trim $output] ne ""} {
        fail "gnuplot on doc/plots/$plot.gp: $output"
    }
    if {![file exists $drawn] || [file size $drawn] == 0} { fail "gnuplot wrote no $drawn" }
    if {[file size $drawn] > $largest} { fail "$drawn is [file size $drawn] bytes, more than $largest" }
    file copy -force $drawn doc/heilo_$plot.png
    return doc/heilo_$plot.png
}

set drawn {}
foreach plot $transistorChosen {
    set bench [dict get $transistorPlots $plot bench]
    set run [dict get $runs $bench]
    set runFolder [dict get $run folder]
    set file [dict get $transistorPlots $plot file]
    if {[catch {
        if {$file eq ""} { set raw [curves::last_transient $runFolder {v(outp) v(outn)}] } else { set raw $runFolder/$file }
        if {![file exists $raw]} { error "the $bench run left no $raw" }
        switch -- $plot {
            noise  { set rows [curves::noise_density $raw] }
            settle { set rows [curves::settling $raw] }
            vgate  { set rows [curves::startup $raw] }
        }
    } message]} {
        fail "$plot: $message"
    }
    set data [curves::write_table $folder/$plot.dat [dict get $transistorPlots $plot columns] $rows]
    set label "make plots: signoff sim $config $bench --corner tt, commit [dict get $run commit]"
    lappend drawn [draw $plot [list $data $label]] $label
}

set recordsCommit "not recorded"
if {[file exists $records/commit.txt]} { set recordsCommit [string trim [exec cat $records/commit.txt]] }
foreach plot $modelChosen {
    foreach corner $corners {
        curves::write_table $folder/${plot}_$corner.dat [dict get $modelPlots $plot columns] [dict get $modelData $plot $corner]
    }
    set label "make plots: Verilog-A model, make records, commit $recordsCommit"
    lappend drawn [draw $plot [list $folder $corners $label]] $label
}

# SUMMARY
foreach {png label} $drawn {
    puts "[format %-26s $png] [format %6d [file size $png]] bytes  [string range $label 12 end]"
}
dict for {bench run} $runs {
    puts "$bench: [format %.0f [dict get $run cpu]] s of CPU"
}
