set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts waveform.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/plot_loop.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output

set table [waveform::read_table [file join $folder loop.txt]]
set times [waveform::column $table time]
set vc [waveform::column $table v(xdut.vc)]
set level [expr {([tcl::mathfunc::max {*}[waveform::column $table v(ref)]]) / 2}]
set ref_edges [waveform::crossings $times [waveform::column $table v(ref)] $level rise]
set fb_edges [waveform::crossings $times [waveform::column $table v(fdiv)] $level rise]
set errors [waveform::phase_errors $ref_edges $fb_edges]

set data [file join $folder plot_vc.dat]
set handle [open $data w]
set every [expr {max(1, [llength $times] / 4000)}]
for {set index 0} {$index < [llength $times]} {incr index $every} {
    puts $handle "[expr {[lindex $times $index] * 1e9}] [lindex $vc $index]"
}
close $handle

set phase [file join $folder plot_phase.dat]
set handle [open $phase w]
foreach ref $ref_edges error $errors {
    puts $handle "[expr {$ref * 1e9}] [expr {$error * 1e12}]"
}
close $handle

set script [file join $folder plot.gp]
set handle [open $script w]
puts $handle "set terminal png size 800,560
set output '$output'
set multiplot layout 2,1 title 'Closed loop, word 24.37 ([file tail $folder], schematic)'
set ylabel 'vc (V)'
set grid
plot '$data' using 1:2 with lines title 'control voltage'
set xlabel 'time (ns)'
set ylabel 'phase error (ps)'
plot '$phase' using 1:2 with linespoints pt 7 ps 0.6 title 't_{fb} - t_{ref} at the detector'
unset multiplot"
close $handle
file mkdir [file dirname $output]
exec gnuplot $script
puts "wrote $output"
