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

set cases [file join [file dirname [file normalize [info script]]] cases]

# band tables for the search and hold tests: band b sits at 1.0 + 0.1 b GHz at the middle and
# spans 80 MHz either side
proc linear_table {offset} {
    set table {}
    for {set band 0} {$band < 16} {incr band} {
        dict set table $band [expr {(1.0 + 0.1 * $band + $offset) * 1e9}]
    }
    return $table
}
set mid [linear_table 0]
set low_edge [linear_table -0.08]
set high_edge [linear_table 0.08]

test search-nearer-low {a target nearer the lower band keeps it} -body {
    bands::search $mid 1.54e9
} -result 5

test search-nearer-high {a target nearer the upper band takes it} -body {
    bands::search $mid 1.56e9
} -result 6

test search-ends {targets beyond the table land on the end bands} -body {
    list [bands::search $mid 0.5e9] [bands::search $mid 3.0e9]
} -result {0 15}

test search-missing {a table without band 8 fails} -body {
    bands::search [dict remove $mid 8] 1.5e9
} -returnCodes error -match glob -result {*band 8*}

test probes-binary {the search probes 8, 4, 6 and 5 for 1.54 GHz} -body {
    bands::probes $mid 1.54e9
} -result {{8 mid} {4 mid} {6 mid} {5 mid}}

test probes-ends {beyond the table the end band is counted again at its end of vc} -body {
    list [lrange [bands::probes $mid 0.5e9] end-1 end] [lindex [bands::probes $mid 3.0e9] end]
} -result {{{0 mid} {0 lo}} {15 hi}}

test hold-window-known {room above the band that words up to 1.56 GHz can land on} -body {
    lassign [bands::hold_window $low_edge $mid $high_edge 1.42e9 1.58e9 0.01e9] room band side
    list [near $room [expr {100.0 * (1.58 - 1.56) / 1.56}] 1e-9] $band $side
} -result {1 5 up}

test hold-window-no-slack {without slack the room is to the boundary half way between bands} -body {
    lassign [bands::hold_window $low_edge $mid $high_edge 1.42e9 1.58e9 0] room
    near $room [expr {100.0 * (1.58 - 1.55) / 1.55}] 1e-9
} -result 1

test hold-window-narrow-first {a narrow band below the others is the worst} -body {
    set narrow [dict replace $high_edge 4 1.455e9]
    lassign [bands::hold_window $low_edge $mid $narrow 1.42e9 1.58e9 0.01e9] room band side
    list [near $room [expr {100.0 * (1.455 - 1.46) / 1.46}] 1e-9] $band $side
} -result {1 4 up}

test hold-window-narrow-last {a narrow band above the others is the worst} -body {
    set narrow [dict replace $low_edge 6 1.535e9]
    lassign [bands::hold_window $low_edge $mid $high_edge 1.42e9 1.58e9 0.01e9] room_plain
    lassign [bands::hold_window $narrow $mid $high_edge 1.42e9 1.58e9 0.01e9] room band side
    list [near $room [expr {100.0 * (1.54 - 1.535) / 1.54}] 1e-9] $band $side [expr {$room < $room_plain}]
} -result {1 6 down 1}

test hold-window-empty {an empty word range fails} -body {
    bands::hold_window $low_edge $mid $high_edge 1.58e9 1.42e9 0
} -returnCodes error -match glob -result {*empty*}

test hold-window-missing-edge {a reached band without an edge fails} -body {
    bands::hold_window [dict remove $low_edge 5] $mid $high_edge 1.42e9 1.58e9 0
} -returnCodes error -match glob -result {*band 5*}

test hold-window-unreached-edge {bands that no word reaches need no edges} -body {
    set low_part [dict filter $low_edge key 4 5 6]
    set high_part [dict filter $high_edge key 4 5 6]
    lassign [bands::hold_window $low_part $mid $high_part 1.42e9 1.58e9 0.01e9] room band side
    list [near $room [expr {100.0 * (1.58 - 1.56) / 1.56}] 1e-9] $band $side
} -result {1 5 up}

test picked-part {a table run in part picks as the whole one where the picked bands have both neighbours} -body {
    dict keys [bands::picked [dict filter $mid key 3 4 5 6 7] 1.42e9 1.58e9 0.01e9]
} -result {4 5 6}

test picked-end {a band picked at the end of a table run in part fails} -body {
    bands::picked [dict filter $mid key 4 5 6 7] 1.42e9 1.58e9 0.01e9
} -returnCodes error -match glob -result {*band 4 is picked at the end of a table without band 3*}

# hold over temperature, with every band 2 % slower hot than cold
proc scaled {table factor} {
    dict map {band frequency} $table {expr {$frequency * $factor}}
}
proc hold_tables {hot_factor} {
    global mid low_edge high_edge
    dict create -40 [dict create mid $mid lo $low_edge hi $high_edge] \
        125 [dict create mid [scaled $mid $hot_factor] lo [scaled $low_edge $hot_factor] hi [scaled $high_edge $hot_factor]]
}
proc hold_rounded {found} {
    lmap case $found {lreplace $case 2 2 [format %.4f [lindex $case 2]]}
}

test temp-hold-known {searched cold the top of band 5 runs out hot, searched hot the bottom of band 6 runs out cold} -body {
    set found [bands::temp_hold [hold_tables 0.98] 1.42e9 1.58e9 0.01e9]
    list [hold_rounded $found] \
        [near [lindex $found 0 2] [expr {100.0 * (0.98 * 1.58 - 1.56) / 1.56}]] \
        [near [lindex $found 1 2] [expr {100.0 * ((0.98 * 1.55 - 0.01) - 1.52) / (0.98 * 1.55 - 0.01)}]]
} -result {{{-40 125 -0.7436 5 up} {125 -40 -0.7290 6 down}} 1 1}

test temp-hold-order {the tables in the other order give the same cases the other way round} -body {
    set tables [hold_tables 0.98]
    set reversed [dict create 125 [dict get $tables 125] -40 [dict get $tables -40]]
    hold_rounded [bands::temp_hold $reversed 1.42e9 1.58e9 0.01e9]
} -result {{125 -40 -0.7290 6 down} {-40 125 -0.7436 5 up}}

test temp-hold-faster-hot {bands faster hot turn the worst sides over} -body {
    hold_rounded [bands::temp_hold [hold_tables 1.02] 1.42e9 1.58e9 0.01e9]
} -result {{-40 125 -0.6753 6 down} {125 -40 -0.6044 4 up}}

test temp-hold-unreached-drift {an unreached band that drifts most leaves the figure alone} -body {
    set tables [hold_tables 0.98]
    foreach side {mid lo hi} {
        dict set tables 125 $side 0 [expr {0.85 * [dict get $tables -40 $side 0]}]
        dict set tables 125 $side 15 [expr {1.12 * [dict get $tables -40 $side 15]}]
    }
    set drift [bands::drift [dict create -40 [dict get $tables -40 mid] 125 [dict get $tables 125 mid]] 125]
    list [lindex $drift 1] [expr {[lindex $drift 0] > 10}] [hold_rounded [bands::temp_hold $tables 1.42e9 1.58e9 0.01e9]]
} -result {0 1 {{-40 125 -0.7436 5 up} {125 -40 -0.7290 6 down}}}

test temp-hold-missing-hot-edge {a band picked cold without its top edge hot fails} -body {
    set tables [hold_tables 0.98]
    dict set tables 125 hi [dict remove [dict get $tables 125 hi] 5]
    bands::temp_hold $tables 1.42e9 1.58e9 0.01e9
} -returnCodes error -match glob -result {*searched at -40 C and run at 125 C, band 5 has no edge*}

test temp-hold-missing-cold-edge {a band picked hot without its bottom edge cold fails} -body {
    set tables [hold_tables 0.98]
    dict set tables -40 lo [dict remove [dict get $tables -40 lo] 6]
    bands::temp_hold $tables 1.42e9 1.58e9 0.01e9
} -returnCodes error -match glob -result {*searched at 125 C and run at -40 C, band 6 has no edge*}

test temp-hold-other-pick {edges only for the bands picked at their own temperature miss a band picked at the other one, and fail} -body {
    set tables [hold_tables 0.96]
    set cold_picks [dict keys [bands::picked $mid 1.42e9 1.58e9 0.01e9]]
    foreach side {lo hi} {
        dict set tables -40 $side [dict filter [dict get $tables -40 $side] script {band frequency} {expr {$band in $cold_picks}}]
    }
    list $cold_picks [catch {bands::temp_hold $tables 1.42e9 1.58e9 0.01e9} message] $message
} -result {{4 5 6} 1 {bands: searched at 125 C and run at -40 C, band 7 has no edge frequency}}

test temp-hold-search-part {a search table that ends at a picked band fails} -body {
    set tables [hold_tables 0.98]
    dict set tables 125 mid [dict filter [dict get $tables 125 mid] key 4 5 6 7]
    bands::temp_hold $tables 1.42e9 1.58e9 0.01e9
} -returnCodes error -match glob -result {*searched at 125 C and run at -40 C, band 4 is picked at the end*}

test temp-hold-garbled {an edge that is no number fails} -body {
    set tables [hold_tables 0.98]
    dict set tables 125 lo 5 nan
    bands::temp_hold $tables 1.42e9 1.58e9 0.01e9
} -returnCodes error -match glob -result {*band 5 lo at 125 C reads 'nan'*}

test temp-hold-one-temperature {tables at one temperature fail} -body {
    bands::temp_hold [dict remove [hold_tables 0.98] 125] 1.42e9 1.58e9 0.01e9
} -returnCodes error -match glob -result {*two temperatures*}

test temp-hold-no-table {a temperature without its middle table fails} -body {
    set tables [hold_tables 0.98]
    dict unset tables 125 mid
    bands::temp_hold $tables 1.42e9 1.58e9 0.01e9
} -returnCodes error -match glob -result {*no mid table at 125 C*}

test reached-known {words from 1.42 to 1.58 GHz reach bands 4 to 6 with the slack} -body {
    set reach [bands::reached $mid 1.42e9 1.58e9 0.01e9]
    list [dict keys $reach] [lmap value [dict get $reach 5] {format %.3f [expr {$value / 1e9}]}]
} -result {{4 5 6} {1.440 1.560}}

test reached-slack-widens {one count of slack reaches the neighbours of words inside one band} -body {
    list [dict keys [bands::reached $mid 1.46e9 1.54e9 0]] [dict keys [bands::reached $mid 1.46e9 1.54e9 0.01e9]]
} -result {5 {4 5 6}}

test reached-ends {words beyond the table reach the end bands} -body {
    list [dict keys [bands::reached $mid 0.5e9 0.9e9 0]] [dict keys [bands::reached $mid 3.0e9 3.5e9 0]]
} -result {0 15}

test reached-empty {an empty word range fails} -body {
    bands::reached $mid 1.58e9 1.42e9 0
} -returnCodes error -match glob -result {*empty*}

test drift-known {the spread of the worst band over three temperatures} -body {
    lassign [bands::drift {-40 {0 1.0 1 2.0} 27 {0 1.01 1 2.0} 125 {0 1.0 1 1.9}} 27] spread band
    list [near $spread 5.0 1e-9] $band
} -result {1 1}

test drift-worst-first {the worst band first reads the same} -body {
    lassign [bands::drift {-40 {0 1.9 1 1.0} 27 {0 2.0 1 1.01} 125 {0 2.0 1 1.0}} 27] spread band
    list [near $spread 5.0 1e-9] $band
} -result {1 0}

test drift-no-reference {no table at the reference temperature fails} -body {
    bands::drift {-40 {0 1.0} 125 {0 1.1}} 27
} -returnCodes error -match glob -result {*reference*}

test drift-missing-band {a band missing at one temperature fails} -body {
    bands::drift {-40 {0 1.0} 27 {0 1.0 1 2.0}} 27
} -returnCodes error -match glob -result {*band 1*}

test drift-one-temperature {a single temperature fails} -body {
    bands::drift {27 {0 1.0}} 27
} -returnCodes error -match glob -result {*two temperatures*}

# f = 1 + 2 x + x^2 GHz with x = vc - 0.35: 1.3 GHz at x = sqrt(1.3) - 1, slope 2 sqrt(1.3)
proc parabola {vc} {
    set x [expr {$vc - 0.35}]
    expr {1.0 + 2.0 * $x + $x * $x}
}
test lock-point-known {control voltage and slope on a parabola} -body {
    lassign [bands::lock_point {0.35 0.6 0.85} [lmap vc {0.35 0.6 0.85} {parabola $vc}] 1.3] vc slope
    list [near $vc [expr {0.35 + sqrt(1.3) - 1.0}] 1e-9] [near $slope [expr {2.0 * sqrt(1.3)}] 1e-9]
} -result {1 1}

test lock-point-order {points given high to low read the same} -body {
    lassign [bands::lock_point {0.85 0.6 0.35} [lmap vc {0.85 0.6 0.35} {parabola $vc}] 1.3] vc slope
    list [near $vc [expr {0.35 + sqrt(1.3) - 1.0}] 1e-9] [near $slope [expr {2.0 * sqrt(1.3)}] 1e-9]
} -result {1 1}

test lock-point-outside {a frequency beyond the band fails} -body {
    bands::lock_point {0.35 0.6 0.85} [lmap vc {0.35 0.6 0.85} {parabola $vc}] 2.5
} -returnCodes error -match glob -result {*outside*}

test lock-point-falling {a band that falls with vc fails} -body {
    bands::lock_point {0.35 0.6 0.85} {1.5 1.3 1.0} 1.2
} -returnCodes error -match glob -result {*does not rise*}

test lock-point-garbled {a frequency that is no number fails} -body {
    bands::lock_point {0.35 0.6 0.85} {1.0 x 1.5} 1.2
} -returnCodes error -match glob -result {*not a number*}

# three equal stages of gain 4 and a pole at 1 GHz, inverting overall: the phase passes zero
# at sqrt(3) GHz, where the loop gain is 4^3 / 2^3 = 8
proc stages {gain count sign} {
    set rows {}
    for {set step 1} {$step <= 400} {incr step} {
        set frequency [expr {$step * 1e7}]
        set re [expr {$sign * $gain ** $count}]
        set im 0.0
        set s [expr {$frequency / 1e9}]
        for {set k 0} {$k < $count} {incr k} {
            set next_re [expr {($re + $im * $s) / (1.0 + $s * $s)}]
            set im [expr {($im - $re * $s) / (1.0 + $s * $s)}]
            set re $next_re
        }
        lappend rows [list $frequency $re $im]
    }
    return $rows
}

test loop-gain-known {three stages of gain 4 give 8 at sqrt(3) GHz} -body {
    lassign [bands::loop_gain [stages 4.0 2 -1] [stages 4.0 1 1]] gain frequency
    list [near $gain 8.0 0.05] [near $frequency [expr {sqrt(3.0) * 1e9}] 5e6]
} -result {1 1}

test loop-gain-order {the two partial loops in either order read the same} -body {
    lassign [bands::loop_gain [stages 4.0 1 1] [stages 4.0 2 -1]] gain
    near $gain 8.0 0.05
} -result 1

test loop-gain-latch {a loop that does not invert at dc cannot oscillate and fails} -body {
    bands::loop_gain [stages 4.0 2 1] [stages 4.0 1 1]
} -returnCodes error -match glob -result {*never passes zero*}

test loop-gain-lengths {tables of unequal length fail} -body {
    bands::loop_gain [lrange [stages 4.0 2 -1] 0 10] [stages 4.0 1 1]
} -returnCodes error -match glob -result {*equal length*}

test loop-gain-garbled {a value that is no number fails} -body {
    bands::loop_gain [lreplace [stages 4.0 2 -1] 5 5 {6e7 nan 0.0}] [stages 4.0 1 1]
} -returnCodes error -match glob -result {*not a number*}

test read-ratio-good {real and imaginary parts from the second and fourth columns} -body {
    bands::read_ratio [file join $cases ratio_good.txt]
} -result {{1.0000000000e+09 2.0000000000e+00 -1.0000000000e+00} {2.0000000000e+09 1.5000000000e+00 -2.0000000000e+00} {3.0000000000e+09 1.0000000000e+00 -2.5000000000e+00}}

test read-ratio-garbled {a nan fails} -body {
    bands::read_ratio [file join $cases ratio_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-ratio-one-row {a single row fails} -body {
    bands::read_ratio [file join $cases ratio_one_row.txt]
} -returnCodes error -match glob -result {*fewer than two*}

test read-ratio-columns {three columns fail} -body {
    bands::read_ratio [file join $cases ratio_three_columns.txt]
} -returnCodes error -match glob -result {*four columns*}

test read-ratio-missing {a missing file fails} -body {
    bands::read_ratio [file join $cases no_such_ratio.txt]
} -returnCodes error -match glob -result {*no such file*}


# retries and shunts
test retry-op-restep {an operating point failed from zero under KLU steps from zero again at 20, then 15 iterations a step, and keeps its shunt} -body {
    list [bands::retry {{{3 lo 125 2.0e9} op 1e12 zero_klu}} {} 1.5] [bands::retry {{{3 lo 125 2.0e9} op 1e9 zero_klu}} {} 1.5] \
        [bands::retry {{{3 lo 125 2.0e9} op 1e12 step20_klu}} {} 1.5]
} -result {{{1e12 step20_klu {3 lo 125 2.0e9}}} {{1e9 step20_klu {3 lo 125 2.0e9}}} {{1e12 step15_klu {3 lo 125 2.0e9}}}}

test retry-op-near {an operating point failed in one gmin step from the nodesets takes the sparse solver's Newton pass from them and keeps its shunt} -body {
    bands::retry {{{3 lo 27 2.0e9} op 1e12 near_klu}} {} 1.5
} -result {{1e12 seeds_sparse {3 lo 27 2.0e9}}}

test retry-op-seeds {a failed operating point after the third stepping, or from the sparse solver's nodesets, starts from a probe under KLU and keeps its shunt} -body {
    list [bands::retry {{{3 lo 125 2.0e9} op 1e12 step15_klu}} {} 1.5] [bands::retry {{{3 lo 27 2.0e9} op 1e12 seeds_sparse}} {} 1.5]
} -result {{{1e12 seeds_klu {3 lo 125 2.0e9}}} {{1e12 seeds_klu {3 lo 27 2.0e9}}}}

test retry-op-chain {the retries of one operating point go from zero to two more steppings, the probe's nodesets, 1 Gohm, the sparse solver from zero with 1 Tohm and 1 Gohm, then an error} -body {
    set entry {{3 lo 125 2.0e9} op 1e12 zero_klu}
    set methods {}
    while {![catch {bands::retry [list $entry] {} 1.5} again]} {
        lassign [lindex $again 0] shunt method point
        lappend methods [list $shunt $method]
        set entry [list $point op $shunt $method]
    }
    list $methods [string match {*finds no operating point with 1e+09 ohm shunts (zero_sparse)*} $again]
} -result {{{1e12 step20_klu} {1e12 step15_klu} {1e12 seeds_klu} {1e9 seeds_klu} {1e12 zero_sparse} {1e9 zero_sparse}} 1}

test retry-op-shunt {an operating point failed from the probe's nodesets with 1 Tohm shunts runs with 1 Gohm} -body {
    bands::retry {{{3 lo 125 2.0e9} op 1e12 seeds_klu}} {} 1.5
} -result {{1e9 seeds_klu {3 lo 125 2.0e9}}}

test retry-op-again {an operating point failed from the probe's nodesets with 1 Gohm shunts steps from zero under the sparse solver with 1 Tohm} -body {
    bands::retry {{{3 lo 125 2.0e9} op 1e9 seeds_klu}} {} 1.5
} -result {{1e12 zero_sparse {3 lo 125 2.0e9}}}

test retry-op-sparse-from-zero {a failed operating point from zero under the sparse solver fails} -body {
    bands::retry {{{0 lo 125 1.1e9} op 1e9 zero_sparse}} {} 1.5
} -returnCodes error -match glob -result {*band 0 lo at 125 C finds no operating point*}

test retry-keeps-shunt {a stopped, a short and a settling point keep their shunts and methods} -body {
    bands::retry {{{4 hi 125 3.0e9} stopped 1e9 seeds_klu} {{5 mid 27 2.0e9} short 1e12 seeds_sparse}} \
        {{{6 lo 125} 2.5e9 1.0 1e9 zero_klu} {{7 lo 27} 2.6e9 1.667 1e12 seeds_sparse}} 2.0
} -result {{1e9 seeds_klu {4 hi 125 3.0e9 2.0}} {1e12 seeds_sparse {5 mid 27 1400000000.0}} {1e9 zero_klu {6 lo 125 2.5e9 1.0}} {1e12 seeds_sparse {7 lo 27 2.6e9 1.667}}}

test retry-short-slower {a short point is sized for a slower oscillator, not a faster one} -body {
    lindex [bands::retry {{{5 mid 27 2.0e9} short 1e12 seeds_sparse}} {} 1.5] 0 2 3
} -result 1400000000.0

test retry-nothing {no failures give no retry} -body {
    bands::retry {} {} 1.5
} -result {}

test retry-unknown-reason {an unknown reason fails} -body {
    bands::retry {{{3 lo 125 2.0e9} late 1e12 zero_klu}} {} 1.5
} -returnCodes error -match glob -result {*unknown reason 'late'*}

test retry-garbled {a failed entry without its method fails} -body {
    bands::retry {{{3 lo 125 2.0e9} op 1e12}} {} 1.5
} -returnCodes error -match glob -result {*needs point, reason, shunt and method*}

test retry-garbled-shunt {a shunt that is no number fails} -body {
    bands::retry {{{3 lo 125 2.0e9} stopped x zero_klu}} {} 1.5
} -returnCodes error -match glob -result {*shunt 'x'*}

test retry-unknown-method {an unknown method fails} -body {
    bands::retry {{{3 lo 125 2.0e9} op 1e9 klu}} {} 1.5
} -returnCodes error -match glob -result {*method 'klu'*}

test mixed-one-shunt {tables that each hold one shunt need nothing} -body {
    bands::mixed {{0 lo 125} 1e9 {1 lo 125} 1e9 {0 hi 125} 1e12 {0 lo 27} 1e12}
} -result {}

test mixed-later {a 1 Gohm point makes the rest of its table run again, whatever the order} -body {
    list [bands::mixed {{0 lo 125} 1e12 {1 lo 125} 1e9 {2 lo 125} 1e12 {0 hi 125} 1e12}] \
        [bands::mixed {{1 lo 125} 1e9 {2 lo 125} 1e12 {0 lo 125} 1e12 {0 hi 125} 1e12}]
} -result {{{0 lo 125} {2 lo 125}} {{0 lo 125} {2 lo 125}}}

test mixed-temperatures {the same side at another temperature is another table} -body {
    bands::mixed {{0 lo 125} 1e9 {0 lo -40} 1e12 {1 lo -40} 1e12}
} -result {}

test mixed-garbled {a shunt that is no number fails} -body {
    bands::mixed {{0 lo 125} 1e9 {1 lo 125} big}
} -returnCodes error -match glob -result {*garbled*}

test uniform-groups {rerun points are grouped by table, with their frequencies as guesses, whatever the order} -body {
    set frequencies {{2 mid_droop 125} 2.1e9 {3 mid_droop 125} 2.2e9 {3 lo 125} 1.9e9 {3 mid_droop -40} 2.3e9}
    list [bands::uniform_groups {{3 mid_droop 125} {3 lo 125} {2 mid_droop 125}} $frequencies] \
        [bands::uniform_groups {{2 mid_droop 125} {3 lo 125} {3 mid_droop 125}} $frequencies]
} -result [lrepeat 2 {{lo 125 {{3 lo 125 1.9e9}}} {mid_droop 125 {{2 mid_droop 125 2.1e9} {3 mid_droop 125 2.2e9}}}}]

test uniform-groups-temperatures {the same side at two temperatures makes two groups} -body {
    llength [bands::uniform_groups {{3 mid_droop 125} {3 mid_droop -40}} {{3 mid_droop 125} 2.2e9 {3 mid_droop -40} 2.3e9}]
} -result 2

test uniform-groups-none {no rerun gives no group} -body {
    bands::uniform_groups {} {{3 lo 125} 1.9e9}
} -result {}

test uniform-groups-missing {a rerun point without a frequency fails} -body {
    bands::uniform_groups {{3 lo 125}} {{3 hi 125} 1.9e9}
} -returnCodes error -match glob -result {*band 3 lo at 125 C has no frequency*}

test uniform-groups-garbled {a garbled key or frequency fails} -body {
    list [catch {bands::uniform_groups {{3 lo}} {{3 lo} 1.9e9}}] [catch {bands::uniform_groups {{3 lo 125}} {{3 lo 125} fast}}]
} -result {1 1}

# singular-matrix warnings of KLU inside a stepping
proc log_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test stepping-completed {warnings inside a stepping that completed are dropped, the rest stays} -body {
    set text [bands::drop_stepping_warnings [log_case stepping_completed.log]]
    list [regexp -all {singular matrix} $text] [regexp -all -line {^@point 1 lo 125 } $text] \
        [regexp -all {received NaN} $text] [llength [split $text \n]]
} -result {0 1 1 7}

test stepping-failed {warnings inside a stepping that failed stay} -body {
    regexp -all {singular matrix} [bands::drop_stepping_warnings [log_case stepping_failed.log]]
} -result 2

test stepping-recovered {warnings of failed steppings before one that completed are dropped} -body {
    set text [bands::drop_stepping_warnings [log_case stepping_recovered.log]]
    list [regexp -all {singular matrix} $text] [regexp -all {stepping failed} $text] [regexp -all -line {^@point 2 mid 125 } $text]
} -result {0 2 1}

test stepping-outside {a warning after the stepping completed stays} -body {
    regexp -all {singular matrix} [bands::drop_stepping_warnings [log_case stepping_outside.log]]
} -result 1

test stepping-plain {a log without stepping comes back unchanged} -body {
    set text "line one\nWarning: singular matrix:  check node a\n@begin end"
    string equal [bands::drop_stepping_warnings $text] $text
} -result 1

set failed $::tcltest::numTests(Failed)
# a geometric middle table, 2.0 GHz at band 0 and 6.5 % a band
proc geometric {bands} {
    set table [dict create]
    foreach band $bands {
        dict set table $band [expr {2.0e9 * 1.065 ** $band}]
    }
    return $table
}

test needs-empty {an empty table needs the top bit first} -body {
    bands::search_needs {} 2.437e9
} -result 8

test needs-path {each measured probe leads to the next bit} -body {
    list [bands::search_needs [geometric {8}] 2.437e9] [bands::search_needs [geometric {8 4}] 2.437e9] \
        [bands::search_needs [geometric {8 4 2}] 2.437e9]
} -result {4 2 3}

test needs-done {the whole path leaves nothing to run, and the search settles} -body {
    set table [geometric {8 4 2 3}]
    list [bands::search_needs $table 2.437e9] [bands::search $table 2.437e9]
} -result {{} 3}

test needs-bottom {a word below band 1 needs band 0} -body {
    bands::search_needs [geometric {8 4 2 1}] 2.01e9
} -result 0

test needs-top {a word above band 15 needs nothing past the top} -body {
    bands::search_needs [geometric {8 12 14 15}] 6e9
} -result {}

cleanupTests
exit [expr {$failed > 0}]
