#!/usr/bin/env tclsh
# Per-device offset budget at the 3 kHz setting and noise budget at the 6 kHz setting, held circuit.

source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join $bench::root tcl budget.tcl]

set step 1e-4             ;# V, gate step of the finite-difference check
set checked 2             ;# devices checked by finite differences

bench::guard budget {
    set folder [bench::setting SIGNOFF_DIR]
    set models [budget::read_kit]
    set held [budget::open_gated budget]
    set deck [dict get $held deck]
    set paths [dict get $held paths]
    set devices [dict get $held devices]
    set simulated {}
    dict for {path device} $devices { dict set simulated [dict get $device simulated] $path }

    # SIZES AND SIGMA
    dict for {path values} [budget::device_values $devices $models {w l nf delvto}] {
        set w [expr {1e6 * [dict get $values w]}]
        set l [expr {1e6 * [dict get $values l]}]
        if {$w < 0.1 || $w > 1000 || $l < 0.1 || $l > 100} { error "$path reads W $w um and L $l um" }
        set nf [expr {int(round([dict get $values nf]))}]
        dict set devices $path w $w
        dict set devices $path l $l
        dict set devices $path nf $nf
        dict set devices $path delvto [dict get $values delvto]
        dict set devices $path sigma [budget::sigma $models [dict get $devices $path model] $w $l $nf [dict get $devices $path mult]]
    }

    # NOISE AT 6 kHz
    set fast [bench::find_held_setting 6000.0]
    session::send "set sqrnoise"
    session::send "noise v(outp,outn) ipd dec 20 10 10k 1"
    set noise [budget::noise_contributions [bench::write all]]

    # OFFSET AT 3 kHz
    set slow [bench::find_held_setting 3000.0]
    session::send "dc ipd 2u 3u 0.5u"
    set plot [bench::write {v(outp) v(outn) i(vpin_pd) i(vpin_set)}]
    set out [bench::difference $plot v(outp) v(outn)]
    if {[llength $out] != 3} { error "the sweep gave [llength $out] points, not 3" }
    set transresistance [expr {([lindex $out 2] - [lindex $out 0]) / 1e-6}]
    set vos [lindex $out 1]
    # the offset as the offset bench takes it, at equal pin currents: the iset pin draws
    # about 90 nA more than ipd at equal sources, which the raw output at 2.5 uA holds
    set pinned [meas::held_offset $out [meas::vector $plot i(vpin_pd)] [meas::vector $plot i(vpin_set)] $out $out]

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
        [format %.6g [dict get $device sens]] [format %.6g [expr {1e9 * [dict get $device share]}]] \
        [format %.6g [expr {1e3 * [dict get $device delvto]}]]]
}
budget::write_table [file join $folder offset.tsv] {device block model w_um l_um nf mult sigma_mv sens_v_per_v share_na delvto_mv} $rows

set rows {}
set cells [dict get $held cells]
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
budget::write_table [file join $folder noise.tsv] {device block model noise_uv} $rows

# FIGURES
set shares [dict values [dict map {path device} $devices { dict get $device share }]]
bench::figure ios_sigma_ua [expr {1e6 * [budget::rss $shares]}]
bench::figure ios_nominal_ua [expr {1e6 * [dict get $pinned ios]}]
bench::figure rt_held_kohm [expr {$transresistance / 1000.0}]
bench::figure vgate_slow_v [dict get $slow vgate]
bench::figure fc_slow_khz [expr {[dict get $slow fc] / 1000.0}]
bench::figure vn_uv [expr {1e6 * sqrt([dict get $noise total])}]
bench::figure vgate_fast_v [dict get $fast vgate]
bench::figure fc_fast_khz [expr {[dict get $fast fc] / 1000.0}]
bench::figure mosfets [dict size $devices]
bench::figure vos_nominal_mv [expr {1e3 * [dict get $pinned vos]}]
bench::note "offset: threshold mismatch of the MOSFETs alone; resistor and capacitor mismatch are left out"
bench::note "noise: a .noise estimate on the held circuit; the doubler's own noise and ripple are left out"
