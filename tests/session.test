package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts session.tcl]
source [file join $here .. scripts spicerun.tcl]

# each test works on its own copy of the deck
proc fresh {} {
    set folder [makeDirectory session[incr ::folders]]
    file copy -force [file join $::here cases session_rc.sp] $folder
    return $folder
}
set folders 0

proc crossing {handle name} {
    set reply [session::run $handle [list "tran 1p 5n" "meas tran $name when v(out)=0.5 rise=1"]]
    return [dict get [spicerun::measures $reply $name] $name]
}

test run-known {the rc crosses half the step 0.693 ns after the input edge} -body {
    set handle [session::open [fresh] session_rc.sp rc.log]
    set t [crossing $handle first]
    session::close $handle
    expr {abs($t - 1.6931e-9) < 0.01e-9}
} -result 1

test run-altered {a source moved between runs moves the answer by as much} -body {
    set handle [session::open [fresh] session_rc.sp rc.log]
    set before [crossing $handle before]
    session::run $handle {{alter @vstep[pulse] = [ 0 1 2n 1p 1p 10n 20n ]}}
    set after [crossing $handle after]
    session::close $handle
    expr {abs(($after - $before) - 1e-9) < 0.01e-9}
} -result 1

test run-failed-measure {a measure out of range fails, and the next call still reads its own answer} -body {
    set handle [session::open [fresh] session_rc.sp rc.log]
    set failed [catch {session::run $handle {{tran 1p 5n} {meas tran never when v(out)=2 rise=1}}} message]
    set t [crossing $handle again]
    session::close $handle
    list $failed [string match {*never*} $message] [expr {abs($t - 1.6931e-9) < 0.01e-9}]
} -result {1 1 1}

test run-garbled {a command ngspice cannot read fails} -body {
    set handle [session::open [fresh] session_rc.sp rc.log]
    set failed [catch {session::run $handle {{let x = v(nowhere)}}} message]
    session::close $handle
    list $failed [string match {*nowhere*} $message]
} -result {1 1}

test run-ended {ngspice quitting before the marker fails} -body {
    set handle [session::open [fresh] session_rc.sp rc.log]
    set failed [catch {session::run $handle {quit}} message]
    catch {session::close $handle}
    list $failed [string match {*ended before*} $message]
} -result {1 1}

test open-missing {a deck that is not there fails} -body {
    set handle [session::open [fresh] nodeck.sp nodeck.log]
} -returnCodes error -match glob -result {*nodeck.sp*}

test log-kept {every line ngspice wrote is in the log} -body {
    set folder [fresh]
    set handle [session::open $folder session_rc.sp rc.log]
    crossing $handle logged
    session::close $handle
    set text [spicerun::read_file [file join $folder rc.log]]
    string match {*logged*=*} $text
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
