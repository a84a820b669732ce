#!/usr/bin/env tclsh

# usage: tclsh scripts/logic_cases.tcl TT SS FF [CASES]
# with the model.txt that bench model wrote at each corner, for example
# build/signoff/ortus/spec/model/tt/model.txt after signoff run. Every line of
# a fitted set is copied through, so names that the model gains later reach
# the sets unchanged.

package provide ortus::logic_cases 1.0

source [file join [file dirname [info script]] .. model model.tcl]

namespace eval ::logic_cases {
    variable f_ref 100e6

    # logic bench sets and the corner of each; model_logic_NAME.txt for the closed-loop
    # cases, placed_NAME.txt for the band tables of the Icarus bench
    variable sources {typical tt fast ff slow ss narrow tt edge ss low_end ff high_end ss}
    variable model_sets {typical fast slow narrow}
    variable tables {typical fast slow narrow edge low_end high_end}

    # The narrow set keeps every band between these words at any vc the pump can reach (0 to
    # vdd), so that 20.0 and 28.0 both lie beyond every band by more than the search's count.
    variable narrow_words {20.5 27.5}

    # Sets that scale every band alike, so that one band reads one word at one vc (mid is the
    # pump's middle hold level, where the search holds vc, high is vdd - 0.35 V). edge puts
    # band 15 at the top of vc within the one count that the recount at the high end forgives,
    # so the search passes and the loop then rails. low_end and high_end put the end band more
    # than a count off the word at mid vc, and so make the search recount it at its end of vc.
    variable scalings {edge {15 high 27.9} low_end {0 mid 20.4} high_end {15 mid 27.6}}
}

# text and parameters of a set that bench model fitted at corner
proc ::logic_cases::read_fitted {path corner} {
    set parameters [model::read_parameters $path]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    # the title, which follows the generator's line in a set copied by this script
    set title [lindex [regexp -inline -line {^# .*\(bench model\) at corner .*$} $text] 0]
    if {![regexp {\(bench model\) at corner (\S+),} $title -> found]} {
        error "logic_cases: $path is no set of bench model: no title names its corner"
    }
    if {$found ne $corner} {
        error "logic_cases: $path was fitted at $found, not at $corner"
    }
    return [list $text $parameters]
}

# frequency of a band at vc, as model/vco.va continues the table beyond its ends
proc ::logic_cases::band_frequency {parameters band vc} {
    lassign [model::band_names $band] f k c
    set low [dict get $parameters osc_vc_low]
    set high [dict get $parameters osc_vc_high]
    set clamped [expr {min(max($vc, $low), $high)}]
    set u [expr {$clamped - [dict get $parameters osc_vc_mid]}]
    set f [dict get $parameters $f]
    set k [dict get $parameters $k]
    set c [dict get $parameters $c]
    return [expr {$f + $k * $u + $c * $u * $u + ($k + 2 * $c * $u) * ($vc - $clamped)}]
}

proc ::logic_cases::bands {parameters} {
    set present {}
    for {set band 0} {$band < 16} {incr band} {
        if {[dict exists $parameters [lindex [model::band_names $band] 0]]} {
            lappend present $band
        }
    }
    return $present
}

# The band table scaled about the middle word by the largest factor that keeps every band
# within narrow_words, as {factor changes}. Each band's f - f_mid, k and c scale alike, so the
# overlaps between bands keep their shares.
proc ::logic_cases::narrowed {parameters} {
    variable f_ref
    variable narrow_words
    lassign $narrow_words low_word high_word
    set middle [expr {($low_word + $high_word) / 2 * $f_ref}]
    set factor 1.0
    foreach band [bands $parameters] {
        foreach vc [list 0.0 [dict get $parameters vdd]] {
            set offset [expr {[band_frequency $parameters $band $vc] - $middle}]
            set room [expr {($offset < 0 ? $low_word : $high_word) * $f_ref - $middle}]
            if {$offset != 0} {
                set factor [expr {min($factor, $room / $offset)}]
            }
        }
    }
    set changes {}
    foreach band [bands $parameters] {
        lassign [model::band_names $band] f k c
        dict set changes $f [expr {$middle + $factor * ([dict get $parameters $f] - $middle)}]
        dict set changes $k [expr {$factor * [dict get $parameters $k]}]
        dict set changes $c [expr {$factor * [dict get $parameters $c]}]
    }
    return [list $factor $changes]
}

# every band's f, k and c times the factor that puts band at vc on word, as {factor changes}
proc ::logic_cases::scaled {parameters band vc word} {
    variable f_ref
    set at [dict get [dict create mid [dict get $parameters cp_hold_mid] high [table_high $parameters]] $vc]
    set factor [expr {$word * $f_ref / [band_frequency $parameters $band $at]}]
    set changes {}
    foreach present [bands $parameters] {
        foreach name [model::band_names $present] {
            dict set changes $name [expr {$factor * [dict get $parameters $name]}]
        }
    }
    return [list $factor $changes]
}

# a logic set's parameters, title lines and changed values, from its corner's fitted set
proc ::logic_cases::derive {name parameters} {
    variable sources
    variable narrow_words
    variable scalings
    variable f_ref
    if {![dict exists $sources $name]} {
        error "logic_cases: no logic set named $name"
    }
    set corner [dict get $sources $name]
    set changes {}
    set titles [list "generated by scripts/logic_cases.tcl from bench model at $corner"]
    if {$name eq "narrow"} {
        lassign [narrowed $parameters] factor changes
        lassign $narrow_words low_word high_word
        lappend titles [format "band table scaled by %.4f about %.2f GHz, so that every band lies within %.1f to %.1f at vc from 0 to vdd" \
            $factor [expr {($low_word + $high_word) / 2 * $f_ref / 1e9}] $low_word $high_word]
    } elseif {[dict exists $scalings $name]} {
        lassign [dict get $scalings $name] band vc word
        lassign [scaled $parameters $band $vc $word] factor changes
        set place [dict get {mid "the pump's middle hold level" high "vc = vdd - 0.35 V"} $vc]
        lappend titles [format "band table scaled by %.4f, so that band %d reads %.1f at %s" $factor $band $word $place]
    }
    return [list [dict merge $parameters $changes] $titles $changes]
}

# ends of vc in the Icarus bench, as tb/loop_env.sv places them
proc ::logic_cases::table_low {parameters} {
    return 0.35
}

proc ::logic_cases::table_high {parameters} {
    return [expr {[dict get $parameters vdd] - 0.35}]
}

# band table of the Icarus bench: each band's frequency in GHz at both ends of vc
proc ::logic_cases::table {parameters titles} {
    set lines [lmap title $titles {string cat "# " $title}]
    lappend lines "vdd [dict get $parameters vdd]"
    foreach band [bands $parameters] {
        lappend lines [format "band %d %.4f %.4f" $band \
            [expr {[band_frequency $parameters $band [table_low $parameters]] / 1e9}] \
            [expr {[band_frequency $parameters $band [table_high $parameters]] / 1e9}]]
    }
    return "[join $lines \n]\n"
}

# a band table as {vdd V table_low_NN Hz table_high_NN Hz ...}
proc ::logic_cases::read_table {path} {
    if {![file readable $path]} {
        error "logic_cases: cannot read the band table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        if {![llength $fields]} {
            continue
        }
        set numbers [lrange $fields 1 end]
        if {[lsearch -not [lmap value $numbers {string is double -strict $value}] 1] >= 0} {
            error "logic_cases: $path line $number holds something other than numbers: $line"
        }
        if {[lindex $fields 0] eq "vdd" && [llength $fields] == 2} {
            dict set table vdd [lindex $fields 1]
        } elseif {[lindex $fields 0] eq "band" && [llength $fields] == 4 && [string is integer -strict [lindex $fields 1]]} {
            lassign $numbers band low high
            dict set table [format table_low_%02d $band] [expr {$low * 1e9}]
            dict set table [format table_high_%02d $band] [expr {$high * 1e9}]
        } else {
            error "logic_cases: $path line $number is neither 'vdd V' nor 'band N low high': $line"
        }
    }
    if {![dict exists $table vdd]} {
        error "logic_cases: $path gives no vdd"
    }
    return $table
}

# the same quantities from a parameter set, for the comparison
proc ::logic_cases::tabulate {parameters} {
    set table [dict create vdd [dict get $parameters vdd]]
    foreach band [bands $parameters] {
        dict set table [format table_low_%02d $band] [band_frequency $parameters $band [table_low $parameters]]
        dict set table [format table_high_%02d $band] [band_frequency $parameters $band [table_high $parameters]]
    }
    return $table
}

# a fitted set's text under new title lines, with some values replaced in place
proc ::logic_cases::rewrite {text titles changes {drop {}} {garble {}}} {
    set lines [lmap title $titles {string cat "# " $title}]
    set seen {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^([a-z][a-z0-9_]*)(\s*=\s*)(\S+)$} $line -> name equals value]} {
            if {$name in $drop} {
                lappend seen $name
                continue
            }
            if {[dict exists $changes $name]} {
                set line "$name$equals[format %.6g [dict get $changes $name]]"
                lappend seen $name
            }
            if {$name in $garble} {
                append line x
                lappend seen $name
            }
        }
        lappend lines $line
    }
    foreach name [concat [dict keys $changes] $drop $garble] {
        if {$name ni $seen} {
            error "logic_cases: the fitted set has no line for $name"
        }
    }
    return "[join $lines \n]\n"
}

proc ::logic_cases::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ::logic_cases::main {arguments} {
    variable sources
    variable model_sets
    variable tables
    if {[llength $arguments] ni {3 4}} {
        error "usage: tclsh scripts/logic_cases.tcl TT SS FF \[CASES\]"
    }
    lassign $arguments tt ss ff cases
    if {$cases eq {}} {
        set cases [file normalize [file join [file dirname [info script]] .. tests cases]]
    }
    foreach corner {tt ss ff} {
        set fitted($corner) [read_fitted [set $corner] $corner]
    }

    # logic bench sets
    foreach {name corner} $sources {
        lassign $fitted($corner) text parameters
        lassign [derive $name $parameters] derived titles changes
        if {$name in $model_sets} {
            set path [file join $cases model_logic_$name.txt]
            write $path [rewrite $text $titles $changes]
            model::read_parameters $path
            puts "$path from [set $corner]"
        }
        if {$name in $tables} {
            set path [file join $cases placed_$name.txt]
            write $path [table $derived $titles]
            read_table $path
            puts "$path from [set $corner]"
        }
    }

    # the corners' own sets, and two deliberate faults in the typical one
    foreach corner {tt ss ff} {
        set path [file join $cases model_$corner.txt]
        write $path [rewrite [lindex $fitted($corner) 0] [list "generated by scripts/logic_cases.tcl from bench model at $corner"] {}]
        model::read_parameters $path
        puts "$path from [set $corner]"
    }
    set text [lindex $fitted(tt) 0]
    write [file join $cases model_garbled.txt] [rewrite $text \
        {"generated by scripts/logic_cases.tcl from bench model at tt, with cp_up_1 garbled on purpose"} {} {} cp_up_1]
    write [file join $cases model_missing.txt] [rewrite $text \
        {"generated by scripts/logic_cases.tcl from bench model at tt, with lpf_c2 left out on purpose"} {} lpf_c2]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {logic_cases::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
