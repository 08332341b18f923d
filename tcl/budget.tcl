package provide budget 1.0

source [file join [file dirname [info script]] meas.tcl]
source [file join [file dirname [info script]] session.tcl]

namespace eval budget {
    # sample switches of the kit's mismatch expressions
    variable switches {mismatch_factor 1.0 mc_mm_switch 1.0}
    variable functions {sqrt abs exp log min max pow}
}

# NETLIST TEXT

# Logical lines of a SPICE text: comments dropped and continuations joined.
proc budget::lines {text} {
    set lines {}
    foreach raw [split [string map [list \r ""] $text] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "continuation line with nothing before it: $raw" }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# Words of a logical line. Quoted and braced values stay whole, and name = value becomes name=value.
proc budget::tokens {line} {
    set words {}
    set word ""
    set quote 0
    set depth 0
    foreach char [split $line ""] {
        if {$quote} {
            append word $char
            if {$char eq "'"} { set quote 0 }
        } elseif {$depth > 0} {
            append word $char
            if {$char eq "\{"} { incr depth }
            if {$char eq "\}"} { incr depth -1 }
        } elseif {$char eq "'"} {
            set quote 1
            append word $char
        } elseif {$char eq "\{"} {
            incr depth
            append word $char
        } elseif {[string is space $char]} {
            if {$word ne ""} { lappend words $word }
            set word ""
        } else {
            append word $char
        }
    }
    if {$quote || $depth} { error "unbalanced quote or brace in: $line" }
    if {$word ne ""} { lappend words $word }

    set joined {}
    foreach word $words {
        set last [lindex $joined end]
        if {[llength $joined] && ($word eq "=" || [string index $word 0] eq "=" || [string index $last end] eq "=")} {
            lset joined end $last$word
        } else {
            lappend joined $word
        }
    }
    return $joined
}

# Subcircuit of an X line: its last word that is no parameter.
proc budget::instance_of {words} {
    set model {}
    set index 0
    foreach word [lrange $words 1 end] {
        incr index
        if {[string first = $word] >= 0} break
        if {[string tolower $word] eq "params:"} break
        set model $word
        set position $index
    }
    if {$model eq ""} { error "no subcircuit in: [join $words]" }
    return [list $model $position]
}

proc budget::is_mosfet {model} {
    return [regexp -nocase {^sky130_fd_pr__[np]fet_\w+$} $model]
}

proc budget::parameter {words name default} {
    foreach word $words {
        if {[regexp -nocase "^${name}=(.*)\$" $word -> value]} { return $value }
    }
    return $default
}

# GATE SOURCES

# Puts a 0 V source (vsens_NAME) in series with the gate of every kit MOSFET. Returns a dict:
# text (the rewritten netlist), cells (its subcircuits, name -> 1) and devices, a list of dicts
# with cell, name (as written), instance (as simulated), model, mult and source.
proc budget::gate_sources {text} {
    set lines [lines $text]

    # words already used in each subcircuit, so new names can't collide
    set used {}
    set cell ""
    foreach line $lines {
        set words [tokens $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} { set cell [string tolower [lindex $words 1]] }
        foreach word $words { dict set used $cell [string tolower $word] 1 }
        if {$key eq ".ends"} { set cell "" }
    }

    set out {}
    set devices {}
    set cells {}
    set cell ""
    foreach line $lines {
        set words [tokens $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set cell [string tolower [lindex $words 1]]
            dict set cells $cell 1
        } elseif {$key eq ".ends"} {
            set cell ""
        } elseif {[string match m* $key]} {
            error "$key is a plain MOSFET line; only instances of the kit's subcircuits get a gate source"
        } elseif {[string match x* $key]} {
            lassign [instance_of $words] model position
            if {[is_mosfet $model]} {
                if {$position != 5} { error "$key has [expr {$position - 1}] nodes, not 4" }
                set mult [parameter $words mult 1]
                if {![string is double -strict $mult] || $mult <= 0} {
                    error "$key has mult=$mult, which is no plain number"
                }
                # ngspice reads brackets in a vector name as an index, so such instances are renamed
                set safe [regsub -all {[^a-z0-9_]} $key _]
                set node ${safe}_gate
                set source vsens_$safe
                set names [list $node $source]
                if {$safe ne $key} { lappend names $safe }
                foreach name $names {
                    if {[dict exists $used $cell $name]} { error "$name is already used in [expr {$cell eq {} ? {the top level} : $cell}]" }
                    dict set used $cell $name 1
                }
                set gate [lindex $words 2]
                lset words 0 $safe
                lset words 2 $node
                lappend out [join $words]
                lappend out "$source $gate $node 0"
                lappend devices [dict create cell $cell name $key instance $safe model [string tolower $model] mult $mult source $source]
                continue
            }
        }
        lappend out $line
    }
    if {![llength $devices]} { error "the netlist holds no kit MOSFET" }
    return [dict create text [join $out \n]\n devices $devices cells $cells]
}

# HIERARCHY

# Instance paths of every subcircuit instance reached from the top level of the texts, kit
# devices included. Returns a dict path -> subcircuit (lower case).
proc budget::hierarchy {texts} {
    set children {}
    set defined {}
    set cell ""
    foreach text $texts {
        foreach line [lines $text] {
            set words [tokens $line]
            set key [string tolower [lindex $words 0]]
            if {$key eq ".subckt"} {
                set cell [string tolower [lindex $words 1]]
                dict set defined $cell 1
                dict lappend children $cell
            } elseif {$key eq ".ends"} {
                set cell ""
            } elseif {[string match x* $key]} {
                lassign [instance_of $words] model
                dict lappend children $cell [list $key [string tolower $model]]
            }
        }
    }
    set paths {}
    set pending [lmap child [expr {[dict exists $children ""] ? [dict get $children ""] : {}}] {
        list [lindex $child 0] [lindex $child 1] 0
    }]
    while {[llength $pending]} {
        set pending [lassign $pending entry]
        lassign $entry path model depth
        dict set paths $path $model
        if {![dict exists $defined $model]} continue
        if {$depth > 50} { error "hierarchy deeper than 50 levels at $path" }
        foreach child [dict get $children $model] {
            lappend pending [list $path.[lindex $child 0] [lindex $child 1] [expr {$depth + 1}]]
        }
    }
    return $paths
}

# Every MOSFET of the circuit: a dict path -> device dict (as gate_sources gives) with block,
# path, simulated (the path with the instance as simulated) and vector (the source's flat name) added.
# A device's block is the first instance on its path whose subcircuit is one of cells (a dict
# name -> 1, as gate_sources gives).
proc budget::devices {paths cells devices} {
    set found {}
    dict for {path model} $paths {
        if {![dict exists $cells $model]} continue
        set block [block $path $paths $cells]
        foreach device $devices {
            if {[dict get $device cell] ne $model} continue
            dict set device block $block
            dict set device path $path.[dict get $device name]
            dict set device simulated $path.[dict get $device instance]
            dict set device vector v.$path.[dict get $device source]
            dict set found $path.[dict get $device name] $device
        }
    }
    if {![dict size $found]} { error "no cell with MOSFETs is instantiated" }
    return $found
}

proc budget::block {path paths cells} {
    set parts [split $path .]
    for {set count 1} {$count <= [llength $parts]} {incr count} {
        set prefix [join [lrange $parts 0 [expr {$count - 1}]] .]
        if {[dict exists $paths $prefix] && [dict exists $cells [dict get $paths $prefix]]} {
            return $prefix
        }
    }
    error "$path lies in no cell"
}

# PELGROM SIGMA

# Reads the kit's FET subcircuits and global parameters. Returns a dict: globals (name -> expression)
# and devices (model -> dict of defaults, params and instance, each name -> expression).
proc budget::read_models {fetText globalText} {
    set globals {}
    set inside 0
    foreach line [lines $globalText] {
        set words [tokens $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} { set inside 1 }
        if {$key eq ".ends"} { set inside 0 }
        if {$inside || $key ne ".param"} continue
        foreach word [lrange $words 1 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> name value]} { error "garbled .param word '$word'" }
            dict set globals [string tolower $name] [string tolower $value]
        }
    }
    set devices {}
    set model ""
    foreach line [lines $fetText] {
        set words [tokens [string tolower $line]]
        set key [lindex $words 0]
        if {$key eq ".subckt"} {
            set model [lindex $words 1]
            set device [dict create defaults {} params {} instance {}]
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> name value]} { dict set device defaults $name $value }
            }
        } elseif {$model eq ""} {
            continue
        } elseif {$key eq ".ends"} {
            dict set devices $model $device
            set model ""
        } elseif {$key eq ".param"} {
            # a subcircuit that the circuit may never use can't fail the read, so keep its fault
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> name value]} {
                    dict set device params $name $value
                } else {
                    dict set device fault "garbled .param word '$word'"
                }
            }
        } elseif {[string match m* $key]} {
            dict set device element $key
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> name value]} { dict set device instance $name $value }
            }
        }
    }
    if {$model ne ""} { error "subcircuit $model has no .ends" }
    return [dict create globals $globals devices $devices]
}

# Threshold sigma in volts of one device, W and L in um: the change of the model's delvto
# for a unit step of its AGAUSS draw, with the mismatch switches on.
proc budget::sigma {models model w l nf mult} {
    set model [string tolower $model]
    if {![dict exists $models devices $model]} { error "the kit has no subcircuit $model" }
    set device [dict get $models devices $model]
    if {[dict exists $device fault]} { error "$model: [dict get $device fault]" }
    if {![dict exists $device instance delvto]} { error "$model sets no delvto" }
    foreach {name value} [list w $w l $l nf $nf mult $mult] {
        if {![string is double -strict $value] || $value <= 0} { error "$model: $name = $value is not a size" }
    }
    set values {}
    foreach draw {0.0 1.0 2.0} {
        set scope [dict create w $w l $l nf $nf mult $mult]
        lappend values [evaluate [dict get $device instance delvto] $scope $device [dict get $models globals] $draw 0]
    }
    lassign $values zero one two
    set sigma [expr {$one - $zero}]
    if {$sigma <= 0} { error "$model: delvto holds no threshold mismatch term" }
    if {abs(($two - $one) - $sigma) > 1e-9 * $sigma} { error "$model: delvto is not linear in its draw" }
    return $sigma
}

# Value of a kit expression. Names resolve in the instance's own scope, then the subcircuit's
# parameters and defaults, the sample switches and the globals. Names found nowhere are corner
# shifts, which sigma's difference cancels, so they read as zero.
proc budget::evaluate {expression scope device globals draw depth} {
    variable functions
    if {$depth > 20} { error "expression nests too deep: $expression" }
    set text [string trim [string tolower $expression] " '\{\}"]
    set out ""
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set rest [string range $text $index end]
        if {[regexp {^\s+} $rest match]} {
        } elseif {[regexp {^(\d+\.?\d*|\.\d+)(e[-+]?\d+)?} $rest match]} {
            if {[regexp {^[a-z_]} [string range $rest [string length $match] end]]} {
                error "number with a unit suffix in: $expression"
            }
            append out [expr {double($match)}]
        } elseif {[regexp {^[a-z_][a-z0-9_]*} $rest match]} {
            set after [string range $rest [string length $match] end]
            if {[regexp {^\s*\(} $after]} {
                if {$match eq "agauss"} {
                    set close [closing $text [expr {$index + [string first ( $rest]}]]
                    append out "($draw)"
                    set index [expr {$close + 1}]
                    continue
                }
                if {$match ni $functions} { error "function $match is not supported in: $expression" }
                append out $match
            } else {
                append out "([resolve $match $scope $device $globals $draw $depth])"
            }
        } elseif {[regexp {^[-+*/(),]} $rest match]} {
            append out $match
        } else {
            error "cannot read '[string range $rest 0 10]' in: $expression"
        }
        incr index [string length $match]
    }
    if {[catch {expr $out} value]} { error "cannot evaluate $expression: $value" }
    return $value
}

proc budget::resolve {name scope device globals draw depth} {
    variable switches
    if {[dict exists $scope $name]} { return [dict get $scope $name] }
    foreach table {params defaults} {
        if {[dict exists $device $table $name]} {
            return [evaluate [dict get $device $table $name] $scope $device $globals $draw [expr {$depth + 1}]]
        }
    }
    if {[dict exists $switches $name]} { return [dict get $switches $name] }
    if {[dict exists $globals $name]} {
        return [evaluate [dict get $globals $name] $scope {} $globals $draw [expr {$depth + 1}]]
    }
    return 0.0
}

proc budget::closing {text open} {
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        set char [string index $text $index]
        if {$char eq "("} { incr depth }
        if {$char eq ")"} {
            incr depth -1
            if {$depth == 0} { return $index }
        }
    }
    error "unbalanced parenthesis in: $text"
}

# NOISE CONTRIBUTIONS

# Integrated noise of each device from the plot that .noise leaves with its integrated results.
# MOS entries read onoise_total.m.PATH.MODEL, kit resistors onoise_total_r.PATH.rbody and .rhead,
# and the bench's own resistors onoise_total_rNAME (as bench.rNAME). Returns a dict:
# total (V2), devices (path -> V2) and models (path -> kit model of a MOSFET).
# A negative or nan entry, or devices that do not add up to the total within 1%, fail.
proc budget::noise_contributions {plot} {
    if {![string match "Integrated Noise*" [dict get $plot plot]]} {
        error "expected the integrated noise plot, found [dict get $plot plot]"
    }
    set total [lindex [meas::vector $plot onoise_total] 0]
    set devices {}
    set models {}
    set wrong {}
    foreach name [dict get $plot names] {
        if {[regexp {^onoise_total\.m\.(.*)\.m(sky130_fd_pr__\w+)$} $name -> path model]} {
            dict set models $path $model
        } elseif {[regexp {^onoise_total_r\.(.*)\.r(body|head)$} $name -> path]} {
        } elseif {[regexp {^onoise_total_(r[a-z]\w*)$} $name -> path]} {
            set path bench.$path
        } else {
            continue
        }
        set value [lindex [dict get $plot data $name] 0]
        if {$value < 0 || $value != $value} { lappend wrong "$path $value" }
        set sum [expr {[dict exists $devices $path] ? [dict get $devices $path] : 0.0}]
        dict set devices $path [expr {$sum + $value}]
    }
    if {[llength $wrong]} { error "negative or nan contributions: [join $wrong {; }]" }
    if {![dict size $devices]} { error "the noise plot holds no device contribution" }
    set accounted [tcl::mathop::+ {*}[dict values $devices]]
    if {abs($accounted - $total) > 0.01 * $total} {
        error "the devices add up to [format %.4g $accounted] V2, the total is [format %.4g $total] V2"
    }
    return [dict create total $total devices $devices models $models]
}

# SHARES

# Groups shares (key -> value, added in squares) by block. blocks maps key -> block.
# Returns a list of {block rss} pairs, largest first.
proc budget::rss_by_block {shares blocks} {
    set squares {}
    dict for {key value} $shares {
        if {![dict exists $blocks $key]} { error "no block for $key" }
        if {![is_number $value]} { error "share of $key is not a number: $value" }
        set block [dict get $blocks $key]
        set sum [expr {[dict exists $squares $block] ? [dict get $squares $block] : 0.0}]
        dict set squares $block [expr {$sum + $value * $value}]
    }
    set rows [lmap {block square} $squares { list $block [expr {sqrt($square)}] }]
    return [lsort -real -decreasing -index 1 $rows]
}

# A finite number as written in a log or table (Tcl reads nan and inf as doubles).
proc budget::is_number {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

proc budget::rss {values} {
    set square 0.0
    foreach value $values { set square [expr {$square + $value * $value}] }
    return [expr {sqrt($square)}]
}

# Pairs {key value} of a dict, largest value first.
proc budget::largest {shares} {
    return [lsort -real -decreasing -index 1 [lmap {key value} $shares { list $key $value }]]
}

# SENSITIVITY

# DC sensitivity of output to the value of each source (flattened names), from ngspice's sens
# in a process of its own on deck. preamble holds the commands that set the circuit up, and
# probes are vectors written at the operating point. Returns a dict: sens (source -> V/V) and
# probes (vector -> value). Runs in folder, where its raw files and logs stay.
proc budget::sensitivities {deck preamble output sources probes folder} {
    set commands $preamble
    lappend commands op "write [file join $folder sens_op.raw] [join $probes]" "sens $output"
    # several short write commands rather than one very long line
    set files {}
    for {set first 0} {$first < [llength $sources]} {incr first 40} {
        set file [file join $folder sens[llength $files].raw]
        file delete -force $file
        lappend files $file
        lappend commands "write $file [join [lrange $sources $first [expr {$first + 39}]]]"
    }
    lappend commands quit
    set out [file join $folder sens.stdout.log]
    set err [file join $folder sens.stderr.log]
    file delete -force [file join $folder sens_op.raw]
    set failed [catch {exec ngspice -p $deck << [join $commands \n]\n > $out 2> $err} message]
    check_sens_output [slurp $out] [slurp $err]
    if {$failed} { error "ngspice stopped in the sens run: $message" }

    set op [meas::read_raw [file join $folder sens_op.raw]]
    set values {}
    foreach probe $probes { dict set values $probe [lindex [meas::vector $op $probe] 0] }
    set sens {}
    set wanted [string tolower $sources]
    foreach file $files {
        set plot [meas::read_raw $file]
        foreach name [dict get $plot names] {
            # written as v(NAME), after the plot's scale
            if {[regexp {^v\((.*)\)$} $name -> source] && [string tolower $source] in $wanted} {
                dict set sens [string tolower $source] [lindex [dict get $plot data $name] 0]
            }
        }
    }
    foreach source $sources {
        if {![dict exists $sens [string tolower $source]]} { error "sens gave no value for $source" }
    }
    return [dict create sens $sens probes $values]
}

# The BSIM4 devices have no sens code of their own, so ngspice perturbs each of their
# parameters, prints a GET ERROR for each that it cannot read, and rescales the geometry it
# writes back (Fatal error ... <= 0). That leaves the circuit unusable after sens, but the
# sensitivities to sources come from the factored matrix of the operating point before it.
# Those lines are expected; any other error line, or a vector that is not available, fails the run.
proc budget::check_sens_output {out err} {
    set expected {
        {^GET ERROR: BSIM4v\d+:\S+ -> m?param \w+ \(\d+\)$}
        {^Fatal error: BSIM4v\d+: mosfet \S+, model \S+: Effective channel (length|width)( for C-V| for S/D junctions)? <= 0$}
    }
    foreach text [list $out $err] {
        foreach line [split $text \n] {
            set line [string trim $line]
            set known 0
            foreach pattern $expected {
                if {[regexp $pattern $line]} { set known 1 }
            }
            if {$known} continue
            if {[regexp $::session::trouble $line] || [regexp -nocase {\y(error|fatal)\y|aborted|not available} $line]} {
                error "ngspice in the sens run: $line"
            }
        }
    }
}

proc budget::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# RUN RESULTS

# Rows of a tab-separated table with a header line, as dicts. Every row must carry every
# column of the header, and the header the columns asked for.
proc budget::read_table {path columns} {
    set lines [split [string trim [slurp $path]] \n]
    set header [split [lindex $lines 0] \t]
    foreach column $columns {
        if {$column ni $header} { error "$path has no column $column" }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$path: a row has [llength $fields] fields, not [llength $header]: $line"
        }
        set row {}
        foreach name $header value $fields { dict set row $name $value }
        lappend rows $row
    }
    if {![llength $rows]} { error "$path holds no rows" }
    return $rows
}

proc budget::write_table {path header rows} {
    set channel [open $path w]
    puts $channel [join $header \t]
    foreach row $rows { puts $channel [join $row \t] }
    close $channel
}

# Figures that a bench printed as 'name = number' in its log, for the names asked for.
proc budget::read_figures {path names} {
    set figures {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    foreach name $names {
        if {![dict exists $figures $name] || ![is_number [dict get $figures $name]]} {
            error "$path has no figure $name"
        }
    }
    return $figures
}

# HELD CIRCUIT WITH GATE SOURCES

# Opens the held circuit of tcl/bench.tcl on a copy of the cells with gate sources. Returns a
# dict: deck, paths (as hierarchy gives), cells and devices (as devices gives).
proc budget::open_gated {name} {
    set folder [bench::setting SIGNOFF_DIR]
    set gated [gate_sources [slurp [bench::setting SIGNOFF_NETLIST]]]
    set copy [file join $folder cells_gated.spice]
    set channel [open $copy w]
    puts -nonewline $channel [dict get $gated text]
    close $channel
    # the held deck reads the cells through this setting
    set ::env(SIGNOFF_NETLIST) $copy
    set deck [bench::open_held $name]

    # the hierarchy from the deck and everything it includes but the kit
    set texts [list [slurp $deck]]
    foreach line [lines [lindex $texts 0]] {
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path] && $path ne [bench::setting SIGNOFF_HEADER]} {
            lappend texts [slurp $path]
        }
    }
    set paths [hierarchy $texts]
    return [dict create deck $deck paths $paths cells [dict get $gated cells] \
        devices [devices $paths [dict get $gated cells] [dict get $gated devices]]]
}

# Instance parameters of each device from the running session: a dict path -> name -> value.
proc budget::device_values {devices models names} {
    set values {}
    dict for {path device} $devices {
        set model [dict get $device model]
        if {![dict exists $models devices $model element]} { error "the kit's $model has no MOSFET line" }
        set element m.[dict get $device simulated].[dict get $models devices $model element]
        set reply [session::send "print [join [lmap name $names { string cat @$element\[$name\] }]]"]
        set found {}
        foreach {-> name value} [regexp -all -inline -line {^@\S+\[(\w+)\]\s*=\s*(\S+)\s*$} $reply] {
            dict set found $name $value
        }
        foreach name $names {
            if {![dict exists $found $name] || ![is_number [dict get $found $name]]} {
                error "no $name for $element: $reply"
            }
        }
        dict set values $path $found
    }
    return $values
}

proc budget::read_kit {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    return [read_models [slurp [file join $kit models_fet.spice]] [slurp [file join $kit models_global.spice]]]
}
