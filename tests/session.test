package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl session.tcl]

# ERROR LINES

test trouble-word-boundary "an error line with no colon after the word is caught" -body {
    regexp $session::trouble "Error during 'write' of run3.raw"
} -result 1

test trouble-colon "an error with a colon is caught anywhere in the line" -body {
    regexp $session::trouble "  ngspice: Error: no such file"
} -result 1

test trouble-longer-word "a word that only starts with Error is not taken for one" -body {
    regexp $session::trouble "Errorless run"
} -result 0

test trouble-plain-line "an ordinary reply passes" -body {
    regexp $session::trouble "No. of Data Rows : 1"
} -result 0

cleanupTests
