package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts waveform.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# clock with 20 ps ramps, rising edges at 1, 11, 21 ns
proc clock_wave {delay} {
    set times {}
    set values {}
    for {set cycle 0} {$cycle < 3} {incr cycle} {
        set base [expr {$cycle * 10e-9 + $delay}]
        foreach {offset value} {-5e-9 0 -10e-12 0 10e-12 1.2 4.99e-9 1.2 5.01e-9 0} {
            lappend times [expr {$base + $offset}]
            lappend values $value
        }
    }
    return [list $times $values]
}

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

test rise-times {rising edges of a known clock} -body {
    lassign [clock_wave 6e-9] times values
    set edges [waveform::crossings $times $values 0.6 rise]
    list [llength $edges] [near [lindex $edges 0] 6e-9] [near [lindex $edges 2] 26e-9]
} -result {3 1 1}

test fall-not-rise {falling edges sit half a period later} -body {
    lassign [clock_wave 6e-9] times values
    set edges [waveform::crossings $times $values 0.6 fall]
    near [lindex $edges 0] 11e-9
} -result 1

test level-interpolated {a crossing at a quarter of the ramp} -body {
    set edges [waveform::crossings {0 1e-9 2e-9} {0 0 1.2} 0.3 rise]
    near [lindex $edges 0] 1.25e-9
} -result 1

test bad-direction {an unknown direction fails} -body {
    waveform::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test phase-sign {a late feedback edge gives a positive error} -body {
    set errors [waveform::phase_errors {10e-9 20e-9} {10.2e-9 19.9e-9 30.1e-9}]
    list [near [lindex $errors 0] 0.2e-9] [near [lindex $errors 1] -0.1e-9]
} -result {1 1}

test phase-scale {a 400 ps lag reads 400 ps, not 200 or 800} -body {
    set errors [waveform::phase_errors {10e-9} {10.4e-9}]
    near [lindex $errors 0] 400e-12 1e-16
} -result 1

test phase-empty {no feedback edge fails} -body {
    waveform::phase_errors {10e-9} {}
} -returnCodes error -match glob -result {*no edges*}

test worst-either-order {largest magnitude kept with its sign, in both orders} -body {
    list [waveform::worst_of_last {5 -1 0.3 -0.7} 3] [waveform::worst_of_last {5 -0.7 0.3 -1} 3] \
        [waveform::worst_of_last {0.2 0.9} 2] [waveform::worst_of_last {0.9 0.2} 2]
} -result {-1 -1 0.9 0.9}

test worst-too-few {fewer cycles than asked fails} -body {
    waveform::worst_of_last {1 2} 8
} -returnCodes error -match glob -result {*needed*}

test mean-ramp {mean of a ramp over a window is its midpoint value} -body {
    set mean [waveform::window_mean {0 1 2 3} {0 1 2 3} 0.5 2.5]
    near $mean 1.5 1e-12
} -result 1

test mean-outside {a window beyond the run fails} -body {
    waveform::window_mean {0 1 2} {1 1 1} 0.5 3
} -returnCodes error -match glob -result {*outside*}

test power-sign {delivered current is negative in ngspice and counts as positive power} -body {
    set table [dict create time {0 1e-9 2e-9} i(v33) {-0.01 -0.01 -0.01} i(v12) {-0.002 -0.004 -0.002}]
    set power [waveform::supply_power $table {i(v33) 3.3 i(v12) 1.2} 0 2e-9]
    near $power [expr {0.033 + 1.2 * 0.003}] 1e-12
} -result 1

test read-good {a written table reads back} -setup {
    set path [makeFile "time v(a) i(v1)\n0 0 -1e-3\n1e-9 1.2 -2e-3\n" good.txt]
} -body {
    set table [waveform::read_table $path]
    list [waveform::column $table v(a)] [waveform::column $table i(v1)]
} -cleanup {
    removeFile good.txt
} -result {{0 1.2} {-1e-3 -2e-3}}

test read-missing {a missing file fails} -body {
    waveform::read_table [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {*no such file*}

test read-garbled {a field that is no number fails} -body {
    waveform::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a row with a missing field fails} -body {
    waveform::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*fields*}

test read-header-only {a file with no samples fails} -body {
    waveform::read_table [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*fewer than two*}

test read-backwards {time running backwards fails} -body {
    waveform::read_table [file join $cases backwards.txt]
} -returnCodes error -match glob -result {*backwards*}

test column-missing {asking for an absent vector fails} -body {
    waveform::column [dict create time {0 1}] v(x)
} -returnCodes error -match glob -result {*no vector*}

test cycles-known {a clock of 10 ns, high for 5 ns, from its second rise} -body {
    lassign [clock_wave 6e-9] times values
    set cycles [waveform::cycles $times $values 0.6 10e-9]
    set cycle [lindex $cycles 0]
    list [llength $cycles] [near [dict get $cycle start] 16e-9] [near [dict get $cycle length] 10e-9 1e-15] \
        [near [dict get $cycle high] 5e-9 1e-15] [near [dict get $cycle low] 5e-9 1e-15]
} -result {1 1 1 1 1}

test cycles-duty {a 30 % duty cycle gives high 3 ns and low 7 ns, not the other way} -body {
    set times {0 1e-9 1.01e-9 4e-9 4.01e-9 11e-9 11.01e-9 14e-9 14.01e-9 20e-9}
    set values {0 0 1 1 0 0 1 1 0 0}
    set cycle [lindex [waveform::cycles $times $values 0.5 0] 0]
    list [near [dict get $cycle high] 3e-9 1e-15] [near [dict get $cycle low] 7e-9 1e-15]
} -result {1 1}

test cycles-glitch {a glitch splits a cycle, so it shows as a short one} -body {
    set times {0 1e-9 1.01e-9 2e-9 2.01e-9 2.5e-9 2.51e-9 4e-9 4.01e-9 11e-9 11.01e-9 12e-9}
    set values {0 0 1 1 0 0 1 1 0 0 1 1}
    set cycles [waveform::cycles $times $values 0.5 0]
    list [llength $cycles] [near [dict get [lindex $cycles 0] length] 1.5e-9 1e-15]
} -result {2 1}

test cycles-garbled {time and value lists of unequal length fail} -body {
    waveform::cycles {0 1e-9 2e-9} {0 1} 0.5 0
} -returnCodes error -match glob -result {*differ in length*}

test value-at-sample {the sample at or before a time} -body {
    list [waveform::value_at {0 1 2 3} {5 6 7 8} 1.5] [waveform::value_at {0 1 2 3} {5 6 7 8} 2]
} -result {6 7}

test value-at-outside {a time beyond the run fails} -body {
    waveform::value_at {0 1 2} {5 6 7} 3
} -returnCodes error -match glob -result {*outside*}

test largest-either-order {largest with its name, in both orders} -body {
    list [waveform::largest {a 1.2 b 1.3}] [waveform::largest {b 1.3 a 1.2}] [waveform::largest {a -2 b -1}]
} -result {{b 1.3} {b 1.3} {b -1}}

test smallest-either-order {smallest with its name, in both orders} -body {
    list [waveform::smallest {a 1.2 b 1.3}] [waveform::smallest {b 1.3 a 1.2}] [waveform::smallest {a -2 b -1}]
} -result {{a 1.2} {a 1.2} {a -2}}

test largest-garbled {a value that is no number fails} -body {
    waveform::largest {a 1.2 b nan}
} -returnCodes error -match glob -result {*not a number*}

test largest-empty {nothing to pick fails} -body {
    waveform::smallest {}
} -returnCodes error -match glob -result {*nothing*}

# sine of amplitude 2 mV at 100 MHz on a ramp, sampled every 10 ps
proc ripple {amplitude phase start} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1500} {incr index} {
        set time [expr {$start + $index * 10e-12}]
        lappend times $time
        lappend values [expr {0.6 + 1e6 * $time * 1e-3 + $amplitude * sin(2 * acos(-1) * 100e6 * $time + $phase)}]
    }
    return [list $times $values]
}

test fundamental-known {a 2 mV sine on a ramp reads 2 mV} -body {
    lassign [ripple 2e-3 0.0 0] times values
    near [waveform::fundamental $times $values 2e-9 10e-9] 2e-3 2e-6
} -result 1

test fundamental-phase {a cosine of 1 mV on the same ramp reads 1 mV} -body {
    lassign [ripple 1e-3 [expr {acos(-1) / 2}] 0] times values
    near [waveform::fundamental $times $values 3e-9 10e-9] 1e-3 2e-6
} -result 1

test fundamental-ramp {a bare ramp has no fundamental} -body {
    lassign [ripple 0 0.0 0] times values
    near [waveform::fundamental $times $values 2e-9 10e-9] 0 1e-9
} -result 1

test fundamental-outside {a window beyond the run fails} -body {
    lassign [ripple 2e-3 0.0 0] times values
    waveform::fundamental $times $values 10e-9 10e-9
} -returnCodes error -match glob -result {*outside*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
