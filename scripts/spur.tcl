package provide ortus::spur 1.0

namespace eval ::spur {}

proc ::spur::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "spur: $what reads '$value', not a number"
    }
    return $value
}

# name = number lines of a bench's output; every wanted name must be there once, as a number
proc ::spur::figures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "spur: $name is printed twice"
            }
            dict set values $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "spur: no $name in the output"
        }
        dict set result $name [number [dict get $values $name] $name]
    }
    return $result
}

# Lock vc and gain (Hz/V) of a word at target (Hz) from two points of its band, below and above
# it in vc. The lock vc is on the line through them; inside is 0 when it lies more than step
# beyond either point, where the line no longer stands for the gain at lock.
proc ::spur::local_gain {v1 f1 v2 f2 target step} {
    foreach value [list $v1 $f1 $v2 $f2 $target $step] {
        number $value "a gain point"
    }
    if {$v2 <= $v1} {
        error "spur: gain points at $v1 and $v2 V are not in rising order"
    }
    set gain [expr {($f2 - $f1) / ($v2 - $v1)}]
    if {$gain <= 0} {
        error "spur: the frequency does not rise from $v1 to $v2 V"
    }
    set vc [expr {$v1 + ($target - $f1) / $gain}]
    set inside [expr {$vc >= $v1 - $step && $vc <= $v2 + $step}]
    return [list $vc $gain $inside]
}

# Reference spur by narrowband FM: a ripple of amplitude (V) at f_ref on vc swings the frequency
# by gain times amplitude, and each sideband holds half the modulation index.
proc ::spur::fm_dbc {gain amplitude f_ref} {
    foreach value [list $gain $amplitude $f_ref] {
        number $value "a spur input"
    }
    if {$gain <= 0 || $amplitude <= 0 || $f_ref <= 0} {
        error "spur: gain $gain Hz/V, amplitude $amplitude V and f_ref $f_ref Hz must all be positive"
    }
    return [expr {20.0 * log10($gain * $amplitude / (2.0 * $f_ref))}]
}

# highest of a dict of name to dBc, as {name value}
proc ::spur::worst {levels} {
    if {[dict size $levels] == 0} {
        error "spur: no spur to pick from"
    }
    set best {}
    dict for {name value} $levels {
        number $value "spur $name"
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# values at start + i step for i from 0 to count - 1, linear between samples
proc ::spur::resample {times values start step count} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "spur: [llength $times] times and [llength $values] values"
    }
    set stop [expr {$start + ($count - 1) * $step}]
    if {$count < 2 || $step <= 0 || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "spur: the window from $start to $stop s lies outside the run ([lindex $times 0] to [lindex $times end] s)"
    }
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$start + $i * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [number [lindex $values $index] "a sample"]
        set v1 [number [lindex $values $index+1] "a sample"]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v0}]
    }
    return $result
}

# values less their least-squares line over the sample index
proc ::spur::detrend {values} {
    set count [llength $values]
    if {$count < 3} {
        error "spur: $count samples are too few to detrend"
    }
    set mean_x [expr {($count - 1) / 2.0}]
    set sum_y 0.0
    foreach value $values {
        set sum_y [expr {$sum_y + [number $value "a sample"]}]
    }
    set mean_y [expr {$sum_y / $count}]
    set sum_xy 0.0
    set sum_xx 0.0
    set i 0
    foreach value $values {
        set dx [expr {$i - $mean_x}]
        set sum_xy [expr {$sum_xy + $dx * ($value - $mean_y)}]
        set sum_xx [expr {$sum_xx + $dx * $dx}]
        incr i
    }
    set slope [expr {$sum_xy / $sum_xx}]
    set result {}
    set i 0
    foreach value $values {
        lappend result [expr {$value - $mean_y - $slope * ($i - $mean_x)}]
        incr i
    }
    return $result
}

# Amplitudes of bins 1 to last of samples under a Hann window, scaled so that a sinusoid
# centred on a bin reads its own amplitude. Bin k lies at k over the record's length.
proc ::spur::spectrum {values last} {
    set count [llength $values]
    if {$count < 4 || $last < 1 || $last >= $count / 2.0} {
        error "spur: bins 1 to $last of $count samples"
    }
    set pi [expr {acos(-1)}]
    set windowed {}
    set sum 0.0
    set i 0
    foreach value $values {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $count)}]
        lappend windowed [expr {$weight * [number $value "a sample"]}]
        set sum [expr {$sum + $weight}]
        incr i
    }

    # Goertzel for each bin
    set result {}
    for {set bin 1} {$bin <= $last} {incr bin} {
        set omega [expr {2.0 * $pi * $bin / $count}]
        set coefficient [expr {2.0 * cos($omega)}]
        set s1 0.0
        set s2 0.0
        foreach value $windowed {
            set s0 [expr {$value + $coefficient * $s1 - $s2}]
            set s2 $s1
            set s1 $s0
        }
        set re [expr {$s1 - $s2 * cos($omega)}]
        set im [expr {$s2 * sin($omega)}]
        lappend result [expr {2.0 * hypot($re, $im) / $sum}]
    }
    return $result
}

# level of each sideband of a phase tone of amplitude (rad), by narrowband PM
proc ::spur::phase_dbc {amplitude} {
    number $amplitude "a phase amplitude"
    if {$amplitude <= 0} {
        error "spur: a phase amplitude of $amplitude rad"
    }
    return [expr {20.0 * log10($amplitude / 2.0)}]
}

# largest bin of a list of amplitudes from bin 1 on, as {bin amplitude}
proc ::spur::largest_bin {amplitudes} {
    if {[llength $amplitudes] == 0} {
        error "spur: no bins"
    }
    set best {}
    set bin 0
    foreach amplitude $amplitudes {
        incr bin
        number $amplitude "bin $bin"
        if {$best eq {} || $amplitude > [lindex $best 1]} {
            set best [list $bin $amplitude]
        }
    }
    return $best
}
