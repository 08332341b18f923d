#!/usr/bin/env tclsh

namespace eval schematic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable version {v {xschem version=3.4.5 file_version=1.2}}

    # Drain and source geometry stays a formula on every MOS instance, so the netlist follows W and nf
    variable diffusion {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

    variable series {mos {1 3} res {0 1} cap {0 1}}   ;# argument positions of the two chain ends
    variable arity {mos 5 res 3 cap 2}
    variable sizes {mos {W L nf} res {W L} cap {W L}}
    variable columns 5
    variable pitch {400 240}
    variable offsets [dict create]
}

# CELL STATE

proc schematic::reset {} {
    variable cell
    set cell [dict create ports {} parameters {} body {} names {} labels 0 \
        column 0 row 0 top -400 cursor -500]
}

proc schematic::check_word {what value} {
    if {$value eq "" || [regexp {[\s{}"\\]} $value]} {
        error "$what '$value' must be one word without braces, quotes or backslashes"
    }
}

proc schematic::check_text {text} {
    if {[regexp {[{}\\\n]} $text]} {
        error "text '$text' must not contain braces, backslashes or line breaks"
    }
}

# PORTS AND PARAMETERS

proc schematic::port {name direction {side ""}} {
    variable cell
    check_word port $name
    if {$direction ni {in out inout}} {
        error "port $name: direction must be in, out or inout"
    }
    if {$side eq ""} {
        set side [expr {$direction eq "out" ? "right" : "left"}]
    }
    if {$side ni {left right}} {
        error "port $name: side must be left or right"
    }
    foreach entry [dict get $cell ports] {
        if {[lindex $entry 0] eq $name} { error "port $name is declared twice" }
    }
    dict lappend cell ports [list $name $direction $side]
}

proc schematic::parameter {name default {note ""}} {
    variable cell
    check_word parameter $name
    check_word "parameter $name default" $default
    check_text $note
    dict lappend cell parameters [list $name $default $note]
}

# PLACEMENT

proc schematic::section {title} {
    variable cell
    check_text $title
    set cursor [dict get $cell cursor]
    dict lappend cell body [format {T {%s} -60 %d 0 0 0.4 0.4 {}} $title $cursor]
    dict set cell top [expr {$cursor + 100}]
    dict set cell column 0
    dict set cell row 0
    dict set cell cursor [expr {$cursor + 260}]
}

proc schematic::position {} {
    variable cell
    variable columns
    variable pitch
    set x [expr {[dict get $cell column] * [lindex $pitch 0]}]
    set y [expr {[dict get $cell top] + [dict get $cell row] * [lindex $pitch 1]}]
    dict incr cell column
    if {[dict get $cell column] == $columns} {
        dict set cell column 0
        dict incr cell row
    }
    if {$y + 160 > [dict get $cell cursor]} {
        dict set cell cursor [expr {$y + 160}]
    }
    return [list $x $y]
}

proc schematic::pin_offsets {model} {
    variable offsets
    if {[dict exists $offsets $model]} {
        return [dict get $offsets $model]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the pins of $model cannot be found"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr $model.sym]
    if {![file readable $path]} {
        error "no kit symbol for model $model ($path)"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 pin]} {
            dict set pins $pin [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    dict set offsets $model $pins
    return $pins
}

# DEVICES

proc schematic::options {arguments} {
    set parameters {}
    set note ""
    foreach argument $arguments {
        if {[regexp {^([A-Za-z]\w*)=(\S+)$} $argument -> key value]} {
            lappend parameters $key $value
        } elseif {$note eq ""} {
            set note $argument
        } else {
            error "more than one note: '$note' and '$argument'"
        }
    }
    return [list $parameters $note]
}

proc schematic::place {kind name model nets arguments} {
    variable cell
    variable sizes
    variable diffusion
    if {![regexp {^[A-Za-z]\w*(\[[0-9]+:0\])?$} $name]} {
        error "instance name '$name' must be a word, optionally with a range such as \[3:0\]"
    }
    if {$name in [dict get $cell names]} {
        error "instance $name is placed twice"
    }
    dict lappend cell names $name
    lassign [options $arguments] parameters note
    check_text $note
    set allowed [dict get $sizes $kind]
    foreach {key value} $parameters {
        if {$key ni $allowed} {
            error "$name: $key is not accepted here, only [join $allowed {, }]"
        }
        check_word "$name $key" $value
    }
    foreach key {W L} {
        if {![dict exists $parameters $key]} { error "$name: $key is missing" }
    }
    set W [dict get $parameters W]
    set L [dict get $parameters L]
    switch $kind {
        mos {
            set nf [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
            set properties "name=$name W=$W L=$L nf=$nf mult=1 model=$model spiceprefix=X\n$diffusion"
        }
        res { set properties "name=$name W=$W L=$L model=$model spiceprefix=X mult=1" }
        cap { set properties "name=$name model=$model W=$W L=$L MF=1 spiceprefix=X" }
    }

    set pins [pin_offsets $model]
    lassign [position] x y
    dict lappend cell body [format {C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}} $model $x $y $properties]
    foreach {pin net} $nets {
        check_word "$name pin $pin net" $net
        if {![dict exists $pins $pin]} { error "$name: symbol $model has no pin $pin" }
        lassign [dict get $pins $pin] dx dy
        dict incr cell labels
        dict lappend cell body [format {C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}} \
            [expr {$x + $dx}] [expr {$y + $dy}] [expr {$dx < 0 ? 0 : 1}] [dict get $cell labels] $net]
    }
    if {$note ne ""} {
        dict lappend cell body [format {T {%s} %d %d 0 0 0.2 0.2 {}} $note [expr {$x - 20}] [expr {$y + 45}]]
    }
}

proc schematic::mos {name model drain gate source bulk args} {
    if {![regexp {^[np]fet_} $model]} { error "$name: $model is not a MOS model" }
    place mos $name $model [list D $drain G $gate S $source B $bulk] $args
}

proc schematic::res {name plus minus bulk args} {
    place res $name res_high_po [list P $plus M $minus B $bulk] $args
}

proc schematic::cap {name top bottom args} {
    place cap $name cap_mim_m3_1 [list c0 $top c1 $bottom] $args
}

# REPEATED DEVICES

proc schematic::split_note {kind arguments} {
    variable arity
    if {![dict exists $arity $kind]} { error "kind must be mos, res or cap, not $kind" }
    set count [dict get $arity $kind]
    lassign [options [lrange $arguments $count end]] parameters note
    set fixed [lrange $arguments 0 $count-1]
    foreach {key value} $parameters { lappend fixed $key=$value }
    return [list $fixed $note]
}

# A vector name such as RB[26:0] gives one xschem vector instance with bus labels,
# a plain name gives separate instances NAME1 to NAMEcount with inner nets INNER1 up.
proc schematic::chain {count inner kind name args} {
    variable series
    if {![dict exists $series $kind]} { error "chain: kind must be mos, res or cap" }
    if {![string is integer -strict $count] || $count < 1} { error "chain $name: bad count $count" }
    lassign [dict get $series $kind] first last
    set from [lindex $args $first]
    set to [lindex $args $last]

    if {[regexp {^\w+\[([0-9]+):0\]$} $name -> top]} {
        if {$top + 1 != $count} { error "chain $name: range does not hold $count segments" }
        if {$count == 1} {
            set path [list $from $to]
        } elseif {$count == 2} {
            set path [list $from,$inner $inner,$to]
        } else {
            set bus "$inner\[[expr {$count - 2}]:0\]"
            set path [list $from,$bus $bus,$to]
        }
        lset args $first [lindex $path 0]
        lset args $last [lindex $path 1]
        return [$kind $name {*}$args]
    }

    set nodes [list $from]
    for {set index 1} {$index < $count} {incr index} { lappend nodes $inner$index }
    lappend nodes $to
    lassign [split_note $kind $args] fixed note
    for {set index 0} {$index < $count} {incr index} {
        set segment $fixed
        lset segment $first [lindex $nodes $index]
        lset segment $last [lindex $nodes $index+1]
        if {$index == 0} { lappend segment $note }
        $kind $name[expr {$index + 1}] {*}$segment
    }
}

# Parallel units with numbered names
proc schematic::repeat {first last kind name args} {
    lassign [split_note $kind $args] fixed note
    for {set index $first} {$index <= $last} {incr index} {
        $kind $name$index {*}$fixed {*}[expr {$index == $first ? [list $note] : {}}]
    }
}

# OUTPUT

proc schematic::schematic_text {source} {
    variable cell
    variable version
    set lines [list $version {G {}} {K {}} {V {}} {S {}} {E {}}]
    lappend lines [format {T {Generated from %s by tcl/schematic.tcl and not edited by hand} -600 -640 0 0 0.3 0.3 {}} $source]

    set y -400
    set index 0
    foreach entry [dict get $cell ports] {
        lassign $entry name direction
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        lappend lines [format {C {%s.sym} -600 %d 0 0 {name=p%d lab=%s}} $symbol $y [incr index] $name]
        incr y 30
    }

    incr y 60
    set index 0
    foreach entry [dict get $cell parameters] {
        lassign $entry name default note
        lappend lines [format {C {code_shown.sym} -600 %d 0 0 {name=s%d only_toplevel=false value=".param %s=%s"}} \
            $y [incr index] $name $default]
        if {$note ne ""} {
            lappend lines [format {T {%s} -600 %d 0 0 0.2 0.2 {}} $note [expr {$y + 120}]]
        }
        incr y 160
    }

    lappend lines {*}[dict get $cell body]
    return [join $lines \n]\n
}

proc schematic::symbol_text {source} {
    variable cell
    variable version
    set format "@name @pinlist @symname"
    set template "name=x1"
    foreach entry [dict get $cell parameters] {
        lassign $entry name default
        append format " $name=@$name"
        append template " $name=$default"
    }
    set lines [list $version {G {}} "K {type=subcircuit\nformat=\"$format\"\ntemplate=\"$template\"\n}" \
        {V {}} {S {}} {E {}}]

    set count(left) 0
    set count(right) 0
    foreach entry [dict get $cell ports] {
        incr count([lindex $entry 2])
    }
    set half [expr {10 * max($count(left), $count(right)) + 10}]
    lappend lines "L 4 -80 -$half 80 -$half {}" "L 4 80 -$half 80 $half {}" \
        "L 4 80 $half -80 $half {}" "L 4 -80 $half -80 -$half {}"

    # Pins follow the port order, which sets the pin order of every instance
    set used(left) 0
    set used(right) 0
    foreach entry [dict get $cell ports] {
        lassign $entry name direction side
        set y [expr {20 - $half + 20 * $used($side)}]
        incr used($side)
        if {$side eq "left"} {
            lappend lines "L 4 -100 $y -80 $y {}" \
                [format {B 5 -102.5 %.1f -97.5 %.1f {name=%s dir=%s}} [expr {$y - 2.5}] [expr {$y + 2.5}] $name $direction] \
                [format {T {%s} -75 %d 0 0 0.2 0.2 {}} $name [expr {$y - 6}]]
        } else {
            lappend lines "L 4 80 $y 100 $y {}" \
                [format {B 5 97.5 %.1f 102.5 %.1f {name=%s dir=%s}} [expr {$y - 2.5}] [expr {$y + 2.5}] $name $direction] \
                [format {T {%s} 75 %d 0 1 0.2 0.2 {}} $name [expr {$y - 6}]]
        }
    }

    lappend lines [format {T {@symname} 0 %d 0 0 0.25 0.25 {hcenter=true}} [expr {$half + 5}]] \
        [format {T {@name} 0 %d 0 0 0.25 0.25 {hcenter=true}} [expr {-$half - 25}]] \
        [format {T {Generated from %s by tcl/schematic.tcl and not edited by hand} -80 %d 0 0 0.1 0.1 {hide=instance}} \
            $source [expr {$half + 40}]]
    return [join $lines \n]\n
}

proc schematic::write_if_changed {path text} {
    if {[file exists $path]} {
        set file [open $path]
        fconfigure $file -translation lf -encoding utf-8
        set old [read $file]
        close $file
        if {$old eq $text} return
    }
    set file [open $path w]
    fconfigure $file -translation lf -encoding utf-8
    puts -nonewline $file $text
    close $file
}

# GENERATION

proc schematic::generate {source} {
    variable root
    set source [file normalize $source]
    set name [file rootname [file tail $source]]
    set directory [file dirname $source]
    set shown $source
    if {[string first $root/ $source] == 0} {
        set shown [string range $source [string length $root/] end]
    }

    reset
    if {[namespace exists design]} { namespace delete design }
    namespace eval design [list namespace path [namespace current]]
    set code [catch {namespace eval design [list source $source]} message options]
    namespace delete design
    if {$code} {
        if {[regexp {\(file "[^"]*" line ([0-9]+)\)} [dict get $options -errorinfo] -> line]} {
            append shown ", line $line"
        }
        return -code error "$shown: $message"
    }

    variable cell
    if {![llength [dict get $cell ports]]} {
        return -code error "$shown: no ports"
    }
    write_if_changed [file join $directory $name.sch] [schematic_text $shown]
    write_if_changed [file join $directory $name.sym] [symbol_text $shown]
    return $name
}

proc schematic::sources {} {
    variable root
    set found {}
    foreach path [lsort [glob -nocomplain [file join $root cells * *.tcl]]] {
        if {[file rootname [file tail $path]] eq [file tail [file dirname $path]]} {
            lappend found $path
        }
    }
    return $found
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set sources $::argv
    if {![llength $sources]} { set sources [schematic::sources] }
    set failed 0
    foreach source $sources {
        if {[catch {schematic::generate $source} message]} {
            puts stderr "schematic: $message"
            incr failed
        } else {
            puts "schematic: $message"
        }
    }
    if {$failed} { exit 1 }
}
