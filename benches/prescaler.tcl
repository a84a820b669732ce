set root [pwd]
source [file join $root scripts waveform.tcl]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts counting.tcl]
source [file join $root scripts drive.tcl]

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
set vc_margin 0.35
set tuned_within 0.003
set run_within 0.01
set tune_rounds 6
set vc_of [dict create lo $vc_margin mid [expr {$vdd / 2.0}] hi [expr {$vdd - $vc_margin}]]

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

# The prescaler is driven by the ring itself, biased from the bandgap, supplied by the
# regulator and loaded by vco_buf as in the product, because its swing and edges then move with
# the corner and the frequency, and finding its band and vc takes a tenth to a fifth of the
# bench's time. Where the ring can't reach a count frequency at the corner, its output
# followers are driven by a sine at the levels of its last stage at the nearer end, so the
# count is still judged at 1.2 and 4.5 GHz, with that end's swing and slower edges than the
# ring has there.

# supply and bias as in the product
# The regulator's enable and vco_buf sit on a steady vdd12, so the oscillator runs from the
# operating point, while the divider and the prescaler's cmos side ramp up from zero. Without
# the ring, the bandgap's oscillator outputs go into the input diodes of their own blocks. The
# rest run has no regulator, and its vdd27 ramps up from zero.
proc supply_lines {ring {rail regulator}} {
    global ramp
    set text "
vsup33 vdd33 0 {vdd33}
vlogic vlogic 0 {vdd}
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
vsup27 vdd27 regulated 0"
    if {$rail eq "regulator"} {
        append text "
vs_en s_en 0 {vdd}
xs_en s_en en 0 rppd w=1u l=3.85u
xldo vdd33 vlogic 0 vbg en regulated pg ldo
cw_pg pg 0 2f"
    } else {
        append text "\nvramp regulated 0 pwl(0 0 $ramp 2.7)"
    }
    append text "
vbias ib_pre ib 0
xcp_in ib_cp ib_cp 0 0 sg13_lv_nmos w=17.5u l=2u ng=8 ad=3.17p as=3.17p pd=24.8u ps=24.8u
cw_vbg vbg 0 10f
cw_ib_dac ib_dac 0 8f
cw_ib_v2i ib_v2i 0 8f
cw_ib_cp ib_cp 0 8f
cw_ib_pre ib_pre 0 8f
"
    if {!$ring} {
        append text "xdac_in ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=9 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xv2i_in ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=4 ad=0.8p as=0.8p pd=4.8u ps=4.8u
"
    }
    return $text
}

# the oscillator's other load and wires
proc load_lines {} {
    return "
cw_op ip 0 12f
cw_on in 0 12f
xbuf regulated vlogic 0 ip in out vco_buf
xout out 0 cap_cmim w=8.16u l=8.16u
"
}

# The band code and vc come through 1 kohm kit resistors, as from the logic and the filter.
# The kick is a differential current pulse into the first stage, which starts the ring
# without disturbing its bias.
proc ring_lines {band vc} {
    global vdd
    set text "vvc vc_source 0 dc $vc\nxr_vc vc_source vc 0 rppd w=1u l=3.85u\n"
    foreach bit {0 1 2 3} {
        append text "vs_b$bit s_b$bit 0 dc [expr {($band >> $bit) & 1 ? $vdd : 0}]\nxs_b$bit s_b$bit b$bit 0 rppd w=1u l=3.85u\n"
    }
    append text "xvco regulated 0 vc ib_dac ib_v2i b0 b1 b2 b3 ip in vco
ikick xvco.xring.o1a xvco.xring.o1b pulse(0 0.2m 0.1n 20p 20p 100p)
[load_lines]"
    return $text
}

# the ring's output followers and pull-downs, their bases driven as the ring's last stage,
# from ground or as drops under the rail
proc follower_lines {base_p base_n {from 0}} {
    set nodes [expr {$from eq "0" ? "base_%s 0" : "$from base_%s"}]
    return "
vbase_p [format $nodes p] $base_p
vbase_n [format $nodes n] $base_n
xqsrc_p regulated base_p ip 0 npn13G2 Nx=1
xqsrc_n regulated base_n in 0 npn13G2 Nx=1
xrpull_p ip 0 0 rppd w=1u l=13u
xrpull_n in 0 0 rppd w=1u l=13u
[load_lines]"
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
    append text ".include [file join $root analog vco.sp]\n"
    append text [spicerun::kit_cells $cells $netlist]
    return $text
}

# every deck starts from gmin stepping, because a plain Newton pass from zero can reach a NaN
# in the hbt self-heating of the oscillator
set deck_options {}

# Tune points of the ring alone, each {label band vc step stop}, with its operating point and
# transient of its own. The prescaler is left out of these decks (it moved the ring by 0.03 %
# at tt), and each judged run measures the frequency it ran at.
proc run_tune {name points} {
    return [drive::tune_results [with_retries $name [list tune_deck $name $points]] [lmap point $points {lindex $point 0}]]
}

proc tune_deck {name points cap} {
    global folder deck_options vdd
    set text "* ring tuning, $name\n[header_lines {}]"
    append text [supply_lines 1]
    append text "xpre_in ib ib 0 0 sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u\n"
    append text [ring_lines 0 0.6]
    append text "$deck_options\n.control\nset num_threads=1\n"
    set labels {}
    foreach point $points {
        lassign $point label band vc step stop
        set step [expr {min($step, $cap)}]
        append text "alter vvc dc = $vc\n"
        foreach bit {0 1 2 3} {
            append text "alter vs_b$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append text "tran $step $stop 0 $step
meas tran ta when v(ip)=v(in) rise=1 td=1n
meas tran tb when v(ip)=v(in) rise=3 td=1n
meas tran tc when v(ip)=v(in) rise=5 td=1n
meas tran swing pp v(ip) from=\$&ta to=\$&tc
meas tran top max v(xvco.xring.o3a) from=\$&ta to=\$&tc
meas tran bottom min v(xvco.xring.o3a) from=\$&ta to=\$&tc
meas tran middle avg v(xvco.xring.o3a) from=\$&ta to=\$&tc
meas tran rail avg v(regulated) from=\$&ta to=\$&tc
echo \"@tune $label $band $vc \$&ta \$&tb \$&tc \$&swing \$&top \$&bottom \$&middle \$&rail\"
destroy all
"
        lappend labels $label
    }
    append text ".endc\n.end\n"
    spicerun::write_file [file join $folder $name.sp] $text
    return [spicerun::ngspice $folder $name.sp]
}

# Band 0 and band 15 at their own ends of vc give the ring's range at the corner and the levels
# of its last stage, and the same bands at the middle of vc give the plan for the tuning.
proc run_plan {name keys} {
    global vc_of
    set sizes {{0 lo} {5e-12 7.5e-9} {0 mid} {5e-12 6.5e-9} {15 mid} {3e-12 4e-9} {15 hi} {3e-12 3.5e-9}}
    set points {}
    foreach key $keys {
        lassign $key band side
        lappend points [list plan_${band}_$side $band [dict get $vc_of $side] {*}[dict get $sizes $key]]
    }
    set plan [dict create]
    dict for {label point} [run_tune $name $points] {
        lassign [lrange [split $label _] 1 2] band side
        dict set plan [list $band $side] $point
    }
    return $plan
}

proc print_range {plan} {
    global vc_of
    set range [lmap key {{0 lo} {15 hi}} {format %.4f [expr {[dict get $plan $key frequency] / 1e9}]}]
    puts "ring at band 0, vc [format %.2f [dict get $vc_of lo]] V, and band 15, vc [format %.2f [dict get $vc_of hi]] V: [join $range { and }] GHz, swing [format %.1f [expr {1e3 * [dict get $plan {0 lo} swing]}]] and [format %.1f [expr {1e3 * [dict get $plan {15 hi} swing]}]] mV"
}

# band and vc for each target frequency, name to Hz; each round runs one deck with the next
# point of every target still further than tuned_within from it
proc tune_ring {plan targets} {
    global vc_of tuned_within tune_rounds
    set frequencies [dict map {key point} $plan {dict get $point frequency}]
    set state [dict create]
    dict for {name target} $targets {
        lassign [drive::first_guess $frequencies $vc_of $target] band vc slope
        dict set state $name [dict create band $band vc $vc slope $slope points {} done {}]
    }
    for {set round 1} {$round <= $tune_rounds} {incr round} {
        set points {}
        dict for {name entry} $state {
            if {[dict get $entry done] ne {}} {
                continue
            }
            set target [dict get $targets $name]
            lappend points [list ${name}_$round [dict get $entry band] [format %.5f [dict get $entry vc]] \
                [expr {1.0 / (60 * $target)}] [expr {1e-9 + 5.5 / (0.8 * $target)}]]
        }
        if {$points eq {}} {
            break
        }
        set results [run_tune tune_$round $points]
        foreach point $points {
            set label [lindex $point 0]
            set name [string range $label 0 [string last _ $label]-1]
            set result [dict get $results $label]
            set target [dict get $targets $name]
            set frequency [dict get $result frequency]
            puts "$name: band [dict get $result band], vc [format %.4f [dict get $result vc]] V, [format %.4f [expr {$frequency / 1e9}]] GHz"
            if {abs($frequency / $target - 1) <= $tuned_within} {
                dict set state $name done $result
                continue
            }
            set entry [dict get $state $name]
            dict lappend entry points [list [dict get $result vc] $frequency]
            lassign [drive::aim [dict get $entry points] $target [dict get $entry slope] \
                [dict get $vc_of lo] [dict get $vc_of hi]] kind value
            if {$kind eq "band"} {
                set band [expr {[dict get $entry band] + $value}]
                if {$band < 0 || $band > 15} {
                    error "$name: the ring does not reach [format %.4f [expr {$target / 1e9}]] GHz"
                }
                dict set entry band $band
                dict set entry points {}
                dict set entry vc [dict get $vc_of mid]
            } else {
                dict set entry vc $value
            }
            dict set state $name $entry
        }
    }
    set tuned [dict create]
    dict for {name entry} $state {
        if {[dict get $entry done] eq {}} {
            error "$name: the ring came no nearer than [format %.2f [expr {100 * $tuned_within}]] % to its target in $tune_rounds rounds"
        }
        dict set tuned $name [dict get $entry done]
    }
    return $tuned
}

# dc states: the input held one way and then the other (it turns at 4 ns) after the supplies
# ramp up, because .op rests every latch at its balanced point, which is neither a state the
# block runs in nor where the largest vce is. The followers' bases are held under vdd27 by the
# smallest and largest drops of the ring's last stage under its own rail in the plan. With the
# regulator up in the operating point, no solver found one at ff.
set rest_times {3.9e-9 6.9e-9}

proc rest_deck {name high low} {
    global ramp deck_options
    set text "* prescaler at rest, $name\n"
    append text [header_lines {sg13g2_buf_1}]
    append text "
vsup12 vdd12 0 pwl(0 0 $ramp {vdd})
vbench vbench 0 pwl(0 0 $ramp {vdd})
[supply_lines 0 ramp]
vstep step_src 0 0
xstep step step_src vbench 0 sg13g2_buf_1
[follower_lines "pwl(0 $high 4n $high 4.04n $low)" "pwl(0 $low 4n $low 4.04n $high)" regulated]
xdut vdd27 vdd12 0 ip in step ib pout prescaler
cload pout 0 20f
$deck_options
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

# A deck whose operating point fails runs again down the solver ladder, because gmin stepping
# from zero through the oscillator fails at some band codes and which ones changes with the
# iterations allowed a step. At tt and ss four decks that failed with the default iterations
# passed with 20 a step, and at ff one did the reverse. KLU comes last, because its gmin
# stepping warned of a singular matrix in the ring at tt, which fails the run. A run that
# stalls in the hbt model at 10 ps steps is run again at 7 ps and then at 5 ps. Any other error
# stands.
set solver_ladder {{noopiter itl2=20} noopiter {noopiter itl2=15} {noopiter klu} {noopiter klu itl2=20}}

proc with_retries {name command} {
    global deck_options solver_ladder
    set caps {10e-12 7e-12 5e-12}
    set cap_index 0
    set solver_index 0
    while 1 {
        set solver [lindex $solver_ladder $solver_index]
        set deck_options ".options method=trap rshunt=1e12 $solver"
        set cap [lindex $caps $cap_index]
        if {![catch {{*}$command $cap} result options]} {
            return $result
        }
        if {[regexp {Transient op failed|operating point could not|singular matrix} $result]} {
            incr solver_index
            if {$solver_index >= [llength $solver_ladder]} {
                return -options $options $result
            }
            puts "$name: [lindex [split $result \n] 0], run again with options '[lindex $solver_ladder $solver_index]'"
        } elseif {[string match -nocase "*timestep too small*" $result] && $cap_index < [llength $caps] - 1} {
            incr cap_index
            puts "$name: the hbt model stalled at [expr {round($cap * 1e12)}] ps steps, run again at [expr {round([lindex $caps $cap_index] * 1e12)}] ps"
        } else {
            return -options $options $result
        }
    }
}

proc run_tran {name frequency counting stop drive cap} {
    global folder
    return [spicerun::ngspice $folder [tran_deck $name $frequency $counting $stop $drive $cap]]
}

proc run_rest {high low {cap 10e-12}} {
    global folder rest_times
    set name rest
    set devices [vce_list]
    set text [rest_deck $name $high $low]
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
# so k runs 0, 1, 2, 3 in turn, one divider cycle each, as the modulator would change it.
# drive is {ring band vc} or {sine middle amplitude}.
proc tran_deck {name frequency counting stop drive {cap 10e-12}} {
    global root folder ramp deck_options
    # 50 steps an input cycle, and no more than 10 ps a step, because longer steps stalled the
    # hbt model at ss
    set step [expr {min(1.0 / ($frequency * 50), $cap)}]
    lassign $drive kind first second
    if {$kind eq "ring"} {
        set source "[supply_lines 1]\n[ring_lines $first $second]"
    } elseif {$kind eq "sine"} {
        set source "[supply_lines 0]\n[follower_lines "sin($first $second $frequency 0 0 0)" "sin($first $second $frequency 0 0 180)"]"
    } else {
        error "$name: unknown drive '$drive'"
    }
    set text "* prescaler at [expr {$frequency / 1e9}] GHz, $name\n"
    append text [header_lines {sg13g2_buf_1 sg13g2_dfrbp_1 sg13g2_xor2_1}]
    append text ".include [file join $root analog divider.sp]\n"
    append text "
* vdd12 ramps up, so the operating point has the divider and the prescaler's cmos unpowered
vsup12 vdd12 0 pwl(0 0 $ramp {vdd})
vsup12p vdd12p 0 pwl(0 0 $ramp {vdd})
vbench vbench 0 pwl(0 0 $ramp {vdd})
$source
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
$deck_options
.tran $step $stop 0 $step
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $name.txt v(pout) v(step) v(ip) v(in) i(vsup27) i(vsup12p) i(vbias)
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

# the frequency that a run's input ran at over from to to, and its swing at ip; the input's
# period must hold within 0.5 % over the window and lie within run_within of the target
proc ran_at {name table from to target} {
    global run_within
    set times [waveform::column $table time]
    set difference [lmap p [waveform::column $table v(ip)] n [waveform::column $table v(in)] {expr {$p - $n}}]
    lassign [drive::period $times $difference $from $to] period early late
    if {abs($late / $early - 1) > 0.005} {
        error "$name: the input period moved from [format %.2f [expr {$early * 1e12}]] to [format %.2f [expr {$late * 1e12}]] ps"
    }
    set frequency [expr {1.0 / $period}]
    if {abs($frequency / $target - 1) > $run_within} {
        error "$name: the input ran at [format %.4f [expr {$frequency / 1e9}]] GHz, aimed at [format %.4f [expr {$target / 1e9}]]"
    }
    set swing [drive::peak_to_peak $times [waveform::column $table v(ip)] $from $to]
    puts "$name: input at [format %.4f [expr {$frequency / 1e9}]] GHz, [format %.1f [expr {1e3 * $swing}]] mV at ip"
    return [list $frequency $swing]
}

# drive for each frequency: the ring at its tuned band and vc where it reaches, else the sine
# at the levels of the ring's last stage at its nearer end, with that end's swing as its bound
proc drives {plan frequencies prefix} {
    set low [dict get $plan {0 lo} frequency]
    set high [dict get $plan {15 hi} frequency]
    set targets [dict create]
    set result [dict create]
    foreach frequency $frequencies {
        set name [format ${prefix}_%03.0f [expr {$frequency / 1e7}]]
        if {$frequency >= $low && $frequency <= $high} {
            dict set targets $name $frequency
            continue
        }
        set end [dict get $plan [expr {$frequency < $low ? {0 lo} : {15 hi}}]]
        set amplitude [expr {([dict get $end top] - [dict get $end bottom]) / 2}]
        dict set result $name [dict create frequency $frequency drive [list sine [dict get $end middle] $amplitude] \
            bound [dict get $end swing]]
        puts "$name: beyond the ring's [format %.4f [expr {$low / 1e9}]] to [format %.4f [expr {$high / 1e9}]] GHz, a sine of [format %.1f [expr {2e3 * $amplitude}]] mV at the followers' bases"
    }
    if {[dict size $targets] > 0} {
        if {![dict exists $plan {0 mid}]} {
            set plan [dict merge $plan [run_plan plan_mid {{0 mid} {15 mid}}]]
        }
        dict for {name point} [tune_ring $plan $targets] {
            dict set result $name [dict create frequency [dict get $targets $name] \
                drive [list ring [dict get $point band] [dict get $point vc]] bound {}]
        }
    }
    return $result
}

# counting alone, no steps
if {$part eq "count"} {
    set biases [dict create]
    set count_errors 0
    set runs 0
    set begin [expr {$ramp + $startup}]
    set plan [run_plan plan {{0 lo} {15 hi}}]
    print_range $plan
    set drives [drives $plan $counted_runs count]
    foreach frequency $counted_runs {
        set name [format count_%03.0f [expr {$frequency / 1e7}]]
        set drive [dict get $drives $name drive]
        # room for the first divider cycle, which power-up steps can stretch to 19 periods
        set stop [expr {$begin + ($counted_cycles + 7) * 4 / $frequency}]
        with_retries $name [list run_tran $name $frequency 0 $stop $drive]
        set table [waveform::read_table [file join $folder $name.txt]]
        set times [waveform::column $table time]
        lassign [ran_at $name $table $begin [lindex $times end] $frequency] frequency swing
        set bound [dict get $drives $name bound]
        if {$bound ne {} && $swing > 1.02 * $bound} {
            error "$name: [format %.1f [expr {1e3 * $swing}]] mV at ip, more than the ring's [format %.1f [expr {1e3 * $bound}]] mV at its end"
        }
        set cycles [pout_cycles $table $begin]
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

# ring plan and tuning, then the rest states at the levels of the ring's last stage
set plan [run_plan plan {{0 lo} {0 mid} {15 mid} {15 hi}}]
print_range $plan
set drives [drives $plan $stepped_runs step]
dict for {name entry} $drives {
    if {[lindex [dict get $entry drive] 0] ne "ring"} {
        error "$name: the phase steps are judged on the ring alone"
    }
}
set high [tcl::mathfunc::min {*}[lmap point [dict values $plan] {expr {[dict get $point rail] - [dict get $point top]}}]]
set low [tcl::mathfunc::max {*}[lmap point [dict values $plan] {expr {[dict get $point rail] - [dict get $point bottom]}}]]
puts "rest levels at the followers' bases: [format %.4f $high] and [format %.4f $low] V under vdd27"
set rest [with_retries rest [list run_rest $high $low]]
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
    set drive [dict get $drives $name drive]
    # three spare cycles at the slowest frequency the ring may run at, because the ring's start
    # left exactly the 24 cycles needed at tt
    set stop [expr {$begin + ($settle_cycles + $judged_cycles + 3) * 4.375 / ($frequency * (1 - $run_within))}]
    with_retries $name [list run_tran $name $frequency 1 $stop $drive]
    set table [waveform::read_table [file join $folder $name.txt]]
    set cycles [pout_cycles $table $begin]
    if {[llength $cycles] < $settle_cycles + $judged_cycles} {
        error "$name: [llength $cycles] cycles of [expr {$settle_cycles + $judged_cycles}]"
    }
    set from [dict get [lindex $cycles $settle_cycles] start]
    set to [dict get [lindex $cycles end] start]
    lassign [ran_at $name $table $begin $to $frequency] frequency swing
    puts "$name: ring at band [lindex $drive 1], vc [format %.4f [lindex $drive 2]] V"
    set errors [judge $name $frequency $cycles]
    set shortest [counting::shortest_pulse $cycles [expr {1.0 / $frequency}]]
    set judged [lrange $cycles $settle_cycles end]
    if {[catch {counting::step_runs [lmap cycle $judged {dict get $cycle stepped}]} message]} {
        error "$name: $message"
    }
    puts "$name: steps [join [lmap cycle $judged {dict get $cycle stepped}] {}]"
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
