#!/usr/bin/env tclsh
# Runs the doubler and thd benches at ss_cold at several largest time steps and writes doc/convergence.md.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl runs.tcl]
cd $root

set corner ss_cold
set pumpLine "tran 10n 100u"
set pumpSteps {10n 5n 2n 1n}
set pumpProduct 10n
set thdSteps {20e-9 10e-9 5e-9}
set thdProduct $bench::step
set folder build/convergence
set command "make convergence"

# .option choices to try at the product step, each against the finest step, separated by
# semicolons in CONVERGENCE_OPTIONS (for example "reltol=2e-3;method=gear").
set optionSets {}
if {[info exists ::env(CONVERGENCE_OPTIONS)]} {
    set optionSets [lmap words [split $::env(CONVERGENCE_OPTIONS) ";"] {
        expr {[string trim $words] eq "" ? [continue] : [string trim $words]}
    }]
}

proc nanoseconds {step} {
    if {[regexp {^([0-9.]+)n$} $step -> value]} { return $value }
    return [format %g [expr {$step * 1e9}]]
}

# DOUBLER DECKS
# The doubler bench is copied with its one tran line changed, and run through an overlay
# configuration that adds each copy as a bench.
set benches {}
foreach step $pumpSteps {
    set name pump_$step
    runs::deck_with benches/pump.sp $folder/$name.sp $pumpLine "tran $step 100u"
    dict set benches $name $folder/$name.sp
}
set config [runs::overlay $folder/heilo.toml {} $benches]

# RUNS
set thdRuns {}
foreach step $thdSteps { lappend thdRuns [list $step {}] }
foreach options $optionSets { lappend thdRuns [list $thdProduct $options] }
# The thd runs go side by side, one core each, while the doubler runs follow one another.
set handles {}
foreach entry $thdRuns {
    lassign $entry step options
    set label [expr {$options eq "" ? "[nanoseconds $step] ns" : "[nanoseconds $step] ns, $options"}]
    lappend handles $label [runs::start signoff/heilo.toml thd $corner $folder/thd_[string map {{ } _ = {}} $label] \
        [list HEILO_STEP $step HEILO_OPTIONS $options]]
}
set rows {}
set failures {}
foreach step $pumpSteps {
    set run [runs::sim $config pump_$step $corner $folder/pump_$step]
    if {[dict get $run figures] eq ""} {
        lappend failures "the doubler bench at $step gave no figures (exit [dict get $run status]): [dict get $run trouble]"
        continue
    }
    set figures [dict get $run figures]
    dict set rows pump $step [dict create cpu [dict get $run cpu] \
        ripple [runs::figure $figures ripple_mv] gap [runs::figure $figures gap_ns min] \
        settle [runs::figure $figures settle_us] level [runs::figure $figures vgate_hi_v]]
    puts "pump $step: [dict get $rows pump $step]"
}

foreach entry $thdRuns {label handle} $handles {
    lassign $entry step options
    set run [runs::finish $handle]
    set figures [dict get $run figures]
    if {$figures eq "" || ![dict exists $figures thd_db]} {
        lappend failures "the thd bench at $label gave no figures (exit [dict get $run status]): [dict get $run trouble]"
        continue
    }
    dict set rows thd $label [dict create cpu [dict get $run cpu] step $step options $options \
        thd [runs::figure $figures thd_db] spur [runs::figure $figures spur_dbc] \
        fc [runs::figure $figures fc_set_khz] \
        vtune [runs::figure $figures vtune_v]]
    puts "thd $label: [dict get $rows thd $label]"
}

# AGREEMENT WITH THE FINEST STEP
set verdicts {}
set pumpAgree {}
set pumpFinest [lindex $pumpSteps end]
if {[dict exists $rows pump $pumpFinest]} {
    set finest [dict get $rows pump $pumpFinest ripple]
    foreach step $pumpSteps {
        if {![dict exists $rows pump $step]} continue
        if {[runs::agrees [dict get $rows pump $step ripple] $finest relative 0.1]} { lappend pumpAgree $step }
    }
    dict set verdicts pump [expr {$pumpProduct in $pumpAgree}]
} else {
    lappend failures "the doubler bench has no figure at the finest step"
}
set finestLabel "[nanoseconds [lindex $thdSteps end]] ns"
set productLabel "[nanoseconds $thdProduct] ns"
set thdAgree {}
if {[dict exists $rows thd $finestLabel]} {
    set finest [dict get $rows thd $finestLabel]
    dict for {label row} [dict get $rows thd] {
        set ok [expr {[runs::agrees [dict get $row thd] [dict get $finest thd] decibel 1.0] \
            && [runs::agrees [dict get $row spur] [dict get $finest spur] decibel 1.0]}]
        dict set rows thd $label agrees $ok
        if {$ok} { lappend thdAgree $label }
    }
    dict set verdicts thd [expr {$productLabel in $thdAgree}]
} else {
    lappend failures "the thd bench has no figure at the finest step"
}

# REPORT
proc yes {flag} { return [expr {$flag ? "yes" : "no"}] }
set commit [runs::commit]
set lines {}
lappend lines "# Time step of the clocked benches" ""
lappend lines "The doubler switches its flying capacitors on every edge of the 500 kHz clock, and vgate takes a step of charge each time. A transient that is allowed large steps between edges integrates that step coarsely, and the error shows as ripple on vgate that is not in the circuit. We run the doubler bench and the thd bench at $corner, the corner where the error was first seen, at several largest steps, and compare each figure with the finest step." ""
lappend lines "Agreement means ripple within 10% and THD and spur within 1 dB of the finest step. The product benches run at the step marked product. The doubler bench takes its step from its own tran line (`$pumpLine`), and the command benches from the bench code, where make convergence overrides the tone run's step through HEILO_STEP and adds .option words through HEILO_OPTIONS; the two-tone fits of the setting search keep their own step." ""
lappend lines "## Doubler bench" ""
lappend lines "| Largest step | Ripple (mV) | vgate at vtune = VDD (V) | Settling (us) | Gap (ns) | CPU (s) | Note |" "|---|---|---|---|---|---|---|"
foreach step $pumpSteps {
    set note [expr {$step eq $pumpProduct ? "product" : ($step eq [lindex $pumpSteps end] ? "finest" : "")}]
    if {![dict exists $rows pump $step]} { lappend lines "| $step | not measured | | | | | $note |"; continue }
    set row [dict get $rows pump $step]
    lappend lines [format "| %s | %.3f | %.4f | %.1f | %.1f | %.0f | %s |" $step [dict get $row ripple] \
        [dict get $row level] [dict get $row settle] [dict get $row gap] [dict get $row cpu] $note]
}
lappend lines ""
lappend lines "## Thd bench" ""
lappend lines "Each run is the whole bench: the held search and drive, the clocked check runs of the 6 kHz setting (at [format %g [expr {1e9 * $bench::fitStep}]] ns) and the tone run at the step named. The runs go side by side, one core each, so their CPU times are those of a loaded machine. The ripple on vgate is the doubler bench's figure, at its own step." ""
lappend lines "| Largest step, options | THD (dB) | Spur (dBc) | Setting (kHz) | vtune (V) | CPU (s) | Agrees |" "|---|---|---|---|---|---|---|"
foreach entry $thdRuns {
    lassign $entry step options
    set label [expr {$options eq "" ? "[nanoseconds $step] ns" : "[nanoseconds $step] ns, $options"}]
    if {![dict exists $rows thd $label]} { lappend lines "| $label | not measured | | | | | |"; continue }
    set row [dict get $rows thd $label]
    set note [expr {$label eq $productLabel ? " (product)" : ""}]
    lappend lines [format "| %s%s | %.2f | %.1f | %.3f | %.4f | %.0f | %s |" $label $note \
        [dict get $row thd] [dict get $row spur] [dict get $row fc] \
        [dict get $row vtune] [dict get $row cpu] [yes [dict get $row agrees]]]
}
lappend lines ""
lappend lines "## Result" ""
if {[dict exists $verdicts pump]} {
    set state [expr {[dict get $verdicts pump] ? "agrees" : ([dict exists $rows pump $pumpProduct] ? "does not agree" : "gave no figures")}]
    lappend lines "- Doubler bench: the steps whose ripple agrees with the finest are [join [lmap step $pumpAgree {string cat $step}] {, }]. Its own step of $pumpProduct $state."
}
if {[dict exists $verdicts thd]} {
    set state [expr {[dict get $verdicts thd] ? "agrees" : ([dict exists $rows thd $productLabel] ? "does not agree" : "gave no figures")}]
    lappend lines "- Thd bench: the runs whose THD and spur agree with the finest step are [join $thdAgree {, }]. The command benches' step of $productLabel $state."
}
if {[llength $optionSets] == 0} {
    lappend lines "- No .option set was tried in this run (CONVERGENCE_OPTIONS was empty)."
}
foreach failure $failures { lappend lines "- Not measured: $failure." }
lappend lines ""
lappend lines "Generated by `$command` (tcl/convergence.tcl) from commit $commit. CPU is user and system time of signoff sim and the runs that it started, on one core."

set channel [open doc/convergence.md w]
puts $channel [join $lines "\n"]
close $channel
puts "wrote doc/convergence.md"

set passed [expr {[llength $failures] == 0}]
dict for {name ok} $verdicts { if {!$ok} { set passed 0 } }
exit [expr {!$passed}]
