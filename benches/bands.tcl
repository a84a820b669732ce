set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts bands.tcl]

set vc_margin 0.35
set start_cycles 5
set cycles 4
set steps_per_cycle 50
set settle_limit 0.005
set swing_floor 0.06
set target 2.44e9
set review_vc 0.79

set corner [spicerun::corner]
set folder [dict get $corner dir]
set vdd [dict get $corner vdd]
set netlist [dict get $corner netlist]
set netlist_text [spicerun::read_file $netlist]
spicerun::spiceinit $folder
set vc_ends [list $vc_margin [expr {$vdd - $vc_margin}]]
set vc_of [dict create lo [lindex $vc_ends 0] hi [lindex $vc_ends 1] review $review_vc]

# npn collector and emitter nets of one cell, as seen from the bench
proc npn_nets {text cell ports instance} {
    set lines [split [string map {"\n+" " "} [string tolower $text]] \n]
    set first [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
    if {$first < 0} {
        error "cell $cell is not in the netlist"
    }
    set last [lsearch -start $first -regexp $lines {^\.ends}]
    if {$last < 0} {
        error "cell $cell has no .ends"
    }
    set pins [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
    if {[llength $pins] != [llength $ports]} {
        error "cell $cell has the pins {$pins}, the bench wires {$ports}"
    }
    set map [dict create]
    foreach pin $pins port $ports {
        dict set map [string tolower $pin] $port
    }
    set result {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] < 6 || [lindex $fields 5] ne "npn13g2"} {
            continue
        }
        set nets {}
        foreach net [lrange $fields 1 3] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$instance.$net"}]
        }
        lappend result [list $instance.[lindex $fields 0] [lindex $nets 0] [lindex $nets 2]]
    }
    if {[llength $result] == 0} {
        error "cell $cell holds no npn13G2"
    }
    return $result
}
set npns [concat \
    [npn_nets $netlist_text ring {vdd27 vss xvco.vgp xvco.vtb op on} xvco.xring] \
    [npn_nets $netlist_text replica {vdd27 vss xvco.vtb xvco.vgp} xvco.xreplica]]

# next stages, as drawn where they exist
set has_buffer [regexp -nocase -line {^\.subckt\s+vco_buf\s} $netlist_text]
set has_prescaler [regexp -nocase -line {^\.subckt\s+prescaler\s} $netlist_text]
set loads "* next stages\n"
if {$has_buffer} {
    append loads "xbuf vload vlogic vss op on out vco_buf\n"
    append loads "xout out vss cap_cmim w=8.16u l=8.16u\n"
} else {
    append loads "* vco_buf input pair stands in for the buffer\n"
    append loads "xlb1 lb1 op lbt vss npn13G2 Nx=2\nxlb2 lb2 on lbt vss npn13G2 Nx=2\n"
    append loads "xrlb1 vload lb1 vss rsil w=1u l=8u\nxrlb2 vload lb2 vss rsil w=1u l=8u\n"
    append loads "ilbt lbt vss 1m\n"
}
if {$has_prescaler} {
    append loads "xpre vload vlogic vss op on step ib_pre pout prescaler\n"
    append loads "vs_step s_step 0 0\nxs_step step s_step vlogic vss sg13g2_buf_1\n"
    append loads "cw_pout pout vss 6f\n"
} else {
    append loads "xpre_bias ib_pre ib_pre vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u\n"
    append loads "* prescaler input pair stands in for the prescaler\n"
    append loads "xlp1 lp1 op lpt vss npn13G2 Nx=2\nxlp2 lp2 on lpt vss npn13G2 Nx=2\n"
    append loads "xrlp1 vload lp1 vss rsil w=1u l=8u\nxrlp2 vload lp2 vss rsil w=1u l=8u\n"
    append loads "ilpt lpt vss 1m\n"
}

# deck head: every point is kicked from its operating point, which is the
# first sample of each transient
set head "* vco bands at corner [dict get $corner corner]
.include [dict get $corner header]
.include $netlist
.include [file join $root analog vco.sp]
[spicerun::kit_cells {sg13g2_buf_1} $netlist]

* regulator and bandgap
* the next stages hang on their own ammeter, so isup is the oscillator's alone
vsup33 vdd33 0 [dict get $corner vdd33]
vgnd vss 0 0
vlogic vlogic 0 {vdd}
vs_en s_en 0 {vdd}
xs_en en s_en vlogic vss sg13g2_buf_1
xbandgap vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vlogic vss vbg en regulated pg ldo
cw_pg pg vss 2f
xcp_bias ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; the pump's own sink
vsup vdd27 regulated 0
vload vload regulated 0
vvc vc 0 $vc_margin

* band code through kit buffers
"
foreach bit {0 1 2 3} {
    append head "vs_b$bit s_b$bit 0 0\nxs_b$bit b$bit s_b$bit vlogic vss sg13g2_buf_1\n"
}
append head "
xvco vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on vco
cw_op op vss 12f
cw_on on vss 12f

$loads
* start-up kick
ikick xvco.xring.o1a vss pulse(0 0.5m 0.1n 20p 20p 100p)

* a 1 Tohm shunt on every node lets the cold operating point converge without a
* singular-matrix warning in the first Newton pass
* noopiter goes straight to gmin stepping, because a plain Newton pass can reach a
* NaN in the hbt self-heating
.options method=trap rshunt=1e12 noopiter
.control
set noaskquit
"

# runs a list of {band side step start stop} and returns frequencies, supply
# currents and the largest vce
proc run_points {name plan} {
    global head folder npns vdd vc_of cycles settle_limit swing_floor steps_per_cycle
    set deck $head
    foreach point $plan {
        lassign $point band side step start stop
        foreach bit {0 1 2 3} {
            append deck "alter vs_b$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append deck "alter vvc dc = [dict get $vc_of $side]\ntran $step $stop 0 $step\n"
        foreach device $npns {
            lassign $device device_name collector emitter
            append deck "let vce = v($collector)\[0\] - v($emitter)\[0\]\necho \"@vce $device_name \$&vce\"\n"
        }
        append deck "meas tran ta when v(op)=v(on) rise=1 td=$start
meas tran tb when v(op)=v(on) rise=[expr {1 + $cycles}] td=$start
meas tran tc when v(op)=v(on) rise=[expr {1 + 2 * $cycles}] td=$start
meas tran swing pp v(op) from=$start to=$stop
meas tran isup avg i(vsup) from=$start to=$stop
echo \"@point $band $side $step $start \$&ta \$&tb \$&tc \$&swing \$&isup\"
destroy all
"
    }
    append deck ".endc\n.end\n"
    spicerun::write_file [file join $folder $name.sp] $deck
    set log [spicerun::ngspice $folder $name.sp]

    set vce [dict create]
    set result [dict create frequency {} current {}]
    foreach line [split $log \n] {
        if {[regexp {^@vce (\S+) (\S+)$} $line -> device_name value]} {
            dict set vce $device_name $value
        } elseif {[regexp {^@point (\d+) (\w+) (.*)$} $line -> band side values]} {
            set values [regexp -all -inline {\S+} $values]
            if {[llength $values] != 7} {
                error "band $band $side: measurements missing in '$line'"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "band $band $side: '$value' is not a number"
                }
            }
            lassign $values step start ta tb tc swing isup
            if {[catch {bands::frequency $start $ta $tb $tc $cycles $settle_limit} frequency]} {
                error "band $band $side: $frequency"
            }
            if {$swing < $swing_floor} {
                error "band $band $side: output swing [format %.3f $swing] V"
            }
            if {$step * $frequency * $steps_per_cycle > 1.0 + 1e-9} {
                error "band $band $side: [format %.1f [expr {1.0 / ($step * $frequency)}]] steps a cycle"
            }
            dict set result frequency $band $side [expr {$frequency / 1e9}]
            dict set result current $band $side [expr {-$isup}]
        }
    }
    foreach point $plan {
        lassign $point band side
        if {![dict exists $result frequency $band $side]} {
            error "band $band has no $side measurement"
        }
    }
    if {[dict size $vce] == 0} {
        error "no Vce was read from the operating points"
    }
    lassign [waveform::largest $vce] device_name value
    dict set result vce_max $value
    dict set result vce_device $device_name
    return $result
}

# band edges guessed as a linear plan, scaled by speed, in Hz
proc edge_guess {band side speed} {
    if {$side eq "lo"} {
        return [expr {$speed * (1.5 + 0.15 * $band) * 1e9}]
    }
    return [expr {$speed * (1.8 + 0.14 * $band) * 1e9}]
}
proc plan_point {band side slow_speed fast_speed} {
    global steps_per_cycle start_cycles cycles
    set slow [expr {0.9 * [edge_guess $band $side $slow_speed]}]
    set step [expr {1.0 / ($steps_per_cycle * 1.2 * [edge_guess $band $side $fast_speed])}]
    set start [expr {1e-9 + $start_cycles / $slow}]
    set stop [expr {$start + (2 * $cycles + 1.5) / $slow}]
    return [list $band $side $step $start $stop]
}

# the extreme points, with room for any corner or sample, fix the speed of this run
set calibration [run_points calibrate [list [plan_point 0 lo 0.6 1.6] [plan_point 15 hi 0.6 1.6]]]
set slow_speed [expr {[dict get $calibration frequency 0 lo] * 1e9 / [edge_guess 0 lo 1.0]}]
set fast_speed [expr {[dict get $calibration frequency 15 hi] * 1e9 / [edge_guess 15 hi 1.0]}]
set plan {}
for {set band 0} {$band < 16} {incr band} {
    foreach side {lo hi} {
        lappend plan [plan_point $band $side $slow_speed $fast_speed]
    }
}
set review_point [expr {abs([dict get $vc_of hi] - $review_vc) < 1e-6 ? "hi" : "review"}]
if {$review_point eq "review"} {
    lappend plan [plan_point 15 review $slow_speed $fast_speed]
}
set result [run_points bands $plan]
set vce_max [dict get $result vce_max]
set vce_device [dict get $result vce_device]
set supply_current [dict get $result current]
set bands [dict create]
for {set band 0} {$band < 16} {incr band} {
    dict set bands $band [list [dict get $result frequency $band lo] [dict get $result frequency $band hi]]
}

set overlap [bands::overlap $bands]
set band_target [bands::nearest $bands [expr {$target / 1e9}]]
lassign [dict get $bands $band_target] f_lo f_hi
set kvco [expr {1e3 * ($f_hi - $f_lo) / ([lindex $vc_ends 1] - [lindex $vc_ends 0])}]

puts "loads: [expr {$has_buffer ? {vco_buf} : {buffer input pair}}], [expr {$has_prescaler ? {prescaler} : {prescaler input pair}}]"
puts "largest vce at [format %.3f $vce_max] V in $vce_device"
puts "kvco band: $band_target"
puts "fmin_ghz = [format %.4f [lindex [dict get $bands 0] 0]]"
puts "fmax_ghz = [format %.4f [lindex [dict get $bands 15] 1]]"
puts "overlap_pct = [format %.2f $overlap]"
puts "kvco_mhz_per_v = [format %.1f $kvco]"
puts "vce_max_v = [format %.4f $vce_max]"
puts "f_b00_035_ghz = [format %.4f [dict get $result frequency 0 lo]]"
puts "f_b15_079_ghz = [format %.4f [dict get $result frequency 15 $review_point]]"
for {set band 0} {$band < 16} {incr band} {
    lassign [dict get $bands $band] f_lo f_hi
    puts [format "f_lo_%02d_ghz = %.4f" $band $f_lo]
    puts [format "f_hi_%02d_ghz = %.4f" $band $f_hi]
}
set i_lo [dict get $supply_current $band_target lo]
set i_hi [dict get $supply_current $band_target hi]
puts "ivco_ma = [format %.3f [expr {1e3 * max($i_lo, $i_hi)}]]"
