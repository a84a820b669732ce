#!/usr/bin/env tclsh

# Logic power from the synthesised netlist at typical Liberty (1.2 V, 25 C),
# with the clocks at their rates and the activity of the other inputs set by
# hand. OpenSTA propagates the activity through the netlist, so the figure is
# an estimate without wires; the routed flow replaces it.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/logicbench.tcl
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_power]}]
file mkdir $dir

proc fail {message} {
    puts stderr "logic_power: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set liberty $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file exists $liberty]} {
    fail "no typical Liberty at $liberty"
}

set channel [open rtl/ortus_logic.f]
set sources [lmap line [split [read $channel] \n] {expr {[string trim $line] eq {} ? [continue] : [string trim $line]}}]
close $channel

# synthesis to the kit's cells, with no generic cell left
set netlist [file join $dir ortus_logic.v]
file delete $netlist
set script [join [list \
    "read_slang [join $sources]" \
    "synth -top ortus_logic -flatten" \
    "dfflegalize -cell \$_DFF_PN0_ 01" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty" \
    "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
    "opt_clean -purge" \
    "select -assert-none t:\$_*" \
    "stat -liberty $liberty" \
    "write_verilog -noattr -noexpr $netlist"] "; "]
if {[catch {exec yosys -q -l [file join $dir synth.log] -p $script 2>@1} message]} {
    fail "yosys: $message (see [file join $dir synth.log])"
}
if {![file exists $netlist]} {
    fail "yosys wrote no netlist"
}

# power
set sta [file join $dir logic_power.tcl]
set channel [open $sta w]
puts $channel "read_liberty $liberty"
puts $channel "read_verilog $netlist"
puts $channel "link_design ortus_logic"
puts $channel [logicbench::power_activity]
puts $channel "report_power -digits 6"
puts $channel "exit"
close $channel
if {[catch {exec sta -no_splash -exit $sta 2>@1} report]} {
    fail "sta: $report"
}
set channel [open [file join $dir logic_power.log] w]
puts $channel $report
close $channel
if {[regexp -line {^(Error|Warning).*$} $report line]} {
    fail "sta: $line (see [file join $dir logic_power.log])"
}
if {[catch {logicbench::power_total_mw $report} total]} {
    fail "$total (see [file join $dir logic_power.log])"
}
puts [format "logic_power_mw = %.3f" $total]
