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

# band that the search settles on for a frequency, from the band frequencies at the middle
# control voltage: binary search over the bits keeping each band at or below the target, then
# the nearer of that band and the next
proc ::bands::search {mid frequency} {
    set code 0
    foreach bit {3 2 1 0} {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $mid $trial]} {
            error "bands: search needs band $trial"
        }
        if {[dict get $mid $trial] <= $frequency} {
            set code $trial
        }
    }
    if {$code == 0 && [dict get $mid 0] > $frequency} {
        return 0
    }
    if {$code < 15 && [dict get $mid [expr {$code + 1}]] - $frequency < $frequency - [dict get $mid $code]} {
        incr code
    }
    return $code
}

# bands that the search still needs for a frequency before it can settle, from a middle table
# that may hold part of the code; empty once it can
proc ::bands::search_needs {mid frequency} {
    set code 0
    foreach bit {3 2 1 0} {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $mid $trial]} {
            return [list $trial]
        }
        if {[dict get $mid $trial] <= $frequency} {
            set code $trial
        }
    }
    set needs {}
    if {$code == 0 && ![dict exists $mid 0]} {
        lappend needs 0
    }
    if {$code < 15 && ![dict exists $mid [expr {$code + 1}]]} {
        lappend needs [expr {$code + 1}]
    }
    return $needs
}

# bands that the search probes for a frequency, with the control voltage side of each probe
proc ::bands::probes {mid frequency} {
    set code 0
    set result {}
    foreach bit {3 2 1 0} {
        set trial [expr {$code | (1 << $bit)}]
        lappend result [list $trial mid]
        if {[dict get $mid $trial] <= $frequency} {
            set code $trial
        }
    }
    if {$code == 0 && [dict get $mid 0] > $frequency} {
        lappend result {0 mid} {0 lo}
    } elseif {$code == 15 && [dict get $mid 15] < $frequency} {
        lappend result {15 hi}
    }
    return $result
}

# bands where the search can leave a word between low and high (Hz), with resolution (Hz) of
# slack on its choice, as a dict of band to the lowest and highest such word; mid holds the
# band frequencies at the middle control voltage
proc ::bands::reached {mid low high resolution} {
    if {$low >= $high} {
        error "bands: the word range $low to $high is empty"
    }
    set result [dict create]
    foreach band [lsort -integer [dict keys $mid]] {
        set lower $low
        set upper $high
        if {[dict exists $mid [expr {$band - 1}]]} {
            set boundary [expr {([dict get $mid [expr {$band - 1}]] + [dict get $mid $band]) / 2.0}]
            set lower [expr {max($lower, $boundary - $resolution)}]
        }
        if {[dict exists $mid [expr {$band + 1}]]} {
            set boundary [expr {([dict get $mid $band] + [dict get $mid [expr {$band + 1}]]) / 2.0}]
            set upper [expr {min($upper, $boundary + $resolution)}]
        }
        if {$lower <= $upper} {
            dict set result $band [list $lower $upper]
        }
    }
    if {[dict size $result] == 0} {
        error "bands: no band reaches the words from $low to $high"
    }
    return $result
}

# bands that the search can pick, as from reached, from a middle table that may hold part of
# the code: a picked band other than 0 or 15 needs both neighbours in the table, or else a band
# outside it might have taken the word
proc ::bands::picked {mid low high resolution} {
    set reach [reached $mid $low $high $resolution]
    foreach band [dict keys $reach] {
        foreach next [list [expr {$band - 1}] [expr {$band + 1}]] {
            if {$next >= 0 && $next <= 15 && ![dict exists $mid $next]} {
                error "bands: band $band is picked at the end of a table without band $next"
            }
        }
    }
    return $reach
}

# hold window in percent: for every band that a word between low and high can reach, the
# control range left above the highest and below the lowest frequency that the search can
# leave there, with resolution (Hz) of slack on the search's choice; returns the smallest,
# its band and its side
proc ::bands::hold_window {low_edge mid high_edge low high resolution} {
    set best {}
    dict for {band words} [picked $mid $low $high $resolution] {
        lassign $words lower upper
        foreach table [list $low_edge $high_edge] {
            if {![dict exists $table $band]} {
                error "bands: band $band has no edge frequency"
            }
        }
        set up [expr {100.0 * ([dict get $high_edge $band] - $upper) / $upper}]
        set down [expr {100.0 * ($lower - [dict get $low_edge $band]) / $lower}]
        foreach room [list $up $down] side {up down} {
            if {$best eq {} || $room < [lindex $best 0]} {
                set best [list $room $band $side]
            }
        }
    }
    return $best
}

# hold over temperature both ways: the search runs at one temperature on its middle table and
# the loop at the other, on the edges of the band that the search picked. tables is a dict of
# two temperatures, each a dict of mid, lo and hi tables of band to frequency. Returns
# {search run room band side} for a search at the first temperature, then at the second.
proc ::bands::temp_hold {tables low high resolution} {
    if {[dict size $tables] != 2} {
        error "bands: temp_hold needs tables at two temperatures, got [dict size $tables]"
    }
    dict for {temperature table} $tables {
        foreach side {mid lo hi} {
            if {![dict exists $table $side]} {
                error "bands: no $side table at $temperature C"
            }
            dict for {band frequency} [dict get $table $side] {
                if {![string is double -strict $frequency] || [regexp -nocase {nan|inf} $frequency] || $frequency <= 0} {
                    error "bands: band $band $side at $temperature C reads '$frequency'"
                }
            }
        }
    }
    lassign [dict keys $tables] first second
    set result {}
    foreach search [list $first $second] run [list $second $first] {
        set edges [dict get $tables $run]
        if {[catch {hold_window [dict get $edges lo] [dict get $tables $search mid] [dict get $edges hi] \
                $low $high $resolution} window]} {
            error "bands: searched at $search C and run at $run C, [string range $window 7 end]"
        }
        lappend result [list $search $run {*}$window]
    }
    return $result
}

# largest spread of a band's frequency over temperature, in percent of its frequency at the
# reference temperature; tables is a dict of temperature to a dict of band to frequency
proc ::bands::drift {tables reference} {
    if {![dict exists $tables $reference]} {
        error "bands: no table at the reference temperature $reference"
    }
    if {[dict size $tables] < 2} {
        error "bands: drift needs at least two temperatures"
    }
    set nominal [dict get $tables $reference]
    set worst {}
    dict for {band frequency} $nominal {
        set values {}
        dict for {temperature table} $tables {
            if {![dict exists $table $band]} {
                error "bands: band $band has no frequency at $temperature C"
            }
            lappend values [dict get $table $band]
        }
        set values [lsort -real $values]
        set spread [expr {100.0 * ([lindex $values end] - [lindex $values 0]) / $frequency}]
        if {$worst eq {} || $spread > [lindex $worst 0]} {
            set worst [list $spread $band]
        }
    }
    return $worst
}

# control voltage and local gain where the parabola through three points reaches a frequency
proc ::bands::lock_point {voltages frequencies frequency} {
    if {[llength $voltages] != 3 || [llength $frequencies] != 3} {
        error "bands: lock_point needs three points"
    }
    foreach value [concat $voltages $frequencies [list $frequency]] {
        if {![string is double -strict $value]} {
            error "bands: lock_point got '$value', not a number"
        }
    }
    lassign [lsort -real -index 0 [lmap v $voltages f $frequencies {list $v $f}]] p0 p1 p2
    lassign $p0 x0 y0
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    if {$x0 == $x1 || $x1 == $x2} {
        error "bands: lock_point needs three different voltages"
    }
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a [expr {($d12 - $d01) / ($x2 - $x0)}]
    set b [expr {$d01 - $a * ($x0 + $x1)}]
    set c [expr {$y0 - $a * $x0 * $x0 - $b * $x0}]
    if {$frequency < min($y0, $y2) || $frequency > max($y0, $y2)} {
        error "bands: [format %.4g $frequency] lies outside [format %.4g $y0] to [format %.4g $y2]"
    }

    # the root that lies inside the range
    if {abs($a) < 1e-12 * abs($b)} {
        set x [expr {($frequency - $c) / $b}]
    } else {
        set discriminant [expr {$b * $b - 4.0 * $a * ($c - $frequency)}]
        if {$discriminant < 0} {
            error "bands: the parabola does not reach [format %.4g $frequency]"
        }
        set x {}
        foreach sign {1 -1} {
            set root [expr {(-$b + $sign * sqrt($discriminant)) / (2.0 * $a)}]
            if {$root >= $x0 - 1e-9 && $root <= $x2 + 1e-9} {
                set x $root
            }
        }
        if {$x eq {}} {
            error "bands: the parabola reaches [format %.4g $frequency] outside $x0 to $x2"
        }
    }
    set slope [expr {2.0 * $a * $x + $b}]
    if {$slope <= 0} {
        error "bands: the frequency does not rise with the control voltage at $x"
    }
    return [list $x $slope]
}

# small-signal loop gain of the ring where the phase of the loop passes zero going down;
# rows are {frequency re im} of two partial loop transfers whose product is the loop
proc ::bands::loop_gain {first second} {
    if {[llength $first] != [llength $second] || [llength $first] < 2} {
        error "bands: loop_gain needs two tables of equal length, got [llength $first] and [llength $second] rows"
    }
    set previous {}
    foreach a $first b $second {
        if {[llength $a] != 3 || [llength $b] != 3} {
            error "bands: loop_gain rows need frequency, real and imaginary parts"
        }
        foreach value [concat $a $b] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "bands: loop_gain table holds '$value', not a number"
            }
        }
        lassign $a frequency a_re a_im
        lassign $b other b_re b_im
        if {abs($frequency - $other) > 1e-6 * abs($frequency)} {
            error "bands: loop_gain tables differ in frequency at $frequency"
        }
        set re [expr {$a_re * $b_re - $a_im * $b_im}]
        set im [expr {$a_re * $b_im + $a_im * $b_re}]
        set phase [expr {atan2($im, $re)}]
        set magnitude [expr {hypot($re, $im)}]
        if {$previous ne {}} {
            lassign $previous last_frequency last_phase last_magnitude
            if {$last_phase > 0 && $phase <= 0 && $last_phase - $phase < acos(-1) / 2} {
                set share [expr {$last_phase / ($last_phase - $phase)}]
                return [list [expr {$last_magnitude + $share * ($magnitude - $last_magnitude)}] \
                    [expr {$last_frequency + $share * ($frequency - $last_frequency)}]]
            }
        }
        set previous [list $frequency $phase $magnitude]
    }
    error "bands: the loop phase never passes zero, so the ring cannot oscillate"
}

# rows {frequency re im} of an ngspice wrdata file of one complex vector's real and imaginary parts
proc ::bands::read_ratio {path} {
    if {![file exists $path]} {
        error "bands: no such file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "bands: $path has the line '$line', expected four columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "bands: $path holds '$field', not a number"
            }
        }
        lappend rows [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 3]]
    }
    if {[llength $rows] < 2} {
        error "bands: $path holds fewer than two rows"
    }
    return $rows
}

# points of the next retry round, each as {shunt method point}: failed holds {point reason shunt
# method} of points that found no operating point (op), stopped on a time step (stopped) or ended
# short of edges (short); coarse holds {key guess fine shunt method} of points still settling or
# faster than their steps allowed for. A method is zero_klu or zero_sparse (stepping from zero
# under either solver), step20_klu or step15_klu (from zero, with each gmin step cut at 20 or
# 15 iterations), near_klu (from the nodesets of a probe in one gmin step), seeds_sparse or
# seeds_klu (from the nodesets of a probe, by Newton and then gmin stepping). An operating point
# that fails from zero under KLU steps from zero again at 20 and then at 15 iterations a step,
# because the NaN in the hbt self-heating that ends a stepping comes at other band codes under
# each. One that fails in one step from the nodesets takes the sparse solver's Newton pass from
# them. One that fails at 15, or from the nodesets under the sparse solver, starts again from
# the probe's nodesets under KLU, and one that fails so with 1 Tohm node shunts runs with 1 Gohm.
# One that fails there too steps from zero under the sparse solver, first with 1 Tohm shunts:
# at ss, mismatch sample 5 of commit 8d7604b ended every KLU retry of band 4 at the low end
# and 125 C in that NaN, and the sparse solver from zero found its operating point.
# Every other retry keeps its shunt and method.
proc ::bands::retry {failed coarse fine} {
    set methods {zero_klu step20_klu step15_klu zero_sparse near_klu seeds_sparse seeds_klu}
    set result {}
    foreach entry $failed {
        if {[llength $entry] != 4} {
            error "bands: a failed point needs point, reason, shunt and method, got '$entry'"
        }
        lassign $entry point reason shunt method
        lassign $point band side temperature guess
        if {![string is double -strict $guess] || ![string is double -strict $shunt] || $method ni $methods} {
            error "bands: band $band $side at $temperature C has guess '$guess', shunt '$shunt' and method '$method'"
        }
        switch -- $reason {
            op {
                if {$method eq "zero_klu"} {
                    lappend result [list $shunt step20_klu [list $band $side $temperature $guess]]
                } elseif {$method eq "step20_klu"} {
                    lappend result [list $shunt step15_klu [list $band $side $temperature $guess]]
                } elseif {$method eq "near_klu"} {
                    lappend result [list $shunt seeds_sparse [list $band $side $temperature $guess]]
                } elseif {$method in {step15_klu seeds_sparse}} {
                    lappend result [list $shunt seeds_klu [list $band $side $temperature $guess]]
                } elseif {$shunt > 1e9} {
                    lappend result [list 1e9 $method [list $band $side $temperature $guess]]
                } elseif {$method eq "seeds_klu"} {
                    lappend result [list 1e12 zero_sparse [list $band $side $temperature $guess]]
                } else {
                    error "bands: band $band $side at $temperature C finds no operating point with [format %g $shunt] ohm shunts ($method)"
                }
            }
            short {
                lappend result [list $shunt $method [list $band $side $temperature [expr {0.7 * $guess}]]]
            }
            stopped {
                lappend result [list $shunt $method [list $band $side $temperature $guess $fine]]
            }
            default {
                error "bands: band $band $side at $temperature C failed for the unknown reason '$reason'"
            }
        }
    }
    foreach entry $coarse {
        if {[llength $entry] != 5} {
            error "bands: a coarse point needs key, guess, fine, shunt and method, got '$entry'"
        }
        lassign $entry key guess step shunt method
        lappend result [list $shunt $method [list {*}$key $guess $step]]
    }
    return $result
}

# points that must run again with the lowest shunt so that each band table, a side at one
# temperature, holds one shunt; shunts is a dict of {band side temperature} to ohms
proc ::bands::mixed {shunts} {
    set lowest [dict create]
    dict for {key shunt} $shunts {
        if {[llength $key] != 3 || ![string is double -strict $shunt]} {
            error "bands: shunt entry '$key' '$shunt' is garbled"
        }
        set table [lrange $key 1 2]
        if {![dict exists $lowest $table] || $shunt < [dict get $lowest $table]} {
            dict set lowest $table $shunt
        }
    }
    set result {}
    dict for {key shunt} $shunts {
        if {$shunt > [dict get $lowest [lrange $key 1 2]]} {
            lappend result $key
        }
    }
    return [lsort -dictionary $result]
}

# the points of a shunt rerun by band table, as {side temperature points} in table order, each
# point {band side temperature guess} with its frequency so far as the guess
proc ::bands::uniform_groups {keys frequencies} {
    set groups [dict create]
    foreach key $keys {
        if {[llength $key] != 3} {
            error "bands: rerun key '$key' is garbled"
        }
        if {![dict exists $frequencies $key]} {
            error "bands: band [lindex $key 0] [lindex $key 1] at [lindex $key 2] C has no frequency to run again from"
        }
        set frequency [dict get $frequencies $key]
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "bands: band [lindex $key 0] [lindex $key 1] at [lindex $key 2] C has the frequency '$frequency'"
        }
        dict lappend groups [lrange $key 1 2] [list {*}$key $frequency]
    }
    set result {}
    foreach table [lsort -dictionary [dict keys $groups]] {
        lappend result [list {*}$table [lsort -dictionary -index 0 [dict get $groups $table]]]
    }
    return $result
}

# an ngspice log without the singular-matrix warnings that KLU gives inside a run of gmin and
# source steppings that ended in one that completed; warnings anywhere else, or in a run of
# steppings that all failed, stay
proc ::bands::drop_stepping_warnings {text} {
    set result {}
    set held {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp {^Note: Starting .*stepping} $line]} {
            set inside 1
            set held {}
            append result $line \n
            continue
        }
        if {$inside && [regexp -nocase {^Note: .*stepping completed} $line]} {
            set inside 0
            append result [join [lsearch -all -inline -not -regexp $held {^Warning: singular matrix}] \n]
            if {$held ne {}} {
                append result \n
            }
            append result $line \n
            continue
        }
        if {$inside} {
            lappend held $line
        } else {
            append result $line \n
        }
    }
    if {$inside} {
        append result [join $held \n] \n
    }
    return [string range $result 0 end-1]
}
