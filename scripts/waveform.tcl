package provide ortus::waveform 1.0

namespace eval ::waveform {
    namespace export read_table column crossings phase_errors window_mean worst_of_last supply_power \
        cycles value_at largest smallest fundamental
}

# ngspice wrdata with wr_singlescale and wr_vecnames: one header row, then time and one column a vector
proc ::waveform::read_table {path} {
    if {![file exists $path]} {
        error "waveform: no such file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "waveform: $path has no vector names in its first line"
    }
    foreach name $names {
        dict set table $name {}
    }

    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "waveform: $path line $number has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "waveform: $path line $number holds '$field', not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }

    set index 0
    foreach name $names {
        dict set table $name [lindex $columns $index]
        incr index
    }
    set times [lindex $columns 0]
    set last [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $last} {
            error "waveform: $path has time running backwards at $time"
        }
        set last $time
    }
    return $table
}

proc ::waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform: no vector '$name' (have [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# linear interpolation between samples; direction rise or fall
proc ::waveform::crossings {times values level direction} {
    if {[llength $times] != [llength $values]} {
        error "waveform: time and value lists differ in length"
    }
    if {$direction ni {rise fall}} {
        error "waveform: direction must be rise or fall, not '$direction'"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous_value < $level && $value >= $level}]
        } else {
            set hit [expr {$previous_value > $level && $value <= $level}]
        }
        if {$hit} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# each reference edge with the feedback edge nearest to it, as t_fb - t_ref
proc ::waveform::phase_errors {ref_edges fb_edges} {
    if {[llength $ref_edges] == 0 || [llength $fb_edges] == 0} {
        error "waveform: no edges to pair ([llength $ref_edges] reference, [llength $fb_edges] feedback)"
    }
    set errors {}
    foreach ref $ref_edges {
        set best {}
        foreach fb $fb_edges {
            set difference [expr {$fb - $ref}]
            if {$best eq {} || abs($difference) < abs($best)} {
                set best $difference
            }
        }
        lappend errors $best
    }
    return $errors
}

# trapezoidal mean of values over [start, stop]
proc ::waveform::window_mean {times values start stop} {
    if {$stop <= $start} {
        error "waveform: empty window $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "waveform: window $start to $stop lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            if {$right > $left} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set value_left [expr {$previous_value + $slope * ($left - $previous_time)}]
                set value_right [expr {$previous_value + $slope * ($right - $previous_time)}]
                set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($stop - $start)}]
}

# worst magnitude of the last count errors, sign kept
proc ::waveform::worst_of_last {errors count} {
    if {[llength $errors] < $count} {
        error "waveform: [llength $errors] cycles measured, [expr {$count}] needed"
    }
    set worst 0.0
    foreach value [lrange $errors end-[expr {$count - 1}] end] {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# ngspice gives a source's current into its plus node, negative while it delivers
proc ::waveform::supply_power {table supplies start stop} {
    set times [column $table time]
    set total 0.0
    dict for {name volts} $supplies {
        set current [window_mean $times [column $table $name] $start $stop]
        set total [expr {$total - $volts * $current}]
    }
    return $total
}

# whole cycles from the first rising edge at or after start: start, length, high and low time
proc ::waveform::cycles {times values level start} {
    set rises {}
    foreach edge [crossings $times $values $level rise] {
        if {$edge >= $start} {
            lappend rises $edge
        }
    }
    set falls [crossings $times $values $level fall]
    set result {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall {}
        foreach edge $falls {
            if {$edge > $rise && $edge < $next} {
                if {$fall ne {}} {
                    error "waveform: falls twice between [format %.4e $rise] and [format %.4e $next]"
                }
                set fall $edge
            }
        }
        if {$fall eq {}} {
            error "waveform: no fall between [format %.4e $rise] and [format %.4e $next]"
        }
        lappend result [dict create start $rise length [expr {$next - $rise}] \
            high [expr {$fall - $rise}] low [expr {$next - $fall}]]
    }
    return $result
}

# the sample at or just before time
proc ::waveform::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "waveform: time $time lies outside the run"
    }
    return [lindex $values [lsearch -sorted -real -bisect $times $time]]
}

# largest value of a dict of name to number, as {name value}
proc ::waveform::largest {values} {
    return [pick $values >]
}

proc ::waveform::smallest {values} {
    return [pick $values <]
}

proc ::waveform::pick {values order} {
    if {[dict size $values] == 0} {
        error "waveform: nothing to pick from"
    }
    set best {}
    dict for {name value} $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "waveform: $name reads '$value', not a number"
        }
        if {$best eq {} || [tcl::mathop::$order $value [lindex $best 1]]} {
            set best [list $name $value]
        }
    }
    return $best
}

# amplitude of the component at 1/period over [start, start + period], after the straight line
# between the window's end values is taken off
proc ::waveform::fundamental {times values start period} {
    set stop [expr {$start + $period}]
    if {$period <= 0 || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "waveform: window $start to $stop lies outside the run"
    }
    set first [interpolate $times $values $start]
    set last [interpolate $times $values $stop]
    set omega [expr {2.0 * acos(-1.0) / $period}]
    set points [list $start $first]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points $time $value
        }
    }
    lappend points $stop $last
    set cosine 0.0
    set sine 0.0
    set previous {}
    foreach {time value} $points {
        set detrended [expr {$value - $first - ($last - $first) * ($time - $start) / $period}]
        set c [expr {$detrended * cos($omega * $time)}]
        set s [expr {$detrended * sin($omega * $time)}]
        if {$previous ne {}} {
            lassign $previous previous_time previous_c previous_s
            set width [expr {$time - $previous_time}]
            set cosine [expr {$cosine + 0.5 * ($c + $previous_c) * $width}]
            set sine [expr {$sine + 0.5 * ($s + $previous_s) * $width}]
        }
        set previous [list $time $c $s]
    }
    return [expr {2.0 / $period * hypot($cosine, $sine)}]
}

proc ::waveform::interpolate {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $index+1] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}
