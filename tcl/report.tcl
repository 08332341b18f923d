package provide report 1.0
package require json

# The rows of a signoff run's report.json, for the README's and the datasheet's tables.

namespace eval report {
    variable states {pass met fail missed error error}
}

proc report::read {path} {
    if {![file exists $path]} { error "no report $path" }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} { error "$path is not JSON: $report" }
    if {![dict exists $report checks spec items]} { error "$path has no spec items" }
    return $report
}

proc report::status {word} {
    variable states
    if {[dict exists $states $word]} { return [dict get $states $word] }
    return $word
}

# CONFIGURATION

# [[spec]] rows of a configuration and of the files that it includes, in the order signoff
# lists them: a list of dicts with name, figure, about and stretch (0 or 1). Paths are taken
# from the project's root. Only the keys the tables need are read.
proc report::spec_rows {path root} {
    set file [file join $root $path]
    if {![file exists $file]} { error "no configuration $file" }
    set channel [open $file]
    set lines [split [::read $channel] "\n"]
    close $channel

    set rows {}
    set row {}
    set section {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$row ne ""} { lappend rows [spec_row $row $file] }
            set row {}
            set section $name
            if {$section eq "spec"} { set row [dict create line $number] }
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$file line $number: '$line' is not key = value"
        }
        if {$section eq "" && $key eq "include"} {
            lappend rows {*}[spec_rows [value $value $file $number] $root]
            continue
        }
        if {$section eq "spec" && $key in {name figure about stretch}} {
            dict set row $key [value $value $file $number]
        }
    }
    if {$row ne ""} { lappend rows [spec_row $row $file] }
    return $rows
}

proc report::spec_row {row file} {
    foreach key {name figure} {
        if {![dict exists $row $key]} { error "$file: the \[\[spec\]\] at line [dict get $row line] has no $key" }
    }
    if {![regexp {^\w+\.\w+$} [dict get $row figure]]} {
        error "$file: figure [dict get $row figure] of [dict get $row name] is not BENCH.NAME"
    }
    if {![dict exists $row about]} { dict set row about "" }
    dict set row stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    return [dict remove $row line]
}

# A quoted string (with no escapes, as in these files) or a bare word, less a trailing comment.
proc report::value {text file number} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> inside]} { return $inside }
    if {[string match {"*} $text]} { error "$file line $number: unterminated string $text" }
    regsub {\s*#.*$} $text {} text
    return [string trim $text]
}

# FIGURES

# Worst figure, unit, limit and where from a spec item's text, such as
# "1.73172 kHz (at most 3) at ff_cold; 4 values from 0.87862 to 1.7317".
proc report::parse_text {text} {
    if {![regexp {^(\S+)(?: ([^\s(]+))? \(([^()]+)\) at ([^;]+?)(?:;.*)?$} $text -> value unit limit where]} {
        error "'$text' is not a figure with its limit and corner"
    }
    if {![string is double -strict $value] || $value != $value} {
        error "'$text' does not begin with a number"
    }
    if {![regexp {^(at (least|most) \S+)(, at most \S+)?$} $limit]} {
        error "'$text' gives no limit of the form at least or at most"
    }
    return [dict create value $value unit $unit limit $limit where $where]
}

# The netlist behind a bench's figures, from the cells that signoff gave its first run in
# SPEC/BENCH/RUN/cells.spice, where a layout's extraction is marked "* CELL, extracted by
# Magic". report.json itself says only "on the schematic" for any row whose bench simulates a
# schematic block. The model bench's rows are the model's.
proc report::netlist {folder bench} {
    if {[string match model* $bench]} { return model }
    set runs [lsort [glob -nocomplain -types d -directory [file join $folder $bench] *]]
    if {![llength $runs]} { return "not run" }
    set path [file join [lindex $runs 0] cells.spice]
    if {![file exists $path]} { error "the $bench run [lindex $runs 0] has no cells.spice" }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set cells [regexp -all -inline -nocase -lineanchor {^\.subckt\s+(\S+)} $text]
    set cells [lmap {match cell} $cells {set cell}]
    if {![llength $cells]} { error "$path holds no cell" }
    set extracted [lmap {match cell} [regexp -all -inline -lineanchor {^\* (\S+), extracted by} $text] {set cell}]
    if {![llength $extracted]} { return schematic }
    if {[llength $extracted] == [llength $cells]} { return "extracted layout" }
    return "[join $extracted {, }] extracted, other blocks schematic"
}

# DATASHEET ROWS

# Every row of the configuration with its figures from the report: the binding rows from the spec
# items, the stretch rows from the notes that signoff writes for them. A row that the report does
# not hold, or a report row that the configuration does not name, fails.
proc report::datasheet_rows {report specRows folder} {
    set found {}
    foreach item [dict get $report checks spec items] {
        set status [status [dict get $item status]]
        if {[dict exists $item pending]} { append status " (pending)" }
        dict set found [dict get $item name] [list $status [dict get $item text]]
    }
    set notes {}
    if {[dict exists $report checks spec notes]} { set notes [dict get $report checks spec notes] }
    foreach note $notes {
        if {[regexp {^stretch row (\S+), (met|missed)\M[^:]*: (.*)$} $note -> name word text]} {
            dict set found $name [list "$word (stretch)" $text]
        }
    }

    set names [lmap row $specRows {dict get $row name}]
    foreach name [dict keys $found] {
        if {$name ni $names} { error "the report has a row $name that the configuration does not name" }
    }
    set rows {}
    foreach row $specRows {
        set name [dict get $row name]
        if {![dict exists $found $name]} { error "the report holds no figure for row $name" }
        lassign [dict get $found $name] status text
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[regexp {^\S+ (\S+ )?\(} $text]} {
            set figure [parse_text $text]
            set worst [string trim "[dict get $figure value] [dict get $figure unit]"]
            set limit [dict get $figure limit]
            set where [dict get $figure where]
        } elseif {[string match missed* $status] || [string match error* $status]} {
            set worst "not measured ($text)"
            set limit ""
            set where ""
        } else {
            error "row $name is $status with no figure: '$text'"
        }
        lappend rows [dict create name $name about [dict get $row about] worst $worst limit $limit \
            where $where netlist [netlist $folder $bench] status $status]
    }
    return $rows
}
