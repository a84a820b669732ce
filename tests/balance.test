package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts balance.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test fit-exact {a line through three exact points} -body {
    lassign [balance::line_fit {0 1 1 3 2 5}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test fit-falling {a falling line keeps its sign} -body {
    lassign [balance::line_fit {-10e-12 1e-15 10e-12 -1e-15}] slope intercept
    list [near $slope -100e-6 1e-12] [near $intercept 0 1e-24]
} -result {1 1}

test fit-one-point {one point fails} -body {
    balance::line_fit {1 2}
} -returnCodes error -match glob -result {*did not move*}

test fit-same-offset {points at one offset fail} -body {
    balance::line_fit {1 2 1 3}
} -returnCodes error -match glob -result {*did not move*}

test fit-garbled {a coordinate that is no number fails} -body {
    balance::line_fit {0 1 1 x}
} -returnCodes error -match glob -result {*not a number*}

test fit-odd {an odd list fails} -body {
    balance::line_fit {0 1 1}
} -returnCodes error -match glob -result {*odd*}

# pump of 100 uA: charge 1 fC at 40 ps, so zero charge at 30 ps
test zero-known {zero crossing from one point and the slope} -body {
    near [balance::zero 40e-12 1e-15 100e-6] 30e-12 1e-18
} -result 1

test zero-sign {a negative charge puts the zero later} -body {
    near [balance::zero 40e-12 -1e-15 100e-6] 50e-12 1e-18
} -result 1

test zero-flat {a flat charge fails} -body {
    balance::zero 40e-12 1e-15 0
} -returnCodes error -match glob -result {*zero charge slope*}

test step-first {the first step follows the nominal slope} -body {
    lassign [balance::next_step {0 -5e-15} 100e-6 20e-12] step slope
    list [near $step 50e-12 1e-18] [expr {$slope == 100e-6}]
} -result {1 1}

test step-first-minimum {a short first step grows to the minimum, keeping its sign} -body {
    lassign [balance::next_step {0 0.1e-15} 100e-6 20e-12] down
    lassign [balance::next_step {0 -0.1e-15} 100e-6 20e-12] up
    list [near $down -20e-12 1e-18] [near $up 20e-12 1e-18]
} -result {1 1}

test step-first-free {with no minimum a short first step stays short} -body {
    lassign [balance::next_step {0 0.1e-15} 100e-6 0.0] step
    near $step -1e-12 1e-18
} -result 1

test step-fitted {later steps use the fitted slope} -body {
    lassign [balance::next_step {0 -2e-15 20e-12 2e-15} 100e-6 20e-12] step slope
    list [near $step -10e-12 1e-18] [near $slope 200e-6 1e-12]
} -result {1 1}

test step-empty {no point fails} -body {
    balance::next_step {} 100e-6 20e-12
} -returnCodes error -match glob -result {*no point*}

test start-none {the first level starts at zero offset} -body {
    balance::start {}
} -result 0.0

test start-second {the second level starts at the first zero} -body {
    balance::start {12e-12}
} -result 12e-12

test start-third {the third level starts on the line through the first two, on the far side} -body {
    list [near [balance::start {10e-12 25e-12}] -5e-12 1e-18] [near [balance::start {25e-12 10e-12}] 40e-12 1e-18]
} -result {1 1}

test start-too-many {three earlier zeros fail} -body {
    balance::start {1 2 3}
} -returnCodes error -match glob -result {*at most 2*}

test nearest-either-order {the smallest charge is picked whether it comes first or last, sign ignored} -body {
    list [balance::nearest {0 -3e-15 10e-12 1e-16 20e-12 2e-15}] [balance::nearest {20e-12 2e-15 10e-12 -1e-16 0 -3e-15}]
} -result {{10e-12 1e-16} {10e-12 -1e-16}}

test nearest-garbled {an odd list fails} -body {
    balance::nearest {0 1 2}
} -returnCodes error -match glob -result {*odd*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
