# DEVICE SIZES
# W is a segment's width summed over its fingers, L its length, and a chain
# is a series stack of equal segments. The cells' X sinks scale with sink.
# Fingers are as wide as the schematic's (W/nf): the models are binned by
# finger width, and LVS, which merges parallel fingers, does not see it.
#   key   type  W       L     segments  fingers
set gm_sizes {
    MB0   n     4       8     2         2
    MB1   n     4       8     2         2
    MB2   n     12      8     2         6
    MP0   p     3       8     6         1
    MPC   p     3       8     2         1
    MF    n     10      6     2         1
    MS    n     4*sink  8     2         2*sink
    MI    p     3       8     6         1
    MK    p     8       7     3         1
    MKC   p     16      2     1         1
    MO    p     8       7     3         1
    MC    p     16      2     1         1
    MT    t     1.7     7.25  8         1
}
set gbias_sizes {
    MB0   n     40      8     2         10
    MB1   n     8       8     2         2
    MBC   n     8       8     2         2
    MSA   n     8       8     2         2
    MSF   n     1       8     2         1
    MSB   n     20      8     2         5
    MFA   n     24      6     2         3
    MFB   n     3       6     2         1
    MP0   p     1       8     2         1
    MPA   p     1       8     2         1
    MPB   p     1       8     2         1
    MPC   p     1       8     3         1
    MKA   p     4       8     4         1
    MKB   p     4       8     2         1
    MKC   p     6       1     1         1
    ME    p     1       0.5   1         1
    MO    p     4       8     4         1
    MC    p     6       1     1         1
    MT    t     1.7     7.25  8         1
}

# cell, sink, and the nets on ip in o1p o1n o2p o2n ib
set gm_cells {
    gmin  2.5 {vtp vtn v1p v1n v1p v1n ib_gm1}
    gmfwd 4   {v1p v1n voutp voutn v1n v1p ib_gm2}
    gmfb  4   {voutp voutn v1n v1p vdd vdd ib_gm3}
}

# The clock generator's logic devices are W at L = 0.15, the 5 V switches
# W and L, the MIM caps the side of their square, and the ramp resistors W,
# L and their count in each chain, which must be even.
set pump_sizes {
    mp2 0.84  mn2 0.84  mp1 0.84  mn1 0.84  mp3 0.84  mn3 0.42
    mp13 0.84  mn13 0.84  mp12 0.84  mn12 0.84  mp11 0.84  mn11 0.84
    mp14 0.84  mn14 0.42  mp15 2  mn15 1  mp16 0.84  mn16 0.42
    mp17 0.84  mn17 0.42  mp18 0.84  mn18 0.42  mp19 0.84  mn19 0.42
    mp23 0.84  mn23 0.84  mp22 0.84  mn22 0.84  mp21 0.84  mn21 0.84
    mp24 0.84  mn24 0.42  mp25 2  mn25 1  mp26 0.84  mn26 0.42
    mp27 0.84  mn27 0.42  mp28 0.84  mn28 0.42  mp29 0.84  mn29 0.42
    mpa 2  mna 1  mpb 2  mnb 1  mpe 0.84  mne 0.42
    mka 0.42  mkb 0.42
    mkta {0.42 1}  mnsa {1 0.5}  mko {0.42 1}  mnsb {1 0.5}  mktb {0.42 1}
    mpsa {1 0.5}  mpsb {1 0.5}
    c1 22.4  c2 22.4  cfa 22.4  cfb 22.4  ch1 30  ch2 30
    ramp {0.35 5.7 6}
}

# GEOMETRY HELPERS
# Lengths are in um and snap to the 5 nm grid.

proc grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_centred {layer x y width height} {
    paint_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# horizontal and vertical wires given by their centre line
proc hwire {layer y x1 x2 width} {
    paint_rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    paint_rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# VIAS
# A via type is the cut with its least surround. The pads around it add the
# enclosure that the full rules ask for, and metal3 and metal4 pads are sized
# for their minimum area.
array set via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set via_below {mcon {locali 0.33 0.33} via1 {metal1 0.32 0.38} via2 {metal2 0.40 0.34} via3 {metal3 0.70 0.70}}
array set via_above {mcon {metal1 0.23 0.29} via1 {metal2 0.38 0.32} via2 {metal3 0.70 0.70} via3 {metal4 0.60 0.60}}
set via_order {mcon via1 via2 via3}
set metal_order {locali metal1 metal2 metal3 metal4}

proc via {kind x y} {
    global via_size via_below via_above
    lassign $via_below($kind) layer width height
    paint_centred $layer $x $y $width $height
    lassign $via_above($kind) layer width height
    paint_centred $layer $x $y $width $height
    paint_centred $kind $x $y $via_size($kind) $via_size($kind)
}

# a stack of vias between two metals, in either order
proc stack {x y from to} {
    global metal_order via_order
    set low [lsearch $metal_order $from]
    set high [lsearch $metal_order $to]
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level < $high} {incr level} {
        via [lindex $via_order $level] $x $y
    }
}

# DEVICES
# The generated cells carry no labels, so their terminals are read back from
# the written .mag (1 unit = 5 nm) and moved to the placement.

proc read_shapes {path} {
    set shapes [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $shapes
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# terminals of a generated cell in its own coordinates
proc terminals {shapes} {
    set result [dict create]
    if {[dict exists $shapes mimcapcontact]} {
        dict set result top [bounds [dict get $shapes mimcapcontact]]
        dict set result bottom [bounds [dict get $shapes via3]]
        dict set result plate [bounds [dict get $shapes metal3]]
        return $result
    }
    if {[dict exists $shapes xpolycontact]} {
        set ends [lsort -real -index 1 [dict get $shapes viali]]
        dict set result bottom [lindex $ends 0]
        dict set result top [lindex $ends end]
        return $result
    }
    set gates {}
    set pads {}
    set cuts [expr {[dict exists $shapes polycont] ? [dict get $shapes polycont] : {}}]
    foreach pad [dict get $shapes viali] {
        set gate 0
        foreach cut $cuts {if {[overlaps $pad $cut]} {set gate 1}}
        if {$gate} {lappend gates $pad} else {lappend pads $pad}
    }
    if {[llength $pads] < 2} {
        error "expected a source and a drain pad, found [llength $pads]"
    }
    set pads [lsort -real -index 0 $pads]
    dict set result left [lindex $pads 0]
    dict set result right [lindex $pads end]
    dict set result pads $pads
    dict set result gates [lsort -real -index 1 $gates]
    set drawn {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} {lappend drawn {*}$rects}
    }
    dict set result bbox [bounds $drawn]
    foreach layer {nmos pmos mvnmos mvpmos} {
        if {[dict exists $shapes $layer]} {dict set result channel [bounds [dict get $shapes $layer]]}
    }
    foreach layer {mvpsubdiffcont mvnsubdiffcont} {
        if {[dict exists $shapes $layer]} {dict set result ring [bounds [dict get $shapes $layer]]}
    }
    return $result
}

proc shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc centre_x {rect} {lassign $rect x1 y1 x2 y2; expr {($x1 + $x2) / 2.0}}
proc centre_y {rect} {lassign $rect x1 y1 x2 y2; expr {($y1 + $y2) / 2.0}}

# The generators draw wrong geometry under microns, so a cell is made under
# internal units. Making one changes the edit cell. Equal parameters share
# one generated cell.
proc generate {type params} {
    global generated edit_cell
    set key "$type $params"
    if {![info exists generated($key)]} {
        units internal
        set def [magic::gencell_makecell sky130::$type {*}$params]
        units microns
        writeall force $def
        set generated($key) [list $def [terminals [read_shapes $def.mag]]]
        load $edit_cell
    }
    return $generated($key)
}

# place a kit device with its origin at x y and return its terminals there
proc device {name type x y params} {
    global edit_cell
    lassign [generate $type $params] def local
    load $edit_cell
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $def child 0 0
    identify $name
    set placed [dict create]
    dict for {key value} $local {
        if {$key in {gates pads}} {
            set moved {}
            foreach gate $value {lappend moved [shift $gate $x $y]}
            dict set placed $key $moved
        } else {
            dict set placed $key [shift $value $x $y]
        }
    }
    return $placed
}

# LOGIC ROW
# n devices sit on the row's axis and p devices above it, both unrotated. A
# column's two gates meet in poly through the channel between them, where the
# wires cross on metal2 tracks. Pads on a column's right side run on metal1
# to their track, gates are contacted on the left, sources go to the rails,
# and a series stack is joined pad to pad inside the n row.
set row(pitch) 1.4
set row(p_axis) 7.2
set row(track0) 1.2
set row(track_pitch) 0.55
set row(vss) -1.6
set row(vdd) 9.05
set row(rail) 0.5

proc track_y {y0 index} {
    global row
    expr {$y0 + $row(track0) + $index * $row(track_pitch)}
}

# gate contact left of the poly line at height y, up to metal2
proc gate_contact {x y} {
    set contact [expr {$x - 0.25}]
    paint_rect poly [expr {$contact - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.075}] [expr {$y + 0.165}]
    paint_centred locali $contact $y 0.33 0.33
    paint_centred polycont $contact $y 0.17 0.17
    via mcon $contact $y
    via via1 $contact $y
    return $contact
}

# Draw a row at x0 y0. Each column is {p_name n_name p_gate n_gate p_left
# p_right n_left n_right}, a missing device given as "-". A pad names
# its net: vdd or vss for a rail, a track's net, or a net joined inside the n
# row. Returns the x of every via on each track, keyed by net.
proc logic_row {x0 y0 columns tracks} {
    global row pump_sizes
    set yn $y0
    set yp [expr {$y0 + $row(p_axis)}]
    set pins [dict create]
    set joins [dict create]
    set index 0
    foreach column $columns {
        lassign $column p_name n_name p_gate n_gate p_left p_right n_left n_right
        set x [expr {$x0 + $row(pitch) / 2.0 + $index * $row(pitch)}]
        incr index

        # p device and its gate
        if {$p_name ne "-"} {
            set p [device $p_name sky130_fd_pr__pfet_01v8 $x $yp \
                "w [dict get $pump_sizes $p_name] l 0.15 nf 1 guard 0 topc 0 botc 0"]
            lassign [dict get $p channel] cx1 cy1 cx2 cy2
            set ty [track_y $y0 [dict get $tracks $p_gate]]
            paint_rect poly $cx1 $ty $cx2 $cy1
            dict lappend pins $p_gate [gate_contact [expr {($cx1 + $cx2) / 2.0}] $ty]
            foreach side {left right} net [list $p_left $p_right] {
                set pad [dict get $p $side]
                set px [centre_x $pad]
                if {$net eq "vdd"} {
                    vwire metal1 $px [lindex $pad 3] [expr {$y0 + $row(vdd)}] 0.23
                } elseif {[dict exists $tracks $net]} {
                    set ty [track_y $y0 [dict get $tracks $net]]
                    vwire metal1 $px [expr {$ty - 0.19}] [lindex $pad 1] 0.23
                    via via1 $px $ty
                    dict lappend pins $net $px
                }
            }
        }

        # n device and its gate
        if {$n_name ne "-"} {
            set n [device $n_name sky130_fd_pr__nfet_01v8 $x $yn \
                "w [dict get $pump_sizes $n_name] l 0.15 nf 1 guard 0 topc 0 botc 0"]
            lassign [dict get $n channel] cx1 cy1 cx2 cy2
            set ty [track_y $y0 [dict get $tracks $n_gate]]
            paint_rect poly $cx1 $cy2 $cx2 $ty
            if {$p_name eq "-" || $p_gate ne $n_gate} {
                dict lappend pins $n_gate [gate_contact [expr {($cx1 + $cx2) / 2.0}] $ty]
            }
            foreach side {left right} net [list $n_left $n_right] {
                set pad [dict get $n $side]
                set px [centre_x $pad]
                if {$net eq "vss"} {
                    vwire metal1 $px [expr {$y0 + $row(vss)}] [lindex $pad 1] 0.23
                } elseif {[dict exists $tracks $net]} {
                    set ty [track_y $y0 [dict get $tracks $net]]
                    vwire metal1 $px [lindex $pad 3] [expr {$ty + 0.19}] 0.23
                    via via1 $px $ty
                    dict lappend pins $net $px
                } else {
                    dict lappend joins $net $pad
                }
            }
        }
    }

    # series stacks
    dict for {net pads} $joins {
        lassign [bounds $pads] x1 y1 x2 y2
        hwire metal1 $yn $x1 $x2 0.23
    }

    # rails, taps and well
    set x_end [expr {$x0 + $index * $row(pitch)}]
    hwire metal1 [expr {$y0 + $row(vss)}] $x0 $x_end $row(rail)
    hwire metal1 [expr {$y0 + $row(vdd)}] $x0 $x_end $row(rail)
    tap_strip psubdiff psubdiffcont [expr {$x0 + 0.2}] [expr {$y0 + $row(vss)}] [expr {$x_end - 0.2}]
    tap_strip nsubdiff nsubdiffcont [expr {$x0 + 0.2}] [expr {$y0 + $row(vdd)}] [expr {$x_end - 0.2}]
    paint_rect nwell $x0 [expr {$yp - 1.4}] $x_end [expr {$y0 + $row(vdd) + 0.5}]
    return $pins
}

# tap diffusion under a rail, contacted up to metal1
proc tap_strip {diff cont x1 y x2} {
    hwire $diff $y $x1 $x2 0.40
    hwire $cont $y [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] 0.17
    hwire locali $y $x1 $x2 0.33
    hwire mcon $y [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] 0.17
}

# metal2 track through a list of via x positions
proc track {y xs} {
    set xs [lsort -real $xs]
    hwire metal2 $y [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] 0.32
}

# CLOCK GENERATOR AND PLATE DRIVERS
# One row, left to right: input gate, phase 1 and phase 2 of the non-overlap
# generator, then the doubler's plate drivers and park switches.
set pump_columns {
    {mp2 mn2 en en vdd clk_inv vss gate_stack}
    {mp1 mn1 clk clk vdd clk_inv gate_stack clk_inv}
    {mp3 mn3 clk_inv clk_inv vdd clk_buf vss clk_buf}
    {mp13 mn13 done2 done2 vdd phase1_n vss stack1_b}
    {mp12 mn12 en en vdd phase1_n stack1_b stack1_a}
    {mp11 mn11 clk_buf clk_buf vdd phase1_n stack1_a phase1_n}
    {mp14 mn14 phase1_n phase1_n vdd phase1 vss phase1}
    {mp15 mn15 phase1 phase1 vdd ramp1_drive vss ramp1_drive}
    {mp16 mn16 ramp1 ramp1 vdd ramp1_b vss ramp1_b}
    {mp17 mn17 ramp1_b ramp1_b vdd done1 vss done1}
    {mp18 mn18 phase1 phase1 vdd ph1b vss ph1b}
    {mp19 mn19 ph1b ph1b vdd ph1 vss ph1}
    {mp23 mn23 done1 done1 vdd phase2_n vss stack2_b}
    {mp22 mn22 en en vdd phase2_n stack2_b stack2_a}
    {mp21 mn21 clk_inv clk_inv vdd phase2_n stack2_a phase2_n}
    {mp24 mn24 phase2_n phase2_n vdd phase2 vss phase2}
    {mp25 mn25 phase2 phase2 vdd ramp2_drive vss ramp2_drive}
    {mp26 mn26 ramp2 ramp2 vdd ramp2_b vss ramp2_b}
    {mp27 mn27 ramp2_b ramp2_b vdd done2 vss done2}
    {mp28 mn28 phase2 phase2 vdd ph2b vss ph2b}
    {mp29 mn29 ph2b ph2b vdd ph2 vss ph2}
    {mpa mna ph1b ph2 vdd plate_a vss plate_a}
    {mpb mnb ph2b ph1 vdd plate_b vss plate_b}
    {mpe mne en en vdd en_b vss en_b}
    {- mka - en_b - - vss plate_a}
    {- mkb - en_b - - vss plate_b}
}

# Nets that share a track never overlap along it. A split gate needs its p
# track above its n track, so ph1b sits above ph2 and ph2b above ph1.
set pump_tracks {
    en 0
    clk 1 clk_buf 1 phase1 1 ph1 1 en_b 1
    ramp1 2 done1 2 phase2 2 ph2 2
    ramp1_drive 3 ramp1_b 3 ph1b 3 plate_b 3
    ramp2_drive 4 ramp2_b 4 ph2b 4
    ramp2 5 plate_a 5
    clk_inv 6
    done2 7
    phase1_n 8 phase2_n 8
}

# PUMP CELL
# Clock generator and doubler in their own tap ring, drawn as the cell
# heilo_pump with its origin at the lower-left corner inside the ring. The
# flying and ramp caps lie along the bottom, the devices above them, and the
# hold caps on top, so that vgate leaves upward from the quiet side.
set mim_params "l %s w %s nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1"

# place a MIM cap with its bottom plate's lower-left corner at x y
proc mim {name size x y} {
    global mim_params
    set params [format $mim_params $size $size]
    lassign [generate sky130_fd_pr__cap_mim_m3_1 $params] def local
    lassign [dict get $local plate] x1 y1
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - $x1}] [expr {$y - $y1}] $params
}

# label a pin on a metal rectangle, and keep the rectangle for the core
proc pin {name layer x1 y1 x2 y2} {
    global pump_pins
    set pump_pins($name) [list $x1 $y1 $x2 $y2]
    paint_rect $layer $x1 $y1 $x2 $y2
    box values [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]] \
        [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]
    label $name c $layer
}

# p tap ring from metal1 down to the substrate
proc tap_ring {x1 y1 x2 y2 width} {
    foreach {a b c d} [list \
        $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2] {
        paint_rect psubdiff $a $b $c $d
        paint_rect locali $a $b $c $d
        paint_rect metal1 $a $b $c $d
        paint_rect psubdiffcont [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        paint_rect mcon [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# metal2 from x y down to height y_run, then along under the cap to a via2
# in the margin beside its bottom plate's via3 strip
proc bottom_plate {cap x y y_run} {
    set x_via [expr {([lindex [dict get $cap top] 2] + [lindex [dict get $cap bottom] 0]) / 2.0}]
    vwire metal2 $x $y_run $y 0.32
    hwire metal2 $y_run [expr {min($x, $x_via) - 0.16}] [expr {max($x, $x_via) + 0.2}] 0.34
    via via2 $x_via $y_run
}

proc draw_pump {} {
    global edit_cell pump_columns pump_tracks row pump_sizes
    set edit_cell heilo_pump
    load heilo_pump
    set y0 26.0

    # CAPACITOR BAND
    # C1 and C2 share their grounded bottom plate, the flying caps stand apart
    set c1 [mim c1 [dict get $pump_sizes c1] 0 0]
    set c2 [mim c2 [dict get $pump_sizes c2] [lindex [dict get $c1 plate] 2] 0]
    set cfa [mim cfa [dict get $pump_sizes cfa] [expr {[lindex [dict get $c2 plate] 2] + 1.5}] 0]
    set cfb [mim cfb [dict get $pump_sizes cfb] [expr {[lindex [dict get $cfa plate] 2] + 1.5}] 0]
    set band_top [lindex [dict get $c1 plate] 3]

    # LOGIC ROW
    set x0 16.0
    set pins [logic_row $x0 $y0 $pump_columns $pump_tracks]
    set x_end [expr {$x0 + [llength $pump_columns] * $row(pitch)}]

    # RAMP RESISTORS
    # Six segments a chain, joined top and bottom in turn, so that both ends
    # of a chain are at the bottom next to the tracks and the cap below.
    set ramp_ends {}
    lassign [dict get $pump_sizes ramp] ramp_w ramp_l ramp_segments
    foreach chain {1 2} x_first {1.0 8.0} {
        set ends {}
        for {set segment 1} {$segment <= $ramp_segments} {incr segment} {
            set x [expr {$x_first + ($segment - 1) * 1.0}]
            set r [device r$chain$segment sky130_fd_pr__res_high_po_0p35 $x [expr {$y0 + 3.72}] \
                "w $ramp_w l $ramp_l m 1 nx 1 guard 0"]
            if {$segment > 1} {
                set end [expr {$segment % 2 == 0 ? "top" : "bottom"}]
                set a [dict get $previous $end]
                set b [dict get $r $end]
                hwire metal1 [centre_y $a] [lindex $a 0] [lindex $b 2] 0.25
            }
            if {$segment == 1 || $segment == $ramp_segments} {lappend ends [dict get $r bottom]}
            set previous $r
        }
        lappend ramp_ends {*}$ends
    }
    foreach net {ramp1_drive ramp1 ramp2_drive ramp2} end $ramp_ends {
        set x [centre_x $end]
        set ty [track_y $y0 [dict get $pump_tracks $net]]
        vwire metal1 $x [lindex $end 1] [expr {$ty + 0.19}] 0.25
        via via1 $x $ty
        dict lappend pins $net $x
    }

    # ramp tops to C1 and C2 on metal4
    foreach end [list [lindex $ramp_ends 1] [lindex $ramp_ends 3]] cap [list $c1 $c2] {
        set x [centre_x $end]
        set y [expr {[lindex $end 1] + 0.35}]
        stack $x $y metal1 metal4
        set target [expr {[lindex [dict get $cap top] 0] + 2.0}]
        hwire metal4 $y $x $target 0.6
        vwire metal4 $target [expr {[lindex [dict get $cap top] 3] - 1.0}] [expr {$y + 0.3}] 0.6
    }

    # TRACKS
    set x_en_b [expr {$x_end + 0.8}]
    set x_plate_a [expr {$x_end + 1.8}]
    set x_plate_b [expr {$x_end + 2.6}]
    dict lappend pins en -2.5
    dict lappend pins clk -2.5
    dict lappend pins plate_a $x_plate_a
    dict lappend pins plate_b $x_plate_b
    dict lappend pins en_b $x_en_b
    dict for {net xs} $pins {
        track [track_y $y0 [dict get $pump_tracks $net]] $xs
    }

    # Plate lines reach the flying caps on metal2 under their own plates. A
    # bottom plate takes no metal3 wire within 1.34 um of its MIM (capm.11),
    # so the via2 lands in the plate's wide margin on its bconnect side.
    set y_a [track_y $y0 [dict get $pump_tracks plate_a]]
    set y_hop [expr {$band_top + 1.6}]
    via via2 $x_plate_a $y_a
    via via2 $x_plate_a $y_hop
    vwire metal3 $x_plate_a $y_hop $y_a 0.5
    bottom_plate $cfa $x_plate_a $y_hop 2.0
    set y_b [track_y $y0 [dict get $pump_tracks plate_b]]
    bottom_plate $cfb $x_plate_b $y_b 4.0

    # 5 V SWITCHES
    # Cross-coupled n and p switches between the flying caps' top plates,
    # with the park switches beside them. Each sits in its own tap ring. The
    # group stands over CFA and CFB, so the top plates rise straight to it.
    set y_n5 [expr {$y0 + 3.5}]
    set nparams "nf 1 guard 1 topc 1 botc 0"
    set five [dict create]
    foreach {name x} {mkta 60.0 mnsa 64.5 mko 69.0 mnsb 73.5 mktb 78.0} {
        lassign [dict get $pump_sizes $name] w l
        dict set five $name [device $name sky130_fd_pr__nfet_g5v0d10v5 $x $y_n5 "w $w l $l $nparams"]
    }
    set ring_bottom [lindex [dict get $five mnsa ring] 1]
    set ring_top [lindex [dict get $five mnsa ring] 3]
    foreach name [dict keys $five] {
        set ring_bottom [expr {min($ring_bottom, [lindex [dict get $five $name ring] 1])}]
        set ring_top [expr {max($ring_top, [lindex [dict get $five $name ring] 3])}]
    }

    # lower channel: drains and sources
    set lower [dict create]
    foreach net {vss vin top_a top_b vout} index {0 1 2 3 4} {
        dict set lower $net [expr {$ring_bottom - 0.6 - $index * 0.55}]
    }
    set lower_pins [dict create]
    foreach {name left right} {mkta vss top_a mnsa top_a vin mko vss vout mnsb vin top_b mktb top_b vss} {
        set d [dict get $five $name]
        foreach side {left right} net [list $left $right] {
            set pad [dict get $d $side]
            set x [centre_x $pad]
            set y [dict get $lower $net]
            vwire metal1 $x [expr {$y - 0.19}] [lindex $pad 3] 0.23
            via via1 $x $y
            dict lappend lower_pins $net $x
            if {$net eq "vss"} {
                via mcon $x [expr {[lindex [dict get $d ring] 1] + 0.085}]
            }
        }
    }
    # rings of the switches whose pads carry no ground
    foreach name {mnsa mnsb} side {-1 1} {
        set d [dict get $five $name]
        set x [expr {[centre_x [dict get $d channel]] + $side * 0.95}]
        set y_ring [expr {[lindex [dict get $d ring] 1] + 0.085}]
        via mcon $x $y_ring
        vwire metal1 $x [expr {[dict get $lower vss] - 0.19}] $y_ring 0.23
        via via1 $x [dict get $lower vss]
        dict lappend lower_pins vss $x
    }

    # upper channel: gates
    set p_params "nf 1 guard 1 topc 0 botc 1"
    set upper [dict create]
    foreach net {en_b top_a top_b} index {0 1 2} {
        dict set upper $net [expr {$ring_top + 0.6 + $index * 0.55}]
    }
    set y_p5 [expr {[dict get $upper top_b] + 3.0}]
    lassign [dict get $pump_sizes mpsa] w l
    dict set five mpsa [device mpsa sky130_fd_pr__pfet_g5v0d10v5 64.5 $y_p5 "w $w l $l $p_params"]
    lassign [dict get $pump_sizes mpsb] w l
    dict set five mpsb [device mpsb sky130_fd_pr__pfet_g5v0d10v5 73.5 $y_p5 "w $w l $l $p_params"]
    set upper_pins [dict create]
    foreach {name net} {mkta en_b mnsa top_b mko en_b mnsb top_a mktb en_b} {
        set gate [lindex [dict get $five $name gates] end]
        set x [centre_x $gate]
        set y [dict get $upper $net]
        vwire metal1 $x [lindex $gate 1] [expr {$y + 0.19}] 0.23
        via via1 $x $y
        dict lappend upper_pins $net $x
    }
    foreach {name net} {mpsa top_b mpsb top_a} {
        set gate [lindex [dict get $five $name gates] 0]
        set x [centre_x $gate]
        set y [dict get $upper $net]
        vwire metal1 $x [expr {$y - 0.19}] [lindex $gate 3] 0.23
        via via1 $x $y
    }

    # top channel: p switch drains, sources and wells
    set p_ring_top [lindex [dict get $five mpsa ring] 3]
    set top [dict create]
    foreach net {vout top_a top_b} index {0 1 2} {
        dict set top $net [expr {$p_ring_top + 0.6 + $index * 0.55}]
    }
    set top_pins [dict create]
    foreach {name left right} {mpsa vout top_a mpsb top_b vout} {
        set d [dict get $five $name]
        foreach side {left right} net [list $left $right] {
            set pad [dict get $d $side]
            set x [centre_x $pad]
            set y [dict get $top $net]
            vwire metal1 $x [lindex $pad 1] [expr {$y + 0.19}] 0.23
            via via1 $x $y
            dict lappend top_pins $net $x
            if {$net eq "vout"} {
                via mcon $x [expr {[lindex [dict get $d ring] 3] - 0.085}]
            }
        }
    }

    # plate and output risers on metal4
    set x_top_a 62.25
    set x_top_b 80.25
    set x_vout 71.25
    dict lappend upper_pins en_b $x_en_b
    foreach net {top_a top_b} x [list $x_top_a $x_top_b] cap [list $cfa $cfb] {
        dict lappend lower_pins $net $x
        dict lappend upper_pins $net $x
        dict lappend top_pins $net $x
        foreach channel [list $lower $upper $top] {
            stack $x [dict get $channel $net] metal2 metal4
        }
        vwire metal4 $x [expr {[lindex [dict get $cap top] 3] - 1.0}] [expr {[dict get $top $net] + 0.3}] 0.6
    }
    dict lappend lower_pins vout $x_vout
    dict lappend top_pins vout $x_vout
    stack $x_vout [dict get $lower vout] metal2 metal4
    stack $x_vout [dict get $top vout] metal2 metal4
    set y_en_b [track_y $y0 [dict get $pump_tracks en_b]]
    via via2 $x_en_b $y_en_b
    via via2 $x_en_b [dict get $upper en_b]
    vwire metal3 $x_en_b $y_en_b [dict get $upper en_b] 0.5

    # HOLD CAPS
    set x_ring_right [expr {[lindex [dict get $cfb plate] 2] + 1.5}]
    set band2 [expr {[dict get $top top_b] + 1.5}]
    set ch2 [mim ch2 [dict get $pump_sizes ch2] 50.0 $band2]
    set ch1 [mim ch1 [dict get $pump_sizes ch1] [expr {50.0 - ([lindex [dict get $ch2 plate] 2] - 50.0)}] $band2]
    set band2_top [lindex [dict get $ch2 plate] 3]
    lassign [dict get $ch2 top] tx1 ty1 tx2 ty2
    vwire metal4 $x_vout [dict get $lower vout] [expr {$ty1 + 1.0}] 0.6

    # vgate leaves upward between grounded shields
    set x_vgate [expr {$tx1 + 1.5}]
    set x_ch1 [expr {[lindex [dict get $ch1 top] 2] - 12.0}]
    set y_bar [expr {$band2_top + 0.6}]
    vwire metal4 $x_ch1 [expr {[lindex [dict get $ch1 top] 3] - 1.0}] $y_bar 0.6
    vwire metal4 $x_vgate [expr {$ty2 - 1.0}] $y_bar 0.6
    hwire metal4 $y_bar $x_ch1 $x_vgate 0.6
    set y_ring [expr {$band2_top + 2.5}]
    foreach x [list [expr {$x_vgate - 1.1}] [expr {$x_vgate + 1.1}]] {
        vwire metal4 $x [expr {$y_bar + 0.7}] [expr {$y_ring + 2.0}] 0.6
        stack $x [expr {$y_ring + 0.3}] metal1 metal4
    }
    pin vgate metal4 [expr {$x_vgate - 0.3}] $y_bar [expr {$x_vgate + 0.3}] [expr {$y_ring + 2.0}]

    # GROUND
    set x_ring_left -1.5
    tap_ring $x_ring_left -1.5 $x_ring_right [expr {$y_ring + 0.6}] 0.6
    foreach cap [list $c1 $ch1] {
        lassign [dict get $cap plate] x1 y1 x2 y2
        set x [expr {$x_ring_left + 0.3}]
        set y [expr {($y1 + $y2) / 2.0}]
        via via1 $x $y
        bottom_plate $cap $x $y $y
    }

    # lower channel tracks, vss and vtune out to the right
    dict lappend lower_pins vss [expr {$x_ring_right - 0.3}]
    via via1 [expr {$x_ring_right - 0.3}] [dict get $lower vss]
    dict lappend lower_pins vin [expr {$x_ring_right + 2.0}]
    dict for {net xs} $lower_pins {track [dict get $lower $net] $xs}
    dict for {net xs} $upper_pins {track [dict get $upper $net] $xs}
    dict for {net xs} $top_pins {track [dict get $top $net] $xs}

    # PINS
    set y_vss [expr {$y0 + $row(vss)}]
    set y_vdd [expr {$y0 + $row(vdd)}]
    foreach y [list $y_vss $y_vdd] {
        via via1 [expr {$x0 + 0.3}] $y
        hwire metal2 $y -2.5 [expr {$x0 + 0.5}] 0.32
    }
    via via1 [expr {$x_ring_left + 0.3}] $y_vss
    pin vss metal2 -2.5 [expr {$y_vss - 0.16}] -2.0 [expr {$y_vss + 0.16}]
    pin vdd metal2 -2.5 [expr {$y_vdd - 0.16}] -2.0 [expr {$y_vdd + 0.16}]
    foreach net {en clk} {
        set y [track_y $y0 [dict get $pump_tracks $net]]
        pin $net metal2 -2.5 [expr {$y - 0.16}] -2.0 [expr {$y + 0.16}]
    }
    set y [dict get $lower vin]
    pin vtune metal2 [expr {$x_ring_right + 1.5}] [expr {$y - 0.16}] [expr {$x_ring_right + 2.0}] [expr {$y + 0.16}]
}

# CORE
# The pump sits at the bottom with its vgate exit on the core's vertical
# axis. Above it come the triode array, the tracking bias and the three
# transconductors in rows, each row mirrored about the axis with the p
# halves on the left and the n halves on the right.
set core(width) 280.0            ;# least width, grown by fit_width
set core(pump_y) 2.5
set core(row_start) 81.0

set core_ports {vdd vss en clk vtune vgate vtp vtn v1p v1n voutp voutn vcm ib ib_cmfb1 ib_cmfb2}

# ROW GEOMETRY
set rows(gap) 0.6               ;# between devices in a row
set rows(track_pitch) 0.7
set rows(track_top) 0.55        ;# first track below the device tops
set rows(rail) 0.75             ;# rail centre above the device tops
set rows(spacing) 1.0           ;# rail top to the next row
set rows(link_pitch) 1.0
set rows(bus_vss) 1.0
set rows(bus_vdd) 3.0

array set kit_type {
    n sky130_fd_pr__nfet_01v8
    p sky130_fd_pr__pfet_01v8_lvt
    t sky130_fd_pr__nfet_g5v0d10v5
}

# CHAINS
proc size_of {table key sink} {
    foreach {name type width length segments fingers} $table {
        if {$name eq $key} {
            set width [expr [string map [list sink $sink] $width]]
            set fingers [expr [string map [list sink $sink] $fingers]]
            return [list $type $width $length $segments $fingers]
        }
    }
    error "no size for $key"
}

proc segment_params {type width length fingers} {
    if {$type eq "t"} {
        return "w $width l $length nf 1 guard 1 topc 0 botc 1"
    }
    set finger [format %g [expr {$width / double($fingers)}]]
    return "w $finger l $length nf $fingers guard 0 topc 0 botc 1"
}

# A segment's pads alternate drain and source from its inner end.
proc segment {name type params fingers drain gate source} {
    set pads {}
    for {set pad 0} {$pad <= $fingers} {incr pad} {
        lappend pads [expr {$pad % 2 ? $source : $drain}]
    }
    dict create name $name type $type params $params pads $pads gate $gate dummy 0
}

proc chain {prefix name table key sink drain gate source} {
    global kit_type
    lassign [size_of $table $key $sink] type width length segments fingers
    set params [segment_params $type $width $length $fingers]
    set items {}
    set from $drain
    for {set k 1} {$k <= $segments} {incr k} {
        set to [expr {$k == $segments ? $source : "${prefix}_${name}_$k"}]
        lappend items [segment ${prefix}_$name$k $kit_type($type) $params $fingers $from $gate $to]
        set from $to
    }
    return $items
}

# TRANSCONDUCTOR ROWS
# Rows of one cell, bottom to top: followers and X sinks, bias sinks, follower
# sources, then the flipped-follower and output mirrors. A row is
# {kind left centre right}, its halves listed from the axis outward.
proc gm_rows {cell sink ports} {
    global gm_sizes
    lassign $ports ip in o1p o1n o2p o2n ib
    set pbias ${cell}_pbias
    set pcasc ${cell}_pcasc
    set halves [dict create]
    foreach side {p n} input [list $ip $in] o1 [list $o1p $o1n] o2 [list $o2p $o2n] {
        set x ${cell}_x$side
        set g ${cell}_g$side
        set f ${cell}_f$side
        set m1 ${cell}_m1$side
        set m2 ${cell}_m2$side
        set c [concat \
            [chain $cell mf$side $gm_sizes MF $sink $g $input $x] \
            [chain $cell ms$side $gm_sizes MS $sink $x $ib vss]]
        set b [chain $cell mi$side $gm_sizes MI $sink $g $pbias vdd]
        set a [concat \
            [chain $cell mkc$side $gm_sizes MKC $sink $f $pcasc $x] \
            [chain $cell mk$side $gm_sizes MK $sink $f $g vdd] \
            [chain $cell mc1$side $gm_sizes MC $sink $m1 $pcasc $o1] \
            [chain $cell mo1$side $gm_sizes MO $sink $m1 $g vdd] \
            [chain $cell mc2$side $gm_sizes MC $sink $m2 $pcasc $o2] \
            [chain $cell mo2$side $gm_sizes MO $sink $m2 $g vdd]]
        dict set halves $side [list $c $b $a]
    }
    lassign [dict get $halves p] cp bp ap
    lassign [dict get $halves n] cn bn an
    set rows {}
    lappend rows [list n $cp [chain $cell mb0 $gm_sizes MB0 $sink $ib $ib vss] $cn]
    lappend rows [list n {} [concat \
        [chain $cell mb1 $gm_sizes MB1 $sink $pbias $ib vss] \
        [chain $cell mb2 $gm_sizes MB2 $sink $pcasc $ib vss]] {}]
    lappend rows [list p $bp [chain $cell mp0 $gm_sizes MP0 $sink $pbias $pbias vdd] $bn]
    lappend rows [list p $ap [chain $cell mpc $gm_sizes MPC $sink $pcasc $pcasc vdd] $an]
    return $rows
}

# TRACKING BIAS ROWS
proc gbias_rows {} {
    global gbias_sizes
    set t gbias
    set s 1
    set rows {}
    lappend rows [list n {} [concat \
        [chain $t mfa $gbias_sizes MFA $s gbias_ga vcm gbias_a] \
        [chain $t msa $gbias_sizes MSA $s gbias_a ib vss] \
        [chain $t msf $gbias_sizes MSF $s gbias_a ib vss] \
        [chain $t mb1 $gbias_sizes MB1 $s gbias_pbias ib vss] \
        [chain $t mb0 $gbias_sizes MB0 $s ib ib vss] \
        [chain $t msb $gbias_sizes MSB $s gbias_b ib vss] \
        [chain $t mbc $gbias_sizes MBC $s gbias_pcasc ib vss] \
        [chain $t mfb $gbias_sizes MFB $s gbias_gb vcm gbias_b]] {}]
    set mirrors {}
    foreach k {1 2 3 4 5} out {ib_gm1 ib_gm2 ib_gm3 ib_cmfb1 ib_cmfb2} {
        lappend mirrors {*}[chain $t mc$k $gbias_sizes MC $s $out gbias_pcasc gbias_m$k]
        lappend mirrors {*}[chain $t mo$k $gbias_sizes MO $s gbias_m$k gbias_ga vdd]
    }
    lappend rows [list p {} $mirrors {}]
    lappend rows [list p {} [concat \
        [chain $t mkca $gbias_sizes MKC $s gbias_a gbias_pcasc gbias_fa] \
        [chain $t mka $gbias_sizes MKA $s gbias_fa gbias_ga vdd] \
        [chain $t mea $gbias_sizes ME $s gbias_ga en vdd] \
        [chain $t mpa $gbias_sizes MPA $s gbias_ga gbias_pbias vdd] \
        [chain $t mp0 $gbias_sizes MP0 $s gbias_pbias gbias_pbias vdd] \
        [chain $t mpc $gbias_sizes MPC $s gbias_pcasc gbias_pcasc vdd] \
        [chain $t mpb $gbias_sizes MPB $s gbias_gb gbias_pbias vdd] \
        [chain $t meb $gbias_sizes ME $s gbias_gb en vdd] \
        [chain $t mkcb $gbias_sizes MKC $s gbias_b gbias_pcasc gbias_fb] \
        [chain $t mkb $gbias_sizes MKB $s gbias_fb gbias_gb vdd]] {}]
    return $rows
}

# TRIODE ARRAY
# The eight segments of each cell's triode and of the bias replica (A to D)
# sit in two rows, ABCDDCBA and DCBAABCD from the axis outward on both
# sides, so that every chain has its centroid on the axis, with a dummy at
# both ends of each row.
set triode_rows {
    {A B C D D C B A}
    {D C B A A B C D}
}
set triode_chains {
    A {gmin gmin_xp gmin_xn}
    B {gmfwd gmfwd_xp gmfwd_xn}
    C {gmfb gmfb_xp gmfb_xn}
    D {gbias gbias_a gbias_b}
}

proc triode_length {cell segment} {
    global gm_sizes gbias_sizes
    lindex [size_of [expr {$cell eq "gbias" ? $gbias_sizes : $gm_sizes}] MT 1] 2
}

proc triode_array {} {
    global triode_rows triode_chains gm_sizes kit_type
    lassign [size_of $gm_sizes MT 1] type width length segments
    set count [dict create]
    set rows {}
    set index 0
    foreach pattern $triode_rows {
        # numbering runs left to right across the row, so a chain's nodes stay short
        set halves [dict create]
        foreach side {left right} order [list [lreverse $pattern] $pattern] {
            set items {}
            foreach letter $order {
                lassign [dict get $triode_chains $letter] cell first last
                dict incr count $letter
                set k [dict get $count $letter]
                set from [expr {$k == 1 ? $first : "${cell}_mt_[expr {$k - 1}]"}]
                set to [expr {$k == $segments ? $last : "${cell}_mt_$k"}]
                set params [segment_params t $width [triode_length $cell $k] 1]
                set pads [expr {$side eq "left" ? [list $to $from] : [list $from $to]}]
                lappend items [dict create name ${cell}_mt$k type $kit_type(t) params $params \
                    pads $pads gate vgate dummy 0]
            }
            if {$side eq "left"} {set items [lreverse $items]}
            incr index
            lappend items [dict create name dummy$index type $kit_type(t) \
                params [segment_params t $width $length 1] pads {vss vss} gate vss dummy 1]
            dict set halves $side $items
        }
        lappend rows [list t [dict get $halves left] {} [dict get $halves right]]
    }
    return $rows
}

# ROW PLACEMENT
# Devices in a row are top-aligned. Every pad and gate is reached from a
# metal3 track over the row: a via stack on the pad where the track crosses
# it, or a metal2 stub. Tracks of nets that span rows meet a metal4 link.
# Source pads on the row's supply rise to the rail in metal1.

proc item_width {item} {
    lassign [generate_item $item] def local
    lassign [dict get $local bbox] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc generate_item {item} {
    generate [dict get $item type] [dict get $item params]
}

# place a row's items along x; returns {item left_x flipped} in left-to-right order
proc row_xs {row} {
    global core rows
    lassign $row kind left centre right
    set placed {}
    set total 0.0
    foreach item $centre {set total [expr {$total + [item_width $item] + $rows(gap)}]}
    set half_gap [expr {$kind eq "t" ? 2.6 : $rows(gap)}]    ;# the triode rows leave room for vgate and its shields
    if {[llength $centre]} {
        set total [expr {$total - $rows(gap)}]
        set x [expr {$core(axis) - $total / 2.0}]
        set left_edge [expr {$x - $rows(gap)}]
        foreach item $centre {
            set w [item_width $item]
            lappend placed [list $item $x 0]
            set x [expr {$x + $w + $rows(gap)}]
        }
        set right_edge $x
    } else {
        set left_edge [expr {$core(axis) - $half_gap}]
        set right_edge [expr {$core(axis) + $half_gap}]
    }
    set x $left_edge
    foreach item $left {
        set w [item_width $item]
        set x [expr {$x - $w}]
        set placed [linsert $placed 0 [list $item $x 1]]
        set x [expr {$x - $rows(gap)}]
    }
    set x $right_edge
    foreach item $right {
        set w [item_width $item]
        lappend placed [list $item $x 0]
        set x [expr {$x + $w + $rows(gap)}]
    }
    return $placed
}

# Pins of a placed row, y relative to the device tops. Returns a dict with
# pins {net x kind y1 y2}, joins, drops to the rail, and the devices.
proc row_plan {row} {
    global rows
    set kind [lindex $row 0]
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set pins {}
    set joins {}
    set drops {}
    set devices {}
    set previous {}
    foreach entry [row_xs $row] {
        lassign $entry item left_x flipped
        lassign [generate_item $item] def local
        lassign [dict get $local bbox] bx1 by1 bx2 by2
        set ox [expr {$left_x - $bx1}]
        set oy [expr {-$by2}]
        lappend devices [list [dict get $item name] [dict get $item type] [dict get $item params] $ox $oy]
        set nets [dict get $item pads]
        if {$flipped} {set nets [lreverse $nets]}
        set pads {}
        foreach pad [dict get $local pads] net $nets {
            lappend pads [list $net {*}[shift $pad $ox $oy]]
        }

        # join a pad to the previous device's last pad on the same net
        set first [lindex $pads 0]
        if {[llength $previous] && [lindex $previous 0] eq [lindex $first 0] && [lindex $first 0] ne $rail} {
            lassign $previous net ax1 ay1 ax2 ay2
            lassign $first net bx1 by1 bx2 by2
            set y1 [expr {max($ay1, $by1)}]
            set y2 [expr {min($ay2, $by2)}]
            if {$y2 - $y1 > 0.4} {
                lappend joins [list [centre_x [lrange $previous 1 4]] [centre_x [lrange $first 1 4]] [expr {($y1 + $y2) / 2.0}]]
                set pads [lrange $pads 1 end]
            }
        }
        set previous [lindex $pads end]

        foreach pad $pads {
            lassign $pad net x1 y1 x2 y2
            if {$net eq $rail} {
                lappend drops [list [expr {($x1 + $x2) / 2.0}] $y2]
            } else {
                lappend pins [list $net [expr {($x1 + $x2) / 2.0}] pad $y1 $y2]
            }
        }

        # gates: a strap over the contacts, and a via below the first
        set gates {}
        foreach gate [dict get $local gates] {lappend gates [shift $gate $ox $oy]}
        lassign [bounds $gates] gx1 gy1 gx2 gy2
        set first_gate [lindex [lsort -real -index 0 $gates] 0]
        set gate_x [centre_x $first_gate]
        set net [dict get $item gate]
        if {[dict exists $local ring]} {
            set ring [shift [dict get $local ring] $ox $oy]
            lappend drops [list [centre_x $ring] ring [lindex $ring 3]]
        }
        if {[dict get $item dummy]} {
            lappend pins [list $net $gate_x tie $gx1 $gy1 $gx2 $gy2 {*}[lrange [lindex $pads 0] 1 4]]
            continue
        }
        set clear 1e9
        foreach pad [dict get $local pads] {
            set clear [expr {min($clear, abs($ox + [centre_x $pad] - $gate_x))}]
        }
        lappend pins [list $net $gate_x gate $gx1 $gy1 $gx2 $gy2 [expr {$clear < 0.5}]]
    }
    dict create kind $kind rail $rail pins $pins joins $joins drops $drops devices $devices
}

# LINKS AND TRACKS
# A net on more than one row gets a metal4 link at its own x, near the mean
# of its pins, clear of the vgate shields. Tracks are then packed by the
# left-edge rule, each net's track running from its pins to its link.

proc plan_links {plans hints} {
    global core rows core_ports
    set spans [dict create]
    set xs [dict create]
    set index 0
    foreach plan $plans {
        foreach pin [dict get $plan pins] {
            lassign $pin net x kind
            if {$kind eq "tie"} continue
            dict lappend xs $net $x
            if {![dict exists $spans $net]} {
                dict set spans $net [list $index $index]
            } else {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $index)}] [expr {max($high, $index)}]]
            }
        }
        incr index
    }
    set links [dict create]
    set taken {}
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        if {$low == $high && ![dict exists $hints $net]} continue
        lappend order [list $net [expr {$high - $low}]]
    }
    foreach entry [lsort -integer -decreasing -index 1 $order] {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] low high
        set xmin 8.0
        set xmax [expr {$core(width) - 8.0}]
        set mean [::tcl::mathfunc::round [expr {[::tcl::mathop::+ {*}[dict get $xs $net]] / [llength [dict get $xs $net]]}]]
        if {[dict exists $hints $net]} {
            lassign [dict get $hints $net] xmin xmax low_hint
            set low [expr {min($low, $low_hint)}]
            set mean [expr {max($xmin, min($xmax, $mean))}]
        }
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$mean + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $rows(link_pitch)}]
            if {$x < $xmin || $x > $xmax} continue
            if {$net ne "vgate" && abs($x - $core(axis)) < 3.0} continue
            set free 1
            foreach other $taken {
                lassign $other ox olow ohigh
                if {abs($ox - $x) < $rows(link_pitch) - 0.01 && $olow <= $high && $low <= $ohigh} {set free 0; break}
            }
            if {$free} break
        }
        if {!$free} {error "no link column for $net"}
        lappend taken [list $x $low $high]
        dict set links $net $x
    }
    return $links
}

# left-edge packing of a row's track intervals; returns {net {track x1 x2}}
proc plan_tracks {plan links} {
    global core_ports
    set by_net [dict create]
    foreach pin [dict get $plan pins] {
        lassign $pin net x kind
        if {$kind eq "tie"} continue
        dict lappend by_net $net $x
    }
    set intervals {}
    dict for {net xs} $by_net {
        if {[llength $xs] < 2 && ![dict exists $links $net] && $net ni $core_ports} continue
        if {[dict exists $links $net]} {lappend xs [dict get $links $net]}
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        lappend intervals [list $net $x1 [expr {max([lindex $xs end] + 0.3, $x1 + 1.0)}]]
    }
    # The gate stub of a short device would pass too close to its pads, so
    # its track lies below the device and the height of its via is left free.
    set ends {}
    set lowest [dict create]
    foreach pin [dict get $plan pins] {
        lassign $pin net x kind gx1 gy1 gx2 gy2 short
        if {$kind ne "gate" || !$short} continue
        set index 0
        while {[row_track_y 0 $index] > $gy1 - 1.2} {
            if {abs([row_track_y 0 $index] - ($gy1 - 0.3)) < 0.8} {
                while {[llength $ends] <= $index} {lappend ends -1e9}
                lset ends $index 1e9
            }
            incr index
        }
        dict set lowest $net [expr {max($index, [dict exists $lowest $net] ? [dict get $lowest $net] : 0)}]
    }
    # In a triode row vgate takes the second track, between two grounded ones.
    set tracks [dict create]
    if {[dict get $plan kind] eq "t"} {
        set ends {1e9 1e9 1e9}
        foreach interval $intervals {
            lassign $interval net x1 x2
            if {$net eq "vgate"} {dict set tracks vgate [list 1 $x1 $x2]}
        }
    }
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        if {[dict exists $tracks $net]} continue
        set chosen -1
        set first [expr {[dict exists $lowest $net] ? [dict get $lowest $net] : 0}]
        while {[llength $ends] < $first} {lappend ends -1e9}
        for {set t $first} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $x1} {set chosen $t; break}
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x2
        } else {
            lset ends $chosen $x2
        }
        dict set tracks $net [list $chosen $x1 $x2]
    }
    return $tracks
}

# lowest point of a row below its device tops, with its tracks
proc row_depth {plan tracks} {
    global rows
    set low 0.0
    foreach device [dict get $plan devices] {
        lassign $device name type params ox oy
        lassign [generate $type $params] def local
        lassign [dict get $local bbox] x1 y1 x2 y2
        set low [expr {min($low, $oy + $y1)}]
    }
    foreach pin [dict get $plan pins] {
        if {[lindex $pin 2] eq "gate"} {set low [expr {min($low, [lindex $pin 4] - 0.75)}]}
    }
    set count 0
    dict for {net track} $tracks {set count [expr {max($count, [lindex $track 0] + 1)}]}
    set low [expr {min($low, -$rows(track_top) - ($count - 1) * $rows(track_pitch) - 0.45)}]
    if {[dict get $plan kind] eq "n"} {set low [expr {$low - 1.0}]}
    return $low
}

proc row_track_y {top index} {
    global rows
    expr {$top - $rows(track_top) - $index * $rows(track_pitch)}
}

# Vias of the row wiring are narrow in x, so that a gate stub fits between
# the pads of a short device, and the track gives metal3 its area.
proc track_via {kind x y} {
    switch $kind {
        via1 {
            paint_centred metal1 $x $y 0.32 0.38
            paint_centred metal2 $x $y 0.32 0.38
            paint_centred via1 $x $y 0.26 0.26
        }
        via2 {
            paint_centred metal2 $x $y 0.34 0.40
            paint_centred metal3 $x $y 0.36 0.36
            paint_centred via2 $x $y 0.28 0.28
        }
        via3 {
            paint_centred metal3 $x $y 0.40 0.40
            paint_centred metal4 $x $y 0.44 0.40
            paint_centred via3 $x $y 0.32 0.32
        }
    }
}

# ROW DRAWING
proc draw_row {plan tracks links top} {
    global core rows
    set row_kind [dict get $plan kind]

    foreach device [dict get $plan devices] {
        lassign $device name type params ox oy
        device $name $type $ox [expr {$top + $oy}] $params
    }

    # joins, rail drops and ring contacts
    foreach join [dict get $plan joins] {
        lassign $join x1 x2 y
        hwire metal1 [expr {$top + $y}] $x1 $x2 0.23
    }
    set y_rail [expr {$top + $rows(rail)}]
    foreach drop [dict get $plan drops] {
        if {[lindex $drop 1] eq "ring"} {
            lassign $drop x - y
            set y [expr {$top + $y - 0.085}]
            via mcon $x $y
            vwire metal1 $x $y $y_rail 0.23
        } else {
            lassign $drop x y
            vwire metal1 $x [expr {$top + $y - 0.2}] $y_rail 0.23
        }
    }

    # pins
    foreach pin [dict get $plan pins] {
        lassign $pin net x kind
        if {$kind eq "tie"} {
            lassign $pin net x kind gx1 gy1 gx2 gy2 px1 py1 px2 py2
            paint_rect metal1 $gx1 [expr {$top + $gy1 - 0.03}] $gx2 [expr {$top + $gy2 + 0.03}]
            paint_rect metal1 $px1 [expr {$top + $gy1 - 0.03}] $gx1 [expr {$top + $gy2 + 0.03}]
            paint_rect metal1 $px1 [expr {$top + $gy1 - 0.03}] $px2 [expr {$top + $py1 + 0.1}]
            continue
        }
        if {![dict exists $tracks $net]} continue
        set ty [row_track_y $top [lindex [dict get $tracks $net] 0]]
        if {$kind eq "gate"} {
            lassign $pin net x kind gx1 gy1 gx2 gy2
            paint_rect metal1 $gx1 [expr {$top + $gy1 - 0.03}] $gx2 [expr {$top + $gy2 + 0.03}]
            set vy [expr {$top + $gy1 - 0.3}]
            vwire metal1 $x $vy [expr {$top + $gy1}] 0.32
            track_via via1 $x $vy
        } else {
            lassign $pin net x kind y1 y2
            set vy [expr {max($top + $y1 + 0.25, min($top + $y2 - 0.25, $ty))}]
            track_via via1 $x $vy
        }
        # a short stub is drawn as wide as its vias, so that it leaves no notch
        if {abs($vy - $ty) > 0.8} {
            vwire metal2 $x $vy $ty 0.14
        } elseif {abs($vy - $ty) > 0.01} {
            vwire metal2 $x $vy $ty 0.32
        }
        track_via via2 $x $ty
    }

    # tracks and their link vias
    dict for {net track} $tracks {
        lassign $track index x1 x2
        set ty [row_track_y $top $index]
        hwire metal3 $ty $x1 $x2 0.4
        if {[dict exists $links $net]} {track_via via3 [dict get $links $net] $ty}
    }

    # vgate shields, grounded through the metal4 shields beside the axis
    if {$row_kind eq "t"} {
        lassign [dict get $tracks vgate] index x1 x2
        foreach index {0 2} {
            set ty [row_track_y $top $index]
            hwire metal3 $ty $x1 $x2 0.4
            foreach side {-1 1} {track_via via3 [expr {$core(axis) + $side * 1.1}] $ty}
        }
    }

    # rail and taps
    set width $core(width)
    hwire metal1 $y_rail 0 $width 0.5
    if {$row_kind eq "n"} {
        tap_strip psubdiff psubdiffcont 5.0 $y_rail [expr {$width - 5.0}]

        # a second tap strip under the row keeps tall devices within 15 um of a tap
        set y_low [expr {$top + [row_depth $plan $tracks] + 0.5}]
        hwire metal1 $y_low 0 $width 0.5
        tap_strip psubdiff psubdiffcont 5.0 $y_low [expr {$width - 5.0}]
        foreach x [list $rows(bus_vss) [expr {$width - $rows(bus_vss)}]] {stack $x $y_low metal1 metal4}
    } elseif {$row_kind eq "p"} {
        tap_strip nsubdiff nsubdiffcont 5.0 $y_rail [expr {$width - 5.0}]
    }
    set bus [expr {$row_kind eq "p" ? $rows(bus_vdd) : $rows(bus_vss)}]
    foreach x [list $bus [expr {$width - $bus}]] {stack $x $y_rail metal1 metal4}
}

proc core_rows {} {
    global gm_cells
    set all [triode_array]
    lappend all {*}[gbias_rows]
    foreach {cell sink ports} $gm_cells {lappend all {*}[gm_rows $cell $sink $ports]}
    return $all
}

# Widen the core about its axis where the widest row needs it, keeping the
# buses and tap strips clear at both edges.
proc fit_width {all} {
    global core rows
    set half [expr {$core(width) / 2.0}]
    set core(axis) $half
    foreach row $all {
        foreach entry [row_xs $row] {
            lassign $entry item left_x
            set right_x [expr {$left_x + [item_width $item]}]
            set half [expr {max($half, $core(axis) - $left_x + 9.0, $right_x - $core(axis) + 9.0)}]
        }
    }
    set core(axis) [expr {ceil($half)}]
    set core(width) [expr {2.0 * $core(axis)}]
}

proc draw_rows {all} {
    global core rows edit_cell core_ports
    set plans {}
    foreach row $all {lappend plans [row_plan $row]}
    set pump_left [lindex [pump_pin en] 0]
    set links [plan_links $plans [dict create \
        en [list 8.0 [expr {$pump_left - 6.0}] -1] \
        vgate [list $core(axis) $core(axis) 0]]]
    dict set links vgate $core(axis)

    # row heights, bottom up
    set tops {}
    set y $core(row_start)
    set track_sets {}
    foreach plan $plans {
        set tracks [plan_tracks $plan $links]
        lappend track_sets $tracks
        set top [expr {$y - [row_depth $plan $tracks]}]
        lappend tops $top
        set y [expr {$top + $rows(rail) + 0.25 + $rows(spacing)}]
    }
    set core(top) [expr {$y - $rows(spacing)}]

    load $edit_cell
    set well_top -1
    foreach plan $plans tracks $track_sets top $tops {
        draw_row $plan $tracks $links $top
        if {[dict get $plan kind] eq "p"} {
            set low [expr {$top + [row_depth $plan {}] + 0.1}]
            if {$well_top > $low - 2.0} {set low $well_top}
            set well_top [expr {$top + $rows(rail) + 0.6}]
            paint_rect nwell 0 $low $core(width) $well_top
        } else {
            set well_top -1
        }
    }

    # links from their lowest track to their highest
    set reach [dict create]
    foreach plan $plans tracks $track_sets top $tops {
        dict for {net track} $tracks {
            if {![dict exists $links $net]} continue
            set ty [row_track_y $top [lindex $track 0]]
            if {![dict exists $reach $net]} {
                dict set reach $net [list $ty $ty]
            } else {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
            }
        }
    }
    dict for {net span} $reach {
        lassign $span low high
        if {$high > $low} {vwire metal4 [dict get $links $net] $low $high 0.44}
    }

    # port labels at the left end of each port's first track
    foreach plan $plans tracks $track_sets top $tops {
        dict for {net track} $tracks {
            if {$net ni $core_ports || [info exists labelled($net)]} continue
            lassign $track index x1 x2
            set labelled($net) 1
            set ty [row_track_y $top $index]
            box values [grid [expr {$x1 + 0.15}]] [grid $ty] [grid [expr {$x1 + 0.15}]] [grid $ty]
            label $net c metal3
        }
    }
    list $links $reach $tops
}

# PUMP NETS
# core coordinates of a pin of the pump
proc pump_pin {name} {
    global core pump_pins
    lassign $pump_pins($name) x1 y1 x2 y2
    list [expr {$x1 + $core(pump_x)}] [expr {$y1 + $core(pump_y)}] \
        [expr {$x2 + $core(pump_x)}] [expr {$y2 + $core(pump_y)}]
}

proc port_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

proc draw_pump_nets {links reach tops} {
    global core rows
    set width $core(width)

    # supplies: metal4 buses at both edges, fed from the pump's pins on the left
    foreach net {vss vdd} {
        set x $rows(bus_$net)
        lassign [pump_pin $net] px1 py1 px2 py2
        set y [expr {($py1 + $py2) / 2.0}]
        hwire metal2 $y $x $px2 0.32
        stack $x $y metal2 metal4
        vwire metal4 $x [expr {$y - 0.35}] $core(top) 1.0
        vwire metal4 [expr {$width - $x}] $core(row_start) $core(top) 1.0
        port_label $net metal4 $x [expr {$core(top) - 1.0}]
    }

    # enable up to the tracking bias
    lassign [pump_pin en] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    set x [dict get $links en]
    hwire metal2 $y [expr {$x - 0.2}] $px2 0.32
    stack $x $y metal2 metal4
    vwire metal4 $x $y [lindex [dict get $reach en] 1] 0.44
    port_label en metal2 [expr {$px1 - 1.0}] $y

    # clock and vtune out to the core's edges
    lassign [pump_pin clk] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    hwire metal2 $y 0 $px2 0.32
    port_label clk metal2 0.3 $y
    lassign [pump_pin vtune] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    hwire metal2 $y $px1 $width 0.32
    port_label vtune metal2 [expr {$width - 0.3}] $y

    # vgate rises on the axis between grounded shields
    lassign [pump_pin vgate] px1 py1 px2 py2
    set high [lindex [dict get $reach vgate] 1]
    vwire metal4 $core(axis) [expr {$py2 - 0.5}] $high 0.44
    port_label vgate metal4 $core(axis) [expr {$py2 + 0.5}]
    set shield_top [expr {[lindex $tops 1] + $rows(rail) + 0.3}]
    foreach side {-1 1} {
        set x [expr {$core(axis) + $side * 1.1}]
        vwire metal4 $x [expr {$py2 - 0.5}] $shield_top 0.6
        foreach top [lrange $tops 0 1] {stack $x [expr {$top + $rows(rail)}] metal1 metal4}
    }
}

proc draw_core {} {
    global core edit_cell
    draw_pump
    load heilo_pump
    port makeall
    set edit_cell heilo_core
    load heilo_core
    set all [core_rows]
    fit_width $all
    set core(pump_x) [expr {$core(axis) - [pump_axis]}]
    box values [grid $core(pump_x)] [grid $core(pump_y)] [grid $core(pump_x)] [grid $core(pump_y)]
    getcell heilo_pump child 0 0
    identify xpump
    lassign [draw_rows $all] links reach tops
    draw_pump_nets $links $reach $tops
    load heilo_core
    port makeall
}

# x of the vgate exit inside the pump
proc pump_axis {} {
    global pump_pins
    lassign $pump_pins(vgate) x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

# BUILD
# Magic exits 0 after a script error, so every failure exits 1 here.
if {[catch {
    drc style drc(full)
    drc off
    draw_core
    writeall force
    load heilo_core
    gds write heilo_core.gds
} message]} {
    puts stderr "heilo_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
