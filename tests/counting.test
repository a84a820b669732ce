package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts counting.tcl]

# cycles of a known length in input periods of 1 ns, high for the first half
proc cycles {lengths stepped} {
    set result {}
    set start 0.0
    foreach length $lengths flag $stepped {
        set high [expr {$length * 1e-9 / 2}]
        lappend result [dict create start $start length [expr {$length * 1e-9}] high $high \
            low [expr {$length * 1e-9 - $high}] stepped $flag]
        set start [expr {$start + $length * 1e-9}]
    }
    return $result
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

test errors-none {4 periods plain and 5 stepped count right} -body {
    counting::errors [cycles {4 5 4 5} {0 1 0 1}] 1e-9
} -result {}

test errors-missed-step {a stepped cycle of 4 periods is an error} -body {
    set wrong [counting::errors [cycles {4 4 4} {0 1 0}] 1e-9]
    list [expr {[llength $wrong] / 3}] [near [lindex $wrong 0] 4e-9 1e-18] [lindex $wrong 2]
} -result {1 1 5}

test errors-extra-step {a plain cycle of 5 periods is an error} -body {
    expr {[llength [counting::errors [cycles {5 4} {0 0}] 1e-9]] / 3}
} -result 1

test errors-half-rate {a cycle of 8 periods at twice the rate is an error} -body {
    expr {[llength [counting::errors [cycles {4 4} {0 0}] 0.5e-9]] / 3}
} -result 2

test errors-within-half {a cycle 0.4 periods long still counts right} -body {
    counting::errors [cycles {4.4 3.6} {0 0}] 1e-9
} -result {}

test pulse-shortest {shortest of the high and low times in periods} -body {
    set cycles [list \
        [dict create start 0 length 4e-9 high 1.8e-9 low 2.2e-9 stepped 0] \
        [dict create start 4e-9 length 5e-9 high 2.5e-9 low 2.5e-9 stepped 1]]
    near [counting::shortest_pulse $cycles 1e-9] 1.8
} -result 1

test pulse-either-order {the short low time is found first or last} -body {
    set a [dict create start 0 length 4e-9 high 2e-9 low 2e-9 stepped 0]
    set b [dict create start 4e-9 length 4e-9 high 2.5e-9 low 1.5e-9 stepped 0]
    list [near [counting::shortest_pulse [list $a $b] 1e-9] 1.5] [near [counting::shortest_pulse [list $b $a] 1e-9] 1.5]
} -result {1 1}

test pulse-period-scale {at half the period the ratio doubles} -body {
    near [counting::shortest_pulse [cycles {4} {0}] 0.5e-9] 4.0
} -result 1

test pulse-empty {no cycles fails} -body {
    counting::shortest_pulse {} 1e-9
} -returnCodes error -match glob -result {*no cycles*}

test runs-known {k running 0 1 2 3 gives runs of 1, 2 and 3} -body {
    counting::step_runs {0 0 0 0 1 0 0 0 1 1 0 0 1 1 1 0 0 0 0 0}
} -result {1 2 3}

test runs-rotated {a pattern starting mid-run reads the same} -body {
    lsort -integer [counting::step_runs {1 1 0 0 0 0 0 1 0 0 0 1 1 0 0 1 1 1 0 0}]
} -result {1 2 3}

test runs-wrong-total {7 stepped cycles in 16 fail} -body {
    counting::step_runs {0 0 0 1 1 0 0 1 1 0 0 1 1 1 0 0}
} -returnCodes error -match glob -result {*expected 6*}

test runs-wrong-shape {6 stepped cycles in runs of 3 and 3 fail} -body {
    counting::step_runs {0 0 1 1 1 0 0 0 0 1 1 1 0 0 0 0}
} -returnCodes error -match glob -result {*one each*}

test runs-short {fewer than 16 cycles fail} -body {
    counting::step_runs {0 1 0 1}
} -returnCodes error -match glob -result {*16 needed*}

test runs-garbled {a flag that is not 0 or 1 fails} -body {
    counting::step_runs {0 0 0 0 1 0 0 0 1 1 0 0 1 1 x 0}
} -returnCodes error -match glob -result {*not 0 or 1*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
