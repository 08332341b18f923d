#!/usr/bin/env tclsh
# Runs the model's records at every corner, checks three of their points on the transistors
# at tt, and writes doc/records.md and the data of the datasheet's model curves.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl meas.tcl]
source [file join $root tcl runs.tcl]
cd $root

set config signoff/heilo.toml
set corners {tt ss_cold ss_hot ff_cold}
set folder build/records
# With RECORDS_REUSE=1 a run that finished under build/records is read again, not rerun.
set reuse [expr {[info exists ::env(RECORDS_REUSE)] && $::env(RECORDS_REUSE) eq "1"}]

file mkdir $folder
if {$reuse && [file exists $folder/commit.txt]} {
    set commit [string trim [exec cat $folder/commit.txt]]
    set current [runs::commit]
    if {$current ne $commit} { set commit "$commit, and $current for the runs made again" }
} else {
    set commit [runs::commit]
}
set channel [open $folder/commit.txt w]
puts $channel $commit
close $channel

proc start {bench corner out {environment {}}} {
    global config reuse
    if {$reuse && [file exists $out/status.txt] && [string trim [exec cat $out/status.txt]] eq "0"} {
        return [dict create bench $bench corner $corner out $out]
    }
    return [runs::start $config $bench $corner $out $environment]
}

proc failed {run what} {
    if {[dict get $run status] != 0 || [dict size [dict get $run figures]] == 0} {
        error "$what failed (exit [dict get $run status]): [dict get $run trouble]"
    }
}

# TRANSISTOR POINTS AT TT
# Each runs on one core, side by side with the model's other corners.
set transistors [dict create \
    setting_3k [start setting_3k tt $folder/transistors_3k] \
    thd [start thd tt $folder/transistors_thd]]
set models {}
foreach corner [lrange $corners 1 end] {
    dict set models $corner [start records $corner $folder/$corner]
}
dict for {name handle} $transistors {
    set run [runs::finish $handle]
    failed $run "the transistors' $name run at tt"
    dict set transistors $name $run
}
set three [dict get $transistors setting_3k figures]
set six [dict get $transistors thd figures]
set vtunes [list [runs::figure $three vtune_v] [runs::figure $six vtune_v]]
dict set models tt [start records tt $folder/tt [list HEILO_VTUNES $vtunes]]

# MODEL RECORDS
set results {}
foreach corner $corners {
    set run [runs::finish [dict get $models $corner]]
    failed $run "the model's records at $corner"
    dict set results $corner $run
    set data [glob -nocomplain $folder/$corner/signoff/spec/records/$corner/*.dat]
    if {[llength $data] != 2} { error "records at $corner left [llength $data] data files, not 2" }
    foreach file $data {
        file copy -force $file $folder/[file rootname [file tail $file]]_$corner.dat
    }
}

# DOCUMENT
proc column {file index} {
    set values {}
    set channel [open $file]
    foreach line [split [read $channel] "\n"] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lappend values [lindex $line $index]
    }
    close $channel
    return $values
}

proc figure {corner name} {
    global results
    return [runs::figure [dict get $results $corner figures] $name]
}

set lines {}
lappend lines "# Records of the model" ""
lappend lines "The Verilog-A model (model/heilo.va) gives the records that are too long for the transistors in CI: the whole tuning curve and the linearity at 1 kHz. At each corner the model takes its parameters from the same block runs as the model bench (heilo_gm, the doubler, heilo_caps, heilo_cmfb and the front), and then runs alone. The figures below come from `make records` on commit $commit, which ran `signoff sim signoff/heilo.toml records` at the four corners and the transistor benches setting_3k and thd at tt." ""
lappend lines "## Tuning curve" ""
lappend lines "Corner (kHz) and Q of the model against vtune, as a share of VDD, in 20 steps. The curve file has 40 steps and gives the datasheet's plot. Each point is a second-order fit of the model's .ac at 0.7 and 1.4 times its corner, which reads the cells' excess phase as Q in full. The range bench fits the transistors at fixed tones (4 and 12 kHz at vtune = VDD), where the model agrees with it within 1.1% in corner at every corner (row model_fc), and reads a lower Q near the top of the range (design review, Q1)." ""
set header "| vtune / VDD |"
set rule "|---|"
foreach corner $corners {
    append header " $corner fc | $corner Q |"
    append rule "---|---|"
}
lappend lines $header $rule
set curves {}
foreach corner $corners {
    set file $folder/tuning_$corner.dat
    dict set curves $corner [list [column $file 1] [column $file 2]]
}
set count [llength [lindex [dict get $curves tt] 0]]
for {set k 0} {$k < $count} {incr k 2} {
    set row [format "| %.2f |" [expr {double($k) / ($count - 1)}]]
    foreach corner $corners {
        lassign [dict get $curves $corner] fcs qs
        append row [format " %.3f | %.3f |" [lindex $fcs $k] [lindex $qs $k]]
    }
    lappend lines $row
}
lappend lines ""
lappend lines "| Corner | vtune of 3 kHz (V) | vtune of 6 kHz (V) |" "|---|---|---|"
foreach corner $corners {
    lappend lines [format "| %s | %.3f | %.3f |" $corner [figure $corner vtune_3k_v] [figure $corner vtune_6k_v]]
}
lappend lines ""

lappend lines "## Linearity at 1 kHz" ""
lappend lines "THD (harmonics 2 to 9) and HD3 of the model at its 6 kHz setting with a 1 kHz tone, against the peak differential output. The drive is split between ipd and iset as in the thd bench. The model's distortion is the cubic term of the cells' current law alone, so the TIAs, the servo and the common-mode loops add none here." ""
set header "| Output (mV peak) |"
set rule "|---|"
foreach corner $corners {
    append header " $corner THD (dB) | $corner HD3 (dB) |"
    append rule "---|---|"
}
lappend lines $header $rule
set records {}
foreach corner $corners {
    set file $folder/linearity_$corner.dat
    dict set records $corner [list [column $file 0] [column $file 1] [column $file 2]]
}
set count [llength [lindex [dict get $records tt] 0]]
for {set k 0} {$k < $count} {incr k} {
    set row [format "| %.0f |" [lindex [dict get $records tt] 0 $k]]
    foreach corner $corners {
        lassign [dict get $records $corner] amplitudes thds hd3s
        append row [format " %.1f | %.1f |" [lindex $thds $k] [lindex $hd3s $k]]
    }
    lappend lines $row
}
lappend lines ""
lappend lines "| Corner | THD at 200 mV (dB) | Output where THD reaches -36 dB (mV) | Where it reaches -42 dB (mV) |" "|---|---|---|---|"
foreach corner $corners {
    set reached {}
    foreach limit {36 42} {
        set name amplitude_${limit}db_mv
        if {[dict exists [dict get $results $corner figures] $name]} {
            lappend reached [format %.0f [figure $corner $name]]
        } else {
            lappend reached "not below 400"
        }
    }
    lappend lines [format "| %s | %.1f | %s | %s |" $corner [figure $corner thd_1k_200mv_db] {*}$reached]
}
lappend lines ""

lappend lines "## Points checked on the transistors" ""
lappend lines "At tt, the transistors' 3 and 6 kHz settings come from the clocked searches of the benches setting_3k and thd (drawn core extracted, other blocks schematic), and the model gives its corner at the same vtune. The model's corner there is fitted at the same 4 and 10 kHz tones as the transistors' search, and THD at 200 mV and 2 kHz is taken at the transistors' 6 kHz setting. CPU is user and system time. A transistor bench's time is that of the whole bench (the held search, the clocked searches and, for THD, the tone run), since its point needs all of them, and the model's is that of an ngspice session of its own for the point alone, after its parameter runs, which took [format %.0f [figure tt cpu_parameters_s]] s." ""
lappend lines "| Point | Transistors | Model | CPU, transistors (s) | CPU, model (s) |" "|---|---|---|---|---|"
foreach index {1 2} name {setting_3k thd} label {{Corner at the 3 kHz setting} {Corner at the 6 kHz setting}} {
    set vtune [figure tt checked${index}_vtune_v]
    set theirs [runs::figure [dict get $transistors $name figures] fc_set_khz]
    set mine [figure tt checked${index}_fc_khz]
    lappend lines [format "| %s (vtune %.3f V) | %.3f kHz | %.3f kHz (%+.1f%%) | %.0f | %.2f |" $label $vtune $theirs $mine \
        [expr {100 * ($mine / $theirs - 1)}] [dict get $transistors $name cpu] [figure tt checked${index}_cpu_s]]
}
lappend lines [format "| THD at 200 mV, 2 kHz | %.1f dB | %.1f dB | %.0f | %.2f |" \
    [runs::figure $six thd_db] [figure tt thd_2k_200mv_db] [dict get $transistors thd cpu] [figure tt cpu_thd_point_s]]
lappend lines ""

set channel [open doc/records.md w]
puts $channel [join $lines "\n"]
close $channel
puts "records: wrote doc/records.md and $folder/*.dat (commit $commit)"
