#!/usr/bin/env tclsh
# Runs the budget bench and the offset bench's samples at tt, both on the schematic core,
# writes doc/budget.md and prints every device's share.

package require math::statistics

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl budget.tcl]
cd $root

set samples 10
set folder build/budget
# two commands, since --samples would sample every bench named with it
set commands [list \
    [list signoff sim signoff/heilo.toml budget --corner tt --out $folder/budget] \
    [list signoff sim signoff/heilo.toml offset_schematic draws --corner tt --samples $samples -j 2 --out $folder/samples]]
set covered 0.999         ;# share of the variance that the document's device tables list
set document doc/budget.md

# FORMATTING

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    return [join $lines \n]
}

proc short {path} {
    return [regsub {^xdut\.} $path {}]
}

proc model {name} {
    return [regsub {^sky130_fd_pr__} $name {}]
}

proc figure {value {digits 3}} {
    return [format %.${digits}g $value]
}

# Rows of a share table, largest first, as long as they hold less than covered of the variance.
# Returns the rows kept and the rss of the rest with its count.
proc leading {rows column covered} {
    set sorted [lsort -real -decreasing -index 1 [lmap row $rows { list $row [dict get $row $column] }]]
    set total [budget::rss [lmap pair $sorted { lindex $pair 1 }]]
    set kept {}
    set sum 0.0
    set rest {}
    foreach pair $sorted {
        if {$sum < $covered * $total * $total} {
            lappend kept [lindex $pair 0]
        } else {
            lappend rest [lindex $pair 1]
        }
        set sum [expr {$sum + [lindex $pair 1] ** 2}]
    }
    return [list $kept [llength $rest] [budget::rss $rest]]
}

# Quantile of the chi-square distribution, by bisection.
proc chi_square {degrees probability} {
    set low 0.0
    set high [expr {10.0 * $degrees + 100.0}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[math::statistics::cdf-chisquare $degrees $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# RUNS
set revision [string trim [exec git rev-parse --short=7 HEAD]]
set changed [string trim [exec git status --porcelain --untracked-files=no -- . ":!$document"]]
set source [expr {$changed eq "" ? "commit $revision" : "commit $revision with uncommitted changes"}]
# signoff sim exits non-zero on a missed row, so the runs are judged by what they wrote
foreach command $commands {
    puts [join $command]
    catch {exec {*}$command >@ stdout 2>@ stderr}
}

set run [file join $folder budget spec budget tt]
set figures [budget::read_figures [file join $run command.log] \
    {ios_sigma_ua ios_nominal_ua vos_nominal_mv rt_held_kohm vgate_slow_v fc_slow_khz vn_uv vgate_fast_v fc_fast_khz mosfets}]
set offset [budget::read_table [file join $run offset.tsv] \
    {device block model w_um l_um nf mult sigma_mv sens_v_per_v share_na delvto_mv}]
set noise [budget::read_table [file join $run noise.tsv] {device block model noise_uv}]
set checks {}
foreach line [split [budget::slurp [file join $run command.log]] \n] {
    if {[regexp {^note: check of (\S+): sens (\S+) V/V, finite difference (\S+) V/V$} $line -> device sens step]} {
        lappend checks [list [short $device] $sens $step]
    }
}
if {![llength $checks]} { error "the budget run printed no finite-difference check" }
set draws {}
set shifts {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    lappend draws [budget::read_figures [file join $folder samples spec offset_schematic tt_sample_$sample command.log] \
        {ios_ua vos_mv rt_3k_kohm vgate_3k_v}]
    set shift {}
    foreach row [budget::read_table [file join $folder samples spec draws tt_sample_$sample draws.tsv] {device delvto_mv}] {
        dict set shift [dict get $row device] [dict get $row delvto_mv]
    }
    lappend shifts $shift
}

# OFFSET
set shares {}
set blocks {}
foreach row $offset {
    dict set shares [dict get $row device] [dict get $row share_na]
    dict set blocks [dict get $row device] [short [dict get $row block]]
}
if {[dict size $shares] != [dict get $figures mosfets]} {
    error "offset.tsv lists [dict size $shares] MOSFETs, the bench counted [dict get $figures mosfets]"
}
set sigma [expr {1e-3 * [budget::rss [dict values $shares]]}]
if {abs($sigma - [dict get $figures ios_sigma_ua]) > 1e-3 * $sigma} {
    error "the table adds up to $sigma uA, the bench printed [dict get $figures ios_sigma_ua] uA"
}
set counts {}
dict for {device block} $blocks { dict incr counts $block }
set offsetBlocks [lmap pair [budget::rss_by_block $shares $blocks] {
    lassign $pair block value
    list $block [dict get $counts $block] [figure [expr {1e-3 * $value}]] \
        [format %.1f [expr {100.0 * (1e-3 * $value) ** 2 / $sigma ** 2}]]
}]
set offsetRows [lmap row $offset {
    dict create path [dict get $row device] device [short [dict get $row device]] model [model [dict get $row model]] \
        size "[dict get $row w_um] / [dict get $row l_um]" nf [dict get $row nf] \
        sigma [figure [dict get $row sigma_mv]] sens [figure [dict get $row sens_v_per_v]] \
        share [dict get $row share_na]
}]

# NOISE
set squares {}
set noiseBlocks {}
foreach row $noise {
    dict set squares [dict get $row device] [dict get $row noise_uv]
    dict set noiseBlocks [dict get $row device] [short [dict get $row block]]
}
set noiseTotal [budget::rss [dict values $squares]]
if {abs($noiseTotal - [dict get $figures vn_uv]) > 0.01 * $noiseTotal} {
    error "the noise table adds up to $noiseTotal uV, the bench printed [dict get $figures vn_uv] uV"
}
set counts {}
dict for {device block} $noiseBlocks { dict incr counts $block }
set noiseByBlock [lmap pair [budget::rss_by_block $squares $noiseBlocks] {
    lassign $pair block value
    list $block [dict get $counts $block] [figure $value] [format %.1f [expr {100.0 * $value ** 2 / $noiseTotal ** 2}]]
}]
set noiseRows [lmap row $noise {
    dict create path [dict get $row device] device [short [dict get $row device]] model [model [dict get $row model]] share [dict get $row noise_uv]
}]

# SAMPLES
set values [lmap draw $draws { dict get $draw ios_ua }]
set mean [math::statistics::mean $values]
set spread [math::statistics::stdev $values]
set degrees [expr {$samples - 1}]
set lowest [expr {$spread * sqrt($degrees / [chi_square $degrees 0.975])}]
set highest [expr {$spread * sqrt($degrees / [chi_square $degrees 0.025])}]
set error [expr {$spread / sqrt($samples)}]
set nominal [dict get $figures ios_nominal_ua]
set resistances [lmap draw $draws { dict get $draw rt_3k_kohm }]
set inside [expr {$sigma >= $lowest && $sigma <= $highest}]

# each sample's offset from the budget's sensitivities and that sample's threshold shifts
set predictions {}
foreach shift $shifts {
    if {[dict size $shift] != [llength $offset]} {
        error "a sample lists [dict size $shift] threshold shifts for [llength $offset] MOSFETs"
    }
    set vos [dict get $figures vos_nominal_mv]
    foreach row $offset {
        set device [dict get $row device]
        if {![dict exists $shift $device]} { error "a sample has no threshold shift for $device" }
        set vos [expr {$vos + [dict get $row sens_v_per_v] * ([dict get $shift $device] - [dict get $row delvto_mv])}]
    }
    lappend predictions $vos
}
set misses [lmap draw $draws prediction $predictions { expr {$prediction - [dict get $draw vos_mv]} }]
set missRms [budget::rss $misses]
set missRms [expr {$missRms / sqrt($samples)}]
set missLargest [tcl::mathfunc::max {*}[lmap miss $misses { expr {abs($miss)} }]]
set vosSpread [math::statistics::stdev [lmap draw $draws { dict get $draw vos_mv }]]

# DOCUMENT
lassign [leading $offsetRows share $covered] kept restCount restShare
set offsetTable [lmap row $kept {
    list [dict get $row device] [dict get $row model] [dict get $row size] [dict get $row nf] \
        [dict get $row sigma] [dict get $row sens] [figure [dict get $row share]]
}]
lassign [leading $noiseRows share $covered] noiseKept noiseRestCount noiseRestShare
set noiseTable [lmap row $noiseKept {
    list [dict get $row device] [dict get $row model] [figure [dict get $row share]]
}]
set sampleTable {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set draw [lindex $draws [expr {$sample - 1}]]
    lappend sampleTable [list $sample [figure [dict get $draw ios_ua]] [format %.1f [dict get $draw vos_mv]] \
        [format %.1f [lindex $predictions [expr {$sample - 1}]]] [format %.1f [dict get $draw rt_3k_kohm]] \
        [format %.4f [dict get $draw vgate_3k_v]]]
}

set text "# Offset and noise budget

This file is generated by `make budget` from $source, with `[join [lindex $commands 0]]` and `[join [lindex $commands 1]]`. Its figures are at tt, on the schematics with estimated wire loads.

We budget the offset and noise rows by device, the two that the first cut missed and that the redesign was built from. The offset row is taken at the 3 kHz setting, where G is least, and the noise row at the 6 kHz setting. Both come from the held circuit, with the clock stopped and vgate set through its probe pin, so the doubler's own noise and ripple are left out.

| Figure | Value | Limit |
|---|---|---|
| input-referred offset, 1 sigma | [figure $sigma] uA | |
| input-referred offset, 3 sigma | [figure [expr {3 * $sigma}]] uA | 0.4 uA |
| offset without mismatch | [figure $nominal] uA | |
| output noise, 10 Hz to 10 kHz | [figure [dict get $figures vn_uv]] uV | 200 uV |
| held transresistance at the 3 kHz setting | [format %.1f [dict get $figures rt_held_kohm]] kOhm | |
| 3 kHz setting | vgate [format %.4f [dict get $figures vgate_slow_v]] V, [figure [dict get $figures fc_slow_khz]] kHz | |
| 6 kHz setting | vgate [format %.4f [dict get $figures vgate_fast_v]] V, [figure [dict get $figures fc_fast_khz]] kHz | |

## Method

- Each MOSFET of a copy of the cells gets a 0 V source in series with its gate, and ngspice's sens of v(outp,outn) gives the output's sensitivity to every gate in one analysis. A rise of the threshold moves the output as a fall of the gate by the same step does, and dVout/dVt is signed that way.
- A device's threshold sigma is the step of the kit's delvto expression for one unit of its AGAUSS draw, read from models_fet.spice and models_global.spice and evaluated for the device's W, L, nf and mult.
- A device's share is its sensitivity times its sigma, divided by the held transresistance at the same setting. Shares add in rss, as independent draws do.
- The output noise of each device is its .noise contribution integrated from 10 Hz to 10 kHz.
- A block is an instance under xdut, xdut.xcore or xdut.xfront.
- Resistor and capacitor mismatch are left out.

sens runs in an ngspice process of its own, because it leaves the kit's devices unusable. The largest shares are checked against a small step of their gate source in the budget's own session:

[table {Device {sens (V/V)} {Gate step (V/V)}} $checks]

## Offset by block

[table {Block MOSFETs {1 sigma (uA)} {Share of variance (%)}} $offsetBlocks]

## Largest offset shares

[table {Device Model {W / L (um)} nf {Vt sigma (mV)} {dVout/dVt (V/V)} {1 sigma (nA)}} $offsetTable]

These devices carry [figure [expr {100.0 * $covered}]]% of the variance. The other $restCount MOSFETs add [figure $restShare] nA in rss.

## Noise by block

[table {Block Devices {Noise (uV)} {Share of power (%)}} $noiseByBlock]

## Largest noise shares

[table {Device Model {Noise (uV)}} $noiseTable]

These devices carry [figure [expr {100.0 * $covered}]]% of the noise power. The other $noiseRestCount devices add [figure $noiseRestShare] uV in rss.

## Check against the offset bench

The second command ran the offset bench on $samples fixed-seed samples at tt, each with the kit's mismatch switched on. The draws bench read the threshold shift of every MOSFET in the same samples, and the budget's sensitivities turn those shifts into a predicted output offset (vos) for each sample.

[table {Sample {Offset (uA)} {vos (mV)} {Predicted vos (mV)} {Transresistance (kOhm)} {vgate (V)}} $sampleTable]

The predictions miss the bench by [format %.1f $missRms] mV rms and [format %.1f $missLargest] mV at most, on a spread of [format %.1f $vosSpread] mV in vos.

The samples have a mean of [figure $mean] uA and a standard deviation of [figure $spread] uA. With $samples samples the population's sigma lies between [figure $lowest] and [figure $highest] uA at 95% confidence, and the budget's 1 sigma of [figure $sigma] uA lies [expr {$inside ? {inside} : {outside}}] that range. The mean differs from the offset without mismatch ([figure $nominal] uA) by [figure [expr {abs($mean - $nominal) / $error}] 2] standard errors of the mean.

The samples carry what the budget leaves out. Resistor and capacitor mismatch are drawn, each sample searches its own 3 kHz setting, and each divides by its own transresistance, which spreads from [format %.1f [tcl::mathfunc::min {*}$resistances]] to [format %.1f [tcl::mathfunc::max {*}$resistances]] kOhm here against [format %.1f [dict get $figures rt_held_kohm]] kOhm in the budget. The budget is also linear about the operating point without mismatch.
"

set channel [open $document w]
puts -nonewline $channel $text
close $channel

# EVERY DEVICE
puts "\nOffset at the 3 kHz setting, 1 sigma, input-referred: [figure $sigma] uA (3 sigma [figure [expr {3 * $sigma}]] uA)\n"
puts [table {Block MOSFETs {1 sigma (uA)} {Share of variance (%)}} $offsetBlocks]
puts ""
puts [table {Device Block Model {W / L (um)} nf {Vt sigma (mV)} {dVout/dVt (V/V)} {1 sigma (nA)}} [lmap row [lsort -real -decreasing -index end [lmap row $offsetRows {
    list [dict get $row device] [dict get $blocks [dict get $row path]] [dict get $row model] [dict get $row size] \
        [dict get $row nf] [dict get $row sigma] [dict get $row sens] [dict get $row share]
}]] { lreplace $row end end [figure [lindex $row end]] }]]
puts "\nOutput noise at the 6 kHz setting, 10 Hz to 10 kHz: [figure [dict get $figures vn_uv]] uV\n"
puts [table {Block Devices {Noise (uV)} {Share of power (%)}} $noiseByBlock]
puts ""
puts [table {Device Block Model {Noise (uV)}} [lmap row [lsort -real -decreasing -index end [lmap row $noiseRows {
    list [dict get $row device] [dict get $noiseBlocks [dict get $row path]] [dict get $row model] [dict get $row share]
}]] { lreplace $row end end [figure [lindex $row end]] }]]
puts "\nSamples: mean [figure $mean] uA, standard deviation [figure $spread] uA, budget 1 sigma [figure $sigma] uA"
puts "wrote $document"
