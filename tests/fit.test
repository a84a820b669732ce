package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts fit.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# admittance of R + 1/sC1 in parallel with C2, as {re im}
proc admittance {frequency r c1 c2} {
    set w [expr {2 * acos(-1) * $frequency}]
    set x [expr {$w * $r * $c1}]
    return [list [expr {$w * $c1 * $x / (1 + $x * $x)}] [expr {$w * $c1 / (1 + $x * $x) + $w * $c2}]]
}

test lagrange-cubic {a cubic through four points is exact between them} -body {
    set points {}
    foreach x {0 5 10 15} {
        lappend points $x [expr {2.0 + 0.3 * $x - 0.01 * $x * $x + 0.0004 * $x ** 3}]
    }
    near [fit::lagrange $points 7] [expr {2.0 + 2.1 - 0.49 + 0.1372}]
} -result 1

test lagrange-repeat {a repeated x fails} -body {
    fit::lagrange {0 1 0 2} 1
} -returnCodes error -match glob -result {*repeat*}

test quadratic-exact {three points give the quadratic about the centre} -body {
    lassign [fit::quadratic {0.35 1.0 0.6 1.5 0.85 2.2} 0.6] a b c
    list [near $a 1.5] [near $b 2.4] [near $c 1.6]
} -result {1 1 1}

test quadratic-short {two points are not a quadratic} -body {
    fit::quadratic {0.35 1.0 0.85 2.0} 0.6
} -returnCodes error -match glob -result {*three*}

test band-table-geometric {geometric bands with exponential tuning are taken exactly, two vc a band} -body {
    set points [dict create]
    foreach band {0 5 10 15} {
        set low [expr {1.5e9 * 1.07 ** $band}]
        dict set points $band [list 0.35 $low 0.85 [expr {$low * exp(0.37 * 0.5)}]]
    }
    set table [fit::band_table $points 0.6]
    lassign [dict get $table 7] f k c
    set middle [expr {1.5e9 * 1.07 ** 7 * exp(0.37 * 0.25)}]
    list [dict size $table] [near $f $middle] [near $k [expr {0.37 * $middle}]] [near $c [expr {0.37 * 0.37 * $middle / 2}]]
} -result {16 1 1 1}

test band-table-gain-sign {a band falling with vc gives a negative gain, not a rising one} -body {
    set table [fit::band_table {3 {0.35 2.2e9 0.85 2.0e9}} 0.6]
    expr {[lindex [dict get $table 3] 1] < 0}
} -result 1

test band-table-garbled {a band that reads no positive frequency fails} -body {
    fit::band_table {0 {0.35 1.5e9 0.85 1.8e9} 5 {0.35 nan 0.85 2.6e9}} 0.6
} -returnCodes error -match glob -result {*band 5 reads*}

test band-table-grid {bands measured at different vc fail} -body {
    fit::band_table {0 {0.35 1.5e9 0.85 1.8e9} 5 {0.3 2.2e9 0.85 2.6e9}} 0.6
} -returnCodes error -match glob -result {*measured at vc*}

test band-vc-gain {vc and gain where a band reaches a frequency} -body {
    set table {4 {2.4e9 6e8 0.0}}
    set vc [fit::band_vc $table 4 2.46e9 0.35 0.85 0.6]
    list [near $vc 0.7 1e-6] [near [fit::band_gain $table 4 $vc 0.35 0.85 0.6] 6e8]
} -result {1 1}

test band-vc-out-of-reach {a frequency beyond the band's range gives nothing} -body {
    fit::band_vc {4 {2.4e9 6e8 0.0}} 4 2.6e9 0.35 0.85 0.6
} -result {}

test band-vc-beyond {on the end slope beyond the table when the bisection may go there} -body {
    set table {0 {2.2e9 1e9 0.0}}
    list [fit::band_vc $table 0 1.9e9 0.35 0.85 0.6] [near [fit::band_vc $table 0 1.9e9 0.35 0.85 0.6 0.1 1.1] 0.3 1e-6]
} -result {{} 1}

test search-nearer {the band nearer at mid range, either way round} -body {
    set table {3 {2.30e9 6e8 0.0} 4 {2.45e9 6e8 0.0} 5 {2.60e9 6e8 0.0}}
    list [fit::search_band $table 2.50e9 0.35 0.85 0.6] [fit::search_band $table 2.40e9 0.35 0.85 0.6] \
        [fit::search_band [dict create 5 {2.60e9 6e8 0.0} 4 {2.45e9 6e8 0.0} 3 {2.30e9 6e8 0.0}] 2.50e9 0.35 0.85 0.6]
} -result {4 4 4}

test search-unreachable {no band reaching the frequency fails} -body {
    fit::search_band {4 {2.45e9 6e8 0.0}} 3.0e9 0.35 0.85 0.6
} -returnCodes error -match glob -result {*no band reaches*}

test line-slope {a line through noisy-free points} -body {
    lassign [fit::line {1 2.5 2 2.0 3 1.5}] intercept slope
    list [near $intercept 3.0] [near $slope -0.5]
} -result {1 1}

test filter-known {R, C1 and C2 back from their own admittance} -body {
    lassign [fit::filter 1e4 [admittance 1e4 3742 121.9e-12 6.97e-12] 1e8 [admittance 1e8 3742 121.9e-12 6.97e-12]] r c1 c2
    list [near $r 3742 1e-6] [near $c1 121.9e-12 1e-6] [near $c2 6.97e-12 1e-6]
} -result {1 1 1}

test filter-doubled {a doubled resistor reads doubled} -body {
    lassign [fit::filter 1e4 [admittance 1e4 7484 121.9e-12 6.97e-12] 1e8 [admittance 1e8 7484 121.9e-12 6.97e-12]] r
    near $r 7484 1e-6
} -result 1

test filter-swapped {frequencies given the wrong way round fail} -body {
    fit::filter 1e8 [admittance 1e8 3742 121.9e-12 6.97e-12] 1e4 [admittance 1e4 3742 121.9e-12 6.97e-12]
} -returnCodes error -match glob -result {*not that of*}

test filter-garbled {an admittance that is no number fails} -body {
    fit::filter 1e4 {0 x} 1e8 {1e-4 3e-3}
} -returnCodes error -match glob -result {*not a number*}

test ramp-known {a supply ramping from 1 us for 2 us after an enable at 0.5 us} -body {
    set times {0 0.5e-6 1e-6 3e-6 5e-6}
    set values {0 0 0 2.7 2.7}
    lassign [fit::ramp $times $values 2.7 0.5e-6] delay ramp
    list [near $delay 0.5e-6 1e-6] [near $ramp 2e-6 1e-6]
} -result {1 1}

test ramp-never {a supply that stays low fails} -body {
    fit::ramp {0 1e-6 2e-6} {0 0.1 0.1} 2.7 0
} -returnCodes error -match glob -result {*does not rise*}

test pwl-between {straight lines between points, held beyond} -body {
    list [near [fit::pwl {0 1.0 0.6 1.0 1.2 0.0} 0.9] 0.5] [fit::pwl {0 1.0 0.6 1.0 1.2 0.0} 2.0] [fit::pwl {0 1.0 0.6 1.0 1.2 0.0} -1]
} -result {1 0.0 1.0}

test pwl-falling-x {points out of order fail} -body {
    fit::pwl {0 1 1 2 0.5 3} 0.8
} -returnCodes error -match glob -result {*rise in x*}

# rising edges of a 2.4 GHz oscillator that moves by step_size from 10 ns on, with one pole of tau
proc stepped_edges {tau step_size} {
    set edges {}
    set next 1
    set previous 0.0
    for {set i 1} {$i <= 60000} {incr i} {
        set t [expr {$i * 1e-12}]
        set phase [expr {2.4e9 * $t}]
        if {$t > 10e-9} {
            set x [expr {$t - 10e-9}]
            set phase [expr {$phase + $step_size * ($x - $tau * (1 - exp(-$x / $tau)))}]
        }
        if {$phase >= $next} {
            lappend edges [expr {$t - 1e-12 * ($phase - $next) / ($phase - $previous)}]
            incr next
        }
        set previous $phase
    }
    return $edges
}

test step-delay-known {one pole of 2 ns reads a mean delay of 2 ns, and 4 ns reads 4} -body {
    lmap tau {2e-9 4e-9} {
        lassign [fit::step_delay [stepped_edges $tau 50e6] 10e-9 56e-9] before after delay
        list [format %.4f [expr {$before / 1e9}]] [format %.4f [expr {$after / 1e9}]] [format %.2f [expr {$delay * 1e9}]]
    }
} -result {{2.4000 2.4500 2.00} {2.4000 2.4500 4.00}}

test step-delay-falling {a falling step reads the same delay} -body {
    format %.2f [expr {[lindex [fit::step_delay [stepped_edges 2e-9 -50e6] 10e-9 56e-9] 2] * 1e9}]
} -result 2.00

test step-delay-short {a step with too few edges before it fails} -body {
    fit::step_delay [stepped_edges 2e-9 50e6] 2e-9 56e-9
} -returnCodes error -match glob -result {*edges before the step*}

test step-delay-flat {an oscillator that does not move fails} -body {
    fit::step_delay [stepped_edges 2e-9 0] 10e-9 56e-9
} -returnCodes error -match glob -result {*moves by less than*}

test step-delay-garbled {an edge that is no number fails} -body {
    set edges [stepped_edges 2e-9 50e6]
    lset edges 20 nan
    fit::step_delay $edges 10e-9 56e-9
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
