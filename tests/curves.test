package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl curves.tcl]

set scratch [makeDirectory curves]

# An ascii raw file of one real plot, a row of values for each point.
proc raw_file {name plot names rows} {
    global scratch
    set lines [list "Title: curves test" "Date: none" "Plotname: $plot" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" "Variables:"]
    set index 0
    foreach vector $names {
        lappend lines "\t$index\t$vector\tvoltage"
        incr index
    }
    lappend lines "Values:"
    set point 0
    foreach row $rows {
        lappend lines " $point\t[lindex $row 0]"
        foreach value [lrange $row 1 end] { lappend lines "\t$value" }
        lappend lines ""
        incr point
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc record_file {name text} {
    global scratch
    return [makeFile $text $name $scratch]
}

set density "Noise Spectral Density Curves - (V^2 or A^2)/Hz"

# NOISE DENSITY

test noise-known "frequency and density come back as written, in order" -body {
    curves::noise_density [raw_file spectrum.raw $density {frequency onoise_density} \
        {{10 7e-06} {100 2.5e-06} {1000 8e-07}}]
} -result {{10 7e-06} {100 2.5e-06} {1000 8e-07}}

test noise-wrong-plot "a transient in place of the density fails" -body {
    curves::noise_density [raw_file tran.raw "Transient Analysis" {time onoise_density} {{0 1e-6} {1e-6 1e-6}}]
} -returnCodes error -match glob -result {*not a noise density}

test noise-not-positive "a density of zero cannot go on a log axis and fails" -body {
    curves::noise_density [raw_file zero.raw $density {frequency onoise_density} {{10 1e-6} {100 0}}]
} -returnCodes error -match glob -result {*is not positive}

test noise-no-vector "a spectrum without onoise_density fails" -body {
    curves::noise_density [raw_file other.raw $density {frequency inoise_spectrum} {{10 1e-6} {100 1e-6}}]
} -returnCodes error -match glob -result {no vector onoise_density*}

test noise-truncated "a spectrum cut short fails" -body {
    set path [raw_file cut.raw $density {frequency onoise_density} {{10 7e-06} {100 2.5e-06} {1000 8e-07}}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
    curves::noise_density $path
} -returnCodes error -match glob -result {*truncated*}

test noise-missing "a missing spectrum fails" -body {
    curves::noise_density [file join $scratch none.raw]
} -returnCodes error -match glob -result {*no such file*}

# SETTLING

test settling-known "time in us and the difference in mV, with its sign" -body {
    curves::settling [raw_file run3.raw "Transient Analysis" {time v(outp) v(outn)} \
        {{0 1.0 1.0} {2e-5 1.01 1.0} {4e-5 0.995 1.0}}]
} -match glob -result {{0.0 1.0 1.0 0.0} {20.0 1.01 1.0 10.0*} {40.0 0.995 1.0 -5.0*}}

test settling-last-transient "the last transient with outp and outn is taken, whatever else was written" -body {
    set folder [file join $scratch settle]
    file mkdir $folder
    file copy -force [raw_file a.raw "AC Analysis" {frequency v(outp) v(outn)} {{1 0 0} {2 0 0}}] $folder/run12.raw
    file copy -force [raw_file b.raw "Transient Analysis" {time v(outp) v(outn)} {{0 1 1} {1e-6 1 1}}] $folder/run10.raw
    file copy -force [raw_file c.raw "Transient Analysis" {time v(outp) v(outn)} {{0 1 1} {1e-6 1 1}}] $folder/run9.raw
    file copy -force [raw_file d.raw "Transient Analysis" {time v(vgate)} {{0 1} {1e-6 1}}] $folder/run11.raw
    file tail [curves::last_transient $folder {v(outp) v(outn)}]
} -result run10.raw

test settling-no-transient "a folder without such a transient fails" -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    file copy -force [raw_file e.raw "AC Analysis" {frequency v(outp) v(outn)} {{1 0 0} {2 0 0}}] $folder/run1.raw
    curves::last_transient $folder {v(outp) v(outn)}
} -returnCodes error -match glob -result {no transient with v(outp), v(outn)*}

test settling-wrong-plot "an AC plot in place of the transient fails" -body {
    curves::settling [raw_file ac.raw "AC Analysis" {frequency v(outp) v(outn)} {{1 0 0} {2 0 0}}]
} -returnCodes error -match glob -result {*not a transient}

# DOUBLER START-UP

test startup-known "both ends come back in their own columns" -body {
    curves::startup [raw_file pump.raw "Transient Analysis" {time v(vgate_lo) v(vgate_hi)} \
        {{0 0 0} {5e-5 1.49 2.99}}]
} -result {{0.0 0 0} {50.0 1.49 2.99}}

test startup-swapped "a raw file with one end only fails" -body {
    curves::startup [raw_file half.raw "Transient Analysis" {time v(vgate_lo)} {{0 0} {5e-5 1.49}}]
} -returnCodes error -match glob -result {no vector v(vgate_hi)*}

# MODEL RECORDS

test records-known "a header, comments and blank lines are skipped, and the rows are sorted" -body {
    curves::read_records [record_file tuning_tt.dat "# model at tt\nvtune fc_khz q\n\n1.5 16.2 0.74\n0 1.2 0.66\n0.75 8.7 0.70\n"] \
        {vtune fc_khz q}
} -result {{0 1.2 0.66} {0.75 8.7 0.70} {1.5 16.2 0.74}}

test records-no-header "a record with no header reads the same" -body {
    curves::read_records [record_file linearity_tt.dat "20 -80 -81\n200 -55.5 -56\n"] {amplitude_mv thd_db hd3_db}
} -result {{20 -80 -81} {200 -55.5 -56}}

test records-missing "a missing record fails with its path" -body {
    curves::read_records [file join $scratch tuning_ff_cold.dat] {vtune fc_khz q}
} -returnCodes error -result "no record [file join $scratch tuning_ff_cold.dat]"

test records-short-row "a row with a column missing fails with its line" -body {
    curves::read_records [record_file short.dat "vtune fc_khz q\n0 1.2 0.66\n0.5 5.1\n"] {vtune fc_khz q}
} -returnCodes error -match glob -result {*line 3: 2 values, expected 3*}

test records-garbled "a value that is not a number fails" -body {
    curves::read_records [record_file garbled.dat "0 1.2 0.66\n0.5 nan 0.7\n"] {vtune fc_khz q}
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test records-late-header "a header line after the data is garbled, not a header" -body {
    curves::read_records [record_file late.dat "0 1.2 0.66\nvtune fc_khz q\n0.5 5 0.7\n"] {vtune fc_khz q}
} -returnCodes error -match glob -result {*line 2: 'vtune' is not a number}

test records-one-row "one row draws no line and fails" -body {
    curves::read_records [record_file one.dat "vtune fc_khz q\n0 1.2 0.66\n"] {vtune fc_khz q}
} -returnCodes error -match glob -result {*1 rows, at least 2 are needed}

# TABLES

test table-written "a table is written with its header and read back by gnuplot's rules" -body {
    set path [curves::write_table [file join $scratch out noise.dat] {frequency_hz density_v_rthz} {{10.0 7e-06} {100 2.5e-6}}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result "# frequency_hz density_v_rthz\n10 7e-06\n100 2.5e-06\n"

cleanupTests
