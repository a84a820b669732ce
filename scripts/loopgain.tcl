package provide ortus::loopgain 1.0

namespace eval ::loopgain {}

# Open loop of the charge-pump loop at frequency: Icp K Z(s) / (N s) e^(-s delay), with
# K in Hz/V and Z the filter R + 1/sC1 in parallel with C2. Returns {magnitude phase},
# the phase in degrees and unwrapped below -180.
proc ::loopgain::open_loop {loop frequency} {
    foreach name {icp kvco n r c1 c2 delay} {
        if {![dict exists $loop $name]} {
            error "loopgain: no $name"
        }
        set value [dict get $loop $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "loopgain: $name reads '$value', not a number"
        }
        set $name $value
    }
    foreach name {icp kvco n r c1 c2} {
        if {[set $name] <= 0} {
            error "loopgain: $name must be positive, not [set $name]"
        }
    }
    if {$delay < 0} {
        error "loopgain: a negative delay ($delay) is not a loop"
    }
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $frequency}]
    set tz [expr {$r * $c1}]
    set tp [expr {$r * $c1 * $c2 / ($c1 + $c2)}]
    set magnitude [expr {$icp * $kvco / ($n * $w * $w * ($c1 + $c2))
        * hypot(1, $w * $tz) / hypot(1, $w * $tp)}]
    set phase [expr {-180 + (atan($w * $tz) - atan($w * $tp) - $w * $delay) * 180 / $pi}]
    return [list $magnitude $phase]
}

# unity-gain frequency, by bisection in log frequency between 1 kHz and 1 GHz
proc ::loopgain::crossover {loop} {
    set low 1e3
    set high 1e9
    if {[lindex [open_loop $loop $low] 0] < 1 || [lindex [open_loop $loop $high] 0] > 1} {
        error "loopgain: the loop gain does not cross one between 1 kHz and 1 GHz"
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [open_loop $loop $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# phase margin in degrees at the unity-gain frequency
proc ::loopgain::margin {loop} {
    return [expr {180 + [lindex [open_loop $loop [crossover $loop]] 1]}]
}

# filter for a crossover and gamma: C_tot = Icp K gamma / (N w^2), C2 = C_tot / gamma^2,
# R = gamma / (w C1); as {r c1 c2}
proc ::loopgain::design {icp kvco n crossover gamma} {
    set w [expr {2 * acos(-1) * $crossover}]
    set total [expr {$icp * $kvco * $gamma / ($n * $w * $w)}]
    set c2 [expr {$total / ($gamma * $gamma)}]
    set c1 [expr {$total - $c2}]
    return [list [expr {$gamma / ($w * $c1)}] $c1 $c2]
}
