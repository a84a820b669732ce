package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts logicbench.tcl]

# a table of 1.2 V logic levels sampled every 0.5 ns from 0 to 200 ns: each
# vector is a list of {time level} changes, so a crossing falls a quarter of
# a nanosecond before its change
proc logic_table {vectors} {
    set table [dict create time {}]
    for {set step 0} {$step <= 400} {incr step} {
        dict lappend table time [expr {$step * 0.5e-9}]
    }
    dict for {name changes} $vectors {
        set values {}
        foreach time [dict get $table time] {
            set level 0.0
            foreach {at to} $changes {
                if {$time >= $at} {
                    set level [expr {$to * 1.2}]
                }
            }
            lappend values $level
        }
        dict set table $name $values
    }
    return $table
}

# reference rising every 10 ns from 10 ns up to 30 ns, then stopped low
set reference {10e-9 1 15e-9 0 20e-9 1 25e-9 0 30e-9 1 35e-9 0}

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

test routed-power {the routed power that bench flow wrote} -body {
    logicbench::read_routed_power [file join $here cases routed_power.txt]
} -result 8.407

test routed-power-unit {a figure with its unit fails} -body {
    logicbench::read_routed_power [file join $here cases routed_power_unit.txt]
} -returnCodes error -match glob -result {*unparsed line 'routed_power_mw = 8.407 mW'}

test routed-power-twice {two figures fail} -body {
    logicbench::read_routed_power [file join $here cases routed_power_twice.txt]
} -returnCodes error -match glob -result {*holds 2 routed_power_mw lines, not one}

test routed-power-missing {no file fails} -body {
    logicbench::read_routed_power [file join $here cases no_routed_power.txt]
} -returnCodes error -match glob -result {cannot read *}

test first-rise {the first rise after a time} -body {
    set table [logic_table {v(locked) {3e-9 1 5e-9 0 7e-9 1}}]
    lmap time [list [logicbench::first_rise $table v(locked) 0] [logicbench::first_rise $table v(locked) 4e-9] \
        [logicbench::first_rise $table v(locked) 8e-9]] {
        if {$time eq {}} {string cat none} else {format %.3e $time}
    }
} -result {2.750e-09 6.750e-09 none}

test first-rise-missing {a vector that was not saved fails} -body {
    logicbench::first_rise [logic_table {v(lor) {3e-9 1}}] v(locked) 0
} -returnCodes error -match glob -result {waveform: no vector 'v(locked)'*}

test flag-periods {periods from the last rising reference edge to lor} -body {
    set table [logic_table [list v(ref) $reference v(lor) {95e-9 1}]]
    list [format %.2f [logicbench::flag_periods $table 100e-9 10e-9]] \
        [format %.2f [logicbench::flag_periods $table 25e-9 10e-9]]
} -result {6.50 7.50}

test flag-periods-never {lor that never rises gives no figure} -body {
    logicbench::flag_periods [logic_table [list v(ref) $reference v(lor) {}]] 100e-9 10e-9
} -result {}

test flag-periods-no-edge {no reference edge before the stop fails} -body {
    logicbench::flag_periods [logic_table [list v(ref) $reference v(lor) {95e-9 1}]] 5e-9 10e-9
} -returnCodes error -match glob -result {no reference edge before*}

test holds {a level held, and a dip that breaks it} -body {
    set table [logic_table {v(pfd_en) {10e-9 1 50e-9 0 51e-9 1}}]
    list [logicbench::holds $table v(pfd_en) 12e-9 48e-9 above 0.6] \
        [logicbench::holds $table v(pfd_en) 12e-9 60e-9 above 0.6] \
        [logicbench::holds $table v(pfd_en) 0 9e-9 below 0.6]
} -result {1 0 1}

test holds-empty {a window with no sample fails} -body {
    logicbench::holds [logic_table {v(pfd_en) {}}] v(pfd_en) 300e-9 400e-9 above 0.6
} -returnCodes error -match glob -result {no sample of v(pfd_en)*}

test band-order {b3 is the top bit} -body {
    set table [logic_table {v(b3) {} v(b2) {0 1} v(b1) {} v(b0) {0 1}}]
    logicbench::band_at $table 100e-9 1.2
} -result {5}

test frequency {cycles over time} -body {
    set table [dict create time {0 1e-6 2e-6} v(cycles) {0 2400 4800}]
    format %.4g [logicbench::frequency $table 0.5e-6 1.5e-6]
} -result {2.4e+09}

test frequency-outside {a window beyond the run fails} -body {
    set table [dict create time {0 1e-6 2e-6} v(cycles) {0 2400 4800}]
    logicbench::frequency $table 1.5e-6 2.5e-6
} -returnCodes error -match glob -result {window*outside the run}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
