#!/usr/bin/env tclsh

# usage: tclsh scripts/compare_sets.tcl [CASES [FITTED]]
# compares each logic bench set and band table in CASES (tests/cases) with
# what scripts/logic_cases.tcl makes from the model.txt under FITTED/CORNER
# (build/signoff/ortus/spec/model), and exits 1 on any difference beyond 5 %

package provide ortus::compare_sets 1.0

source [file join [file dirname [info script]] logic_cases.tcl]

namespace eval ::compare_sets {
    variable tolerance 0.05
}

# filter values, band frequencies and gains (or the names given) that differ by more than the
# tolerance of the fitted value, as {name committed fitted percent}; a value that one set lacks
# reads "none"
proc ::compare_sets::differences {committed fitted {names {}}} {
    variable tolerance
    if {$names eq {}} {
        set names {lpf_r lpf_c1 lpf_c2}
        foreach band [lsort -integer -unique [concat [logic_cases::bands $committed] [logic_cases::bands $fitted]]] {
            lappend names {*}[lrange [model::band_names $band] 0 1]
        }
    }
    set found {}
    foreach name $names {
        set values [lmap set [list $committed $fitted] {
            if {[dict exists $set $name]} {format %.6g [dict get $set $name]} else {string cat none}
        }]
        lassign $values mine theirs
        if {"none" in $values} {
            lappend found [list $name $mine $theirs none]
        } elseif {abs($mine - $theirs) > $tolerance * abs($theirs)} {
            lappend found [list $name $mine $theirs [format %+.1f [expr {100.0 * ($mine - $theirs) / abs($theirs)}]]]
        }
    }
    return $found
}

# every logic set against its corner's fitted set, as report lines; an error if any differs
proc ::compare_sets::check {cases fitted} {
    foreach corner {tt ss ff} {
        set sets($corner) [lindex [logic_cases::read_fitted [file join $fitted $corner model.txt] $corner] 1]
    }
    set lines {}
    set failed 0
    foreach {name corner} $logic_cases::sources {
        set expected [lindex [logic_cases::derive $name $sets($corner)] 0]
        set results {}
        if {$name in $logic_cases::model_sets} {
            set path [file join $cases model_logic_$name.txt]
            lappend results $path [differences [model::read_parameters $path] $expected]
        }
        if {$name in $logic_cases::tables} {
            set path [file join $cases placed_$name.txt]
            set committed [logic_cases::read_table $path]
            set expected [logic_cases::tabulate $expected]
            set names [lsort -unique [lsearch -all -inline -glob [concat [dict keys $committed] [dict keys $expected]] table_*]]
            lappend results $path [differences $committed $expected $names]
        }
        foreach {path found} $results {
            lappend lines "$path against bench model at $corner: [llength $found] values beyond 5 %"
            foreach difference $found {
                lappend lines "  [join $difference { }]"
            }
            if {[llength $found]} {
                set failed 1
            }
        }
    }
    if {$failed} {
        error "[join $lines \n]\nregenerate the sets with scripts/logic_cases.tcl"
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $::argv cases fitted
    set root [file join [file dirname [info script]] ..]
    if {$cases eq {}} {
        set cases [file join $root tests cases]
    }
    if {$fitted eq {}} {
        set fitted [file join $root build signoff ortus spec model]
    }
    if {[catch {compare_sets::check $cases $fitted} message]} {
        puts stderr $message
        exit 1
    }
    puts [join $message \n]
}
