if {$argc < 2} {
    puts stderr "usage: tclsh scripts/plot_charge.tcl OUTPUT.png RUN_FOLDER ..."
    exit 2
}
set output [lindex $argv 0]
set folders [lrange $argv 1 end]

# each folder holds the pump_charge.txt that bench model wrote at one corner
set plots {}
set work [file join [file dirname [file normalize $output]] .plot_charge]
file mkdir $work
foreach folder $folders {
    set path [file join $folder pump_charge.txt]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![regexp {at corner (\w+):} [lindex $lines 0] -> corner]} {
        error "plot_charge: $path does not name its corner in its first line"
    }
    if {[lindex $lines 1] ne "nominal_ns offset_ns transistors_fc model_fc"} {
        error "plot_charge: $path has no column names in its second line"
    }
    set rows [lrange $lines 2 end]
    if {[llength $rows] < 4} {
        error "plot_charge: $path holds [llength $rows] offsets"
    }
    set points {}
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 4 || [lsearch -not [lmap field $fields {string is double -strict $field}] 1] >= 0} {
            error "plot_charge: $path holds the row '$row'"
        }
        lappend points $fields
    }

    # deviation from the transistors' straight line through -1 and +1 ns
    set ends [lmap nominal {-1.00 1.00} {
        set found [lsearch -inline -index 0 -real $points $nominal]
        if {$found eq {}} {
            error "plot_charge: $path has no point at $nominal ns"
        }
        set found
    }]
    lassign [lindex $ends 0] -> x0 y0
    lassign [lindex $ends 1] -> x1 y1
    set data [file join $work $corner.dat]
    set handle [open $data w]
    foreach point $points {
        lassign $point nominal offset transistors model
        set line [expr {$y0 + ($y1 - $y0) * ($offset - $x0) / ($x1 - $x0)}]
        puts $handle "$offset $transistors $model [expr {$transistors - $line}] [expr {$model - $line}]"
    }
    close $handle
    set colour [lindex {1 2 3 4 6 7} [llength $plots]]
    lappend plots [list "'$data' using 1:COLUMN with linespoints lc $colour pt 7 ps 0.8 title '$corner, transistors'" \
        "'$data' using 1:COLUMN with linespoints lc $colour pt 4 ps 0.8 dt 2 title '$corner, model'"]
}
proc series {plots transistors model} {
    set result {}
    foreach pair $plots {
        lappend result [string map [list COLUMN $transistors] [lindex $pair 0]] [string map [list COLUMN $model] [lindex $pair 1]]
    }
    return [join $result {, }]
}

set script [file join $work plot.gp]
set handle [open $script w]
puts $handle "set terminal png size 640,640
set output '[file normalize $output]'
set multiplot layout 2,1 title 'Net pump charge per reference cycle (pfd, cp and lpf; schematic and model)'
set ylabel 'charge into the filter (fC)'
set key top left
set grid
plot [series $plots 2 3]
set xlabel 't_{fb} - t_{ref} (ns)'
set ylabel 'off the line through +-1 ns (fC)'
set key bottom right
plot [series $plots 4 5]
unset multiplot"
close $handle
exec gnuplot $script
file delete -force $work
puts "wrote $output"
