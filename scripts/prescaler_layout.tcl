# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/prescaler_layout.tcl
# The devices, their sizes and their nets come from analog/prescaler.sp.

set root [pwd]
set schematic [file join $root analog prescaler.sp]
set build [file join $root build gds]
set kit $env(PDK_ROOT)/ihp-sg13g2
set primitives $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set standard_gds $kit/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
set standard_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
file mkdir $build

# Rows of groups, bottom first; a group that no row names goes into the last one. The CML to
# CMOS stage has a row of its own, because its 5.6 kOhm level shift and lv pair could not
# follow 1.125 GHz through the tall channel of the target code's row.
set rows {
    {mb b lm ls fh}
    {qm qs sa sb fa fb}
    {pick mx fm st fs ag fg}
    {tam tas tbm tbs mst rq step}
    {sp sn mcv cv}
}
set supplies {vdd27 vdd12 vss}

# pairs whose names do not end in _p and _n, and the four phases into the mux, which are drawn
# to one length because a skew between them is a fractional spur
set more_pairs {ip in cv_gp cv_gn}
set phases {i_p qb_p i_n qb_n}

# wiring: risers on metal2, tracks on metal3, spines on metal4
set riser_width 0.2
set track_width 0.3
set track_space 1.0
set supply_space 0.4
set spine_width 0.3
set spine_pitch 0.8
set spine_space 2.0
set riser_weight 1.0

# supplies for electromigration at 125 C
# The kit's process specification (section 2.15) allows 2 mA/um on Metal2 to Metal5 and 0.4 mA
# a via for 11 years at 105 C. Both are halved here for 125 C (Black's law with n = 2 and
# Ea = 0.9 eV gives 0.5), so 1 mA/um and 0.2 mA a cut. vdd27 draws at most 8.3 mA in all (bench
# prescaler, ff at 125 C and 1.14 V) and about 2.7 mA in the mux row alone, and vdd12 0.23 mA.
set supply_widths {vdd27 3.0 vdd12 1.2 vss 3.0}
set supply_spine_widths {vdd27 10.0 vdd12 2.0 vss 10.0}
set supply_riser_width 0.5
set supply_cuts 3
set device_gap 1.2
set mos_gap 2.5
set npn_pitch 7.2
set row_gap 3.0

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return "[format %.3f [snap $value]]um"
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# schematic

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)} $text -> mantissa suffix]} {
        error "cannot read the number '$text'"
    }
    set factor [expr {$suffix eq {} ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$mantissa * $factor}]
}

proc read_schematic {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line $] 0]]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne {} && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "prescaler"} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set nodes {}
            set params {}
            set model {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            lappend devices [dict create name [lindex $words 0] model $model nodes $nodes params $params]
        } elseif {$inside && ![string match c* $first]} {
            error "prescaler layout: no drawing for '$line'"
        }
    }
    if {![llength $ports]} {
        error "no .subckt prescaler in $path"
    }
    return [list $ports $devices]
}

# group and role of a device, so xqlm_dp is role dp of group lm (a MOS keeps its m, as in mst)
proc group_of {name} {
    set name [string tolower [string range $name 1 end]]
    if {[regexp {^(step|cv)_(.*)$} $name -> group role]} {
        return [list $group $role]
    }
    if {[regexp {^m([a-z0-9]+)_(.*)$} $name -> group role]} {
        return [list m$group $role]
    }
    if {[regexp {^[qrc]([a-z0-9]+)_(.*)$} $name -> group role]} {
        return [list $group $role]
    }
    error "prescaler layout: cannot group '$name'"
}

# standard cells: size and one metal1 rectangle of each pin, from the kit's LEF

proc read_lef {path cells} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    set cell {}
    foreach line $lines {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set cell [expr {[lindex $words 1] in $cells ? [lindex $words 1] : {}}]
                set pin {}
                set port 0
            }
            SIZE {
                if {$cell ne {}} {
                    dict set found $cell width [lindex $words 1]
                    dict set found $cell height [lindex $words 3]
                }
            }
            PIN { set pin [lindex $words 1] }
            PORT { set port 1 }
            END {
                if {[lindex $words 1] eq {} && $port} {
                    set port 0
                    set pin {}
                }
            }
            RECT {
                if {$cell ne {} && $pin ne {} && $port} {
                    lassign [lrange $words 1 4] x1 y1 x2 y2
                    set size [expr {min($x2 - $x1, $y2 - $y1)}]
                    if {![dict exists $found $cell best $pin] || $size > [dict get $found $cell best $pin]} {
                        dict set found $cell best $pin $size
                        dict set found $cell pins $pin [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
                    }
                }
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $found $cell pins]} {
            error "no macro $cell in $path"
        }
    }
    return $found
}

proc standard_ports {cell} {
    global kit
    set channel [open $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        error "no $cell in the kit's standard cell netlist"
    }
    return [regexp -all -inline {\S+} $ports]
}

# EXTBlock markers. Magic leaves 111/0 out of the GDS that it writes for rppd, so each size gets
# a small GDS cell of its own, read back with 'gds readonly true', which keeps the layer.

proc gds_record {type datatype {payload {}}} {
    return [binary format SSa* [expr {4 + [string length $payload]}] [expr {($type << 8) | $datatype}] $payload]
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc write_cells {path cells} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    # user unit 1e-3, database unit 1e-9 m, as 8-byte GDS reals
    set units [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    set data [gds_record 0x00 0x02 [binary format S 600]]
    append data [gds_record 0x01 0x02 $stamp]
    append data [gds_record 0x02 0x06 [gds_string prescaler_parts]]
    append data [gds_record 0x03 0x05 $units]
    dict for {name shapes} $cells {
        append data [gds_record 0x05 0x02 $stamp]
        append data [gds_record 0x06 0x06 [gds_string $name]]
        foreach shape $shapes {
            lassign $shape layer datatype x1 y1 x2 y2
            set points {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
            }
            append data [gds_record 0x08 0x00]
            append data [gds_record 0x0D 0x02 [binary format S $layer]]
            append data [gds_record 0x0E 0x02 [binary format S $datatype]]
            append data [gds_record 0x10 0x03 [binary format I* $points]]
            append data [gds_record 0x11 0x00]
        }
        append data [gds_record 0x07 0x00]
    }
    append data [gds_record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    gds readonly true
    gds read $path
}

proc square {layer half} {
    return [list {*}$layer -$half -$half $half $half]
}

# Vias are cells of their own. Magic puts the cuts of a painted via on a fixed grid, which
# leaves a single via off that grid with no cut at all.
proc write_vias {path} {
    set cells [dict create \
        via1 [list [square {8 0} 0.15] [square {19 0} 0.095] {10 0 -0.1 -0.15 0.1 0.15}] \
        via2 [list {10 0 -0.1 -0.15 0.1 0.15} [square {29 0} 0.095] [square {30 0} 0.15]] \
        via3 [list [square {30 0} 0.15] [square {49 0} 0.095] [square {50 0} 0.15]] \
        via4 [list [square {50 0} 0.15] [square {66 0} 0.095] [square {67 0} 0.15]] \
        via5 [list [square {67 0} 0.35] [square {125 0} 0.21] [square {126 0} 0.85]]]
    write_cells $path $cells
}

proc cut {via x y} {
    getcell $via child 0 0 parent [um $x] [um $y]
}

# devices: each becomes a slot with its cell, its bounds and its pins; a pin is
# {net x y layer riser_x} in the slot's own coordinates, reached on metal2

set cell_bounds [dict create]

proc measure {cell} {
    global cell_bounds
    if {![dict exists $cell_bounds $cell]} {
        load measure_scratch -silent
        getcell $cell child 0 0 parent 0 0
        dict set cell_bounds $cell [box values]
    }
    return [dict get $cell_bounds $cell]
}

proc label_place {cell label} {
    load $cell -silent
    box 0 0 0 0
    if {[catch {findlabel $label} message]} { error "$cell: $message" }
    puts "LABEL $cell $label [box values]"
    set place [box values]
    return [list [expr {([lindex $place 0] + [lindex $place 2]) / 2}] [expr {([lindex $place 1] + [lindex $place 3]) / 2}]]
}

set generated [dict create]

proc generate {generator args} {
    global generated
    set key [list $generator {*}$args]
    if {![dict exists $generated $key]} {
        load generate_scratch -silent
        box 0 0 0 0
        set before [cellname list children generate_scratch]
        magic::gencell sg13g2::$generator generated[dict size $generated] {*}$args
        set made [lmap child [cellname list children generate_scratch] {expr {$child in $before ? [continue] : $child}}]
        if {[llength $made] != 1} {
            error "prescaler layout: the generator $generator made '$made'"
        }
        dict set generated $key $made
    }
    return [dict get $generated $key]
}

proc microns {text} {
    return [format %.3f [expr {[number $text] * 1e6}]]
}

set marker_cells [dict create]

proc extblock_cell {width length} {
    global marker_cells build
    set name [string map {. p} "extblock_rppd_${width}_${length}"]
    if {![dict exists $marker_cells $name]} {
        set half_width [expr {$width / 2 + 0.2}]
        set half_length [expr {$length / 2 + 0.61}]
        write_cells [file join $build $name.gds] [dict create $name [list [list 111 0 -$half_width -$half_length $half_width $half_length]]]
        dict set marker_cells $name 1
    }
    return $name
}

# Substrate ring of an npn13G2. The kit's cell draws its p+ ring without contacts, so this cell
# contacts the same ring and covers it with metal1, which the slot joins to its neighbours.
proc write_npn_ring {path} {
    set shapes {}
    foreach {layer datatype half} {1 0 0.25 14 0 0.45 8 0 0.2} {
        lappend shapes [list $layer $datatype -3.15 [expr {-2.88 - $half}] 3.15 [expr {-2.88 + $half}]]
        lappend shapes [list $layer $datatype -3.15 [expr {3.33 - $half}] 3.15 [expr {3.33 + $half}]]
        lappend shapes [list $layer $datatype [expr {-2.9 - $half}] -3.13 [expr {-2.9 + $half}] 3.58]
        lappend shapes [list $layer $datatype [expr {2.9 - $half}] -3.13 [expr {2.9 + $half}] 3.58]
    }
    set points {}
    for {set n 0} {$n <= 11} {incr n} {
        set x [snap [expr {-2.9 + $n * 5.8 / 11}]]
        lappend points $x -2.88 $x 3.33
    }
    for {set n 1} {$n < 12} {incr n} {
        set y [snap [expr {-2.88 + $n * 6.21 / 12}]]
        lappend points -2.9 $y 2.9 $y
    }
    foreach {x y} $points {
        lappend shapes [list 6 0 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]]
    }
    write_cells $path [dict create npn_ring $shapes]
}

proc npn_slots {device} {
    global npn_pitch
    lassign [dict get $device nodes] collector base emitter
    set count [expr {int([dict get [dict merge {nx 1} [dict get $device params]] nx])}]
    set slots {}
    for {set n 0} {$n < $count} {incr n} {
        set pins [list \
            [list $base -1.45 -1.14 m1 -1.45] \
            [list $emitter 0 0 m2 0] \
            [list $collector 1.45 1.13 m1 1.45]]
        set extra [list \
            {metal1 -1.6 -1.26 -0.8 -1.02} \
            {metal1 0.8 1.01 1.6 1.25} \
            [list metal1 [expr {-$npn_pitch / 2}] -3.08 -3.1 -2.68] \
            [list metal1 3.1 -3.08 [expr {$npn_pitch / 2}] -2.68]]
        lappend slots [dict create name [dict get $device name] cell npn13G2 ring npn_ring pins $pins extra $extra \
            bounds [list [expr {-$npn_pitch / 2}] -3.33 [expr {$npn_pitch / 2}] 3.78] gap 0]
    }
    return $slots
}

proc resistor_slot {device} {
    global supplies device_gap connections
    set model [string tolower [dict get $device model]]
    set params [dict get $device params]
    set width [microns [dict get $params w]]
    set length [microns [dict get $params l]]
    set cell [generate $model w $width l $length bar 0 guard 0]
    lassign [measure $cell] x1 y1 x2 y2
    lassign [label_place $cell R1] top_x top_y
    lassign [label_place $cell R2] bottom_x bottom_y
    lassign [dict get $device nodes] first second
    # The bottom end has the long riser. It goes to a supply, or else to the net with more
    # connections, which is the lower impedance (a follower's output rather than a pick node).
    if {$first in $supplies && $second ni $supplies
            || $first ni $supplies && $second ni $supplies && [dict get $connections $first] > [dict get $connections $second]} {
        lassign [list $second $first] first second
    }
    set side [expr {$x2 + 0.45}]
    set pins [list [list $first $top_x $top_y m2 $top_x] [list $second $bottom_x $bottom_y m2 $side]]
    set slot [dict create name [dict get $device name] cell $cell pins $pins extra {} \
        bounds [list $x1 $y1 [expr {$side + 0.3}] $y2] gap $device_gap]
    if {$model eq "rppd"} {
        dict set slot marker [extblock_cell $width $length]
    } elseif {$model ne "rsil"} {
        error "prescaler layout: no drawing for the resistor model $model"
    }
    return $slot
}

proc mos_slots {device} {
    global mos_gap
    set model [string tolower [dict get $device model]]
    set params [dict merge {ng 1} [dict get $device params]]
    set fingers [expr {int([dict get $params ng])}]
    set width [expr {[microns [dict get $params w]] / $fingers}]
    set length [microns [dict get $params l]]
    set pmos [string match *pmos $model]
    # one device for each finger: LVS adds parallel widths, and no finger wiring is needed
    set cell [generate $model w [format %.3f $width] l $length nf 1 guard $pmos]
    lassign [measure $cell] x1 y1 x2 y2
    lassign [dict get $device nodes] drain gate source body
    lassign [label_place $cell D] drain_x
    lassign [label_place $cell S] source_x
    lassign [label_place $cell G] gate_x gate_y
    set left [expr {$x1 - 0.4}]
    set right [expr {$x2 + 0.4}]
    set pins [list [list $drain $drain_x 0 m2 $left] [list $gate $gate_x $gate_y m2 $gate_x] [list $source $source_x 0 m2 $right]]
    # the unused lower gate contact is widened to metal2's minimum area
    set extra [list [list metal2 [expr {$gate_x - 0.115}] [expr {-$gate_y - 0.5}] [expr {$gate_x + 0.115}] [expr {-$gate_y + 0.145}]]]
    if {$pmos} {
        # the well ring's bottom side is tapped below the device, clear of the gate contact
        lassign [label_place $cell B] ring_x ring_y
        set tap_y [expr {$ring_y - 0.75}]
        lappend extra [list metal1 [expr {$ring_x - 0.15}] [expr {$tap_y - 0.15}] [expr {$ring_x + 0.15}] $ring_y]
        lappend pins [list $body $ring_x $tap_y m1 [expr {$left - 1.0}]]
        set left [expr {$left - 1.0}]
        set y1 [expr {min($y1, $tap_y - 0.2)}]
    }
    set slots {}
    for {set n 0} {$n < $fingers} {incr n} {
        lappend slots [dict create name [dict get $device name] cell $cell pins $pins extra $extra \
            bounds [list [expr {$left - 0.3}] $y1 [expr {$right + 0.3}] $y2] gap $mos_gap]
    }
    return $slots
}

proc cap_slot {device} {
    global device_gap
    set params [dict get $device params]
    set cell [generate cap_cmim w [microns [dict get $params w]] l [microns [dict get $params l]]]
    lassign [measure $cell] x1 y1 x2 y2
    lassign [dict get $device nodes] plus minus
    # top plate: topmetal1 out to an island of metal5, then down to metal2
    set top_x [expr {$x2 + 2.1}]
    set extra [list \
        [list metal6 [expr {$x2 - 1.6}] -0.85 [expr {$top_x + 0.85}] 0.85] \
        [list metal5 [expr {$top_x - 0.6}] -0.6 [expr {$top_x + 0.6}] 0.6] \
        [list via5 $top_x 0]]
    # bottom plate: metal5 out beyond the MIM, then down to metal2
    set bottom_x [expr {$x1 + 1.3}]
    set bottom_y [expr {$y2 + 0.6}]
    lappend extra [list metal5 $x1 [expr {$y2 - 0.5}] [expr {$x1 + 2.6}] [expr {$y2 + 1.2}]]
    set pins [list [list $plus $top_x 0 m5 $top_x] [list $minus $bottom_x $bottom_y m5 $bottom_x]]
    return [dict create name [dict get $device name] cell $cell pins $pins extra $extra \
        bounds [list $x1 $y1 [expr {$top_x + 1.0}] [expr {$y2 + 1.2}]] gap $device_gap blocks_m4 1]
}

# standard cells of one group abut in a strip; the rails run out at the ends to their vias
proc standard_slot {name devices lef} {
    global mos_gap
    set x 0
    set pins {}
    set places {}
    set power {}
    set ground {}
    foreach device $devices {
        set cell [dict get $device model]
        set view [dict get $lef $cell]
        foreach port [standard_ports $cell] node [dict get $device nodes] {
            if {$port eq "VDD"} {
                lappend power $node
            } elseif {$port eq "VSS"} {
                lappend ground $node
            } else {
                lassign [dict get $view pins $port] px py
                lappend pins [list $node [expr {$x + $px}] $py m1 [expr {$x + $px}]]
            }
        }
        lappend places [list $cell $x]
        set x [expr {$x + [dict get $view width]}]
    }
    if {[llength [lsort -unique $power]] != 1 || [llength [lsort -unique $ground]] != 1} {
        error "prescaler layout: the standard cells of $name have more than one supply"
    }
    set height [dict get $view height]
    set extra [list \
        [list metal1 -1.4 -0.22 0 0.22] \
        [list metal1 $x [expr {$height - 0.22}] [expr {$x + 1.4}] [expr {$height + 0.22}]]]
    lappend pins [list [lindex $ground 0] -0.9 0 m1 -0.9] [list [lindex $power 0] [expr {$x + 0.9}] $height m1 [expr {$x + 0.9}]]
    return [dict create name $name cell {} places $places pins $pins extra $extra \
        bounds [list -1.7 -0.5 [expr {$x + 1.7}] [expr {$height + 0.5}]] gap $mos_gap]
}

proc tie_slot {} {
    global device_gap
    return [dict create name tie cell ptap1 pins {{vss 0.39 0.39 m1 0.39}} extra {} bounds {-0.3 -0.3 1.1 1.1} gap $device_gap]
}

proc n_side {net} {
    global more_pairs
    if {[dict exists $more_pairs $net]} {
        return [dict get $more_pairs $net]
    }
    if {[string match *_p $net]} {
        return [string range $net 0 end-2]_n
    }
    return {}
}

# placement order inside a group: p side, centre, n side mirrored, so that each pair and
# its load sit symmetric about the tail
proc ordered {devices} {
    set left {}
    set centre {}
    set right {}
    set rank {ct 0 t 1 e 2 ch 3}
    set index 0
    foreach device $devices {
        lassign [group_of [dict get $device name]] group role
        set resistor [string match -nocase r* [dict get $device model]]
        set key [format %d%04d [expr {$resistor ? 0 : 1}] [incr index]]
        if {[string match *p $role]} {
            lappend left [list $key $device]
        } elseif {[string match *n $role]} {
            lappend right [list $key $device]
        } else {
            set order [expr {[dict exists $rank $role] ? [dict get $rank $role] : 1.5}]
            lappend centre [list $order $device]
        }
    }
    set result {}
    foreach item [lsort -index 0 $left] {
        lappend result [lindex $item 1]
    }
    foreach item [lsort -real -index 0 $centre] {
        lappend result [lindex $item 1]
    }
    foreach item [lreverse [lsort -index 0 $right]] {
        lappend result [lindex $item 1]
    }
    return $result
}

# build; any error leaves no GDS and a non-zero exit

file delete [file join $build prescaler.gds]
if {[catch {

    lassign [read_schematic $schematic] ports devices
    gds readonly true
    gds read $primitives
    write_vias [file join $build prescaler_vias.gds]
    write_npn_ring [file join $build prescaler_npn_ring.gds]
    set standard_cells [lsort -unique [lmap device $devices {
        expr {[string match sg13g2_* [dict get $device model]] ? [dict get $device model] : [continue]}
    }]]
    set lef [read_lef $standard_lef $standard_cells]
    if {[llength $standard_cells]} {
        gds read $standard_gds
    }

    set connections [dict create]
    foreach device $devices {
        foreach node [dict get $device nodes] {
            dict incr connections $node
        }
    }
    set grouped [dict create]
    foreach device $devices {
        lassign [group_of [dict get $device name]] group
        dict lappend grouped $group $device
    }
    set named [concat {*}$rows]
    foreach group [dict keys $grouped] {
        if {$group ni $named} {
            lset rows end [concat [lindex $rows end] $group]
        }
    }

    set row_slots {}
    foreach row $rows {
        set slots {}
        foreach group $row {
            if {![dict exists $grouped $group]} {
                continue
            }
            lappend slots [tie_slot]
            set cells {}
            foreach device [ordered [dict get $grouped $group]] {
                set model [string tolower [dict get $device model]]
                switch -glob -- $model {
                    npn13g2 { lappend slots {*}[npn_slots $device] }
                    rsil - rppd { lappend slots [resistor_slot $device] }
                    sg13_*mos {
                        # a substrate tie every third finger keeps each nmos within the latch-up distance
                        set count 0
                        foreach slot [mos_slots $device] {
                            if {$count && $count % 3 == 0} {
                                lappend slots [tie_slot]
                            }
                            lappend slots $slot
                            incr count
                        }
                        lappend slots [tie_slot]
                    }
                    cap_cmim { lappend slots [cap_slot $device] }
                    sg13g2_* { lappend cells $device }
                    default { error "prescaler layout: no drawing for $model ([dict get $device name])" }
                }
            }
            if {[llength $cells]} {
                lappend slots [standard_slot $group $cells $lef]
            }
        }

        # the joined rings of each run of npn take vss at the run's first device
        set previous {}
        foreach index [lsearch -all -exact [lmap slot $slots {dict get $slot cell}] npn13G2] {
            if {$previous eq {} || $index != $previous + 1} {
                set slot [lindex $slots $index]
                dict lappend slot pins {vss -2.9 3.33 m1 -2.9}
                lset slots $index $slot
            }
            set previous $index
        }
        lappend row_slots $slots
    }

    load prescaler -silent
    select top cell
    erase *

    # rows: each slot hangs from its row's top, the channel above it
    set pins_in_row {}
    set blocked {}
    set row_bottom 0
    set row_tops {}
    foreach slots $row_slots {
        set height 0
        foreach slot $slots {
            lassign [dict get $slot bounds] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set top [expr {$row_bottom + $height}]
        set x 0
        set pins {}
        set previous_gap 0
        foreach slot $slots {
            lassign [dict get $slot bounds] x1 y1 x2 y2
            set x [expr {$x + max($previous_gap, [dict get $slot gap])}]
            set previous_gap [dict get $slot gap]
            set origin_x [snap [expr {$x - $x1}]]
            set origin_y [snap [expr {$top - $y2}]]
            if {[dict get $slot cell] ne {}} {
                getcell [dict get $slot cell] child 0 0 parent [um $origin_x] [um $origin_y]
            }
            if {[dict exists $slot places]} {
                foreach place [dict get $slot places] {
                    lassign $place cell offset
                    getcell $cell child 0 0 parent [um [expr {$origin_x + $offset}]] [um $origin_y]
                }
            }
            foreach key {marker ring} {
                if {[dict exists $slot $key]} {
                    getcell [dict get $slot $key] child 0 0 parent [um $origin_x] [um $origin_y]
                }
            }
            foreach shape [dict get $slot extra] {
                lassign $shape layer a b c d
                if {[string match via* $layer]} {
                    cut $layer [expr {$origin_x + $a}] [expr {$origin_y + $b}]
                    continue
                }
                paint_box $layer [expr {$origin_x + $a}] [expr {$origin_y + $b}] [expr {$origin_x + $c}] [expr {$origin_y + $d}]
            }
            if {[dict exists $slot blocks_m4]} {
                lappend blocked [list [expr {$origin_x + $x1 - 1}] [expr {$origin_x + $x2 + 1}]]
            }
            foreach pin [dict get $slot pins] {
                lassign $pin net px py layer rx
                set px [snap [expr {$origin_x + $px}]]
                set py [snap [expr {$origin_y + $py}]]
                set rx [snap [expr {$origin_x + $rx}]]
                if {$net in $supplies} {
                    # a supply riser widens away from the device's own metal2
                    set rx [snap [expr {$rx + ($supply_riser_width - $riser_width) / 2}]]
                }
                switch $layer {
                    m1 {
                        paint_box metal1 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
                        cut via1 $px $py
                    }
                    m5 {
                        foreach {metal via} {metal5 via4 metal4 via3 metal3 via2} {
                            paint_box $metal [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
                        }
                        paint_box metal2 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
                        foreach via {via4 via3 via2} {
                            cut $via $px $py
                        }
                    }
                }
                if {abs($rx - $px) > 0.001} {
                    set width [expr {$net in $supplies ? $supply_riser_width : $riser_width}]
                    paint_box metal2 $px [expr {$py - $width / 2}] $rx [expr {$py + $width / 2}]
                }
                lappend pins [list $net $rx $py]
            }
            set x [expr {$x + $x2 - $x1}]
        }

        # channel: one metal3 track for each net of the row
        # Pairs are interleaved two at a time (a_p b_p a_n b_n), so that no track lies beside
        # its own pair's other side, which would couple twice its capacitance into the swing,
        # and both sides of a pair sit at about the same height.
        # The four phases take one block of their own in every channel, each between two vss
        # shields, so that each sees the same neighbours and crossings.
        set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
        set pairs [lmap net $nets {expr {[n_side $net] in $nets ? [list $net [n_side $net]] : [continue]}}]
        # pairs of like span share a block, so that both sides of a pair have neighbours of
        # about the same length
        set keyed {}
        foreach pair $pairs {
            set xs [lmap pin $pins {expr {[lindex $pin 0] in $pair ? [lindex $pin 1] : [continue]}}]
            lappend keyed [list [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] $pair]
        }
        set pairs [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
        set order {}
        if {[llength [lmap net $phases {expr {$net in $nets ? $net : [continue]}}]] == 4} {
            set order [list shield0 i_p shield1 qb_p shield2 i_n shield3 qb_n shield4]
            set pairs [lmap pair $pairs {expr {[lindex $pair 0] in $phases ? [continue] : $pair}}]
        }
        set other [lmap net $nets {expr {$net in [concat {*}$pairs] || $net in $order || $net in $supplies ? [continue] : $net}}]
        foreach {first second} $pairs {
            if {$second eq {}} {
                lappend order [lindex $first 0] {*}[lrange $other 0 0] [lindex $first 1]
                set other [lrange $other 1 end]
            } else {
                lappend order [lindex $first 0] [lindex $second 0] [lindex $first 1] [lindex $second 1]
            }
        }
        set nets [concat $order $other [lmap net $supplies {expr {$net in $nets ? $net : [continue]}}]]
        set y [expr {$top + 1.0}]
        set tracks [dict create]
        foreach net $nets {
            set thickness [expr {$net in $supplies ? [dict get $supply_widths $net] : $track_width}]
            dict set tracks $net [list [expr {$y + $thickness / 2}] $thickness]
            set y [expr {$y + $thickness + ($net in $supplies ? $supply_space : $track_space)}]
        }

        # supply risers carry their device's current, so they are wider and take several cuts
        set risers [dict create]
        foreach pin $pins {
            lassign $pin net rx py
            lassign [dict get $tracks $net] track_y thickness
            if {![dict exists $risers $net]} {
                dict set risers $net 0
            }
            dict set risers $net [expr {[dict get $risers $net] + $track_y - $py}]
            if {$net in $supplies} {
                set cuts [expr {min($supply_cuts, int(($thickness - 0.1) / 0.5))}]
                set first [expr {$track_y - ($cuts - 1) * 0.25}]
                paint_box metal2 [expr {$rx - $supply_riser_width / 2}] [expr {$py - $supply_riser_width / 2}] [expr {$rx + $supply_riser_width / 2}] [expr {$first + ($cuts - 1) * 0.5 + 0.15}]
                for {set n 0} {$n < $cuts} {incr n} {
                    cut via2 $rx [expr {$first + $n * 0.5}]
                }
            } else {
                paint_box metal2 [expr {$rx - $riser_width / 2}] [expr {$py - 0.15}] [expr {$rx + $riser_width / 2}] [expr {$track_y + 0.15}]
                cut via2 $rx $track_y
            }
        }
        lappend pins_in_row [list $pins $tracks $risers]
        lappend row_tops $top
        puts [format "prescaler layout: row %d (%s), devices %.1f to %.1f um, %d tracks to %.1f um, %.1f um wide" \
            [llength $row_tops] [lindex $rows [llength $row_tops]-1] $row_bottom $top [dict size $tracks] $y $x]
        set row_bottom [expr {$y + $row_gap}]
    }

    # spines: a net in more than one row, or a port, gets a metal4 spine near its pins
    set rows_of [dict create]
    set index 0
    foreach entry $pins_in_row {
        lassign $entry pins tracks
        foreach pin $pins {
            lassign $pin net rx
            dict lappend rows_of $net [list $index $rx]
        }
        incr index
    }

    # Matched nets: each pair, and the four phases. A group's tracks in a row run over the same
    # span and its spines over the same rows and height, the shorter ones with dummy ends.
    set groups [list $phases]
    foreach net [lsort [dict keys $rows_of]] {
        set other [n_side $net]
        if {$other ne {} && [dict exists $rows_of $other] && $net ni $phases} {
            lappend groups [list $net $other]
        }
    }
    set group_of [dict create]
    foreach group $groups {
        foreach net $group {
            dict set group_of $net $group
        }
    }
    set used_rows [dict create]
    dict for {net places} $rows_of {
        dict set used_rows $net [lsort -unique -integer [lmap place $places {lindex $place 0}]]
    }
    proc group_rows {net} {
        upvar used_rows used_rows group_of group_of
        set members [expr {[dict exists $group_of $net] ? [dict get $group_of $net] : [list $net]}]
        return [lsort -unique -integer [concat {*}[lmap member $members {dict get $used_rows $member}]]]
    }

    set spines [dict create]
    set taken {}
    set supply_edge -2.0
    foreach net [lsort [dict keys $rows_of]] {
        set places [dict get $rows_of $net]
        if {[llength [dict get $used_rows $net]] < 2 && $net ni $ports} {
            continue
        }
        set low [lindex [group_rows $net] 0]
        set high [lindex [group_rows $net] end]
        if {$net in $supplies} {
            set width [dict get $supply_spine_widths $net]
            set supply_x [expr {$supply_edge - 1.0 - $width / 2}]
            set supply_edge [expr {$supply_x - $width / 2}]
            dict set spines $net [list $supply_x $low $high $width]
            continue
        }
        set mean [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / [llength $places]}]
        for {set step 0} {1} {incr step} {
            set candidate [snap [expr {round($mean / $spine_pitch + (($step % 2) ? ($step + 1) / 2 : -$step / 2)) * $spine_pitch}]]
            set free [expr {$candidate > 0}]
            foreach range $blocked {
                if {$candidate > [lindex $range 0] && $candidate < [lindex $range 1]} {
                    set free 0
                }
            }
            foreach other $taken {
                lassign $other other_x other_low other_high
                if {abs($other_x - $candidate) < $spine_space - 0.001 && !($high < $other_low || $low > $other_high)} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        lappend taken [list $candidate $low $high]
        dict set spines $net [list $candidate $low $high $spine_width]
    }

    # tracks, run out to their spines
    set spans [dict create]
    set index 0
    foreach entry $pins_in_row {
        lassign $entry pins tracks
        foreach net [dict keys $tracks] {
            if {[string match shield* $net]} {
                continue
            }
            set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
            if {[dict exists $spines $net]} {
                lappend xs [lindex [dict get $spines $net] 0]
            }
            set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 1.0)}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            dict set spans $index $net [list $left $right]
        }
        incr index
    }
    # A track higher in the channel has longer risers, so each track of a group runs on past
    # the group's span by the riser length that it lacks against the group's longest.
    dict for {index row_spans} $spans {
        set risers [lindex $pins_in_row $index 2]
        foreach group $groups {
            set members [lmap net $group {expr {[dict exists $row_spans $net] ? $net : [continue]}}]
            if {[llength $members] < 2} {
                continue
            }
            set left [tcl::mathfunc::min {*}[lmap net $members {lindex [dict get $row_spans $net] 0}]]
            set right [tcl::mathfunc::max {*}[lmap net $members {lindex [dict get $row_spans $net] 1}]]
            set longest [tcl::mathfunc::max {*}[lmap net $members {dict get $risers $net}]]
            foreach net $members {
                dict set spans $index $net [list $left [expr {$right + $riser_weight * ($longest - [dict get $risers $net])}]]
            }
        }
    }
    set index 0
    foreach entry $pins_in_row {
        lassign $entry pins tracks
        dict for {net track} $tracks {
            lassign $track track_y thickness
            if {[string match shield* $net]} {
                # a shield runs from the vss spine to the phases' far end
                lassign [dict get $spines vss] vss_x low high vss_width
                set right [tcl::mathfunc::max {*}[lmap phase $phases {lindex [dict get $spans $index $phase] 1}]]
                paint_box metal3 [expr {$vss_x - $vss_width / 2}] [expr {$track_y - $thickness / 2}] $right [expr {$track_y + $thickness / 2}]
                for {set offset [expr {-$vss_width / 2 + 0.3}]} {$offset < $vss_width / 2 - 0.25} {set offset [expr {$offset + 0.5}]} {
                    cut via3 [expr {$vss_x + $offset}] $track_y
                }
                continue
            }
            lassign [dict get $spans $index $net] left right
            paint_box metal3 $left [expr {$track_y - $thickness / 2}] $right [expr {$track_y + $thickness / 2}]
        }
        incr index
    }

    # spines, with an array of cuts onto each supply track
    set heights [dict create]
    dict for {net spine} $spines {
        lassign $spine spine_x low high thickness
        set bottom {}
        set top {}
        foreach entry $pins_in_row {
            lassign $entry pins tracks
            if {[dict exists $tracks $net]} {
                lassign [dict get $tracks $net] track_y track_thickness
                if {$thickness > 1} {
                    paint_box metal3 [expr {$spine_x - $thickness / 2}] [expr {$track_y - $track_thickness / 2}] [expr {$spine_x + $thickness / 2}] [expr {$track_y + $track_thickness / 2}]
                    for {set offset [expr {-$thickness / 2 + 0.3}]} {$offset < $thickness / 2 - 0.25} {set offset [expr {$offset + 0.5}]} {
                        for {set rise [expr {-$track_thickness / 2 + 0.3}]} {$rise < $track_thickness / 2 - 0.25} {set rise [expr {$rise + 0.5}]} {
                            cut via3 [expr {$spine_x + $offset}] [expr {$track_y + $rise}]
                        }
                    }
                } else {
                    cut via3 $spine_x $track_y
                }
                if {$bottom eq {}} {
                    set bottom [expr {$track_y - $track_thickness / 2}]
                }
                set top [expr {$track_y + $track_thickness / 2}]
            }
        }
        dict set heights $net [list $bottom $top]
    }
    foreach group $groups {
        set members [lmap net $group {expr {[dict exists $heights $net] ? $net : [continue]}}]
        if {[llength $members] < 2} {
            continue
        }
        set bottom [tcl::mathfunc::min {*}[lmap net $members {lindex [dict get $heights $net] 0}]]
        set top [tcl::mathfunc::max {*}[lmap net $members {lindex [dict get $heights $net] 1}]]
        foreach net $members {
            dict set heights $net [list $bottom $top]
        }
    }
    dict for {net spine} $spines {
        lassign $spine spine_x low high thickness
        lassign [dict get $heights $net] bottom top
        paint_box metal4 [expr {$spine_x - $thickness / 2}] [expr {$bottom - 0.1}] [expr {$spine_x + $thickness / 2}] [expr {$top + 0.1}]
        dict set spines $net [list $spine_x $bottom $top $thickness]
    }

    # port labels on metal, in the top cell
    foreach port $ports {
        if {[dict exists $spines $port]} {
            lassign [dict get $spines $port] spine_x bottom top
            box [um $spine_x] [um [expr {$bottom - 0.05}]] [um $spine_x] [um [expr {$bottom - 0.05}]]
            label $port c metal4
        } else {
            error "prescaler layout: the port $port has no spine"
        }
    }

    select top cell
    puts "prescaler layout: [llength $devices] schematic devices, [format %.1f [expr {[lindex [box values] 2] - [lindex [box values] 0]}]] x [format %.1f [expr {[lindex [box values] 3] - [lindex [box values] 1]}]] um"
    gds write [file join $build prescaler.gds]
} message]} {
    puts stderr "prescaler layout: $message"
    exit 1
}
exit 0
