package provide ortus::settling 1.0

namespace eval ::settling {}

# Consecutive windows of length from start, each with its mean frequency from the phase in
# cycles, as {start stop error_ppm} against target; the last window ends by stop.
proc ::settling::windows {times cycles start length stop target} {
    foreach value [list $start $length $stop $target] {
        if {![string is double -strict $value]} {
            error "settling: '$value' is not a number"
        }
    }
    if {$length <= 0 || $target <= 0} {
        error "settling: windows need a positive length and target"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "settling: windows from $start to $stop lie outside the run"
    }
    set result {}
    for {set index 0} {$start + ($index + 1) * $length <= $stop * (1 + 1e-12)} {incr index} {
        set a [expr {$start + $index * $length}]
        set b [expr {$a + $length}]
        set phase_a [waveform::interpolate $times $cycles $a]
        set phase_b [waveform::interpolate $times $cycles $b]
        set frequency [expr {($phase_b - $phase_a) / $length}]
        lappend result [list $a $b [expr {($frequency / $target - 1) * 1e6}]]
    }
    if {[llength $result] == 0} {
        error "settling: no whole window between $start and $stop"
    }
    return $result
}

# end of the first window from which every later window lies within limit ppm; {} if the
# last one does not
proc ::settling::settled {windows limit} {
    set end {}
    foreach window [lreverse $windows] {
        lassign $window a b error
        if {abs($error) > $limit} {
            break
        }
        set end $b
    }
    return $end
}

# first rising crossing of level after time; {} if none
proc ::settling::first_rise {times values level after} {
    foreach edge [waveform::crossings $times $values $level rise] {
        if {$edge > $after} {
            return $edge
        }
    }
    return {}
}

# every high and low time of the pulses that lie wholly between start and stop, as
# {high {...} low {...}}
proc ::settling::pulses {times values level start stop} {
    set edges {}
    foreach edge [waveform::crossings $times $values $level rise] {
        lappend edges [list $edge rise]
    }
    foreach edge [waveform::crossings $times $values $level fall] {
        lappend edges [list $edge fall]
    }
    set edges [lsort -real -index 0 $edges]
    set edges [lmap edge $edges {expr {[lindex $edge 0] >= $start && [lindex $edge 0] <= $stop ? $edge : [continue]}}]
    set result [dict create high {} low {}]
    foreach this [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lassign $this t0 kind0
        lassign $next t1 kind1
        if {$kind0 eq $kind1} {
            error "settling: two [set kind0]s in a row at [format %.4e $t0] and [format %.4e $t1]"
        }
        dict lappend result [expr {$kind0 eq "rise" ? "high" : "low"}] [expr {$t1 - $t0}]
    }
    if {[llength [dict get $result high]] == 0 || [llength [dict get $result low]] == 0} {
        error "settling: no whole pulse between [format %.4e $start] and [format %.4e $stop]"
    }
    return $result
}

# largest difference of two lists of phase errors, cycle by cycle, as a share of scale in %
proc ::settling::difference {errors reference scale} {
    if {[llength $errors] != [llength $reference] || [llength $errors] == 0} {
        error "settling: [llength $errors] cycles against [llength $reference]"
    }
    if {$scale <= 0} {
        error "settling: the scale must be positive"
    }
    set worst 0.0
    foreach a $errors b $reference {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "settling: '$a' or '$b' is not a number"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {100.0 * $worst / $scale}]
}

# Shortest high or low time of the output between start and stop, from the mean frequency over
# each step of the phase in cycles and the duty cycle at that frequency (duty + slope per GHz
# from 2.5 GHz), as the model's output has them.
proc ::settling::shortest_half {times cycles start stop duty slope} {
    set shortest {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] c0 [lrange $cycles 0 end-1] c1 [lrange $cycles 1 end] {
        if {$t1 <= $start || $t0 >= $stop || $t1 <= $t0} {
            continue
        }
        set frequency [expr {($c1 - $c0) / ($t1 - $t0)}]
        if {$frequency <= 0} {
            error "settling: the output stops between [format %.4e $t0] and [format %.4e $t1]"
        }
        set high [expr {$duty + $slope * ($frequency / 1e9 - 2.5)}]
        if {$high <= 0 || $high >= 1} {
            error "settling: duty cycle [format %.3f $high] at [format %.3f [expr {$frequency / 1e9}]] GHz"
        }
        set half [expr {min($high, 1 - $high) / $frequency}]
        if {$shortest eq {} || $half < $shortest} {
            set shortest $half
        }
    }
    if {$shortest eq {}} {
        error "settling: no step between [format %.4e $start] and [format %.4e $stop]"
    }
    return $shortest
}
