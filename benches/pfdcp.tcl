#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts session.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts balance.tcl]
source [file join $root scripts tloop.tcl]

set corner [spicerun::corner]
set header [dict get $corner header]
set netlist [dict get $corner netlist]
set work [dict get $corner dir]
set vdd [dict get $corner vdd]
set vdd33 [dict get $corner vdd33]
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        error "pfdcp: cannot read $file"
    }
}

# a mismatch sample needs only the phase errors
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

set period 10e-9
set first 2e-9
set edge 40e-12
set half [expr {$vdd / 2.0}]
set levels [list mid $half low 0.35 high [expr {$vdd - 0.35}]]

# "ripple" runs vc mid alone, for a bench that needs only the lock ripple
set part [lindex $argv 0]
if {$part eq "ripple"} {
    set levels [list mid $half]
} elseif {$part ne ""} {
    puts stderr "pfdcp: unknown part $part"
    exit 2
}

# kit cells of the bench itself
# The buffers that shape ref and fb belong to no block, so their netlist is
# taken from the kit unless a block already brought it in.
set benchcells [file join $work benchcells.spice]
spicerun::write_file $benchcells [spicerun::kit_cells {sg13g2_buf_1} $netlist]
spicerun::spiceinit $work

proc clock_pwl {edges high} {
    set points [list 0 0]
    foreach t $edges {
        lappend points [expr {$t - $::edge / 2}] 0 [expr {$t + $::edge / 2}] $::vdd
        lappend points [expr {$t + $high - $::edge / 2}] $::vdd [expr {$t + $high + $::edge / 2}] 0
    }
    return "pwl([join $points { }])"
}

# a clock of 40 ps edges, the first centred on t
proc clock_pulse {t high} {
    return [list 0 $::vdd [expr {$t - $::edge / 2}] $::edge $::edge [expr {$high - $::edge}] $::period]
}

proc level_pwl {steps} {
    set points {}
    foreach {t v} $steps {
        if {$t == 0} {
            lappend points 0 [expr {$v * $::vdd}]
        } else {
            set previous [lindex $points end]
            lappend points [expr {$t - 50e-12}] $previous [expr {$t + 50e-12}] [expr {$v * $::vdd}]
        }
    }
    return "pwl([join $points { }])"
}

proc deck {name ref fb hold1 hold0 vcstart {control {}}} {
    set path [file join $::work $name.sp]
    set out [open $path w]
    puts $out "pfdcp $name"
    puts $out ".include $::header"
    puts $out ".include $::netlist"
    puts $out ".include $::benchcells"
    if {$::nodeset ne {}} {
        puts $out ".include $::nodeset"
    }
    puts $out ""
    puts $out "vsupply vdd12 0 $::vdd"
    puts $out "vsupply33 vdd33 0 $::vdd33"
    puts $out ""
    puts $out "* bias from the bandgap, its other outputs into the input diodes of their own blocks"
    puts $out "xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap"
    puts $out "vbias ib_cp ib 0"
    puts $out "xdac_in ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=9 ad=0.8p as=0.8p pd=4.8u ps=4.8u"
    puts $out "xv2i_in ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=4 ad=0.8p as=0.8p pd=4.8u ps=4.8u"
    puts $out "xpre_in ib_pre ib_pre 0 0 sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u"
    puts $out "cw_vbg vbg 0 10f"
    puts $out "cw_ib_dac ib_dac 0 8f"
    puts $out "cw_ib_v2i ib_v2i 0 8f"
    puts $out "cw_ib_cp ib_cp 0 8f"
    puts $out "cw_ib_pre ib_pre 0 8f"
    puts $out ""
    puts $out "* the detector leaves reset after the operating point, so no flip-flop"
    puts $out "* starts with a pulse running"
    puts $out "ven en 0 [level_pwl {0 0 1e-9 1}]"
    puts $out "vicp1 icp1 0 0"
    puts $out "vicp0 icp0 0 $::vdd"
    puts $out "vhold1 hold1 0 [level_pwl $hold1]"
    puts $out "vhold0 hold0 0 [level_pwl $hold0]"
    puts $out ""
    puts $out "vrefsrc refsrc 0 $ref"
    puts $out "vfbsrc fbsrc 0 $fb"
    puts $out "xrefbuf ref refsrc vdd12 0 sg13g2_buf_1"
    puts $out "xfbbuf fb fbsrc vdd12 0 sg13g2_buf_1"
    puts $out ""
    puts $out "xpfd vdd12 0 ref fb en up upb dn dnb pfd"
    puts $out "xcp vdd12 0 up upb dn dnb ib icp1 icp0 hold1 hold0 pump cp"
    puts $out "vcharge pump vc 0"
    puts $out "xlpf vc 0 lpf"
    puts $out "cw_up up 0 3f"
    puts $out "cw_upb upb 0 3f"
    puts $out "cw_dn dn 0 3f"
    puts $out "cw_dnb dnb 0 3f"
    puts $out "cw_vc vc 0 8f"
    puts $out "* vc is set through 1 Mohm from a bench source, so that the operating point"
    puts $out "* fixes it however it converges. While vc ripples by a millivolt the path"
    puts $out "* carries a few pA, far below the charge the search resolves."
    puts $out "vset set 0 $vcstart"
    puts $out "xrset vc set 0 rhigh w=0.5u l=368u"
    foreach line $control {
        puts $out $line
    }
    puts $out ".end"
    close $out
    return $path
}

# operating point
# Found from scratch, a run's operating point takes 700 to 1000 Newton
# iterations of gmin stepping, a fifth to a quarter of the run's. The middle
# level's point is found once and given to every deck as a nodeset, so that at
# tt and ff each run's own point converges in about 15. At tt the phase errors
# moved by at most 0.5 ps, less than a 24.9 ps step in place of 25 ps moved
# them.
# At 125 C no point converges from the nodeset, nor from every node held by
# .ic, with the ss or the tt models, while the ss models at 27 C converge from
# it in 43 iterations. A hot corner therefore skips the nodeset and starts each
# run in gmin stepping at once (noopiter), because the plain Newton attempt
# before it always fails there (485 iterations against 690 at ss). Elsewhere
# the search still drops the nodeset if its first run needs gmin stepping.
set hot [expr {[dict get $corner temp] > 100}]
set nodeset {}
if {!$hot} {
    set control [list ".control" "set num_threads=1" "option method=trap reltol=1e-5" "op" "print all > operating.txt" "quit" ".endc"]
    deck operating "pulse([clock_pulse $first 5e-9])" "pulse([clock_pulse $first 4e-9])" {0 0} {0 0} $half $control
    spicerun::ngspice $work operating.sp
    set card .nodeset
    dict for {node value} [tloop::op_values [file join $work operating.txt] "the operating point"] {
        append card "\n+ v($node)=$value"
    }
    set nodeset [file join $work nodeset.inc]
    spicerun::write_file $nodeset $card\n
}

# charge search
# One ngspice session holds the deck, and each run moves fb and starts again
# from the operating point. A run holds fb at one offset for a warm-up cycle
# and a measured cycle, so the dummy node carries no history from another
# offset. The search stops once a measured offset lies within 3 ps of zero net
# charge. A level starts where the levels before it put its zero. The low end's
# zero lies within 9 ps of the middle's and the high end's 5 to 23 ps after it,
# so the low end is visited second, and the high end then starts on the line
# through the two. Every level of a nominal run fits its own charge slope,
# which is the pump current printed, and a mismatch sample may take the slope
# of its first level for the later ones.
# A sample stops within 12 ps instead. A zero taken up to 12 ps away on the
# middle's slope moved by under 0.7 ps at tt, ss and ff, and most levels then
# need one run and not two.
set tolerance [expr {$sample ? 12e-12 : 3e-12}]

# The measured period opens 2 ns after the warm-up edge, once its pulse is
# over, and closes 2 ns after the measured edge, so the run is 3 ns shorter.
# Against a period centred on the measured edge this moved the zeros by at
# most 0.5 ps at tt and the charge by under 0.01 fC at ss.
set window [expr {$first + 2e-9}]
set stop [expr {$window + $period}]
set runs 0

# A run's charge moved by up to 0.35 fC with where the time steps fell about
# the two edges, at reltol 1e-4. reltol 1e-5 and 25 ps steps keep it within
# 0.07 fC of a run at reltol 1e-6.
proc open_search {log} {
    set path [deck search "pulse([clock_pulse $::first 5e-9])" "pulse([clock_pulse $::first 4e-9])" {0 0} {0 0} $::half]
    set session [session::open $::work [file tail $path] $log]
    set options "option method=trap reltol=1e-5"
    if {$::hot} {
        append options " noopiter"
    }
    session::run $session [list $options]
    return $session
}
set session [open_search search.log]
set tmax 25e-12

proc offset_run {offset ripple vstart} {
    set n [incr ::runs]
    set t0 $::window
    set t1 $::stop
    set edge [expr {$::first + $::period / 2}]
    set commands [list \
        "alter @vfbsrc\[pulse\] = \[ [clock_pulse [expr {$::first + $offset}] 4e-9] \]" \
        "tran 2p $::stop 0 $::tmax" \
        "meas tran tref_$n when v(ref)=$::half rise=2" \
        "meas tran tfb_$n when v(fb)=$::half rise=2" \
        "meas tran q_$n integ i(vcharge) from=$t0 to=$t1" \
        "meas tran vstart_$n find v(vc) at=0" \
        "meas tran ib_$n avg i(vbias) from=$t0 to=$t1"]
    set names [list tref_$n tfb_$n q_$n vstart_$n ib_$n]
    if {$ripple} {
        lappend commands \
            "meas tran vtop_$n max v(vc) from=$t0 to=$t1" \
            "meas tran vbottom_$n min v(vc) from=$t0 to=$t1" \
            "meas tran upwidth_$n trig v(up) val=$::half rise=1 td=$edge targ v(up) val=$::half fall=1 td=$edge" \
            "meas tran dnwidth_$n trig v(dn) val=$::half rise=1 td=$edge targ v(dn) val=$::half fall=1 td=$edge" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "option numdgt=12" \
            "wrdata ripple_$n.txt v(vc)"
        lappend names vtop_$n vbottom_$n upwidth_$n dnwidth_$n
    }
    if {[catch {session::run $::session $commands} reply]} {
        error "pfdcp: run $n at offset [expr {$offset * 1e12}] ps: $reply"
    }
    if {[catch {spicerun::measures $reply $names} values]} {
        error "pfdcp: run $n at offset [expr {$offset * 1e12}] ps: $values"
    }
    set result [dict create run $n gmin [regexp {Starting dynamic gmin stepping} $reply]]
    foreach name $names {
        dict set result [regsub {_\d+$} $name {}] [dict get $values $name]
    }
    dict set result measured [expr {[dict get $result tfb] - [dict get $result tref]}]
    if {abs([dict get $result vstart] - $vstart) > 5e-3} {
        error "pfdcp: run $n started at vc [dict get $result vstart] V, not $vstart V"
    }

    # a bandgap that failed to start
    set bias [dict get $result ib]
    if {$bias < 5e-6 || $bias > 20e-6} {
        error "pfdcp: run $n got [expr {$bias * 1e6}] uA of bias from the bandgap"
    }
    return $result
}

set nominal 100e-6
set results [dict create]
set zeros {}
set known_slope {}
set skew 0.0
foreach {level vstart} $levels {
    session::run $session [list "alter vset = $vstart"]
    set ripple [expr {!$sample && $level eq "mid"}]
    set own_slope [expr {!$sample || $known_slope eq {}}]

    # the buffers add a fixed skew between source and detector input
    set offset [expr {[balance::start $zeros] - $skew}]
    set points {}
    set slope {}
    set tried [dict create]
    for {set attempt 1} {$attempt <= 6} {incr attempt} {
        set values [offset_run $offset $ripple $vstart]
        if {$nodeset ne {} && [dict get $values gmin]} {
            puts "run [dict get $values run]: no convergence from the nodeset, so later runs start from scratch"
            session::close $session
            set nodeset {}
            set session [open_search search_plain.log]
            session::run $session [list "alter vset = $vstart"]
        }
        set measured [dict get $values measured]
        set charge [dict get $values q]
        set skew [expr {$measured - $offset}]
        lappend points $measured $charge
        dict set tried $measured $values
        set best [dict get $tried [lindex [balance::nearest $points] 0]]
        puts [format "run %d at vc %s: fb %.2f ps late, %.4f fC" [dict get $values run] $level [expr {$measured * 1e12}] [expr {$charge * 1e15}]]

        # The charge slope is the pump current. Far from it means the
        # detector left its linear range and the zero would be wrong.
        if {[llength $points] >= 4} {
            set slope [lindex [balance::line_fit $points] 0]
            if {$slope < 0.5 * $nominal || $slope > 2.0 * $nominal} {
                error "pfdcp: charge slope [expr {$slope * 1e6}] uA at vc $level"
            }
        } elseif {!$own_slope} {
            set slope $known_slope
        }
        if {$slope ne {} && abs([dict get $best q]) <= $slope * $tolerance} {
            break
        }

        # A level that needs its own slope takes its second offset at least
        # 20 ps from the first, so that the printed pump current is fitted
        # over a span well above the noise, or 5 ps in a sample, which prints
        # no current and needs the slope only for the last few picoseconds.
        set start [expr {$known_slope eq {} ? $nominal : $known_slope}]
        set minimum [expr {!$own_slope ? 0.0 : $sample ? 5e-12 : 20e-12}]
        lassign [balance::next_step $points $start $minimum] step
        set offset [expr {$measured + $step - $skew}]
    }
    if {$slope eq {} || abs([dict get $best q]) > $slope * $tolerance} {
        error "pfdcp: no charge balance at vc $level after 6 runs"
    }
    if {$known_slope eq {}} {
        set known_slope $slope
    }
    set zero [balance::zero [dict get $best measured] [dict get $best q] $slope]
    lappend zeros $zero
    dict set results ib_$level [expr {[dict get $best ib] * 1e6}]
    dict set results spe_$level [expr {$zero * 1e12}]
    if {[llength $points] >= 4} {
        dict set results icp_$level [expr {$slope * 1e6}]
    }

    if {$ripple} {
        set ripple_mv [expr {([dict get $best vtop] - [dict get $best vbottom]) * 1e3}]
        if {$ripple_mv <= 0} {
            error "pfdcp: no ripple measured"
        }
        set table [waveform::read_table [file join $work ripple_[dict get $best run].txt]]
        set amplitude [waveform::fundamental [waveform::column $table time] [waveform::column $table v(vc)] \
            $window $period]
        set widths [dict create up [dict get $best upwidth] dn [dict get $best dnwidth]]
        dict set results reset_ps [expr {[lindex [waveform::smallest $widths] 1] * 1e12}]
        dict set results ripple_mv $ripple_mv
        dict set results ripple_fund_uv [expr {$amplitude * 1e6}]
    }
}
session::close $session

if {$part eq "ripple"} {
    foreach name {ib_mid_ua icp_mid_ua ripple_mv ripple_fund_uv} key {ib_mid icp_mid ripple_mv ripple_fund_uv} {
        puts [format "%s = %.4f" $name [dict get $results $key]]
    }
    puts "search_runs = $runs"
    exit 0
}

# worst static phase error, sign kept
# A positive error means fb lags ref when the net pump charge is zero.
set worst [waveform::worst_of_last [lmap level {low mid high} {dict get $results spe_$level}] 3]
puts [format "spe_ps = %.3f" $worst]
foreach level {low mid high} {
    puts [format "spe_%s_ps = %.3f" $level [dict get $results spe_$level]]
}
foreach level {low mid high} {
    puts [format "ib_%s_ua = %.4f" $level [dict get $results ib_$level]]
}
puts "search_runs = $runs"
if {$sample} {
    exit 0
}

# hold levels
# The pump runs free for 10 ns from a wrong vc, then each code is read 1 us
# after it is set. up or dn is held asserted against the hold all the while,
# so the pump must be ignored.
set holdrefs {10e-9 2060e-9 2110e-9}
set holdfbs {1010e-9 1060e-9}
set hold1 {0 0 1010e-9 1 2010e-9 1}
set hold0 {0 0 10e-9 1 1010e-9 1 2010e-9 0}
set control [list \
    ".control" \
    "set num_threads=1" \
    "option method=trap reltol=1e-4" \
    "tran 2p 3010.1e-9 0 10e-9" \
    "meas tran vlow find v(vc) at=1010e-9" \
    "meas tran vhigh find v(vc) at=2010e-9" \
    "meas tran vmid find v(vc) at=3010e-9" \
    "quit" \
    ".endc"]
deck hold [clock_pwl $holdrefs 5e-9] [clock_pwl $holdfbs 4e-9] $hold1 $hold0 [expr {$vdd - 0.25}] $control
set log [spicerun::ngspice $work hold.sp {{no such vector} {measure.*failed}}]
set values [spicerun::measures $log {vlow vhigh vmid}]
dict set results hold_low_v [dict get $values vlow]
dict set results hold_mid_v [dict get $values vmid]
dict set results hold_high_v [dict get $values vhigh]

# largest distance from the string's own taps, 7, 12 and 17 of 24 units
set errors [dict create]
foreach level {low mid high} units {7 12 17} {
    dict set errors $level [expr {abs([dict get $results hold_${level}_v] - $units / 24.0 * $vdd) * 1e3}]
}
dict set results hold_err_mv [lindex [waveform::largest $errors] 1]

foreach level {low mid high} {
    puts [format "icp_%s_ua = %.3f" $level [dict get $results icp_$level]]
}
foreach level {low mid high} {
    puts [format "hold_%s_v = %.4f" $level [dict get $results hold_${level}_v]]
}
puts [format "hold_err_mv = %.2f" [dict get $results hold_err_mv]]
puts [format "reset_ps = %.1f" [dict get $results reset_ps]]
puts [format "ripple_mv = %.4f" [dict get $results ripple_mv]]
puts [format "ripple_fund_uv = %.3f" [dict get $results ripple_fund_uv]]
exit 0
