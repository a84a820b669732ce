set root [file normalize [file join [file dirname [info script]] ..]]

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/plot_noise.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output

set path [file join $folder phase_noise.txt]
if {![file exists $path]} {
    puts stderr "plot_noise: $path is missing; run the budget bench first"
    exit 1
}
set handle [open $path r]
set lines [split [string trim [read $handle]] \n]
close $handle
set lines [lmap line $lines {expr {[string match #* $line] ? [continue] : $line}}]
set names [lindex $lines 0]
if {[lindex $names 0] ne "frequency_hz" || [llength $lines] < 3} {
    puts stderr "plot_noise: $path has no table of phase noise"
    exit 1
}
foreach line [lrange $lines 1 end] {
    if {[llength $line] != [llength $names]} {
        puts stderr "plot_noise: '$line' has [llength $line] fields under [llength $names] names"
        exit 1
    }
    foreach value $line {
        if {![string is double -strict $value]} {
            puts stderr "plot_noise: '$value' in $path is not a number"
            exit 1
        }
    }
}

# the run that made the figures, for the title
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
set corner [file tail $folder]

set plots {}
set column 1
foreach name [lrange $names 1 end] {
    incr column
    set label [string map {_ { }} $name]
    set style [expr {$name eq "total" ? "lw 3 lc rgb 'black'" : "lw 1.5 dt [expr {$column > 9 ? 2 : 1}]"}]
    lappend plots "'$path' using 1:$column with lines $style title '$label'"
}
set script [file join $folder plot_noise.gp]
set handle [open $script w]
puts $handle "set terminal png size 900,620
set output '$output'
set title \"Phase noise by source, W = 24.37, $corner, bench budget at $commit\\nestimate from simulated sensitivities and device noise, schematic\" font ',10'
set logscale x
set format x '10^{%L}'
set xrange \[1e4:5e7\]
set yrange \[-170:-50\]
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set grid
set key outside right font ',9'
plot [join $plots {, }]"
close $handle
file mkdir [file dirname $output]
exec gnuplot $script
puts "wrote $output"
