package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts lockmeasure.tcl]

# a 1.2 V square with 20 ps ramps centred on each rising edge and 5 ns high
proc square {edges time} {
    set last {}
    foreach edge $edges {
        if {$edge - 10e-12 <= $time} {
            set last $edge
        }
    }
    if {$last eq {}} {
        return 0.0
    }
    if {$time < $last + 5e-9 - 10e-12} {
        return [expr {1.2 * min(1.0, ($time - $last + 10e-12) / 20e-12)}]
    }
    return [expr {1.2 * max(0.0, 1.0 - ($time - $last - 5e-9 + 10e-12) / 20e-12)}]
}

# reference edges every 10 ns from 10 ns, each feedback edge at its lag, the modulus
# moving to the next value of the sequence 100 ps after each feedback edge
proc loop_table {lags sequence} {
    set ref_edges {}
    set fb_edges {}
    foreach lag $lags {
        set ref [expr {10e-9 + [llength $ref_edges] * 10e-9}]
        lappend ref_edges $ref
        lappend fb_edges [expr {$ref + $lag}]
    }
    set columns {time v(ref) v(fdiv) v(xdut.vc) i(vsup33) i(vsup12) v(n4) v(n3) v(n2) v(n1) v(n0)}
    foreach name $columns {
        dict set table $name {}
    }
    set stop [expr {[lindex $ref_edges end] + 9e-9}]
    for {set step 0} {$step * 10e-12 <= $stop} {incr step} {
        set time [expr {$step * 10e-12}]
        set index 0
        foreach edge $fb_edges {
            if {$edge + 100e-12 <= $time} {
                incr index
            }
        }
        set modulus [lindex $sequence [expr {min($index, [llength $sequence] - 1)}]]
        dict lappend table time $time
        dict lappend table v(ref) [square $ref_edges $time]
        dict lappend table v(fdiv) [square $fb_edges $time]
        dict lappend table v(xdut.vc) 0.6
        dict lappend table i(vsup33) -0.01
        dict lappend table i(vsup12) -0.002
        foreach bit {4 3 2 1 0} {
            dict lappend table v(n$bit) [expr {($modulus >> $bit) & 1 ? 1.2 : 0.0}]
        }
    }
    return $table
}

proc near {a b {tolerance 2e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

set sequence {24 25 24 24 25 24 25 24 24 25 24 24 25 24 25 24}

test lag-sign {a feedback edge 300 ps late reads +300 ps each cycle} -body {
    set result [lockmeasure::evaluate [loop_table [lrepeat 12 300e-12] $sequence] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9]
    list [near [dict get $result worst] 300e-12] [llength [dict get $result errors]]
} -result {1 12}

test lead-sign {an early feedback edge gives a negative error, not 10 ns less} -body {
    set result [lockmeasure::evaluate [loop_table [lrepeat 12 -450e-12] $sequence] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9]
    near [dict get $result worst] -450e-12
} -result 1

test worst-late-cycles {the worst of the last 8 leaves the start out} -body {
    set lags [concat {900e-12 800e-12 700e-12 600e-12} [lrepeat 8 100e-12]]
    set result [lockmeasure::evaluate [loop_table $lags $sequence] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9]
    near [dict get $result worst] 100e-12
} -result 1

test moduli-read {the modulus is read once a divider cycle, in order} -body {
    set result [lockmeasure::evaluate [loop_table [lrepeat 12 200e-12] $sequence] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9]
    lrange [dict get $result moduli] 0 5
} -result {25 24 24 25 24 25}

test power-when-locked {power is the supplies' product over the last 8 cycles} -body {
    set result [lockmeasure::evaluate [loop_table [lrepeat 12 200e-12] $sequence] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9]
    near [dict get $result power] [expr {0.033 + 0.0024}] 1e-9
} -result 1

test no-power-unlocked {no power figure past the lock limit} -body {
    set result [lockmeasure::evaluate [loop_table [lrepeat 12 1.5e-9] $sequence] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9]
    dict exists $result power
} -result 0

test stuck-modulator {a modulus that never moves is not the word} -body {
    lockmeasure::evaluate [loop_table [lrepeat 12 200e-12] {24}] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.37 8 1e-9
} -returnCodes error -match glob -result {*not the word*}

test modulus-range {a modulus outside 19 to 30 fails} -body {
    lockmeasure::evaluate [loop_table [lrepeat 12 200e-12] {31}] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 31 8 1e-9
} -returnCodes error -match glob -result {*outside 19 to 30*}

test too-few-cycles {fewer reference cycles than judged fails} -body {
    lockmeasure::evaluate [loop_table [lrepeat 4 200e-12] $sequence] 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9
} -returnCodes error -match glob -result {*needed*}

test missing-vector {a run without the modulus bits fails} -body {
    set table [loop_table [lrepeat 12 200e-12] $sequence]
    dict unset table v(n0)
    lockmeasure::evaluate $table 1.2 {i(vsup33) 3.3 i(vsup12) 1.2} 24.4 8 1e-9
} -returnCodes error -match glob -result {*no vector*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
