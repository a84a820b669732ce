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
