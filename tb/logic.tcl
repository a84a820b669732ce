#!/usr/bin/env tclsh

# Logic bench. The closed-loop cases run the RTL co-simulated in the model's
# ngspice deck with fixed parameter sets. The long and many short cases run
# in Icarus alone against edges placed as the model places them
# (tb/loop_env.sv), and the reset test checks every output for unknowns.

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

proc report {name output seconds} {
    global dir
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
    return [report $name $output [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {$argv ni {{} edges}} {
    fail "unknown argument '$argv': edges or nothing"
}

set results {}
lappend results [bench placed_edges ortus_logic_tb tb/loop_env.sv tb/ortus_logic_tb.sv]
lappend results [bench reset ortus_logic_reset_tb tb/ortus_logic_reset_tb.sv]

# the Icarus benches alone, for the planted logic fault
if {$argv eq "edges"} {
    set failures [tcl::mathop::+ {*}[lmap result $results {dict get $result failed}]]
    puts "failures = $failures"
    exit [expr {$failures > 0}]
}

set start [clock milliseconds]
if {[catch {exec tclsh tb/closed_loop.tcl [file join $dir closed_loop] 2>@1} output]} {
    fail "closed loop: $output"
}
lappend results [report closed_loop $output [expr {([clock milliseconds] - $start) / 1000.0}]]

set failures 0
foreach result $results {
    incr failures [dict get $result failed]
}
puts "failures = $failures"
puts [format "lor_flag_periods = %.2f" [logicbench::worst $results lor_flag_periods]]
