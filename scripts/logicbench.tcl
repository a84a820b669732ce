# reads the output of a self-checking logic bench: "pass  what" and
# "FAIL  what" lines, "name = number" figures and the closing "N passed, N failed"

namespace eval logicbench {}

proc logicbench::parse {text} {
    set passed 0
    set failed 0
    set misses {}
    set figures {}
    set closing {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq {}} {
            continue
        }
        if {$closing ne {}} {
            error "line after the closing count: $line"
        }
        if {[regexp {^pass  \S} $line]} {
            incr passed
        } elseif {[regexp {^FAIL  (\S.*)$} $line -> what]} {
            incr failed
            lappend misses $what
        } elseif {[regexp {^([a-z_]+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
            dict lappend figures $name $value
        } elseif {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> closing_passed closing_failed]} {
            set closing [list $closing_passed $closing_failed]
        } else {
            error "unparsed line: $line"
        }
    }
    if {$closing eq {}} {
        error "no closing count: the bench stopped early"
    }
    if {$closing ne [list $passed $failed]} {
        error "closing count [join $closing {/}] against $passed passed and $failed failed lines"
    }
    if {$passed + $failed == 0} {
        error "the bench ran no check"
    }
    return [dict create passed $passed failed $failed misses $misses figures $figures]
}

# largest value printed under a name, by any of the results
proc logicbench::worst {results name} {
    set values {}
    foreach result $results {
        if {[dict exists $result figures $name]} {
            lappend values {*}[dict get $result figures $name]
        }
    }
    if {![llength $values]} {
        error "no $name figure"
    }
    return [tcl::mathfunc::max {*}$values]
}

# OpenSTA commands that set the clocks and the input activity of a power run, with rst_n, pg
# and the register port still in lock and a pump pulse of about 0.5 ns each reference period.
# fdiv is at 24.37 x 100 MHz / 24, wclk at its fastest and reg_clk at the register table's bus
# rate. -density counts transitions per Liberty time unit (ns), not per second.
proc logicbench::power_activity {} {
    set lines {}
    foreach {name period} {ref 10.0 fdiv 9.85 wclk 1.786 reg_clk 20.0} {
        lappend lines "create_clock -name $name -period $period \[get_ports $name\]"
    }
    lappend lines "set_power_activity -input_ports {rst_n pg reg_we reg_addr* reg_wdata*} -density 1e-6"
    lappend lines "set_power_activity -input_ports {up dn} -density 0.2 -duty 0.05"
    return [join $lines \n]
}

# total of an OpenSTA power report, in mW
proc logicbench::power_total_mw {report} {
    set totals [regexp -all -inline -line {^Total\s.*$} $report]
    if {[llength $totals] != 1} {
        error "[llength $totals] total lines in the power report"
    }
    set fields [lindex $totals 0]
    if {[llength $fields] != 6 || [lindex $fields 5] ne "100.0%"} {
        error "unparsed total line: [lindex $totals 0]"
    }
    foreach value [lrange $fields 1 4] {
        if {![regexp {^[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?$} $value]} {
            error "unparsed total line: [lindex $totals 0]"
        }
    }
    lassign [lrange $fields 1 4] internal switching leakage total
    if {$total <= 0 || abs($internal + $switching + $leakage - $total) > 0.01 * $total} {
        error "total $total W does not add up from its parts"
    }
    return [expr {$total * 1e3}]
}

# the routed logic's power that bench flow last wrote, in mW
proc logicbench::read_routed_power {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^routed_power_mw\s*=\s*(\S+)$} $line -> value] || ![string is double -strict $value] || $value <= 0} {
            error "$path: unparsed line '$line'"
        }
        lappend figures $value
    }
    if {[llength $figures] != 1} {
        error "$path holds [llength $figures] routed_power_mw lines, not one"
    }
    return [lindex $figures 0]
}

# first crossing of a saved logic level upwards after a time, or {} if none
proc logicbench::first_rise {table name after} {
    set times [waveform::column $table time]
    set values [waveform::column $table $name]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$values]}]
    if {$level <= 0} {
        return {}
    }
    foreach time [waveform::crossings $times $values $level rise] {
        if {$time > $after} {
            return $time
        }
    }
    return {}
}

# reference periods from the last rising reference edge at or before stop to
# the first rise of lor after that edge, or {} if lor never rises
proc logicbench::flag_periods {table stop period} {
    set times [waveform::column $table time]
    set values [waveform::column $table v(ref)]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$values]}]
    set last {}
    foreach edge [waveform::crossings $times $values $level rise] {
        if {$edge <= $stop} {
            set last $edge
        }
    }
    if {$last eq {}} {
        error "no reference edge before [format %.3g $stop] s"
    }
    set flagged [first_rise $table v(lor) $last]
    if {$flagged eq {}} {
        return {}
    }
    return [expr {($flagged - $last) / $period}]
}

# every sample of a vector between two times on the given side of a level
proc logicbench::holds {table name from to side level} {
    set times [waveform::column $table time]
    set values [waveform::column $table $name]
    if {$side ni {above below}} {
        error "side must be above or below, not '$side'"
    }
    set seen 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        incr seen
        if {$side eq "above" ? $value <= $level : $value >= $level} {
            return 0
        }
    }
    if {!$seen} {
        error "no sample of $name between $from and $to"
    }
    return 1
}

# band code at a time from b3..b0
proc logicbench::band_at {table time vdd} {
    set times [waveform::column $table time]
    set band 0
    foreach bit {3 2 1 0} {
        set band [expr {2 * $band + ([waveform::value_at $times [waveform::column $table v(b$bit)] $time] > $vdd / 2)}]
    }
    return $band
}

# mean output frequency between two times from the oscillator's phase in cycles
proc logicbench::frequency {table from to} {
    set times [waveform::column $table time]
    set cycles [waveform::column $table v(cycles)]
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run"
    }
    return [expr {([waveform::interpolate $times $cycles $to] - [waveform::interpolate $times $cycles $from]) / ($to - $from)}]
}
