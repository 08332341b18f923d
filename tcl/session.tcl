package provide session 1.0

# One interactive ngspice a bench, fed through a pipe. Every command ends with an
# echoed marker, so the reply of each command is read whole before the next is sent.

namespace eval session {
    variable channel {}
    variable log {}
    variable marker "@@heilo-done@@"
    variable trouble {^\s*(Error|ERROR|Fatal|FATAL)\y|[Ee]rror:|simulation\(s\) aborted|Timestep too small|doAnalyses:|no such vector|is not a valid|Unable to open|cannot open|singular matrix|Too (few|many) parameters|[Uu]ndefined parameter|[Uu]nknown (subckt|model)|could not find a valid modelname}
}

proc session::start {deck logPath} {
    variable channel
    variable log
    set log [open $logPath w]
    # stdbuf keeps ngspice's replies line by line through the pipe
    set channel [open "|stdbuf -oL ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line -translation lf
    send "echo loaded"
}

# Sends one command and returns its reply. Any error line ngspice prints fails the bench.
proc session::send {command} {
    variable channel
    variable log
    variable marker
    variable trouble
    puts $log "> $command"
    puts $channel $command
    puts $channel "echo $marker"
    flush $channel
    set reply {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                flush $log
                error "ngspice stopped during '$command'"
            }
            continue
        }
        if {[string match *$marker* $line] && ![string match "*echo $marker*" $line]} break
        puts $log $line
        if {[regexp $trouble $line]} {
            flush $log
            error "ngspice: $line (during '$command')"
        }
        lappend reply $line
    }
    flush $log
    return [join $reply "\n"]
}

proc session::stop {} {
    variable channel
    variable log
    if {$channel ne ""} {
        catch {puts $channel quit; flush $channel}
        catch {close $channel}
        set channel {}
    }
    if {$log ne ""} {
        catch {close $log}
        set log {}
    }
}
