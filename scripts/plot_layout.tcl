# tclsh scripts/plot_layout.tcl build/gds/prescaler.gds doc/plots/prescaler_layout.png [width]
# Magic's own PNM plot comes out blank under -dnull, which loads no colours, so the GDS is read
# and drawn here: each shape as its bounding box, in layer order, then written as a PNG.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/plot_layout.tcl GDS PNG \[WIDTH\]"
    exit 2
}
lassign $argv gds png width
if {$width eq {}} {
    set width 800
}

# drawing order and colour of each GDS layer
set colours {
    31 {230 230 200}
    1 {120 200 120}
    5 {220 80 80}
    128 {200 120 40}
    8 {80 80 230}
    10 {200 100 200}
    30 {40 170 170}
    50 {230 160 40}
    67 {150 150 150}
    36 {90 90 90}
    126 {60 60 60}
}

# GDS

proc real8 {bytes} {
    binary scan $bytes cucu7 first rest
    set sign [expr {$first & 0x80 ? -1 : 1}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa 0.0
    foreach byte [lreverse $rest] {
        set mantissa [expr {($mantissa + $byte) / 256.0}]
    }
    return [expr {$sign * $mantissa * pow(16, $exponent)}]
}

proc read_gds {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set cells [dict create]
    set position 0
    set size [string length $data]
    set element {}
    set name {}
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4} {
            error "$path: a record of length $length at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch $type {
            6 { set name [string trimright $body \0]; dict set cells $name {} }
            8 - 9 { set element [dict create kind shape layer 0 width 0] }
            10 - 11 { set element [dict create kind [expr {$type == 10 ? "reference" : "array"}] mirror 0 angle 0] }
            12 { set element [dict create kind text] }
            13 { binary scan $body Su layer; dict set element layer $layer }
            15 { binary scan $body I width; dict set element width $width }
            16 { binary scan $body I* points; dict set element points $points }
            18 { dict set element cell [string trimright $body \0] }
            19 { binary scan $body SuSu columns lines; dict set element columns $columns; dict set element lines $lines }
            26 { binary scan $body Su flags; dict set element mirror [expr {($flags & 0x8000) != 0}] }
            28 { dict set element angle [real8 $body] }
            17 {
                if {[dict get $element kind] ne "text"} {
                    dict lappend cells $name $element
                }
                set element {}
            }
            4 { break }
        }
    }
    return $cells
}

# every shape of a cell as {layer x1 y1 x2 y2} in the top cell's units
proc flatten {cells name transform} {
    global boxes
    lassign $transform dx dy mirror angle
    foreach element [dict get $cells $name] {
        set points [dict get $element points]
        switch [dict get $element kind] {
            shape {
                set layer [dict get $element layer]
                set half [expr {[dict get $element width] / 2}]
                set xs {}
                set ys {}
                foreach {x y} $points {
                    lassign [place $x $y $transform] x y
                    lappend xs $x
                    lappend ys $y
                }
                lappend boxes [list $layer [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]]
            }
            reference - array {
                set child [dict get $element cell]
                set child_mirror [dict get $element mirror]
                set child_angle [dict get $element angle]
                set origins [list [lrange $points 0 1]]
                if {[dict get $element kind] eq "array"} {
                    lassign $points x0 y0 xc yc xr yr
                    set columns [dict get $element columns]
                    set lines [dict get $element lines]
                    set origins {}
                    for {set c 0} {$c < $columns} {incr c} {
                        for {set r 0} {$r < $lines} {incr r} {
                            lappend origins [list [expr {$x0 + $c * ($xc - $x0) / $columns + $r * ($xr - $x0) / $lines}] \
                                [expr {$y0 + $c * ($yc - $y0) / $columns + $r * ($yr - $y0) / $lines}]]
                        }
                    }
                }
                foreach origin $origins {
                    lassign [place {*}$origin $transform] ox oy
                    set combined [list $ox $oy [expr {$mirror ^ $child_mirror}] \
                        [expr {$mirror ? $angle - $child_angle : $angle + $child_angle}]]
                    flatten $cells $child $combined
                }
            }
        }
    }
}

# a point of a child, mirrored about x and turned as GDS orders it, into the parent
proc place {x y transform} {
    lassign $transform dx dy mirror angle
    if {$mirror} {
        set y [expr {-$y}]
    }
    set turn [expr {round($angle / 90.0) % 4}]
    switch $turn {
        1 { lassign [list [expr {-$y}] $x] x y }
        2 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
        3 { lassign [list $y [expr {-$x}]] x y }
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

set cells [read_gds $gds]
set children {}
dict for {name elements} $cells {
    foreach element $elements {
        if {[dict exists $element cell]} {
            lappend children [dict get $element cell]
        }
    }
}
set tops [lmap name [dict keys $cells] {expr {$name in $children ? [continue] : $name}}]
if {[llength $tops] != 1} {
    puts stderr "plot_layout: $gds has top cells '$tops'"
    exit 1
}
set boxes {}
flatten $cells [lindex $tops 0] {0 0 0 0}
if {![llength $boxes]} {
    puts stderr "plot_layout: $gds holds no shapes"
    exit 1
}

# picture
set left [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
set bottom [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 2}]]
set right [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 4}]]
set scale [expr {double($width - 1) / ($right - $left)}]
set height [expr {int(($top - $bottom) * $scale) + 1}]
set white [binary format c3 {-1 -1 -1}]
set rows [lrepeat $height [string repeat $white $width]]

foreach {layer colour} $colours {
    set pixel [binary format c3 $colour]
    foreach box $boxes {
        lassign $box shape_layer x1 y1 x2 y2
        if {$shape_layer != $layer} {
            continue
        }
        set column1 [expr {int(($x1 - $left) * $scale)}]
        set column2 [expr {max($column1, int(($x2 - $left) * $scale))}]
        set line1 [expr {$height - 1 - int(($y2 - $bottom) * $scale)}]
        set line2 [expr {max($line1, $height - 1 - int(($y1 - $bottom) * $scale))}]
        set run [string repeat $pixel [expr {$column2 - $column1 + 1}]]
        for {set line $line1} {$line <= $line2} {incr line} {
            lset rows $line [string replace [lindex $rows $line] [expr {3 * $column1}] [expr {3 * $column2 + 2}] $run]
        }
    }
}

# PNG: one IHDR, one IDAT of filterless scan lines, IEND
proc chunk {type payload} {
    set body $type$payload
    return [binary format I [string length $payload]]$body[binary format I [zlib crc32 $body]]
}
set raw {}
foreach row $rows {
    append raw \0 $row
}
set output [binary format H16 89504E470D0A1A0A]
append output [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
append output [chunk IDAT [zlib compress $raw 9]]
append output [chunk IEND {}]
set channel [open $png wb]
puts -nonewline $channel $output
close $channel
puts "plot_layout: $png, $width x $height, [llength $boxes] shapes"
