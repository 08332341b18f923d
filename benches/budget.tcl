#!/usr/bin/env tclsh
# Per-device offset budget at the 3 kHz setting and noise budget at the 6 kHz setting, held circuit.

source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join $bench::root tcl budget.tcl]

set step 1e-4             ;# V, gate step of the finite-difference check
set checked 2             ;# devices checked by finite differences

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel [join $header \t]
    foreach row $rows { puts $channel [join $row \t] }
    close $channel
}

bench::guard budget {
    set folder [bench::setting SIGNOFF_DIR]
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set models [budget::read_models [budget::slurp [file join $kit models_fet.spice]] \
        [budget::slurp [file join $kit models_global.spice]]]

    # GATE SOURCES
    set gated [budget::gate_sources [budget::slurp [bench::setting SIGNOFF_NETLIST]]]
    set copy [file join $folder cells_gated.spice]
    set channel [open $copy w]
    puts -nonewline $channel [dict get $gated text]
    close $channel
    # the held deck reads the cells through this setting
    set ::env(SIGNOFF_NETLIST) $copy
    set deck [bench::open_held budget]

    # the hierarchy from the deck and everything it includes but the kit
    set texts [list [budget::slurp $deck]]
    foreach line [budget::lines [lindex $texts 0]] {
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path] && $path ne [bench::setting SIGNOFF_HEADER]} {
            lappend texts [budget::slurp $path]
        }
    }
    set paths [budget::hierarchy $texts]
    set devices [budget::devices $paths [dict get $gated cells] [dict get $gated devices]]
    set simulated {}
    dict for {path device} $devices { dict set simulated [dict get $device simulated] $path }

    # SIZES AND SIGMA
    dict for {path device} $devices {
        set model [dict get $device model]
        if {![dict exists $models devices $model element]} { error "the kit's $model has no MOSFET line" }
        set element m.[dict get $device simulated].[dict get $models devices $model element]
        set reply [session::send "print @$element\[w\] @$element\[l\] @$element\[nf\]"]
        set size {}
        foreach {-> name value} [regexp -all -inline -line {^@\S+\[(\w+)\]\s*=\s*(\S+)\s*$} $reply] {
            dict set size $name $value
        }
        foreach name {w l nf} {
            if {![dict exists $size $name] || ![string is double -strict [dict get $size $name]]} {
                error "no $name for $element: $reply"
            }
        }
        set w [expr {1e6 * [dict get $size w]}]
        set l [expr {1e6 * [dict get $size l]}]
        if {$w < 0.1 || $w > 1000 || $l < 0.1 || $l > 100} { error "$path reads W $w um and L $l um" }
        dict set devices $path w $w
        dict set devices $path l $l
        dict set devices $path nf [dict get $size nf]
        dict set devices $path sigma [budget::sigma $models $model $w $l [dict get $size nf] [dict get $device mult]]
    }

    # NOISE AT 6 kHz
    set fast [bench::find_held_setting 6000.0]
    session::send "set sqrnoise"
    session::send "noise v(outp,outn) ipd dec 20 10 10k 1"
    set noise [budget::noise_contributions [bench::write all]]

    # OFFSET AT 3 kHz
    set slow [bench::find_held_setting 3000.0]
    session::send "dc ipd 2u 3u 0.5u"
    set out [bench::difference [bench::write {v(outp) v(outn)}] v(outp) v(outn)]
    if {[llength $out] != 3} { error "the sweep gave [llength $out] points, not 3" }
    set transresistance [expr {([lindex $out 2] - [lindex $out 0]) / 1e-6}]
    set vos [lindex $out 1]

    # sens leaves the kit's devices unusable, so it runs in an ngspice of its own on the same deck
    set preamble [lmap {name value} [bench::held_parameters] { string cat "alterparam $name=$value" }]
    lappend preamble reset "alter vhold dc=[dict get $slow vgate]"
    set vectors [lmap {path device} $devices { dict get $device vector }]
    set result [budget::sensitivities $deck $preamble v(outp,outn) $vectors {v(outp) v(outn)} $folder]
    set probes [dict get $result probes]
    set separate [expr {[dict get $probes v(outp)] - [dict get $probes v(outn)]}]
    if {abs($separate - $vos) > 1e-5} {
        error "the sens run's operating point gives [format %.6g $separate] V, the session's [format %.6g $vos] V"
    }
    dict for {path device} $devices {
        dict set devices $path sens [dict get $result sens [string tolower [dict get $device vector]]]
        dict set devices $path share [expr {abs([dict get $devices $path sens]) * [dict get $device sigma] / abs($transresistance)}]
    }

    # finite differences on the largest shares
    set largest [lrange [budget::largest [dict map {path device} $devices { dict get $device share }]] 0 [expr {$checked - 1}]]
    foreach pair $largest {
        set path [lindex $pair 0]
        set vector [dict get $devices $path vector]
        session::send "alter $vector dc=$step"
        session::send op
        set plot [bench::write {v(outp) v(outn)}]
        session::send "alter $vector dc=0"
        set moved [expr {([lindex [meas::vector $plot v(outp)] 0] - [lindex [meas::vector $plot v(outn)] 0] - $vos) / $step}]
        set sens [dict get $devices $path sens]
        if {abs($moved - $sens) > 0.02 * abs($sens)} {
            error "$path: sens gives [format %.4g $sens] V/V, a step of its gate [format %.4g $moved] V/V"
        }
        bench::note "check of $path: sens [format %.4g $sens] V/V, finite difference [format %.4g $moved] V/V"
    }
}

# TABLES
set rows {}
dict for {path device} $devices {
    lappend rows [list $path [dict get $device block] [dict get $device model] \
        [format %.4g [dict get $device w]] [format %.4g [dict get $device l]] [dict get $device nf] \
        [dict get $device mult] [format %.6g [expr {1e3 * [dict get $device sigma]}]] \
        [format %.6g [dict get $device sens]] [format %.6g [expr {1e9 * [dict get $device share]}]]]
}
write_table [file join $folder offset.tsv] {device block model w_um l_um nf mult sigma_mv sens_v_per_v share_na} $rows

set rows {}
set cells [dict get $gated cells]
dict for {path square} [dict get $noise devices] {
    if {[dict exists $simulated $path]} {
        set name [dict get $simulated $path]
        set block [dict get $devices $name block]
        set model [dict get $devices $name model]
    } elseif {[string match bench.* $path]} {
        set name $path
        set block bench
        set model resistor
    } else {
        set name $path
        set block [budget::block $path $paths $cells]
        set model [expr {[dict exists $paths $path] ? [dict get $paths $path] : "resistor"}]
    }
    lappend rows [list $name $block $model [format %.6g [expr {1e6 * sqrt($square)}]]]
}
write_table [file join $folder noise.tsv] {device block model noise_uv} $rows

# FIGURES
set shares [dict values [dict map {path device} $devices { dict get $device share }]]
bench::figure ios_sigma_ua [expr {1e6 * [budget::rss $shares]}]
bench::figure ios_nominal_ua [expr {-1e6 * $vos / $transresistance}]
bench::figure rt_held_kohm [expr {$transresistance / 1000.0}]
bench::figure vgate_slow_v [dict get $slow vgate]
bench::figure fc_slow_khz [expr {[dict get $slow fc] / 1000.0}]
bench::figure vn_uv [expr {1e6 * sqrt([dict get $noise total])}]
bench::figure vgate_fast_v [dict get $fast vgate]
bench::figure fc_fast_khz [expr {[dict get $fast fc] / 1000.0}]
bench::figure mosfets [dict size $devices]
bench::note "offset: threshold mismatch of the MOSFETs alone; resistor and capacitor mismatch are left out"
bench::note "noise: a .noise estimate on the held circuit; the doubler's own noise and ripple are left out"
