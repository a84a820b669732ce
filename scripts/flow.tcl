#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/flowreport.tcl
source scripts/logicbench.tcl

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# make flow passes -update to rewrite the routed power that the loop's power row adds
if {$argv ni {{} -update}} {
    fail "usage: tclsh scripts/flow.tcl ?-update?"
}
set update [expr {$argv eq "-update"}]

foreach name {FLOW_HOME PDK_ROOT PYTHON_EXE} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set dir [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/flow"}]]
file mkdir $dir
set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne {} ? $env(NUM_CORES) : [exec nproc]}]

set library $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty [dict create \
    slow $library/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $library/sg13g2_stdcell_fast_1p32V_m40C.lib]
set typical $library/sg13g2_stdcell_typ_1p20V_25C.lib
dict for {corner path} [dict merge $liberty [dict create typical $typical]] {
    if {![file exists $path]} {
        fail "no $corner Liberty at $path"
    }
}

set channel [open rtl/ortus_logic.f]
set sources {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne {}} {
        lappend sources [file join $root [string trim $line]]
    }
}
close $channel

# a file is rewritten only when it changes, so that make reruns only what depends on it
proc write_file {path text} {
    if {[file exists $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# constraints
set sdc [file join $dir ortus_logic.sdc]
write_file $sdc {# clocks at their fastest. fdiv and wclk come from the oscillator's top of 4.48 GHz,
# fdiv over the smallest modulus (16), which the band search can reach.
set ref_period 10.0
set fdiv_period 3.571
set wclk_period 1.786
set reg_period 20.0

create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]
create_clock -name wclk -period $wclk_period [get_ports wclk]
create_clock -name reg_clk -period $reg_period [get_ports reg_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock reg_clk -max [expr {0.3 * $reg_period}] $bus_inputs
set_input_delay -clock reg_clk -min 0.0 $bus_inputs
set_output_delay -clock reg_clk -max [expr {0.3 * $reg_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock reg_clk -min 0.0 [get_ports {reg_rdata[*]}]

# divctl loads n a whole fdiv cycle after it changes, and half of that is left to the
# wires into the divider
set_output_delay -clock fdiv -max [expr {0.5 * $fdiv_period}] [get_ports {n[*]}]
set_output_delay -clock fdiv -min 0.0 [get_ports {n[*]}]

# the analog blocks take band, hold, icp, the enables and the flags over many
# reference periods, so each needs only to settle within one
set static_outputs [get_ports {ldo_en pfd_en band[*] hold[*] icp[*] locked lor cal_fail}]
set_max_delay $ref_period -to $static_outputs
set_false_path -hold -to $static_outputs

# rst_n asserts asynchronously and is released through each domain's reset synchroniser.
# pg, up and dn are asynchronous and enter through two-flop synchronisers.
set_false_path -from [get_ports {rst_n pg up dn}]

# crossings keep a bound on their data path and lose their hold check.
# two-flop synchronisers are bounded by the capturing clock's period.
set into_ref [get_cells {lor_sync.meta* settings_to_ref.request_sync.meta* status_to_reg.acknowledge_sync.meta*}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks {wclk reg_clk}] -to $into_ref
set_false_path -hold -from [get_clocks {wclk reg_clk}] -to $into_ref

set into_reg [get_cells {locked_sync.meta* lor_reg_sync.meta* lor_event_sync.meta* cal_fail_sync.meta* status_to_reg.request_sync.meta* settings_to_ref.acknowledge_sync.meta* word_to_fdiv.acknowledge_sync.meta*}]
set_max_delay -ignore_clock_latency $reg_period -from [get_clocks {ref wclk fdiv}] -to $into_reg
set_false_path -hold -from [get_clocks {ref wclk fdiv}] -to $into_reg

set into_fdiv [get_cells {searching_sync.meta* word_to_fdiv.request_sync.meta*}]
set_max_delay -ignore_clock_latency $fdiv_period -from [get_clocks {ref reg_clk}] -to $into_fdiv
set_false_path -hold -from [get_clocks {ref reg_clk}] -to $into_fdiv

# the ref / 2 toggle into the loss-of-reference detector
set into_wclk [get_cells {lost_reference.seen*}]
set_max_delay -ignore_clock_latency $wclk_period -from [get_clocks ref] -to $into_wclk
set_false_path -hold -from [get_clocks ref] -to $into_wclk

# lor clears the lock detector at once, and the detector's own two flops release it
set clear [get_cells {lock_detector.clear_meta* lock_detector.run_n*}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks wclk] -to $clear
set_false_path -hold -from [get_clocks wclk] -to $clear

# gray counts: one fdiv period keeps the bits' skew under one count, so a
# sample reads the old or the new count
set gray_samples [get_cells {search.sample.meta* lock_detector.sample.meta*}]
set_max_delay -ignore_clock_latency $fdiv_period -from [get_clocks fdiv] -to $gray_samples
set_false_path -hold -from [get_clocks fdiv] -to $gray_samples

# held buses: the target takes them two of its cycles after the request, long settled
set held [get_cells {settings_to_ref.held*}]
set_max_delay -ignore_clock_latency $ref_period -from $held -to [get_clocks ref]
set_false_path -hold -from $held -to [get_clocks ref]

set held [get_cells {word_to_fdiv.held*}]
set_max_delay -ignore_clock_latency $fdiv_period -from $held -to [get_clocks fdiv]
set_false_path -hold -from $held -to [get_clocks fdiv]

set held [get_cells {status_to_reg.held*}]
set_max_delay -ignore_clock_latency $reg_period -from $held -to [get_clocks reg_clk]
set_false_path -hold -from $held -to [get_clocks reg_clk]
}

# routing tracks on the cells' grid
set tracks [file join $dir make_tracks.tcl]
set text {}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append text "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append text "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append text "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_file $tracks $text

set fastroute [file join $dir fastroute.tcl]
write_file $fastroute {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# design configuration
set config [file join $dir config.mk]
write_file $config [subst {export DESIGN_NAME = ortus_logic
export DESIGN_NICKNAME = ortus_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = [join $sources]
export SDC_FILE = $sdc

# abc maps for wclk. the flow would take its period from the sdc's first -period,
# which is a variable here.
export ABC_CLOCK_PERIOD_IN_PS = 1786

export CORNERS = slow fast
export SLOW_LIB_FILES = [dict get $liberty slow]
export FAST_LIB_FILES = [dict get $liberty fast]

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $tracks
export FASTROUTE_TCL = $fastroute

# liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the flow repairs hold with both corners in one session, which can differ from
# either corner timed alone
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# decap cells break M1.b beside routed wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
}]

# the stock flow
set log [file join $dir flow.log]
set status [catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$dir \
    NUM_CORES=$cores FLOW_HOME=$env(FLOW_HOME) >& $log} message]
if {$status} {
    fail "make exited with an error (see $log)"
}
set results [file join $dir results ihp-sg13g2 ortus_logic base]
set logs [file join $dir logs ihp-sg13g2 ortus_logic base]
foreach name {6_final.v 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# timing at each corner alone. only the first flops of the asynchronous inputs may
# be left unconstrained.
set asynchronous {pg_sync.meta* pg_reg_sync.meta* lock_detector.up_meta* lock_detector.dn_meta*}
set corners {}
dict for {corner path} $liberty {
    set script [file join $dir timing_$corner.tcl]
    set report [file join $dir timing_$corner.log]
    write_file $script [subst {read_liberty $path
read_verilog [file join $results 6_final.v]
link_design ortus_logic
read_sdc $sdc
set_propagated_clock \[all_clocks\]
read_spef [file join $results 6_final.spef]
set sta_recovery_removal_checks_enabled 1
puts "== unconstrained"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
puts "== end"
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4
report_check_types -violators -max_slew -max_capacitance -max_fanout -min_pulse_width -min_period
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
exit
}]
    if {[catch {exec sta -no_splash -exit $script >& $report} message]} {
        fail "sta at $corner exited with an error (see $report)"
    }
    set text [flowreport::read_report $report]
    if {[regexp -line {^(Error|Warning [0-9]+).*$} $text line]} {
        fail "sta at $corner: $line (see $report)"
    }
    if {[catch {flowreport::slacks $text} slacks]} {
        fail "$corner timing: $slacks (see $report)"
    }
    if {[catch {flowreport::unconstrained $text} endpoints]} {
        fail "$corner timing: $endpoints (see $report)"
    }
    set open [flowreport::unexpected $endpoints $asynchronous]
    if {[llength $open] > 0} {
        fail "$corner timing: unconstrained endpoints [join $open {, }] (see $report)"
    }
    lappend corners $slacks
}
set worst [flowreport::worst $corners]

# the router's count
if {[catch {flowreport::router_violations [flowreport::read_report [file join $logs 5_2_route.log]]} routed]} {
    fail "route: $routed"
}

# the deck exits non-zero when it finds violations, so its verdict is read from its log.
# density is a rule of the whole chip after its fill. the extra rules, which the kit keeps
# apart from its main set as untested, add nine minutes on one core on this block. --mp
# splits the deck into a process for each table, each with its own derivations, which took
# longer than one process.
set deck $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
set drc [file join $dir drc]
set drc_log [file join $dir drc.log]
file delete -force $drc
set status [catch {exec $env(PYTHON_EXE) $deck --path=[file join $results 6_final.gds] --topcell=ortus_logic \
    --run_dir=$drc --mp=1 --no_density --disable_extra_rules >& $drc_log}]
if {[catch {flowreport::drc_verdict [flowreport::read_report $drc_log]} verdict]} {
    fail "drc: $verdict (see $drc_log)"
}
if {$status && $verdict ne "violations"} {
    fail "the DRC deck exited with an error (see $drc_log)"
}
set databases [glob -nocomplain -directory $drc *.lyrdb]
if {[llength $databases] != 1} {
    fail "the DRC deck left [llength $databases] results databases in $drc, not one"
}
set database [lindex $databases 0]
if {[catch {flowreport::drc_markers [flowreport::read_report $database]} markers]} {
    fail "drc: $markers ($database)"
}
if {($verdict eq "violations") != ($markers > 0)} {
    fail "drc: the deck's verdict ($verdict) disagrees with the $markers markers in $database"
}

# size, and power at typical Liberty with the clocks and activity of the synthesised estimate
set metrics [file join $logs 6_report.json]
if {[catch {flowreport::read_report $metrics} text]} {
    fail $text
}
foreach {name metric} {area finish__design__instance__area__stdcell cells finish__design__instance__count__stdcell} {
    if {[catch {flowreport::metric $text $metric} $name]} {
        fail "[set $name] ($metrics)"
    }
}

set script [file join $dir power.tcl]
set report [file join $dir power.log]
write_file $script "read_liberty $typical
read_verilog [file join $results 6_final.v]
link_design ortus_logic
[logicbench::power_activity]
set_propagated_clock \[all_clocks\]
read_spef [file join $results 6_final.spef]
report_power -digits 6
exit
"
if {[catch {exec sta -no_splash -exit $script >& $report}]} {
    fail "sta power run exited with an error (see $report)"
}
set text [flowreport::read_report $report]
if {[regexp -line {^(Error|Warning [0-9]+).*$} $text line]} {
    fail "sta power run: $line (see $report)"
}
if {[catch {logicbench::power_total_mw $text} power]} {
    fail "power: $power (see $report)"
}

puts "cells = [expr {int($cells)}]"
puts "area_um2 = $area"
puts [format "power_mw = %.3f" $power]
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
puts "violations = [expr {$routed + $markers}]"

# bench loop reads the routed power from the source tree, because benches share no results; a
# stale figure fails here after the others are printed
set routed_power [file join $root rtl routed_power.txt]
if {$update} {
    set channel [open $routed_power w]
    puts $channel "# generated by scripts/flow.tcl (make flow) from the routed logic at typical Liberty,"
    puts $channel "# with the clocks and activity of logicbench::power_activity; bench flow checks it"
    puts $channel [format "routed_power_mw = %.3f" $power]
    close $channel
}
if {[catch {logicbench::read_routed_power $routed_power} committed]} {
    fail "routed power: $committed"
}
puts [format "power_committed_mw = %.3f" $committed]
if {abs($committed - $power) > 0.0015} {
    fail [format "rtl/routed_power.txt holds %.3f mW where this run gives %.3f; run make flow and commit it" $committed $power]
}
