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

test source-words {sources from the row's description, the netlist and the drawn cells} -body {
    list [datasheet::source [row about "Lock time (model)"] configured {}] \
        [datasheet::source [row about "Jitter (model estimate from simulated sensitivities and device noise)"] configured {}] \
        [datasheet::source [row about "Band 15 (transistors, prescaler extracted once drawn)"] configured prescaler] \
        [datasheet::source [row about "Pulse (extracted prescaler alone)"] layout {}] \
        [datasheet::source [row about "Reset pulse (transistors)"] configured prescaler]
} -result {model {model estimate} {schematic, prescaler extracted} {extracted layout} schematic}

cleanupTests
