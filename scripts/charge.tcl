package provide ortus::charge 1.0

namespace eval ::charge {
    # a cycle reaches this share of the period ahead of its reference edge, so that offsets
    # of either sign up to 3.5 ns fit a 10 ns period
    variable reach 0.4
}

proc ::charge::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "charge: $what holds '$value', not a number"
        }
    }
}

# Reference and feedback edges of a train, as {ref fb offset measured} a cycle. Every measured
# offset follows history cycles of alternating sign, the last of them opposite to it.
proc ::charge::train {offsets history swing period first} {
    numbers [concat $offsets [list $swing $period $first]] "the train"
    if {![string is integer -strict $history] || $history < 0} {
        error "charge: '$history' history cycles"
    }
    if {[llength $offsets] == 0} {
        error "charge: a train needs an offset"
    }
    foreach offset [concat $offsets [list $swing]] {
        if {abs($offset) >= $::charge::reach * $period} {
            error "charge: offset $offset is not within $::charge::reach of the period $period"
        }
    }
    set cycles {}
    set index 0
    foreach offset $offsets {
        set sign [expr {$offset < 0 ? 1 : -1}]
        if {$history % 2 == 0} {
            set sign [expr {-$sign}]
        }
        for {set cycle 0} {$cycle < $history} {incr cycle} {
            set ref [expr {$first + $index * $period}]
            lappend cycles [list $ref [expr {$ref + $sign * $swing}] [expr {$sign * $swing}] 0]
            set sign [expr {-$sign}]
            incr index
        }
        set ref [expr {$first + $index * $period}]
        lappend cycles [list $ref [expr {$ref + $offset}] $offset 1]
        incr index
    }
    return $cycles
}

# Net charge of each reference cycle, as {offset charge} with offset = fb - ref. A cycle runs
# for a period from reach before its reference edge, and takes the feedback edge nearest its
# reference edge, which must lie within reach.
proc ::charge::cycles {times currents ref_edges fb_edges period} {
    numbers [list $period] "the period"
    numbers $ref_edges "the reference edges"
    numbers $fb_edges "the feedback edges"
    if {[llength $times] != [llength $currents] || [llength $times] < 2} {
        error "charge: [llength $times] times against [llength $currents] currents"
    }
    if {[llength $ref_edges] == 0} {
        error "charge: no reference edge"
    }
    set result {}
    foreach ref $ref_edges {
        set fb {}
        foreach edge $fb_edges {
            if {$fb eq {} || abs($edge - $ref) < abs($fb - $ref)} {
                set fb $edge
            }
        }
        if {$fb eq {} || abs($fb - $ref) >= $::charge::reach * $period} {
            error "charge: no feedback edge within $::charge::reach of a period of the reference edge at $ref"
        }
        set start [expr {$ref - $::charge::reach * $period}]
        lappend result [list [expr {$fb - $ref}] [integral $times $currents $start [expr {$start + $period}]]]
    }
    return $result
}

# trapezoidal integral over [start, stop], the ends interpolated
proc ::charge::integral {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "charge: window $start to $stop lies outside the run"
    }
    set first [lsearch -sorted -real -bisect $times $start]
    set points [list $start [value $times $values $start]]
    for {set index [expr {$first + 1}]} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time >= $stop} {
            break
        }
        set value [lindex $values $index]
        numbers [list $time $value] "the run"
        if {$time < [lindex $points end-1]} {
            error "charge: time runs backwards at $time"
        }
        lappend points $time $value
    }
    lappend points $stop [value $times $values $stop]
    set sum 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq {}} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $sum
}

proc ::charge::value {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    set index [expr {max(0, min($index, [llength $times] - 2))}]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    numbers [list $t0 $t1 $v0 $v1] "the run"
    if {$t1 <= $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# points are {nominal offset charge}; the scale is the mean size of the charge at -1 and +1 ns
proc ::charge::scale {points} {
    set sizes {}
    foreach nominal {-1e-9 1e-9} {
        set point [at $points $nominal]
        lappend sizes [expr {abs([lindex $point 2])}]
    }
    set scale [expr {([lindex $sizes 0] + [lindex $sizes 1]) / 2}]
    if {$scale <= 0} {
        error "charge: no charge at 1 ns to scale by"
    }
    return $scale
}

proc ::charge::at {points nominal} {
    set found {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "charge: point '$point' is not {nominal offset charge}"
        }
        numbers $point "a point"
        if {abs([lindex $point 0] - $nominal) < 1e-13} {
            if {$found ne {}} {
                error "charge: two points at $nominal s"
            }
            set found $point
        }
    }
    if {$found eq {}} {
        error "charge: no point at $nominal s"
    }
    return $found
}

# largest distance of any point from the straight line through the -1 and +1 ns points, in %
# of the scale, as {nominal percent}
proc ::charge::linearity {points} {
    set scale [scale $points]
    lassign [at $points -1e-9] -> x0 y0
    lassign [at $points 1e-9] -> x1 y1
    if {$x1 <= $x0} {
        error "charge: the +1 ns point lies at $x1 s, before the -1 ns point at $x0 s"
    }
    set worst {}
    foreach point $points {
        lassign $point nominal offset charge
        set line [expr {$y0 + ($y1 - $y0) * ($offset - $x0) / ($x1 - $x0)}]
        set deviation [expr {100.0 * abs($charge - $line) / $scale}]
        if {$worst eq {} || $deviation > [lindex $worst 1]} {
            set worst [list $nominal $deviation]
        }
    }
    return $worst
}

# largest difference of the model's charge from the transistors' at equal nominal offsets, in %
# of the transistors' scale, as {nominal percent}
proc ::charge::difference {transistors model} {
    set scale [scale $transistors]
    if {[llength $model] != [llength $transistors]} {
        error "charge: [llength $model] model points against [llength $transistors] transistor points"
    }
    set worst {}
    foreach point $transistors {
        set nominal [lindex $point 0]
        set other [at $model $nominal]
        set difference [expr {100.0 * abs([lindex $other 2] - [lindex $point 2]) / $scale}]
        if {$worst eq {} || $difference > [lindex $worst 1]} {
            set worst [list $nominal $difference]
        }
    }
    return $worst
}

# Where a source pulling vc toward a level comes to rest: the zero crossing of its current
# into vc over a rising sweep of vc, and its resistance there, as {level resistance}
proc ::charge::rest {volts currents} {
    numbers $volts "the sweep"
    numbers $currents "the currents"
    if {[llength $volts] != [llength $currents] || [llength $volts] < 2} {
        error "charge: [llength $volts] sweep points against [llength $currents] currents"
    }
    set found {}
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        if {$v1 <= $v0} {
            error "charge: the sweep does not rise at $v1 V"
        }
        if {$i0 > 0 && $i1 <= 0} {
            set level [expr {$v0 + $i0 * ($v1 - $v0) / ($i0 - $i1)}]
            set found [list $level [expr {($v1 - $v0) / ($i0 - $i1)}]]
        } elseif {$i0 <= 0 && $i1 > 0} {
            error "charge: the current pushes vc away from a level near $v0 V"
        }
    }
    if {$found eq {}} {
        error "charge: the current never falls through zero from [lindex $volts 0] to [lindex $volts end] V"
    }
    return $found
}

# Time constant of poles equal poles that give a response re + j im at frequency its phase lag,
# the response being of sign (1 or -1) at low frequency
proc ::charge::lag_tau {sign re im frequency poles} {
    numbers [list $re $im $frequency] "the response"
    if {$sign ni {1 -1} || ![string is integer -strict $poles] || $poles < 1 || $frequency <= 0} {
        error "charge: a lag needs a sign of 1 or -1, a count of poles and a frequency"
    }
    set lag [expr {-atan2($sign * $im, $sign * $re)}]
    if {$lag <= 0 || $lag / $poles >= acos(-1) / 2} {
        error "charge: a phase lag of [format %.1f [expr {$lag * 180 / acos(-1)}]] degrees fits no $poles poles"
    }
    return [expr {tan($lag / $poles) / (2 * acos(-1) * $frequency)}]
}

# capacitance from the current re + j im that a 1 V source drives into a node at frequency
proc ::charge::capacitance {re im frequency} {
    numbers [list $re $im $frequency] "the response"
    if {$frequency <= 0} {
        error "charge: frequency $frequency"
    }
    set value [expr {abs($im) / (2 * acos(-1) * $frequency)}]
    if {$value == 0 || abs($re) > abs($im)} {
        error "charge: a response of $re + j $im A is no capacitance"
    }
    return $value
}

# The x in [low, high] at which command x returns target, for a command monotonic in x, by
# bisection in log x until the bracket is within tolerance (a ratio)
proc ::charge::solve {command low high target tolerance} {
    numbers [list $low $high $target $tolerance] "the bracket"
    if {$low <= 0 || $high <= $low || $tolerance <= 1} {
        error "charge: a bracket of $low to $high with a ratio of $tolerance"
    }
    set at_low [expr {[{*}$command $low] - $target}]
    set at_high [expr {[{*}$command $high] - $target}]
    if {$at_low * $at_high > 0} {
        error "charge: no solution from $low to $high"
    }
    while {$high / $low > $tolerance} {
        set middle [expr {sqrt($low * $high)}]
        set at_middle [expr {[{*}$command $middle] - $target}]
        if {$at_middle * $at_low > 0} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
            set at_high $at_middle
        }
    }
    return [expr {abs($at_low) < abs($at_high) ? $low : $high}]
}
