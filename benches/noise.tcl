#!/usr/bin/env tclsh
# Output noise from 10 Hz to 10 kHz at the 6 kHz setting: a .noise estimate on the held circuit.

source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join $bench::root tcl budget.tcl]

# Blocks by instance path, for the shares; a device takes the last group whose prefix it
# matches. The drawn core is flat once extracted, so there its clock generator and doubler
# fall under cells with the transconductors and their tracking bias. Here vgate is held by a
# source, which takes the doubler's noise, and the clock stands still.
set groups {
    cells  {xdut.xcore xdut.xcmfb}
    front  {xdut.xfront xdut.xbias}
    pump   {xdut.xcore.xpump xdut.xcore.xclock}
}

bench::guard noise {
    bench::open_held noise
    set setting [bench::find_held_setting 6000.0]
    session::send "set sqrnoise"
    session::send "noise v(outp,outn) ipd dec 20 10 10k 1"
    # the integrated plot is the current one after .noise; its name depends on the session
    set noise [budget::noise_contributions [bench::write all]]

    # SPECTRUM
    # Kept in the run's folder for make plots. The density plot is the one before the
    # integrated plot, and with sqrnoise it holds V2/Hz.
    session::send "setplot previous"
    session::send "let onoise_density = sqrt(onoise_spectrum)"
    set spectrum [file join $bench::folder spectrum.raw]
    file delete -force $spectrum
    session::send "write $spectrum onoise_density"
    if {![string match "Noise Spectral Density*" [dict get [meas::read_raw $spectrum] plot]]} {
        error "spectrum.raw does not hold the noise density plot"
    }
}

# CONTRIBUTIONS
set total [dict get $noise total]
set shares {cells 0.0 front 0.0 pump 0.0 other 0.0 bench 0.0}
dict for {device value} [dict get $noise devices] {
    set group [expr {[string match bench.* $device] ? "bench" : "other"}]
    dict for {key prefixes} $groups {
        foreach prefix $prefixes {
            if {[string match -nocase $prefix* $device]} { set group $key }
        }
    }
    dict set shares $group [expr {[dict get $shares $group] + $value}]
}
dict for {device model} [dict get $noise models] {
    if {[string match -nocase *g5v0d10v5* $model]} {
        bench::note "5 V device $device: [format %.3g [expr {1e6 * sqrt([dict get $noise devices $device])}]] uV"
    }
}

# FIGURES
bench::figure vn_uv [expr {1e6 * sqrt($total)}]
dict for {group value} $shares {
    bench::figure vn_${group}_uv [expr {1e6 * sqrt($value)}]
}
bench::figure vgate_v [dict get $setting vgate]
bench::figure fc_set_khz [expr {[dict get $setting fc] / 1000.0}]
bench::note "a .noise estimate on the held circuit: the doubler's own noise and ripple are left out"
