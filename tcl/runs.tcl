package provide runs 1.0

# Runs of single benches through signoff sim, outside CI: an overlay configuration that adds
# corners or benches to signoff/heilo.toml, the CPU time of each run and the figures it printed.

namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# OVERLAY CONFIGURATION

# Writes a configuration that includes signoff/heilo.toml and adds corners (name -> dict of
# process vdd temp res cap) and deck benches (name -> deck path). It stays under build/, so
# make test never runs it.
proc runs::overlay {path corners benches} {
    set lines [list {include = "signoff/heilo.toml"} {name = "heilo"}]
    dict for {name corner} $corners {
        foreach key {process vdd temp res cap} {
            if {![dict exists $corner $key]} { error "overlay: corner $name has no $key" }
        }
        lappend lines "" {[[corner]]} "name = \"$name\""
        lappend lines "process = \"[dict get $corner process]\""
        lappend lines "vdd = [format %.3f [dict get $corner vdd]]"
        lappend lines "temp = [dict get $corner temp]"
        lappend lines "res = \"[dict get $corner res]\"" "cap = \"[dict get $corner cap]\""
    }
    dict for {name deck} $benches {
        lappend lines "" {[[bench]]} "name = \"$name\"" "deck = \"$deck\""
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# Copy of a deck with one line replaced. The line must occur exactly once.
proc runs::deck_with {source target old new} {
    set channel [open $source]
    set lines [split [read $channel] "\n"]
    close $channel
    set found [lsearch -all -exact $lines $old]
    if {[llength $found] != 1} {
        error "deck_with: '$old' occurs [llength $found] times in $source, not once"
    }
    lset lines [lindex $found 0] $new
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
    return $target
}

# FIGURES

# Figures of one bench at one corner from signoff sim's summary line ("pump tt: a=1, b=2").
# A name printed more than once keeps every value, in order; signoff sim sums up a figure that
# a bench printed several times as its least and greatest value (a=1..3), which keeps both.
proc runs::figures {text bench corner} {
    set found {}
    set seen 0
    foreach line [split $text "\n"] {
        if {![string match "$bench $corner: *" $line]} continue
        incr seen
        foreach pair [split [string range $line [string length "$bench $corner: "] end] ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                error "figures: '$pair' in the line of $bench at $corner is not name=value"
            }
            set values [list $value]
            regexp {^([^.]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\.\.(.+)$} $value -> least greatest
            if {[info exists least]} {
                set values [list $least $greatest]
                unset least greatest
            }
            foreach value $values {
                if {![string is double -strict $value] || $value != $value} {
                    error "figures: $name of $bench at $corner is $value, not a number"
                }
                dict lappend found $name $value
            }
        }
    }
    if {$seen == 0} { error "figures: signoff sim printed no line for $bench at $corner" }
    return $found
}

# One figure of a figures dict; a figure printed more than once gives its worst by direction.
proc runs::figure {figures name {direction max}} {
    if {![dict exists $figures $name]} {
        error "figure: no $name among [join [dict keys $figures] {, }]"
    }
    return [meas::worst [dict get $figures $name] $direction]
}

# AGREEMENT

# Whether value agrees with reference: within a share of it (relative) or within so many
# dB (decibel, for figures already in dB).
proc runs::agrees {value reference how limit} {
    foreach number [list $value $reference $limit] {
        if {![string is double -strict $number] || $number != $number} {
            error "agrees: $number is not a number"
        }
    }
    switch -- $how {
        relative {
            if {$reference == 0} { error "agrees: a relative check needs a reference other than zero" }
            return [expr {abs($value - $reference) <= $limit * abs($reference)}]
        }
        decibel { return [expr {abs($value - $reference) <= $limit}] }
        default { error "agrees: how is relative or decibel, not $how" }
    }
}

# RUNNING

# Runs signoff sim on one bench at one corner on one core, with extra environment. Returns a
# dict of status (the exit code), cpu (user and system seconds of signoff sim and all that it
# started), the figures it printed (empty where none), its output and its first error line.
proc runs::sim {config bench corner out {environment {}}} {
    return [finish [start $config $bench $corner $out $environment]]
}

# Starts such a run in the background, of one bench or a list of them, and returns its
# handle for runs::done and runs::finish.
proc runs::start {config bench corner out {environment {}}} {
    file mkdir $out
    foreach name {cpu.txt output.txt status.txt} { file delete -force [file join $out $name] }
    set command [list env {*}[lmap {name value} $environment {string cat $name = $value}] \
        /usr/bin/time -f "%U %S" -o [file join $out cpu.txt] \
        signoff sim $config {*}$bench --corner $corner -j 1 --out [file join $out signoff]]
    set script "[join [lmap word $command {shell_quote $word}]] >[shell_quote [file join $out output.txt]] 2>&1; echo \$? >[shell_quote [file join $out status.txt]]"
    exec sh -c $script &
    return [dict create bench $bench corner $corner out $out]
}

proc runs::shell_quote {word} {
    return "'[string map {' '\\''} $word]'"
}

# True once a run that runs::start began has written its exit code.
proc runs::done {handle} {
    set file [file join [dict get $handle out] status.txt]
    return [expr {[file exists $file] && [file size $file] > 0}]
}

# Waits for a run that runs::start began and returns what runs::sim returns.
proc runs::finish {handle} {
    set out [dict get $handle out]
    set bench [dict get $handle bench]
    set corner [dict get $handle corner]
    set done [file join $out status.txt]
    while {![done $handle]} { after 5000 }
    set channel [open $done]
    set code [string trim [read $channel]]
    close $channel
    if {![string is integer -strict $code]} { error "sim: $bench at $corner left no exit code in $done" }
    set channel [open [file join $out output.txt]]
    set output [read $channel]
    close $channel
    set timing [file join $out cpu.txt]
    if {![file exists $timing]} { error "sim: no CPU time for $bench at $corner in $timing" }
    set channel [open $timing]
    set words [lindex [split [string trim [read $channel]] "\n"] end]
    close $channel
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]} {
        error "sim: no CPU time for $bench at $corner in $timing"
    }
    set figures {}
    catch {set figures [figures $output $bench $corner]}
    set trouble [lindex [lsearch -all -inline -regexp [split $output "\n"] {Error|error:|too small|aborted}] 0]
    return [dict create status $code cpu [expr {[lindex $words 0] + [lindex $words 1]}] \
        figures $figures output $output trouble $trouble]
}

# Short commit of the worktree, marked where it holds changes that are not committed.
proc runs::commit {} {
    variable root
    set hash [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append hash " (with changes not committed)"
    }
    return $hash
}
