#!/usr/bin/env tclsh
# Output noise from 10 Hz to 10 kHz at the 6 kHz setting: a .noise estimate on the held circuit.

source [file join [file dirname [info script]] .. tcl bench.tcl]

# blocks by instance path, for the shares
set groups {
    cells  {xdut.xcore.xgm xdut.xcmfb}
    front  {xdut.xfront xdut.xbias}
    pump   {xdut.xcore.xpump xdut.xcore.xclock}
}

bench::guard noise {
    bench::open_held noise
    set setting [bench::find_held_setting 6000.0]
    session::send "set sqrnoise"
    session::send "noise v(outp,outn) ipd dec 20 10 10k 1"
    # the integrated plot is the current one after .noise; its name depends on the session
    set plot [bench::write all]
    if {![string match "Integrated Noise*" [dict get $plot plot]]} {
        error "expected the integrated noise plot, found [dict get $plot plot]"
    }
}

# CONTRIBUTIONS
# One integrated entry a device: MOS as onoise_total.m.PATH.MODEL, kit resistors as
# onoise_total_r.PATH.rbody and .rhead, and the bench's own resistors as onoise_total_rNAME.
set total [lindex [meas::vector $plot onoise_total] 0]
set shares {cells 0.0 front 0.0 pump 0.0 other 0.0 bench 0.0}
set wrong {}
foreach name [dict get $plot names] {
    if {[regexp {^onoise_total\.m\.(.*)\.msky130_fd_pr__\w+$} $name -> device]} {
    } elseif {[regexp {^onoise_total_r\.(.*)\.r(body|head)$} $name -> device]} {
    } elseif {[regexp {^onoise_total_(r[a-z]\w*)$} $name -> device]} {
        set device bench.$device
    } else {
        continue
    }
    set value [lindex [dict get $plot data $name] 0]
    if {$value < 0 || $value != $value} { lappend wrong "$device $value" }
    set group [expr {[string match bench.* $device] ? "bench" : "other"}]
    dict for {key prefixes} $groups {
        foreach prefix $prefixes {
            if {[string match -nocase $prefix* $device]} { set group $key }
        }
    }
    dict set shares $group [expr {[dict get $shares $group] + $value}]
    if {[string match -nocase *g5v0d10v5* $name]} {
        bench::note "5 V device $device: [format %.3g [expr {1e6 * sqrt(abs($value))}]] uV[expr {$value < 0 ? { (negative)} : {}}]"
    }
}
if {[llength $wrong]} {
    puts stderr "noise: negative or nan contributions: [join $wrong {; }]"
    exit 1
}
set accounted [tcl::mathop::+ {*}[dict values $shares]]
if {abs($accounted - $total) > 0.01 * $total} {
    puts stderr "noise: the devices add up to [format %.4g $accounted] V2, the total is [format %.4g $total] V2"
    exit 1
}

# FIGURES
bench::figure vn_uv [expr {1e6 * sqrt($total)}]
dict for {group value} $shares {
    bench::figure vn_${group}_uv [expr {1e6 * sqrt($value)}]
}
bench::figure vgate_v [dict get $setting vgate]
bench::figure fc_set_khz [expr {[dict get $setting fc] / 1000.0}]
bench::note "a .noise estimate on the held circuit: the doubler's own noise and ripple are left out"
