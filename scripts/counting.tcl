package provide ortus::counting 1.0

namespace eval ::counting {}

# cycles more than half a period away from 4 periods (5 where stepped), as start, length in
# periods and expected length
proc ::counting::errors {cycles period} {
    set wrong {}
    foreach cycle $cycles {
        set expected [expr {4 + [dict get $cycle stepped]}]
        set periods [expr {[dict get $cycle length] / $period}]
        if {abs($periods - $expected) > 0.5} {
            lappend wrong [dict get $cycle start] $periods $expected
        }
    }
    return $wrong
}

# shortest high or low time, in periods
proc ::counting::shortest_pulse {cycles period} {
    if {[llength $cycles] == 0} {
        error "counting: no cycles"
    }
    set shortest {}
    foreach cycle $cycles {
        foreach side {high low} {
            set ratio [expr {[dict get $cycle $side] / $period}]
            if {$shortest eq {} || $ratio < $shortest} {
                set shortest $ratio
            }
        }
    }
    return $shortest
}

# with k running 0, 1, 2, 3, every 16 cycles in a row hold 6 stepped ones, in runs of 1, 2 and 3;
# returns the runs, or fails
proc ::counting::step_runs {flags} {
    if {[llength $flags] < 16} {
        error "counting: [llength $flags] cycles, 16 needed to see every k"
    }
    foreach flag $flags {
        if {$flag ni {0 1}} {
            error "counting: step flag '$flag' is not 0 or 1"
        }
    }
    for {set first 0} {$first + 16 <= [llength $flags]} {incr first} {
        set total [tcl::mathop::+ {*}[lrange $flags $first [expr {$first + 15}]]]
        if {$total != 6} {
            error "counting: $total stepped cycles in the 16 from cycle $first, expected 6 ([join $flags {}])"
        }
    }
    set turn [lrange $flags 0 15]
    set zero [lsearch $turn 0]
    set turn [concat [lrange $turn $zero end] [lrange $turn 0 [expr {$zero - 1}]]]
    set runs {}
    set length 0
    foreach flag [concat $turn 0] {
        if {$flag} {
            incr length
        } elseif {$length > 0} {
            lappend runs $length
            set length 0
        }
    }
    if {[lsort -integer $runs] ne {1 2 3}} {
        error "counting: runs of stepped cycles are '$runs', expected one each of 1, 2 and 3 ([join $flags {}])"
    }
    return $runs
}
