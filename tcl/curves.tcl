package provide curves 1.0

# Columns of the datasheet's curves, taken from the benches' raw files and the model's records.

namespace eval curves {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

source [file join $curves::root tcl meas.tcl]

proc curves::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# TRANSISTOR RUNS

# Output noise density in V/sqrt(Hz) against frequency, from the noise bench's spectrum.raw.
proc curves::noise_density {path} {
    set plot [meas::read_raw $path]
    if {![string match "Noise Spectral Density*" [dict get $plot plot]]} {
        error "$path holds [dict get $plot plot], not a noise density"
    }
    set rows {}
    foreach f [meas::vector $plot frequency] density [meas::vector $plot onoise_density] {
        if {$f <= 0 || $density <= 0} {
            error "$path: density [format %.4g $density] at [format %.4g $f] Hz is not positive"
        }
        lappend rows [list $f $density]
    }
    return $rows
}

# The raw file of a bench run folder that holds its last transient with these vectors: the
# command benches number their raw files run1.raw, run2.raw and so on in the order written.
proc curves::last_transient {folder vectors} {
    set files [glob -nocomplain -directory $folder run*.raw]
    set numbered {}
    foreach file $files {
        if {[regexp {^run([0-9]+)\.raw$} [file tail $file] -> number]} {
            lappend numbered [list $number $file]
        }
    }
    foreach pair [lsort -integer -decreasing -index 0 $numbered] {
        set file [lindex $pair 1]
        set plot [meas::read_raw $file]
        if {[dict get $plot plot] ne "Transient Analysis"} continue
        set names [string tolower [dict get $plot names]]
        if {[llength [lmap name $vectors {expr {[string tolower $name] in $names ? [continue] : $name}}]] == 0} {
            return $file
        }
    }
    error "no transient with [join $vectors {, }] among the raw files of $folder"
}

# Time in us, outp and outn in V, and outp - outn in mV, from the settle bench's transient.
proc curves::settling {path} {
    set plot [meas::read_raw $path]
    if {[dict get $plot plot] ne "Transient Analysis"} {
        error "$path holds [dict get $plot plot], not a transient"
    }
    return [lmap t [meas::vector $plot time] p [meas::vector $plot v(outp)] n [meas::vector $plot v(outn)] {
        list [expr {1e6 * $t}] $p $n [expr {1e3 * ($p - $n)}]
    }]
}

# Time in us and vgate at vtune = 0 and at vtune = VDD, from the doubler bench's pump.raw.
proc curves::startup {path} {
    set plot [meas::read_raw $path]
    if {[dict get $plot plot] ne "Transient Analysis"} {
        error "$path holds [dict get $plot plot], not a transient"
    }
    return [lmap t [meas::vector $plot time] low [meas::vector $plot v(vgate_lo)] high [meas::vector $plot v(vgate_hi)] {
        list [expr {1e6 * $t}] $low $high
    }]
}

# MODEL RECORDS

# Rows of a record with the named columns, sorted by the first. Blank lines and lines that start
# with # are skipped, and a first line that gives the column names is taken as a header. Every
# other line must hold one finite number a column, and at least two rows are needed to draw a line.
proc curves::read_records {path columns} {
    if {![file exists $path]} { error "no record $path" }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set rows {}
    set number 0
    set header 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match #* [lindex $words 0]]} continue
        if {!$header && [llength $rows] == 0 && $words eq $columns} {
            set header 1
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$path line $number: [llength $words] values, expected [llength $columns] ([join $columns {, }])"
        }
        foreach word $words {
            if {![finite $word]} { error "$path line $number: '$word' is not a number" }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "$path: [llength $rows] rows, at least 2 are needed" }
    return [lsort -real -index 0 $rows]
}

# OUTPUT

proc curves::write_table {path columns rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# [join $columns]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.7g $value}] " "]
    }
    close $channel
    return $path
}
