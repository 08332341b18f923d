#!/usr/bin/env tclsh
# Model agreement: the Verilog-A model's corner and Q at both tuning ends against the transistors'.

source [file join [file dirname [info script]] .. tcl model.tcl]

bench::guard model {
    set start [model::cpu_seconds]

    # PARAMETERS FROM BLOCK RUNS
    set parameters [model::parameters]
    set values [dict get $parameters values]
    set blocks [model::cpu_seconds]

    # MODEL AT BOTH ENDS
    set osdi [model::compile [file join $bench::root model heilo.va]]
    model::open_model model_va $osdi $values
    set bench::vdd [bench::setting SIGNOFF_VDD]
    set modelEnds {}
    dict for {end run} [bench::end_runs] {
        lassign $run vtune tones
        dict set modelEnds $end [model::fit $vtune $tones]
    }
    session::stop
    set modelled [model::cpu_seconds]

    # TRANSISTORS AT BOTH ENDS
    # Clock held, vgate at the clocked core run's level and an .ac at the range bench's tones,
    # as for the model. The clocked two-tone runs cost six times the rest of the bench, and a
    # held two-tone run reads their corner within 0.03% (doc/cpu.md).
    bench::open_held model_held
    set ends {}
    dict for {end run} [bench::end_runs] {
        dict set ends $end [bench::held_fit [dict get $values vgate_$end] [lindex $run 1]]
    }
    session::stop
    set finished [model::cpu_seconds]
}

# FIGURES
set pairs {}
foreach end {low high} short {lo hi} {
    set mine [dict get $modelEnds $end]
    set theirs [dict get $ends $end]
    lappend pairs [list [dict get $mine fc] [dict get $theirs fc]]
    bench::figure model_fc_${short}_khz [expr {[dict get $mine fc] / 1000.0}]
    bench::figure transistor_fc_${short}_khz [expr {[dict get $theirs fc] / 1000.0}]
    bench::figure model_q_$short [dict get $mine q]
    bench::figure transistor_q_$short [dict get $theirs q]
    bench::figure model_h0_$short [dict get $mine h0]
    bench::figure transistor_h0_$short [dict get $theirs h0]
    bench::figure fc_err_${short}_pct [expr {100.0 * ([dict get $mine fc] / [dict get $theirs fc] - 1)}]
}
bench::figure fc_err_pct [meas::largest_deviation $pairs]
dict for {name value} [dict get $parameters figures] {
    bench::figure $name $value
}
bench::figure cpu_blocks_s [expr {$blocks - $start}]
bench::figure cpu_model_s [expr {$modelled - $blocks}]
bench::figure cpu_transistors_s [expr {$finished - $modelled}]

# PARAMETERS AND THEIR SOURCES
dict for {name value} $values {
    bench::note [format "%s = %.6g from %s" $name $value [dict get $parameters sources $name]]
}
bench::note "vgate, the common modes of v1 and vout and the excess phase come from the drawn core's extraction, every other parameter from the leaf cells' schematics; the transistor ends simulate the channel with the drawn core's extraction"
bench::note "the model and the transistors are both fitted by an .ac at the tones of the range bench, the transistors with the clock held and vgate at the clocked core run's level"
