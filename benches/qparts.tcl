#!/usr/bin/env tclsh
# Parts of Q at the tuning ends from block runs, put together in a linear model of the biquad.

source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl poles.tcl]

# COMPLEX ARITHMETIC
proc add {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}
proc sub {a b} { return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]] }
proc mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc phase {z} { return [expr {atan2([lindex $z 1], [lindex $z 0]) * 180 / acos(-1)}] }

# DECK
# Each cell has its inputs and outputs on sources at vcm, so one run with the inputs driven gives
# the transconductances and the input admittances, and one with the outputs driven the output
# admittances. The capacitor block and the CMFB copies are driven in both.
proc write_deck {path} {
    set lines [list "* heilo qparts bench at [bench::setting SIGNOFF_CORNER]" \
        ".include [bench::setting SIGNOFF_HEADER]" ".include [bench::setting SIGNOFF_NETLIST]"]
    lappend lines {.param vgate_set=1.5 ain=0.5 aout=0} {vdd vdd 0 {vdd}} {ven en 0 {vdd}}
    lappend lines {xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias}
    # unused bias outputs held at 0.6 V, as by their own diodes
    lappend lines {vtia1 ib_tia1 0 0.6} {vtia2 ib_tia2 0 0.6} {vservo ib_servo 0 0.6}
    lappend lines {vg vg 0 {vgate_set}}
    lappend lines {xtrack vdd 0 en vg vcm ib_g ib_gm1 ib_unit ib_gm3 ib_cmfb1 ib_cmfb2 heilo_gbias}
    # gm_fwd's bias input
    lappend lines {vunit ib_unit ib_gm2 0}
    lappend lines {ecm hold 0 vcm 0 1}

    foreach {cell sink ib} {in 2.5 ib_gm1 fwd 4 ib_gm2 fb 4 ib_gm3} {
        lappend lines "v${cell}_ip ${cell}_ip hold dc 0 ac {ain}" "v${cell}_in ${cell}_in hold dc 0 ac {ain} 180"
        set outputs "${cell}_o1p ${cell}_o1n ${cell}_o2p ${cell}_o2n"
        # gm_fb's second pair goes to vdd, as in the core
        if {$cell eq "fb"} { set outputs "${cell}_o1p ${cell}_o1n vdd vdd" }
        lappend lines "x$cell vdd 0 vg ${cell}_ip ${cell}_in $outputs $ib heilo_gm sink=$sink"
        foreach pair {o1 o2} {
            if {$cell eq "fb" && $pair eq "o2"} continue
            lappend lines "v${cell}_${pair}p ${cell}_${pair}p hold dc 0 ac {aout}" \
                "v${cell}_${pair}n ${cell}_${pair}n hold dc 0 ac {aout} 180"
        }
    }

    lappend lines {xcm1 vdd 0 en vg cm1p cm1n vcm ib_cmfb1 heilo_cmfb load=3}
    lappend lines {xcm2 vdd 0 en vg cm2p cm2n vcm ib_cmfb2 heilo_cmfb load=1}
    foreach node {cm1 cm2} {
        lappend lines "v${node}p ${node}p hold dc 0 ac 0.5" "v${node}n ${node}n hold dc 0 ac 0.5 180"
    }
    lappend lines {xcaps k1p k1n k2p k2n 0 heilo_caps}
    lappend lines {xtrial t1p t1n t2p t2n 0 heilo_caps_trial}
    foreach node {k1 k2 t1 t2} {
        lappend lines "v${node}p ${node}p hold dc 0 ac 0.5" "v${node}n ${node}n hold dc 0 ac 0.5 180"
    }

    # SERIES RESISTOR PROBES
    # One side's chain of each floating capacitor, segments as in heilo_caps, for its resistance.
    lappend lines {vr1 r1_0 0 1}
    for {set segment 1} {$segment <= 8} {incr segment} {
        lappend lines "xr1_$segment r1_[expr {$segment - 1}] r1_$segment 0 sky130_fd_pr__res_high_po W=1 L=6.54"
    }
    lappend lines {vr1_end r1_8 0 0} {vr2 r2_0 0 1}
    for {set segment 1} {$segment <= 4} {incr segment} {
        lappend lines "xr2_$segment r2_[expr {$segment - 1}] r2_$segment 0 sky130_fd_pr__res_high_po W=1 L=5.4"
    }
    lappend lines {vr2_end r2_4 0 0}

    # TRIAL CAPACITOR BLOCK
    # heilo_caps as supplied, with the series resistors of C1 kr1 times as long and those of C2
    # kr2 times, for the model's estimate of a change of their value.
    set channel [open [bench::setting SIGNOFF_NETLIST]]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -lineanchor {^\.subckt\s+heilo_caps\s.*?^\.ends} $text body]} {
        error "no heilo_caps in the supplied netlist"
    }
    set trial {}
    set scaled 0
    foreach line [split $body "\n"] {
        if {[regexp -nocase {^\.subckt\s+heilo_caps\s} $line]} {
            regsub -nocase {heilo_caps} $line heilo_caps_trial line
        } elseif {[regexp -nocase {^xrc([12])} $line -> side]} {
            incr scaled [regsub -nocase {\yl=([0-9.]+)} $line "l=\{\\1*kr$side\}" line]
        }
        lappend trial $line
    }
    if {$scaled != 24} { error "heilo_caps: $scaled series segments found, not 24" }
    lappend lines {.param kr1=1 kr2=1} {*}$trial .end
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Half-circuit quantities of one run, per frequency: i(p) - i(n) of each source pair.
proc pairs {plot names} {
    set result {}
    foreach name $names {
        dict set result $name [lmap p [meas::vector $plot i(v${name}p)] n [meas::vector $plot i(v${name}n)] {sub $p $n}]
    }
    return $result
}

proc sweep {kind} {
    if {$kind eq "dec"} {
        session::send "ac dec 20 10 1e6"
    } else {
        lassign $kind f1 f2
        # ac lin 2 gives a single point in ngspice, so take the ends of four
        session::send "ac lin 4 $f1 $f2"
    }
    return [bench::write all]
}

# Both runs of one sweep: transconductances, input and output admittances, caps and CMFB.
proc measure {kind} {
    bench::set_parameters {ain 0.5 aout 0}
    set driven [sweep $kind]
    bench::set_parameters {ain 0 aout 0.5}
    set held [sweep $kind]
    set frequencies [lmap z [meas::vector $driven frequency] {lindex $z 0}]
    set gain [pairs $driven {in_o1 in_o2 fwd_o1 fwd_o2 fb_o1}]
    set inputs [pairs $driven {in_i fwd_i fb_i}]
    set outputs [pairs $held {in_o1 in_o2 fwd_o1 fwd_o2 fb_o1}]
    set blocks [pairs $driven {cm1 cm2 k1 k2 t1 t2}]
    set parts [dict create f $frequencies]
    # transconductance into the node; the admittances are of the current drawn from it
    foreach name {in_o1 in_o2 fwd_o1 fwd_o2 fb_o1} {
        dict set parts g_$name [dict get $gain $name]
        dict set parts y_$name [lmap z [dict get $outputs $name] {sub {0 0} $z}]
    }
    foreach name {in fwd fb} {
        dict set parts y_input_$name [lmap z [dict get $inputs ${name}_i] {sub {0 0} $z}]
    }
    foreach name {cm1 cm2 k1 k2 t1 t2} {
        dict set parts y_$name [lmap z [dict get $blocks $name] {sub {0 0} $z}]
    }
    return $parts
}

# The biquad per side: Y1 v1 = Gin u - Gd v1 - Gb vout, Y2 vout = Gf v1.
# Variants: cells (complex G, else each at its low-frequency value), caps (complex
# capacitor block, else its low-frequency C), loads (the other node admittances and their
# conductance, else their low-frequency C only).
proc response {parts reference index variants} {
    set f [lindex [dict get $parts f] $index]
    set jw [list 0.0 [expr {2 * acos(-1) * $f}]]
    foreach name {in_o1 in_o2 fwd_o1 fwd_o2 fb_o1} {
        set value [lindex [dict get $parts g_$name] $index]
        if {"cells" ni $variants} { set value [list [lindex [lindex [dict get $reference g_$name] 0] 0] 0.0] }
        set g($name) $value
    }
    set gin [add $g(in_o1) $g(in_o2)]
    set loads1 {y_in_o1 y_in_o2 y_fwd_o2 y_fb_o1 y_input_fwd y_cm1}
    set loads2 {y_fwd_o1 y_input_fb y_cm2}
    # wire is the route estimate of the channel's netlist, on vout with the 1 pF output load
    foreach node {1 2} caps {y_k1 y_k2} wire {30e-15 1.07e-12} {
        set parts_here [concat $caps [set loads$node]]
        set y [mul $jw [list $wire 0.0]]
        foreach name $parts_here {
            set value [lindex [dict get $parts $name] $index]
            set kept [expr {($name eq $caps && "caps" in $variants) || ($name ne $caps && "loads" in $variants)}]
            if {!$kept} {
                # its capacitance alone, from the lowest frequency of the reference sweep
                set low [lindex [dict get $reference $name] 0]
                set fLow [lindex [dict get $reference f] 0]
                set value [mul $jw [list [expr {[lindex $low 1] / (2 * acos(-1) * $fLow)}] 0.0]]
            }
            set y [add $y $value]
        }
        set y$node $y
    }
    set denominator [add [mul [add $y1 $g(fwd_o2)] $y2] [mul $g(fwd_o1) $g(fb_o1)]]
    return [meas::ratio [mul $gin $g(fwd_o1)] $denominator]
}

# Pole pair of the model over a whole sweep, near f0.
proc model_pair {parts variants f0} {
    set values {}
    for {set index 0} {$index < [llength [dict get $parts f]]} {incr index} {
        lappend values [response $parts $parts $index $variants]
    }
    return [poles::pair [dict get $parts f] $values $f0]
}

proc model_fit {parts reference tones variants} {
    lassign $tones f1 f2
    set h1 [response $parts $reference 0 $variants]
    set h2 [response $parts $reference end $variants]
    return [meas::fit_biquad $f1 $h1 $f2 $h2]
}

# Value of a per-frequency list at f, linear in log f between the sweep's points.
proc at {parts name f} {
    set frequencies [dict get $parts f]
    set values [dict get $parts $name]
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        if {[lindex $frequencies $index] >= $f} break
    }
    set f0 [lindex $frequencies [expr {$index - 1}]]
    set f1 [lindex $frequencies $index]
    set share [expr {log($f / $f0) / log($f1 / $f0)}]
    return [add [mul [list [expr {1 - $share}] 0] [lindex $values [expr {$index - 1}]]] [mul [list $share 0] [lindex $values $index]]]
}

# Phase lag of a transconductance at f against its low-frequency phase, in degrees.
proc lag {parts name f} {
    return [expr {[phase [lindex [dict get $parts $name] 0]] - [phase [at $parts $name $f]]}]
}

bench::guard qparts {
    set bench::folder [bench::setting SIGNOFF_DIR]
    set vdd [bench::setting SIGNOFF_VDD]
    set deck [file join $bench::folder qparts.cir]
    write_deck $deck
    session::start $deck [file join $bench::folder qparts.ngspice.log]

    session::send op
    set resistance [bench::write {i(vr1) i(vr2)}]
    set r1 [expr {-1.0 / [lindex [meas::vector $resistance i(vr1)] 0]}]
    set r2 [expr {-1.0 / [lindex [meas::vector $resistance i(vr2)] 0]}]

    # Ends as in the range bench: vgate = VDD + vtune, with its tones.
    set ends [list hi [expr {2 * $vdd}] {4000 12000} lo $vdd {1250 2500}]
    set results {}
    # factors of the C1 and the C2 series resistors
    set factors {{1.5 1.5} {2 2} {1 2} {1 3} {1.5 3}}
    foreach {end vgate tones} $ends {
        session::send "alterparam vgate_set=$vgate"
        session::send reset
        session::send op
        dict set units $end [lindex [meas::vector [bench::write i(vunit)] i(vunit)] 0]
        set reference [measure dec]
        set points [measure $tones]
        dict set results $end [list $reference $points $tones]
        foreach factor $factors {
            lassign $factor kr1 kr2
            session::send "alterparam kr1=$kr1"
            session::send "alterparam kr2=$kr2"
            dict set trials $end $factor [list [measure dec] [measure $tones]]
        }
        session::send "alterparam kr1=1"
        session::send "alterparam kr2=1"
    }
}

# FIGURES
bench::figure r1_kohm [expr {$r1 / 1e3}]
bench::figure r2_kohm [expr {$r2 / 1e3}]
foreach {end vgate tones} $ends {
    lassign [dict get $results $end] reference points tones
    set pi [expr {acos(-1)}]
    set fLow [lindex [dict get $reference f] 0]
    set full [model_fit $points $reference $tones {cells caps loads}]
    set f0 [dict get $full f0]
    bench::figure q_model_$end [dict get $full q]
    bench::figure fc_model_$end [expr {[dict get $full fc] / 1000.0}]
    bench::figure f0_model_$end [expr {$f0 / 1000.0}]
    bench::figure q_ideal_$end [dict get [model_fit $points $reference $tones {}] q]
    bench::figure q_cells_$end [dict get [model_fit $points $reference $tones {cells}] q]
    bench::figure q_caps_$end [dict get [model_fit $points $reference $tones {caps}] q]
    bench::figure q_loads_$end [dict get [model_fit $points $reference $tones {loads}] q]
    bench::figure q_cells_caps_$end [dict get [model_fit $points $reference $tones {cells caps}] q]
    # the model's own pole pair, which the two-tone fit reads only in part
    foreach {name variants} {pole {cells caps loads} pole_ideal {} pole_cells {cells} pole_caps {caps}} {
        set pair [model_pair $reference $variants $f0]
        if {[dict get $pair misfit] > 1e-3} { error "pole fit of the model ($name, $end end) misses by [dict get $pair misfit]" }
        bench::figure q_${name}_$end [dict get $pair q]
        bench::figure f_${name}_khz_$end [expr {[dict get $pair f] / 1000.0}]
    }
    bench::figure ib_fwd_na_$end [expr {1e9 * abs([dict get $units $end])}]
    # transconductances at the low end of the sweep, and their ratios
    set gf [lindex [lindex [dict get $reference g_fwd_o1] 0] 0]
    bench::figure gf_us_$end [expr {1e6 * $gf}]
    bench::figure gb_over_gf_$end [expr {[lindex [lindex [dict get $reference g_fb_o1] 0] 0] / $gf}]
    bench::figure gd_over_gf_$end [expr {[lindex [lindex [dict get $reference g_fwd_o2] 0] 0] / $gf}]
    foreach name {in_o1 fwd_o1 fwd_o2 fb_o1} {
        bench::figure lag_${name}_deg_$end [lag $reference g_$name $f0]
    }
    foreach name {fwd_o1 fb_o1} {
        # frequency where the lag reaches 45 degrees, the cell's equivalent pole
        set pole {}
        foreach f [dict get $reference f] {
            if {[lag $reference g_$name $f] >= 45} { set pole $f; break }
        }
        if {$pole ne ""} { bench::figure pole_${name}_khz_$end [expr {$pole / 1000.0}] }
    }
    foreach node {1 2} {
        set y [at $reference y_k$node $f0]
        bench::figure lead_c${node}_deg_$end [expr {atan2([lindex $y 0], [lindex $y 1]) * 180 / $pi}]
        set low [lindex [dict get $reference y_k$node] 0]
        bench::figure c${node}_pf [expr {1e12 * [lindex $low 1] / (2 * $pi * $fLow)}]
        # time constant of the block: lead = atan(w T)
        bench::figure zero_c${node}_khz [expr {[lindex $y 1] / [lindex $y 0] * $f0 / 1000.0}]
    }
    # the model with the trial block's series resistors kr1 and kr2 times as long
    set unchanged [dict merge $points [dict create y_k1 [dict get $points y_t1] y_k2 [dict get $points y_t2]]]
    bench::figure q_trial_1_$end [dict get [model_fit $unchanged $reference $tones {cells caps loads}] q]
    foreach factor $factors {
        lassign [dict get $trials $end $factor] sweep trial
        set sweep [dict merge $sweep [dict create y_k1 [dict get $sweep y_t1] y_k2 [dict get $sweep y_t2]]]
        set trial [dict merge $trial [dict create y_k1 [dict get $trial y_t1] y_k2 [dict get $trial y_t2]]]
        set fit [model_fit $trial $reference $tones {cells caps loads}]
        set label [string map {. _} [join $factor x]]
        bench::figure q_trial_${label}_$end [dict get $fit q]
        bench::figure fc_trial_${label}_$end [expr {[dict get $fit fc] / 1000.0}]
        bench::figure q_pole_trial_${label}_$end [dict get [model_pair $sweep {cells caps loads} $f0] q]
    }
    set g1 0.0
    foreach name {y_in_o1 y_in_o2 y_fwd_o2 y_fb_o1 y_input_fwd y_cm1} {
        set g1 [expr {$g1 + [lindex [lindex [dict get $reference $name] 0] 0]}]
    }
    set g2 0.0
    foreach name {y_fwd_o1 y_input_fb y_cm2} {
        set g2 [expr {$g2 + [lindex [lindex [dict get $reference $name] 0] 0]}]
    }
    bench::figure g1_ns_$end [expr {1e9 * $g1}]
    bench::figure g2_ns_$end [expr {1e9 * $g2}]
}
