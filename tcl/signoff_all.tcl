#!/usr/bin/env tclsh
# Runs signoff on each configuration given, one after another, and fails if any run fails.

set failed 0
foreach config $argv {
    puts "signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr}]} {
        set failed 1
    }
}
exit $failed
