package provide ortus::bands 1.0

namespace eval ::bands {}

# smallest overlap of neighbouring bands in percent of the narrower one, negative for a gap
# (band edges as a dict of band to {f_lo f_hi})
proc ::bands::overlap {bands} {
    set worst {}
    set keys [lsort -integer [dict keys $bands]]
    if {[llength $keys] < 2} {
        error "bands: overlap needs at least two bands, got [llength $keys]"
    }
    foreach low [lrange $keys 0 end-1] high [lrange $keys 1 end] {
        if {$high != $low + 1} {
            error "bands: band $low is followed by band $high"
        }
        lassign [dict get $bands $low] low_lo low_hi
        lassign [dict get $bands $high] high_lo high_hi
        foreach value [list $low_lo $low_hi $high_lo $high_hi] {
            if {![string is double -strict $value]} {
                error "bands: band $low or $high has the edge '$value', not a number"
            }
        }
        set narrower [expr {min($low_hi - $low_lo, $high_hi - $high_lo)}]
        if {$narrower <= 0} {
            error "bands: band $low or $high does not rise with vc"
        }
        set shared [expr {min($low_hi, $high_hi) - max($low_lo, $high_lo)}]
        set share [expr {100.0 * $shared / $narrower}]
        if {$worst eq {} || $share < $worst} {
            set worst $share
        }
    }
    return $worst
}

# band whose centre lies nearest to frequency
proc ::bands::nearest {bands frequency} {
    if {[dict size $bands] == 0} {
        error "bands: no bands to choose from"
    }
    set best {}
    dict for {band edges} $bands {
        lassign $edges f_lo f_hi
        set distance [expr {abs(($f_lo + $f_hi) / 2.0 - $frequency)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $band
            set best_distance $distance
        }
    }
    return $best
}

# frequency over the later of two spans of cycles each between three rising edges, which must
# agree within settle (a share)
proc ::bands::frequency {start first middle last cycles settle} {
    foreach value [list $start $first $middle $last] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "bands: edge time '$value' is not a number"
        }
    }
    if {!($first > $start && $middle > $first && $last > $middle)} {
        error "bands: edge times $first $middle $last out of order"
    }
    set early [expr {$cycles / ($middle - $first)}]
    set late [expr {$cycles / ($last - $middle)}]
    if {abs($early - $late) > $settle * $late} {
        error "bands: not settled ([format %.4g $early] then [format %.4g $late] Hz)"
    }
    return $late
}
