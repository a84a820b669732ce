namespace eval flowreport {}

proc flowreport::read_report {path} {
    if {![file exists $path]} {
        error "no report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# worst setup and hold slack of one corner's timing report, where each figure is
# the "worst slack" line that follows its own marker line
proc flowreport::slacks {text} {
    set result [dict create]
    foreach {check path} {setup max hold min} {
        set pattern "^== $check\\n(\[^\\n\]*)$"
        if {![regexp -line -- $pattern $text -> line]} {
            error "no $check section"
        }
        set line [string trim $line]
        if {![regexp "^worst slack $path (-?\[0-9\]+(\\.\[0-9\]+)?)\$" $line -> slack]} {
            error "unparsed $check line '$line'"
        }
        dict set result $check $slack
    }
    return $result
}

# the least slack of each check over the corners' slack dictionaries
proc flowreport::worst {corners} {
    if {[llength $corners] == 0} {
        error "no corner"
    }
    set result [dict create]
    foreach slacks $corners {
        dict for {check slack} $slacks {
            if {![dict exists $result $check] || $slack < [dict get $result $check]} {
                dict set result $check $slack
            }
        }
    }
    return $result
}

# violations left by the detailed router: the count of its last pass in the route log
proc flowreport::router_violations {text} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.?\s*$} $text]
    if {[llength $counts] == 0} {
        error "no violation count in the route log"
    }
    if {![regexp -line {\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "the route log does not close with the end of detailed routing"
    }
    return [lindex $counts end]
}

# markers in a KLayout results database; an empty one still has its items element
proc flowreport::drc_markers {text} {
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "not a whole KLayout results database"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "no items in the results database"
    }
    return [regexp -all {<item>} $items]
}

# endpoints that check_setup lists as unconstrained between its own marker lines; any other
# warning there (a register with no clock, a loop) fails
proc flowreport::unconstrained {text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "== unconstrained"]
    set end [expr {$start < 0 ? -1 : [lsearch -exact -start $start $lines "== end"]}]
    if {$end < 0} {
        error "no unconstrained-endpoint section"
    }
    set endpoints {}
    set expected 0
    foreach line [lrange $lines $start+1 $end-1] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[regexp {^Warning: There (?:is|are) ([0-9]+) unconstrained endpoints?\.$} $line -> expected]} {
            continue
        }
        if {$expected > 0 && [regexp {^\s+(\S+)$} $line -> endpoint]} {
            lappend endpoints $endpoint
            continue
        }
        error "unexpected check_setup line '$line'"
    }
    if {[llength $endpoints] != $expected} {
        error "check_setup counts $expected unconstrained endpoints and lists [llength $endpoints]"
    }
    return $endpoints
}

# one number from an ORFS metrics file; the last entry of a name wins, as in its JSON reader
proc flowreport::metric {text name} {
    if {![regexp {^[A-Za-z0-9_:]+$} $name]} {
        error "metric name '$name' is not a plain word"
    }
    set values [regexp -all -inline -- [format {"%s"\s*:\s*([^,\s\}]+)} $name] $text]
    if {[llength $values] == 0} {
        error "no metric $name"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        error "metric $name is '$value', not a number"
    }
    return $value
}

# endpoints that match none of the glob patterns
proc flowreport::unexpected {endpoints patterns} {
    set result {}
    foreach endpoint $endpoints {
        set matched 0
        foreach pattern $patterns {
            if {[string match $pattern $endpoint]} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            lappend result $endpoint
        }
    }
    return $result
}

# the DRC deck's own verdict in its log: passed or violations
proc flowreport::drc_verdict {text} {
    set passed [regexp {KLayout DRC Check Passed} $text]
    set failed [regexp {KLayout DRC Check Failed: Violations were detected} $text]
    if {$passed == $failed} {
        error "the DRC log gives no single verdict"
    }
    return [expr {$passed ? "passed" : "violations"}]
}
