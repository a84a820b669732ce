package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts loopgain.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# the filter sized for 1.5 MHz and gamma 4.3 crosses at 1.5 MHz with atan(4.3) - atan(1/4.3)
proc designed {delay} {
    lassign [loopgain::design 100e-6 620e6 24.37 1.5e6 4.3] r c1 c2
    return [dict create icp 100e-6 kvco 620e6 n 24.37 r $r c1 $c1 c2 $c2 delay $delay]
}

test crossover-designed {the designed loop crosses at its crossover} -body {
    near [loopgain::crossover [designed 0]] 1.5e6 1
} -result 1

test margin-designed {the designed margin, with no delay} -body {
    near [loopgain::margin [designed 0]] [expr {(atan(4.3) - atan(1 / 4.3)) * 180 / acos(-1)}] 1e-6
} -result 1

test margin-delay {half a reference period of delay takes w T / 2 off the margin} -body {
    near [expr {[loopgain::margin [designed 0]] - [loopgain::margin [designed 5e-9]]}] \
        [expr {2 * acos(-1) * 1.5e6 * 5e-9 * 180 / acos(-1)}] 1e-6
} -result 1

test crossover-gain {four times the pump current moves the crossover up by about four above the zero} -body {
    set loop [designed 0]
    dict set loop icp 400e-6
    set crossover [loopgain::crossover $loop]
    list [expr {$crossover > 3.5e6 && $crossover < 6.5e6}] [expr {[loopgain::margin $loop] < 60}]
} -result {1 1}

test open-loop-slope {two decades below the zero the gain falls 40 dB a decade} -body {
    set loop [designed 0]
    set low [lindex [loopgain::open_loop $loop 1e3] 0]
    set high [lindex [loopgain::open_loop $loop 1e4] 0]
    near [expr {20 * log10($low / $high)}] 40 0.1
} -result 1

test negative-resistor {a negative resistor fails} -body {
    set loop [designed 0]
    dict set loop r -1
    loopgain::margin $loop
} -returnCodes error -match glob -result {*must be positive*}

test missing-capacitor {a loop without C2 fails} -body {
    loopgain::margin [dict remove [designed 0] c2]
} -returnCodes error -match glob -result {*no c2*}

test garbled-gain {a gain that is no number fails} -body {
    set loop [designed 0]
    dict set loop kvco 620e6x
    loopgain::margin $loop
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
