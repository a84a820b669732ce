package provide ortus::fit 1.0

namespace eval ::fit {}

proc ::fit::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "fit: $what holds '$value', not a number"
        }
    }
}

# value at x of the polynomial through the points {x y ...}
proc ::fit::lagrange {points x} {
    numbers $points "lagrange points"
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "fit: lagrange needs x y pairs, got [llength $points] values"
    }
    set sum 0.0
    foreach {xi yi} $points {
        set term $yi
        foreach {xj yj} $points {
            if {$xj == $xi} {
                continue
            }
            set term [expr {$term * ($x - $xj) / double($xi - $xj)}]
        }
        set sum [expr {$sum + $term}]
    }
    set xs [lmap {xi yi} $points {set xi}]
    if {[llength [lsort -unique -real $xs]] != [llength $xs]} {
        error "fit: lagrange points repeat an x"
    }
    return $sum
}

# least-squares quadratic y = a + b u + c u^2 with u = x - centre, as {a b c}
proc ::fit::quadratic {points centre} {
    numbers $points "quadratic points"
    if {[llength $points] % 2 || [llength $points] < 6} {
        error "fit: a quadratic needs three x y pairs or more, got [expr {[llength $points] / 2}]"
    }
    set s [lrepeat 5 0.0]
    set t [lrepeat 3 0.0]
    foreach {x y} $points {
        set u [expr {$x - $centre}]
        for {set power 0} {$power <= 4} {incr power} {
            lset s $power [expr {[lindex $s $power] + pow($u, $power)}]
        }
        for {set power 0} {$power <= 2} {incr power} {
            lset t $power [expr {[lindex $t $power] + $y * pow($u, $power)}]
        }
    }
    set matrix [list \
        [list [lindex $s 0] [lindex $s 1] [lindex $s 2]] \
        [list [lindex $s 1] [lindex $s 2] [lindex $s 3]] \
        [list [lindex $s 2] [lindex $s 3] [lindex $s 4]]]
    return [solve $matrix $t]
}

# Gaussian elimination with partial pivoting
proc ::fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "fit: singular system, the points do not fix the fit"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Band table from measured bands: points is a dict of band to {vc f ...}, every band at the
# same vc. The bands are geometric and the gain is proportional to the frequency, so bands in
# between are interpolated in log frequency at each vc through all measured bands, and two vc
# give a band the exponential through them, kept as its quadratic about centre. Three or more
# vc give the quadratic through them. Returns a dict of band to {f k c}, for the bands from the
# lowest to the highest measured.
proc ::fit::band_table {points centre} {
    set measured [lsort -integer [dict keys $points]]
    if {[llength $measured] == 0} {
        error "fit: no band measured"
    }
    set grid [lmap {vc f} [dict get $points [lindex $measured 0]] {set vc}]
    foreach band $measured {
        set vcs [lmap {vc f} [dict get $points $band] {set vc}]
        if {$vcs ne $grid} {
            error "fit: band $band is measured at vc {$vcs}, band [lindex $measured 0] at {$grid}"
        }
        foreach {vc f} [dict get $points $band] {
            if {![string is double -strict $f] || [regexp -nocase {nan|inf} $f] || $f <= 0} {
                error "fit: band $band reads '$f' Hz at vc $vc"
            }
        }
    }
    set table [dict create]
    for {set band [lindex $measured 0]} {$band <= [lindex $measured end]} {incr band} {
        set curve {}
        foreach vc $grid index [lsearch -all $grid *] {
            if {[llength $measured] == 1} {
                set f [lindex [dict get $points $band] [expr {2 * $index + 1}]]
            } else {
                set across {}
                foreach known $measured {
                    lappend across $known [expr {log([lindex [dict get $points $known] [expr {2 * $index + 1}]])}]
                }
                set f [expr {exp([lagrange $across $band])}]
            }
            lappend curve $vc $f
        }
        if {[llength $curve] == 4} {
            lassign $curve x0 y0 x1 y1
            set rate [expr {log($y1 / $y0) / ($x1 - $x0)}]
            set middle [expr {$y0 * exp($rate * ($centre - $x0))}]
            dict set table $band [list $middle [expr {$rate * $middle}] [expr {$rate * $rate * $middle / 2}]]
        } else {
            dict set table $band [quadratic $curve $centre]
        }
    }
    return $table
}

proc ::fit::band_frequency {table band vc low high centre} {
    lassign [dict get $table $band] f k c
    set clamped [expr {min(max($vc, $low), $high)}]
    set u [expr {$clamped - $centre}]
    return [expr {$f + $k * $u + $c * $u * $u + ($k + 2 * $c * $u) * ($vc - $clamped)}]
}

proc ::fit::band_gain {table band vc low high centre} {
    lassign [dict get $table $band] f k c
    set clamped [expr {min(max($vc, $low), $high)}]
    return [expr {$k + 2 * $c * ($clamped - $centre)}]
}

# vc at which band runs at frequency, by bisection over the table's range or over from..to
# on the table's end slopes; {} if out of reach
proc ::fit::band_vc {table band frequency low high centre {from {}} {to {}}} {
    if {$from eq {}} {
        set from $low
        set to $high
    }
    set bottom [band_frequency $table $band $from $low $high $centre]
    set top [band_frequency $table $band $to $low $high $centre]
    if {$top <= $bottom} {
        error "fit: band $band does not rise with vc"
    }
    if {$frequency < $bottom || $frequency > $top} {
        return {}
    }
    set a $from
    set b $to
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($a + $b)}]
        if {[band_frequency $table $band $middle $low $high $centre] < $frequency} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [expr {0.5 * ($a + $b)}]
}

# band that the search leaves: the one whose frequency at the middle of its range is nearest,
# among those that reach the frequency within the range
proc ::fit::search_band {table frequency low high centre} {
    set best {}
    dict for {band row} $table {
        if {[band_vc $table $band $frequency $low $high $centre] eq {}} {
            continue
        }
        set distance [expr {abs([band_frequency $table $band $centre $low $high $centre] - $frequency)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $band
            set best_distance $distance
        }
    }
    if {$best eq {}} {
        error "fit: no band reaches [format %.4f [expr {$frequency / 1e9}]] GHz"
    }
    return $best
}

# least-squares line through {x y ...}, as {intercept slope}
proc ::fit::line {points} {
    numbers $points "line points"
    set count [expr {[llength $points] / 2}]
    if {[llength $points] % 2 || $count < 2} {
        error "fit: a line needs two x y pairs or more"
    }
    set sx 0.0
    set sy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        return [list $my 0.0]
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# R, C1 and C2 of the filter from its admittance {re im} at a low and a high frequency:
# Y = jw C2 + jw C1 / (1 + jw R C1). The high one gives R and C2, the low one C1 + C2; each
# is solved again with the others' last values until they agree.
proc ::fit::filter {low_frequency low_admittance high_frequency high_admittance} {
    numbers [concat $low_frequency $low_admittance $high_frequency $high_admittance] "filter admittances"
    set w_low [expr {2 * acos(-1) * $low_frequency}]
    set w_high [expr {2 * acos(-1) * $high_frequency}]
    lassign $low_admittance g_low b_low
    lassign $high_admittance g_high b_high
    if {$b_low <= 0 || $b_high <= 0 || $g_high <= 0 || $w_high <= $w_low} {
        error "fit: the filter's admittance is not that of R, C1 and C2"
    }
    set r [expr {1 / $g_high}]
    set c2 [expr {$b_high / $w_high}]
    set c1 [expr {$b_low / $w_low - $c2}]
    set converged 0
    for {set i 0} {$i < 100 && $c1 > 0} {incr i} {
        set x [expr {$w_high * $r * $c1}]
        set c2 [expr {($b_high - $w_high * $c1 / (1 + $x * $x)) / $w_high}]
        set root [expr {1 - 4 * $g_high * $g_high / ($w_high * $w_high * $c1 * $c1)}]
        if {$root < 0} {
            break
        }
        set r [expr {(1 + sqrt($root)) / (2 * $g_high)}]
        set x [expr {$w_low * $r * $c1}]
        set next [expr {($b_low / $w_low - $c2) * (1 + $x * $x)}]
        if {abs($next - $c1) < 1e-12 * $c1} {
            set c1 $next
            set converged 1
            break
        }
        set c1 $next
    }
    if {!$converged || $r <= 0 || $c1 <= 0 || $c2 <= 0} {
        error "fit: no R, C1 and C2 fit the filter's admittance"
    }
    return [list $r $c1 $c2]
}

# start of a rising supply: the straight line through its 10 % and 90 % points of final,
# as {delay ramp} from the enable time
proc ::fit::ramp {times values final enable} {
    numbers [concat $final $enable] "ramp levels"
    set ten [waveform::crossings $times $values [expr {0.1 * $final}] rise]
    set ninety [waveform::crossings $times $values [expr {0.9 * $final}] rise]
    set ten [lmap time $ten {expr {$time > $enable ? $time : [continue]}}]
    set ninety [lmap time $ninety {expr {$time > $enable ? $time : [continue]}}]
    if {[llength $ten] == 0 || [llength $ninety] == 0} {
        error "fit: the supply does not rise from 10 % to 90 % of [format %.3f $final] V after the enable"
    }
    set t10 [lindex $ten 0]
    set t90 [lindex $ninety 0]
    if {$t90 <= $t10} {
        error "fit: the supply reaches 90 % before 10 %"
    }
    set ramp [expr {($t90 - $t10) / 0.8}]
    return [list [expr {$t10 - 0.1 * $ramp - $enable}] $ramp]
}

# value at x of the straight lines between {x y ...}, held beyond the ends
proc ::fit::pwl {points x} {
    numbers $points "pwl points"
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "fit: pwl needs two x y pairs or more"
    }
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 <= $x0} {
            error "fit: pwl points must rise in x"
        }
    }
    if {$x <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $points end]
}

# Mean delay of an oscillator's frequency after a step of its control at time step, from its
# rising output edges: the area between the settled step and the frequency of each period,
# over the size of the step, up to settled. The frequency before is that of the last eight
# periods before the step, and the frequency after that of the periods from settled on.
# Returns {before after delay}.
proc ::fit::step_delay {edges step settled} {
    numbers [concat $edges $step $settled] "step edges"
    if {$settled <= $step} {
        error "fit: the step must settle after it comes"
    }
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b <= $a} {
            error "fit: output edges must rise in time"
        }
    }
    set before [lmap edge $edges {expr {$edge <= $step ? $edge : [continue]}}]
    set after [lmap edge $edges {expr {$edge >= $settled ? $edge : [continue]}}]
    if {[llength $before] < 9 || [llength $after] < 5} {
        error "fit: [llength $before] edges before the step and [llength $after] after it settled, 9 and 5 needed"
    }
    set before [lrange $before end-8 end]
    set f_before [expr {8 / ([lindex $before end] - [lindex $before 0])}]
    set f_after [expr {([llength $after] - 1) / ([lindex $after end] - [lindex $after 0])}]
    if {abs($f_after - $f_before) < 1e-4 * $f_before} {
        error "fit: the frequency moves by less than 1e-4 of itself after the step"
    }
    set delay 0.0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b <= $step} {
            continue
        }
        if {$a >= $settled} {
            break
        }
        set share [expr {(1 / ($b - $a) - $f_before) / ($f_after - $f_before)}]
        set delay [expr {$delay + (1 - $share) * ($b - max($a, $step))}]
    }
    return [list $f_before $f_after $delay]
}
