package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet.tcl]
set cases [file join $here cases]

proc row {args} {
    return [dict create name test {*}$args]
}

test values-known {each line of values.csv under its row, a quoted where kept whole} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [dict get $values fout_high] [lindex [dict get $values static_phase_error_mismatch] 1]
} -result {{{tt 4.2378 schematic} {ss 3.1903 schematic}} {{tt, 3sigma of 20 samples} -42.5 configured}}

test values-garbled {a value that is no number fails} -body {
    datasheet::read_values [file join $cases datasheet_garbled.csv]
} -returnCodes error -match glob -result {*line 3 has the value '3.19 GHz', not a number*}

test values-header {another header fails} -body {
    datasheet::read_values [file join $cases datasheet_header.csv]
} -returnCodes error -match glob -result {*does not start with the header*}

test values-missing {a run without values.csv fails} -body {
    datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*cannot read*}

test worst-two-sided {the value nearer either limit is the worst, in both orders} -body {
    set limits [row min -200 max 200]
    list [datasheet::at_corner $limits {{tt 9.2 x} {tt -31.5 x}} tt] [datasheet::at_corner $limits {{tt -31.5 x} {tt 9.2 x}} tt] \
        [datasheet::at_corner $limits {{tt 150 x} {tt -31.5 x}} tt]
} -result {{-31.5 2} {-31.5 2} {150 2}}

test worst-samples {samples and statistics count at their corner, another corner does not} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [datasheet::at_corner [row min 25] [dict get $values band_overlap_mismatch] tt] \
        [datasheet::at_corner [row min -200 max 200] [dict get $values static_phase_error_mismatch] tt] \
        [datasheet::at_corner [row min 2.8] [dict get $values fout_high] ff]
} -result {{50.91 2} {60.64 2} {}}

test worst-one-sided {a lower limit takes the smallest and an upper one the largest} -body {
    set entries {{ss 3.19 x} {ss 4.2 x}}
    list [lindex [datasheet::at_corner [row min 2.8] $entries ss] 0] [lindex [datasheet::at_corner [row max 4.5] $entries ss] 0]
} -result {3.19 4.2}

test no-limit {a row without a limit fails} -body {
    datasheet::margin [row] 1.0
} -returnCodes error -match glob -result {*has no limit*}

test limit-text {limits as the datasheet prints them} -body {
    list [datasheet::limit_text [row min 2.8 unit GHz]] [datasheet::limit_text [row max -35 unit dBc]] \
        [datasheet::limit_text [row min -200 max 200 unit ps]]
} -result {{at least 2.8 GHz} {at most -35 dBc} {-200 to 200 ps}}

test tables-include {a configuration's tables follow those of the file it includes} -body {
    set tables [datasheet::read_tables [file join $cases datasheet_config.toml]]
    lmap table $tables {list [lindex $table 0] [dict get [lindex $table 1] name]}
} -result {{corner tt} {spec fout_high} {spec static_phase_error} {cell prescaler} {spec pfd_reset}}

test tables-values {strings, numbers and lists read as Tcl values} -body {
    set tables [datasheet::read_tables [file join $cases datasheet_config.toml]]
    set spec [lindex $tables 2 1]
    list [dict get $spec min] [dict get $spec max] [dict get $spec corners] [dict get $spec unit]
} -result {-200 200 {tt ss} ps}

test tables-missing {a missing configuration fails} -body {
    datasheet::read_tables [file join $cases no_such_config.toml]
} -returnCodes error -match glob -result {*cannot read*}

test source-words {sources from the row's description and the drawn cells that its bench holds, which signoff's netlist column does not show} -body {
    list [datasheet::source [row about "Lock time (model)"] configured prescaler] \
        [datasheet::source [row about "Jitter (model estimate from simulated sensitivities and device noise)"] configured prescaler] \
        [datasheet::source [row about "Band 15 (transistors, prescaler extracted once drawn)"] configured prescaler] \
        [datasheet::source [row about "Pulse (extracted prescaler alone)"] layout prescaler] \
        [datasheet::source [row about "Reset pulse (transistors)"] configured {}] \
        [datasheet::source [row about "Band 15 (transistors, prescaler extracted once drawn)"] schematic prescaler] \
        [datasheet::source [row about "Phase error (transistor loop, or the settling run in its place)"] configured prescaler] \
        [datasheet::source [row about "Power at W = 28.0 (transistors), plus the logic's power at its clock rates"] configured prescaler]
} -result {model {schematic, prescaler extracted, an estimate} {schematic, prescaler extracted} {schematic, prescaler extracted} schematic {schematic, prescaler extracted} {model oscillator and dividers, other blocks schematic} {schematic, prescaler extracted, routed logic}}

test bench-name {a row's bench is the first word of its figure, and a row without one fails} -body {
    list [datasheet::bench [row figure bands.fmax_ghz]] [catch {datasheet::bench [row]} message] $message
} -result {bands 1 {datasheet: row test has no figure of the form BENCH.NAME}}

test run-names {a row's run is its bench, with the bench's own run where the description names one} -body {
    list [datasheet::run_of [row figure loop.count_errors about "Cycles (ten reference cycles on transistors alone)"]] \
        [datasheet::run_of [row figure loop.phase_err_max_ps about "Error (transistor loop, or the settling run in its place)"]] \
        [datasheet::run_of [row figure loop.power_mw about "Power locked at W = 28.0 (transistors)"]] \
        [datasheet::run_of [row figure pfdcp.spe_ps about "Error (transistors)"]]
} -result {{loop, ten cycles} {loop, settling run} {loop, W = 28.0} pfdcp}

test spread-corners {min and max name the corner that gives them, in either order, and typ is tt} -body {
    set entries {{ss 1.1331 x} {tt 1.4301 x} {ff 1.717 x}}
    list [datasheet::spread [row max 2.0] $entries {tt ss ff}] [datasheet::spread [row max 2.0] [lreverse $entries] {tt ss ff}]
} -result {{{1.1331 ss} 1.4301 {1.717 ff}} {{1.1331 ss} 1.4301 {1.717 ff}}}

test spread-samples {samples and statistics count at their corner, and typ is the worst at tt} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [datasheet::spread [row min 25] [dict get $values band_overlap_mismatch] {tt ss ff}] \
        [datasheet::spread [row min -200 max 200] [dict get $values static_phase_error_mismatch] {tt ss ff}] \
        [datasheet::spread [row min -200 max 200] {{tt 9.2 x} {{ss, 3sigma of 20 samples} -44.69 x} {{ff sample 2} 48.51 x}} {tt ss ff}]
} -result {{{50.91 {tt sample 2}} 50.91 {71.4 {tt sample 1}}} {{-42.5 {tt, 3sigma of 20 samples}} 60.64 {60.64 {tt, 3sigma of 20 samples}}} {{-44.69 {ss, 3sigma of 20 samples}} 9.2 {48.51 {ff sample 2}}}}

test spread-no-tt {a row without a figure at tt has no typical one} -body {
    datasheet::spread [row min 2.8] {{ss 3.19 x} {ff 5.26 x}} {tt ss ff}
} -result {{3.19 ss} {} {5.26 ff}}

test spread-other-corner {a figure at a corner that the configuration does not have fails} -body {
    datasheet::spread [row min 2.8] {{tt 4.2 x} {sf 3.9 x}} {tt ss ff}
} -returnCodes error -match glob -result {*figure at 'sf', which is no corner*}

test unmeasured-corners {the corners of a row with no figure} -body {
    list [datasheet::unmeasured {{tt 1 x} {{tt sample 1} 2 x}} {tt ss ff}] [datasheet::unmeasured {{tt 1 x} {{ss, 3sigma of 20 samples} 2 x} {ff 3 x}} {tt ss ff}]
} -result {{ss ff} {}}

test worst-over-corners {the worst figure over every corner, beyond a limit or nearest one, in both orders} -body {
    set limits [row min -200 max 200]
    list [datasheet::worst $limits {{tt 9.2 x} {ss -150 x} {ff 120 x}}] [datasheet::worst $limits {{ff 120 x} {ss -150 x} {tt 9.2 x}}] \
        [datasheet::worst [row min 0] {{tt 1.141 x} {ss -0.010 x} {ff -0.015 x}}]
} -result {{-150 ss} {-150 ss} {-0.015 ff}}

test pending-sentences {the first sentence of each reason, with its decimals whole} -body {
    datasheet::read_pending [file join $cases datasheet_pending.txt]
} -result {{ortus:spec:power {the row reads about 3.1 mW low (59 mW against 120).}} {cost {no period here}}}

test ports-spice {a subcircuit's ports over its continuation lines} -body {
    lmap port [datasheet::subckt_ports [file join $cases datasheet_top.sp] top] {lindex $port 0}
} -result {vdd vss ref en out}

test ports-spice-missing {a netlist without the subcircuit fails} -body {
    datasheet::subckt_ports [file join $cases datasheet_top.sp] ortus
} -returnCodes error -match glob -result {*has no subcircuit ortus*}

test ports-module {a module's ports with their directions and ranges, an escaped name unescaped} -body {
    datasheet::module_ports [file join $cases datasheet_logic.sv] logic_top
} -result {{rst_n in {}} {ref in {}} {addr in {[2:0]}} {en out {}} {rdata out {[15:0]}}}

test pins-described {the pin table holds every port in its order, with its description} -body {
    set pins [datasheet::read_pins [file join $cases datasheet_pins.csv]]
    list [datasheet::pin_rows top [datasheet::subckt_ports [file join $cases datasheet_top.sp] top] $pins pins.csv] \
        [lindex [datasheet::pin_rows logic_top [datasheet::module_ports [file join $cases datasheet_logic.sv] logic_top] $pins pins.csv] 2]
} -result {{{vdd supply {1.2 V} {Core supply.}} {vss ground {0 V} Ground.} {ref in vdd {Reference, from the SoC.}} {en in vdd {Enable, from logic_top en.}} {out out vdd {Output clock.}}} {{addr[2:0]} in ref Address.}}

test pins-undescribed {a port of the netlist without a description fails} -body {
    set pins [datasheet::read_pins [file join $cases datasheet_pins_short.csv]]
    datasheet::pin_rows top [datasheet::subckt_ports [file join $cases datasheet_top.sp] top] $pins pins.csv
} -returnCodes error -result {datasheet: port en of top has no description in pins.csv}

test pins-extra {a described pin that the netlist does not have fails} -body {
    set pins [datasheet::read_pins [file join $cases datasheet_pins_extra.csv]]
    datasheet::pin_rows top [datasheet::subckt_ports [file join $cases datasheet_top.sp] top] $pins pins.csv
} -returnCodes error -result {datasheet: pins.csv describes lock, which is no port of top}

test pins-direction {a description that gives an RTL port the other direction fails} -body {
    set pins [datasheet::read_pins [file join $cases datasheet_pins_direction.csv]]
    datasheet::pin_rows logic_top [datasheet::module_ports [file join $cases datasheet_logic.sv] logic_top] $pins pins.csv
} -returnCodes error -result {datasheet: port en of logic_top is an out port, and pins.csv says in}

test pins-garbled {a description line with too few fields fails} -body {
    datasheet::read_pins [file join $cases datasheet_pins_garbled.csv]
} -returnCodes error -match glob -result {*line 3 is garbled*}

test registers-parse {the register table's rows, an empty cell kept, the later table not read} -body {
    set registers [datasheet::read_registers [file join $cases datasheet_registers.rst]]
    list [llength $registers] [lindex $registers 1] [dict get [lindex $registers end] field]
} -result {6 {address 0 register SETUP field ``enable`` bits 4 reset 0 access RW meaning {Turns the block on.}} {}}

test registers-short-row {a register row with a cell missing fails} -body {
    datasheet::read_registers [file join $cases datasheet_registers_short.rst]
} -returnCodes error -match glob -result {*has a row of 6 cells*}

test registers-map {the bits that the RTL's read port drives, over an assign, a cast and a width from the package} -body {
    datasheet::read_map [file join $cases datasheet_pkg.sv] [file join $cases datasheet_regs.sv]
} -result {0 {{4 enable} {1 gain} {0 gain}} 1 {{8 ready} {3 state} {2 state} {1 state} {0 state}} 2 {{0 fault_sticky}}}

test registers-agree {a register table that matches the read port passes} -body {
    llength [datasheet::check_registers [datasheet::read_registers [file join $cases datasheet_registers.rst]] \
        [datasheet::read_map [file join $cases datasheet_pkg.sv] [file join $cases datasheet_regs.sv]]]
} -result 6

test registers-moved {a field at other bits than the RTL reads fails} -body {
    datasheet::check_registers [datasheet::read_registers [file join $cases datasheet_registers_moved.rst]] \
        [datasheet::read_map [file join $cases datasheet_pkg.sv] [file join $cases datasheet_regs.sv]]
} -returnCodes error -result {datasheet: STATUS ``ready``, bits 9, is not read back like that in the RTL}

test registers-undocumented {a bit that the RTL reads outside every field fails} -body {
    set map [datasheet::read_map [file join $cases datasheet_pkg.sv] [file join $cases datasheet_regs.sv]]
    dict lappend map 2 {5 overflow_sticky}
    datasheet::check_registers [datasheet::read_registers [file join $cases datasheet_registers.rst]] $map
} -returnCodes error -result {datasheet: bit 5 of address 2 reads overflow_sticky in the RTL and is in no field of the register table}

test registers-renamed {a field read from a signal of another name fails} -body {
    set map {0 {{4 enable} {1 gain} {0 gain}} 1 {{8 busy} {3 state} {2 state} {1 state} {0 state}} 2 {{0 fault_sticky}}}
    datasheet::check_registers [datasheet::read_registers [file join $cases datasheet_registers.rst]] $map
} -returnCodes error -result {datasheet: STATUS ``ready`` is read from busy in the RTL}

test registers-address {a register at an address that the RTL does not read fails} -body {
    set map {0 {{4 enable} {1 gain} {0 gain}} 1 {{8 ready} {3 state} {2 state} {1 state} {0 state}}}
    datasheet::check_registers [datasheet::read_registers [file join $cases datasheet_registers.rst]] $map
} -returnCodes error -result {datasheet: the register table has FLAGS at address 2, which the RTL does not read}

test registers-project {the project's register manual agrees with its RTL} -body {
    llength [datasheet::check_registers [datasheet::read_registers [file join $here .. doc registers.rst]] \
        [datasheet::read_map [file join $here .. rtl ortus_pkg.sv] [file join $here .. rtl regs.sv]]]
} -result 18

test pins-project {every port of the analog top and of the logic has its description} -body {
    set pins [datasheet::read_pins [file join $here .. doc pins.csv]]
    list [llength [datasheet::pin_rows ortus [datasheet::subckt_ports [file join $here .. analog ortus.sp] ortus] $pins pins.csv]] \
        [llength [datasheet::pin_rows ortus_logic [datasheet::module_ports [file join $here .. rtl ortus_logic.sv] ortus_logic] $pins pins.csv]]
} -result {23 21}

test plots-committed {each committed plot goes in with its caption} -body {
    regexp -all {\.\. figure:: plots/\w+\.png} [datasheet::figures [file join $here .. doc plots]]
} -result 3

test plots-missing {a missing plot fails} -body {
    datasheet::figures $cases
} -returnCodes error -match glob -result {*the plot */loop_tt.png is missing}

test sv-constants {numbers, sized literals and their concatenations} -body {
    list [datasheet::sv_value 10] [datasheet::sv_value 4'd6] [datasheet::sv_value 8'hf0] [datasheet::sv_value 2'b10] \
        [datasheet::sv_value "{5'd24, 20'd0}"] [catch {datasheet::sv_value "WordLow + 1"}]
} -result {10 6 240 2 25165824 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
