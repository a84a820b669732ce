package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts compare_sets.tcl]
set cases [file join $here cases]

proc set_of {name} {
    return [model::read_parameters [file join $::cases $name]]
}

# a folder of fitted sets as signoff leaves them, {corner file ...} from tests/cases
proc fitted_folder {name files} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach {corner file} $files {
        file mkdir [file join $folder $corner]
        file copy [file join $::cases $file] [file join $folder $corner model.txt]
    }
    return $folder
}

test same-set {a set against itself differs nowhere} -body {
    compare_sets::differences [set_of compare_base.txt] [set_of compare_base.txt]
} -result {}

test known-answer {4 and 10 % off are found with their signs} -body {
    compare_sets::differences [set_of compare_off.txt] [set_of compare_base.txt]
} -result {{lpf_c2 1.0945e-11 9.95e-12 +10.0} {lpf_r 2724.8 2620 +4.0} {osc_f_15 3.6e+09 4e+09 -10.0} {osc_k_00 5.76e+08 6e+08 -4.0}}

test other-order {the same sets swapped give the same names, the share taken of the fitted value} -body {
    compare_sets::differences [set_of compare_base.txt] [set_of compare_off.txt]
} -result {{lpf_c2 9.95e-12 1.0945e-11 -9.1} {lpf_r 2620 2724.8 -3.8} {osc_f_15 4e+09 3.6e+09 +11.1} {osc_k_00 6e+08 5.76e+08 +4.2}}

test hold-and-pump {a hold level 25 mV high and a pump current 6 % high are found} -body {
    compare_sets::differences [set_of compare_hold_pump.txt] [set_of compare_base.txt]
} -result {{cp_hold_mid 0.625 0.6 +4.2} {cp_up_1 0.00010918 0.000103 +6.0}}

test within-tolerance {0.5 % off, and a shape point 0.005 off where its curve peaks at 1, are not found} -body {
    compare_sets::differences [set_of compare_near.txt] [set_of compare_base.txt]
} -result {}

test family-scale {an index family is judged on its largest value, a lone name on its own} -body {
    list [compare_sets::family cp_servo_07] [compare_sets::family cp_up_shape_07] [compare_sets::family cp_hold_mid] \
        [dict get [compare_sets::scales [list {cp_servo_00 -3e-4 cp_servo_01 1e-4 lpf_r 2620}]] cp_servo_#]
} -result {cp_servo_# cp_up_shape_# cp_hold_mid 0.0003}

test band-missing-committed {a band that the committed set lacks is a difference} -body {
    compare_sets::differences [set_of compare_no_band.txt] [set_of compare_base.txt]
} -result {{osc_c_15 none 0 none} {osc_f_15 none 4e+09 none} {osc_k_15 none 1.5e+09 none}}

test band-missing-fitted {a band that the fitted set lacks is a difference} -body {
    compare_sets::differences [set_of compare_base.txt] [set_of compare_no_band.txt]
} -result {{osc_c_15 0 none none} {osc_f_15 4e+09 none none} {osc_k_15 1.5e+09 none none}}

test narrowed-known {band 15 at vdd lands on 27.5, every value scaled by the same factor} -body {
    lassign [logic_cases::narrowed [set_of compare_base.txt]] factor changes
    set narrow [dict merge [set_of compare_base.txt] $changes]
    list [format %.4f $factor] [format %.4f [expr {[logic_cases::band_frequency $narrow 15 1.2] / 1e9}]] \
        [format %.4f [expr {[dict get $narrow osc_f_00] / 1e9}]] [format %.4f [expr {[dict get $narrow osc_k_00] / 1e9}]]
} -result {0.1400 2.7500 2.3020 0.0840}

test rewrite-copies {a name the generator does not know is copied through, a changed one replaced} -body {
    logic_cases::rewrite "# old title\nlpf_r = 2620\ncp_new_term = 4.5\n" {{new title}} {lpf_r 2000}
} -result "# new title\n# old title\nlpf_r = 2000\ncp_new_term = 4.5\n"

test rewrite-absent {a change to a name the set lacks fails} -body {
    logic_cases::rewrite "# old title\nlpf_r = 2620\n" {{new title}} {lpf_c2 1e-12}
} -returnCodes error -match glob -result {*no line for lpf_c2*}

test table-known {a band table holds each band at 0.35 V and vdd - 0.35 V, in GHz} -body {
    set text [logic_cases::table [set_of compare_base.txt] {{title}}]
    set path [makeFile $text table_round_trip.txt]
    list $text [logic_cases::read_table $path]
} -result [list "# title\nvdd 1.2\nband 0 1.5500 1.8500\nband 15 3.6250 4.3750\n" \
    {vdd 1.2 table_low_00 1550000000.0 table_high_00 1850000000.0 table_low_15 3625000000.0 table_high_15 4375000000.0}]

test table-garbled {a band table with a value that is no number fails} -body {
    logic_cases::read_table [file join $cases placed_garbled.txt]
} -returnCodes error -match glob -result {*line 3 holds something other than numbers*}

test table-missing {a band table that is not there fails} -body {
    logic_cases::read_table [file join $cases placed_none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test committed-sets {the committed logic sets match the committed corner sets they were made from} -body {
    set folder [fitted_folder fitted_committed {tt model_tt.txt ss model_ss.txt ff model_ff.txt}]
    llength [compare_sets::check $cases $folder]
} -result 11

test corners-swapped {a fitted set of another corner fails} -body {
    set folder [fitted_folder fitted_swapped {tt model_tt.txt ss model_ff.txt ff model_ss.txt}]
    compare_sets::check $cases $folder
} -returnCodes error -match glob -result {*fitted at ff, not at ss*}

test stale-sets {sets made from other fitted values fail, with the values named} -body {
    set folder [fitted_folder fitted_stale {tt model_tt.txt ss model_ss.txt ff model_ff.txt}]
    set path [file join $folder tt model.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -line {^lpf_c1 = (\S+)$} $text {lpf_c1 = 1e-9} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    compare_sets::check $cases $folder
} -returnCodes error -match regexp -result {model_logic_typical.txt against bench model at tt: 1 values beyond 1 %\n  lpf_c1 \S+ 1e-09 -\d\d\.\d.*model_logic_narrow.txt against bench model at tt: 1 values beyond}

test stale-hold-and-pump {sets made before the hold level moved by 25 mV and the pump by 6 % fail} -body {
    set folder [fitted_folder fitted_stale_hold {tt model_tt.txt ss model_ss.txt ff model_ff.txt}]
    set path [file join $folder tt model.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp -line {^cp_hold_mid = (\S+)$} $text -> level
    regexp -line {^cp_up_1 = (\S+)$} $text -> current
    regsub -line {^cp_hold_mid = \S+$} $text "cp_hold_mid = [expr {$level + 0.025}]" text
    regsub -line {^cp_up_1 = \S+$} $text "cp_up_1 = [expr {$current * 1.06}]" text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    compare_sets::check $cases $folder
} -returnCodes error -match regexp -result {model_logic_typical.txt against bench model at tt: 2 values beyond 1 %\n  cp_hold_mid \S+ \S+ -4\.\d\n  cp_up_1 \S+ \S+ -5\.7}

test fitted-missing {a corner without its fitted set fails} -body {
    set folder [fitted_folder fitted_missing {tt model_tt.txt ff model_ff.txt}]
    compare_sets::check $cases $folder
} -returnCodes error -match glob -result {*cannot read*ss*model.txt*}

test fitted-garbled {a garbled fitted set fails} -body {
    set folder [fitted_folder fitted_garbled {tt model_garbled.txt ss model_ss.txt ff model_ff.txt}]
    compare_sets::check $cases $folder
} -returnCodes error -match glob -result {*not a number*}

test committed-garbled {a garbled committed set fails} -body {
    set folder [fitted_folder fitted_for_garbled {tt model_tt.txt ss model_ss.txt ff model_ff.txt}]
    set committed [makeDirectory committed_garbled]
    foreach path [glob -directory $cases model_logic_*.txt placed_*.txt] {
        file copy -force $path $committed
    }
    file copy -force [file join $cases model_garbled.txt] [file join $committed model_logic_slow.txt]
    compare_sets::check $committed $folder
} -returnCodes error -match glob -result {*model_logic_slow.txt*not a number*}

test no-fitted-folder {no build folder at all fails} -body {
    compare_sets::check $cases [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {*cannot read*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
