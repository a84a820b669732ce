set root [pwd]
foreach script {spicerun waveform bands fit loopgain settling charge tloop} {
    source [file join $root scripts $script.tcl]
}
source [file join $root model model.tcl]

# bench model by default; --loop for the bench loop; --word, --icp and --start_error for recorded runs
set loop 0
set word 24.37
set icp 1
proc read_options {arguments} {
    global loop word icp start_error
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set key [lindex $arguments $index]
        if {$key eq "--loop"} {
            set loop 1
        } elseif {$key in {--word --icp --start_error} && $index + 1 < [llength $arguments]} {
            set [string range $key 2 end] [lindex $arguments [incr index]]
        } else {
            puts stderr "usage: tclsh benches/model.tcl ?--loop? ?--word W? ?--icp CODE? ?--start_error SECONDS?"
            exit 2
        }
    }
}

set corner [spicerun::corner]
set folder [dict get $corner dir]
set corner_name [dict get $corner corner]
set vdd [dict get $corner vdd]
set vdd33 [dict get $corner vdd33]
set netlist [dict get $corner netlist]
set f_ref 100e6
set vc_low 0.35
set vc_high [expr {$vdd - 0.35}]
set vc_mid [expr {$vdd / 2}]
set start_error 3e-9
spicerun::spiceinit $folder

proc cpu_note {what before} {
    puts [format "%s: %.1f cpu s" $what [expr {[model::cpu_seconds] - $before}]]
}

# solver klu puts the deck on KLU (see on_klu)
proc run_deck {name text {solver sparse}} {
    global folder
    set extra {{no such vector} {measure.*failed}}
    if {$solver eq "klu"} {
        on_klu $name $text $extra
    } else {
        spicerun::write_file [file join $folder $name.sp] $text
        spicerun::ngspice $folder $name.sp $extra
    }
    return [waveform::read_table [file join $folder $name.txt]]
}

# The divider deck runs on the KLU solver, which took 18 % less cpu than ngspice's default
# Sparse 1.3 on it at tt, and again on Sparse after a singular matrix. The other decks stay on
# Sparse. Where the operating point needs gmin stepping through the hbt self-heating, KLU warned
# of a singular matrix (pump, regulator, two of three oscillator bands at tt, the pump train at
# ss), and the whole deck then runs again. KLU saved nothing on the detector.
proc on_klu {name text {extra {}}} {
    return [tloop::on_klu $::folder $name [tloop::klu_deck $text] $extra]
}

proc deck_head {title cells} {
    global corner netlist
    set text "* $title\n.include [dict get $corner header]\n.include $netlist\n"
    append text [spicerun::kit_cells $cells $netlist]
    return $text
}

proc wrdata {name vectors} {
    return "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata $name.txt [join $vectors]\n"
}

# static logic levels through kit buffers; values is a dict of pin to 0 or 1
proc levels {values} {
    set text {}
    dict for {pin value} $values {
        append text "vs_$pin s_$pin 0 [expr {$value ? {{vdd}} : 0}]\nxs_$pin $pin s_$pin vbench 0 sg13g2_buf_1\n"
    }
    return $text
}

# oscillator

# Frequency range of a band not yet measured at each of its vc, from the corner's speed or from
# the bands measured so far (band to the frequencies at its vc), widened so that no point runs
# short of steps or of cycles. The bands are geometric, about 6.5 % apart.
proc frequency_guess {band vcs measured} {
    if {[dict size $measured] == 0} {
        set speed [dict get {tt 1.0 ss 0.7 ff 1.2} $::corner_name]
        return [lmap vc $vcs {
            set middle [expr {$speed * 1.65e9 * 1.065 ** $band * exp(0.37 * ($vc - $::vc_mid))}]
            list [expr {0.8 * $middle}] [expr {1.25 * $middle}]
        }]
    }
    set known [lsort -integer [dict keys $measured]]
    set last [lindex $known end]
    set ranges {}
    foreach frequency [dict get $measured $last] index [lsearch -all $vcs *] {
        if {[llength $known] == 1} {
            set frequency [expr {$frequency * 1.065 ** ($band - $last)}]
        } else {
            set first [lindex $known end-1]
            set earlier [lindex [dict get $measured $first] $index]
            set frequency [expr {$frequency * ($frequency / $earlier) ** (($band - $last) / double($last - $first))}]
        }
        lappend ranges [wide_range $frequency]
    }
    return $ranges
}

# Range around a frequency guessed from the start's gain in bench loop. Those guesses missed by
# at most 1.6 % at tt, ss and ff (CI run of commit 016e497). The window takes 8.5 cycles of
# the low end after ten to settle, so the low end sits 8 % under the guess to leave room for
# nine edges.
proc near_range {frequency} {
    return [list [expr {0.92 * $frequency}] [expr {1.04 * $frequency}]]
}

# range for a guess that missed, and for the bands of bench model
proc wide_range {frequency} {
    return [list [expr {0.85 * $frequency}] [expr {1.15 * $frequency}]]
}

# One deck a band, each vc from its own operating point: frequency and duty of out, and the
# oscillator's current, over eight cycles once the ring has settled. The tail mirror's 5 pF
# rings for about ten cycles after the start, and at ff by up to 1 % for longer, so the
# frequency is the mean of all eight cycles and the two halves need only agree within 1 %.
# ranges gives each vc its slowest and fastest frequency. At the point lag, vc then steps up
# by lag_step, and the run goes on for lag_span to give the tuning's mean delay.
set lag_step 0.05
set lag_span 20e-9
proc oscillator_band {band vcs ranges {lag {}}} {
    global vdd root
    set name [format osc_b%02d $band]
    set text [deck_head "oscillator at band $band" {sg13g2_buf_1}]
    append text ".include [file join $root analog vco.sp]
vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}
[levels [dict create b3 [expr {($band >> 3) & 1}] b2 [expr {($band >> 2) & 1}] b1 [expr {($band >> 1) & 1}] b0 [expr {$band & 1}] ldo_en 1 step 0]]
vs_vc s_vc 0 [lindex $vcs 0]
vs_lag s_lag s_vc pulse(0 0 1 40p 40p 1 2)
xvc_source s_lag vc 0 rppd w=1u l=4u
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vdd12 0 vbg ldo_en vdd27 pg ldo
vmeter vdd27 ring_supply 0
xvco ring_supply 0 vc ib_dac ib_v2i b0 b1 b2 b3 op on vco
xbuf ring_supply vdd12 0 op on out vco_buf
xprescaler ring_supply vdd12 0 op on step ib_pre pout prescaler
xload out 0 cap_cmim w=8.16u l=8.16u
xcp_bias ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
cw_op op 0 12f
cw_on on 0 12f
cw_pout pout 0 6f
cw_pg pg 0 2f
ikick xvco.xring.o1a 0 pulse(0 0.5m 0.1n 20p 20p 100p)
.options method=trap rshunt=1e12 noopiter
.control
"
    # A point that stops on a collapsed time step runs again alone at 1.5 and then 2 times
    # finer steps, and the points that ran keep their tables. Band 0 at ff stopped so in the
    # CI runs of commits b61e65d and 016e497 (the ring's tail HBT) and ran at 1.5, so it starts
    # there. A point whose transient finds no operating point runs again alone at the same
    # steps with the plain Newton pass before gmin stepping (without noopiter), and keeps it for
    # any later step: at ss, band 15 at vc 0.79 V found none through gmin and source stepping
    # once the prescaler's hold-side clock devices had two emitters, and found one so, with no
    # warning (that point's deck run alone in ngspice). KLU found one too, but only through a
    # singular matrix inside gmin stepping, which fails a deck of this bench.
    set head $text
    set plan {}
    set pending [lsearch -all $vcs *]
    set finer [expr {$::corner_name eq "ff" && $band == 0 ? {1.5 2.0} : {1.0 1.5 2.0}}]
    set attempts [lmap fine $finer {list $fine {}}]
    for {set attempt 0} {$attempt < [llength $attempts]} {incr attempt} {
        lassign [lindex $attempts $attempt] fine solver
        set text [expr {$solver eq "newton" ? [tloop::newton_deck $head] : $head}]
        foreach index $pending {
            lassign [lindex $ranges $index] slowest fastest
            set step [expr {1.0 / (50 * $fine * $fastest)}]
            set settle [expr {max(2e-9, 10 / $slowest)}]
            set stop [expr {$settle + 8.5 / $slowest}]
            set moved {}
            append text "echo @point $index\nalter vs_vc dc = [lindex $vcs $index]\n"
            if {$index eq $lag} {
                set moved $stop
                append text "alter @vs_lag\[pulse\] = \[ 0 $::lag_step $moved 4e-11 4e-11 1 2 \]\n"
                set stop [expr {$stop + $::lag_span}]
            }
            dict set plan $index [list $step $settle $moved]
            append text "tran $step $stop 0 $step\n"
            append text [wrdata ${name}_$index {v(out) i(vmeter)}]
            append text "destroy all\n"
            if {$index eq $lag} {
                append text "alter @vs_lag\[pulse\] = \[ 0 0 1 4e-11 4e-11 1 2 \]\n"
            }
        }
        append text "echo @point end\n.endc\n.end\n"
        set deck [expr {$attempt == 0 ? $name : "${name}_x[string map {. p} $fine][expr {$solver eq {newton} ? {_newton} : {}}]"}]
        spicerun::write_file [file join $::folder $deck.sp] $text
        if {![catch {spicerun::ngspice $::folder $deck.sp} message]} {
            break
        }
        set path [file join $::folder $deck.log]
        if {$attempt == [llength $attempts] - 1 || ![regexp -nocase {timestep too small} $message] || ![file exists $path]} {
            error $message
        }
        set log [spicerun::read_file $path]
        set stopped [tloop::stopped_points $log $pending]
        if {$stopped eq {}} {
            error $message
        }
        # signoff reads ngspice's own message in a bench's output as a failed run, so it is
        # left out here
        set points [expr {[llength $stopped] > 1 ? {they run} : {it runs}}]
        set vcs_stopped [join [lmap index $stopped {lindex $vcs $index}] {, }]
        if {$solver eq {} && [regexp -nocase {transient op failed} $log]} {
            puts "oscillator band $band: vc $vcs_stopped V found no operating point, so $points again with the plain Newton pass first"
            set attempts [concat [lrange $attempts 0 $attempt] [list [list $fine newton]] \
                [lmap later [lrange $attempts [expr {$attempt + 1}] end] {list [lindex $later 0] newton}]]
        } else {
            puts "oscillator band $band: vc $vcs_stopped V stopped early, so $points again at [lindex $attempts $attempt+1 0] times finer steps"
        }
        set pending $stopped
    }

    set result {}
    foreach vc $vcs index [lsearch -all $vcs *] {
        lassign [dict get $plan $index] step settle moved
        set table [waveform::read_table [file join $::folder ${name}_$index.txt]]
        set times [waveform::column $table time]
        set out [waveform::column $table v(out)]
        set all_edges [waveform::crossings $times $out [expr {$vdd / 2}] rise]
        set edges [lmap edge $all_edges {expr {$edge > $settle && ($moved eq {} || $edge < $moved) ? $edge : [continue]}}]
        if {[llength $edges] < 9} {
            error "oscillator band $band vc $vc: [llength $edges] output edges after [format %.1f [expr {$settle * 1e9}]] ns, 9 needed"
        }
        set e0 [lindex $edges 0]
        set e4 [lindex $edges 4]
        set e8 [lindex $edges 8]
        bands::frequency $settle $e0 $e4 $e8 4 0.01
        set frequency [expr {8 / ($e8 - $e0)}]
        if {$step * $frequency * 50 > 1.0 + 1e-9} {
            error "oscillator band $band vc $vc: [format %.1f [expr {1 / ($step * $frequency)}]] steps a cycle at [format %.3f [expr {$frequency / 1e9}]] GHz"
        }
        set cycles [waveform::cycles $times $out [expr {$vdd / 2}] $e0]
        set duty [expr {[tcl::mathop::+ {*}[lmap cycle [lrange $cycles 0 7] {dict get $cycle high}]] / ($e8 - $e0)}]
        set current [waveform::window_mean $times [waveform::column $table i(vmeter)] $e0 $e8]
        set point [dict create vc $vc frequency $frequency duty $duty current $current]
        puts [format "oscillator band %2d vc %.3f V: %.4f GHz, duty %.3f, %.2f mA" $band $vc \
            [expr {$frequency / 1e9}] $duty [expr {$current * 1e3}]]
        if {$moved ne {}} {
            set after [lmap edge $all_edges {expr {$edge > $settle ? $edge : [continue]}}]
            lassign [fit::step_delay $after $moved [expr {$moved + $::lag_span - 4e-9}]] before later delay
            puts [format "oscillator band %2d vc %.3f V stepped by %.0f mV: %.4f to %.4f GHz, mean delay %.2f ns" \
                $band $vc [expr {$::lag_step * 1e3}] [expr {$before / 1e9}] [expr {$later / 1e9}] [expr {$delay * 1e9}]]
            dict set point delay $delay
        }
        lappend result $point
    }
    return $result
}

# divider chain on a pout source: delays from pout rising to fdiv, step and wclk rising
proc divider_delays {} {
    global vdd word f_ref
    set period [expr {4 / ($word * $f_ref)}]
    set text [deck_head "divider delays" {sg13g2_buf_1 sg13g2_buf_2}]
    append text ".include [file join $::root analog divider.sp]
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}
vs_pout s_pout 0 pulse(0 {vdd} 1n 40p 40p [expr {$period / 2 - 40e-12}] $period)
xs_pout pout s_pout vbench 0 sg13g2_buf_2
[levels {n4 1 n3 0 n2 1 n1 1 n0 1}]
xdivider vdd12 0 pout n4 n3 n2 n1 n0 step fdiv wclk divider
xfdiv_load fdiv_load fdiv vbench 0 sg13g2_buf_1
xstep_load step_load step vbench 0 sg13g2_buf_1
xwclk_load wclk_load wclk vbench 0 sg13g2_buf_1
cw_pout pout 0 6f
cw_step step 0 4f
cw_fdiv fdiv 0 5f
cw_wclk wclk 0 5f
.options method=trap
.control
tran 20p 22n 0 20p
[wrdata divider {v(pout) v(fdiv) v(step) v(wclk)}].endc
.end
"
    set table [run_deck divider $text klu]
    set times [waveform::column $table time]
    set level [expr {$vdd / 2}]
    set pout [waveform::crossings $times [waveform::column $table v(pout)] $level rise]
    set result {}
    foreach output {fdiv step wclk} {
        set delays {}
        foreach edge [waveform::crossings $times [waveform::column $table v($output)] $level rise] {
            if {$edge < 10e-9} {
                continue
            }
            set index [lsearch -sorted -real -bisect $pout $edge]
            if {$index < 0} {
                continue
            }
            lappend delays [expr {$edge - [lindex $pout $index]}]
        }
        if {[llength $delays] < 1} {
            error "divider: [llength $delays] rising edges of $output after 10 ns"
        }
        set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
        if {$delay <= 0 || $delay >= $period / 2} {
            error "divider: $output rises [format %.1f [expr {$delay * 1e12}]] ps after pout"
        }
        dict set result $output $delay
        puts [format "divider: pout to %s %.1f ps" $output [expr {$delay * 1e12}]]
    }
    return $result
}

# detector driving the pump: delays from ref and fb to where the pump steers up and dn, and where
# both end in either order
proc detector_timing {} {
    global vdd
    set text [deck_head "detector timing" {sg13g2_buf_1 sg13g2_buf_2}]
    append text "vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}
vs_ref s_ref 0 pwl(0 0 2n 0 2.04n {vdd} 7n {vdd} 7.04n 0 12n 0 12.04n {vdd} 17n {vdd} 17.04n 0)
vs_fb s_fb 0 pwl(0 0 3n 0 3.04n {vdd} 8n {vdd} 8.04n 0 11n 0 11.04n {vdd} 16n {vdd} 16.04n 0)
vs_en s_en 0 pwl(0 0 1n 0 1.04n {vdd})
xs_ref ref s_ref vbench 0 sg13g2_buf_2
xs_fb fb s_fb vbench 0 sg13g2_buf_2
xs_en en s_en vbench 0 sg13g2_buf_1
[levels {icp1 0 icp0 1 hold1 0 hold0 0}]
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xpfd vdd12 0 ref fb en up upb dn dnb pfd
xcp vdd12 0 up upb dn dnb ib_cp icp1 icp0 hold1 hold0 vc cp
xlpf vc 0 lpf
rib_dac ib_dac 0 70k
rib_v2i ib_v2i 0 70k
rib_pre ib_pre 0 70k
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
.ic v(vc)={vdd/2} v(xlpf.zero)={vdd/2}
.options method=trap reltol=1e-4 rshunt=1e12 noopiter
.control
tran 10p 20n 0 10p
[wrdata detector {v(ref) v(fb) v(up) v(dn) v(upb) v(dnb)}].endc
.end
"
    set table [run_deck detector $text]
    set times [waveform::column $table time]
    set level [expr {$vdd / 2}]
    foreach name {ref fb} {
        foreach direction {rise fall} {
            set $name.$direction [waveform::crossings $times [waveform::column $table v($name)] $level $direction]
        }
    }
    # The pump steers each source where a switch's gate crosses its complement's, which the
    # latched drivers place up to tens of ps from the crossings at vdd/2, so up and dn are
    # timed there.
    foreach name {up dn} {
        set steer [lmap a [waveform::column $table v($name)] b [waveform::column $table v(${name}b)] {expr {$a - $b}}]
        foreach direction {rise fall} {
            set $name.$direction [waveform::crossings $times $steer 0 $direction]
        }
    }
    if {[llength ${ref.rise}] != 2 || [llength ${fb.rise}] != 2 || [llength ${up.rise}] != 2 || [llength ${dn.rise}] != 2} {
        error "detector: [llength ${ref.rise}] ref, [llength ${fb.rise}] fb, [llength ${up.rise}] up and [llength ${dn.rise}] dn edges, 2 each expected"
    }
    # ref leads in the first cycle, fb in the second
    set up_delay [expr {[lindex ${up.rise} 0] - [lindex ${ref.rise} 0]}]
    set dn_delay [expr {[lindex ${dn.rise} 1] - [lindex ${fb.rise} 1]}]
    set up_end [expr {[lindex ${up.fall} 0] - [lindex ${fb.rise} 0]}]
    set dn_end [expr {[lindex ${dn.fall} 0] - [lindex ${fb.rise} 0]}]
    set up_end_late [expr {[lindex ${up.fall} 1] - [lindex ${ref.rise} 1]}]
    set dn_end_late [expr {[lindex ${dn.fall} 1] - [lindex ${ref.rise} 1]}]
    set skew [expr {($up_end_late - $up_end + $dn_end_late - $dn_end) / 2}]
    foreach value [list $up_delay $dn_delay $up_end $dn_end $up_end_late $dn_end_late] {
        if {$value <= 0 || $value > 2e-9} {
            error "detector: delays [format %.3e $up_delay] and [format %.3e $dn_delay], ends [format %.3e $up_end] [format %.3e $dn_end] [format %.3e $up_end_late] [format %.3e $dn_end_late] s"
        }
    }
    puts [format "detector: ref to up %.1f ps, fb to dn %.1f ps; with ref leading up and dn fall %.1f and %.1f ps after fb, with fb leading %.1f and %.1f ps after ref" \
        [expr {$up_delay * 1e12}] [expr {$dn_delay * 1e12}] [expr {$up_end * 1e12}] [expr {$dn_end * 1e12}] \
        [expr {$up_end_late * 1e12}] [expr {$dn_end_late * 1e12}]]
    puts [format "detector: ref's flop sets %.1f ps later than fb's; the model puts the ends with fb leading %.1f ps off" \
        [expr {$skew * 1e12}] [expr {abs($up_end_late - $up_end - $skew) * 1e12}]]
    return [dict create up $up_delay dn $dn_delay up_end $up_end dn_end $dn_end skew $skew]
}

set servo_step 0.025

# Pump with up or dn held: each code at vdd/2, the default code over vc, and the hold levels.
# The pump's servo sets the down current from the dummy node, which the pump leaves at the
# level where down equals up while neither is on. The first deck finds that idle level at each
# point, and the second holds the dummy there while dn is on; left free, the dummy runs to a
# rail and the servo to its limit.
proc pump_currents {} {
    global vdd servo_step
    set head [deck_head "pump currents" {sg13g2_buf_1}]
    append head "vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}
[levels {up 0 upb 1 dn 0 dnb 1 icp1 0 icp0 1 hold1 0 hold0 0}]
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xcp vdd12 0 up upb dn dnb ib_cp icp1 icp0 hold1 hold0 vc cp
rib_dac ib_dac 0 70k
rib_v2i ib_v2i 0 70k
rib_pre ib_pre 0 70k
vvc vc 0 {vdd/2}
.options rshunt=1e12
"
    set sweep "dc vvc 0 $vdd [expr {$vdd / 12}]\n"

    # idle levels of the dummy
    set text $head
    append text ".control\n"
    foreach high {0 1} {
        append text "alter vs_icp1 dc = [expr {$high * $vdd}]\ndc vs_icp0 0 $vdd $vdd\n[wrdata pump_idle_codes$high {v(xcp.vdum)}]destroy all\n"
    }
    append text "alter vs_icp1 dc = 0\nalter vs_icp0 dc = $vdd\n$sweep[wrdata pump_idle_vc {v(xcp.vdum)}].endc\n.end\n"
    spicerun::write_file [file join $::folder pump_idle.sp] $text
    spicerun::ngspice $::folder pump_idle.sp
    set idle {}
    foreach high {0 1} {
        lappend idle {*}[waveform::column [waveform::read_table [file join $::folder pump_idle_codes$high.txt]] v(xcp.vdum)]
    }
    set idle_vc [waveform::column [waveform::read_table [file join $::folder pump_idle_vc.txt]] v(xcp.vdum)]
    if {[llength $idle] != 4 || [llength $idle_vc] != 13} {
        error "pump: [llength $idle] idle levels over the codes and [llength $idle_vc] over vc, 4 and 13 expected"
    }
    fit::numbers [concat $idle $idle_vc] "pump idle levels"
    set shaped {}
    foreach level $idle_vc point [lsearch -all $idle_vc *] {
        lappend shaped [expr {$point * $vdd / 12}] $level
    }

    # currents
    set text $head
    append text "vforce forced 0 {vdd/2} ac 1
rforce xcp.vdum forced 1e15
bshaped shaped 0 v=pwl(v(vc), [join $shaped {, }])
rshaped xcp.vdum shaped 1e15
.control
alter vs_up dc = $vdd\nalter vs_upb dc = 0
"
    foreach high {0 1} {
        append text "alter vs_icp1 dc = [expr {$high * $vdd}]\ndc vs_icp0 0 $vdd $vdd\n[wrdata pump_up_codes$high {i(vvc)}]destroy all\n"
    }
    append text "alter vs_icp1 dc = 0\nalter vs_icp0 dc = $vdd\n$sweep[wrdata pump_up {i(vvc)}]destroy all\n"
    append text "alter vs_up dc = 0\nalter vs_upb dc = $vdd\nalter vs_dn dc = $vdd\nalter vs_dnb dc = 0\nalter rforce = 1\n"
    foreach code {0 1 2 3} level $idle {
        append text "alter vs_icp1 dc = [expr {($code >> 1) * $vdd}]\nalter vs_icp0 dc = [expr {($code & 1) * $vdd}]\n"
        append text "alter vforce dc = $level\nop\nlet current = i(vvc)\necho \"@pump dn $code \$&current\"\ndestroy all\n"
    }
    append text "alter rforce = 1e15\nalter rshaped = 1\nalter vs_icp1 dc = 0\nalter vs_icp0 dc = $vdd\n"
    append text "$sweep[wrdata pump_dn {i(vvc)}]destroy all\n"

    # servo: down current over the dummy's excursion at each row's vc, its lag at 100 MHz, and
    # the dummy's capacitance with both switches on, where neither source reaches the dummy
    append text "alter rshaped = 1e15\nalter rforce = 1\n"
    foreach row $::model::servo_rows {
        set idle_row [lindex $idle_vc $row]
        append text "alter vvc dc = [expr {$row * $vdd / 12}]\nalter vforce dc = $idle_row\n"
        append text "dc vforce [expr {$idle_row - 6 * $servo_step}] [expr {$idle_row + 6.5 * $servo_step}] $servo_step\n"
        append text "[wrdata [format pump_servo_v%02d $row] {i(vvc)}]destroy all\n"
    }
    set idle_mid [lindex $idle_vc 6]
    append text "alter vvc dc = [expr {$vdd / 2}]\nalter vforce dc = $idle_mid\n"
    append text "ac lin 1 1e8 1e8\nlet re = real(i(vvc))\nlet im = imag(i(vvc))\necho \"@pump servo \$&re \$&im\"\ndestroy all\n"
    append text "alter vs_up dc = $vdd\nalter vs_upb dc = 0\n"
    append text "ac lin 1 1e8 1e8\nlet re = real(i(vforce))\nlet im = imag(i(vforce))\necho \"@pump dummy \$&re \$&im\"\ndestroy all\n"
    append text "alter vs_up dc = 0\nalter vs_upb dc = $vdd\nalter rforce = 1e15\n"

    # Each hold level is where the held pump's current into vc crosses zero, because the
    # switches into the string make the current far from linear in vc.
    append text "alter vs_dn dc = 0\nalter vs_dnb dc = $vdd\n"

    # output capacitance of the idle pump, which the filter's own run leaves out
    append text "alter @vforce\[acmag\] = 0\nalter @vvc\[acmag\] = 1\n"
    append text "ac lin 1 1e8 1e8\nlet re = real(i(vvc))\nlet im = imag(i(vvc))\necho \"@pump output \$&re \$&im\"\ndestroy all\n"
    foreach {hold bits} {low {0 1} mid {1 0} high {1 1}} {
        append text "alter vs_hold1 dc = [expr {[lindex $bits 0] ? $vdd : 0}]\nalter vs_hold0 dc = [expr {[lindex $bits 1] ? $vdd : 0}]\n"
        append text "dc vvc [expr {0.15 * $vdd}] [expr {0.85 * $vdd + 0.001}] 0.005\n[wrdata pump_hold_$hold {i(vvc)}]destroy all\n"
    }
    append text ".endc\n.end\n"
    spicerun::write_file [file join $::folder pump.sp] $text
    set log [spicerun::ngspice $::folder pump.sp]

    set result [dict create]
    set currents {}
    foreach high {0 1} {
        lappend currents {*}[waveform::column [waveform::read_table [file join $::folder pump_up_codes$high.txt]] i(vvc)]
    }
    set down {}
    foreach code {0 1 2 3} {
        if {![regexp -line "^\\s*@pump dn $code (\\S+)\\s*\$" $log -> current]} {
            error "pump: no down current of code $code in the log"
        }
        fit::numbers [list $current] "pump down current of code $code"
        lappend down $current
    }
    foreach side {up dn} sign {1 -1} values [list $currents $down] {
        if {[llength $values] != 4} {
            error "pump: [llength $values] $side currents over the codes, 4 expected"
        }
        foreach code {0 1 2 3} current $values {
            if {$sign * $current <= 0} {
                error "pump: $side current of code $code reads $current A"
            }
            dict set result $side $code [expr {$sign * $current}]
        }
        set sweep_currents [waveform::column [waveform::read_table [file join $::folder pump_$side.txt]] i(vvc)]
        if {[llength $sweep_currents] != 13} {
            error "pump: the $side sweep has [llength $sweep_currents] points, 13 expected"
        }
        set middle [lindex $sweep_currents 6]
        dict set result shape_$side [lmap current $sweep_currents {expr {$current / $middle}}]
    }
    foreach hold {low mid high} {
        set table [waveform::read_table [file join $::folder pump_hold_$hold.txt]]
        lassign [charge::rest [waveform::column $table v-sweep] [waveform::column $table i(vvc)]] level resistance
        dict set result level_$hold $level
        dict set result resistance_$hold $resistance
    }

    # servo
    foreach row $::model::servo_rows {
        set table [waveform::read_table [file join $::folder [format pump_servo_v%02d.txt $row]]]
        set servo [waveform::column $table i(vvc)]
        if {[llength $servo] != 13} {
            error "pump: the servo sweep at vc = $row vdd/12 has [llength $servo] points, 13 expected"
        }
        set middle [lindex $servo 6]
        dict set result servo $row [lmap current $servo {expr {$middle - $current}}]
    }
    dict set result dummy_offset [expr {$idle_mid - $vdd / 2}]
    foreach name {servo dummy output} {
        if {![regexp -line "^\\s*@pump $name (\\S+) (\\S+)\\s*\$" $log -> re im]} {
            error "pump: no $name response in the log"
        }
        fit::numbers [list $re $im] "pump $name response"
        set $name [list $re $im]
    }
    dict set result servo_tau [charge::lag_tau -1 {*}$servo 1e8 3]
    dict set result dummy_c [charge::capacitance {*}$dummy 1e8]
    dict set result output_c [charge::capacitance {*}$output 1e8]

    puts [format "pump: up %s uA, dn %s uA at vdd/2; hold %.4f %.4f %.4f V through %.0f %.0f %.0f ohm" \
        [join [lmap code {0 1 2 3} {format %.1f [expr {[dict get $result up $code] * 1e6}]}] /] \
        [join [lmap code {0 1 2 3} {format %.1f [expr {[dict get $result dn $code] * 1e6}]}] /] \
        [dict get $result level_low] [dict get $result level_mid] [dict get $result level_high] \
        [dict get $result resistance_low] [dict get $result resistance_mid] [dict get $result resistance_high]]
    puts [format "pump: output %.3f pF, dummy %.2f pF, idle %.1f mV from vc; servo %s uA at %.0f mV steps, three poles of %.0f ps" \
        [expr {[dict get $result output_c] * 1e12}] [expr {[dict get $result dummy_c] * 1e12}] [expr {[dict get $result dummy_offset] * 1e3}] \
        [join [lmap current [dict get $result servo 6] {format %.1f [expr {$current * 1e6}]}] /] \
        [expr {$servo_step * 1e3}] [expr {[dict get $result servo_tau] * 1e12}]]
    puts [format "pump: servo at vc %s V adds %s uA at +100 mV and %s uA at -100 mV" \
        [join [lmap row $::model::servo_rows {format %.2f [expr {$row * $vdd / 12}]}] /] \
        [join [lmap row $::model::servo_rows {format %.1f [expr {[lindex [dict get $result servo $row] 10] * 1e6}]}] /] \
        [join [lmap row $::model::servo_rows {format %.1f [expr {[lindex [dict get $result servo $row] 2] * 1e6}]}] /]]
    return $result
}

# Trains of reference and feedback edges through the detector, pump and filter, each offset
# after a few cycles of the modulator's alternating history, with the dummy node free. The
# offsets reach the 3.5 ns that a loop started 3 ns off sees in either sign. The train at the
# word 24.37 takes them all, those at 20.0 and 28.0 the ends and 1 ns.
set train_offsets {-3.5e-9 -2.5e-9 -1.5e-9 -1e-9 -0.5e-9 -0.2e-9 0.2e-9 0.5e-9 1e-9 1.5e-9 2.5e-9 3.5e-9}
set train_side_offsets {-3.5e-9 -1e-9 1e-9 3.5e-9}
set train_history 2
set train_swing 0.4e-9
set train_first 5e-9

# a clock of 40 ps edges, high for half a period from each edge
proc train_pwl {edges} {
    global vdd f_ref
    set high [expr {0.5 / $f_ref}]
    set points [list 0 0]
    foreach time $edges {
        lappend points [expr {$time - 20e-12}] 0 [expr {$time + 20e-12}] {{vdd}}
        lappend points [expr {$time + $high - 20e-12}] {{vdd}} [expr {$time + $high + 20e-12}] 0
    }
    return "pwl([join [lmap point $points {expr {[string is double $point] ? [format %.6g $point] : $point}}]])"
}

# Transistor train at vc: charge per cycle as {nominal offset charge}, and the measured edges.
# The step is bounded at 100 ps, since the edges bound it anyway where the pump switches.
# Against a 15 ps bound, pump_model_pct and pump_linearity_pct then differed by at most 0.10
# points at tt and ss, where the 25 ps bound gave up to 0.16, and the run took a third less cpu.
# A train after the first starts from the first one's operating point, held as node sets with
# the filter at its own vc, because gmin stepping from nothing warned of a singular matrix in
# the bandgap at the vc of 28.0 at tt.
proc pump_train_transistors {label vc offsets {seed {}}} {
    global vdd f_ref train_history train_swing train_first
    set period [expr {1 / $f_ref}]
    set plan [charge::train $offsets $train_history $train_swing $period $train_first]
    set stop [expr {[lindex $plan end 0] + 0.7 * $period}]
    set text [deck_head "pump train at vc $vc" {sg13g2_buf_1 sg13g2_buf_2}]
    append text "vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}
vs_ref s_ref 0 [train_pwl [lmap cycle $plan {lindex $cycle 0}]]
vs_fb s_fb 0 [train_pwl [lmap cycle $plan {lindex $cycle 1}]]
vs_en s_en 0 pwl(0 0 1n 0 1.04n {vdd})
xs_ref ref s_ref vbench 0 sg13g2_buf_2
xs_fb fb s_fb vbench 0 sg13g2_buf_2
xs_en en s_en vbench 0 sg13g2_buf_1
[levels {icp1 0 icp0 1 hold1 0 hold0 0}]
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xpfd vdd12 0 ref fb en up upb dn dnb pfd
xcp vdd12 0 up upb dn dnb ib_cp icp1 icp0 hold1 hold0 pump cp
vcharge pump vc 0
xlpf vc 0 lpf
rib_dac ib_dac 0 70k
rib_v2i ib_v2i 0 70k
rib_pre ib_pre 0 70k
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
* vc is set through 1 Mohm, which moves the charge of a cycle by under 0.1 fC
vset set 0 [format %.4f $vc]
xrset vc set 0 rhigh w=0.5u l=368u
"
    if {$seed eq {}} {
        append text ".options method=trap reltol=1e-4 rshunt=1e12 noopiter\n"
    } else {
        set nodes {}
        dict for {node value} [tloop::initial_solution $seed "the first pump train"] {
            if {$node in {vc pump set xlpf.zero} || [string match xlpf.* $node] || [string match xrset.* $node]} {
                continue
            }
            lappend nodes "+ v($node)=$value"
        }
        set level [format %.4f $vc]
        append text ".nodeset v(vc)=$level v(pump)=$level v(set)=$level v(xlpf.zero)=$level\n[join $nodes \n]\n"
        append text ".options method=trap reltol=1e-4 rshunt=1e12\n"
    }
    append text ".control
tran 10p [format %.6g $stop] 0 100p
[wrdata pump_train_$label {v(ref) v(fb) i(vcharge) v(vc) v(xlpf.zero) v(xcp.vdum)}].endc
.end
"
    set table [run_deck pump_train_$label $text]
    return [concat [train_charges $table $plan $vc] [list $plan]]
}

# A train that left its vc would be read at another current. The level is read on C1, since
# a 3.5 ns pulse alone moves vc by about 50 mV across C2.
proc drift_check {table run vc node} {
    foreach value [waveform::column $table v($node)] {
        if {abs($value - $vc) > 0.05} {
            error "pump train ($run): the filter reached [format %.3f $value] V, more than 50 mV from [format %.3f $vc] V"
        }
    }
}

# charge of each measured cycle of a train run, as {nominal offset charge}
proc train_charges {table plan vc} {
    global vdd f_ref
    set times [waveform::column $table time]
    set level [expr {$vdd / 2}]
    set ref_edges [waveform::crossings $times [waveform::column $table v(ref)] $level rise]
    set fb_edges [waveform::crossings $times [waveform::column $table v(fb)] $level rise]
    if {[llength $ref_edges] != [llength $plan] || [llength $fb_edges] != [llength $plan]} {
        error "pump train: [llength $ref_edges] reference and [llength $fb_edges] feedback edges, [llength $plan] each expected"
    }
    drift_check $table transistors $vc xlpf.zero
    set cycles [charge::cycles $times [waveform::column $table i(vcharge)] $ref_edges $fb_edges [expr {1 / $f_ref}]]
    set points {}
    foreach cycle $cycles step $plan {
        lassign $cycle offset charge
        lassign $step -> -> nominal measured
        if {abs($offset - $nominal) > 50e-12} {
            error "pump train: a cycle planned at [format %.0f [expr {$nominal * 1e12}]] ps reads [format %.1f [expr {$offset * 1e12}]] ps at the detector"
        }
        if {$measured} {
            lappend points [list $nominal $offset $charge]
        }
    }
    return [list $points $ref_edges $fb_edges]
}

# The same train through the model's detector, pump and filter, its edges placed where the
# transistor run measured them: ref_d 2 ps after the ref crossing and fb_d 10 ps before the
# fb crossing, as the model's divider and reference give them.
proc pump_train_model {parameters ref_edges fb_edges plan vc} {
    global folder root f_ref
    set period [expr {1 / $f_ref}]
    set events {}
    foreach ref $ref_edges fb $fb_edges {
        lappend events [list [expr {$ref + 2e-12}] ref 1] [list [expr {$ref + 2e-12 + $period / 2}] ref 0]
        lappend events [list [expr {$fb - 10e-12}] fb 1] [list [expr {$fb - 10e-12 + $period / 2}] fb 0]
    }
    set state [dict create ref 0 fb 0]
    set lines [list "0 0s 0s"]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name level
        dict set state $name $level
        lappend lines [format "%.9e %ss %ss" $time [dict get $state ref] [dict get $state fb]]
    }
    spicerun::write_file [file join $folder pump_train_model_stimulus.txt] "[join $lines \n]\n"

    set stop [expr {[lindex $ref_edges end] + 0.7 * $period}]
    set text "* model pump train\n"
    dict for {key value} $parameters {
        append text ".param $key=[model::number $value]\n"
    }
    foreach part {pfd pump filter} {
        append text ".include [file join $root model $part.sp]\n"
    }
    append text "
astimulus \[ref_d fb_d\] train_source
.model train_source d_source input_file=\"pump_train_model_stimulus.txt\"
aenable en_d train_high
.model train_high d_pullup
xpfd ref_d fb_d en_d up dn up_d dn_d pfd
vicp1 icp1 0 0
vicp0 icp0 0 {vdd}
vhold1 hold1 0 0
vhold0 hold0 0 0
xpump up dn icp1 icp0 hold1 hold0 pump pump
vcharge pump vc 0
xfilter vc zero filter
vset set 0 [format %.4f $vc]
rset vc set 1meg
.options method=trap
.control
tran 5p [format %.6g $stop] 0 10p
[wrdata pump_train_model {v(up) v(dn) i(vcharge) v(vc) v(zero) v(xpump.dummy)}].endc
.end
"
    set table [run_deck pump_train_model $text]
    drift_check $table model $vc zero
    set cycles [charge::cycles [waveform::column $table time] [waveform::column $table i(vcharge)] \
        $ref_edges $fb_edges $period]
    set points {}
    foreach cycle $cycles step $plan {
        if {[lindex $step 3]} {
            lappend points [list [lindex $step 2] {*}$cycle]
        }
    }
    return $points
}

# vc where each word locks on the model's band table, as {label vc offsets}, the word 24.37
# first with every offset
proc train_points {parameters table} {
    global train_offsets train_side_offsets
    set trains {}
    foreach target {24.37 20.0 28.0} {
        set vc [dict get [loop_at $parameters $table $target 1] vc]
        set offsets [expr {$target == 24.37 ? $train_offsets : $train_side_offsets}]
        lappend trains [list [format w%s [string map {. p} $target]] $vc $offsets]
    }
    return $trains
}

# The servo's lag is fitted on the trains: its three poles take the time constant at which
# the model's charge at each train's longest dn-alone time departs from the transistors' by
# as much above as below, in % of that train's charge at 1 ns. The transistors' servo is
# quicker at low vc than at high vc, which one lag cannot follow. The small-signal lag at
# 100 MHz was about twice as long at tt, and gave half the added charge there.
# pump_model_pct is the largest difference over every train, and pump_linearity_pct the first
# train's distance from its line within 1.5 ns, where the modulator's offsets lie.
proc pump_train {parameters trains} {
    global folder corner_name
    set runs {}
    set seed {}
    foreach train $trains {
        lassign $train label vc offsets
        lappend runs [list $label $vc {*}[pump_train_transistors $label $vc $offsets $seed]]
        set seed [file join $folder pump_train_[lindex $trains 0 0].log]
    }

    # each train's model run stops after its longest dn-alone cycle, which the solve reads alone
    set heads {}
    foreach run $runs {
        lassign $run label vc transistors ref_edges fb_edges plan
        set longest [lindex [lsort -real [lmap point $transistors {lindex $point 0}]] 0]
        set last [llength $plan]
        foreach step $plan index [lsearch -all $plan *] {
            if {[lindex $step 3] && abs([lindex $step 2] - $longest) < 1e-13} {
                set last $index
                break
            }
        }
        lappend heads [list [lrange $ref_edges 0 $last] [lrange $fb_edges 0 $last] [lrange $plan 0 $last] $vc \
            $longest [lindex [charge::at $transistors $longest] 2] [charge::scale $transistors]]
    }
    set guess [dict get $parameters cp_servo_tau]
    set tau [charge::solve [list pump_train_balance $parameters $heads] \
        [expr {$guess / 10}] [expr {$guess * 3}] 0 1.03]
    dict set parameters cp_servo_tau $tau
    puts [format "pump train: servo poles of %.0f ps balance the model's charge at %+.1f ns over vc %s V (%.0f ps at 100 MHz)" \
        [expr {$tau * 1e12}] [expr {[lindex $heads 0 4] * 1e9}] [join [lmap head $heads {format %.3f [lindex $head 3]}] {, }] \
        [expr {$guess * 1e12}]]

    set worst {}
    foreach run $runs {
        lassign $run label vc transistors ref_edges fb_edges plan
        set model [pump_train_model $parameters $ref_edges $fb_edges $plan $vc]
        set lines [list "# written by benches/model.tcl (bench $::bench) at corner $corner_name: charge per reference cycle at vc [format %.4f $vc] V, transistors (schematic) and model" \
            "nominal_ns offset_ns transistors_fc model_fc"]
        foreach point $transistors other $model {
            lassign $point nominal offset charge
            lappend lines [format "%.2f %.4f %.3f %.3f" [expr {$nominal * 1e9}] [expr {$offset * 1e9}] \
                [expr {$charge * 1e15}] [expr {[lindex $other 2] * 1e15}]]
            puts [format "pump train %s at vc %.3f V, %+.1f ns (fb - ref %+.1f ps): transistors %+.2f fC, model %+.2f fC" \
                $label $vc [expr {$nominal * 1e9}] [expr {$offset * 1e12}] [expr {$charge * 1e15}] [expr {[lindex $other 2] * 1e15}]]
        }
        set name [expr {$run eq [lindex $runs 0] ? "pump_charge" : "pump_charge_$label"}]
        spicerun::write_file [file join $folder $name.txt] "[join $lines \n]\n"
        lassign [charge::difference $transistors $model] at difference
        puts [format "pump train %s: largest difference %.2f %% at %+.1f ns" $label $difference [expr {$at * 1e9}]]
        if {$worst eq {} || $difference > [lindex $worst 0]} {
            set worst [list $difference $label $at]
        }
        if {$run eq [lindex $runs 0]} {
            set near [lmap point $transistors {expr {abs([lindex $point 0]) <= 1.5e-9 + 1e-13 ? $point : [continue]}}]
            set model_near [lmap point $model {expr {abs([lindex $point 0]) <= 1.5e-9 + 1e-13 ? $point : [continue]}}]
            lassign [charge::linearity $near] linearity_at linearity
            lassign [charge::linearity $model_near] model_at model_linearity
        }
    }
    puts [format "pump train: largest difference in train %s at %+.1f ns; transistors' linearity within 1.5 ns worst at %+.1f ns, the model's %.2f %% at %+.1f ns" \
        [lindex $worst 1] [expr {[lindex $worst 2] * 1e9}] [expr {$linearity_at * 1e9}] $model_linearity [expr {$model_at * 1e9}]]
    puts [format "pump_model_pct = %.2f" [lindex $worst 0]]
    puts [format "pump_linearity_pct = %.2f" $linearity]
    return $tau
}

# the largest and smallest of the model's departures at each head's longest offset, added, as
# a share of each train's scale, with the servo's poles at tau
proc pump_train_balance {parameters heads tau} {
    dict set parameters cp_servo_tau $tau
    set departures {}
    foreach head $heads {
        lassign $head ref_edges fb_edges plan vc nominal target scale
        set charge [lindex [charge::at [pump_train_model $parameters $ref_edges $fb_edges $plan $vc] $nominal] 2]
        lappend departures [expr {($charge - $target) / $scale}]
    }
    return [expr {[tcl::mathfunc::max {*}$departures] + [tcl::mathfunc::min {*}$departures]}]
}

# filter admittance at 10 kHz and 100 MHz, about vdd/2
proc filter_values {} {
    global vdd
    set text [deck_head "loop filter" {}]
    append text "iin 0 vc dc 0 ac 1
xlpf vc 0 lpf
rbias vc middle 1e12
vmiddle middle 0 {vdd/2}
.control
ac lin 1 1e4 1e4
let zre = real(v(vc))
let zim = imag(v(vc))
echo \"@filter low \$&zre \$&zim\"
destroy all
ac lin 1 1e8 1e8
let zre = real(v(vc))
let zim = imag(v(vc))
echo \"@filter high \$&zre \$&zim\"
.endc
.end
"
    spicerun::write_file [file join $::folder filter.sp] $text
    set log [spicerun::ngspice $::folder filter.sp]
    foreach side {low high} {
        if {![regexp -line "^@filter $side (\\S+) (\\S+)\$" $log -> re im]} {
            error "filter: no $side impedance in the log"
        }
        fit::numbers [list $re $im] "filter impedance"
        set magnitude [expr {$re * $re + $im * $im}]
        set $side [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
    }
    lassign [fit::filter 1e4 $low 1e8 $high] r c1 c2
    puts [format "filter: R %.1f ohm, C1 %.2f pF, C2 %.3f pF" $r [expr {$c1 * 1e12}] [expr {$c2 * 1e12}]]
    return [dict create r $r c1 $c1 c2 $c2]
}

# regulator started by en, loaded by the oscillator's current
proc regulator_start {load} {
    global vdd
    set length [expr {max(1.0, 20.0 * 2.7 / $load / 260.0)}]
    set text [deck_head "regulator start" {sg13g2_buf_1}]
    append text "vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}
vs_en s_en 0 pwl(0 0 1u 0 1.00004u {vdd})
xs_en en s_en vbench 0 sg13g2_buf_1
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vdd12 0 vbg en vdd27 pg ldo
* the oscillator, prescaler and buffer as the current they draw at 2.7 V
xload vdd27 0 0 rppd w=20u l=[format %.2f $length]u
rib_dac ib_dac 0 70k
rib_v2i ib_v2i 0 70k
rib_cp ib_cp 0 70k
rib_pre ib_pre 0 70k
cw_pg pg 0 2f
.options method=trap
.control
tran 2n 14u 0 5n
[wrdata regulator {v(en) v(vdd27) v(pg)}].endc
.end
"
    set table [run_deck regulator $text]
    set times [waveform::column $table time]
    set supply [waveform::column $table v(vdd27)]
    set final [waveform::value_at $times $supply 14e-6]
    set earlier [waveform::value_at $times $supply 12e-6]
    if {abs($final - $earlier) > 0.005 || $final < 2.0} {
        error "regulator: vdd27 reads [format %.4f $earlier] V at 12 us and [format %.4f $final] V at 14 us"
    }
    set enable [settling::first_rise $times [waveform::column $table v(en)] [expr {$vdd / 2}] 0]
    if {$enable eq {}} {
        error "regulator: en never rose"
    }
    lassign [fit::ramp $times $supply $final $enable] delay ramp
    set good [settling::first_rise $times [waveform::column $table v(pg)] [expr {$vdd / 2}] $enable]
    if {$good eq {}} {
        error "regulator: pg never rose"
    }
    set level [waveform::interpolate $times $supply $good]
    puts [format "regulator: %.3f V, delay %.2f us, ramp %.2f us, pg at %.3f V after %.2f us" \
        $final [expr {$delay * 1e6}] [expr {$ramp * 1e6}] $level [expr {($good - $enable) * 1e6}]]
    return [dict create vout $final delay $delay ramp $ramp pg_level $level]
}

# pump current of a code at vc: its current at vdd/2 times the measured shape
proc pump_at {parameters side code vc} {
    global vdd
    set shape {}
    for {set point 0} {$point <= 12} {incr point} {
        lappend shape [expr {$point * $vdd / 12}] [dict get $parameters [format cp_%s_shape_%02d $side $point]]
    }
    return [expr {[dict get $parameters cp_${side}_$code] * [fit::pwl $shape $vc]}]
}

# The loop at a word and code: band from the search, vc and gain there, mean pump current.
# A word beyond every band's range is taken on the end band's line, as far as the pump reaches.
proc loop_at {parameters table word code} {
    global f_ref vc_low vc_high vc_mid vdd
    set frequency [expr {$word * $f_ref}]
    if {[catch {fit::search_band $table $frequency $vc_low $vc_high $vc_mid} band]} {
        set ends [lsort -integer [dict keys $table]]
        set band [expr {$frequency < [fit::band_frequency $table [lindex $ends 0] $vc_low $vc_low $vc_high $vc_mid] \
            ? [lindex $ends 0] : [lindex $ends end]}]
        set vc [fit::band_vc $table $band $frequency $vc_low $vc_high $vc_mid [expr {$vdd / 12}] [expr {$vdd * 11 / 12}]]
        if {$vc eq {}} {
            error "loop at W $word: no band reaches [format %.4f [expr {$frequency / 1e9}]] GHz even beyond the control range"
        }
        puts [format "loop at W %s: beyond every band's control range, taken on band %d at vc %.3f V" $word $band $vc]
    } else {
        set vc [fit::band_vc $table $band $frequency $vc_low $vc_high $vc_mid]
    }
    set gain [fit::band_gain $table $band $vc $vc_low $vc_high $vc_mid]
    set current [expr {([pump_at $parameters up $code $vc] + [pump_at $parameters dn $code $vc]) / 2}]
    return [dict create band $band vc $vc icp $current kvco $gain n $word \
        r [dict get $parameters lpf_r] c1 [dict get $parameters lpf_c1] c2 [dict get $parameters lpf_c2] \
        delay [expr {0.5 / $f_ref + 2 * [dict get $parameters osc_lag]}]]
}

# blocks that both benches measure, and their part of the parameter set
proc common_parameters {} {
    global vdd vdd33
    set parameters [dict create vdd $vdd vdd33 $vdd33]
    set groups {}

    set before [model::cpu_seconds]
    set divider [divider_delays]
    foreach output {fdiv wclk} {
        dict set parameters div_${output}_delay [dict get $divider $output]
    }
    lappend groups "divider chain on a pout source, run divider" {div_fdiv_delay div_wclk_delay}
    cpu_note divider $before

    set before [model::cpu_seconds]
    set detector [detector_timing]
    foreach {name key} {pfd_up_delay up pfd_dn_delay dn pfd_up_end up_end pfd_dn_end dn_end pfd_set_skew skew} {
        dict set parameters $name [dict get $detector $key]
    }
    lappend groups "detector into the pump, run detector" {pfd_up_delay pfd_dn_delay pfd_up_end pfd_dn_end pfd_set_skew}
    cpu_note detector $before

    set before [model::cpu_seconds]
    set pump [pump_currents]
    set names {}
    foreach side {up dn} {
        foreach code {0 1 2 3} {
            dict set parameters cp_${side}_$code [dict get $pump $side $code]
            lappend names cp_${side}_$code
        }
        foreach point [lsearch -all [dict get $pump shape_$side] *] value [dict get $pump shape_$side] {
            dict set parameters [format cp_%s_shape_%02d $side $point] $value
            lappend names [format cp_%s_shape_%02d $side $point]
        }
    }
    foreach hold {low mid high} {
        dict set parameters cp_hold_$hold [dict get $pump level_$hold]
        lappend names cp_hold_$hold
    }
    dict set parameters cp_hold_r [dict get $pump resistance_mid]
    dict set parameters cp_hold_r_low [dict get $pump resistance_low]
    dict set parameters cp_hold_r_high [dict get $pump resistance_high]
    lappend names cp_hold_r cp_hold_r_low cp_hold_r_high
    dict set parameters cp_servo_step $::servo_step
    lappend names cp_servo_step
    foreach {name key} {cp_dum_c dummy_c cp_dum_offset dummy_offset cp_out_c output_c} {
        dict set parameters $name [dict get $pump $key]
        lappend names $name
    }
    foreach row $::model::servo_rows {
        foreach point [lsearch -all [dict get $pump servo $row] *] value [dict get $pump servo $row] {
            dict set parameters [format cp_servo_v%02d_%02d $row $point] $value
            lappend names [format cp_servo_v%02d_%02d $row $point]
        }
    }
    lappend groups "pump with up or dn held, the dummy forced at five vc, and with each hold code, run pump" $names
    cpu_note pump $before

    set before [model::cpu_seconds]
    lassign [dict values [filter_values]] r c1 c2
    dict set parameters lpf_r $r
    dict set parameters lpf_c1 $c1
    dict set parameters lpf_c2 $c2
    lappend groups "loop filter at 10 kHz and 100 MHz, run filter" {lpf_r lpf_c1 lpf_c2}
    cpu_note filter $before

    dict set parameters cp_servo_tau [dict get $pump servo_tau]
    return [list $parameters $groups]
}

# servo lag fitted on the trains at each {label vc offsets}, into parameters and groups
proc train_parameters {parameters groups trains} {
    set before [model::cpu_seconds]
    dict set parameters cp_servo_tau [pump_train $parameters $trains]
    lappend groups "servo lag of the pump model on trains of edges through pfd, cp and lpf at vc [join [lmap train $trains {format %.3f [lindex $train 1]}] {, }] V, runs [join [lmap train $trains {string cat pump_train_ [lindex $train 0]}] {, }] and pump_train_model" {cp_servo_tau}
    cpu_note "pump trains" $before
    return [list $parameters $groups]
}

# Oscillator: bands 0, 7 and 15 for the model, the start band alone for the loop, each at the
# ends and the middle of vc. The bands are geometric to within 0.5 % of a step, so three
# bands give the rest, and three vc give each band the gain where it locks.
proc oscillator_parameters {bands {guesses {}}} {
    global vc_low vc_high vc_mid corner_name
    set points [dict create]
    set measured [dict create]
    set duties {}
    set currents {}
    set runs {}
    set lag_band [lindex $bands [expr {[llength $bands] / 2}]]
    set delay {}
    foreach band $bands {
        set before [model::cpu_seconds]
        set vcs [list $vc_low $vc_mid $vc_high]
        set lag [expr {$band == $lag_band ? 1 : {}}]
        if {$guesses eq {}} {
            set result [oscillator_band $band $vcs [frequency_guess $band $vcs $measured] $lag]
        } elseif {[catch {oscillator_band $band $vcs [lmap guess $guesses {near_range $guess}] $lag} result options]} {
            if {![regexp {steps a cycle at|output edges after} $result]} {
                return -options $options $result
            }
            puts "oscillator band $band: the guessed frequencies missed ($result), so the band runs again over a wider range"
            set result [oscillator_band $band $vcs [lmap guess $guesses {wide_range $guess}] $lag]
        }
        foreach point $result {
            if {[dict exists $point delay]} {
                set delay [dict get $point delay]
            }
            dict lappend points $band [dict get $point vc] [dict get $point frequency]
            lappend duties [expr {[dict get $point frequency] / 1e9 - 2.5}] [dict get $point duty]
            lappend currents [dict get $point current]
        }
        dict set measured $band [lmap point $result {dict get $point frequency}]
        lappend runs [format osc_b%02d $band]
        cpu_note "oscillator band $band" $before
    }
    set table [fit::band_table $points $vc_mid]
    set parameters [dict create osc_vc_low $vc_low osc_vc_mid $vc_mid osc_vc_high $vc_high]
    set names {osc_vc_low osc_vc_mid osc_vc_high}
    dict for {band row} $table {
        foreach name [model::band_names $band] value $row {
            dict set parameters $name $value
            lappend names $name
        }
    }
    lassign [fit::line $duties] duty slope
    dict set parameters osc_duty $duty
    dict set parameters osc_duty_slope $slope
    dict set parameters osc_idd [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
    if {$delay eq {} || $delay <= 0} {
        error "oscillator: no positive mean delay from the step in band $lag_band"
    }
    dict set parameters osc_lag [expr {$delay / 2}]
    puts [format "oscillator: tuning as two poles of %.2f ns, from band %d" [expr {$delay / 2 * 1e9}] $lag_band]
    lappend names osc_duty osc_duty_slope osc_idd osc_lag
    set comment "oscillator with regulator, bandgap, buffer and prescaler, runs [join $runs {, }]; the tuning lag from a [format %.0f [expr {$::lag_step * 1e3}]] mV step of vc in band $lag_band"
    if {[llength $bands] > 1} {
        append comment "; the bands between are interpolated"
    }
    return [list $parameters [list $comment $names] $table]
}

# the logic's sources, as rtl/ortus_logic.f lists them, and its wrapper; {} while either is missing
proc logic_sources {} {
    global root
    set wrapper [file join $root model logic_cosim.sv]
    set list [file join $root rtl ortus_logic.f]
    if {![file exists $wrapper] || ![file exists $list]} {
        return {}
    }
    set sources {}
    foreach line [split [spicerun::read_file $list] \n] {
        set line [string trim $line]
        if {$line ne {}} {
            lappend sources [file join $root $line]
        }
    }
    return [concat $sources [list $wrapper]]
}

# register writes for a word, a pump code and the highest park band
proc setting_writes {word code} {
    return [concat [model::word_writes 100e-9 $word] [list [list 200e-9 2 $code] [list 250e-9 3 15]]]
}

# From reset release at the word to lock, then the reference stops. Lock time is the later of
# locked rising and the end of the first 64-period window from which every later window's
# mean oscillator frequency lies within 100 ppm of the word, both from reset release. The run
# is saved on a 2 ns grid, so the output's half periods come from its frequency and duty.
proc startup_run {parameters} {
    global folder word icp f_ref vdd
    set release 50e-9
    set ref_delay 5e-9
    set reference_stop 36e-6
    set stop [expr {$reference_stop + 1.2e-6}]
    set grid 2e-9
    set sources [logic_sources]
    if {$sources eq {}} {
        puts "start-up run: model/logic_cosim.sv or rtl/ortus_logic.f is missing, so lock_time_us, lor_flag_periods and park_min_pulse_ps are not measured"
        return
    }
    set runs [file join $folder model_runs]
    set osdi [model::build_oscillator $runs]
    set logic [model::build_logic $runs logic_cosim $sources]
    model::deck $runs startup $parameters -logic $logic -stop $stop -resets [list 0 0 $release 1] \
        -writes [setting_writes $word $icp] -reference [list 0 $reference_stop] -ref_delay $ref_delay \
        -interp $grid
    set result [model::run $runs startup $osdi]
    set table [dict get $result table]
    puts [format "start-up run (model, W %s, code %d): %.1f us simulated in %.1f cpu s" $word $icp \
        [expr {$stop * 1e6}] [dict get $result cpu]]
    set times [waveform::column $table time]
    set cycles [waveform::column $table v(cycles)]
    set level [expr {$vdd / 2}]

    # the last reference edge before the stop, as the source places it
    set period [expr {1 / $f_ref}]
    set last_ref [expr {$ref_delay + (ceil(($reference_stop - $ref_delay) / $period) - 1) * $period}]
    set band [band_at $table $last_ref]
    puts [format "start-up run: band %d when the reference stops after its edge at %.4f us" $band [expr {$last_ref * 1e6}]]

    set windows [settling::windows $times $cycles $release [expr {64 / $f_ref}] $last_ref [expr {$word * $f_ref}]]
    foreach window $windows index [lsearch -all $windows *] {
        lassign $window a b error
        puts [format "window %3d: %7.3f to %7.3f us, %+9.1f ppm" $index [expr {($a - $release) * 1e6}] \
            [expr {($b - $release) * 1e6}] $error]
    }
    set settled [settling::settled $windows 100]
    set locked [settling::first_rise $times [waveform::column $table v(locked)] $level $release]
    if {$settled eq {} || $locked eq {} || $locked > $last_ref} {
        puts "start-up run: no lock before the reference stops (frequency settled at [expr {$settled eq {} ? {no window} : [format %.3f [expr {($settled - $release) * 1e6}]]}],\
            locked rising at [expr {$locked eq {} ? {never} : [format %.3f [expr {($locked - $release) * 1e6}]]}] us), so lock_time_us is not given"
    } else {
        puts [format "start-up run: frequency settled at %.3f us, locked at %.3f us" \
            [expr {($settled - $release) * 1e6}] [expr {($locked - $release) * 1e6}]]
        puts [format "lock_time_us = %.3f" [expr {(max($settled, $locked) - $release) * 1e6}]]
    }

    set flagged [settling::first_rise $times [waveform::column $table v(lor)] $level $last_ref]
    if {$flagged eq {}} {
        puts "start-up run: lor never rose after the reference stopped, so lor_flag_periods is not given"
    } else {
        puts [format "lor_flag_periods = %.2f" [expr {($flagged - $last_ref) * $f_ref}]]
    }
    set shortest [settling::shortest_half $times $cycles $last_ref $stop \
        [dict get $parameters osc_duty] [dict get $parameters osc_duty_slope]]
    puts [format "start-up run: band %d and vc %.3f V at the end; the output's shortest half period from its frequency over %.0f ns steps and its duty" \
        [band_at $table $stop] [waveform::value_at $times [waveform::column $table v(vc)] $stop] [expr {$grid * 1e9}]]
    puts [format "park_min_pulse_ps = %.1f" [expr {$shortest * 1e12}]]
}

proc band_at {table time} {
    set times [waveform::column $table time]
    set band 0
    foreach bit {3 2 1 0} {
        set band [expr {2 * $band + ([waveform::value_at $times [waveform::column $table v(b$bit)] $time] > $::vdd / 2)}]
    }
    return $band
}

# fdiv edges of a model run started at band and vc with the detector off
proc fdiv_edges {runs osdi logic parameters band vc {sample 0}} {
    global vdd
    model::deck $runs pilot $parameters -logic $logic -wrapper mash -stop 30e-9 -band $band -vc $vc \
        -reference {} -pfd_start 1 -plusargs [list +sample=$sample]
    set table [dict get [model::run $runs pilot $osdi] table]
    return [waveform::crossings [waveform::column $table time] [waveform::column $table v(fdiv)] [expr {$vdd / 2}] rise]
}

# The model's own divider must count whole oscillator cycles between the pout edges that launch
# fdiv, which come one fdiv delay before the fdiv edges.
proc count_check {table delay} {
    global vdd
    set times [waveform::column $table time]
    set cycles [waveform::column $table v(cycles)]
    set edges [waveform::crossings $times [waveform::column $table v(fdiv)] [expr {$vdd / 2}] rise]
    set phases [lmap edge $edges {waveform::interpolate $times $cycles [expr {$edge - $delay}]}]
    foreach a [lrange $phases 0 end-1] b [lrange $phases 1 end] {
        if {abs(($b - $a) - round($b - $a)) > 0.02} {
            error "model: the divider counted [format %.4f [expr {$b - $a}]] oscillator cycles between two fdiv edges"
        }
    }
}

# detector phase errors t_fb - t_ref of each reference cycle, fb taken at node
proc phase_errors {table fb_node} {
    global vdd
    set times [waveform::column $table time]
    set ref_edges [waveform::crossings $times [waveform::column $table v(ref)] [expr {$vdd / 2}] rise]
    set fb_edges [waveform::crossings $times [waveform::column $table v($fb_node)] [expr {$vdd / 2}] rise]
    return [waveform::phase_errors $ref_edges $fb_edges]
}

# The transistor start gives the band. The model's row of that band, the settling run and the
# model's ten cycles come first, then the ten cycles on transistors, the comparison and, at tt,
# the power run. A part that fails prints why and leaves its figures out, the later parts still
# run, and the bench then exits with an error.
proc loop_runs {parameters groups} {
    global folder corner corner_name word root start_error f_ref vdd vc_low vc_mid vc_high
    set cycles 40
    set judged 8
    set failed 0

    set before [model::cpu_seconds]
    set start [tloop::start $corner $word]
    cpu_note "transistor start (tloop::start)" $before
    set band [dict get $start band]
    lassign [train_parameters $parameters $groups [list [list start [dict get $start vc] $::train_offsets]]] parameters groups

    # the band's frequency at each vc from the start's gain, taken as relative tuning
    set frequency [expr {$word * $f_ref}]
    set relative [expr {[dict get $start gain] / $frequency}]
    set guesses [lmap vc [list $vc_low $vc_mid $vc_high] {expr {$frequency * exp($relative * ($vc - [dict get $start vc]))}}]
    lassign [oscillator_parameters [list $band] $guesses] oscillator group table
    set parameters [dict merge $parameters $oscillator]
    lappend groups {*}$group
    foreach {name value} {ldo_delay 0 ldo_ramp 0 ldo_vout 2.7 ldo_pg_level 2.55} {
        dict set parameters $name $value
    }
    lappend groups "not measured here: a run that starts in lock starts with the regulator up" \
        {ldo_delay ldo_ramp ldo_vout ldo_pg_level}
    model::write_parameters [file join $folder model.txt] $parameters \
        [concat [list "supplies of corner $corner_name" {vdd vdd33}] $groups] \
        "written by benches/model.tcl (bench loop) at corner $corner_name, fitted to schematic runs"
    set vc [fit::band_vc $table $band $frequency [dict get $parameters osc_vc_low] \
        [dict get $parameters osc_vc_high] [dict get $parameters osc_vc_mid]]
    if {$vc eq {}} {
        error "loop bench: band $band of the model does not reach [format %.4f [expr {$frequency / 1e9}]] GHz"
    }
    puts [format "start: band %d; transistors at vc %s V, model at vc %.4f V" $band [dict get $start vc] $vc]

    # The model compares from its first fdiv edge after the lead that the transistor runs take.
    # Its divider starts from another state than theirs, so it can reach that edge after another
    # count of edges, and its modulator then starts that many samples further on, so that both
    # compare the same moduli from the first cycle.
    set runs [file join $folder model_runs]
    set osdi [model::build_oscillator $runs]
    set mash [model::build_logic $runs mash2_cosim [list [file join $root rtl mash2.sv] [file join $root benches mash2_cosim.sv]]]
    set lead [expr {2 * $::tloop::pfd_lead + max($start_error, 0)}]
    set transistor_index [dict get [tloop::placement $corner $word $band [dict get $start vc] $start_error] index]
    set sample 0
    for {set trial 0} {$trial < 3} {incr trial} {
        set all_edges [fdiv_edges $runs $osdi $mash $parameters $band $vc $sample]
        set index [lsearch -sorted -real -bisect $all_edges $lead]
        incr index
        if {$index >= [llength $all_edges]} {
            error "loop bench: no fdiv edge in the model after [format %.2f [expr {$lead * 1e9}]] ns"
        }
        set needed [expr {$transistor_index - $index}]
        if {$needed == $sample} {
            break
        }
        if {$needed < 0} {
            error "loop bench: the model's first compared fdiv edge is edge $index, after the transistors' edge $transistor_index, so the model's modulator cannot start where theirs does"
        }
        set sample $needed
    }
    if {$needed != $sample} {
        error "loop bench: no modulator start found that lines the model's moduli up with the transistors'"
    }
    puts "model compares from its fdiv edge $index with the modulator started at sample $sample, the transistors from their edge $transistor_index"
    set ref_delay [expr {[lindex $all_edges $index] - $start_error}]
    set pfd_start [expr {min($ref_delay, [lindex $all_edges $index]) - $::tloop::pfd_lead}]

    # settling run: oscillator and dividers from the model, the rest as transistors
    set before [model::cpu_seconds]
    set stop [expr {$ref_delay + ($cycles - 0.5) / $f_ref}]
    set first [expr {min($ref_delay, [lindex $all_edges $index])}]
    if {[llength [lmap edge $all_edges {expr {$edge > $pfd_start && $edge < $first ? $edge : [continue]}}]]} {
        error "settling run: an fdiv edge falls between the detector's enable and the first reference edge"
    }
    model::deck $runs settling $parameters -logic $mash -wrapper mash -stop $stop -band $band -vc $vc \
        -word $word -ref_delay $ref_delay -pfd_start $pfd_start -corner $corner -plusargs [list +sample=$sample]
    set table [dict get [model::run $runs settling $osdi] table]
    set errors [phase_errors $table fdiv_pfd]
    if {[llength $errors] != $cycles} {
        error "settling run: [llength $errors] reference cycles, $cycles expected"
    }
    puts [format "settling run (model oscillator and dividers; pfd, cp, lpf, bandgap and ldo transistors, schematic): %d cycles from %.0f ps" \
        $cycles [expr {[lindex $errors 0] * 1e12}]]
    puts "settling run errors (ps): [lmap error $errors {format %.0f [expr {$error * 1e12}]}]"
    puts [format "phase_err_max_ps = %.1f" [expr {abs([waveform::worst_of_last $errors $judged]) * 1e12}]]
    cpu_note "settling run" $before

    # the model started as the transistors will be: same word, modulator preset and start error
    set before [model::cpu_seconds]
    set stop [expr {$ref_delay + 9.5 / $f_ref}]
    model::deck $runs ten $parameters -logic $mash -wrapper mash -stop $stop -band $band -vc $vc \
        -word $word -ref_delay $ref_delay -pfd_start $pfd_start -saves {v(n4) v(n3) v(n2) v(n1) v(n0)} \
        -plusargs [list +sample=$sample]
    set table [dict get [model::run $runs ten $osdi] table]
    count_check $table [dict get $parameters div_fdiv_delay]
    set model_errors [phase_errors $table fdiv]
    set fb_edges [waveform::crossings [waveform::column $table time] [waveform::column $table v(fdiv)] [expr {$vdd / 2}] rise]
    set fb_edges [lmap edge $fb_edges {expr {$edge > $ref_delay - 0.5 / $f_ref ? $edge : [continue]}}]
    set model_moduli [lrange [tloop::moduli $table $fb_edges $vdd] 0 9]
    puts "ten cycles, model (ps): [lmap error $model_errors {format %.0f [expr {$error * 1e12}]}]"
    cpu_note "ten model cycles" $before

    # ten cycles on transistors, and the comparison
    set before [model::cpu_seconds]
    if {[catch {tloop::run $corner ten $word $band [dict get $start vc] 10 $start_error} transistor]} {
        puts "ten transistor cycles failed: $transistor"
        set failed 1
    } else {
        tloop::print_cycles $transistor
        puts "count_errors = [dict get $transistor count_errors]"
        puts [format "correction_pct = %.1f" [tloop::correction [dict get $transistor errors] \
            [dict get $transistor moduli] $word $start_error [dict get $transistor frequency]]]
        puts "ten cycles, transistors (ps): [lmap error [dict get $transistor errors] {format %.0f [expr {$error * 1e12}]}]"
        if {$model_moduli ne [dict get $transistor moduli]} {
            puts "the model's moduli {$model_moduli} are not the transistors' {[dict get $transistor moduli]}, so the two runs did not start the same way and step_err_pct is not given"
            set failed 1
        } else {
            puts [format "step_err_pct = %.2f" [settling::difference $model_errors [dict get $transistor errors] [expr {abs($start_error)}]]]
        }
    }
    cpu_note "ten transistor cycles (tloop::run)" $before

    # power locked at 28.0, at the typical corner only
    if {$corner_name eq "tt"} {
        set before [model::cpu_seconds]
        if {[catch {tloop::power $corner} message]} {
            puts "power run failed: $message"
            set failed 1
        }
        cpu_note "power run (tloop::power)" $before
    }
    return $failed
}

# the whole set that bench model fits: blocks, bands 0, 7 and 15, the regulator's start unless
# regulator is 0, and the servo lag on the trains at the words' vc, as {parameters groups table}
proc fitted_parameters {{regulator 1}} {
    lassign [common_parameters] parameters groups
    lassign [oscillator_parameters {0 7 15}] oscillator group table
    set parameters [dict merge $parameters $oscillator]
    lappend groups {*}$group

    if {$regulator} {
        set before [model::cpu_seconds]
        set start [regulator_start [dict get $parameters osc_idd]]
        foreach {name key} {ldo_delay delay ldo_ramp ramp ldo_vout vout ldo_pg_level pg_level} {
            dict set parameters $name [dict get $start $key]
        }
        lappend groups "bandgap and regulator started by en into the oscillator's current, run regulator" \
            {ldo_delay ldo_ramp ldo_vout ldo_pg_level}
        cpu_note regulator $before
    }

    lassign [train_parameters $parameters $groups [train_points $parameters $table]] parameters groups
    return [list $parameters $groups $table]
}

proc main {} {
    global loop folder corner_name table parameters groups bench
    read_options $::argv
    set bench [expr {$loop ? "loop" : "model"}]
    set bench_start [model::cpu_seconds]
    puts "corner $corner_name: every figure below is from the model fitted to schematic runs at this corner"
    if {!$loop} {
        lassign [fitted_parameters] parameters groups table

        model::write_parameters [file join $folder model.txt] $parameters \
            [concat [list "supplies of corner $corner_name" {vdd vdd33}] $groups] \
            "written by benches/model.tcl (bench model) at corner $corner_name, fitted to schematic runs"
        puts "parameter set: [file join $folder model.txt]"

        # margin over the words and codes, and the crossover at 24.37 with the default code
        set margins [dict create]
        foreach target {20.0 24.37 28.0} {
            foreach code {0 1 2 3} {
                set loop_gain [loop_at $parameters $table $target $code]
                set margin [loopgain::margin $loop_gain]
                set crossover [loopgain::crossover $loop_gain]
                dict set margins "W $target code $code" $margin
                set label [format w%s_code%d [string map {. p} $target] $code]
                puts [format "loop at W %s code %d: band %d, vc %.3f V, %.1f MHz/V, %.1f uA, crossover %.3f MHz, margin %.1f deg" \
                    $target $code [dict get $loop_gain band] [dict get $loop_gain vc] [expr {[dict get $loop_gain kvco] / 1e6}] \
                    [expr {[dict get $loop_gain icp] * 1e6}] [expr {$crossover / 1e6}] $margin]
                if {$target == 24.37 && $code == 1} {
                    set bandwidth $crossover
                }
            }
        }
        lassign [waveform::smallest $margins] worst_case worst_margin
        puts "smallest margin at $worst_case, with the detector's sampling delay of half a reference period and the tuning lag"
        puts [format "pm_deg = %.2f" $worst_margin]
        puts [format "bw_mhz = %.4f" [expr {$bandwidth / 1e6}]]

        set before [model::cpu_seconds]
        startup_run $parameters
        cpu_note "start-up, lock and loss of reference" $before
        cpu_note "bench $::bench" $bench_start
    } else {
        lassign [common_parameters] parameters groups
        set failed [loop_runs $parameters $groups]
        cpu_note "bench $::bench" $bench_start
        if {$failed} {
            exit 1
        }
    }
}

# the bench runs when started, and only defines its procs when sourced
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main
}
