package provide ortus::balance 1.0

namespace eval ::balance {}

# least squares line through {x y x y ...}, as {slope intercept}
proc ::balance::line_fit {points} {
    if {[llength $points] % 2} {
        error "balance: odd number of coordinates"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "balance: point '$x $y' is not a number"
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $denominator <= 0} {
        error "balance: offsets did not move"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# offset where the charge reaches zero, from one point and the slope
proc ::balance::zero {offset charge slope} {
    if {$slope == 0} {
        error "balance: zero charge slope"
    }
    return [expr {$offset - $charge / $slope}]
}

# next search step and the slope it used, as {step slope}
# The first step follows the nominal slope and is at least minimum long. Later steps follow
# the slope fitted through every point so far.
proc ::balance::next_step {points nominal minimum} {
    if {[llength $points] < 2} {
        error "balance: no point yet"
    }
    set charge [lindex $points end]
    if {[llength $points] == 2} {
        set step [expr {-$charge / $nominal}]
        if {abs($step) < $minimum} {
            set step [expr {$step < 0 ? -$minimum : $minimum}]
        }
        return [list $step $nominal]
    }
    set slope [lindex [line_fit $points] 0]
    return [list [expr {-$charge / $slope}] $slope]
}

# where a level's search starts, from the zeros found so far; the levels are
# visited at the middle of the range, then one end, then the other end, which
# a straight line through the first two puts at twice the middle less the end
proc ::balance::start {zeros} {
    switch [llength $zeros] {
        0 {return 0.0}
        1 {return [lindex $zeros 0]}
        2 {return [expr {2 * [lindex $zeros 0] - [lindex $zeros 1]}]}
        default {error "balance: [llength $zeros] earlier zeros, at most 2 expected"}
    }
}

# the point of {x y x y ...} nearest to zero charge, as {x y}
proc ::balance::nearest {points} {
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "balance: no points, or an odd number of coordinates"
    }
    set best {}
    foreach {x y} $points {
        if {$best eq {} || abs($y) < abs([lindex $best 1])} {
            set best [list $x $y]
        }
    }
    return $best
}
