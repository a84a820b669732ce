set root [pwd]
source [file join $root scripts waveform.tcl]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts counting.tcl]

set corner [spicerun::corner]
set folder [dict get $corner dir]
set vdd [dict get $corner vdd]
set netlist [dict get $corner netlist]
set cell_file [file join $root analog prescaler.sp]

set stepped_runs {2.0e9 3.1e9}
set counted_runs {1.2e9 4.5e9}
set ramp 1e-9
set startup 3e-9
set settle_cycles 8
set judged_cycles 16
set counted_cycles 8

# "count" runs the counting at the rating's ends alone, as a bench of its own
# beside the phase steps
set part [lindex $argv 0]
if {$part ni {{} count}} {
    puts stderr "prescaler: unknown part $part"
    exit 2
}

spicerun::spiceinit $folder

# ports of the block, from its own file
set text [spicerun::read_file $cell_file]
if {![regexp -nocase -line {^\.subckt\s+prescaler\s+(.*)$} $text -> ports]} {
    error "no .subckt prescaler in $cell_file"
}
set ports [regexp -all -inline {\S+} $ports]
if {$ports ne {vdd27 vdd12 vss ip in step ib pout}} {
    error "prescaler ports are '$ports'"
}
set bench_node [dict create vdd27 vdd27 vdd12 vdd12 vss 0 ip ip in in step step ib ib pout pout]

proc hierarchical {node} {
    global bench_node
    if {[dict exists $bench_node $node]} {
        return [dict get $bench_node $node]
    }
    return xdut.$node
}

# ring output stage as the source: an emitter follower into the ring's own pull-down, its base
# swinging 0.3 V under vdd27 with 40 ps edges behind a kit resistor
proc ring_source {frequency {delay 0}} {
    set period [expr {1.0 / $frequency}]
    set width [expr {$period / 2 - 40e-12}]
    return "
vswing_p vdd27 base_src_p pulse(0 0.3 $delay 40p 40p $width $period)
vswing_n vdd27 base_src_n pulse(0.3 0 $delay 40p 40p $width $period)
xrsrc_p base_src_p base_p 0 rppd w=1u l=1.1u
xrsrc_n base_src_n base_n 0 rppd w=1u l=1.1u
xqsrc_p vdd27 base_p ip 0 npn13G2 Nx=1
xqsrc_n vdd27 base_n in 0 npn13G2 Nx=1
xrpull_p ip 0 0 rppd w=1u l=13u
xrpull_n in 0 0 rppd w=1u l=13u
"
}

# Bias from the bandgap on a steady vdd33, so that it has started in the operating point, as it
# has in the product before the regulator raises vdd27. Its other outputs go into the input
# diodes of their own blocks.
proc bias_lines {} {
    return "
vsup33 vdd33 0 {vdd33}
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
vbias ib_pre ib 0
xdac_in ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=9 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xv2i_in ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=4 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xcp_in ib_cp ib_cp 0 0 sg13_lv_nmos w=17.5u l=2u ng=8 ad=3.17p as=3.17p pd=24.8u ps=24.8u
cw_vbg vbg 0 10f
cw_ib_dac ib_dac 0 8f
cw_ib_v2i ib_v2i 0 8f
cw_ib_cp ib_cp 0 8f
cw_ib_pre ib_pre 0 8f
"
}

# every run's bias, in uA; a bandgap that failed to start gives none
proc check_bias {name current} {
    set microamps [expr {$current * 1e6}]
    if {$microamps < 5 || $microamps > 20} {
        error "$name: [format %.3f $microamps] uA of bias from the bandgap"
    }
    return $microamps
}

proc header_lines {cells} {
    global corner root netlist
    set text ".include [dict get $corner header]\n.include $netlist\n"
    append text [spicerun::kit_cells $cells $netlist]
    return $text
}

# dc states: the input held one way and then the other (it turns at 4 ns) after the supplies
# ramp up, because .op
# rests every latch at its balanced point, which is neither a state the block runs in nor where
# the largest vce is
set rest_times {3.9e-9 6.9e-9}

proc rest_deck {name} {
    global ramp
    set text "* prescaler at rest, $name\n"
    append text [header_lines {sg13g2_buf_1}]
    append text "
vsup27 vdd27 0 pwl(0 0 $ramp 2.7)
vsup12 vdd12 0 pwl(0 0 $ramp {vdd})
vbench vbench 0 pwl(0 0 $ramp {vdd})
[bias_lines]
vstep step_src 0 0
xstep step step_src vbench 0 sg13g2_buf_1
[ring_source 50e6 4e-9]
xdut vdd27 vdd12 0 ip in step ib pout prescaler
cload pout 0 20f
.options method=trap
"
    return $text
}

proc vce_list {} {
    global cell_file
    set pairs {}
    foreach line [split [spicerun::read_file $cell_file] \n] {
        if {[regexp -nocase {^\s*(xq\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\M} $line -> name collector base emitter]} {
            lappend pairs $name [hierarchical $collector] [hierarchical $emitter]
        }
    }
    if {[llength $pairs] == 0} {
        error "no npn13G2 found in $cell_file"
    }
    return $pairs
}

proc expression {collector emitter} {
    return [expr {$emitter eq "0" ? "v($collector)" : "v($collector)-v($emitter)"}]
}

# A run that stalls in the hbt model at 10 ps steps is run again at 7 ps and
# then at 5 ps. At tt the 2.0 GHz run stalls at 10 and 8 ps about 1.8 ns in,
# at the end of the supply ramp, and passes at 7 ps in two thirds of the time
# that 5 ps takes; 125 C with bcs passives needed 5 ps. Any other error stands.
proc with_finer_steps {name script} {
    set caps {10e-12 7e-12 5e-12}
    foreach cap $caps next [lrange $caps 1 end] {
        if {![catch {uplevel 1 [list apply [list cap $script] $cap]} result options]} {
            return $result
        }
        if {$next eq {} || ![string match -nocase "*timestep too small*" $result]} {
            return -options $options $result
        }
        puts "$name: the hbt model stalled at [expr {round($cap * 1e12)}] ps steps, run again at [expr {round($next * 1e12)}] ps"
    }
}

proc run_rest {{cap 10e-12}} {
    global folder rest_times
    set name rest
    set devices [vce_list]
    set text [rest_deck $name]
    append text "\n.control\nset num_threads=1\n"
    append text "tran $cap [expr {[lindex $rest_times end] + 0.1e-9}] 0 $cap\n"
    foreach {device collector emitter} $devices {
        append text "let vce_$device = [expression $collector $emitter]\n"
    }
    set index 0
    foreach time $rest_times {
        append text "meas tran supply27_$index find i(vsup27) at=$time\necho \"supply27 $index = \$&supply27_$index\"\n"
        append text "meas tran supply12_$index find i(vsup12) at=$time\necho \"supply12 $index = \$&supply12_$index\"\n"
        append text "meas tran bias_$index find i(vbias) at=$time\necho \"bias $index = \$&bias_$index\"\n"
        foreach {device collector emitter} $devices {
            append text "meas tran r${index}_$device find vce_$device at=$time\n"
            append text "echo \"vce $index $device = \$&r${index}_$device\"\n"
        }
        incr index
    }
    append text ".endc\n.end\n"
    spicerun::write_file [file join $folder $name.sp] $text
    set log [spicerun::ngspice $folder $name.sp]
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(vce \S+ \S+|supply27 \S+|supply12 \S+|bias \S+) = (\S*)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name: '$line' is not a number"
            }
            dict set result $key $value
        }
    }
    set states [llength $rest_times]
    set wanted [expr {$states * [llength $devices] / 3}]
    if {[llength [dict keys $result vce*]] != $wanted || [llength [dict keys $result supply*]] != 2 * $states
        || [llength [dict keys $result bias*]] != $states} {
        error "$name: [llength [dict keys $result vce*]] npn voltages read of $wanted, [llength [dict keys $result bias*]] bias currents of $states"
    }
    return $result
}

# transient with the divider issuing the steps. n4 n3 n2 are fixed at 1 0 0 (P = 0, a divider
# cycle of four pout cycles); with counting set, n1 n0 come from a 2-bit counter clocked by fdiv,
# so k runs 0, 1, 2, 3 in turn, one divider cycle each, as the modulator would change it
proc tran_deck {name frequency counting stop {cap 10e-12}} {
    global root folder ramp
    # 50 steps an input cycle, and no more than 10 ps a step, because longer steps across the
    # 40 ps source edges stalled the hbt model at ss
    set step [expr {min(1.0 / ($frequency * 50), $cap)}]
    set text "* prescaler at [expr {$frequency / 1e9}] GHz, $name\n"
    append text [header_lines {sg13g2_buf_1 sg13g2_dfrbp_1 sg13g2_xor2_1}]
    append text ".include [file join $root analog divider.sp]\n"
    append text "
* vdd27 and vdd12 ramp up, so the operating point has the prescaler unpowered
vsup27 vdd27 0 pwl(0 0 $ramp 2.7)
vsup12 vdd12 0 pwl(0 0 $ramp {vdd})
vsup12p vdd12p 0 pwl(0 0 $ramp {vdd})
vbench vbench 0 pwl(0 0 $ramp {vdd})
[bias_lines]
[ring_source $frequency]
xdut vdd27 vdd12p 0 ip in step ib pout prescaler
xdivider vdd12 0 pout n4 n3 n2 n1 n0 step fdiv wclk divider

* modulus code
vhigh code_high 0 pwl(0 0 $ramp {vdd})
xcode4 n4 code_high vbench 0 sg13g2_buf_1
xcode3 n3 0 vbench 0 sg13g2_buf_1
xcode2 n2 0 vbench 0 sg13g2_buf_1
"
    if {$counting} {
        append text "vclear clear_src 0 pwl(0 0 [expr {$ramp + 1e-9}] 0 [expr {$ramp + 1.04e-9}] {vdd})
xclear clear clear_src vbench 0 sg13g2_buf_1
xcount0 n0 count0_n fdiv count0_n clear vbench 0 sg13g2_dfrbp_1
xcount1 n1 count1_n fdiv count1_next clear vbench 0 sg13g2_dfrbp_1
xcarry count1_next n1 n0 vbench 0 sg13g2_xor2_1
"
    } else {
        append text "xcode1 n1 0 vbench 0 sg13g2_buf_1\nxcode0 n0 0 vbench 0 sg13g2_buf_1\n"
    }
    append text "
.options method=trap
.tran $step $stop 0 $step
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $name.txt v(pout) v(step) i(vsup27) i(vsup12p) i(vbias)
.endc
.end
"
    spicerun::write_file [file join $folder $name.sp] $text
    return $name.sp
}

# cycles of pout from start on, each marked with step at its rising edge
proc pout_cycles {table start} {
    global vdd
    set times [waveform::column $table time]
    set step [waveform::column $table v(step)]
    set cycles {}
    foreach cycle [waveform::cycles $times [waveform::column $table v(pout)] [expr {$vdd / 2}] $start] {
        dict set cycle stepped [expr {[waveform::value_at $times $step [dict get $cycle start]] > $vdd / 2}]
        lappend cycles $cycle
    }
    return $cycles
}

# count errors of one run, each reported
proc judge {name frequency cycles} {
    set wrong [counting::errors $cycles [expr {1.0 / $frequency}]]
    foreach {start periods expected} $wrong {
        puts "$name: cycle at [format %.4f [expr {$start * 1e9}]] ns is [format %.2f $periods] periods, expected $expected"
    }
    return [expr {[llength $wrong] / 3}]
}

# counting alone, no steps
if {$part eq "count"} {
    set biases [dict create]
    set count_errors 0
    set runs 0
    set begin [expr {$ramp + $startup}]
    foreach frequency $counted_runs {
        set name [format count_%03.0f [expr {$frequency / 1e7}]]
        # room for the first divider cycle, which power-up steps can stretch to 19 periods
        set stop [expr {$begin + ($counted_cycles + 7) * 4 / $frequency}]
        with_finer_steps $name {spicerun::ngspice $::folder [tran_deck $::name $::frequency 0 $::stop $cap]}
        set table [waveform::read_table [file join $folder $name.txt]]
        set cycles [pout_cycles $table $begin]
        set times [waveform::column $table time]
        dict set biases $name [check_bias $name [waveform::window_mean $times \
            [waveform::column $table i(vbias)] $begin [lindex $times end]]]

        # The step counter has no reset and issues what it held at power-up
        # until the first cycle boundary loads k, so steps and counts are
        # judged from the second divider cycle on. A step from power-up can be
        # taken a cycle late at 4.5 GHz, where no step is ever issued once k
        # is loaded (ss, 9.2 uA of bias).
        set judged [lrange $cycles 4 end]
        if {[llength $judged] < $counted_cycles} {
            error "$name: [llength $judged] cycles of $counted_cycles"
        }
        set errors [judge $name $frequency $judged]
        set steps [tcl::mathop::+ {*}[lmap cycle $judged {dict get $cycle stepped}]]
        if {$steps != 0} {
            error "$name: step was high at $steps pout edges with k = 0"
        }
        set lengths [lmap cycle [lrange $cycles 0 3] {format %.2f [expr {[dict get $cycle length] * $frequency}]}]
        puts "$name: first divider cycle, not judged: [join $lengths {, }] periods"
        puts "$name: [llength $judged] cycles, $errors count errors, bias [format %.3f [dict get $biases $name]] uA"
        incr count_errors $errors
        incr runs
    }
    if {$runs != [llength $counted_runs] || [dict size $biases] != [llength $counted_runs]} {
        error "not every run was judged"
    }
    puts "count_errors = $count_errors"
    puts "ib_ua = [format %.3f [lindex [waveform::smallest $biases] 1]]"
    exit 0
}

# rest states
set rest [with_finer_steps rest {run_rest $cap}]
set vce [dict create]
set supply27 [dict create]
dict for {key value} $rest {
    if {[string match vce* $key]} {
        dict set vce $key $value
    }
}
lassign [waveform::largest $vce] vce_where vce_max
set vce_where [lrange $vce_where 1 2]
set biases [dict create]
foreach state {0 1} {
    dict set biases rest$state [check_bias "rest state $state" [dict get $rest "bias $state"]]
    set current [expr {-1e3 * [dict get $rest "supply27 $state"]}]
    set current12 [expr {-1e3 * [dict get $rest "supply12 $state"]}]
    puts "rest state $state: vdd27 [format %.3f $current] mA, vdd12 [format %.3f $current12] mA, bias [format %.3f [dict get $biases rest$state]] uA"
    if {$current <= 0 || $current12 < 0} {
        error "supply currents at rest are [format %.3f $current] and [format %.3f $current12] mA"
    }
    dict set supply27 rest$state $current
}
puts "largest vce: [lindex $vce_where 1] in state [lindex $vce_where 0]"

# phase steps as divctl issues them
set count_errors 0
set shortest_pulses [dict create]
set runs 0
set running [dict create 27 {} 12p {}]
set begin [expr {$ramp + $startup}]
foreach frequency $stepped_runs {
    set name [format step_%03.0f [expr {$frequency / 1e7}]]
    set stop [expr {$begin + ($settle_cycles + $judged_cycles + 2) * 4.375 / $frequency}]
    with_finer_steps $name {spicerun::ngspice $::folder [tran_deck $::name $::frequency 1 $::stop $cap]}
    set table [waveform::read_table [file join $folder $name.txt]]
    set cycles [pout_cycles $table $begin]
    set errors [judge $name $frequency $cycles]
    set shortest [counting::shortest_pulse $cycles [expr {1.0 / $frequency}]]
    set judged [lrange $cycles $settle_cycles end]
    if {[catch {counting::step_runs [lmap cycle $judged {dict get $cycle stepped}]} message]} {
        error "$name: $message"
    }
    puts "$name: steps [join [lmap cycle $judged {dict get $cycle stepped}] {}]"
    set from [dict get [lindex $cycles $settle_cycles] start]
    set to [dict get [lindex $cycles end] start]
    foreach supply {27 12p} {
        set mean [expr {-1e3 * [waveform::window_mean [waveform::column $table time] \
            [waveform::column $table i(vsup$supply)] $from $to]}]
        dict set running $supply $name $mean
        puts "$name: vdd[string trimright $supply p] [format %.3f $mean] mA while stepping"
    }
    dict set biases $name [check_bias $name [waveform::window_mean [waveform::column $table time] \
        [waveform::column $table i(vbias)] $from $to]]
    puts "$name: bias [format %.3f [dict get $biases $name]] uA"
    puts "$name: [llength $cycles] cycles, $errors count errors, shortest pulse [format %.3f $shortest] periods"
    incr count_errors $errors
    dict set shortest_pulses $name $shortest
    incr runs
}

if {$runs != [llength $stepped_runs] || [dict size $shortest_pulses] != [llength $stepped_runs]} {
    error "not every run was judged"
}

# worst of the runs: shortest pulse, largest currents
set min_pulse [lindex [waveform::smallest $shortest_pulses] 1]
set supply27 [lindex [waveform::largest [dict merge $supply27 [dict get $running 27]]] 1]
set supply12 [lindex [waveform::largest [dict get $running 12p]] 1]
puts "min_pulse_ratio = [format %.3f $min_pulse]"
puts "count_errors = $count_errors"
puts "vce_max_v = [format %.3f $vce_max]"
puts "i_vdd27_ma = [format %.3f $supply27]"
puts "i_vdd12_ma = [format %.3f $supply12]"
puts "ib_ua = [format %.3f [lindex [waveform::smallest $biases] 1]]"

# device rule and current budget
if {$vce_max > 1.4 || $supply27 > 12.0} {
    puts stderr "vce [format %.3f $vce_max] V (at most 1.4) or vdd27 [format %.3f $supply27] mA (at most 12)"
    exit 1
}
