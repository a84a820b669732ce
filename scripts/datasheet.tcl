#!/usr/bin/env tclsh

# usage: tclsh scripts/datasheet.tcl [RUN [OUTPUT [COMMIT]]]
# writes the datasheet (doc/datasheet.rst) and the tuning curves (doc/plots/tuning_curves.png)
# from the sign-off run in RUN (build/signoff), its configurations and signoff/pending; COMMIT
# names the commit that the run was made on

package provide ortus::datasheet 1.0

namespace eval ::datasheet {
    variable corners {tt ss ff}
}

# [[spec]] and [[corner]] tables of a configuration and of the files it includes, as a list of
# {kind dict}; only the plain key = value lines that the project's files use are read
proc ::datasheet::read_tables {path} {
    if {[catch {open $path r} handle]} {
        error "datasheet: cannot read $path"
    }
    set text [read $handle]
    close $handle
    set tables {}
    set kind {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$kind ne {}} {
                lappend tables [list $kind $current]
            }
            set kind $name
            set current [dict create]
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line]} {
            if {$kind ne {}} {
                lappend tables [list $kind $current]
            }
            set kind {}
            continue
        }
        if {![regexp {^([A-Za-z_][\w]*)\s*=\s*(.*)$} $line -> key value]} {
            error "datasheet: $path line $number is not key = value: '$line'"
        }
        if {$kind eq {} && $key eq "include"} {
            set included [file join [file dirname [file dirname $path]] [value $value $path $number]]
            lappend tables {*}[read_tables $included]
            continue
        }
        if {$kind ne {}} {
            dict set current $key [value $value $path $number]
        }
    }
    if {$kind ne {}} {
        lappend tables [list $kind $current]
    }
    return $tables
}

# a TOML string, number, boolean or list of those, as Tcl
proc ::datasheet::value {text path number} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [string map {\\\" \"} $inner]
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s]+} $inner] {
            lappend items [value $item $path $number]
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "datasheet: $path line $number holds the value '$text', which is not read here"
}

# values.csv of a run: a dict of row to a list of {where value netlist}
proc ::datasheet::read_values {path} {
    if {[catch {open $path r} handle]} {
        error "datasheet: cannot read $path"
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # the where field may hold a comma ("tt, 3sigma of 20 samples"), in quotes
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),([^,]*),([^,]+)$} $line -> row where value unit netlist]} {
            error "datasheet: $path line $number is garbled: '$line'"
        }
        if {![string is double -strict $value]} {
            error "datasheet: $path line $number has the value '$value', not a number"
        }
        dict lappend values $row [list [string trim $where \"] $value $netlist]
    }
    return $values
}

# margin of a value against a row's limits, negative when outside
proc ::datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {$margins eq {}} {
        error "datasheet: row [dict get $row name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# worst value of a row at one corner, as {value count}, or {} where it has none
proc ::datasheet::at_corner {row entries corner} {
    set worst {}
    set count 0
    foreach entry $entries {
        lassign $entry where value
        if {$where ne $corner && ![string match "$corner *" $where] && ![string match "$corner,*" $where]} {
            continue
        }
        incr count
        if {$worst eq {} || [margin $row $value] < [margin $row $worst]} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        return {}
    }
    return [list $worst $count]
}

proc ::datasheet::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

# where a row's figure comes from, as its description says
proc ::datasheet::source {row netlist drawn} {
    set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
    if {$netlist eq "layout"} {
        return "extracted layout"
    }
    if {$drawn ne {} && [string match "*extracted once drawn*" $about]} {
        return "schematic, [join $drawn { and }] extracted"
    }
    foreach {pattern word} {
        {*(model estimate*} "model estimate"
        {*(model)*} model
        {*against the fitted model*} "schematic and model"
        {*(logic bench)*} "RTL"
        {*(stock flow)*} "routed logic"
        {*Failed checks of the self-checking logic bench*} "RTL and model"
    } {
        if {[string match $pattern $about]} {
            return $word
        }
    }
    return schematic
}

# keys and first sentences of the pending list
proc ::datasheet::read_pending {path} {
    if {[catch {open $path r} handle]} {
        error "datasheet: cannot read $path"
    }
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            error "datasheet: pending line '$line' has no reason"
        }
        regexp {^[^.]*} $reason first
        lappend rows [list $key [string trim $first]]
    }
    close $handle
    return $rows
}

proc ::datasheet::cell {text} {
    return [string map {| / * \\*} $text]
}

# rst list-table lines from rows of cells, the first row the header
proc ::datasheet::list_table {widths rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row $rows {
        set first 1
        foreach item $row {
            lappend lines "   [expr {$first ? {*} : { }}] - [cell $item]"
            set first 0
        }
    }
    return [join $lines \n]
}

# tuning curves from the bands bench's logs, as {corner {band {lo mid hi}}} in GHz
proc ::datasheet::tuning {run} {
    variable corners
    set result {}
    foreach corner $corners {
        set path [file join $run ortus spec bands $corner command.log]
        if {[catch {open $path r} handle]} {
            error "datasheet: cannot read $path"
        }
        set text [read $handle]
        close $handle
        set bands [dict create]
        for {set band 0} {$band < 16} {incr band} {
            set edges {}
            foreach side {lo mid hi} {
                if {![regexp -line [format {^f_%s_%02d_ghz = (\S+)$} $side $band] $text -> value] || ![string is double -strict $value]} {
                    error "datasheet: $path has no f_${side} of band $band"
                }
                lappend edges $value
            }
            dict set bands $band $edges
        }
        lappend result $corner $bands
    }
    return $result
}

proc ::datasheet::plot_tuning {curves png folder} {
    set data [file join $folder tuning.txt]
    set handle [open $data w]
    foreach {corner bands} $curves {
        dict for {band edges} $bands {
            lassign $edges lo mid hi
            puts $handle "0 $lo"
            puts $handle "1 $mid"
            puts $handle "2 $hi"
            puts $handle ""
        }
        puts $handle ""
    }
    close $handle
    set script [file join $folder tuning.gp]
    set handle [open $script w]
    puts $handle "set terminal png size 640,480 font ',10'
set output '$png'
set xlabel 'control voltage, from 0.35 V to vdd12 - 0.35 V'
set ylabel 'output (GHz)'
set xtics ('0.35 V' 0, 'vdd12 / 2' 1, 'vdd12 - 0.35 V' 2)
set xrange \[-0.1:2.1\]
set grid
set key top left
set arrow from -0.1,2.0 to 2.1,2.0 nohead dt 2
set arrow from -0.1,2.8 to 2.1,2.8 nohead dt 2"
    set plots {}
    set index 0
    foreach {corner bands} $curves {
        lappend plots "'$data' index $index using 1:2 with linespoints pt 7 ps 0.5 title '$corner'"
        incr index
    }
    puts $handle "plot [join $plots {, }]"
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "datasheet: gnuplot failed: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "datasheet: gnuplot wrote no $png"
    }
}

proc ::datasheet::format_value {value} {
    return [format %.4g $value]
}

proc ::datasheet::write {run output plots {commit {}}} {
    variable corners
    set rows {}
    set conditions {}
    set drawn {}
    foreach config {signoff/ortus.toml signoff/prescaler.toml} {
        if {![file exists $config]} {
            continue
        }
        set name [file rootname [file tail $config]]
        foreach table [read_tables $config] {
            lassign $table kind entry
            if {$kind eq "spec"} {
                dict set entry config $name
                lappend rows $entry
            } elseif {$kind eq "corner" && $name eq "ortus"} {
                lappend conditions $entry
            } elseif {$kind eq "cell" && $name eq "ortus" && [dict exists $entry layout] && [dict get $entry layout] ne ""} {
                lappend drawn [dict get $entry name]
            }
        }
    }
    set values [dict create]
    foreach name {ortus prescaler} {
        set path [file join $run $name spec values.csv]
        if {$name eq "ortus" || [file exists $path]} {
            dict set values $name [read_values $path]
        }
    }

    set text "Ortus datasheet\n===============\n\n"
    append text "This datasheet is generated by ``scripts/datasheet.tcl`` (``make datasheet``) from a sign-off\nrun"
    if {$commit ne {}} {
        append text " of commit $commit"
    }
    append text ". Figures from the schematic are simulated on hand-written transistor netlists with\nestimated wire loads, figures from the extracted layout on the netlist that sign-off extracts,\nand model figures on the behavioural loop fitted to block runs at the same corner. Jitter and\nphase noise are estimates from simulated sensitivities and device noise.\n\n"
    append text "Ortus is a fractional-N clock generator for an SoC's clock dividers. From a 100 MHz reference it\nsynthesises 2.0 to 2.8 GHz in words of 20.0 to 28.0 with a 20-bit fraction. An HBT CML ring in\n16 bands runs from its own 2.7 V regulator, a phase-switching prescaler and two CMOS 2/3 cells\ndivide by 16 to 31 under a second-order MASH modulator, and a tri-state detector and cascoded\npump close a 1.5 MHz loop. The logic starts the regulator, searches the band, flags lock and\nloss of reference, and holds the registers of the register manual (Registers).\n\n"

    append text "Operating conditions\n--------------------\n\n"
    set table [list [list Corner Process vdd12 vdd33 Temperature Passives]]
    foreach entry $conditions {
        set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
        lappend table [list [dict get $entry name] [dict get $entry process] "[dict get $entry vdd] V" \
            "[dict get [string map {\{ {} \} {} = { }} [dict get $entry params]] vdd33] V" "[dict get $entry temp] C" $passives]
    }
    append text [list_table {12 12 12 12 14 14} $table] "\n\n"

    append text "Characteristics\n---------------\n\n"
    append text "Each figure is the worst at its corner, over every sample where the row has mismatch samples.\nA blank cell is a corner at which the row is not judged, and the rows marked not measured\nstand in the open items below. Stretch rows gate nothing.\n\n"
    set table [list [concat Row Limit $corners Source]]
    foreach row $rows {
        set name [dict get $row name]
        set config [dict get $row config]
        if {![dict exists $values $config]} {
            continue
        }
        set label $name
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append label " (stretch)"
        }
        if {[dict exists $row samples]} {
            append label " ([dict get $row samples] samples)"
        }
        if {$config ne "ortus"} {
            append label ", $config alone"
        }
        set cells [list $label [limit_text $row]]
        set netlist schematic
        if {[dict exists [dict get $values $config] $name]} {
            set entries [dict get [dict get $values $config] $name]
            set netlist [lindex $entries 0 2]
        }
        foreach corner $corners {
            if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
                lappend cells ""
            } elseif {![info exists entries]} {
                lappend cells "not measured"
            } else {
                set found [at_corner $row $entries $corner]
                lappend cells [expr {$found eq {} ? "not measured" : [format_value [lindex $found 0]]}]
            }
        }
        unset -nocomplain entries
        lappend cells [source $row $netlist $drawn]
        lappend table $cells
    }
    append text [list_table {26 16 12 12 12 22} $table] "\n\n"

    append text "Tuning curves\n-------------\n\n"
    append text "Each band at the low end, the middle and the high end of the control voltage, from the\n``bands`` bench on the schematic at each corner. The horizontal lines mark 2.0 and 2.8 GHz.\n\n"
    append text ".. image:: plots/tuning_curves.png\n\n"
    foreach {file caption} {
        loop_tt.png "Lock transient of the transistor loop at tt (``make loop``), from its own run."
        phase_noise_tt.png "Phase noise by source at tt (``make budget``), an estimate from simulated sensitivities and device noise."
        prescaler_layout.png "Prescaler layout."
    } {
        if {[file exists [file join $plots $file]]} {
            append text "$caption\n\n.. image:: plots/$file\n\n"
        }
    }

    append text "Open items\n----------\n\n"
    append text "Every row, cell and fault of the specification not yet met or built is listed in\n``signoff/pending``. Its keys, with the first sentence of each reason:\n\n"
    set table [list [list Item Reason]]
    foreach item [read_pending signoff/pending] {
        lappend table $item
    }
    append text [list_table {30 70} $table] "\n"

    plot_tuning [tuning $run] [file join $plots tuning_curves.png] [file join $run]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    return $output
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    lassign $::argv run output
    if {$run eq {}} {
        set run build/signoff
    }
    if {$output eq {}} {
        set output doc/datasheet.rst
    }
    set commit [lindex $::argv 2]
    if {[catch {datasheet::write $run $output [file join [file dirname $output] plots] $commit} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote $message"
}
