#!/usr/bin/env tclsh
# Records of the Verilog-A model alone: the tuning curve and the linearity at 1 kHz.

source [file join [file dirname [info script]] .. tcl model.tcl]

set fullScale 0.2
set largest 2.4e-6
set curvePoints 41
set amplitudes {0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2 0.22 0.24 0.26 0.28 0.3 0.32 0.34 0.36 0.38 0.4}
set settle 0.3e-3
set window 2e-3
set step 50e-9

# Whole tone on ipd while it fits in the photodiode range, the rest in antiphase on iset,
# as the thd bench drives the transistors.
proc drive {amplitude} {
    upvar #0 largest largest
    set onPd [expr {min($amplitude, $largest)}]
    return [list $onPd [expr {$amplitude - $onPd}]]
}

# Corner and Q at vtune, from tones placed about the corner of a first fit.
proc corner_at {vtune} {
    set first [model::fit $vtune {2000 5000}]
    set fc [dict get $first fc]
    return [model::fit $vtune [list [expr {0.7 * $fc}] [expr {1.4 * $fc}]]]
}

proc setting_fc {vtune} {
    return [dict get [corner_at $vtune] fc]
}

# Peak output lines at the harmonics of tone for a peak differential output of about target.
proc tone_lines {vtune tone target} {
    global settle window step
    set harmonics [lmap k {1 2 3 4 5 6 7 8 9} {expr {$k * $tone}}]
    set stop [expr {$settle + $window}]
    meas::whole_periods $harmonics $settle $stop
    # 80 kOhm of transresistance to start; the model is close to linear, so one correction lands
    set amplitude [expr {$target / 80e3}]
    for {set attempt 1} {$attempt <= 4} {incr attempt} {
        lassign [drive $amplitude] onPd onSet
        bench::set_parameters [list vtune_set $vtune ac_pd 0 tone1 $onPd freq1 $tone tone2 0 counter1 $onSet]
        set plot [bench::transient $stop $settle {v(outp) v(outn)} $step]
        set lines [bench::output_lines $plot $harmonics $settle $stop]
        set fundamental [lindex $lines 0]
        if {abs($fundamental / $target - 1) <= 0.01} { return $lines }
        set amplitude [expr {$amplitude * $target / $fundamental}]
    }
    error "the model's fundamental is [format %.2f [expr {1000 * $fundamental}]] mV, not [format %.0f [expr {1000 * $target}]] mV within 1%"
}

# dB of the third harmonic against the fundamental
proc hd3 {lines} {
    return [expr {20 * log10([lindex $lines 2] / [lindex $lines 0])}]
}

# Output amplitude at which THD first rises through limit, by linear interpolation of the
# record, or "" where it stays below the limit.
proc amplitude_at {records limit} {
    set previous {}
    foreach {amplitude thd} $records {
        if {$thd >= $limit} {
            if {$previous eq ""} { return $amplitude }
            lassign $previous a0 t0
            return [expr {$a0 + ($amplitude - $a0) * ($limit - $t0) / ($thd - $t0)}]
        }
        set previous [list $amplitude $thd]
    }
    return ""
}

# vtune to start a setting search from, off the curve, and the curve's slope there.
proc law_start {target curve} {
    set previous {}
    foreach point $curve {
        lassign $point vtune fc
        if {$fc >= $target && $previous ne ""} {
            lassign $previous v0 f0
            set slope [expr {($fc - $f0) / ($vtune - $v0)}]
            return [list [expr {$v0 + ($target - $f0) / $slope}] $slope]
        }
        set previous [list $vtune $fc]
    }
    error "the model's corner stays below [expr {$target / 1000.0}] kHz up to vtune = VDD"
}

bench::guard records {
    set start [model::cpu_seconds]
    set parameters [model::parameters]
    set osdi [model::compile [file join $bench::root model heilo.va]]
    model::open_model records_va $osdi [dict get $parameters values]
    set bench::vdd [bench::setting SIGNOFF_VDD]
    set ready [model::cpu_seconds]

    # TUNING CURVE
    set curve {}
    for {set k 0} {$k < $curvePoints} {incr k} {
        set vtune [expr {$bench::vdd * $k / ($curvePoints - 1)}]
        set fit [corner_at $vtune]
        lappend curve [list $vtune [dict get $fit fc] [dict get $fit q]]
    }
    set tuned [model::cpu_seconds]

    # SETTINGS
    foreach target {3000.0 6000.0} {
        lassign [law_start $target $curve] begin slope
        set found [meas::search setting_fc $target $begin $slope 0.0 $bench::vdd 0.001 12]
        dict set settings $target [dict get $found x]
    }
    set six [dict get $settings 6000.0]

    # LINEARITY AT 1 KHZ, 6 KHZ SETTING
    set linearity {}
    foreach amplitude $amplitudes {
        set lines [tone_lines $six 1000.0 $amplitude]
        lappend linearity [list [lindex $lines 0] [meas::thd $lines] [hd3 $lines]]
    }
    set linear [model::cpu_seconds]

    session::stop

    # POINTS CHECKED ON THE TRANSISTORS
    # Each point runs in a session of its own, so its CPU time is that of the model alone. make
    # records passes the transistors' vtune of their 3 and 6 kHz settings in HEILO_VTUNES, and
    # the model is fitted there at the tones of the transistors' setting search.
    set checked {}
    if {[info exists ::env(HEILO_VTUNES)] && [string trim $::env(HEILO_VTUNES)] ne ""} {
        foreach vtune $::env(HEILO_VTUNES) {
            if {![string is double -strict $vtune] || $vtune < 0 || $vtune > $bench::vdd} {
                error "HEILO_VTUNES holds $vtune; give vtune values from 0 to VDD"
            }
            set pointStart [model::cpu_seconds]
            model::open_model records_point $osdi [dict get $parameters values]
            set fit [model::fit $vtune {4000 10000}]
            session::stop
            lappend checked [list $vtune [dict get $fit fc] [expr {[model::cpu_seconds] - $pointStart}]]
        }
    }

    # THE THD ROW'S POINT: 200 MV AT 2 KHZ, AT THE TRANSISTORS' 6 KHZ SETTING WHERE GIVEN
    set thdVtune [expr {[llength $checked] == 2 ? [lindex $checked 1 0] : $six}]
    set pointStart [model::cpu_seconds]
    model::open_model records_thd $osdi [dict get $parameters values]
    set rowPoint [tone_lines $thdVtune 2000.0 $fullScale]
    session::stop
    set pointCpu [expr {[model::cpu_seconds] - $pointStart}]
}

# DATA FILES
set channel [open [file join [bench::setting SIGNOFF_DIR] tuning.dat] w]
puts $channel "# vtune_v fc_khz q"
foreach point $curve {
    lassign $point vtune fc q
    puts $channel [format "%.4f %.5f %.5f" $vtune [expr {$fc / 1000.0}] $q]
}
close $channel
set channel [open [file join [bench::setting SIGNOFF_DIR] linearity.dat] w]
puts $channel "# amplitude_mv thd_db hd3_db"
set thdRecord {}
foreach row $linearity {
    lassign $row fundamental thd third
    puts $channel [format "%.2f %.3f %.3f" [expr {1000 * $fundamental}] $thd $third]
    lappend thdRecord [expr {1000 * $fundamental}] $thd
}
close $channel

# FIGURES
bench::figure fc_lo_khz [expr {[lindex $curve 0 1] / 1000.0}]
bench::figure q_lo [lindex $curve 0 2]
bench::figure fc_hi_khz [expr {[lindex $curve end 1] / 1000.0}]
bench::figure q_hi [lindex $curve end 2]
bench::figure vtune_3k_v [dict get $settings 3000.0]
bench::figure vtune_6k_v $six
bench::figure thd_1k_200mv_db [lindex $linearity [lsearch -exact -real $amplitudes 0.2] 1]
foreach limit {-36 -42} {
    set reached [amplitude_at $thdRecord $limit]
    if {$reached eq ""} {
        bench::note "THD stays below $limit dB up to [format %.0f [lindex $thdRecord end-1]] mV at 1 kHz"
    } else {
        bench::figure amplitude_[expr {-$limit}]db_mv $reached
    }
}
bench::figure thd_2k_200mv_db [meas::thd $rowPoint]
set index 0
foreach point $checked {
    lassign $point vtune fc cpu
    incr index
    bench::figure checked${index}_vtune_v $vtune
    bench::figure checked${index}_fc_khz [expr {$fc / 1000.0}]
    bench::figure checked${index}_cpu_s $cpu
}
bench::figure cpu_parameters_s [expr {$ready - $start}]
bench::figure cpu_curve_s [expr {$tuned - $ready}]
bench::figure cpu_linearity_s [expr {$linear - $tuned}]
bench::figure cpu_thd_point_s $pointCpu
bench::note "model records: parameters from block runs at this corner, then the model alone"
