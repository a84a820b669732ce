package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spur.tcl]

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

cleanupTests
