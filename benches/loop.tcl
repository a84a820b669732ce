set root [pwd]
source [file join $root scripts waveform.tcl]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts lockmeasure.tcl]

set word 24.37
set f_ref 100e6
set cycles 40
set judged 8
set start_error 1e-9
set lock_limit 1000e-12
set band_guess [dict get {tt 4 ss 10 ff 1} $::env(SIGNOFF_CORNER)]

set corner [spicerun::corner]
set folder [dict get $corner dir]
set vdd [dict get $corner vdd]
set vdd33 [dict get $corner vdd33]
set f_target [expr {$word * $f_ref}]
set step [expr {1.0 / ($f_target * 50)}]

set ring_kick xdut.xvco.xring.o1a
set ring_kick_other xdut.xvco.xring.o1b
set kick_high 2.63
set kick_low 2.55
set filter_node xdut.xlpf.zero

spicerun::spiceinit $folder

# modulator for the co-simulation
set vvp [file join $folder mash2_cosim.vvp]
exec iverilog -g2012 -s mash2_cosim -o $vvp [file join $root rtl mash2.sv] [file join $root benches mash2_cosim.sv]

proc bits {value count} {
    set result {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# trap at 50 steps an oscillator cycle, straight to gmin stepping for the operating point
proc transient {name stop saves} {
    global step
    return "
.options method=trap rshunt=1e12 noopiter
.tran $step $stop 0 $step

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $name.txt [join $saves]
.endc
.end
"
}

# deck of the whole analog top; pfd_start < 0 keeps the detector off
proc loop_deck {name band vc stop ref_delay pfd_start saves} {
    global root corner folder vdd step vvp ring_kick ring_kick_other kick_high kick_low filter_node
    set logic_cells {sg13g2_buf_1 sg13g2_buf_2}
    set text "* ortus loop, $name\n"
    append text ".include [dict get $corner header]\n"
    append text ".include [dict get $corner netlist]\n"
    append text [spicerun::kit_cells $logic_cells [dict get $corner netlist]]
    foreach level {vco divider ortus} {
        append text ".include [file join $root analog $level.sp]\n"
    }

    append text "
* supplies of the IP, and of the bench's own drivers
vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}

* reference through a kit buffer, 40 ps edges
"
    if {$ref_delay < 0} {
        append text "vrefsrc refsrc 0 0\n"
    } else {
        append text "vrefsrc refsrc 0 pulse(0 {vdd} $ref_delay 40p 40p 4.96n 10n)\n"
    }
    append text "xrefbuf ref refsrc vbench 0 sg13g2_buf_2\n"

    append text "\n* static controls through kit buffers\n"
    set controls [dict create ldo_en 1 icp1 0 icp0 1 hold1 0 hold0 0]
    foreach bit {3 2 1 0} value [bits $band 4] {
        dict set controls b$bit $value
    }
    dict for {pin value} $controls {
        append text "vs_$pin s_$pin 0 [expr {$value ? {{vdd}} : 0}]\n"
        append text "xs_$pin $pin s_$pin vbench 0 sg13g2_buf_1\n"
    }
    if {$pfd_start < 0} {
        append text "vs_pfd_en s_pfd_en 0 0\n"
    } else {
        append text "vs_pfd_en s_pfd_en 0 pwl(0 0 $pfd_start 0 [expr {$pfd_start + 40e-12}] {vdd})\n"
    }
    append text "xs_pfd_en pfd_en s_pfd_en vbench 0 sg13g2_buf_1\n"

    append text "
* modulator, co-simulated from its preset state, clocked by fdiv
.model mash_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model mash_cosim d_cosim(simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p)
.model mash_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
amash_in \[fdiv vbench\] \[d_fdiv d_rst\] mash_in
amash \[d_fdiv d_rst\] \[d_n4 d_n3 d_n2 d_n1 d_n0\] mash_cosim
amash_out \[d_n4 d_n3 d_n2 d_n1 d_n0\] \[m4 m3 m2 m1 m0\] mash_out
"
    foreach bit {4 3 2 1 0} {
        append text "xn$bit n$bit m$bit vbench 0 sg13g2_buf_1\n"
    }

    append text "
* the IP, its output into the clock tree's 100 fF
xdut vdd33 vdd12 0 ref ldo_en pg b0 b1 b2 b3 icp1 icp0 hold1 hold0 pfd_en
+ n4 n3 n2 n1 n0 fdiv wclk out ortus
xload out 0 cap_cmim w=8.16u l=8.16u

.ic v(xdut.vc)=$vc v($filter_node)=$vc v($ring_kick)=$kick_high v($ring_kick_other)=$kick_low
"
    append text [transient $name $stop $saves]
    spicerun::write_file [file join $folder $name.sp] $text
    return $name.sp
}

# oscillator with its regulator, bias and both loads, the divider chain left out
proc oscillator_deck {name band vc stop} {
    global root corner folder step ring_kick ring_kick_other kick_high kick_low
    set text "* ortus oscillator, $name\n"
    append text ".include [dict get $corner header]\n"
    append text ".include [dict get $corner netlist]\n"
    append text [spicerun::kit_cells {sg13g2_buf_1} [dict get $corner netlist]]
    append text ".include [file join $root analog vco.sp]\n"
    append text "
vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}
"
    foreach bit {3 2 1 0} value [bits $band 4] {
        append text "vs_b$bit s_b$bit 0 [expr {$value ? {{vdd}} : 0}]\n"
        append text "xs_b$bit b$bit s_b$bit vbench 0 sg13g2_buf_1\n"
    }
    append text "vs_ldo_en s_ldo_en 0 {vdd}\nxs_ldo_en ldo_en s_ldo_en vbench 0 sg13g2_buf_1\n"
    append text "vs_step s_step 0 0\nxs_step step s_step vbench 0 sg13g2_buf_1\n"
    append text "vs_vc s_vc 0 $vc\nxvc_res s_vc vc 0 rppd w=1u l=4u\n"
    append text "
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vdd12 0 vbg ldo_en vdd27 pg ldo
xvco vdd27 0 vc ib_dac ib_v2i b0 b1 b2 b3 op on vco
xbuf vdd27 vdd12 0 op on out vco_buf
xprescaler vdd27 vdd12 0 op on step ib_pre pout prescaler
xload out 0 cap_cmim w=8.16u l=8.16u
xcp_bias ib_cp 0 ib_cp 0 sg13_lv_nmos w=2u l=1u

.ic v(xvco.xring.o1a)=$kick_high v(xvco.xring.o1b)=$kick_low
"
    append text [transient $name $stop v(out)]
    spicerun::write_file [file join $folder $name.sp] $text
    return $name.sp
}

proc measure_frequency {band vc} {
    global folder
    set name [format osc_b%02d_%03d $band [expr {round($vc * 1000)}]]
    spicerun::ngspice $folder [oscillator_deck $name $band $vc 16e-9]
    set table [waveform::read_table [file join $folder $name.txt]]
    set edges [waveform::crossings [waveform::column $table time] [waveform::column $table v(out)] \
        [expr {[dict get $::corner vdd] / 2}] rise]
    set edges [lmap edge $edges {expr {$edge > 6e-9 ? $edge : [continue]}}]
    if {[llength $edges] < 10} {
        error "oscillator at band $band, vc $vc: only [llength $edges] output edges after start-up"
    }
    set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    puts "band $band vc $vc: [format %.4f [expr {$frequency / 1e9}]] GHz"
    return $frequency
}

# band and control voltage for the word at this corner
set vc_mid [expr {$vdd / 2}]
set band $band_guess
set band_step 160e6
set visited {}
for {set trial 0} {$trial < 6} {incr trial} {
    set frequency [measure_frequency $band $vc_mid]
    dict set visited $band $frequency
    set known [lsort -integer [dict keys $visited]]
    if {[llength $known] > 1} {
        set low [lindex $known 0]
        set high [lindex $known end]
        set band_step [expr {([dict get $visited $high] - [dict get $visited $low]) / ($high - $low)}]
    }
    if {$band_step <= 0} {
        error "band frequencies do not rise with the band code"
    }
    set next [expr {max(0, min(15, $band + round(($f_target - $frequency) / $band_step)))}]
    if {$next == $band || [dict exists $visited $next]} {
        break
    }
    set band $next
}
set band [lindex [lsort -real -index 1 [lmap {candidate frequency} $visited {
    list $candidate [expr {abs($frequency - $f_target)}]
}]] 0 0]
set f_mid [dict get $visited $band]
set vc_probe [expr {$f_mid < $f_target ? $vc_mid + 0.1 : $vc_mid - 0.1}]
set f_probe [measure_frequency $band $vc_probe]
set gain [expr {($f_probe - $f_mid) / ($vc_probe - $vc_mid)}]
if {$gain <= 0} {
    error "oscillator gain at band $band is not positive ($gain Hz/V)"
}
set vc_start [expr {$vc_mid + ($f_target - $f_mid) / $gain}]
puts "start: band $band, vc [format %.4f $vc_start] V, gain [format %.1f [expr {$gain / 1e6}]] MHz/V"

# divider phase without the reference, to place the first reference edge
set settle 15e-9
spicerun::ngspice $folder [loop_deck prerun $band $vc_start [expr {$settle + 12e-9}] -1 -1 {v(fdiv)}]
set table [waveform::read_table [file join $folder prerun.txt]]
set fdiv_edges [waveform::crossings [waveform::column $table time] [waveform::column $table v(fdiv)] [expr {$vdd / 2}] rise]
set fdiv_edges [lmap edge $fdiv_edges {expr {$edge > $settle ? $edge : [continue]}}]
if {[llength $fdiv_edges] == 0} {
    error "no divider edge after $settle s in the pre-run"
}
set first_fb [lindex $fdiv_edges 0]
set ref_delay [expr {$first_fb - $start_error}]
set pfd_start [expr {$ref_delay - 4e-9}]
puts "first feedback edge [format %.4f [expr {$first_fb * 1e9}]] ns, reference from [format %.4f [expr {$ref_delay * 1e9}]] ns"

# closed loop
set stop [expr {$ref_delay + ($cycles - 0.5) / $f_ref}]
set saves {v(ref) v(fdiv) v(xdut.vc) i(vsup33) i(vsup12) v(n4) v(n3) v(n2) v(n1) v(n0)}
spicerun::ngspice $folder [loop_deck loop $band $vc_start $stop $ref_delay $pfd_start $saves]
set table [waveform::read_table [file join $folder loop.txt]]
set result [lockmeasure::evaluate $table $vdd [dict create i(vsup33) $vdd33 i(vsup12) $vdd] $word $judged $lock_limit]
set errors [dict get $result errors]
foreach ref [dict get $result ref_edges] error $errors vc_now [dict get $result vc] modulus [dict get $result moduli] {
    puts [format "t_ref %8.3f ns  error %8.1f ps  vc %.4f V  n %s" [expr {$ref * 1e9}] [expr {$error * 1e12}] $vc_now $modulus]
}
if {[llength $errors] < $cycles} {
    error "only [llength $errors] reference cycles measured of $cycles"
}

puts "band = $band"
puts "vc_start_v = [format %.4f $vc_start]"
puts "mean_modulus = [format %.4f [dict get $result mean_modulus]]"
puts "phase_err_max_ps = [format %.1f [expr {abs([dict get $result worst]) * 1e12}]]"
if {[dict exists $result power]} {
    puts "power_mw = [format %.2f [expr {[dict get $result power] * 1e3}]]"
} else {
    puts "no lock: power is not measured"
}
