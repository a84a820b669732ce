package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts drive.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# a ring on a plan of 6 % a band, with tuning slopes of 0.4 /V below and 0.6 /V above 0.6 V
proc ring {band vc} {
    set slope [expr {$vc < 0.6 ? 0.4 : 0.6}]
    return [expr {1e9 * pow(1.06, $band) * exp($slope * ($vc - 0.6))}]
}

proc plan {} {
    set plan [dict create]
    foreach key {{0 lo} {0 mid} {15 mid} {15 hi}} vc {0.35 0.6 0.6 0.85} {
        dict set plan $key [ring [lindex $key 0] $vc]
    }
    return $plan
}

set levels {lo 0.35 mid 0.6 hi 0.85}

# differential sine, 1 ps samples
proc sine {frequency stop {amplitude 0.1}} {
    set times {}
    set values {}
    for {set index 0} {$index * 1e-12 <= $stop} {incr index} {
        set time [expr {$index * 1e-12}]
        lappend times $time
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $frequency * $time)}]
    }
    return [list $times $values]
}

test tune-frequency {four periods between rises 1 and 5 give the frequency} -body {
    set results [drive::tune_results [read_case tune_good.log] {plan_0_lo plan_15_hi}]
    list [near [dict get $results plan_0_lo frequency] 2e9 1] [near [dict get $results plan_15_hi frequency] 4e9 1] \
        [dict get $results plan_15_hi band] [near [dict get $results plan_0_lo swing] 0.1246] \
        [near [dict get $results plan_15_hi bottom] 2.4621] [near [dict get $results plan_0_lo rail] 2.7012]
} -result {1 1 15 1 1 1}

test tune-missing {a point that was run but is not in the log fails} -body {
    drive::tune_results [read_case tune_good.log] {plan_0_lo plan_15_hi plan_0_mid}
} -returnCodes error -match glob -result {*no tune point plan_0_mid*}

test tune-extra {a point in the log that was not run fails} -body {
    drive::tune_results [read_case tune_good.log] {plan_0_lo}
} -returnCodes error -match glob -result {*2 tune points in the log, 1 run*}

test tune-garbled {a nan in a point fails} -body {
    drive::tune_results [read_case tune_garbled.log] {plan_0_lo plan_15_hi}
} -returnCodes error -match glob -result {*tb of plan_15_hi reads 'nan'*}

test tune-short {a line with a field missing fails} -body {
    drive::tune_results [read_case tune_short.log] {plan_0_lo}
} -returnCodes error -match glob -result {*10 fields, expected 12*}

test tune-rail {a last stage above its own rail fails} -body {
    drive::tune_results [string map {" 2.7012" " 2.6001"} [read_case tune_good.log]] {plan_0_lo plan_15_hi}
} -returnCodes error -match glob -result {*not an oscillation*}

test tune-settling {periods 5 % apart fail} -body {
    drive::tune_results [read_case tune_settling.log] {plan_0_lo}
} -returnCodes error -match glob -result {*still settling*}

test period-sine {mean period of a 2.5 GHz sine} -body {
    lassign [sine 2.5e9 10e-9] times values
    lassign [drive::period $times $values 1e-9 9e-9] mean early late
    list [near $mean 400e-12 1e-15] [near $early 400e-12 1e-15] [near $late 400e-12 1e-15]
} -result {1 1 1}

test period-sign {the inverted signal gives the same period, shifted by half} -body {
    lassign [sine 2.5e9 10e-9] times values
    set inverted [lmap value $values {expr {-$value}}]
    near [lindex [drive::period $times $inverted 1e-9 9e-9] 0] 400e-12 1e-15
} -result 1

test period-halves {a run whose rate doubles shows it in its halves} -body {
    set rises {1e-9 2e-9 3e-9 4e-9 5e-9 5.5e-9 6e-9 6.5e-9 7e-9}
    set times {}
    set values {}
    foreach rise $rises next [concat [lrange $rises 1 end] 7.5e-9] {
        set middle [expr {($rise + $next) / 2}]
        lappend times [expr {$rise - 1e-12}] [expr {$rise + 1e-12}] [expr {$middle - 1e-12}] [expr {$middle + 1e-12}]
        lappend values -1 1 1 -1
    }
    lassign [drive::period $times $values 0 8e-9] mean early late
    list [near $mean 0.75e-9 1e-15] [near $early 1e-9 1e-15] [near $late 0.5e-9 1e-15]
} -result {1 1 1}

test period-few {two rises in the window fail} -body {
    lassign [sine 1e9 10e-9] times values
    drive::period $times $values 0.5e-9 2.5e-9
} -returnCodes error -match glob -result {*2 rises*}

test period-garbled {a sample that is no number fails} -body {
    drive::period {0 1e-9 2e-9} {-0.1 x 0.1} 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

test guess-middle {a point on the plan comes back as its band and vc} -body {
    lassign [drive::first_guess [plan] $levels [ring 7 0.62]] band vc slope
    list $band [near $vc 0.62 1e-9] [near $slope 0.6]
} -result {7 1 1}

test guess-below {below a band's middle the lower slope is taken} -body {
    lassign [drive::first_guess [plan] $levels [ring 7 0.58]] band vc slope
    list $band [near $vc 0.58 1e-9] [near $slope 0.4]
} -result {7 1 1}

test guess-clamped {a target below band 0 gives band 0 at the lowest vc} -body {
    lassign [drive::first_guess [plan] $levels 0.5e9] band vc
    list $band [near $vc 0.35]
} -result {0 1}

test guess-missing {a plan without band 15 at the top fails} -body {
    drive::first_guess [dict remove [plan] {15 hi}] $levels 2e9
} -returnCodes error -match glob -result {*band 15, hi vc*}

test aim-bracket {between two points the log frequency is interpolated, in either order} -body {
    set a [list 0.65 [ring 3 0.65]]
    set b [list 0.75 [ring 3 0.75]]
    set target [ring 3 0.72]
    list [near [lindex [drive::aim [list $a $b] $target 5.0 0.35 0.85] 1] 0.72] \
        [near [lindex [drive::aim [list $b $a] $target 5.0 0.35 0.85] 1] 0.72]
} -result {1 1}

test aim-one {from one point the given slope is taken} -body {
    lassign [drive::aim [list [list 0.65 [ring 3 0.65]]] [ring 3 0.7] 0.6 0.35 0.85] kind vc
    list $kind [near $vc 0.7]
} -result {vc 1}

test aim-local {from two points on one side their own slope is taken} -body {
    set points [list [list 0.65 [ring 3 0.65]] [list 0.7 [ring 3 0.7]]]
    near [lindex [drive::aim $points [ring 3 0.8] 6.0 0.35 0.85] 1] 0.8
} -result 1

test aim-clamped {a step past the top of vc stops there} -body {
    drive::aim [list [list 0.8 [ring 3 0.8]]] [ring 7 0.6] 0.6 0.35 0.85
} -result {vc 0.85}

test aim-band-up {the top of vc run and still short asks for the next band up} -body {
    drive::aim [list [list 0.6 [ring 3 0.6]] [list 0.85 [ring 3 0.85]]] [ring 7 0.6] 0.6 0.35 0.85
} -result {band 1}

test aim-band-down {the bottom of vc run and still fast asks for the next band down} -body {
    drive::aim [list [list 0.35 [ring 3 0.35]]] [ring 0 0.6] 0.6 0.35 0.85
} -result {band -1}

test aim-empty {no points fail} -body {
    drive::aim {} 2e9 0.6 0.35 0.85
} -returnCodes error -match glob -result {*no points*}

test swing-window {peak to peak within the window alone} -body {
    near [drive::peak_to_peak {0 1 2 3 4} {0.5 0.1 0.3 0.2 0.9} 1 3] 0.2
} -result 1

test swing-empty {a window without samples fails} -body {
    drive::peak_to_peak {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {*no sample*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
