package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts settling.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# phase of an oscillator at 2.437 GHz, 1000 ppm fast for its first microsecond
proc phase_trace {} {
    set times {}
    set cycles {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 10e-9}]
        set fast [expr {min($time, 1e-6) * 2.437e9 * 1e-3}]
        lappend times $time
        lappend cycles [expr {$time * 2.437e9 + $fast}]
    }
    return [list $times $cycles]
}

test windows-error {windows read 1000 ppm while fast and 0 after} -body {
    lassign [phase_trace] times cycles
    set windows [settling::windows $times $cycles 0 640e-9 4e-6 2.437e9]
    list [llength $windows] [near [lindex $windows 0 2] 1000 1e-3] [near [lindex $windows end 2] 0 1e-3]
} -result {6 1 1}

test windows-sign {a slow oscillator reads negative} -body {
    lassign [phase_trace] times cycles
    set windows [settling::windows $times $cycles 0 640e-9 4e-6 2.4394e9]
    expr {[lindex $windows end 2] < 0}
} -result 1

test settled-last {settled at the end of the first window from which all stay within} -body {
    settling::settled {{0 1 500} {1 2 50} {2 3 150} {3 4 90} {4 5 -99}} 100
} -result 4

test settled-first {a run within the limit from the start settles with its first window} -body {
    settling::settled {{0 1 50} {1 2 -50}} 100
} -result 1

test settled-never {a last window out of the limit never settles} -body {
    settling::settled {{0 1 50} {1 2 150}} 100
} -result {}

test windows-outside {windows beyond the run fail} -body {
    lassign [phase_trace] times cycles
    settling::windows $times $cycles 0 640e-9 5e-6 2.437e9
} -returnCodes error -match glob -result {*outside the run*}

test first-rise {the first rise after a time} -body {
    settling::first_rise {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 1.5
} -result 3.5

test pulses-high-low {high and low times of a clock with a short high pulse} -body {
    set times {0 1 1.001 3 3.001 3.5 3.501 6 6.001 7}
    set values {0 0 1 1 0 0 1 1 0 0}
    set result [settling::pulses $times $values 0.5 0 7]
    list [lmap t [dict get $result high] {format %.4f $t}] [lmap t [dict get $result low] {format %.4f $t}]
} -result {{2.0000 2.5000} 0.5000}

test pulses-none {a flat output fails} -body {
    settling::pulses {0 1 2} {0 0 0} 0.5 0 2
} -returnCodes error -match glob -result {*no whole pulse*}

test difference-worst {the largest difference in either order} -body {
    list [settling::difference {3e-9 1e-9 0.2e-9} {3e-9 1.3e-9 0.1e-9} 3e-9] \
        [settling::difference {3e-9 1.3e-9 0.1e-9} {3e-9 1e-9 0.2e-9} 3e-9]
} -match regexp -result {^10\.0+\d* 10\.0+\d*$}

test difference-lengths {lists of different lengths fail} -body {
    settling::difference {1 2} {1} 3e-9
} -returnCodes error -match glob -result {*cycles against*}

test difference-garbled {an error that is no number fails} -body {
    settling::difference {1e-9 x} {1e-9 2e-9} 3e-9
} -returnCodes error -match glob -result {*not a number*}

test shortest-half {a 2.5 GHz output stepping to 3.125 GHz, 45 % duty, both directions of duty} -body {
    set times {0 1e-9 2e-9 3e-9}
    set cycles {0 2.5 5.0 8.125}
    list [format %.2f [expr {[settling::shortest_half $times $cycles 0 3e-9 0.45 0.0] * 1e12}]] \
        [format %.2f [expr {[settling::shortest_half $times $cycles 0 3e-9 0.55 0.0] * 1e12}]] \
        [format %.2f [expr {[settling::shortest_half $times $cycles 0 2e-9 0.45 0.0] * 1e12}]]
} -result {144.00 144.00 180.00}

test shortest-half-slope {a duty slope per GHz counts from 2.5 GHz} -body {
    format %.2f [expr {[settling::shortest_half {0 1e-9} {0 3.5} 0 1e-9 0.5 -0.05] * 1e12}]
} -result 128.57

test shortest-half-stopped {an output that stops fails} -body {
    settling::shortest_half {0 1e-9 2e-9} {0 2.5 2.5} 0 2e-9 0.5 0.0
} -returnCodes error -match glob -result {*stops*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
