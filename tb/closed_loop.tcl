#!/usr/bin/env tclsh

# Closed-loop cases: the RTL co-simulated through d_cosim in the model's
# ngspice deck, with the fixed parameter sets tests/cases/model_logic_*.txt.
# Each check prints as the Icarus benches do.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source model/model.tcl
source scripts/logicbench.tcl

set dir [file normalize [lindex $argv 0]]
if {$dir eq {}} {
    puts stderr "usage: closed_loop.tcl FOLDER"
    exit 2
}
file mkdir $dir

# park band constants, as the RTL has them
proc package_constant {name} {
    set channel [open rtl/ortus_pkg.sv]
    set text [read $channel]
    close $channel
    if {![regexp "localparam logic \\\[3:0\\\] $name = 4'd(\\d+);" $text -> value]} {
        error "$name is not found in rtl/ortus_pkg.sv"
    }
    return $value
}
set park_default [package_constant ParkDefault]
set park_high [package_constant ParkHigh]

set period 10e-9
set release 50e-9
set passed 0
set failed 0
set cpu 0.0

proc check {ok what} {
    global passed failed
    if {$ok eq {} || !$ok} {
        incr failed
        puts "FAIL  $what"
    } else {
        incr passed
        puts "pass  $what"
    }
}

# register writes of a word, low half first
proc word_writes {time word} {
    set whole [expr {int(floor($word))}]
    set fraction [expr {int(round(($word - $whole) * 1048576))}]
    return [list [list $time 0 [expr {$fraction & 0xffff}]] \
        [list [expr {$time + 100e-9}] 1 [expr {($whole << 4) | ($fraction >> 16)}]]]
}

set channel [open rtl/ortus_logic.f]
set sources [lmap line [split [read $channel] \n] {expr {[string trim $line] eq {} ? [continue] : [string trim $line]}}]
close $channel
set osdi [model::build_oscillator $dir]
set logic [model::build_logic $dir logic_cosim [concat $sources model/logic_cosim.sv]]

proc simulate {name set args} {
    global dir osdi logic cpu
    set parameters [model::read_parameters tests/cases/model_logic_$set.txt]
    model::deck $dir $name $parameters -logic $logic {*}$args
    set result [model::run $dir $name $osdi]
    set cpu [expr {$cpu + [dict get $result cpu]}]
    return [list [dict get $result table] [dict get $parameters vdd]]
}

proc locks {table name word vdd band_expected stop {after 50e-9} {event {reset release}}} {
    set locked [logicbench::first_rise $table v(locked) $after]
    check [expr {$locked ne {} && $locked - $after <= 30e-6}] \
        "$name: locked [expr {$locked eq {} ? {never} : [format {%.2f us after %s} [expr {($locked - $after) * 1e6}] $event]}]"
    if {$locked eq {}} {
        return {}
    }
    set band [logicbench::band_at $table $stop $vdd]
    if {$band_expected ne {}} {
        check [expr {$band == $band_expected}] "$name: band $band, $band_expected expected"
    }
    set frequency [logicbench::frequency $table [expr {$stop - 1e-6}] $stop]
    check [expr {abs($frequency / ($word * 100e6) - 1) < 1e-3}] \
        [format "%s: output %.4f GHz over the last microsecond for W = %.2f" $name [expr {$frequency * 1e-9}] $word]
    return $locked
}

# start-up at 24.37, the reference stopped for 200 periods, then a new word
set stop 46e-6
lassign [simulate typical typical -stop $stop -reference {0 16e-6 18e-6 end} \
    -writes [concat [word_writes 100e-9 24.37] [list {21e-6 5 0}] [word_writes 30e-6 21.3]] \
    -saves {v(rdata0)}] table vdd
set name "model, 24.37"
set locked [logicbench::first_rise $table v(locked) $release]
check [expr {$locked ne {} && $locked - $release <= 30e-6 && $locked < 15e-6}] \
    "$name: locked [expr {$locked eq {} ? {never} : [format {%.2f us after reset release} [expr {($locked - $release) * 1e6}]]}]"
if {$locked ne {}} {
    check [logicbench::holds $table v(locked) [expr {$locked + 10e-9}] 16e-6 above [expr {$vdd / 2}]] \
        "$name: locked held up to the loss of the reference"
}
set periods [logicbench::flag_periods $table 16e-6 $period]
check [expr {$periods ne {} && $periods <= 16}] \
    "$name: lor [expr {$periods eq {} ? {never raised} : [format {raised %.2f periods after the last edge} $periods]}]"
if {$periods ne {}} {
    puts [format "lor_flag_periods = %.2f" $periods]
    set flagged [logicbench::first_rise $table v(lor) 15e-6]
    check [logicbench::holds $table v(locked) [expr {$flagged + 1e-9}] 18e-6 below [expr {$vdd / 2}]] \
        "$name: locked low from lor to the return"
    set parked [expr {$flagged + 50e-9}]
    check [expr {[logicbench::band_at $table $parked $vdd] == $park_default
                  && [logicbench::holds $table v(pfd_en) $parked 18e-6 below [expr {$vdd / 2}]]
                  && [logicbench::holds $table v(hold1) $parked 18e-6 above [expr {$vdd / 2}]]
                  && [logicbench::holds $table v(hold0) $parked 18e-6 below [expr {$vdd / 2}]]}] \
        "$name: parked on band $park_default with vc held mid and the detector off"
}
check [logicbench::holds $table v(rdata0) 21.5e-6 22e-6 above [expr {$vdd / 2}]] \
    "$name: sticky lor read after the return"
set relocked [logicbench::first_rise $table v(locked) 18e-6]
check [expr {$relocked ne {} && $relocked < 30e-6}] \
    "$name: locked again [expr {$relocked eq {} ? {never} : [format {%.2f us after the return} [expr {($relocked - 18e-6) * 1e6}]]}]"
locks $table "model, 21.3 after 24.37" 21.3 $vdd {} $stop 30.2e-6 "the word change"

# the band whose frequency at the pump's middle hold level is nearest the word, as the search picks it
proc nearest_band {set word} {
    set parameters [model::read_parameters tests/cases/model_logic_$set.txt]
    set vc [dict get $parameters cp_hold_mid]
    set u [expr {$vc - [dict get $parameters osc_vc_mid]}]
    set best {}
    for {set band 0} {$band < 16} {incr band} {
        set key [format %02d $band]
        set frequency [expr {[dict get $parameters osc_f_$key] + [dict get $parameters osc_k_$key] * $u
                             + [dict get $parameters osc_c_$key] * $u * $u}]
        set error [expr {abs($frequency - $word * 100e6)}]
        if {$best eq {} || $error < $best_error} {
            set best $band
            set best_error $error
        }
    }
    return $best
}

# R3: the words at the ends of the range on the fast and slow band tables must lock
lassign [simulate fast fast -stop 24e-6 -writes [word_writes 100e-9 20.0]] table vdd
locks $table "model, fast bands, 20.0" 20.0 $vdd [nearest_band fast 20.0] 24e-6
lassign [simulate slow slow -stop 26e-6 -writes [word_writes 100e-9 28.0]] table vdd
locks $table "model, slow bands, 28.0" 28.0 $vdd [nearest_band slow 28.0] 26e-6

# a word that no band reaches
lassign [simulate narrow narrow -stop 18e-6 -writes [word_writes 100e-9 28.0]] table vdd
set raised [logicbench::first_rise $table v(cal_fail) $release]
check [expr {$raised ne {}}] "model, 28.0 beyond every band: cal_fail [expr {$raised eq {} ? {never raised} : [format {raised %.2f us after reset release} [expr {($raised - $release) * 1e6}]]}]"
check [expr {[logicbench::first_rise $table v(locked) $release] eq {}}] "model, 28.0 beyond every band: never locked"

# S3 and R7: no reference at reset release, park band written as 15
lassign [simulate missing typical -stop 30e-6 -reference {8e-6 end} -writes {{300e-9 3 15} {400e-9 5 0}} \
    -saves {v(rdata2)}] table vdd
set name "model, reference missing at reset release"
set up [logicbench::first_rise $table v(pg) 0]
check [expr {$up ne {} && $up < 8e-6}] "$name: regulator up without the reference"
if {$up ne {}} {
    set from [expr {$up + 1e-6}]
    check [expr {[logicbench::holds $table v(lor) 100e-9 8e-6 above [expr {$vdd / 2}]]
                  && [logicbench::band_at $table $from $vdd] == $park_high
                  && [logicbench::holds $table v(pfd_en) $from 8e-6 below [expr {$vdd / 2}]]
                  && [logicbench::holds $table v(hold1) $from 8e-6 above [expr {$vdd / 2}]]}] \
        "$name: lor set, parked on the clamped band $park_high, detector off"
}
check [logicbench::holds $table v(rdata2) 1e-6 7e-6 above [expr {$vdd / 2}]] "$name: cfg_err read after the park band 15"
set locked [logicbench::first_rise $table v(locked) 8e-6]
check [expr {$locked ne {} && $locked - 8e-6 <= 30e-6}] \
    "$name: locked [expr {$locked eq {} ? {never} : [format {%.2f us after the reference came} [expr {($locked - 8e-6) * 1e6}]]}]"

puts [format "model_cpu_s = %.1f" $cpu]
puts "$passed passed, $failed failed"
