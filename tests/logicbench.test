package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logicbench.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test clean-counts {two passes, no miss} -body {
    set result [logicbench::parse [case logic_clean.log]]
    list [dict get $result passed] [dict get $result failed] [dict get $result misses]
} -result {2 0 {}}

test miss-listed {a failed check is counted and named} -body {
    set result [logicbench::parse [case logic_one_miss.log]]
    list [dict get $result failed] [lindex [dict get $result misses] 0]
} -result {1 {reference lost, wclk at 140 MHz: lor raised 17.20 periods after the last edge}}

test worst-either-order {the largest figure wins whether it comes first or last} -body {
    set first [logicbench::parse [case logic_clean.log]]
    set last [logicbench::parse [case logic_one_miss.log]]
    list [logicbench::worst [list $first] lor_flag_periods] [logicbench::worst [list $last] lor_flag_periods] \
        [logicbench::worst [list $last $first] lor_flag_periods]
} -result {13.07 17.20 17.20}

test stopped-early {output with no closing count fails} -body {
    logicbench::parse [case logic_stopped.log]
} -returnCodes error -match glob -result {no closing count*}

test garbled-line {an unparsed line fails} -body {
    logicbench::parse [case logic_garbled.log]
} -returnCodes error -match glob -result {unparsed line: ERROR*}

test miscounted {a closing count that disagrees with the lines fails} -body {
    logicbench::parse [case logic_miscounted.log]
} -returnCodes error -match glob -result {closing count 2/0 against 1 passed and 1 failed*}

test no-check {a bench that ran no check fails} -body {
    logicbench::parse [case logic_empty.log]
} -returnCodes error -result {the bench ran no check}

test missing-figure {no figure under the name fails} -body {
    set result [dict create passed 1 failed 0 misses {} figures {}]
    logicbench::worst [list $result] lor_flag_periods
} -returnCodes error -result {no lor_flag_periods figure}

test power-total {the total of a power report in mW} -body {
    format %.3f [logicbench::power_total_mw [case power_report.log]]
} -result {4.945}

test power-no-total {a report without its total fails} -body {
    logicbench::power_total_mw [case power_no_total.log]
} -returnCodes error -result {0 total lines in the power report}

test power-garbled {a total that is not a number fails} -body {
    logicbench::power_total_mw [case power_garbled.log]
} -returnCodes error -match glob -result {unparsed total line*}

test power-parts {a total twice its parts fails} -body {
    logicbench::power_total_mw [case power_parts.log]
} -returnCodes error -match glob -result {total 9.88e-03 W does not add up*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
