package provide bench 1.0

# Helpers shared by the command benches: the deck around the whole channel, the
# two-tone run, and the searches for a corner frequency.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder
    variable vdd
    variable raw 0
    variable last {}
    variable step 20e-9             ;# tone runs: THD and spur agree with 5 ns (doc/convergence.md)
    variable fitStep 50e-9          ;# two-tone fits and settling (doc/cpu.md)
    variable options {}
}

source [file join $bench::root tcl meas.tcl]
source [file join $bench::root tcl session.tcl]

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# STEP AND OPTIONS

# Largest transient step, in seconds, of a tone run or of a fit (two-tone runs and settling).
# HEILO_STEP overrides the tone runs' step for make convergence.
proc bench::step {{use tone}} {
    variable step
    variable fitStep
    if {$use ni {tone fit}} { error "step: use is tone or fit, not $use" }
    if {$use eq "fit"} { return $fitStep }
    if {![info exists ::env(HEILO_STEP)] || $::env(HEILO_STEP) eq ""} {
        return $step
    }
    set value $::env(HEILO_STEP)
    if {![string is double -strict $value] || $value != $value || $value <= 0 || $value > 1e-6} {
        error "HEILO_STEP is $value; give a step in seconds, above 0 and at most 1e-6"
    }
    return $value
}

# .option words of every clocked deck. HEILO_OPTIONS adds to them for make convergence.
proc bench::options {} {
    variable options
    set words $options
    if {[info exists ::env(HEILO_OPTIONS)]} {
        foreach word $::env(HEILO_OPTIONS) {
            if {![regexp {^[a-z]+(=[0-9.eE+-]+|=[a-z]+)?$} $word]} {
                error "HEILO_OPTIONS holds '$word'; give .option words such as reltol=1e-3"
            }
            lappend words $word
        }
    }
    return $words
}

# Writes the deck (models, cells, levels, fixture and extra lines) and starts ngspice on it.
proc bench::open_deck {name {extra {}}} {
    variable root
    variable folder
    variable vdd
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set deck [file join $folder $name.cir]
    set channel [open $deck w]
    puts $channel "* heilo $name bench at [setting SIGNOFF_CORNER]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    # A bench that lists heilo_core gets its extraction from signoff; the others (the budget's)
    # take the schematic core, whose leaves signoff supplies.
    set levels {heilo_front heilo}
    if {![core_supplied]} { set levels {heilo_front heilo_core heilo} }
    foreach level $levels {
        puts $channel ".include [file join $root spice $level.spice]"
    }
    puts $channel ".include [file join $root benches fixture.cir]"
    set words [options]
    if {[llength $words] > 0} {
        puts $channel ".option [join $words]"
    }
    puts $channel $extra
    puts $channel ".end"
    close $channel
    session::start $deck [file join $folder $name.ngspice.log]
    return $deck
}

proc bench::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

proc bench::note {text} {
    puts "note: $text"
}

# Runs a bench body; any error stops ngspice, is printed and fails the bench.
proc bench::guard {name body} {
    if {[catch {uplevel 1 $body} message]} {
        session::stop
        puts stderr "$name: $message"
        exit 1
    }
    session::stop
}

# Writes vectors of the current plot to a raw file of its own and reads them back.
proc bench::write {vectors} {
    variable folder
    variable raw
    incr raw
    set file [file join $folder run$raw.raw]
    file delete -force $file
    session::send "write $file [join $vectors]"
    return [meas::read_raw $file]
}

proc bench::set_parameters {pairs} {
    foreach {name value} $pairs {
        session::send "alterparam $name=$value"
    }
    session::send reset
}

# Runs a transient and returns the raw plot of the saved vectors from a little before start.
# The largest step is that of a tone run unless one is given.
proc bench::transient {stop start vectors {step {}}} {
    set start [expr {max(0.0, $start - 2e-6)}]
    if {$step eq ""} { set step [step] }
    session::send "save [join $vectors]"
    session::send "tran $step $stop $start $step"
    set plot [write $vectors]
    if {[dict get $plot plot] ne "Transient Analysis"} {
        error "expected a transient plot, found [dict get $plot plot]"
    }
    return $plot
}

# Differences of two vectors of a plot.
proc bench::difference {plot a b} {
    return [lmap x [meas::vector $plot $a] y [meas::vector $plot $b] {expr {$x - $y}}]
}

# Magnitudes of the lines of v(outp) - v(outn) at the frequencies over t0 to t1.
proc bench::output_lines {plot frequencies t0 t1} {
    set out [difference $plot v(outp) v(outn)]
    return [lmap line [meas::dft [meas::vector $plot time] $out $frequencies $t0 $t1] {meas::magnitude $line}]
}

proc bench::average {plot a b} {
    return [lmap x [meas::vector $plot $a] y [meas::vector $plot $b] {expr {0.5 * ($x + $y)}}]
}

# TWO-TONE RUN

# Tones of equal amplitude on ipd at two frequencies. The corner and Q come from a
# second-order fit of (outp - outn) / (vtp - vtn), so the TIA response divides out.
# Returns a dict with the fit, the transimpedance at each tone and the common modes.
proc bench::two_tone {vtune tones amplitude settle window} {
    lassign $tones f1 f2
    set_parameters [list vtune_set $vtune tone1 $amplitude freq1 $f1 tone2 $amplitude freq2 $f2 counter1 0]
    set plot [transient [expr {$settle + $window}] $settle \
        {v(outp) v(outn) v(xdut.vtp) v(xdut.vtn) v(xdut.v1p) v(xdut.v1n)} [step fit]]
    set times [meas::vector $plot time]
    set out [difference $plot v(outp) v(outn)]
    set in [difference $plot v(xdut.vtp) v(xdut.vtn)]
    set stop [expr {$settle + $window}]
    meas::whole_periods $tones $settle $stop
    set outLines [meas::dft $times $out $tones $settle $stop]
    set inLines [meas::dft $times $in $tones $settle $stop]
    set fit [meas::fit_biquad $f1 [meas::ratio [lindex $outLines 0] [lindex $inLines 0]] \
        $f2 [meas::ratio [lindex $outLines 1] [lindex $inLines 1]]]
    dict set fit z [lmap line $outLines {expr {[meas::magnitude $line] / $amplitude}}]
    dict set fit tones $tones
    dict set fit v1_cm [meas::mean [average $plot v(xdut.v1p) v(xdut.v1n)]]
    dict set fit vout_cm [meas::mean [average $plot v(outp) v(outn)]]
    dict set fit vtune $vtune
    return $fit
}

# TUNING ENDS

# vtune, tones, settling time and window of the two-tone run at each tuning end. The model
# bench fits its model and the held transistors at the same tones.
proc bench::end_runs {} {
    variable vdd
    return [dict create low [list 0.0 {1250 2500} 1.2e-3 0.8e-3] high [list $vdd {4000 12000} 0.3e-3 0.25e-3]]
}

# Corner and Q at vtune = 0 and vtune = VDD, doubler running, on the deck that is open.
proc bench::tuning_ends {} {
    set ends {}
    dict for {end run} [end_runs] {
        lassign $run vtune tones settle window
        dict set ends $end [two_tone $vtune $tones 0.25e-6 $settle $window]
    }
    return $ends
}

# SEARCHES

# Tuning law: the corner grows with the triode overdrive, about 0.15 V + vtune, and
# 6 kHz needs about 0.6 V of it. Returns the first vtune and the law's slope in Hz/V.
proc bench::law {target} {
    variable vdd
    set start [expr {min($vdd, max(0.0, 0.6 * $target / 6000.0 - 0.15))}]
    return [list $start [expr {$target / (0.15 + $start)}]]
}

# Held setting for a corner of target Hz: the held circuit's AC search gives vgate, and
# vtune = vgate - VDD stands in for it with the doubler running. Leaves the clocked deck open
# and returns the held fit with its vtune. A held setting found before may be passed in.
proc bench::held_vtune {name target {extra {.option klu}} {held {}}} {
    variable vdd
    if {$held eq ""} {
        open_held ${name}_held
        set held [find_held_setting $target]
        session::stop
    }
    open_deck $name $extra
    dict set held vtune [expr {min($vdd, max(0.0, [dict get $held vgate] - $vdd))}]
    return $held
}

# vtune for a corner of target Hz with the doubler running, from the held setting on by secant
# with the held slope. Leaves the clocked deck open; the last two-tone run is the check of the
# setting, and its results are returned with the held setting's vtune as held_vtune.
proc bench::find_setting {name target {extra {.option klu}} {held {}}} {
    variable vdd
    variable last
    set held [held_vtune $name $target $extra $held]
    set found [meas::search bench::corner_at $target [dict get $held vtune] [dict get $held slope] 0.0 $vdd 0.01 4]
    note "setting search for [expr {$target / 1000.0}] kHz: [llength [dict get $found history]] clocked runs from the held vgate [format %.4f [dict get $held vgate]] V, vtune and corner [dict get $found history]"
    dict set last held_vtune [dict get $held vtune]
    return $last
}

proc bench::corner_at {vtune} {
    variable last
    set last [two_tone $vtune {4000 10000} 0.25e-6 0.3e-3 0.5e-3]
    return [dict get $last fc]
}

# Transimpedance magnitude (outp - outn over the ipd tone) at f, from a two-tone run: the
# first tone's value scaled by the fitted biquad. The TIA pole is far enough above f to leave out.
proc bench::transimpedance {run f} {
    set first [lindex [dict get $run tones] 0]
    return [expr {[lindex [dict get $run z] 0] * [meas::fit_magnitude $run $f] / [meas::fit_magnitude $run $first]}]
}

# HELD CIRCUIT

# The clock stands still, en is high from the start and vgate is set through its probe pin,
# so the circuit has an operating point for .ac, .noise and .dc. The doubler's own noise
# and ripple are left out. Lines of extra are added to the fixture.
proc bench::open_held {name {probe 0} {extra {}}} {
    variable vdd
    set vdd [setting SIGNOFF_VDD]
    set lines [concat [list ".param vgate_set=[expr {$vdd + 0.3}]" "vhold vgate 0 {vgate_set}"] $extra]
    # With probe, a threshold probe of gm_fwd's first triode segment for bench::overdrive: the
    # same device on vgate, with its source and drain both on the cell's X node, so it carries
    # no current. It draws its own mismatch in a mismatch sample, so its threshold stands for
    # the segment's only at the mean.
    if {$probe} {
        set x [core_net xgmfwd xp]
        lappend lines "xtprobe $x vgate $x 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.7 L=7.25 nf=1"
    }
    # FIRST OPERATING POINT
    # From ngspice's own start, Newton, gmin and source stepping find no operating point of
    # the extracted channel, and its fall-back, 10 us of transient, leaves v1 and vout far
    # from rest. The first point comes from 0.3 ms of transient at 1 us steps, which agrees
    # with 1 ms to 1 uV at tt, and every node of it becomes a nodeset of the deck, from which
    # Newton converges in a few iterations over the held benches' range of vgate. The
    # transient stays as the fall-back (doc/failures.md).
    open_deck ${name}_start [join $lines \n]
    session::send "optran 0 0 0 1u 0.3m 0"
    set_parameters [held_parameters]
    session::send "op"
    set nodesets [nodesets [write all]]
    session::stop
    set deck [open_deck $name [join [concat $lines $nodesets] \n]]
    session::send "optran 1 1 1 1u 0.3m 0"
    set_parameters [held_parameters]
    return $deck
}

# .nodeset lines, eight nodes a line, for every node voltage of an operating-point plot.
proc bench::nodesets {plot} {
    if {[dict get $plot plot] ne "Operating Point"} {
        error "nodesets: expected an operating point, found [dict get $plot plot]"
    }
    set words {}
    foreach name [dict get $plot names] {
        if {![regexp {^v\(([^()#]+)\)$} $name -> node]} continue
        set value [lindex [meas::vector $plot $name] 0]
        if {![string is double -strict $value] || $value != $value} {
            error "nodesets: $name is $value"
        }
        lappend words [format "v(%s)=%.7g" $node $value]
    }
    if {[llength $words] < 100} { error "nodesets: only [llength $words] node voltages in the plot" }
    set lines {}
    for {set first 0} {$first < [llength $words]} {incr first 8} {
        lappend lines ".nodeset [join [lrange $words $first [expr {$first + 7}]]]"
    }
    return $lines
}

# Name of a net of one of the core's instances as the simulator sees it: x.inst.net in the
# schematic core, x.inst_net in the extracted one, which Magic flattens.
proc bench::core_net {instance net} {
    if {[extracted_core]} { return xdut.xcore.${instance}_$net }
    return xdut.xcore.$instance.$net
}

# The body of heilo_core among the cells that signoff supplies, or "" where it supplies none.
proc bench::core_body {} {
    variable coreBody
    if {[info exists coreBody]} { return $coreBody }
    set channel [open [setting SIGNOFF_NETLIST]]
    set text [read $channel]
    close $channel
    set coreBody ""
    regexp -nocase -lineanchor {^\.subckt\s+heilo_core\s.*?^\.ends} $text coreBody
    return $coreBody
}

proc bench::core_supplied {} {
    return [expr {[core_body] ne ""}]
}

# True when the core is the drawn core's extraction, which is flat, rather than the schematic
# core, which places gm_fwd as an instance of heilo_gm.
proc bench::extracted_core {} {
    set body [core_body]
    return [expr {$body ne "" && ![regexp -nocase -lineanchor {^xgmfwd\s} $body]}]
}

proc bench::held_parameters {} {
    variable vdd
    return [list clock_on 0 ac_pd 1 en_start $vdd]
}

# Triode overdrive of gm_fwd at the held vgate: vgate less its drain-side X node and its
# threshold with body effect, read off the probe device of open_held (opened with probe) at the
# operating point.
proc bench::overdrive {vgate} {
    set x [core_net xgmfwd xp]
    session::send "alter vhold dc=$vgate"
    session::send "op"
    session::send "let triode_vth = @m.xtprobe.msky130_fd_pr__nfet_g5v0d10v5\[vth\]"
    set plot [write [list v($x) triode_vth]]
    set xv [lindex [meas::vector $plot v($x)] 0]
    set vth [lindex [meas::vector $plot triode_vth] 0]
    return [expr {$vgate - $xv - $vth}]
}

proc bench::held_fit {vgate {tones {2000 5000}}} {
    lassign $tones f1 f2
    session::send "alter vhold dc=$vgate"
    # ac lin 2 gives a single point in ngspice, so take the ends of four
    session::send "ac lin 4 $f1 $f2"
    set plot [write {v(outp) v(outn) v(xdut.vtp) v(xdut.vtn)}]
    set h {}
    set z {}
    foreach p [meas::vector $plot v(outp)] n [meas::vector $plot v(outn)] \
        tp [meas::vector $plot v(xdut.vtp)] tn [meas::vector $plot v(xdut.vtn)] {
        set out [list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]]
        set in [list [expr {[lindex $tp 0] - [lindex $tn 0]}] [expr {[lindex $tp 1] - [lindex $tn 1]}]]
        lappend h [meas::ratio $out $in]
        lappend z [meas::magnitude $out]
    }
    set fit [meas::fit_biquad $f1 [lindex $h 0] $f2 [lindex $h end]]
    dict set fit vgate $vgate
    # ipd carries 1 A of AC, so the output is the transimpedance
    dict set fit tones $tones
    dict set fit z [list [lindex $z 0] [lindex $z end]]
    return $fit
}

# vgate for a corner of target Hz on the held circuit, by secant from the tuning law.
# The result carries the slope dfc/dvgate of the search's last two runs.
proc bench::find_held_setting {target} {
    variable vdd
    variable last
    lassign [law $target] start slope
    set found [meas::search bench::held_corner_at $target [expr {$vdd + $start}] $slope $vdd [expr {2 * $vdd}] 0.01 8]
    note "held setting search for [expr {$target / 1000.0}] kHz: vgate and corner [dict get $found history]"
    dict set last slope [meas::slope [dict get $found history] $slope]
    return $last
}

proc bench::held_corner_at {vgate} {
    variable last
    set last [held_fit $vgate]
    return [dict get $last fc]
}
