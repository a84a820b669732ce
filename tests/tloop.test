package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tloop.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name] r]
    set case {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([a-z_]+)\s+(.*)$} $line -> key value]} {
            dict set case $key [string trim $value]
        }
    }
    close $handle
    return $case
}

set record [read_case tloop_record.txt]
set period_ps [expr {round([dict get $record period] * 1e12)}]
set delay_ps [expr {round([dict get $record delay] * $period_ps)}]
set set_moduli [dict get $record moduli]
set case_errors [dict get $record errors]

# output edges every period, and fdiv edges that follow the launching edge of each cycle
# at the usual delay plus an offset in periods; times in ps
proc edges_ps {lengths {offsets {}}} {
    set launch 5
    set launches [list $launch]
    foreach length $lengths {
        lappend launches [incr launch $length]
    }
    set out {}
    for {set index 0} {$index <= $launch + 8} {incr index} {
        lappend out [expr {2000 + $index * $::period_ps}]
    }
    set fb {}
    foreach index $launches offset [lrange [concat $offsets [lrepeat [llength $launches] 0]] 0 [llength $launches]-1] {
        lappend fb [expr {[lindex $out $index] + $::delay_ps + round($offset * $::period_ps)}]
    }
    return [list $out $fb]
}

proc seconds {edges} {
    lmap edge $edges {expr {$edge * 1e-12}}
}

# a 1.2 V square on a 10 ps grid, rising through 0.6 V at each edge with 20 ps ramps
proc square {count edges high} {
    set values {}
    set index -1
    for {set sample 0} {$sample < $count} {incr sample} {
        set time [expr {$sample * 10}]
        while {$index + 1 < [llength $edges] && [lindex $edges $index+1] - 10 <= $time} {
            incr index
        }
        if {$index < 0} {
            lappend values 0.0
            continue
        }
        set edge [lindex $edges $index]
        if {$time < $edge + $high - 10} {
            lappend values [expr {1.2 * min(1.0, ($time - $edge + 10) / 20.0)}]
        } else {
            lappend values [expr {1.2 * max(0.0, 1.0 - ($time - $edge - $high + 10) / 20.0)}]
        }
    }
    return $values
}

# closed-loop record: cycle j lasts the modulus loaded at its first fdiv edge, which the
# modulator set one edge earlier (latency 1), or, for a divider that loads too late, the
# modulus set on that same edge (latency 0)
proc loop_record {latency {drop_fb {}}} {
    set initial [dict get $::record initial]
    set lengths {}
    for {set cycle 0} {$cycle < [llength $::set_moduli]} {incr cycle} {
        if {$latency == 1} {
            lappend lengths [expr {$cycle == 0 ? $initial : [lindex $::set_moduli $cycle-1]}]
        } else {
            lappend lengths [lindex $::set_moduli $cycle]
        }
    }
    lassign [edges_ps $lengths] out fb
    set ref {}
    foreach error $::case_errors edge [lrange $fb 0 [llength $::case_errors]-1] {
        lappend ref [expr {$edge - round($error * 1e12)}]
    }
    set changes [concat 0 [lmap edge [lrange $fb 0 [llength $::set_moduli]-1] {expr {$edge + 100}}]]
    set values [concat $initial $::set_moduli]
    if {$drop_fb ne {}} {
        set fb [lreplace $fb $drop_fb $drop_fb]
    }
    set count [expr {[lindex $out end] / 10 + 50}]

    set table [dict create]
    set times {}
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend times [expr {$sample * 10e-12}]
    }
    dict set table time $times
    dict set table v(ref) [square $count $ref 5000]
    dict set table v(fdiv) [square $count $fb 3000]
    dict set table v(out) [square $count $out [expr {$::period_ps / 2}]]
    dict set table v(xdut.vc) [lrepeat $count 0.6]
    dict set table i(vsup33) [lrepeat $count -0.01]
    dict set table i(vsup12) [lrepeat $count -0.002]

    # pins move 100 ps after each fdiv edge
    foreach bit {4 3 2 1 0} {
        set column {}
        set index 0
        for {set sample 0} {$sample < $count} {incr sample} {
            while {$index + 1 < [llength $changes] && [lindex $changes $index+1] <= $sample * 10} {
                incr index
            }
            lappend column [expr {([lindex $values $index] >> $bit) & 1 ? 1.2 : 0.0}]
        }
        dict set table v(n$bit) $column
    }
    return $table
}

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# counts

test counts-known {each count is the number of output periods of its cycle} -body {
    lassign [edges_ps $set_moduli] out fb
    expr {[tloop::counts [seconds $out] [seconds $fb]] eq $set_moduli}
} -result 1

test counts-straddle {fdiv edges on either side of an output edge still count whole cycles} -body {
    set ::delay_ps [expr {round(0.99 * $period_ps)}]
    set offsets {}
    foreach modulus $set_moduli {
        lappend offsets [expr {[llength $offsets] % 2 ? 0.02 : -0.02}]
    }
    lassign [edges_ps $set_moduli $offsets] out fb
    expr {[tloop::counts [seconds $out] [seconds $fb]] eq $set_moduli}
} -cleanup {
    set ::delay_ps [expr {round([dict get $record delay] * $period_ps)}]
} -result 1

test counts-dropped-step {a cycle one period short is counted short, in its own place} -body {
    set lengths [lreplace $set_moduli 4 4 [expr {[lindex $set_moduli 4] - 1}]]
    lassign [edges_ps $lengths] out fb
    set wrong {}
    foreach count [tloop::counts [seconds $out] [seconds $fb]] modulus $set_moduli {
        lappend wrong [expr {$count - $modulus}]
    }
    set wrong
} -result {0 0 0 0 -1 0 0 0 0 0 0 0 0 0}

test counts-undecided {an fdiv edge 0.4 of a period from its usual place fails} -body {
    lassign [edges_ps $set_moduli {0 0 0 0.4}] out fb
    tloop::counts [seconds $out] [seconds $fb]
} -returnCodes error -match glob -result {*undecided*}

test counts-garbled {a field that is not a number fails} -body {
    lassign [edges_ps $set_moduli] out fb
    tloop::counts [lreplace [seconds $out] 3 3 1.2e-9x] [seconds $fb]
} -returnCodes error -match glob -result {*not a number*}

test counts-order {fdiv edges out of time order fail} -body {
    lassign [edges_ps $set_moduli] out fb
    tloop::counts [seconds $out] [lreverse [seconds $fb]]
} -returnCodes error -match glob -result {*time order*}

test counts-one-edge {a single fdiv edge fails} -body {
    lassign [edges_ps $set_moduli] out fb
    tloop::counts [seconds $out] [seconds [lrange $fb 0 0]]
} -returnCodes error -match glob -result {*two needed*}

test counts-beyond {fdiv edges past the last output edge fail} -body {
    lassign [edges_ps $set_moduli] out fb
    tloop::counts [seconds [lrange $out 0 end-12]] [seconds $fb]
} -returnCodes error -match glob -result {*beyond*}

# a whole record through the measurement

test record-aligned {counts meet the moduli loaded one edge after the modulator set them} -body {
    set result [tloop::measure [loop_record 1] 1.2 12]
    list [dict get $result count_errors] [dict get $result moduli] [dict get $result counts]
} -result {0 {24 25 24 24 26 23 25 24 25 24 23 26} {24 25 24 24 26 23 25 24 25 24 23 26}}

test record-cut-after-fdiv {a record that stops just past an fdiv edge leaves that cycle uncounted} -body {
    set table [loop_record 1]
    set times [dict get $table time]
    set fb [waveform::crossings $times [dict get $table v(fdiv)] 0.6 rise]
    set last [lsearch -sorted -real -bisect $times [expr {[lindex $fb 12] + 20e-12}]]
    foreach key [dict keys $table] {
        dict set table $key [lrange [dict get $table $key] 0 $last]
    }
    set result [tloop::measure $table 1.2 12]
    list [dict get $result count_errors] [llength [dict get $result counts]]
} -result {0 11}

test record-cut-short {a record that holds too few whole cycles fails} -body {
    set table [loop_record 1]
    set times [dict get $table time]
    set fb [waveform::crossings $times [dict get $table v(fdiv)] 0.6 rise]
    set ref [waveform::crossings $times [dict get $table v(ref)] 0.6 rise]
    set last [lsearch -sorted -real -bisect $times [expr {max([lindex $fb 11], [lindex $ref 11]) + 20e-12}]]
    foreach key [dict keys $table] {
        dict set table $key [lrange [dict get $table $key] 0 $last]
    }
    tloop::measure $table 1.2 12
} -returnCodes error -result {tloop: only 10 of 12 cycles lie whole within the output's edges}

test record-late-load {a divider that loads the modulus set on the same edge gives count errors} -body {
    dict get [tloop::measure [loop_record 0] 1.2 12] count_errors
} -result 11

test record-errors {errors are t_fb - t_ref, positive while fdiv is late} -body {
    set result [tloop::measure [loop_record 1] 1.2 12]
    set matched 0
    foreach error [dict get $result errors] expected $case_errors {
        incr matched [near $error $expected 0.5e-12]
    }
    set matched
} -result 12

test record-missing-fdiv {a missing fdiv edge fails the pairing} -body {
    tloop::measure [loop_record 1 6] 1.2 12
} -returnCodes error -match glob -result {*fdiv edge*}

test record-midlevel-pin {a modulus bit between the levels when read fails} -body {
    set table [loop_record 1]
    dict set table v(n2) [lrepeat [llength [dict get $table time]] 0.6]
    tloop::measure $table 1.2 12
} -returnCodes error -match glob -result {*neither low nor high*}

test record-missing-vector {a record without the output fails} -body {
    set table [loop_record 1]
    dict unset table v(out)
    tloop::measure $table 1.2 12
} -returnCodes error -match glob -result {*no vector*}

test record-short {fewer reference edges than cycles fails} -body {
    tloop::measure [loop_record 1] 1.2 13
} -returnCodes error -match glob -result {*reference edges of 13*}

# free-running frequency

# output record with rising edges every period_ps from 1 ns, every early_ps before 6 ns
proc output_record {period_ps stop_ps {early_ps {}}} {
    if {$early_ps eq {}} {
        set early_ps $period_ps
    }
    set edges {}
    for {set edge 1000} {$edge < $stop_ps - 500} {incr edge [expr {$edge < 6000 ? $early_ps : $period_ps}]} {
        lappend edges $edge
    }
    set count [expr {$stop_ps / 10}]
    set times {}
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend times [expr {$sample * 10e-12}]
    }
    return [dict create time $times v(out) [square $count $edges [expr {$period_ps / 2}]]]
}

test frequency-known {edges every 400 ps read 2.5 GHz} -body {
    near [tloop::frequency_of [output_record 400 20000] 1.2] 2.5e9 1.0
} -result 1

test frequency-settling {the slower cycles before 6 ns are left out} -body {
    near [tloop::frequency_of [output_record 400 20000 450] 1.2] 2.5e9 1.0
} -result 1

test frequency-short {a record with too few edges after 6 ns fails} -body {
    tloop::frequency_of [output_record 400 8500] 1.2
} -returnCodes error -match glob -result {*too few*}

test frequency-missing {a record without the output fails} -body {
    tloop::frequency_of [dict remove [output_record 400 20000] v(out)] 1.2
} -returnCodes error -match glob -result {*no vector*}

# modulator sequence

test mash-half {24.5 steps 24 25 25 24 from zero} -body {
    tloop::mash_sequence 24.5 8
} -result {24 25 25 24 24 25 25 24}

test mash-word {24.37 with its 20-bit fraction and forced lsb} -body {
    tloop::mash_sequence 24.37 8
} -result {24 25 24 24 25 24 25 24}

test mash-integer {28.0 keeps 28 for the first thousand samples} -body {
    lsort -unique [tloop::mash_sequence 28.0 1000]
} -result 28

test check-after-integer {the integer part before the first clock, then the sequence, passes} -body {
    tloop::check_moduli {24 24 25 24 24 25 24 25 24} 24.37
} -result {}

test check-from-first {the sequence from the first edge passes} -body {
    tloop::check_moduli {24 25 24 24 25 24 25 24} 24.37
} -result {}

test check-held {a modulator held at the integer part fails} -body {
    tloop::check_moduli [lrepeat 9 24] 24.37
} -returnCodes error -match glob -result {*not a MASH 1-1 sequence*}

test check-clocked-twice {a sequence that skips a sample fails} -body {
    tloop::check_moduli {24 24 24 24 25 24 25 24} 24.37
} -returnCodes error -match glob -result {*not a MASH 1-1 sequence*}

test check-other-word {the sequence of 24.5 fails against 24.37} -body {
    tloop::check_moduli [concat 24 [tloop::mash_sequence 24.5 8]] 24.37
} -returnCodes error -match glob -result {*not a MASH 1-1 sequence*}

test check-few {two moduli fail} -body {
    tloop::check_moduli {24 24} 24.37
} -returnCodes error -match glob -result {*too few*}

test check-garbled {a modulus that is not a whole number fails} -body {
    tloop::check_moduli {24 24 25.5 24 24} 24.37
} -returnCodes error -match glob -result {*not a whole number*}

# correction

set word 24.37
set start 3e-9

# errors of a loop whose phase, less the quantization phase, follows ratios of the start error
proc loop_errors {ratios moduli {frequency {}}} {
    if {$frequency eq {}} {
        set frequency [expr {$::word * 100e6}]
    }
    set quantization 0.0
    set errors {}
    foreach ratio $ratios modulus [lrange $moduli 0 [llength $ratios]-1] {
        lappend errors [expr {$::start * $ratio + $quantization}]
        set quantization [expr {$quantization + $modulus / $frequency - 10e-9}]
    }
    return $errors
}

set dead [lrepeat 10 1.0]
set settling {1.0 0.9 0.8 0.7 0.6 0.55 0.5 0.5 0.45 0.4}

test correction-dead {a dead loop removes nothing once the quantization phase is taken off} -body {
    near [tloop::correction [loop_errors $dead $set_moduli] $set_moduli $word $start] 0.0 1e-9
} -result 1

test correction-still-integer {at a whole word a loop that does not move keeps every error at the start and reads 0 %} -body {
    near [tloop::correction [lrepeat 10 $start] [lrepeat 9 24] 24.0 $start] 0.0 1e-9
} -result 1

test correction-held-fractional {errors held at the start at 24.37 read the quantization phase of cycles 8 to 10, 290 ps or 9.67 %} -body {
    near [tloop::correction [lrepeat 10 $start] $set_moduli $word $start] 9.6658 1e-4
} -result 1

test correction-settling {net errors of 0.5, 0.45 and 0.4 of the start in cycles 8 to 10 give 55 %} -body {
    near [tloop::correction [loop_errors $settling $set_moduli] $set_moduli $word $start] 55.0 1e-9
} -result 1

test correction-wrong-way {a loop that pushes the error to 1.2 of the start reads -20 %} -body {
    set ratios {1.0 1.05 1.1 1.1 1.15 1.15 1.2 1.2 1.2 1.2}
    near [tloop::correction [loop_errors $ratios $set_moduli] $set_moduli $word $start] -20.0 1e-9
} -result 1

test correction-later-moduli {moduli after cycle 9 do not enter} -body {
    set longer [concat [lrange $set_moduli 0 8] 30 30 30]
    near [tloop::correction [loop_errors $settling $set_moduli] $longer $word $start] 55.0 1e-9
} -result 1

test correction-start-frequency {a fast start is no correction once its frequency is given} -body {
    set fast [expr {$word * 100e6 * (1 + 200e-6)}]
    set errors [loop_errors $dead $set_moduli $fast]
    set given [tloop::correction $errors $set_moduli $word $start $fast]
    set assumed [tloop::correction $errors $set_moduli $word $start]
    list [near $given 0.0 1e-9] [expr {$assumed > 0.4 && $assumed < 0.7}]
} -result {1 1}

test correction-swapped-sign {errors taken as t_ref - t_fb fail} -body {
    set errors [lmap error [loop_errors $settling $set_moduli] {expr {-$error}}]
    tloop::correction $errors $set_moduli $word $start
} -returnCodes error -match glob -result {*not the start error*}

test correction-few-cycles {nine reference cycles fail} -body {
    tloop::correction [lrange [loop_errors $settling $set_moduli] 0 8] $set_moduli $word $start
} -returnCodes error -match glob -result {*10 needed*}

test correction-few-moduli {eight moduli fail} -body {
    tloop::correction [loop_errors $settling $set_moduli] [lrange $set_moduli 0 7] $word $start
} -returnCodes error -match glob -result {*9 needed*}

test correction-garbled {an error that is not a number fails} -body {
    tloop::correction [lreplace [loop_errors $settling $set_moduli] 5 5 2.1e-9ps] $set_moduli $word $start
} -returnCodes error -match glob -result {*not a number*}

test correction-modulus-range {a modulus outside 16 to 31 fails} -body {
    tloop::correction [loop_errors $settling $set_moduli] [lreplace $set_moduli 2 2 40] $word $start
} -returnCodes error -match glob -result {*outside 16 to 31*}

# power

# supplies of -10 mA at 3.3 V and -2 mA at 1.2 V, with a further -20 mA on vdd33 for 2 ns in
# every 10 ns reference cycle and -50 mA from 6 to 8 ns while the loop settles
proc power_table {} {
    set table [dict create]
    foreach name {time i(vsup33) i(vsup12)} {
        dict set table $name {}
    }
    for {set sample 0} {$sample <= 5400} {incr sample} {
        set current -0.01
        if {$sample % 1000 >= 200 && $sample % 1000 < 400} {
            set current [expr {$current - 0.02}]
        }
        if {$sample >= 600 && $sample < 800} {
            set current [expr {$current - 0.05}]
        }
        dict lappend table time [expr {$sample * 10e-12}]
        dict lappend table i(vsup33) $current
        dict lappend table i(vsup12) -0.002
    }
    return $table
}
set supplies {i(vsup33) 3.3 i(vsup12) 1.2}
set reference {5e-9 15e-9 25e-9 35e-9 45e-9}

test power-settled {three whole cycles after the first hold three pulses, 48.6 mW} -body {
    near [tloop::average_power [power_table] $supplies $reference 1] 0.0486 1e-7
} -result 1

test power-from-first {from the first edge the settling surge adds 8.25 mW} -body {
    near [tloop::average_power [power_table] $supplies $reference 0] 0.05685 1e-7
} -result 1

test power-no-cycle {no whole cycle from the last edge fails} -body {
    tloop::average_power [power_table] $supplies $reference 4
} -returnCodes error -match glob -result {*no whole reference cycle*}

test power-missing-supply {a record without a supply current fails} -body {
    set table [power_table]
    dict unset table i(vsup12)
    tloop::average_power $table $supplies $reference 1
} -returnCodes error -match glob -result {*no vector*}

test power-outside {reference edges beyond the record fail} -body {
    tloop::average_power [power_table] $supplies {5e-9 15e-9 25e-9 35e-9 45e-9 55e-9} 1
} -returnCodes error -match glob -result {*outside the run*}

# deck guards

test require-node-present {the filter's inner node is found} -body {
    tloop::require_node lpf zero
} -result {}

test require-node-missing {a node that the block does not have fails} -body {
    tloop::require_node lpf no_such_node
} -returnCodes error -match glob -result {*has no node no_such_node*}

test op-values-known {every node voltage of a printed operating point is read, branches left out} -body {
    set values [tloop::op_values [file join $here cases op_values_good.txt] good]
    list [dict size $values] [dict get $values xdut.xbandgap.n7] [dict exists $values vsup33#branch]
} -result {120 5.0700000000e-01 0}

test op-values-nan {a node that reads nan fails} -body {
    tloop::op_values [file join $here cases op_values_nan.txt] nan
} -returnCodes error -match glob -result {*xdut.xldo.n57 = nan*}

test op-values-short {a print with too few nodes fails} -body {
    tloop::op_values [file join $here cases op_values_short.txt] short
} -returnCodes error -match glob -result {*gave 12 node voltages*}

test op-values-missing {a missing print fails} -body {
    tloop::op_values [file join $here cases no_such_op.txt] missing
} -returnCodes error -match glob -result {*}

test initial-solution-known {every node of the initial transient solution is read, up to the first stop} -body {
    tloop::initial_solution [file join $here cases initial_solution.log] known 4
} -result {vdd33 3.3 xdut.vc 0.65067 xdut.xdivider.xcontrol.bs2 5.40230e-06 xdut.xvco.xring.o1a -1.2e-3}

test initial-solution-nan {a node that reads nan fails} -body {
    tloop::initial_solution [file join $here cases initial_solution_nan.log] nan 2
} -returnCodes error -match glob -result {*xdut.vc = nan*}

test initial-solution-short {a solution with fewer nodes than asked fails} -body {
    tloop::initial_solution [file join $here cases initial_solution.log] short 5
} -returnCodes error -match glob -result {*gave 4 node voltages*}

test initial-solution-none {a log without the solution fails} -body {
    tloop::initial_solution [file join $here cases initial_solution_none.log] none 1
} -returnCodes error -match glob -result {*printed no initial transient solution*}

test initial-solution-missing {a missing log fails} -body {
    tloop::initial_solution [file join $here cases no_such.log] missing 1
} -returnCodes error -match glob -result {*}

# solver and step of a deck

proc options_line {text} {
    lindex [regexp -all -inline -line {^\.options .*$} $text] 0
}

test epilogue-loop {a whole-loop deck runs on KLU with the Newton pass} -body {
    options_line [tloop::epilogue deck 2.437e9 1e-8 {v(out)} run 1]
} -result {.options method=trap rshunt=1e12 klu}

test epilogue-oscillator {an oscillator deck stays on Sparse and skips the Newton pass} -body {
    options_line [tloop::epilogue deck 2.437e9 1e-8 {v(out)}]
} -result {.options method=trap rshunt=1e12 noopiter}

test epilogue-step {50 steps a cycle of 2.5 GHz give an 8 ps step and limit} -body {
    regexp -line {^\.tran (\S+) 1e-8 0 (\S+)$} [tloop::epilogue deck 2.5e9 1e-8 {v(out)}] -> step limit
    list [near $step 8e-12 1e-18] [near $limit 8e-12 1e-18]
} -result {1 1}

test with-steps-power {the power run's 35 steps a cycle of 2.8 GHz give 10.2 ps, and 50 come back} -body {
    tloop::with_steps 35 {
        regexp -line {^\.tran (\S+) } [tloop::epilogue deck 2.8e9 1e-8 {v(out)} run 1] -> step
    }
    list [near $step [expr {1.0 / (35 * 2.8e9)}] 1e-18] $tloop::steps_per_cycle
} -result {1 50}

test with-steps-error {the step count comes back after an error in the body} -body {
    catch {tloop::with_steps 35 {error failed}} message
    list $message $tloop::steps_per_cycle
} -result {failed 50}

test with-steps-few {fewer than 20 steps a cycle fail} -body {
    tloop::with_steps 10 {}
} -returnCodes error -match glob -result {*at least 20*}

test with-steps-garbled {a step count that is not a whole number fails} -body {
    tloop::with_steps 3x5 {}
} -returnCodes error -match glob -result {*at least 20*}

test sparse-deck {KLU comes off the options line alone} -body {
    set deck "* klu node\nr1 klu 0 1k\n.options method=trap rshunt=1e12 klu\n.end"
    split [tloop::sparse_deck $deck] \n
} -result {{* klu node} {r1 klu 0 1k} {.options method=trap rshunt=1e12} .end}

test sparse-deck-none {a deck without KLU comes back as it was} -body {
    set deck "* osc\n.options method=trap rshunt=1e12 noopiter\n.end"
    expr {[tloop::sparse_deck $deck] eq $deck}
} -result 1

test klu-deck {KLU goes on the options line alone} -body {
    set deck "* klu node\nr1 klu 0 1k\n.options method=trap rshunt=1e12 noopiter\n.end"
    split [tloop::klu_deck $deck] \n
} -result {{* klu node} {r1 klu 0 1k} {.options method=trap rshunt=1e12 noopiter klu} .end}

test klu-deck-once {a deck already on KLU comes back as it was} -body {
    set deck "* loop\n.options method=trap rshunt=1e12 klu\n.end"
    expr {[tloop::klu_deck $deck] eq $deck}
} -result 1

test klu-deck-round-trip {KLU put on and taken off gives the deck back} -body {
    set deck "* osc\n.options method=trap rshunt=1e12 noopiter\n.end"
    expr {[tloop::sparse_deck [tloop::klu_deck $deck]] eq $deck}
} -result 1

test klu-deck-no-options {a deck without an options line fails} -body {
    tloop::klu_deck "* deck\nr1 a 0 1k\n.end"
} -returnCodes error -match glob -result {*no options line*}

# A stand-in for ngspice that writes a two-sample table, or fails with message while the deck
# holds pattern; every deck it was given is kept in order.
proc fake_ngspice {pattern message} {
    set ::fake_decks {}
    proc ::spicerun::ngspice {folder deck {extra {}}} [string map [list @pattern@ [list $pattern] @message@ [list $message]] {
        set text [spicerun::read_file [file join $folder $deck]]
        lappend ::fake_decks $text
        if {[regexp -line @pattern@ $text]} {
            error "ngspice $deck: @message@"
        }
        spicerun::write_file [file join $folder [file rootname $deck].txt] "time v(out)\n0 0\n1e-12 1.2\n"
    }]
}
set fake_folder [file join [tcltest::temporaryDirectory] tloop_fake]
file mkdir $fake_folder
spicerun::write_file [file join $fake_folder .spiceinit] ""
set fake_corner [dict create dir $fake_folder]
set klu_deck "* deck\n.options method=trap rshunt=1e12 klu\n.end"

test simulate-klu-singular {a deck on KLU that stops on a singular matrix runs again on Sparse} -body {
    fake_ngspice {^\.options .*klu} {Warning: singular matrix:  check node xdut.n1}
    lassign [tloop::simulate $fake_corner deck $klu_deck] table
    list [llength $::fake_decks] [regexp {klu} [lindex $::fake_decks 1]] [dict get $table v(out)]
} -result {2 0 {0 1.2}} -output {*runs again on Sparse*} -match glob

test on-klu-log {a deck that runs returns its log, and extra patterns reach ngspice} -body {
    fake_ngspice {^never$} {}
    set seen {}
    rename ::spicerun::ngspice ::fake_inner
    proc ::spicerun::ngspice {folder deck {extra {}}} {
        lappend ::seen_extra $extra
        ::fake_inner $folder $deck $extra
        return "log of $deck"
    }
    set ::seen_extra {}
    set log [tloop::on_klu $fake_folder deck $klu_deck {{measure.*failed}}]
    rename ::spicerun::ngspice {}
    rename ::fake_inner ::spicerun::ngspice
    list $log $::seen_extra [llength $::fake_decks]
} -result {{log of deck.sp} {{{measure.*failed}}} 1}

test on-klu-singular {the log of the Sparse rerun comes back after a singular matrix on KLU} -body {
    fake_ngspice {^\.options .*klu} {Warning: singular matrix:  check node xdut.n1}
    tloop::on_klu $fake_folder deck $klu_deck
    list [llength $::fake_decks] [regexp {klu} [lindex $::fake_decks 1]]
} -result {2 0} -output {*runs again on Sparse*} -match glob

test simulate-klu-other-error {a deck on KLU that stops on another error fails at once} -body {
    fake_ngspice {^\.options .*klu} {Timestep too small}
    tloop::simulate $fake_corner deck $klu_deck
} -returnCodes error -match glob -result {*Timestep too small*}

test simulate-sparse-singular {a deck on Sparse that stops on a singular matrix fails} -body {
    fake_ngspice {^\.options} {Warning: singular matrix:  check node xdut.n1}
    tloop::simulate $fake_corner deck "* deck\n.options method=trap rshunt=1e12 noopiter\n.end"
} -returnCodes error -match glob -result {*singular matrix*}

test simulate-both-singular {a deck that is singular on Sparse too fails} -body {
    fake_ngspice {^\.options} {Warning: singular matrix:  check node xdut.n1}
    tloop::simulate $fake_corner deck $klu_deck
} -returnCodes error -match glob -result {*singular matrix*} -output {*runs again on Sparse*}

test newton-deck {noopiter comes off the options line alone} -body {
    set deck "* noopiter node\nr1 noopiter 0 1k\n.options method=trap rshunt=1e12 noopiter klu\n.end"
    split [tloop::newton_deck $deck] \n
} -result {{* noopiter node} {r1 noopiter 0 1k} {.options method=trap rshunt=1e12 klu} .end}

test simulate-op-newton {a deck without the Newton pass that finds no operating point runs again with it} -body {
    fake_ngspice {^\.options .*noopiter} {Error: Transient op failed, timestep too small}
    lassign [tloop::simulate $fake_corner deck "* osc\n.options method=trap rshunt=1e12 noopiter\n.end"] table
    list [llength $::fake_decks] [regexp {noopiter} [lindex $::fake_decks 1]] [dict get $table v(out)]
} -result {2 0 {0 1.2}} -output {*plain Newton pass first*} -match glob

test simulate-op-with-newton {a deck with the Newton pass that finds no operating point fails at once} -body {
    fake_ngspice {^\.options} {Error: Transient op failed, timestep too small}
    tloop::simulate $fake_corner deck "* osc\n.options method=trap rshunt=1e12\n.end"
} -returnCodes error -match glob -result {*Transient op failed*}

test simulate-op-both {a deck that finds no operating point with the Newton pass either fails} -body {
    fake_ngspice {^\.options} {Error: Transient op failed, timestep too small}
    list [catch {tloop::simulate $fake_corner deck "* osc\n.options method=trap rshunt=1e12 noopiter\n.end"} message] \
        [string match {*Transient op failed*} $message] [llength $::fake_decks] [regexp {noopiter} [lindex $::fake_decks 1]]
} -result {1 1 2 0} -output {*plain Newton pass first*} -match glob

test simulate-op-other-error {a deck without the Newton pass that stops on another error fails at once} -body {
    fake_ngspice {^\.options} {Timestep too small}
    list [catch {tloop::simulate $fake_corner deck "* osc\n.options method=trap rshunt=1e12 noopiter\n.end"}] [llength $::fake_decks]
} -result {1 1}

# A stand-in for a whole-loop run: a log with an initial transient solution of 100 nodes and a
# table, or message while the deck holds pattern. The forced start is stubbed to an empty .ic.
proc fake_loop_ngspice {pattern message} {
    set ::fake_decks {}
    proc ::spicerun::ngspice {folder deck {extra {}}} [string map [list @pattern@ [list $pattern] @message@ [list $message]] {
        set text [spicerun::read_file [file join $folder $deck]]
        lappend ::fake_decks $text
        if {[regexp -line @pattern@ $text]} {
            error "ngspice $deck: @message@"
        }
        set log "Initial Transient Solution\n--------------------------\n\nNode Voltage\n---- -------\n"
        for {set node 0} {$node < 100} {incr node} {
            append log "n$node [expr {$node / 100.0}]\n"
        }
        spicerun::write_file [file join $folder [file rootname $deck].log] "$log\n3 : condition met: stop  when time > 1e-11\n"
        spicerun::write_file [file join $folder [file rootname $deck].txt] "time v(out)\n0 0\n1e-12 1.2\n"
    }]
}
proc stub_forced {body} {
    rename ::tloop::forced ::tloop::real_forced
    proc ::tloop::forced {corner name lines hold setup} {
        set ic [file join [dict get $corner dir] ${name}_ic.inc]
        spicerun::write_file $ic ".ic\n"
        return [join [linsert $lines $hold ".include $ic"] \n]
    }
    set tloop::known_starts {}
    try {
        uplevel 1 $body
    } finally {
        rename ::tloop::forced {}
        rename ::tloop::real_forced ::tloop::forced
        set tloop::known_starts {}
    }
}
proc start_of {text} {
    list [regexp {noopiter} $text] [lmap file [regexp -all -inline {[a-z]+_(?:ic|op)\.inc} $text] {set file}]
}
set loop_deck "* loop\nvstart start 0 0.65067\n.options method=trap rshunt=1e12 klu\n.end"

test started-known {a later deck of the same band, vc and word starts from the first one's operating point} -body {
    fake_loop_ngspice {^never$} {}
    stub_forced {
        tloop::started $fake_corner first $loop_deck {band 7 vc 0.65067 word 24.37}
        tloop::started $fake_corner second $loop_deck {band 7 vc 0.65067 word 24.37}
        tloop::started $fake_corner other $loop_deck {band 7 vc 0.65100 word 24.37}
        tloop::started $fake_corner word $loop_deck {band 7 vc 0.65067 word 28.0}
    }
    set nodeset [split [string trim [spicerun::read_file [file join $fake_folder first_op.inc]]] \n]
    list [lmap text $::fake_decks {start_of $text}] [llength $nodeset] [lindex $nodeset 0] [lindex $nodeset end]
} -result {{{1 first_ic.inc} {0 {first_ic.inc first_op.inc}} {1 other_ic.inc} {1 word_ic.inc}} 101 .nodeset {+ v(n99)=0.99}}

test started-known-fails {a start from an earlier operating point that fails starts forced} -body {
    fake_loop_ngspice {_op\.inc} {gmin stepping failed}
    stub_forced {
        tloop::started $fake_corner first $loop_deck {band 7 vc 0.65067 word 24.37}
        tloop::started $fake_corner second $loop_deck {band 7 vc 0.65067 word 24.37}
    }
    lmap text $::fake_decks {start_of $text}
} -result {{1 first_ic.inc} {0 {first_ic.inc first_op.inc}} {1 second_ic.inc}} -output {*starts forced*} -match glob

test started-known-other-error {another error of a start from an earlier operating point fails} -body {
    fake_loop_ngspice {_op\.inc} {Timestep too small}
    stub_forced {
        tloop::started $fake_corner first $loop_deck {band 7 vc 0.65067 word 24.37}
        tloop::started $fake_corner second $loop_deck {band 7 vc 0.65067 word 24.37}
    }
} -returnCodes error -match glob -result {*Timestep too small*}

source [file join $here .. scripts spicerun.tcl]
file delete -force $fake_folder

# first band of a search from a band already measured

proc with_known {points body} {
    set saved $tloop::frequencies
    set tloop::frequencies $points
    try {
        uplevel 1 $body
    } finally {
        set tloop::frequencies $saved
    }
}
set corner_here {dir /runs/tt process tt}

test known-band-up {band 7 at 2.3918 GHz puts 2.8 GHz three bands up} -body {
    with_known {{/runs/tt 7 0.60000 2.437e9 50} {2.3918e9 0.6}} {
        tloop::known_band $corner_here 2.8e9 0.6
    }
} -result 10

test known-band-down {band 7 at 2.3918 GHz puts 2.0 GHz three bands down} -body {
    with_known {{/runs/tt 7 0.60000 2.437e9 50} {2.3918e9 0.6}} {
        tloop::known_band $corner_here 2.0e9 0.6
    }
} -result 4

test known-band-clamped {a target beyond band 15 gives band 15} -body {
    with_known {{/runs/tt 7 0.60000 2.437e9 50} {2.3918e9 0.6}} {
        tloop::known_band $corner_here 6e9 0.6
    }
} -result 15

test known-band-other-folder {a band measured in another run folder is not used} -body {
    with_known {{/runs/ss 7 0.60000 2.437e9 50} {2.3918e9 0.6}} {
        tloop::known_band $corner_here 2.8e9 0.6
    }
} -result {}

test known-band-other-vc {a band measured at another vc is not used} -body {
    with_known {{/runs/tt 7 0.70000 2.437e9 50} {2.4810e9 0.6}} {
        tloop::known_band $corner_here 2.8e9 0.6
    }
} -result {}

test stopped-first {the point that stopped on a time step is the only one to run again} -body {
    tloop::stopped_points [spicerun::read_file [file join $here cases points_stopped_first.log]] {0 1 2}
} -result {0}

test stopped-last {a stopped last point lets through the empty netlist error that follows it} -body {
    tloop::stopped_points [spicerun::read_file [file join $here cases points_stopped_last.log]] {1 2}
} -result {2}

test stopped-none {a clean log gives no point} -body {
    set text [string map {{Timestep too small} {}} [spicerun::read_file [file join $here cases points_stopped_first.log]]]
    tloop::stopped_points [regsub -all -line {^tran simulation.*$} $text {}] {0 1 2}
} -result {}

test stopped-other-error {any other failure in a point fails} -body {
    tloop::stopped_points [spicerun::read_file [file join $here cases points_other_error.log]] {0 1 2}
} -returnCodes error -match glob -result {*point 1 failed: Error: no such vector*}

test stopped-empty-netlist-alone {the empty netlist error with no point stopped fails} -body {
    set text [spicerun::read_file [file join $here cases points_stopped_last.log]]
    tloop::stopped_points [string map {{Timestep too small} {} {tran simulation(s) aborted} {}} $text] {1 2}
} -returnCodes error -match glob -result {*point end failed*}

test stopped-truncated {a log without the end of its points fails} -body {
    tloop::stopped_points [spicerun::read_file [file join $here cases points_truncated.log]] {0 1}
} -returnCodes error -match glob -result {*no end of its points*}

test stopped-missing-point {a point that the log does not hold fails} -body {
    tloop::stopped_points [spicerun::read_file [file join $here cases points_stopped_last.log]] {0 1 2}
} -returnCodes error -match glob -result {*no stretch of point 0*}

test stopped-head {a failure before the first point fails} -body {
    tloop::stopped_points "Error: unable to open cells.spice\n@point 0\n@point end\n" {0}
} -returnCodes error -match glob -result {*point head failed*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
