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
