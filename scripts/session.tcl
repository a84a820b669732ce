package provide ortus::session 1.0

namespace eval ::session {
    variable serial 0
    variable failures {
        {^\s*(error|fatal)}
        {simulation\(s\) aborted}
        {timestep too small}
        {mismatched xspice}
        {unable to open}
        {singular matrix}
        {no such file}
        {no such vector}
        {measure.*failed}
        {^\s*\S+\s*=\s*failed}
    }
}

# One ngspice process on one deck, driven through its pipe mode. The deck is
# read once, and each call of run sends commands and waits for its own marker.
# Every line ngspice writes also goes to the log.
proc ::session::open {folder deck log} {
    set here [pwd]
    cd $folder
    set status [catch {::open |[list ngspice -p $deck 2>@1] r+} channel]
    cd $here
    if {$status} {
        error "session: cannot start ngspice on $deck: $channel"
    }
    fconfigure $channel -buffering line -blocking 1 -translation auto
    set handle [dict create channel $channel log [::open [file join $folder $log] w] deck $deck]
    run $handle {}
    return $handle
}

# sends the commands, returns what ngspice wrote in reply; any line that reads
# as a failure, or ngspice ending before the marker, is an error
proc ::session::run {handle commands} {
    variable serial
    variable failures
    set channel [dict get $handle channel]
    set marker "@@session [incr serial]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel

    set reply {}
    set failed {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "session: ngspice ended before '$marker' on [dict get $handle deck]"
        }
        puts [dict get $handle log] $line
        if {$line eq $marker} {
            break
        }
        foreach pattern $failures {
            if {$failed eq {} && [regexp -nocase -- $pattern $line]} {
                set failed $line
            }
        }
        append reply $line \n
    }
    if {$failed ne {}} {
        error "session: [dict get $handle deck]: $failed"
    }
    return $reply
}

proc ::session::close {handle} {
    set channel [dict get $handle channel]
    catch {
        puts $channel quit
        flush $channel
    }
    while {[gets $channel line] >= 0} {
        puts [dict get $handle log] $line
    }
    set status [catch {::close $channel} message]
    ::close [dict get $handle log]
    if {$status} {
        error "session: ngspice on [dict get $handle deck] exited with an error: $message"
    }
}
