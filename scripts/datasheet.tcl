#!/usr/bin/env tclsh

# usage: tclsh scripts/datasheet.tcl [RUN [OUTPUT [COMMIT]]]
# writes the datasheet (doc/datasheet.rst) and the tuning curves (doc/plots/tuning_curves.png)
# from the sign-off run in RUN (build/signoff), which holds spec/values.csv of every configuration;
# COMMIT names the commit that the run was made on

package provide ortus::datasheet 1.0

namespace eval ::datasheet {
    # the committed plots, with the make target that draws each and the run it was drawn from
    variable plots {
        loop_tt.png
        {Lock transient of the 40-cycle transistor loop at tt, schematic. It is drawn by ``make loop CORNER=tt`` (bench ``tloop``, ``scripts/plot_loop.tcl``) from its run on commit 72fdfef.}
        phase_noise_tt.png
        {Phase noise at the output by source at tt, an estimate from simulated sensitivities and device noise on the schematic with the prescaler extracted. It is drawn by ``make budget`` (``scripts/plot_noise.tcl``) from bench ``budget`` of the CI run of commit 956fb22.}
        prescaler_layout.png
        {Prescaler layout, 484.0 by 573.8 um. It is drawn by ``make prescaler-plot`` (``scripts/plot_layout.tcl``) from the GDS of commit 7402acd, whose layout passed DRC and LVS in the clean-clone CI run of commit 7ea6541.}
    }
}

# [[...]] tables of a configuration and of the files it includes, as a list of {kind dict};
# only the plain key = value lines that the project's files use are read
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

# where a row's figure comes from, as its description says; held lists the drawn cells that
# the row's bench simulates
proc ::datasheet::source {row netlist held} {
    set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
    set words schematic
    foreach {pattern found} {
        {*(model estimate*} schematic
        {*(model)*} model
        {*settling run in its place*} "model oscillator and dividers, other blocks schematic"
        {*against the fitted model*} "schematic and model"
        {*model against transistors*} "schematic and model"
        {*(logic bench)*} RTL
        {*(stock flow)*} "routed logic"
        {*Failed checks of the self-checking logic bench*} "RTL and model"
    } {
        if {[string match $pattern $about]} {
            set words $found
            break
        }
    }
    # signoff marks a figure schematic while any block of its bench is undrawn, so the drawn
    # cells that the bench holds are named from the configuration
    if {$words eq "schematic" && $held ne {}} {
        append words ", [join $held { and }] extracted"
    }
    if {[string match "*plus the logic's power*" $about]} {
        append words ", routed logic"
    }
    if {[string match {*(model estimate*} $about]} {
        append words ", an estimate"
    }
    return $words
}

# bench of a row, from its figure
proc ::datasheet::bench {row} {
    if {![dict exists $row figure] || ![regexp {^(\w+)\.\w+$} [dict get $row figure] -> name]} {
        error "datasheet: row [dict get $row name] has no figure of the form BENCH.NAME"
    }
    return $name
}

# run of a row: its bench, and which of the bench's runs where the description names one
proc ::datasheet::run_of {row} {
    set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
    set name [bench $row]
    foreach {pattern run} {
        {*settling run*} "settling run"
        {*ten reference cycles*} "ten cycles"
        {*ten transistor cycles*} "ten cycles"
        {*locked at W = 28.0*} "W = 28.0"
    } {
        if {[string match $pattern $about]} {
            return "$name, $run"
        }
    }
    return $name
}

# corner of a where field of values.csv ("tt", "tt sample 3", "tt vdd=1.14", "tt, 3sigma of 20 samples")
proc ::datasheet::corner_of {where} {
    if {![regexp {^([\w.+-]+)(?:$|[ ,])} $where -> corner]} {
        error "datasheet: the place '$where' names no corner"
    }
    return $corner
}

# least and greatest figure of a row over every corner and sample, each as {value where}, and
# its typical figure, the worst at tt
proc ::datasheet::spread {row entries corners} {
    set least {}
    set greatest {}
    foreach entry $entries {
        lassign $entry where value
        if {[corner_of $where] ni $corners} {
            error "datasheet: row [dict get $row name] has a figure at '$where', which is no corner of the configuration"
        }
        if {$least eq {} || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq {} || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
    }
    set typical [at_corner $row $entries tt]
    return [list $least [lindex $typical 0] $greatest]
}

# the figure of a row nearest its limits or furthest beyond them, as {value where}
proc ::datasheet::worst {row entries} {
    set found {}
    foreach entry $entries {
        lassign $entry where value
        if {$found eq {} || [margin $row $value] < [margin $row [lindex $found 0]]} {
            set found [list $value $where]
        }
    }
    return $found
}

# corners among those given at which a row has no figure
proc ::datasheet::unmeasured {entries corners} {
    set seen [lsort -unique [lmap entry $entries {corner_of [lindex $entry 0]}]]
    return [lmap corner $corners {expr {$corner in $seen ? [continue] : $corner}}]
}

proc ::datasheet::read_text {path} {
    if {[catch {open $path r} handle]} {
        error "datasheet: cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# ports of a SPICE subcircuit, in order
proc ::datasheet::subckt_ports {path name} {
    set text [string map {"\r" ""} [read_text $path]]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> found rest] && [string equal -nocase $found $name]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports [list $word {} {}]
            }
            return $ports
        }
    }
    error "datasheet: $path has no subcircuit $name"
}

# ports of a SystemVerilog module with an ANSI header, one port a line, as {name direction range}
proc ::datasheet::module_ports {path name} {
    set text [read_text $path]
    if {![regexp -indices "(?:^|\\n)\\s*module\\s+$name\\M" $text found]} {
        error "datasheet: $path has no module $name"
    }
    set open [string first ( $text [lindex $found 1]]
    set close [string first ")\;" $text $open]
    if {$open < 0 || $close < 0 || [string first "#(" [string range $text [lindex $found 1] $open]] >= 0} {
        error "datasheet: $path has no port list of $name that is read here"
    }
    set ports {}
    foreach line [split [string range $text $open+1 $close-1] \n] {
        set line [string trim $line]
        if {$line eq {} || [string match //* $line]} {
            continue
        }
        if {![regexp {^(input|output|inout)\s+(?:(?:logic|wire)\s+)?(\[[^\]]+\]\s*)?(\\\S+|\w+)\s*,?$} $line -> direction range port]} {
            error "datasheet: $path, port list of $name, line '$line' is not read here"
        }
        lappend ports [list [string trimleft $port \\] [string map {input in output out} $direction] [string trim $range]]
    }
    return $ports
}

# the pin descriptions, as a list of dicts; a description may hold commas
proc ::datasheet::read_pins {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "block,pin,direction,domain,description"} {
        error "datasheet: $path does not start with the header block,pin,direction,domain,description"
    }
    set pins {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^([^,]+),([^,]+),([^,]+),([^,]+),(.*\S.*)$} $line -> block pin direction domain description]} {
            error "datasheet: $path line $number is garbled: '$line'"
        }
        if {$direction ni {in out inout supply ground}} {
            error "datasheet: $path line $number has the direction '$direction'"
        }
        if {"$block $pin" in $seen} {
            error "datasheet: $path line $number describes $block $pin again"
        }
        lappend seen "$block $pin"
        lappend pins [dict create block $block pin $pin direction $direction domain $domain description $description]
    }
    return $pins
}

# pin table rows of a block, its ports in their order with their descriptions
proc ::datasheet::pin_rows {block ports pins source} {
    set described [dict create]
    foreach pin $pins {
        if {[dict get $pin block] eq $block} {
            dict set described [dict get $pin pin] $pin
        }
    }
    set rows {}
    set names {}
    foreach port $ports {
        lassign $port name direction range
        lappend names $name
        if {![dict exists $described $name]} {
            error "datasheet: port $name of $block has no description in $source"
        }
        set pin [dict get $described $name]
        if {$direction ne {} && $direction ne [dict get $pin direction]} {
            error "datasheet: port $name of $block is an $direction port, and $source says [dict get $pin direction]"
        }
        lappend rows [list "$name$range" [dict get $pin direction] [dict get $pin domain] [dict get $pin description]]
    }
    foreach name [dict keys $described] {
        if {$name ni $names} {
            error "datasheet: $source describes $name, which is no port of $block"
        }
    }
    return $rows
}

# rows of the first list-table under a section of an rst document, header first
proc ::datasheet::rst_table {path section} {
    set lines [split [read_text $path] \n]
    set start -1
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        if {[lindex $lines $index] eq $section && [regexp {^[-=~^]+$} [lindex $lines $index+1]]} {
            set start [expr {$index + 2}]
            break
        }
    }
    if {$start < 0} {
        error "datasheet: $path has no section $section"
    }
    set rows {}
    set inside 0
    foreach line [lrange $lines $start end] {
        if {!$inside} {
            if {[regexp {^[-=~^]{3,}$} $line]} {
                break
            }
            set inside [expr {[string trim $line] eq ".. list-table::"}]
            continue
        }
        if {[string trim $line] eq {} || [regexp {^\s+:[\w-]+:} $line]} {
            continue
        }
        if {![regexp {^\s} $line]} {
            break
        }
        if {[regexp {^\s*\* -(?:\s+(.*))?$} $line -> text]} {
            lappend rows [list [string trim $text]]
        } elseif {[regexp {^\s+-(?:\s+(.*))?$} $line -> text] && $rows ne {}} {
            lset rows end [concat [lindex $rows end] [list [string trim $text]]]
        } else {
            error "datasheet: $path, section $section, line '$line' is not read here"
        }
    }
    if {$rows eq {}} {
        error "datasheet: $path has no list-table under $section"
    }
    return $rows
}

# bits of a register field, "11:8" or "4", as a list
proc ::datasheet::bit_list {text} {
    if {[regexp {^(\d+):(\d+)$} $text -> high low] && $high >= $low} {
        set bits {}
        for {set bit $high} {$bit >= $low} {incr bit -1} {
            lappend bits $bit
        }
        return $bits
    }
    if {[regexp {^\d+$} $text]} {
        return [list $text]
    }
    error "datasheet: '$text' is no bit range"
}

# the register table of the register manual, as a list of dicts
proc ::datasheet::read_registers {path} {
    set rows [rst_table $path "Register table"]
    if {[lindex $rows 0] ne {Address Register Field Bits Reset Access Meaning}} {
        error "datasheet: the register table of $path has the columns [join [lindex $rows 0] {, }]"
    }
    set registers {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 7} {
            error "datasheet: the register table of $path has a row of [llength $row] cells: [join $row { | }]"
        }
        lassign $row address register field bits reset access meaning
        set register [string map {`` {}} $register]
        if {![string is integer -strict $address] || $access ni {RW RO W1C}} {
            error "datasheet: the register table of $path has a row that is not read here: [join $row { | }]"
        }
        if {$register ne "none"} {
            bit_list $bits
        }
        lappend registers [dict create address $address register $register field $field bits $bits \
            reset $reset access $access meaning $meaning]
    }
    return $registers
}

# a SystemVerilog constant: a number, a sized literal or a concatenation of those
proc ::datasheet::sv_value {text} {
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set value 0
        foreach part [split $inner ,] {
            if {![regexp {^\s*(\d+)'} $part -> width]} {
                error "datasheet: '$part' in '$text' has no width"
            }
            set value [expr {($value << $width) | [sv_value $part]}]
        }
        return $value
    }
    if {[regexp {^\d+$} $text]} {
        return $text
    }
    if {[regexp {^\d+'([dhb])([0-9a-fA-F_]+)$} $text -> base digits]} {
        set digits [string map {_ {}} $digits]
        return [expr [dict get {d {} h 0x b 0b} $base]$digits]
    }
    error "datasheet: '$text' is no constant that is read here"
}

# localparams of a package
proc ::datasheet::read_package {path} {
    set params [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*localparam\M} $line]} {
            continue
        }
        if {![regexp {^\s*localparam\s+(?:int|logic(?:\s*\[[^\]]+\])?)\s+(\w+)\s*=\s*(.+);\s*$} $line -> name value]} {
            error "datasheet: $path line '[string trim $line]' is not read here"
        }
        dict set params $name [sv_value $value]
    }
    return $params
}

# width of a declared range, "[CountBits-1:0]"
proc ::datasheet::range_width {range params} {
    if {$range eq {}} {
        return 1
    }
    if {![regexp {^\[([^:\]]+):([^\]]+)\]$} $range -> high low]} {
        error "datasheet: the range $range is not read here"
    }
    foreach name [regexp -all -inline {[A-Za-z_]\w*} "$high $low"] {
        if {![dict exists $params $name]} {
            error "datasheet: the range $range uses $name, which the package does not give"
        }
    }
    set map [lmap {name value} $params {list $name $value}]
    return [expr "([string map [concat {*}$map] $high]) - ([string map [concat {*}$map] $low]) + 1"]
}

# parts of a read expression from the most significant down, each {width signal}, with an
# empty signal for constants
proc ::datasheet::read_parts {text widths assigns params} {
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set parts {}
        foreach item [split $inner ,] {
            lappend parts {*}[read_parts $item $widths $assigns $params]
        }
        return $parts
    }
    if {[regexp {^(\d+)'[dhb][0-9a-fA-F_]+$} $text -> width]} {
        return [list [list $width {}]]
    }
    if {[regexp {^(\d+)'\((.+)\)$} $text -> width inner]} {
        set parts [read_parts $inner $widths $assigns $params]
        set used [tcl::mathop::+ 0 {*}[lmap part $parts {lindex $part 0}]]
        if {$used > $width} {
            error "datasheet: the cast '$text' cuts its signal"
        }
        return [concat [expr {$used < $width ? [list [list [expr {$width - $used}] {}]] : {}}] $parts]
    }
    if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $text -> name high low]} {
        return [list [list [expr {$high - $low + 1}] $name]]
    }
    if {[regexp {^(\w+)\[(\d+)\]$} $text -> name]} {
        return [list [list 1 $name]]
    }
    if {[regexp {^\w+$} $text]} {
        if {[dict exists $assigns $text]} {
            return [read_parts [dict get $assigns $text] $widths $assigns $params]
        }
        if {[dict exists $widths $text]} {
            return [list [list [range_width [dict get $widths $text] $params] $text]]
        }
    }
    error "datasheet: the read expression '$text' is not read here"
}

# the register map of the RTL: address to a list of {bit signal} that reads drive
proc ::datasheet::read_map {package regs} {
    set params [read_package $package]
    set addresses [dict create]
    dict for {name value} $params {
        if {[string match Addr* $name]} {
            dict set addresses $name $value
        }
    }
    if {![dict size $addresses]} {
        error "datasheet: $package gives no register address (Addr...)"
    }

    set widths [dict create]
    set assigns [dict create]
    set reads [dict create]
    foreach line [split [read_text $regs] \n] {
        if {[regexp {^\s*(?:(?:input|output)\s+)?logic\s+(\[[^\]]+\])?\s*([\w\s,]+?)\s*[,;]?\s*$} $line -> range names]} {
            foreach name [split $names ,] {
                dict set widths [string trim $name] $range
            }
        } elseif {[regexp {^\s*assign\s+(\w+)\s*=\s*(.+);\s*$} $line -> name text]} {
            dict set assigns $name $text
        } elseif {[regexp {^\s*(Addr\w+):\s*reg_rdata\s*=\s*(.+);\s*$} $line -> name text]} {
            if {![dict exists $addresses $name]} {
                error "datasheet: $regs reads $name, which $package does not give"
            }
            dict set reads [dict get $addresses $name] $text
        }
    }

    set map [dict create]
    dict for {name address} $addresses {
        if {![dict exists $reads $address]} {
            error "datasheet: $regs has no read of $name"
        }
        set parts [read_parts [dict get $reads $address] $widths $assigns $params]
        set bit [tcl::mathop::+ 0 {*}[lmap part $parts {lindex $part 0}]]
        if {$bit > 16} {
            error "datasheet: the read of $name in $regs is $bit bits wide"
        }
        set driven {}
        foreach part $parts {
            lassign $part width signal
            for {set count 0} {$count < $width} {incr count} {
                incr bit -1
                if {$signal ne {}} {
                    lappend driven [list $bit $signal]
                }
            }
        }
        dict set map $address $driven
    }
    return $map
}

# the register table against the RTL's read map
proc ::datasheet::check_registers {registers map} {
    set fields [dict create]
    foreach register $registers {
        set address [dict get $register address]
        set name [dict get $register register]
        if {$name eq "none"} {
            if {[dict exists $map $address]} {
                error "datasheet: the register table has no register at address $address, which the RTL reads"
            }
            continue
        }
        if {![dict exists $map $address]} {
            error "datasheet: the register table has $name at address $address, which the RTL does not read"
        }
        dict lappend fields $address $register
    }
    dict for {address driven} $map {
        if {![dict exists $fields $address]} {
            error "datasheet: the RTL reads address $address, which the register table does not hold"
        }
        set owner [dict create]
        foreach register [dict get $fields $address] {
            set label "[dict get $register register] [dict get $register field]"
            set signals {}
            foreach bit [bit_list [dict get $register bits]] {
                if {[dict exists $owner $bit]} {
                    error "datasheet: bit $bit of address $address is in both [dict get $owner $bit] and $label"
                }
                dict set owner $bit $label
                foreach pair $driven {
                    if {[lindex $pair 0] == $bit} {
                        lappend signals [lindex $pair 1]
                    }
                }
            }
            if {$signals eq {} || ([dict get $register access] ne "RW" && [llength $signals] != [llength [bit_list [dict get $register bits]]])} {
                error "datasheet: $label, bits [dict get $register bits], is not read back like that in the RTL"
            }
            if {[regexp {^``(\w+)``$} [dict get $register field] -> field]} {
                foreach signal [lsort -unique $signals] {
                    if {$signal ne $field && ![string match ${field}_* $signal]} {
                        error "datasheet: $label is read from $signal in the RTL"
                    }
                }
            }
        }
        foreach pair $driven {
            if {![dict exists $owner [lindex $pair 0]]} {
                error "datasheet: bit [lindex $pair 0] of address $address reads [lindex $pair 1] in the RTL and is in no field of the register table"
            }
        }
    }
    return $registers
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
        # a sentence ends at a period before a capital, so that decimals stay whole
        if {![regexp {^(.*?\S\.)(?=\s+[A-Z]|$)} $reason -> first]} {
            set first $reason
        }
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
            lappend lines [string trimright "   [expr {$first ? {*} : { }}] - [cell $item]"]
            set first 0
        }
    }
    return [join $lines \n]
}

# tuning curves from the bands bench's logs, as {corner {band {lo mid hi}}} in GHz
proc ::datasheet::tuning {run corners} {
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

# the committed plots as rst, each with its caption; a missing plot fails
proc ::datasheet::figures {folder} {
    variable plots
    set text {}
    foreach {file caption} $plots {
        set path [file join $folder $file]
        if {![file exists $path] || [file size $path] == 0} {
            error "datasheet: the plot $path is missing"
        }
        append text ".. figure:: plots/$file\n\n   [join [wrap $caption 92] "\n   "]\n\n"
    }
    return $text
}

# words of a paragraph in lines of at most width characters
proc ::datasheet::wrap {text width} {
    set lines {}
    set line {}
    foreach word [split $text] {
        if {$line ne {} && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

proc ::datasheet::write {run output plots {commit {}}} {
    set rows {}
    set conditions {}
    set configs {}
    set drawn [dict create]
    set holds [dict create]
    foreach config [lsort [glob -nocomplain signoff/*.toml]] {
        if {[string match *.limits.toml $config]} {
            continue
        }
        set name [file rootname [file tail $config]]
        lappend configs $name
        dict set drawn $name {}
        foreach table [read_tables $config] {
            lassign $table kind entry
            switch $kind {
                spec {
                    dict set entry config $name
                    lappend rows $entry
                }
                corner {
                    if {$name eq "ortus"} {
                        lappend conditions $entry
                    }
                }
                cell {
                    if {[dict exists $entry layout] && [dict get $entry layout] ne ""} {
                        dict lappend drawn $name [dict get $entry name]
                    }
                }
                bench {
                    if {[dict exists $entry cell]} {
                        dict set holds $name [dict get $entry name] [dict get $entry cell]
                    }
                }
            }
        }
    }
    if {"ortus" ni $configs} {
        error "datasheet: signoff/ortus.toml is missing"
    }
    set corners [lmap entry $conditions {dict get $entry name}]
    if {"tt" ni $corners} {
        error "datasheet: the configuration has no corner tt, which the typical figures are taken at"
    }
    set values [dict create]
    foreach name $configs {
        set path [file join $run $name spec values.csv]
        if {![file exists $path]} {
            error "datasheet: $path is missing, so $run holds no sign-off run of signoff/$name.toml; make test makes one (signoff run on every configuration), or give the folder of another run"
        }
        dict set values $name [read_values $path]
    }
    set pins [read_pins doc/pins.csv]
    set analog [pin_rows ortus [subckt_ports analog/ortus.sp ortus] $pins doc/pins.csv]
    set logic [pin_rows ortus_logic [module_ports rtl/ortus_logic.sv ortus_logic] $pins doc/pins.csv]
    set registers [check_registers [read_registers doc/registers.rst] [read_map rtl/ortus_pkg.sv rtl/regs.sv]]

    set text ".. generated by scripts/datasheet.tcl from the sign-off run in $run, so edit the script or\n   its sources and not this file\n\n"
    append text "Ortus datasheet\n===============\n\n"
    append text "Ortus is a fractional-N clock generator for an SoC's clock dividers. From a 100 MHz reference it\nsynthesises 2.0 to 2.8 GHz in words of 20.0 to 28.0 with a 20-bit fraction. An HBT CML ring in\n16 bands runs from its own 2.7 V regulator, a phase-switching prescaler and two CMOS 2/3 cells\ndivide by 16 to 31 under a second-order MASH modulator, and a tri-state detector and cascoded\npump close a 1.5 MHz loop. The logic (``ortus_logic``) starts the regulator, searches the band,\nflags lock and loss of reference, and holds the registers below.\n\n"
    set made "This datasheet is generated by ``scripts/datasheet.tcl`` (``make datasheet``) from a sign-off run"
    if {$commit ne {}} {
        append made " of commit $commit"
    }
    append made ". Figures from the schematic are simulated on hand-written transistor netlists with estimated wire loads, figures of a drawn block on the netlist that sign-off extracts from its layout, and model figures on the behavioural loop fitted to block runs at the same corner. Jitter and phase noise are estimates from simulated sensitivities and device noise."
    append text [join [wrap $made 96] \n] "\n\n"

    append text "Pins\n----\n\n"
    append text "The analog top (``ortus``) and the logic (``ortus_logic``) are placed side by side. The SoC\nconnects the supplies, ``ref`` and ``out`` of the analog top, and the reset, register port and\nflags of the logic. The other pins connect the two halves. The port lists are read from the\nnetlist and the RTL when the datasheet is built.\n\n"
    append text "Analog top\n~~~~~~~~~~\n\n"
    append text [list_table {12 10 12 66} [concat [list {Pin Direction Domain Description}] $analog]] "\n\n"
    append text "Logic\n~~~~~\n\n"
    append text [list_table {16 10 14 60} [concat [list {Pin Direction Domain Description}] $logic]] "\n\n"

    append text "Operating conditions\n--------------------\n\n"
    set table [list [list Corner Process vdd12 vdd33 Temperature Passives]]
    foreach entry $conditions {
        set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
        lappend table [list [dict get $entry name] [dict get $entry process] "[dict get $entry vdd] V" \
            "[dict get [string map {\{ {} \} {} = { }} [dict get $entry params]] vdd33] V" "[dict get $entry temp] C" $passives]
    }
    append text [list_table {12 12 12 12 14 14} $table] "\n\n"

    append text "Characteristics\n---------------\n\n"
    set about "Typ is the figure at tt, the one nearest the limit where the row has several there. Min and Max are the least and greatest figures over [join $corners {, }] and every mismatch sample, each with the corner that gives it. Run names the bench of the figure, and its run where the bench has several. A row marked not measured stands in the open items below. Stretch rows gate nothing."
    append text [join [wrap $about 96] \n] "\n\n"
    set table [list {Row Limit Min Typ Max Run Source}]
    foreach row $rows {
        set name [dict get $row name]
        set config [dict get $row config]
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
        set bench [bench $row]
        set held {}
        if {[dict exists $holds $config $bench]} {
            foreach cell [dict get $drawn $config] {
                if {$cell in [dict get $holds $config $bench]} {
                    lappend held $cell
                }
            }
        }
        set judged [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
        if {![dict exists [dict get $values $config] $name]} {
            lappend table [list $label [limit_text $row] "" "not measured" "" [run_of $row] [source $row configured $held]]
            continue
        }
        set entries [dict get [dict get $values $config] $name]
        lassign [spread $row $entries $corners] least typical greatest
        set missing [unmeasured $entries $judged]
        if {$missing ne {}} {
            append label " (not measured at [join $missing {, }])"
        }
        if {[margin $row [lindex [worst $row $entries] 0]] < 0} {
            append label " (unmet)"
        }
        set cells [list $label [limit_text $row]]
        lappend cells "[format_value [lindex $least 0]] ([lindex $least 1])"
        lappend cells [expr {$typical eq {} ? "" : [format_value $typical]}]
        lappend cells "[format_value [lindex $greatest 0]] ([lindex $greatest 1])"
        lappend cells [run_of $row] [source $row [lindex $entries 0 2] $held]
        lappend table $cells
    }
    append text [list_table {22 14 14 10 14 8 18} $table] "\n\n"

    append text "Registers\n---------\n\n"
    append text "The registers are on ``reg_clk``. Access is RW (read and write), RO (read only) or W1C (each bit\nwritten as 1 is cleared), and bits not listed read as 0. The table is taken from the register\nmanual (Registers, Register table), whose fields the datasheet checks against the read port of\nthe RTL when it is built. The manual also gives the sequencer states and the rules for writing a\nword.\n\n"
    set table [list {Address Register Field Bits Reset Access Meaning}]
    foreach register $registers {
        set cells [lmap key {address register field bits reset access meaning} {dict get $register $key}]
        if {[lindex $cells 1] ne "none"} {
            lset cells 1 "``[lindex $cells 1]``"
        }
        lappend table $cells
    }
    append text [list_table {8 12 18 8 8 8 38} $table] "\n\n"

    append text "Tuning curves\n-------------\n\n"
    append text ".. figure:: plots/tuning_curves.png\n\n   Each band at the low end, the middle and the high end of the control voltage, from bench\n   ``bands`` of this run at each corner. The horizontal lines mark 2.0 and 2.8 GHz.\n\n"

    append text "Plots\n-----\n\n"
    append text [figures $plots]

    append text "Open items\n----------\n\n"
    set about "Every row, cell and fault of the specification not yet met or built stands in the pending list of sign-off, with its figures and the attempts made. Its keys are listed with the worst figure of this run where the key is a row, and with the first sentence of each reason:"
    append text [join [wrap $about 96] \n] "\n\n"
    set table [list {Item "In this run" Reason}]
    foreach item [read_pending signoff/pending] {
        lassign $item key reason
        set figure ""
        if {[regexp {^([\w.-]+):spec:(\w+)$} $key -> config name]} {
            set found [lsearch -inline -exact [lmap row $rows {list [dict get $row config] [dict get $row name]}] [list $config $name]]
            if {$found eq {}} {
                error "datasheet: the pending list names $key, which is no row of signoff/$config.toml"
            }
            set row [lindex $rows [lsearch -exact [lmap row $rows {list [dict get $row config] [dict get $row name]}] $found]]
            set figure "not measured"
            if {[dict exists $values $config $name]} {
                lassign [worst $row [dict get $values $config $name]] value where
                set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
                set figure "[format_value $value]$unit ($where), [limit_text $row]"
            }
        }
        lappend table [list $key $figure $reason]
    }
    append text [list_table {24 22 54} $table] "\n"

    plot_tuning [tuning $run $corners] [file join $plots tuning_curves.png] [file join $run]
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
