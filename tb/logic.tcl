#!/usr/bin/env tclsh

# Logic bench. Every case of the Icarus benches runs the RTL against placed
# edges (tb/loop_env.sv), not against the ngspice model; the reset test
# checks every output for unknown values.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/logicbench.tcl

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $dir

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc sources {} {
    set channel [open rtl/ortus_logic.f]
    set files [lmap line [split [read $channel] \n] {expr {[string trim $line] eq {} ? [continue] : [string trim $line]}}]
    close $channel
    foreach file $files {
        if {![file exists $file]} {
            fail "$file from rtl/ortus_logic.f is missing"
        }
    }
    return $files
}

proc bench {name top args} {
    global dir
    set image [file join $dir $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}[sources] {*}$args 2>@1} message]} {
        fail "iverilog $name: $message"
    }
    set start [clock milliseconds]
    if {[catch {exec vvp -n $image +cases=[file join [pwd] tests cases] 2>@1} output]} {
        fail "vvp $name: $output"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open [file join $dir $name.log] w]
    puts $channel $output
    close $channel
    if {[catch {logicbench::parse $output} result]} {
        fail "$name: $result (see [file join $dir $name.log])"
    }
    foreach miss [dict get $result misses] {
        puts "FAIL  $name: $miss"
    }
    puts [format "%s: %d passed, %d failed, %.1f s" $name [dict get $result passed] \
        [dict get $result failed] $seconds]
    return $result
}

set results {}
lappend results [bench placed_edges ortus_logic_tb tb/loop_env.sv tb/ortus_logic_tb.sv]
lappend results [bench reset ortus_logic_reset_tb tb/ortus_logic_reset_tb.sv]

set failures 0
foreach result $results {
    incr failures [dict get $result failed]
}
puts "failures = $failures"
puts [format "lor_flag_periods = %.2f" [logicbench::worst $results lor_flag_periods]]
