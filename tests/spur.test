package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spur.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts fracspur_table.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# 1 GHz/V and 20 uV at 100 MHz give an index of 2e-4, so each sideband is 1e-4 of the carrier
test fm-known {a known spur, where 10 log or a missing half would be 40 or 6 dB off} -body {
    near [spur::fm_dbc 1e9 20e-6 100e6] -80.0 0.01
} -result 1

test fm-doubles {twice the amplitude adds 6.02 dB} -body {
    near [expr {[spur::fm_dbc 1e9 40e-6 100e6] - [spur::fm_dbc 1e9 20e-6 100e6]}] 6.0206 1e-3
} -result 1

test fm-reference {twice the reference takes 6.02 dB off} -body {
    near [expr {[spur::fm_dbc 1e9 20e-6 100e6] - [spur::fm_dbc 1e9 20e-6 200e6]}] 6.0206 1e-3
} -result 1

test fm-zero {a zero ripple fails, since no spur has minus infinity dBc} -body {
    spur::fm_dbc 1e9 0 100e6
} -returnCodes error -match glob -result {*must all be positive*}

test fm-negative-gain {a negative gain fails} -body {
    spur::fm_dbc -1e9 20e-6 100e6
} -returnCodes error -match glob -result {*must all be positive*}

test fm-garbled {an amplitude that is no number fails} -body {
    spur::fm_dbc 1e9 20e-6x 100e6
} -returnCodes error -match glob -result {*not a number*}

test gain-known {the line through two points gives the gain and the lock vc} -body {
    lassign [spur::local_gain 0.55 2.40e9 0.65 2.49e9 2.445e9 0.05] vc gain inside
    list [near $vc 0.60 1e-9] [near $gain 0.9e9 1] $inside
} -result {1 1 1}

test gain-outside {a lock vc more than a step beyond the pair is flagged} -body {
    lassign [spur::local_gain 0.55 2.40e9 0.65 2.49e9 2.60e9 0.05] vc gain inside
    list [near $vc 0.7722 1e-3] $inside
} -result {1 0}

test gain-below {a lock vc a step below the first point still counts} -body {
    lindex [spur::local_gain 0.55 2.40e9 0.65 2.49e9 2.355e9 0.05] 2
} -result 1

test gain-order {points given high vc first fail} -body {
    spur::local_gain 0.65 2.49e9 0.55 2.40e9 2.445e9 0.05
} -returnCodes error -match glob -result {*not in rising order*}

test gain-falling {a band that falls with vc fails} -body {
    spur::local_gain 0.55 2.49e9 0.65 2.40e9 2.445e9 0.05
} -returnCodes error -match glob -result {*does not rise*}

test gain-garbled {a frequency that is no number fails} -body {
    spur::local_gain 0.55 nan 0.65 2.49e9 2.445e9 0.05
} -returnCodes error -match glob -result {*not a number*}

test worst-last {the highest spur is picked when it comes last} -body {
    spur::worst {20.0 -88.06 24.37 -86.38 28.0 -85.91}
} -result {28.0 -85.91}

test worst-first {the highest spur is picked when it comes first} -body {
    spur::worst {28.0 -85.91 24.37 -86.38 20.0 -88.06}
} -result {28.0 -85.91}

test worst-empty {nothing to pick from fails} -body {
    spur::worst {}
} -returnCodes error -match glob -result {*no spur*}

test worst-garbled {a level that is no number fails} -body {
    spur::worst {20.0 -88.06 24.37 failed}
} -returnCodes error -match glob -result {*not a number*}

test figures-read {the ripple part's figures are read} -body {
    set values [spur::figures [case_text spur_ripple.log] {ripple_mv ripple_fund_uv}]
    list [dict get $values ripple_mv] [dict get $values ripple_fund_uv]
} -result {0.1775 10.8276}

test figures-missing {a gain that the part did not print fails} -body {
    spur::figures [case_text spur_gain_missing.log] {kvco_w20_mhz_per_v kvco_w28_mhz_per_v}
} -returnCodes error -match glob -result {*no kvco_w28_mhz_per_v*}

test figures-garbled {a garbled gain fails} -body {
    spur::figures [case_text spur_gain_garbled.log] {kvco_w2437_mhz_per_v}
} -returnCodes error -match glob -result {*not a number*}

test figures-twice {a figure printed twice fails} -body {
    spur::figures "ripple_mv = 0.17\nripple_mv = 0.18\n" {ripple_mv}
} -returnCodes error -match glob -result {*printed twice*}

# the recorded parts of bench spur at tt give its figure
test chain-recorded {the recorded parts give the worst word and its spur} -body {
    set ripple [spur::figures [case_text spur_ripple.log] {ripple_fund_uv}]
    set gain [spur::figures [case_text spur_gain.log] {kvco_w20_mhz_per_v kvco_w2437_mhz_per_v kvco_w28_mhz_per_v}]
    set levels [dict create]
    foreach word {20 2437 28} {
        dict set levels $word [spur::fm_dbc [expr {[dict get $gain kvco_w${word}_mhz_per_v] * 1e6}] \
            [expr {[dict get $ripple ripple_fund_uv] * 1e-6}] 100e6]
    }
    lassign [spur::worst $levels] word level
    list $word [format %.2f $level]
} -result {28 -85.91}

# a record of count samples with tones {bin amplitude ...}, each on its own bin
proc tones {count pairs {slope 0.0}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {$slope * $i}]
        foreach {bin amplitude} $pairs {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $i / $count + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

test spectrum-known {a tone on its bin reads its amplitude, and 20 mrad reads -40 dBc} -body {
    set amplitudes [spur::spectrum [tones 512 {8 0.02}] 20]
    list [near [lindex $amplitudes 7] 0.02 1e-9] [near [spur::phase_dbc [lindex $amplitudes 7]] -40.0 1e-6]
} -result {1 1}

test spectrum-neighbours {a tone's neighbours hold half its amplitude under the Hann window, and far bins nothing} -body {
    set amplitudes [spur::spectrum [tones 512 {8 0.02}] 20]
    list [near [lindex $amplitudes 6] 0.01 1e-9] [near [lindex $amplitudes 8] 0.01 1e-9] [expr {[lindex $amplitudes 15] < 1e-12}]
} -result {1 1 1}

test largest-last {the larger tone is picked when it lies above the smaller} -body {
    lassign [spur::largest_bin [spur::spectrum [tones 512 {5 0.01 12 0.03}] 30]] bin amplitude
    list $bin [near $amplitude 0.03 1e-9]
} -result {12 1}

test largest-first {the larger tone is picked when it lies below the smaller} -body {
    lassign [spur::largest_bin [spur::spectrum [tones 512 {5 0.03 12 0.01}] 30]] bin amplitude
    list $bin [near $amplitude 0.03 1e-9]
} -result {5 1}

test detrend-ramp {a ramp under a tone is taken off and the tone stays} -body {
    set amplitudes [spur::spectrum [spur::detrend [tones 512 {8 0.02} 0.5]] 20]
    list [near [lindex $amplitudes 7] 0.02 2e-4] [expr {[lindex $amplitudes 1] < 1e-3}]
} -result {1 1}

test detrend-short {two samples are too few} -body {
    spur::detrend {1.0 2.0}
} -returnCodes error -match glob -result {*too few*}

test spectrum-bins {bins up to half the record and beyond fail} -body {
    spur::spectrum [tones 64 {4 0.1}] 32
} -returnCodes error -match glob -result {*bins 1 to 32*}

test spectrum-garbled {a sample that is no number fails} -body {
    spur::spectrum [lreplace [tones 64 {4 0.1}] 10 10 nan] 8
} -returnCodes error -match glob -result {*not a number*}

test phase-zero {a zero tone fails} -body {
    spur::phase_dbc 0
} -returnCodes error -match glob -result {*phase amplitude of 0*}

test resample-line {a line read between its samples} -body {
    spur::resample {0.0 1.0 2.0 4.0} {0.0 2.0 4.0 8.0} 0.5 1.0 3
} -result {1.0 3.0 5.0}

test resample-outside {a window past the run fails} -body {
    spur::resample {0.0 1.0 2.0} {0.0 1.0 2.0} 0.5 1.0 3
} -returnCodes error -match glob -result {*outside the run*}

test resample-lengths {unequal times and values fail} -body {
    spur::resample {0.0 1.0 2.0} {0.0 1.0} 0.0 1.0 2
} -returnCodes error -match glob -result {*3 times and 2 values*}

test resample-garbled {a value that is no number fails} -body {
    spur::resample {0.0 1.0 2.0} {0.0 x 2.0} 0.0 0.5 3
} -returnCodes error -match glob -result {*not a number*}

# an oscillator phase in cycles at 2.4 GHz with 10 mrad at 1.5625 MHz, read as bench fracspur
# reads it, over 256 reference cycles on a 1 ns grid
test chain-phase {a known phase tone on a carrier gives its spur at its offset} -body {
    set pi [expr {acos(-1)}]
    set word 24.015625
    set times {}
    set cycles {}
    for {set i 0} {$i <= 2700} {incr i} {
        set time [expr {$i * 1e-9}]
        lappend times $time
        lappend cycles [expr {$word * 1e8 * $time + 0.01 / (2 * $pi) * sin(2 * $pi * 1.5625e6 * $time)}]
    }
    set samples [spur::resample $times $cycles 100e-9 1e-9 2560]
    set phase {}
    set i 0
    foreach value $samples {
        lappend phase [expr {2 * $pi * ($value - $word * 1e8 * (100e-9 + $i * 1e-9))}]
        incr i
    }
    lassign [spur::largest_bin [spur::spectrum [spur::detrend $phase] 255]] bin amplitude
    list $bin [near [spur::phase_dbc $amplitude] -46.02 0.05]
} -result {4 1}

test sweep-rows {the sweep's log gives each word, the failed one too, in order} -body {
    lmap row [spur::sweep_rows [case_text fracspur_sweep.log]] {lrange $row 0 1}
} -result {{24.015625 7} {24.5078125 failed} {24.03125 7}}

test sweep-garbled {a garbled spur in the sweep's log fails} -body {
    spur::sweep_rows [case_text fracspur_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test sweep-empty {a log without a word fails} -body {
    spur::sweep_rows "spectrum of the output phase\n"
} -returnCodes error -match glob -result {*no word*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
