package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts charge.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1e-30, abs($b))}
}

proc train_edges {} {
    set table [waveform::read_table [file join $::cases charge_train.txt]]
    set times [waveform::column $table time]
    return [list $times [waveform::column $table i(vcharge)] \
        [waveform::crossings $times [waveform::column $table v(ref)] 0.6 rise] \
        [waveform::crossings $times [waveform::column $table v(fb)] 0.6 rise]]
}

# a charge per cycle of 100 fC/ns, with more below -1 ns than the line gives
proc curve {bump} {
    set points {}
    foreach nominal {-1.5e-9 -1e-9 -0.5e-9 0.5e-9 1e-9 1.5e-9} {
        set charge [expr {1e-4 * $nominal}]
        if {$nominal == -1.5e-9} {
            set charge [expr {$charge + $bump}]
        }
        lappend points [list $nominal $nominal $charge]
    }
    return $points
}

test cycles-known {ref leading by 1 ns gives +100 fC, fb leading by 0.5 ns gives -50 fC} -body {
    lassign [train_edges] times currents ref fb
    lmap cycle [charge::cycles $times $currents $ref $fb 10e-9] {
        lassign $cycle offset charge
        list [format %.3f [expr {$offset * 1e9}]] [format %.3f [expr {$charge * 1e15}]]
    }
} -result {{1.000 100.000} {-0.500 -50.000}}

test cycles-wide {3.5 ns of either sign falls whole into its cycle} -body {
    set times {0 5.2e-9 5.2e-9 8.7e-9 8.7e-9 11.7e-9 11.7e-9 15.2e-9 15.2e-9 22e-9}
    set currents {0 0 1e-4 1e-4 0 0 -1e-4 -1e-4 0 0}
    lmap cycle [charge::cycles $times $currents {5e-9 15e-9} {8.5e-9 11.5e-9} 10e-9] {
        lassign $cycle offset charge
        list [format %.1f [expr {$offset * 1e9}]] [format %.1f [expr {$charge * 1e15}]]
    }
} -result {{3.5 350.0} {-3.5 -350.0}}

test cycles-swapped {ref and fb swapped turn the offsets, not the charges} -body {
    lassign [train_edges] times currents ref fb
    lmap cycle [charge::cycles $times $currents $fb $ref 10e-9] {
        format %.3f [expr {[lindex $cycle 0] * 1e9}]
    }
} -result {-1.000 0.500}

test cycles-missing-edge {a reference edge without its feedback edge fails} -body {
    lassign [train_edges] times currents ref fb
    charge::cycles $times $currents $ref [lrange $fb 0 0] 10e-9
} -returnCodes error -match glob -result {*no feedback edge within 0.4 of a period*1.5e-8*}

test cycles-outside {a cycle that runs past the end of the run fails} -body {
    lassign [train_edges] times currents ref fb
    charge::cycles $times $currents $ref $fb 20e-9
} -returnCodes error -match glob -result {*outside the run*}

test cycles-garbled {a current that is no number fails} -body {
    lassign [train_edges] times currents ref fb
    lset currents 6 nan
    charge::cycles $times $currents $ref $fb 10e-9
} -returnCodes error -match glob -result {*not a number*}

test integral-step {a step of 1 A over 2 s of a window from 1 to 4 s gives 2 C} -body {
    charge::integral {0 2 2 5} {0 0 1 1} 1 4
} -result 2.0

test train-history {each measured offset follows alternating history, the last opposite to it} -body {
    lmap cycle [charge::train {-1e-9 1e-9} 2 0.4e-9 10e-9 3e-9] {
        lassign $cycle ref fb offset measured
        list [format %.1f [expr {$ref * 1e9}]] [format %.1f [expr {$offset * 1e9}]] $measured
    }
} -result {{3.0 -0.4 0} {13.0 0.4 0} {23.0 -1.0 1} {33.0 0.4 0} {43.0 -0.4 0} {53.0 1.0 1}}

test train-wide {offsets of 3.5 ns of both signs fit a 10 ns period} -body {
    lmap cycle [charge::train {-3.5e-9 3.5e-9} 0 0.4e-9 10e-9 5e-9] {
        format %.1f [expr {[lindex $cycle 2] * 1e9}]
    }
} -result {-3.5 3.5}

test train-too-wide {an offset beyond 0.4 of the period fails} -body {
    charge::train {4.5e-9} 2 0.4e-9 10e-9 3e-9
} -returnCodes error -match glob -result {*not within 0.4 of the period*}

test scale-known {the scale is the mean size of the charge at -1 and +1 ns} -body {
    format %.3f [expr {[charge::scale [curve 0]] * 1e15}]
} -result 100.000

test linearity-bump {10 fC beyond the line at -1.5 ns is 10 % of 100 fC} -body {
    lassign [charge::linearity [curve -10e-15]] at percent
    list [format %.1f [expr {$at * 1e9}]] [format %.3f $percent]
} -result {-1.5 10.000}

test linearity-order {the worst point is found in either order} -body {
    set points [curve -10e-15]
    lset points end 2 [expr {[lindex $points end 2] + 4e-15}]
    set forward [charge::linearity $points]
    set backward [charge::linearity [lreverse $points]]
    list [format %.1f [expr {[lindex $forward 0] * 1e9}]] [format %.1f [expr {[lindex $backward 0] * 1e9}]]
} -result {-1.5 -1.5}

test linearity-missing {a curve without its +1 ns point fails} -body {
    charge::linearity [lrange [curve 0] 0 3]
} -returnCodes error -match glob -result {*no point at 1e-9*}

test difference-both-orders {the larger of two differences is picked in either order} -body {
    set transistors [curve 0]
    set model $transistors
    lset model 0 2 [expr {[lindex $model 0 2] - 3e-15}]
    lset model end 2 [expr {[lindex $model end 2] + 7e-15}]
    set forward [charge::difference $transistors $model]
    set backward [charge::difference [lreverse $transistors] [lreverse $model]]
    lmap worst [list $forward $backward] {
        list [format %.1f [expr {[lindex $worst 0] * 1e9}]] [format %.2f [lindex $worst 1]]
    }
} -result {{1.5 7.00} {1.5 7.00}}

test difference-short {a model curve with a point missing fails} -body {
    set transistors [curve 0]
    charge::difference $transistors [lrange $transistors 1 end]
} -returnCodes error -match glob -result {*5 model points against 6*}

test difference-garbled {a point that is no number fails} -body {
    set model [curve 0]
    lset model 2 2 x
    charge::difference [curve 0] $model
} -returnCodes error -match glob -result {*not a number*}

test rest-known {a hold that crosses zero at 0.85 V through 500 ohm} -body {
    set table [waveform::read_table [file join $cases hold_sweep.txt]]
    lassign [charge::rest [waveform::column $table v-sweep] [waveform::column $table i(vvc)]] level resistance
    list [format %.4f $level] [format %.1f $resistance]
} -result {0.8500 500.0}

test rest-away {a current that pushes vc away from a level fails} -body {
    set table [waveform::read_table [file join $cases hold_sweep_away.txt]]
    charge::rest [waveform::column $table v-sweep] [waveform::column $table i(vvc)]
} -returnCodes error -match glob -result {*pushes vc away*}

test rest-none {a current that never falls through zero fails} -body {
    charge::rest {0.3 0.4 0.5} {3e-5 2e-5 1e-5}
} -returnCodes error -match glob -result {*never falls through zero*}

test lag-three-poles {three poles of 300 ps are read back from the response at 100 MHz} -body {
    set w [expr {2 * acos(-1) * 1e8}]
    set angle [expr {-3 * atan($w * 300e-12)}]
    set size [expr {1.2e-3 / (1 + ($w * 300e-12) ** 2) ** 1.5}]
    format %.1f [expr {[charge::lag_tau -1 [expr {-$size * cos($angle)}] [expr {-$size * sin($angle)}] 1e8 3] * 1e12}]
} -result 300.0

test lag-wrong-sign {a response of the other sign fits no lag} -body {
    charge::lag_tau -1 1e-3 -1e-4 1e8 3
} -returnCodes error -match glob -result {*fits no 3 poles*}

test capacitance-known {4 pF at 100 MHz} -body {
    format %.3f [expr {[charge::capacitance 1e-6 [expr {-2 * acos(-1) * 1e8 * 4e-12}] 1e8] * 1e12}]
} -result 4.000

test capacitance-resistive {a mostly real response is no capacitance} -body {
    charge::capacitance 1e-3 1e-5 1e8
} -returnCodes error -match glob -result {*no capacitance*}

test solve-known {x squared reaches 4 at 2} -body {
    proc square {x} {expr {$x * $x}}
    format %.2f [charge::solve square 0.1 10 4 1.001]
} -result 2.00

test solve-no-bracket {a target outside the bracket fails} -body {
    charge::solve square 0.1 1 4 1.01
} -returnCodes error -match glob -result {*no solution*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
