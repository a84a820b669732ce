package provide ortus::drive 1.0

namespace eval ::drive {}

# tune points of a log, one line each:
# @tune label band vc ta tb tc swing top bottom middle rail
# ta, tb and tc are rises 1, 3 and 5 of op - on, so each half holds two periods
proc ::drive::tune_results {log labels {settle_limit 0.005}} {
    set result [dict create]
    foreach line [split $log \n] {
        if {![string match @tune* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 12} {
            error "drive: '$line' has [llength $fields] fields, expected 12"
        }
        lassign $fields -> label band vc ta tb tc swing top bottom middle rail
        foreach name {band vc ta tb tc swing top bottom middle rail} {
            set value [set $name]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "drive: $name of $label reads '$value', not a number"
            }
        }
        if {!($ta < $tb && $tb < $tc) || $swing <= 0 || $top <= $bottom || $rail <= $top} {
            error "drive: point $label is not an oscillation ($line)"
        }
        set first [expr {($tb - $ta) / 2.0}]
        set second [expr {($tc - $tb) / 2.0}]
        if {abs($second / $first - 1) > $settle_limit} {
            error "drive: point $label is still settling, periods [format %.4e $first] and [format %.4e $second]"
        }
        dict set result $label [dict create band $band vc $vc frequency [expr {4.0 / ($tc - $ta)}] \
            swing $swing top $top bottom $bottom middle $middle rail $rail]
    }
    foreach label $labels {
        if {![dict exists $result $label]} {
            error "drive: no tune point $label in the log"
        }
    }
    if {[dict size $result] != [llength $labels]} {
        error "drive: [dict size $result] tune points in the log, [llength $labels] run"
    }
    return $result
}

# mean period of the rises through zero of a differential signal within start to stop, and the
# means of its first and second halves of periods
proc ::drive::period {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "drive: time and value lists differ in length"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "drive: '$value' is not a number"
        }
    }
    set rises {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $previous_value < 0 && $value >= 0} {
            set edge [expr {$previous_time + (0 - $previous_value) / double($value - $previous_value) * ($time - $previous_time)}]
            if {$edge >= $start && $edge <= $stop} {
                lappend rises $edge
            }
        }
        set previous_time $time
        set previous_value $value
    }
    set count [expr {[llength $rises] - 1}]
    if {$count < 2} {
        error "drive: [llength $rises] rises between [format %.4e $start] and [format %.4e $stop], at least 3 needed"
    }
    set half [expr {$count / 2}]
    set mean [expr {([lindex $rises end] - [lindex $rises 0]) / $count}]
    set early [expr {([lindex $rises $half] - [lindex $rises 0]) / $half}]
    set late [expr {([lindex $rises end] - [lindex $rises $half]) / ($count - $half)}]
    return [list $mean $early $late]
}

# the band whose middle lies nearest the target on a geometric plan through band 0 and band 15
# at the middle of vc, and the vc that the plan's tuning slope on that side gives; plan holds
# the frequencies at {0 lo} {0 mid} {15 mid} {15 hi}, levels the vc of lo, mid and hi
proc ::drive::first_guess {plan levels target} {
    foreach key {{0 lo} {0 mid} {15 mid} {15 hi}} {
        if {![dict exists $plan $key]} {
            error "drive: the plan has no point at band [lindex $key 0], [lindex $key 1] vc"
        }
    }
    lassign [lmap side {lo mid hi} {dict get $levels $side}] lo mid hi
    set low [dict get $plan {0 mid}]
    set ratio [expr {pow([dict get $plan {15 mid}] / $low, 1.0 / 15)}]
    if {$ratio <= 1} {
        error "drive: band 15 is not faster than band 0"
    }
    set band [expr {max(0, min(15, round(log($target / $low) / log($ratio))))}]
    set offset [expr {log($target / ($low * pow($ratio, $band)))}]
    if {$offset >= 0} {
        set slope [expr {log([dict get $plan {15 hi}] / [dict get $plan {15 mid}]) / ($hi - $mid)}]
    } else {
        set slope [expr {log([dict get $plan {0 mid}] / [dict get $plan {0 lo}]) / ($mid - $lo)}]
    }
    if {$slope <= 0} {
        error "drive: the plan's frequency falls as vc rises"
    }
    set vc [expr {max($lo, min($hi, $mid + $offset / $slope))}]
    return [list $band $vc $slope]
}

# next vc in one band from the points measured there, {vc frequency} each: between the two
# that bracket the target in log frequency, else on from the nearest end with the slope of the
# two end points (or slope); returns {vc V}, or {band 1} or {band -1} once an end of vc that
# has been run falls short
proc ::drive::aim {points target slope lo hi} {
    if {[llength $points] == 0} {
        error "drive: no points to aim from"
    }
    set points [lsort -real -index 0 $points]
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] vc_a f_a
        lassign [lindex $points $index+1] vc_b f_b
        if {($f_a - $target) * ($f_b - $target) <= 0 && $f_a != $f_b} {
            set share [expr {log($target / $f_a) / log($f_b / $f_a)}]
            return [list vc [expr {$vc_a + $share * ($vc_b - $vc_a)}]]
        }
    }
    if {$target > [lindex $points end 1]} {
        set ends [lrange $points end-1 end]
        set bound $hi
        set shift 1
    } else {
        set ends [lrange $points 0 1]
        set bound $lo
        set shift -1
    }
    lassign [lindex $ends [expr {$shift > 0 ? "end" : 0}]] vc frequency
    if {abs($vc - $bound) < 1e-6} {
        return [list band $shift]
    }
    if {[llength $ends] == 2} {
        lassign $ends first second
        set local [expr {log([lindex $second 1] / [lindex $first 1]) / ([lindex $second 0] - [lindex $first 0])}]
        if {$local > 0} {
            set slope $local
        }
    }
    set next [expr {$vc + log($target / $frequency) / $slope}]
    return [list vc [expr {max($lo, min($hi, $next))}]]
}

# largest less smallest sample within start to stop
proc ::drive::peak_to_peak {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "drive: time and value lists differ in length"
    }
    set high {}
    set low {}
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {![string is double -strict $value]} {
            error "drive: '$value' is not a number"
        }
        if {$high eq {} || $value > $high} {
            set high $value
        }
        if {$low eq {} || $value < $low} {
            set low $value
        }
    }
    if {$high eq {}} {
        error "drive: no sample between [format %.4e $start] and [format %.4e $stop]"
    }
    return [expr {$high - $low}]
}
