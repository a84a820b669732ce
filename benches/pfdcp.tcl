#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts balance.tcl]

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

set period 10e-9
set first 2e-9
set half [expr {$vdd / 2.0}]
set levels [list low 0.35 mid $half high [expr {$vdd - 0.35}]]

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

# clock sources
# Edges are 40 ps, so the kit buffers behind them see a real slope.
proc clock_pwl {edges high} {
    set edge 40e-12
    set points [list 0 0]
    foreach t $edges {
        lappend points [expr {$t - $edge / 2}] 0 [expr {$t + $edge / 2}] $::vdd
        lappend points [expr {$t + $high - $edge / 2}] $::vdd [expr {$t + $high + $edge / 2}] 0
    }
    return "pwl([join $points { }])"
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

# Every deck holds the same elements in the same order and differs only in
# source values, so a mismatch sample draws the same devices in every run.
proc deck {name refs fbs hold1 hold0 vcstart tstop tmax measures} {
    set path [file join $::work $name.sp]
    set out [open $path w]
    puts $out "pfdcp $name"
    puts $out ".include $::header"
    puts $out ".include $::netlist"
    puts $out ".include $::benchcells"
    puts $out ""
    puts $out "vsupply vdd12 0 $::vdd"
    puts $out "vsupply33 vdd33 0 $::vdd33"
    puts $out "iib vdd33 ib 10u"
    puts $out "* the detector leaves reset after the operating point, so no flip-flop"
    puts $out "* starts with a pulse running"
    puts $out "ven en 0 [level_pwl {0 0 1e-9 1}]"
    puts $out "vicp1 icp1 0 0"
    puts $out "vicp0 icp0 0 $::vdd"
    puts $out "vhold1 hold1 0 [level_pwl $hold1]"
    puts $out "vhold0 hold0 0 [level_pwl $hold0]"
    puts $out ""
    puts $out "vrefsrc refsrc 0 [clock_pwl $refs 5e-9]"
    puts $out "vfbsrc fbsrc 0 [clock_pwl $fbs 4e-9]"
    puts $out "xrefbuf ref refsrc vdd12 0 sg13g2_buf_1"
    puts $out "xfbbuf fb fbsrc vdd12 0 sg13g2_buf_1"
    puts $out ""
    puts $out "xpfd vdd12 0 ref fb en up upb dn dnb pfd"
    puts $out "xcp vdd12 0 up upb dn dnb ib icp1 icp0 hold1 hold0 pump cp"
    puts $out "vcharge pump vc 0"
    puts $out "xlpf vc 0 lpf"
    puts $out ".ic v(vc)=$vcstart v(xlpf.zero)=$vcstart"
    puts $out ""
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "option method=trap reltol=1e-4"
    puts $out "tran 2p $tstop 0 $tmax"
    puts $out "echo \"run_done = 1\""
    foreach line $measures {
        puts $out $line
    }
    puts $out "quit"
    puts $out ".endc"
    puts $out ".end"
    close $out
    return $path
}

# run and collect
# Every figure a deck measures must come back as a number. A measure that
# fails in ngspice leaves its vector unset or stale, so names are never reused.
proc simulate {name path expected} {
    set log [spicerun::ngspice $::work [file tail $path] \
        {{timestep too small} {simulation aborted} {no such vector} {error:} {measure.*failed}}]
    if {[catch {spicerun::measures $log [concat run_done $expected]} values]} {
        error "pfdcp: $name: $values"
    }
    return $values
}

proc edge_times {count} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$::first + $k * $::period}]
    }
    return $times
}

proc edge_measures {cycle} {
    set n [expr {$cycle + 1}]
    set t0 [expr {$::first + $cycle * $::period - $::period / 2}]
    set t1 [expr {$t0 + $::period}]
    return [list \
        "meas tran tref$cycle when v(ref)=$::half rise=$n" \
        "meas tran tfb$cycle when v(fb)=$::half rise=$n" \
        "meas tran q$cycle integ i(vcharge) from=$t0 to=$t1"]
}

# charge search
# Each run holds fb at one offset for a warm-up cycle and a measured cycle,
# so the dummy node carries no history from another offset. Each next offset
# comes from the charge slope fitted so far, and the search stops within 3 ps
# of zero net charge, about the numerical noise of one run.
proc offset_run {name vstart offset extra} {
    set refs [edge_times 2]
    set fbs {}
    foreach t $refs {
        lappend fbs [expr {$t + $offset}]
    }
    set measures [concat [edge_measures 1] [lindex $extra 0]]
    set expected [concat {tref1 tfb1 q1} [lindex $extra 1]]
    set stop [expr {$::first + 1.5 * $::period}]
    set values [simulate $name [deck $name $refs $fbs {0 0} {0 0} $vstart $stop $::tmax $measures] $expected]
    set measured [expr {[dict get $values tfb1] - [dict get $values tref1]}]
    return [list $measured [dict get $values q1] $values]
}

# ripple of vc and reset pulses in the measured cycle, with vc written out for its fundamental
proc ripple_measures {name cycle} {
    set t0 [expr {$::first + $cycle * $::period - $::period / 2}]
    set t1 [expr {$t0 + $::period}]
    set edge [expr {$::first + $::period / 2}]
    set measures [list \
        "meas tran vtop max v(vc) from=$t0 to=$t1" \
        "meas tran vbottom min v(vc) from=$t0 to=$t1" \
        "meas tran upwidth trig v(up) val=$::half rise=1 td=$edge targ v(up) val=$::half fall=1 td=$edge" \
        "meas tran dnwidth trig v(dn) val=$::half rise=1 td=$edge targ v(dn) val=$::half fall=1 td=$edge" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "wrdata $name.txt v(vc)"]
    return [list $measures {vtop vbottom upwidth dnwidth}]
}

set tmax 20e-12
set nominal 100e-6
set results [dict create]
foreach {level vstart} $levels {
    # the buffers add a fixed skew between source and detector input
    set offset 0.0
    set points {}
    set converged 0
    for {set attempt 1} {$attempt <= 6} {incr attempt} {
        set name search_${level}_$attempt
        set extra {{} {}}
        if {$level eq "mid"} {
            set extra [ripple_measures $name 1]
        }
        lassign [offset_run $name $vstart $offset $extra] measured charge values
        lappend points $measured $charge
        set skew [expr {$measured - $offset}]
        lassign [balance::next_step $points $nominal 20e-12] step slope
        if {[llength $points] > 2} {

            # The charge slope is the pump current. Far from it means the
            # detector left its linear range and the zero would be wrong.
            if {$slope < 0.5 * $nominal || $slope > 2.0 * $nominal} {
                error "pfdcp: charge slope [expr {$slope * 1e6}] uA at vc $level"
            }
            if {abs($charge) <= $slope * 3e-12} {
                set converged 1
                break
            }
        }
        set offset [expr {$measured + $step - $skew}]
    }
    if {!$converged} {
        error "pfdcp: no charge balance at vc $level after 6 runs"
    }
    dict set results spe_$level [expr {[balance::zero $measured $charge $slope] * 1e12}]
    dict set results icp_$level [expr {$slope * 1e6}]

    if {$level eq "mid"} {
        set ripple [expr {[dict get $values vtop] - [dict get $values vbottom]}]
        if {$ripple <= 0} {
            error "pfdcp: no ripple measured"
        }
        set table [waveform::read_table [file join $work $name.txt]]
        set amplitude [waveform::fundamental [waveform::column $table time] [waveform::column $table v(vc)] \
            [expr {$first + $period / 2}] $period]
        set widths [dict create up [dict get $values upwidth] dn [dict get $values dnwidth]]
        dict set results reset_ps [expr {[lindex [waveform::smallest $widths] 1] * 1e12}]
        dict set results ripple_mv [expr {$ripple * 1e3}]
        dict set results ripple_fund_uv [expr {$amplitude * 1e6}]
    }
}

# hold levels
# Each code starts from a wrong vc and is read 1 us later. up or dn is held
# asserted against the hold all the while, so the pump must be ignored.
set holdrefs {10e-9 2050e-9 2100e-9}
set holdfbs {1000e-9 1050e-9}
set hold1 {0 0 1000e-9 1 2000e-9 1}
set hold0 {0 1 1000e-9 1 2000e-9 0}
set measures [list \
    "meas tran vlow find v(vc) at=1000e-9" \
    "meas tran vhigh find v(vc) at=2000e-9" \
    "meas tran vmid find v(vc) at=3000e-9"]
if {$part eq "ripple"} {
    foreach name {icp_mid_ua ripple_mv ripple_fund_uv} key {icp_mid ripple_mv ripple_fund_uv} {
        puts [format "%s = %.4f" $name [dict get $results $key]]
    }
    exit 0
}
set values [simulate hold [deck hold $holdrefs $holdfbs $hold1 $hold0 [expr {$vdd - 0.25}] 3000.1e-9 10e-9 $measures] {vlow vhigh vmid}]
dict set results hold_low_v [dict get $values vlow]
dict set results hold_mid_v [dict get $values vmid]
dict set results hold_high_v [dict get $values vhigh]

# worst static phase error, sign kept
# A positive error means fb lags ref when the net pump charge is zero.
set worst [waveform::worst_of_last [lmap level {low mid high} {dict get $results spe_$level}] 3]

puts [format "spe_ps = %.3f" $worst]
foreach level {low mid high} {
    puts [format "spe_%s_ps = %.3f" $level [dict get $results spe_$level]]
}
foreach level {low mid high} {
    puts [format "icp_%s_ua = %.3f" $level [dict get $results icp_$level]]
}
foreach level {low mid high} {
    puts [format "hold_%s_v = %.4f" $level [dict get $results hold_${level}_v]]
}
puts [format "reset_ps = %.1f" [dict get $results reset_ps]]
puts [format "ripple_mv = %.4f" [dict get $results ripple_mv]]
puts [format "ripple_fund_uv = %.3f" [dict get $results ripple_fund_uv]]
exit 0
