source [file join [file dirname [file normalize [info script]]] spur.tcl]

# rows of a fracspur run's log: {word band level offset} for a word measured, {word failed
# reason} for one that failed
proc ::spur::sweep_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^W (\S+): band (\d+), .*worst spur (\S+) dBc at (\S+) MHz} $line -> word band level offset]} {
            number $level "the spur of W $word"
            number $offset "the offset of W $word"
            lappend rows [list $word $band $level $offset]
        } elseif {[regexp {^W (\S+) failed: (.*)$} $line -> word reason]} {
            lappend rows [list $word failed $reason]
        }
    }
    if {$rows eq {}} {
        error "spur: the log holds no word"
    }
    return $rows
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 1 || ![file readable [lindex $argv 0]]} {
        puts stderr "usage: tclsh scripts/fracspur_table.tcl COMMAND_LOG (a readable log of bench sweep_frac)"
        exit 2
    }
    set handle [open [lindex $argv 0] r]
    set text [read $handle]
    close $handle
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne {}} {
        append commit " with uncommitted changes"
    }
    if {[regexp -line {^spectrum of the output phase over .*$} $text record]} {
        puts "[string toupper $record 0 0]."
    }
    puts "Commit $commit, corner tt, model fitted to schematic runs.\n"
    puts ".. list-table::\n   :header-rows: 1\n"
    puts "   * - Word\n     - Band\n     - Worst spur (dBc)\n     - Offset (MHz)"
    foreach row [spur::sweep_rows $text] {
        if {[lindex $row 1] eq "failed"} {
            puts "   * - [lindex $row 0]\n     - failed\n     - [lindex $row 2]\n     -"
        } else {
            puts [format "   * - %s\n     - %d\n     - %.2f\n     - %.4f" {*}$row]
        }
    }
}
