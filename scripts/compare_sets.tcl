#!/usr/bin/env tclsh

# usage: tclsh scripts/compare_sets.tcl [CASES [FITTED]]
# compares each logic bench set and band table in CASES (tests/cases) with
# what scripts/logic_cases.tcl makes from the model.txt under FITTED/CORNER
# (build/signoff/ortus/spec/model), and exits 1 on any difference beyond 1 % of a value's
# family

package provide ortus::compare_sets 1.0

source [file join [file dirname [info script]] logic_cases.tcl]

namespace eval ::compare_sets {
    variable tolerance 0.01
}

# largest magnitude of each family of names, a family being the names that differ only in a
# trailing index (cp_servo_00 to cp_servo_12), or a name alone
proc ::compare_sets::scales {sets} {
    set scales [dict create]
    foreach set $sets {
        dict for {name value} $set {
            set family [family $name]
            if {![dict exists $scales $family] || abs($value) > [dict get $scales $family]} {
                dict set scales $family [expr {abs($value)}]
            }
        }
    }
    return $scales
}

proc ::compare_sets::family {name} {
    if {[regexp {^(.*_)\d+$} $name -> prefix]} {
        return "${prefix}#"
    }
    return $name
}

# every value that the generator copies or changes (or the names given) that differs by more
# than the tolerance of its family's largest fitted magnitude, as {name committed fitted
# percent} with the percent of the fitted value; a value that one set lacks reads "none"
proc ::compare_sets::differences {committed fitted {names {}}} {
    variable tolerance
    if {$names eq {}} {
        set names [lsort -dictionary -unique [concat [dict keys $committed] [dict keys $fitted]]]
    }
    set scales [scales [list $fitted]]
    set found {}
    foreach name $names {
        set values [lmap set [list $committed $fitted] {
            if {[dict exists $set $name]} {format %.6g [dict get $set $name]} else {string cat none}
        }]
        lassign $values mine theirs
        if {"none" in $values} {
            lappend found [list $name $mine $theirs none]
        } elseif {abs($mine - $theirs) > $tolerance * [dict get $scales [family $name]]} {
            set share inf
            if {$theirs != 0} {
                set share [format %+.1f [expr {100.0 * ($mine - $theirs) / abs($theirs)}]]
            }
            lappend found [list $name $mine $theirs $share]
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
            lappend lines "$path against bench model at $corner: [llength $found] values beyond [format %g [expr {100 * $compare_sets::tolerance}]] %"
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
