# tclsh scripts/plot_layout.tcl build/gds/prescaler.gds doc/plots/prescaler_layout.png [width]
# Magic renders the GDS as a PNM picture, which is written out here as a PNG.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/plot_layout.tcl GDS PNG \[WIDTH\]"
    exit 2
}
lassign $argv gds png width
if {$width eq {}} {
    set width 800
}
set cell [file rootname [file tail $gds]]
set folder [file join build plot]
file mkdir $folder
set pnm [file join $folder $cell.pnm]
set script [file join $folder $cell.tcl]

set channel [open $script w]
puts $channel "gds readonly true
gds read [file normalize $gds]
load $cell
select top cell
expand
plot pnm [file normalize $pnm] $width
exit 0"
close $channel
file delete $pnm
exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $script </dev/null >[file join $folder $cell.log] 2>@1
if {![file exists $pnm]} {
    puts stderr "plot_layout: Magic wrote no picture of $gds"
    exit 1
}

# read a binary PNM (P6, 8 bits)
set channel [open $pnm rb]
set data [read $channel]
close $channel
if {![regexp {^P6\s+(\d+)\s+(\d+)\s+(\d+)\s} $data header columns lines depth] || $depth != 255} {
    puts stderr "plot_layout: $pnm is not an 8-bit P6 picture"
    exit 1
}
set pixels [string range $data [string length $header] end]
if {[string length $pixels] != $columns * $lines * 3} {
    puts stderr "plot_layout: $pnm holds [string length $pixels] bytes, not [expr {$columns * $lines * 3}]"
    exit 1
}

# PNG: one IHDR, one IDAT of filterless scan lines, IEND
proc chunk {type payload} {
    set body $type$payload
    return [binary format I [string length $payload]]$body[binary format I [zlib crc32 $body]]
}
set raw {}
set stride [expr {$columns * 3}]
for {set line 0} {$line < $lines} {incr line} {
    append raw \0 [string range $pixels [expr {$line * $stride}] [expr {($line + 1) * $stride - 1}]]
}
set output [binary format H16 89504E470D0A1A0A]
append output [chunk IHDR [binary format IIccccc $columns $lines 8 2 0 0 0]]
append output [chunk IDAT [zlib compress $raw 9]]
append output [chunk IEND {}]
set channel [open $png wb]
puts -nonewline $channel $output
close $channel
puts "plot_layout: $png, $columns x $lines"
