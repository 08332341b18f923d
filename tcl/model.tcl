package provide model 1.0

source [file join [file dirname [info script]] bench.tcl]
source [file join $bench::root tcl budget.tcl]

namespace eval model {
    variable folder
    variable vdd
    variable small 0.01             ;# V, differential step for G
    variable large 0.08             ;# V, differential step for k3, the full-scale input of gm_fb
    variable frequency 20e3         ;# Hz, phase and capacitance near the top of the range
    variable noiseBand {10 10e3}    ;# Hz, the two points of the noise fit
    variable shift 0.02             ;# V, input common mode off vcm for the common-mode gain
    variable enable 2e-6            ;# s, enable edge of the core run
    variable windows {72e-6 82e-6 92e-6 102e-6}    ;# s, three windows of five clock periods
}

# BLOCK DECKS

# Writes a deck of leaf cells with the corner's models, and the levels of spice/ that it names,
# and starts ngspice on it.
proc model::open_block {name lines {levels {}}} {
    variable folder
    variable vdd
    set folder [bench::setting SIGNOFF_DIR]
    set vdd [bench::setting SIGNOFF_VDD]
    set bench::folder $folder
    set bench::vdd $vdd
    set deck [file join $folder $name.cir]
    set channel [open $deck w]
    puts $channel "* heilo model parameters: $name at [bench::setting SIGNOFF_CORNER]"
    puts $channel ".include [bench::setting SIGNOFF_HEADER]"
    puts $channel ".include [bench::setting SIGNOFF_NETLIST]"
    foreach level $levels {
        if {$level eq "heilo_core" && [bench::core_supplied]} continue
        puts $channel ".include [file join $bench::root spice $level.spice]"
    }
    puts $channel [string trim $lines]
    puts $channel ".end"
    close $channel
    session::start $deck [file join $folder $name.ngspice.log]
    return $deck
}

# heilo_bias and a heilo_gbias that follows node vg, as in the channel. unused names the outputs
# of heilo_gbias to hold, as by their own diodes.
proc model::bias_lines {unused} {
    set lines [list \
        "xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias" \
        "vtia1 ib_tia1 0 0.6" \
        "vtia2 ib_tia2 0 0.6" \
        "vservo ib_servo 0 0.6" \
        "xtrack vdd 0 en vg vcm ib_g ib1 ib2 ib3 ib4 ib5 heilo_gbias"]
    foreach output $unused {
        lappend lines "vhold_ib$output ib$output 0 0.6"
    }
    return [join $lines \n]
}

proc model::check {name value {low {}} {high {}}} {
    if {![string is double -strict $value] || $value != $value} {
        error "$name is not a number: $value"
    }
    if {($low ne "" && $value <= $low) || ($high ne "" && $value >= $high)} {
        error "$name is $value, outside $low .. $high"
    }
    return $value
}

proc model::value {plot name {index 0}} {
    return [lindex [meas::vector $plot $name] $index]
}

# CORE RUN

# The drawn core clocked at vtune = 0 and VDD, with both CMFB cells, the capacitors and the
# output loads of the channel and its inputs at vcm: the settled vgate, its ripple, and the
# common modes that the CMFB cells hold on v1 and vout. The doubler is taken as drawn, since
# its extraction gives a lower vgate than its schematic.
proc model::core_run {} {
    set result {}
    foreach end {lo hi} {
        dict set result $end [core_end $end]
    }
    return $result
}

# One end of core_run. The high end starts parked and enables at 2 us, which gives the
# doubler's start-up time constant as well. The low end starts enabled with vgate and the
# integrator nodes set near their levels, because from the parked state its nodes take some
# 250 us to slew down to vcm on the least bias current of the range.
proc model::core_end {end} {
    variable vdd
    variable enable
    variable windows
    set vdd [bench::setting SIGNOFF_VDD]
    set tune [expr {$end eq "lo" ? 0.0 : $vdd}]
    set parked [expr {$end eq "hi"}]
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "* CLOCK, ENABLE AND TUNING" \
        "vclk clk_src 0 pulse(0 {vdd} 0.3u 5n 5n 995n 2u)" \
        "rclk clk_src clk 200" \
        "vtune tune_src 0 $tune" \
        "rtune tune_src vtune 10k"]
    if {$parked} {
        lappend lines "ven en_src 0 pwl(0 0 $enable 0 [expr {$enable + 5e-9}] {vdd})"
    } else {
        lappend lines "ven en_src 0 {vdd}" \
            ".ic v(vgate)=[expr {$vdd + $tune - 0.01}] v(v1p)=[expr {$vdd - 0.5}] v(v1n)=[expr {$vdd - 0.5}] v(outp)=[expr {$vdd - 0.5}] v(outn)=[expr {$vdd - 0.5}]"
    }
    lappend lines \
        "ren en_src en 200" \
        "* CORE AND ITS LOADS" \
        "xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias" \
        "vtia1 ib_tia1 0 0.6" \
        "vtia2 ib_tia2 0 0.6" \
        "vservo ib_servo 0 0.6" \
        "xcore vdd 0 en clk vtune vgate vcm vcm v1p v1n outp outn vcm ib_g ib_cmfb1 ib_cmfb2 heilo_core" \
        "xcmfb1 vdd 0 en vgate v1p v1n vcm ib_cmfb1 heilo_cmfb load=3" \
        "xcmfb2 vdd 0 en vgate outp outn vcm ib_cmfb2 heilo_cmfb load=1" \
        "xcaps v1p v1n outp outn 0 heilo_caps" \
        "cloadp outp 0 1p" \
        "cloadn outn 0 1p" \
        ".option klu"
    open_block model_core_$end [join $lines \n] heilo_core
    set stop [lindex $windows end]
    set vectors {v(vgate) v(vcm) v(v1p) v(v1n) v(outp) v(outn)}
    session::send "save [join $vectors]"
    # the step of the channel's two-tone runs, which set the vgate that the transistors see
    set step [bench::step fit]
    session::send "tran $step [expr {$stop + 2 * $step}] 0 $step"
    set plot [bench::write $vectors]
    session::stop

    set times [meas::vector $plot time]
    set values [meas::vector $plot v(vgate)]
    set means [lmap t0 [lrange $windows 0 end-1] t1 [lrange $windows 1 end] {meas::average $times $values $t0 $t1}]
    set level [check "vgate at vtune = $tune" [meas::settled_level $means 0.2e-3] [expr {0.8 * $vdd}] [expr {2.2 * $vdd}]]
    set ripple [check "ripple at vtune = $tune" [meas::ripple $times $values [lindex $windows end-1] $stop] -1e-12 0.1]
    set entry [dict create level $level ripple $ripple]
    if {$parked} {
        set risen [meas::rise_time $times $values [expr {(1 - exp(-1)) * $level}] $enable]
        dict set entry tau [check "doubler start-up" [expr {$risen - $enable}] 0 100e-6]
    }
    set vcm [meas::average $times [meas::vector $plot v(vcm)] [lindex $windows end-1] $stop]
    foreach {node p n} {v1 v1p v1n vout outp outn} {
        set means [lmap t0 [lrange $windows 0 end-1] t1 [lrange $windows 1 end] {
            meas::average $times [bench::average $plot v($p) v($n)] $t0 $t1
        }]
        dict set entry cm_$node [check "common mode of $node less vcm" [expr {[meas::settled_level $means 0.2e-3] - $vcm}] -0.2 0.2]
    }
    return $entry
}

# Excess phase of gm_in, gm_fwd and gm_fb in the drawn core, clock held and vgate set through
# its pin as in the held benches, at each vgate with the integrator nodes held at their common
# modes: the phase of each cell's G at the phase frequency as a first-order lag, and the G of
# gm_fwd at 1 Hz for comparison with heilo_gm.
proc model::core_phase {levels} {
    variable frequency
    set lines [list "vdd vdd 0 {vdd}" "ven en 0 {vdd}" "vclk clk 0 0" "vtune vtune 0 0" \
        "vg vgate 0 [dict get [lindex $levels 0] vgate]" \
        "xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias" \
        "vtia1 ib_tia1 0 0.6" "vtia2 ib_tia2 0 0.6" "vservo ib_servo 0 0.6" \
        "vcmfb1 ib_cmfb1 0 0.6" "vcmfb2 ib_cmfb2 0 0.6" \
        "* NODES HELD ABOUT THEIR COMMON MODES" \
        "ebuf buffer 0 vcm 0 1" \
        "vcm1 hold1 buffer 0" "vcm2 hold2 buffer 0"]
    foreach {node p n hold} {t vtp vtn buffer 1 v1p v1n hold1 2 voutp voutn hold2} {
        lappend lines "vd${node}p $p $hold dc 0 ac 0" "vd${node}n $n $hold dc 0 ac 0 180"
    }
    lappend lines "xcore vdd 0 en clk vtune vgate vtp vtn v1p v1n voutp voutn vcm ib_g ib_cmfb1 ib_cmfb2 heilo_core"
    open_block model_phase [join $lines \n] heilo_core
    set result {}
    foreach level $levels {
        session::send "alter vg dc=[dict get $level vgate]"
        session::send "alter vcm1 dc=[dict get $level cm_v1]"
        session::send "alter vcm2 dc=[dict get $level cm_vout]"
        set entry {}
        # drive one pair, read the current that the cell under test puts on the other
        foreach {cell drive read sign} {in t 1 1 fwd 1 2 1 fb 2 1 -1} {
            foreach node {t 1 2} {
                set magnitude [expr {$node eq $drive ? 0.5 : 0}]
                session::send "alter vd${node}p acmag=$magnitude"
                session::send "alter vd${node}n acmag=$magnitude"
            }
            session::send "ac lin 3 1 $frequency"
            set plot [bench::write [list i(vd${read}p) i(vd${read}n)]]
            set g [lmap p [meas::vector $plot i(vd${read}p)] n [meas::vector $plot i(vd${read}n)] {
                list [expr {0.5 * $sign * ([lindex $p 0] - [lindex $n 0])}] [expr {0.5 * $sign * ([lindex $p 1] - [lindex $n 1])}]
            }]
            set f [lindex [lindex [meas::vector $plot frequency] end] 0]
            check "G of gm_$cell in the core at 1 Hz" [lindex $g 0 0] 0 1e-3
            dict set entry tau_$cell [check "excess phase lag of gm_$cell" [meas::lag $f [lindex $g end]] -1e-12 1e-4]
            if {$cell eq "fwd"} { dict set entry g_fwd [lindex $g 0 0] }
        }
        lappend result $entry
    }
    session::stop
    return $result
}

# CELL LAW

# DC sweep of vgate over lo - 50 mV .. hi + 50 mV with heilo_gm biased as in the channel and its
# outputs held at vcm: G per side at a small differential step, k3 from a large one, G of the
# sink of gm_in, and G with the inputs shifted off vcm. Returns the sweep, the fits and the
# values at both ends.
proc model::law {lo hi} {
    variable small
    variable large
    variable shift
    variable vdd
    set lines [list "vdd vdd 0 {vdd}" "ven en 0 {vdd}" "vg vg 0 $lo" [bias_lines {}] "ehold hold 0 vcm 0 1" \
        "vdown vcm low $shift" "vup high vcm $shift"]
    foreach {cell step sink bias center} [list small $small 4 ib1 vcm large $large 4 ib2 vcm input $small 2.5 ib3 vcm \
        down $small 4 ib4 low up $small 4 ib5 high] {
        set half [expr {0.5 * $step}]
        lappend lines \
            "* CELL $cell: [expr {1000 * $step}] mV DIFFERENTIAL ABOUT $center, OUTPUTS HELD AT VCM" \
            "vp_$cell ip_$cell $center $half" \
            "vn_$cell $center in_$cell $half" \
            "x$cell vdd 0 vg ip_$cell in_$cell o1p_$cell o1n_$cell o2p_$cell o2n_$cell $bias heilo_gm sink=$sink"
        foreach output {o1p o1n o2p o2n} {
            lappend lines "v${output}_$cell ${output}_$cell hold 0"
        }
    }
    open_block model_law [join $lines \n]
    set vectors {v(vcm)}
    foreach cell {small large input down up} { lappend vectors i(vo1p_$cell) i(vo1n_$cell) }
    # Every DC point of heilo_gbias takes gmin stepping, so the sweep is fine only about the knee.
    session::send "dc vg [expr {$lo - 0.05}] [expr {$lo + 0.1}] 0.01"
    set knee [bench::write $vectors]
    session::send "dc vg [expr {$lo + 0.15}] [expr {$hi + 0.05}] 0.05"
    set coarse [bench::write $vectors]
    session::send "dc vg $lo $hi [expr {$hi - $lo}]"
    set ends [bench::write $vectors]
    session::stop

    set rows {}
    foreach plot [list $knee $coarse $ends] {
        set vgates [meas::vector $plot v(v-sweep)]
        set points {}
        for {set index 0} {$index < [llength $vgates]} {incr index} {
            set vgate [lindex $vgates $index]
            foreach cell {small large input down up} {
                set current($cell) [expr {0.5 * ([value $plot i(vo1p_$cell) $index] - [value $plot i(vo1n_$cell) $index])}]
            }
            set cubic [meas::cubic_law $small $current(small) $large $current(large)]
            set g [check "G at $vgate V" [dict get $cubic g] 0 1e-3]
            set k3 [dict get $cubic k3]
            set point [list $vgate $g $k3]
            foreach cell {input down up} {
                lappend point [check "G of the $cell cell at $vgate V" [expr {$current($cell) / $small / (1 - $k3 * $small * $small)}] 0 1e-3]
            }
            lappend points $point
        }
        lappend rows $points
    }
    lassign $rows kneePoints coarsePoints endPoints
    set points [concat $kneePoints $coarsePoints]
    set vgates [lmap point $points {lindex $point 0}]
    set gs [lmap point $points {lindex $point 1}]
    set fit [meas::fit_overdrive_law $vgates $gs]
    check "largest misfit of G" [dict get $fit error] -1 0.02
    set cubic [meas::overdrive_basis $vgates [lmap point $points {expr {[lindex $point 1] * [lindex $point 2]}}] \
        [lmap point $points {expr {1.0 / [lindex $point 1]}}] [dict get $fit von] [dict get $fit slope]]
    if {$cubic eq ""} { error "no fit of the cubic term" }
    set vcm [check vcm [value $knee v(vcm)] 0.3 $vdd]
    if {[llength $endPoints] != 2} { error "the sweep over both ends gave [llength $endPoints] points" }
    set result [dict create fit $fit cubic [lrange $cubic 0 2] points $points vcm $vcm]
    foreach end {lo hi} point $endPoints {
        lassign $point vgate g k3 gin down up
        # vgate shifts that give the G of the inputs shifted down and up
        set lower [expr {[meas::equivalent_vgate $fit $down $vgate] - $vgate}]
        set upper [expr {[meas::equivalent_vgate $fit $up $vgate] - $vgate}]
        dict set result $end [dict create vgate $vgate g $g k3 $k3 gin $gin \
            cm_gain [check "common-mode gain" [expr {($lower - $upper) / (2 * $shift)}] 0 3]]
    }
    return $result
}

# NODES

# .ac of the cells and both CMFB copies at vgate: per side, the conductance at 1 Hz and the
# capacitance at the phase frequency of every output and input that sits on v1 and vout, and
# the excess phase of heilo_gm alone, for comparison with the drawn core's.
proc model::nodes {vgates} {
    variable frequency
    set lines [list "vdd vdd 0 {vdd}" "ven en 0 {vdd}" "vg vg 0 [lindex $vgates 0]" [bias_lines {}] \
        "ehold hold 0 vcm 0 1"]
    lappend lines \
        "* G AND INPUT ADMITTANCE, OUTPUTS HELD" \
        "vip ip hold dc 0 ac 0.5" \
        "vin in hold dc 0 ac 0.5 180" \
        "xdrive vdd 0 vg ip in d1p d1n d2p d2n ib1 heilo_gm sink=4"
    foreach output {1p 1n 2p 2n} {
        lappend lines "vd$output d$output hold 0"
    }
    lappend lines "* OUTPUT ADMITTANCE, INPUTS AT VCM"
    foreach {cell sink bias} {out 4 ib2 outin 2.5 ib3} {
        lappend lines "x$cell vdd 0 vg hold hold ${cell}1p ${cell}1n ${cell}2p ${cell}2n $bias heilo_gm sink=$sink"
        foreach output {1p 1n 2p 2n} {
            set phase [expr {[string index $output 1] eq "n" ? " 180" : ""}]
            lappend lines "v$cell$output $cell$output hold dc 0 ac 0.5$phase"
        }
    }
    lappend lines \
        "* CMFB COPIES" \
        "xcm1 vdd 0 en vg m1p m1n vcm ib4 heilo_cmfb load=3" \
        "xcm2 vdd 0 en vg m2p m2n vcm ib5 heilo_cmfb load=1" \
        "vm1p m1p hold dc 0 ac 0.5" \
        "vm1n m1n hold dc 0 ac 0.5 180" \
        "vm2p m2p hold dc 0 ac 0.5" \
        "vm2n m2n hold dc 0 ac 0.5 180"
    open_block model_nodes [join $lines \n]
    set vectors {i(vd1p) i(vd1n) i(vip) i(vout1p) i(voutin1p) i(vm1p) i(vm2p)}
    set result {}
    foreach vgate $vgates {
        session::send "alter vg dc=$vgate"
        session::send "ac lin 3 1 $frequency"
        set plot [bench::write $vectors]
        set f [lindex [lindex [meas::vector $plot frequency] end] 0]
        if {abs($f - $frequency) > 1e-6 * $frequency} { error "the .ac ends at $f Hz, not $frequency" }
        set entry {}
        set g [lmap p [meas::vector $plot i(vd1p)] n [meas::vector $plot i(vd1n)] {
            list [expr {0.5 * ([lindex $p 0] - [lindex $n 0])}] [expr {0.5 * ([lindex $p 1] - [lindex $n 1])}]
        }]
        check "G at 1 Hz" [lindex $g 0 0] 0 1e-3
        dict set entry tau [check "excess phase lag of heilo_gm" [meas::lag $f [lindex $g end]] -1e-12 1e-4]
        # admittance per side: current drawn from each node over its own 0.5 V
        foreach {name vector} {in vip out vout1p outin voutin1p cmfb1 vm1p cmfb2 vm2p} {
            set low [lindex [meas::vector $plot i($vector)] 0]
            set high [lindex [meas::vector $plot i($vector)] end]
            dict set entry g_$name [check "conductance of $name" [expr {-[lindex $low 0] / 0.5}] -1e-7 1e-6]
            dict set entry c_$name [check "capacitance of $name" [expr {-[lindex $high 1] / 0.5 / (2 * acos(-1) * $f)}] 0 1e-11]
        }
        dict set result $vgate $entry
    }
    session::stop
    return $result
}

# CAPACITORS

# Series R and C per side of v1 and vout, from the .ac of heilo_caps driven differentially.
proc model::capacitors {} {
    variable frequency
    set lines [list "vcm cm 0 {vdd-0.5}" \
        "v1p v1p cm dc 0 ac 0.5" "v1n v1n cm dc 0 ac 0.5 180" \
        "v2p v2p cm dc 0 ac 0.5" "v2n v2n cm dc 0 ac 0.5 180" \
        "xcaps v1p v1n v2p v2n 0 heilo_caps"]
    open_block model_caps [join $lines \n]
    session::send "ac lin 3 1 $frequency"
    set plot [bench::write {i(v1p) i(v2p)}]
    session::stop
    set f [lindex [lindex [meas::vector $plot frequency] end] 0]
    set result {}
    foreach {node vector} {1 i(v1p) 2 i(v2p)} {
        lassign [lindex [meas::vector $plot $vector] end] re im
        set branch [meas::series_rc $f [list [expr {-$re / 0.5}] [expr {-$im / 0.5}]]]
        dict set result c$node [check "C$node" [dict get $branch c] 1e-12 1e-9]
        dict set result r$node [check "R$node" [dict get $branch r] 1 1e6]
    }
    return $result
}

# NOISE

# Input-referred noise of heilo_gm at vgate: .noise of its output current (o1p less o1n, held
# at vcm through current-controlled sources, which are noiseless) referred to a differential
# input source, white level and flicker corner from two frequencies.
proc model::noise {vgates} {
    variable noiseBand
    lassign $noiseBand f1 f2
    set lines [list "vdd vdd 0 {vdd}" "ven en 0 {vdd}" "vg vg 0 [lindex $vgates 0]" [bias_lines {2 3 4 5}] \
        "ehold hold 0 vcm 0 1" \
        "vnoise ip hold dc 0 ac 1" \
        "xcell vdd 0 vg ip hold o1p o1n o2p o2n ib1 heilo_gm sink=4" \
        "vo1p o1p hold 0" "vo1n o1n hold 0" "vo2p o2p hold 0" "vo2n o2n hold 0" \
        "hp sp 0 vo1p 1" "hn sn 0 vo1n 1"]
    open_block model_noise [join $lines \n]
    session::send "set sqrnoise"
    set result {}
    foreach vgate $vgates {
        session::send "alter vg dc=$vgate"
        session::send "noise v(sp,sn) vnoise lin 4 $f1 $f2 1"
        # every device's share must be a positive number: the kit's fully-on 5 V device can read negative
        budget::noise_contributions [bench::write all]
        if {![regexp {noise(\d+)} [session::send {echo $curplot}] -> number]} {
            error "no noise plot after .noise"
        }
        session::send "setplot noise[expr {$number - 1}]"
        set plot [bench::write {inoise_spectrum onoise_spectrum}]
        set frequencies [meas::vector $plot frequency]
        set input [meas::vector $plot inoise_spectrum]
        set output [meas::vector $plot onoise_spectrum]
        set fit [meas::noise_fit [lindex $frequencies 0] [lindex $input 0] [lindex $frequencies end] [lindex $input end]]
        set current [meas::noise_fit [lindex $frequencies 0] [lindex $output 0] [lindex $frequencies end] [lindex $output end]]
        dict set result $vgate [dict create vn [check "input noise of a cell" [dict get $fit white] 0 1e-9] \
            fk [check "flicker corner of the input noise" [dict get $fit corner] -1 1e7] \
            in [check "output noise of a cell" [dict get $current white] 0 1e-18] \
            ik [check "flicker corner of a cell" [dict get $current corner] -1 1e7]]
    }
    session::stop
    return $result
}

# FRONT

# R_F and the TIA pole from heilo_front with the photodiode and setpoint sinks of the fixture:
# a DC sweep of ipd about 2.5 uA, then the phase of vtp - vtn against the pin current.
proc model::front {} {
    variable frequency
    set lines [list "vdd vdd 0 {vdd}" "ven en 0 {vdd}" \
        "xbias vdd 0 en ib_tia1 ib_tia2 ib_servo ib_g vcm heilo_bias" \
        "vg_hold ib_g 0 0.6" \
        "xfront vdd 0 en ipd iset vtp vtn vcm ib_tia1 ib_tia2 ib_servo heilo_front" \
        "* PHOTODIODE AND SETPOINT" \
        "vpin_pd ipd pd 0" "ipd pd 0 dc 2.5u ac 1" "cpd pd 0 10p" "rpd pd 0 1g" \
        "vpin_set iset set 0" "iset set 0 dc 2.5u" "cset set 0 1p" "rset set 0 10meg"]
    open_block model_front [join $lines \n] heilo_front
    session::send "dc ipd 2u 3u 0.5u"
    set plot [bench::write {v(vtp) v(vtn) v(ipd) i(vpin_pd) i(vpin_set)}]
    set out [bench::difference $plot v(vtp) v(vtn)]
    set held [meas::held_offset $out [meas::vector $plot i(vpin_pd)] [meas::vector $plot i(vpin_set)] $out $out]
    set pin [value $plot v(ipd) 1]
    session::send "ac lin 3 1 $frequency"
    set plot [bench::write {v(vtp) v(vtn) i(vpin_pd)}]
    session::stop
    set f [lindex [lindex [meas::vector $plot frequency] end] 0]
    set vt [lmap p [meas::vector $plot v(vtp)] n [meas::vector $plot v(vtn)] {
        list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]
    }]
    set z [meas::ratio [lindex $vt end] [lindex [meas::vector $plot i(vpin_pd)] end]]
    set tau [meas::lag $f $z]
    return [dict create r_f [check R_F [dict get $held rt] 1e4 1e5] \
        f_tia [check "TIA pole" [expr {1.0 / (2 * acos(-1) * $tau)}] 1e4 1e7] pin $pin]
}

# WIRE AND BENCH LOADS

# Capacitance from net to ground in the lines of a SPICE file, such as the wire loads of
# heilo.spice or the fixture's output load. Only capacitors named by prefix count.
proc model::capacitance_on {file net prefix} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase "^(${prefix}\\S*)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $line -> name a b value]} continue
        if {!([string equal -nocase $a $net] && $b in {0 vss}) && !([string equal -nocase $b $net] && $a in {0 vss})} continue
        set total [expr {$total + [spice_number $value]}]
        incr found
    }
    if {!$found} { error "no capacitor $prefix* from $net to ground in $file" }
    return $total
}

# A SPICE number with its scale suffix (1p, 30f, 10meg).
proc model::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} { set scale [dict get $scales [string tolower $suffix]] }
    return [expr {$number * $scale}]
}

# ALL PARAMETERS

# Runs every parameter run and returns a dict: values (Verilog-A parameter -> value), sources
# (parameter -> where it came from) and figures (name -> value) for the log.
proc model::parameters {} {
    variable vdd
    variable frequency
    variable noiseBand
    variable shift
    set vdd [bench::setting SIGNOFF_VDD]
    set values {}
    set sources {}
    set figures {}
    set khz [format %g [expr {$frequency / 1000}]]

    # DOUBLER AND COMMON MODES
    set core [core_run]
    set lo [dict get $core lo level]
    set hi [dict get $core hi level]
    dict set values vgate_low $lo
    dict set values vgate_high $hi
    dict set values ripple [expr {max([dict get $core lo ripple], [dict get $core hi ripple])}]
    dict set values tau_pump [dict get $core hi tau]
    foreach end {lo hi} name {low high} {
        dict set values cm1_$name [dict get $core $end cm_v1]
        dict set values cm2_$name [dict get $core $end cm_vout]
    }
    dict set sources vgate_low "the drawn core clocked at vtune = 0 with both CMFB cells, heilo_caps and the output loads, its inputs at vcm, started near its levels: level extrapolated from three 10 us means up to 100 us"
    dict set sources vgate_high "the drawn core clocked at vtune = VDD as for vgate_low, but started parked and enabled at 2 us"
    dict set sources ripple "peak to peak about a straight line over the last 10 us of the same runs, the larger of the two ends"
    dict set sources tau_pump "time to 63% of the level from enable, vtune = VDD"
    foreach end {low high} tune {0 VDD} {
        dict set sources cm1_$end "common mode of v1 less vcm in the core run at vtune = $tune"
        dict set sources cm2_$end "common mode of vout less vcm in the core run at vtune = $tune"
    }

    # CELL LAW
    set law [law $lo $hi]
    set fit [dict get $law fit]
    foreach {name key} {gm_von von gm_slope slope gm_c1 c1 gm_c2 c2 gm_c3 c3} {
        dict set values $name [dict get $fit $key]
    }
    lassign [dict get $law cubic] c1 c2 c3
    dict set values gm3_c1 $c1
    dict set values gm3_c2 $c2
    dict set values gm3_c3 $c3
    foreach end {lo hi} name {low high} {
        set point [dict get $law $end]
        set g [dict get $point g]
        dict set values gin_$name [expr {[dict get $point gin] / $g}]
        dict set values cm_gain_$name [dict get $point cm_gain]
        dict set figures g_${end}_us [expr {1e6 * $g}]
        dict set figures k3_$end [dict get $point k3]
        dict set figures g_fit_${end}_pct [expr {100 * ([meas::overdrive_law $fit [dict get $point vgate]] / $g - 1)}]
    }
    dict set values vcm_drop [expr {$vdd - [dict get $law vcm]}]
    dict set figures g_fit_err_pct [expr {100 * [dict get $fit error]}]
    foreach name {gm_von gm_slope gm_c1 gm_c2 gm_c3} {
        dict set sources $name "least relative error fit of G per side of heilo_gm (sink=4), 10 mV differential step about vcm, outputs held at vcm, DC sweep of vgate over vgate_low - 50 mV .. vgate_low + 100 mV in 10 mV and on to vgate_high + 50 mV in 50 mV, bias from heilo_bias and heilo_gbias"
    }
    foreach name {gm3_c1 gm3_c2 gm3_c3} {
        dict set sources $name "G*k3 of the same sweep, k3 from the 10 mV and 80 mV steps, least squares relative to G"
    }
    foreach end {low high} {
        dict set sources gin_$end "G of the sink=2.5 cell (gm_in) over G at vgate_$end, in the sweep of the law"
        dict set sources cm_gain_$end "vgate shift of the law that gives G with the inputs [format %g [expr {1000 * $shift}]] mV below and above vcm, per volt, at vgate_$end"
    }
    dict set sources vcm_drop "VDD less the vcm of heilo_bias in the same sweep"

    # EXCESS PHASE
    set levels [list [dict create vgate $lo cm_v1 [dict get $core lo cm_v1] cm_vout [dict get $core lo cm_vout]] \
        [dict create vgate $hi cm_v1 [dict get $core hi cm_v1] cm_vout [dict get $core hi cm_vout]]]
    foreach phase [core_phase $levels] end {lo hi} name {low high} {
        foreach cell {in fwd fb} {
            dict set values tau_${cell}_$name [dict get $phase tau_$cell]
        }
        dict set figures g_core_${end}_us [expr {1e6 * [dict get $phase g_fwd]}]
    }
    foreach end {low high} {
        foreach cell {in fwd fb} {
            dict set sources tau_${cell}_$end "phase of G of gm_$cell in the drawn core at $khz kHz as a first-order lag, clock held, vgate_$end on the vgate pin, nodes held at their common modes"
        }
    }

    # NODES
    set nodes [nodes [list $lo $hi]]
    foreach end {low high} short {lo hi} vgate [list $lo $hi] {
        set entry [dict get $nodes $vgate]
        set g [dict get $entry g_out]
        set gin [dict get $entry g_outin]
        dict set values g1_$end [expr {2 * $gin + 2 * $g + [dict get $entry g_cmfb1]}]
        dict set values g2_$end [expr {$g + [dict get $entry g_cmfb2]}]
        dict set figures tau_gm_${short}_us [expr {1e6 * [dict get $entry tau]}]
        set cout [dict get $entry c_out]
        set cin [dict get $entry c_in]
        dict set figures c_node1_${short}_pf [expr {1e12 * (2 * [dict get $entry c_outin] + 2 * $cout + [dict get $entry c_cmfb1] + $cin)}]
        dict set figures c_node2_${short}_pf [expr {1e12 * ($cout + [dict get $entry c_cmfb2] + $cin)}]
    }
    set wire1 [capacitance_on [file join $bench::root spice heilo.spice] v1p cw]
    set wire2 [capacitance_on [file join $bench::root spice heilo.spice] outp cw]
    set load [capacitance_on [file join $bench::root benches fixture.cir] outp cload]
    dict set values c_node1 [expr {1e-12 * 0.5 * ([dict get $figures c_node1_lo_pf] + [dict get $figures c_node1_hi_pf]) + $wire1}]
    dict set values c_node2 [expr {1e-12 * 0.5 * ([dict get $figures c_node2_lo_pf] + [dict get $figures c_node2_hi_pf]) + $wire2}]
    dict set values c_load $load
    foreach end {low high} {
        dict set sources g1_$end ".ac at 1 Hz, vgate_$end: two sink=2.5 and two sink=4 outputs of heilo_gm and the load=3 CMFB copy, per side"
        dict set sources g2_$end ".ac at 1 Hz, vgate_$end: one sink=4 output and the load=1 CMFB copy, per side"
    }
    dict set sources c_node1 ".ac at $khz kHz: the four outputs, the input of gm_fwd and the CMFB copy on v1, mean of both ends, and [format %.3g $wire1] F of wire load from heilo.spice"
    dict set sources c_node2 ".ac at $khz kHz: the output of gm_fwd, the input of gm_fb and the CMFB copy on vout, mean of both ends, and [format %.3g $wire2] F of wire load from heilo.spice"
    dict set sources c_load "the fixture's output load, which the integrator node carries in the transistors"

    # CAPACITORS
    set caps [capacitors]
    dict for {name value} $caps { dict set values $name $value }
    dict set sources c1 ".ac of heilo_caps at $khz kHz driven differentially, series C per side of v1"
    dict set sources r1 ".ac of heilo_caps at $khz kHz driven differentially, series R per side of v1"
    dict set sources c2 ".ac of heilo_caps at $khz kHz driven differentially, series C per side of vout"
    dict set sources r2 ".ac of heilo_caps at $khz kHz driven differentially, series R per side of vout"

    # NOISE
    set noise [noise [list $lo $hi]]
    foreach end {low high} short {lo hi} vgate [list $lo $hi] {
        dict set values in_$end [dict get $noise $vgate in]
        dict set values fk_$end [dict get $noise $vgate ik]
        dict set figures vn_${short}_nv [expr {1e9 * sqrt([dict get $noise $vgate vn])}]
        dict set figures vk_${short}_hz [dict get $noise $vgate fk]
    }
    foreach end {low high} {
        dict set sources in_$end ".noise of heilo_gm (sink=4) at vgate_$end, its o1p less o1n current into held nodes, white level of a fit at [join $noiseBand { and }] Hz (the bias cells' noise is counted in every cell)"
        dict set sources fk_$end "flicker corner of the same fit at vgate_$end"
    }

    # FRONT
    set front [front]
    dict set values r_f [dict get $front r_f]
    dict set values f_tia [dict get $front f_tia]
    dict set figures pin_v [dict get $front pin]
    dict set sources r_f "DC sweep of ipd over 2 to 3 uA on heilo_front: (vtp - vtn) over the pin current difference"
    dict set sources f_tia "phase of (vtp - vtn) over the ipd pin current at $khz kHz, as a first-order pole"

    return [dict create values $values sources $sources figures $figures]
}

# MODEL RUNS

proc model::compile {source} {
    set osdi [file join [bench::setting SIGNOFF_DIR] heilo.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf $source -o $osdi 2>@1} message]} {
        error "openvaf: $message"
    }
    if {![file exists $osdi]} { error "openvaf wrote no $osdi" }
    return $osdi
}

# Opens the fixture around the compiled model in place of heilo. The instance sits in a
# subcircuit named heilo, so the fixture and its probes stay as they are.
proc model::open_model {name osdi values} {
    set folder [bench::setting SIGNOFF_DIR]
    set bench::folder $folder
    set deck [file join $folder $name.cir]
    set channel [open $deck w]
    puts $channel "* heilo Verilog-A model at [bench::setting SIGNOFF_CORNER]"
    puts $channel ".param vdd=[bench::setting SIGNOFF_VDD]"
    puts $channel ".temp [bench::setting SIGNOFF_TEMP]"
    puts $channel ".subckt heilo vdd vss en clk vtune ipd iset outp outn vgate"
    puts $channel "nchannel vdd vss en clk vtune ipd iset outp outn vgate heilo_va"
    puts $channel ".ends"
    set words [lmap {key value} $values {format "%s=%.10g" $key $value}]
    puts $channel ".model heilo_va heilo"
    for {set first 0} {$first < [llength $words]} {incr first 4} {
        puts $channel "+ [join [lrange $words $first [expr {$first + 3}]]]"
    }
    puts $channel ".include [file join $bench::root benches fixture.cir]"
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    session::start $deck [file join $folder $name.ngspice.log]
    return $deck
}

# Corner and Q of the open model at vtune and the two tones, fitted as the transistors are:
# (outp - outn) over the TIA output vt, from an .ac at the two tones.
proc model::fit {vtune tones} {
    lassign $tones f1 f2
    bench::set_parameters [list vtune_set $vtune ac_pd 1 en_start [bench::setting SIGNOFF_VDD]]
    # ac lin 2 gives a single point in ngspice, so take the ends of three
    session::send "ac lin 3 $f1 $f2"
    set vt n.xdut.nchannel#vt
    set plot [bench::write [list v(outp) v(outn) v($vt)]]
    set h [lmap p [meas::vector $plot v(outp)] n [meas::vector $plot v(outn)] t [meas::vector $plot v($vt)] {
        meas::ratio [list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]] $t
    }]
    set fit [meas::fit_biquad $f1 [lindex $h 0] $f2 [lindex $h end]]
    dict set fit tones $tones
    dict set fit vtune $vtune
    return $fit
}

# CPU

# CPU seconds of this process and its finished children (the ngspice sessions).
proc model::cpu_seconds {} {
    variable ticks
    if {![info exists ticks]} { set ticks [exec getconf CLK_TCK] }
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    # utime, stime, cutime and cstime are fields 14 to 17 of the line, 12 to 15 after the name
    set sum 0
    foreach index {11 12 13 14} { incr sum [lindex $fields $index] }
    return [expr {double($sum) / $ticks}]
}
