package provide ortus::spicerun 1.0

namespace eval ::spicerun {}

proc ::spicerun::corner {} {
    set corner {}
    foreach name {CORNER PROCESS VDD VDD33 TEMP HEADER NETLIST DIR} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
            error "SIGNOFF_$name is not set: run this bench through signoff"
        }
        dict set corner [string tolower $name] $::env(SIGNOFF_$name)
    }
    return $corner
}

proc ::spicerun::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ::spicerun::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::spicerun::spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            error "kit model $path is missing"
        }
        append text "osdi $path\n"
    }
    write_file [file join $folder .spiceinit] $text
}

# kit standard cells that the bench itself places, less those the netlist already holds
proc ::spicerun::kit_cells {names netlist} {
    set library [read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    set have [read_file $netlist]
    set text {}
    foreach name $names {
        if {[regexp -nocase -line "^\\.subckt\\s+$name\\s" $have]} {
            continue
        }
        set body {}
        set inside 0
        foreach line [split $library \n] {
            if {!$inside && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
                set inside 1
            }
            if {$inside} {
                append body $line \n
                if {[regexp -nocase {^\.ends} $line]} {
                    break
                }
            }
        }
        if {$body eq {}} {
            error "kit cell $name not found"
        }
        append text $body \n
    }
    return $text
}

# ngspice in batch, one thread
# Any error line in the log fails the run, and so does a line matching an extra pattern.
proc ::spicerun::ngspice {folder deck {extra {}}} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
    cd $here
    set path [file join $folder $log]
    if {![file exists $path]} {
        error "ngspice left no log for $deck: $message"
    }
    set text [read_file $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {simulation\(s\) aborted|Timestep too small|mismatched XSPICE|Unable to open|singular matrix} $line]} {
            error "ngspice $deck: $line"
        }
        foreach pattern $extra {
            if {[regexp -nocase $pattern $line]} {
                error "ngspice $deck: $line"
            }
        }
    }
    if {$status} {
        error "ngspice $deck exited with an error: $message"
    }
    return $text
}

# name = number lines of a log; every wanted name must be there as a finite number
proc ::spicerun::measures {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)(\s+(from|at|targ)=.*)?\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name in the log"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name reads '$value', not a number"
        }
    }
    return $values
}
