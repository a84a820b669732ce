package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts bands.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

test overlap-half {two bands sharing half their width} -body {
    bands::overlap {0 {1.0 2.0} 1 {1.5 2.5}}
} -result 50.0

test overlap-narrower {the share is of the narrower band} -body {
    near [bands::overlap {0 {1.0 3.0} 1 {2.5 3.5}}] 50.0
} -result 1

test overlap-key-order {bands given out of order read the same} -body {
    bands::overlap {1 {1.5 2.5} 0 {1.0 2.0}}
} -result 50.0

test overlap-gap {a gap reads negative} -body {
    near [bands::overlap {0 {1.0 2.0} 1 {2.2 3.2}}] -20.0
} -result 1

test overlap-worst-last {the worst pair is last} -body {
    near [bands::overlap {0 {1.0 2.0} 1 {1.5 2.5} 2 {2.4 3.4}}] 10.0
} -result 1

test overlap-worst-first {the worst pair is first} -body {
    near [bands::overlap {0 {1.0 2.0} 1 {1.9 2.9} 2 {2.4 3.4}}] 10.0
} -result 1

test overlap-one-band {a single band fails} -body {
    bands::overlap {0 {1.0 2.0}}
} -returnCodes error -match glob -result {*at least two*}

test overlap-missing-band {a missing band fails} -body {
    bands::overlap {0 {1.0 2.0} 2 {2.0 3.0}}
} -returnCodes error -match glob -result {*followed by band 2*}

test overlap-garbled {an edge that is no number fails} -body {
    bands::overlap {0 {1.0 x} 1 {1.5 2.5}}
} -returnCodes error -match glob -result {*not a number*}

test overlap-falling {a band that falls with vc fails} -body {
    bands::overlap {0 {2.0 1.0} 1 {1.5 2.5}}
} -returnCodes error -match glob -result {*does not rise*}

test nearest-middle {centre nearest to the target} -body {
    bands::nearest {0 {1.0 2.0} 1 {2.0 3.0} 2 {3.0 4.0}} 2.4
} -result 1

test nearest-either-order {the same pick whatever the order} -body {
    list [bands::nearest {2 {3.0 4.0} 0 {1.0 2.0} 1 {2.0 3.0}} 3.6] \
        [bands::nearest {0 {1.0 2.0} 2 {3.0 4.0} 1 {2.0 3.0}} 3.6]
} -result {2 2}

test nearest-empty {no bands fails} -body {
    bands::nearest {} 2.4
} -returnCodes error -match glob -result {*no bands*}

test frequency-known {4 cycles over 2 ns read 2 GHz} -body {
    near [bands::frequency 0 1e-9 3e-9 5e-9 4 0.005] 2e9 1.0
} -result 1

test frequency-late-span {the later span is the one returned} -body {
    near [bands::frequency 0 1e-9 3e-9 5.008e-9 4 0.005] [expr {4 / 2.008e-9}] 1.0
} -result 1

test frequency-unsettled {spans 1 % apart fail} -body {
    bands::frequency 0 1e-9 3e-9 5.02e-9 4 0.005
} -returnCodes error -match glob -result {*not settled*}

test frequency-order {edges out of order fail} -body {
    bands::frequency 0 3e-9 1e-9 5e-9 4 0.005
} -returnCodes error -match glob -result {*out of order*}

test frequency-before-start {a first edge before the start fails} -body {
    bands::frequency 2e-9 1e-9 3e-9 5e-9 4 0.005
} -returnCodes error -match glob -result {*out of order*}

test frequency-garbled {a failed measure fails} -body {
    list [catch {bands::frequency 0 1e-9 nan 5e-9 4 0.005} message] [string match *number* $message] [catch {bands::frequency 0 1e-9 failed 5e-9 4 0.005}]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
