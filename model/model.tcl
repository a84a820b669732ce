package provide ortus::model 1.0

source [file join [file dirname [info script]] .. scripts spicerun.tcl]
source [file join [file dirname [info script]] .. scripts waveform.tcl]

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable f_ref 100e6

    # every name a parameter set must hold; a band of the table may be left out whole
    variable required {
        vdd vdd33
        osc_vc_low osc_vc_mid osc_vc_high osc_duty osc_duty_slope osc_idd osc_lag
        div_fdiv_delay div_wclk_delay
        pfd_up_delay pfd_dn_delay pfd_up_end pfd_dn_end pfd_set_skew
        cp_up_0 cp_up_1 cp_up_2 cp_up_3 cp_dn_0 cp_dn_1 cp_dn_2 cp_dn_3
        cp_hold_low cp_hold_mid cp_hold_high cp_hold_r cp_hold_r_low cp_hold_r_high
        cp_dum_c cp_dum_offset cp_servo_step cp_servo_tau cp_out_c
        lpf_r lpf_c1 lpf_c2
        ldo_delay ldo_ramp ldo_vout ldo_pg_level
    }
    # the servo's tables at vc = row vdd/12
    variable servo_rows {4 5 6 7 8}
    for {set point 0} {$point <= 12} {incr point} {
        lappend required [format cp_up_shape_%02d $point] [format cp_dn_shape_%02d $point]
        foreach row $servo_rows {
            lappend required [format cp_servo_v%02d_%02d $row $point]
        }
    }

    # pins of the logic's co-simulation wrapper, in port order, buses msb first
    variable logic_inputs {rst_n ref_d fdiv_d wclk_d pg_d up_d dn_d reg_clk reg_we
        reg_addr2 reg_addr1 reg_addr0}
    variable logic_outputs {ldo_en pfd_en b3 b2 b1 b0 icp1 icp0 hold1 hold0 n4 n3 n2 n1 n0
        locked lor cal_fail}
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend logic_inputs reg_wdata$bit
        lappend logic_outputs rdata$bit
    }
}

proc ::model::band_names {band} {
    return [lmap quantity {f k c} {format osc_%s_%02d $quantity $band}]
}

# one name = value a line; # starts a comment
proc ::model::read_parameters {path} {
    variable required
    if {![file readable $path]} {
        error "model: cannot read the parameter set $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "model: $path line $number is not 'name = value': $line"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: $path line $number gives $name the value '$value', not a number"
        }
        if {[dict exists $parameters $name]} {
            error "model: $path gives $name twice"
        }
        dict set parameters $name $value
    }

    # Sets written before the detector had its ends in both orders give one reset delay after
    # the later of up and dn; that is the same detector with both ends there.
    if {[dict exists $parameters pfd_reset_delay] && ![dict exists $parameters pfd_up_end]} {
        foreach name {pfd_up_delay pfd_dn_delay} {
            if {![dict exists $parameters $name]} {
                error "model: $path has no $name"
            }
        }
        set end [expr {[dict get $parameters pfd_dn_delay] + [dict get $parameters pfd_reset_delay]}]
        dict set parameters pfd_up_end $end
        dict set parameters pfd_dn_end $end
        dict set parameters pfd_set_skew [expr {[dict get $parameters pfd_up_delay] - [dict get $parameters pfd_dn_delay]}]
        set parameters [dict remove $parameters pfd_reset_delay]
    }

    # Sets written before the pump had its dummy node get the dummy and a linear servo of the
    # tt fit, and each hold level through the one resistance that they give.
    if {![dict exists $parameters cp_dum_c] && [dict exists $parameters cp_hold_r]} {
        foreach {name value} {cp_dum_c 4.3e-12 cp_dum_offset 0 cp_servo_step 0.025 cp_servo_tau 2.25e-10} {
            dict set parameters $name $value
        }
        for {set point 0} {$point <= 12} {incr point} {
            dict set parameters [format cp_servo_%02d $point] [expr {1.2e-3 * ($point - 6) * 0.025}]
        }
        foreach name {cp_hold_r_low cp_hold_r_high} {
            dict set parameters $name [dict get $parameters cp_hold_r]
        }
    }
    # Sets written before the servo had a table at each of several vc give every vc their one
    # table.
    variable servo_rows
    if {[dict exists $parameters cp_servo_06] && ![dict exists $parameters cp_servo_v06_06]} {
        for {set point 0} {$point <= 12} {incr point} {
            set name [format cp_servo_%02d $point]
            if {![dict exists $parameters $name]} {
                error "model: $path has no $name"
            }
            foreach row $servo_rows {
                dict set parameters [format cp_servo_v%02d_%02d $row $point] [dict get $parameters $name]
            }
            set parameters [dict remove $parameters $name]
        }
    }

    # Sets written before the oscillator had its tuning lag and the pump its output
    # capacitance get neither.
    foreach name {osc_lag cp_out_c} {
        if {![dict exists $parameters $name]} {
            dict set parameters $name 0
        }
    }
    check_parameters $parameters $path
    return $parameters
}

proc ::model::check_parameters {parameters {source {the parameter set}}} {
    variable required
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "model: $source has no $name"
        }
    }
    set bands 0
    for {set band 0} {$band < 16} {incr band} {
        set present [lmap name [band_names $band] {dict exists $parameters $name}]
        if {$present eq {1 1 1}} {
            incr bands
        } elseif {$present ne {0 0 0}} {
            error "model: $source gives band $band only in part"
        }
    }
    if {$bands == 0} {
        error "model: $source holds no band of the oscillator"
    }
}

# a parameter set under a title, each group under the comment that names the run it came from
proc ::model::write_parameters {path parameters {groups {}} {title {}}} {
    check_parameters $parameters
    set written {}
    set text {}
    foreach line [split $title \n] {
        append text "# $line\n"
    }
    if {$title ne {}} {
        append text \n
    }
    foreach {comment names} $groups {
        append text "# $comment\n"
        foreach name $names {
            if {![dict exists $parameters $name]} {
                error "model: no $name to write"
            }
            append text [format "%s = %.6g\n" $name [dict get $parameters $name]]
            lappend written $name
        }
        append text \n
    }
    set rest [lsort [lmap name [dict keys $parameters] {expr {$name in $written ? [continue] : $name}}]]
    if {[llength $rest]} {
        append text "# other\n"
        foreach name $rest {
            append text [format "%s = %.6g\n" $name [dict get $parameters $name]]
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the Verilog-A oscillator, compiled into folder
proc ::model::build_oscillator {folder} {
    variable root
    file mkdir $folder
    set osdi [file join $folder vco.osdi]
    file delete $osdi
    set status [catch {exec openvaf [file join $root model vco.va] -o $osdi 2>@1} message]
    if {$status || ![file exists $osdi]} {
        error "model: openvaf could not build model/vco.va: $message"
    }
    return $osdi
}

# a co-simulation wrapper and its sources, compiled by Icarus into folder
proc ::model::build_logic {folder top sources} {
    file mkdir $folder
    set vvp [file join $folder $top.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$sources 2>@1} message]} {
        error "model: iverilog could not build $top: $message"
    }
    return $vvp
}

proc ::model::number {value} {
    return [format %.9g $value]
}

proc ::model::bits {value count} {
    set result {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# reference edges in the windows {start stop ...}: a free pulse whose source is cut in
# its low half, so no edge is shortened
proc ::model::reference_gate {windows period delay} {
    set terms {}
    foreach {start stop} $windows {
        set cut_start [expr {$delay + (ceil(($start - $delay) / $period) - 0.25) * $period}]
        set term "u(time - [number $cut_start])"
        if {$stop ne "end"} {
            set cut_stop [expr {$delay + (ceil(($stop - $delay) / $period) - 0.25) * $period}]
            append term " - u(time - [number $cut_stop])"
        }
        lappend terms "($term)"
    }
    if {[llength $terms] == 0} {
        return 0
    }
    return [join $terms " + "]
}

# the two writes that set a word, low half first, as {time address data}: addresses 0 and 1
# hold the word times 2^20, the high one its bits 31 to 16
proc ::model::word_writes {time word} {
    if {![string is double -strict $word] || $word < 0 || $word >= 32} {
        error "model: '$word' is no word"
    }
    set whole [expr {int(floor($word))}]
    set fraction [expr {int(round(($word - $whole) * (1 << 20)))}]
    if {$fraction == (1 << 20)} {
        incr whole
        set fraction 0
    }
    return [list [list $time 0 [expr {$fraction & 0xffff}]] \
        [list [expr {$time + 50e-9}] 1 [expr {($whole << 4) | ($fraction >> 16)}]]]
}

# rst_n and the register port for d_source. Writes are {time address data}; each is put on
# the bus at the falling reg_clk edge after its time and held for one reg_clk cycle.
proc ::model::register_stimulus {path resets writes period} {
    set events [dict create 0 {}]
    foreach {time level} $resets {
        if {$level ni {0 1}} {
            error "model: rst_n level '$level' is not 0 or 1"
        }
        dict lappend events [number $time] [list rst_n $level]
    }
    foreach write $writes {
        lassign $write time address data
        if {[llength $write] != 3 || ![string is integer -strict $address] || $address < 0 || $address > 7
            || ![string is integer -strict $data] || $data < 0 || $data > 0xffff} {
            error "model: register write '$write' needs a time, an address 0 to 7 and 16-bit data"
        }
        set launch [expr {(floor($time / $period - 0.5) + 1.5) * $period}]
        dict lappend events [number $launch] [list we 1 address $address data $data]
        dict lappend events [number [expr {$launch + $period}]] [list we 0]
    }
    set state [dict create rst_n 0 we 0 address 0 data 0]
    set lines {}
    foreach time [lsort -real [dict keys $events]] {
        foreach change [dict get $events $time] {
            set state [dict merge $state $change]
        }
        set fields [list [format %.6e $time]]
        foreach bit [concat [dict get $state rst_n] [dict get $state we] \
            [bits [dict get $state address] 3] [bits [dict get $state data] 16]] {
            lappend fields [expr {$bit ? "1s" : "0s"}]
        }
        lappend lines [join $fields " "]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# writes folder/name.sp and its stimulus, and returns its path; the options are those of
# the table in model/README.md
proc ::model::deck {folder name parameters args} {
    variable root
    variable f_ref
    variable logic_inputs
    variable logic_outputs
    set options [dict create -logic {} -wrapper full -stop {} -reference {0 end} -ref_delay 5e-9 \
        -resets {0 0 50e-9 1} -writes {} -reg_period 20e-9 -word 24.37 -band 0 -vc {} -icp 1 \
        -pfd_start 0 -fine_from 1 -interp 0 -plusargs {} -saves {} -corner {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "model: unknown deck option $key"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        set [string range $key 1 end] $value
    }
    check_parameters $parameters
    if {$stop eq {} || $logic eq {}} {
        error "model: a deck needs -stop and -logic"
    }
    # ngspice reads d_cosim's arguments in lower case, so an image in the run folder, where
    # the deck runs, is named relative to it
    if {[file normalize [file dirname $logic]] eq [file normalize $folder]} {
        set logic [file tail $logic]
    }
    if {$wrapper ni {full mash}} {
        error "model: -wrapper takes full or mash"
    }
    if {$corner ne {} && $wrapper ne "mash"} {
        error "model: transistor blocks run with the modulator's wrapper only"
    }
    file mkdir $folder
    set vdd [dict get $parameters vdd]
    set period [expr {1.0 / $f_ref}]

    set text "* ortus model, $name\n"
    if {$corner ne {}} {
        append text ".include [dict get $corner header]\n.include [dict get $corner netlist]\n"
        append text [spicerun::kit_cells {sg13g2_buf_1 sg13g2_buf_2} [dict get $corner netlist]]
    }
    append text "\n* parameter set\n"
    dict for {key value} $parameters {
        append text ".param $key=[number $value]\n"
    }
    foreach part {divider pfd pump filter regulator} {
        append text ".include [file join $root model $part.sp]\n"
    }

    # oscillator, with the prescaler folded in
    set card "f00=0"
    for {set row 0} {$row < 16} {incr row} {
        lassign [band_names $row] f k c
        if {[dict exists $parameters $f]} {
            append card [format " f%02d={%s} k%02d={%s} c%02d={%s}" $row $f $row $k $row $c]
        }
    }
    # The ring's frequency follows vc through the V-to-I and the tail mirror, which the
    # oscillator takes as two equal poles on vc.
    set tuning vc
    if {[dict get $parameters osc_lag] > 0} {
        append text "
* tuning lag
btune tune0 0 v=v(vc)
rtune1 tune0 tune1 1
ctune1 tune1 0 {osc_lag}
rtune2 tune1 tune2 1
ctune2 tune2 0 {osc_lag}
"
        set tuning tune2
    } elseif {[dict get $parameters osc_lag] < 0} {
        error "model: a tuning lag of [dict get $parameters osc_lag] s"
    }
    append text "
* oscillator and prescaler
nosc vdd27 0 $tuning b3 b2 b1 b0 step watch pout out cycles oscillator_model
.model oscillator_model oscillator $card
+ vc_low={osc_vc_low} vc_mid={osc_vc_mid} vc_high={osc_vc_high} duty={osc_duty}
+ duty_slope={osc_duty_slope} vdd={vdd} idd={osc_idd} fine_from=[number $fine_from]

* divider
xdivider pout n3_d n2_d n1_d n0_d step watch fdiv fdiv_d wclk_d divider
"

    # reference: fast edges for the model, 40 ps edges through a kit buffer for transistors
    set gate [reference_gate $reference $period $ref_delay]
    set edge [expr {$corner eq {} ? 2e-12 : 40e-12}]
    append text "
* reference
vref_free ref_free 0 pulse(0 {vdd} [number $ref_delay] [number $edge] [number $edge] [number [expr {$period / 2 - $edge}]] [number $period])
bref_gate ref_source 0 v=v(ref_free)*($gate)
"
    if {$corner eq {}} {
        append text "vref_link ref_source ref 0\n"
    } else {
        append text "vbench vbench 0 {vdd}\nxref_buffer ref ref_source vbench 0 sg13g2_buf_2\n"
    }
    append text "aref_sense \[ref\] \[ref_d\] model_sense
.model model_sense adc_bridge in_low={0.499*vdd} in_high={0.499*vdd} rise_delay=1p fall_delay=1p
.model model_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2p t_fall=2p
"

    if {$wrapper eq "full"} {
        set step [expr {$interp > 0 ? $interp : 1e-9}]
        append text [logic_part $folder $name $logic $resets $writes $reg_period $stop $plusargs $saves $step]
        set vc_start 0
    } else {
        if {$vc eq {}} {
            error "model: the modulator's run needs -vc"
        }
        set vc_start $vc
        append text [mash_part $logic $word $band $icp $pfd_start $plusargs $corner $saves]
    }

    # detector, pump, filter and supply
    if {$corner eq {}} {
        append text "
* detector, pump, filter and regulator
xpfd ref_d fdiv_d pfd_en_d up dn up_d dn_d pfd
xpump up dn icp1 icp0 hold1 hold0 vc pump
xfilter vc zero filter
.ic v(vc)=[number $vc_start] v(zero)=[number $vc_start]
"
        if {$wrapper eq "full"} {
            append text "xregulator ldo_en_d vdd27 pg_d regulator\n"
        } else {
            append text "* a run that starts in lock starts with the regulator up\nvvdd27 vdd27 0 {ldo_vout}\n"
        }
    } else {
        append text "
* detector, pump, filter, bias and regulator as transistors
vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
xfdiv_buffer fdiv_pfd fdiv vbench 0 sg13g2_buf_2
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vdd12 0 vbg ldo_en vdd27 pg ldo
xpfd vdd12 0 ref fdiv_pfd pfd_en up upb dn dnb pfd
xcp vdd12 0 up upb dn dnb ib_cp icp1 icp0 hold1 hold0 vc cp
xlpf vc 0 lpf
cw_vc vc 0 8f
rib_dac ib_dac 0 70k
rib_v2i ib_v2i 0 70k
rib_pre ib_pre 0 70k
cw_pg pg 0 2f
* the filter held at the start through 1 ohm for the operating point and opened after
* 10 ps, because an initial condition there left the operating point without a solution
vstart start 0 [number $vc_start]
rstart_vc start vc 1
rstart_zero start xlpf.zero 1
"
    }

    set vectors {v(ref) v(fdiv) v(vc) v(cycles)}
    if {$fine_from < $stop} {
        lappend vectors v(out)
    }
    if {$wrapper eq "full"} {
        lappend vectors v(vdd27) v(pg) v(locked) v(lor) v(cal_fail) v(ldo_en) v(pfd_en) \
            v(b3) v(b2) v(b1) v(b0) v(hold1) v(hold0)
    }
    if {$corner ne {}} {
        lappend vectors v(fdiv_pfd)
    }
    lappend vectors {*}$saves
    # With transistors the first Newton pass can reach a NaN in the bandgap's hbt self-heating
    # (ss, 125 C), so the operating point goes straight to gmin stepping.
    set options [expr {$corner eq {} ? {} : {rshunt=1e12 noopiter}}]
    if {$interp > 0} {
        lappend options interp
    }
    append text "
.options method=trap [join $options]
.tran [number [expr {$interp > 0 ? $interp : 1e-9}]] [number $stop]
.control
[expr {$corner eq {} ? {run} : "stop when time > 1e-11\nrun\nalter rstart_vc = 1e12\nalter rstart_zero = 1e12\ndelete all\nresume"}]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $name.txt [join $vectors]
.endc
.end
"
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The logic's wrapper: rst_n and the register port from a stimulus file, reg_clk free.
# d_cosim loses an output change that it must send back through a shortened time step, as
# happened to lor at ff, so the logic's outputs take a delay longer than the longest step.
# The divider reads the modulus about one cycle after fdiv, which leaves room for it.
proc ::model::logic_part {folder name logic resets writes reg_period stop plusargs saves step} {
    variable logic_inputs
    variable logic_outputs
    register_stimulus [file join $folder ${name}_stimulus.txt] $resets $writes $reg_period
    set arguments [concat [list $logic] $plusargs]
    set text "
* logic, co-simulated
astimulus \[rst_n reg_we reg_addr2 reg_addr1 reg_addr0 [lmap bit {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} {string cat reg_wdata $bit}]\] model_stimulus
.model model_stimulus d_source input_file=\"${name}_stimulus.txt\"
vreg_clock reg_clock 0 pulse(0 {vdd} [number $reg_period] 2p 2p [number [expr {$reg_period / 2 - 2e-12}]] [number $reg_period])
areg_clock \[reg_clock\] \[reg_clk\] model_sense
alogic \[[join $logic_inputs]\] \[[join [lmap pin $logic_outputs {string cat ${pin}_d}]]\] model_logic
.model model_logic d_cosim simulation=\"ivlng\" sim_args=\[[join [lmap argument $arguments {string cat \" $argument \"}]]\] delay=[number [expr {1.25 * $step}]]
"
    # the modulus and the read data change often, so they reach analog nodes only when saved
    set bridged [lmap pin [concat $logic_outputs pg] {
        expr {[regexp {^(n[0-4]|rdata[0-9]+)$} $pin] && "v($pin)" ni $saves ? [continue] : $pin}
    }]
    append text "alogic_out \[[join [lmap pin $bridged {string cat ${pin}_d}]]\] \[[join $bridged]\] model_drive\n"
    return $text
}

# the modulator's wrapper, preset, with every other control held
proc ::model::mash_part {logic word band icp pfd_start plusargs corner saves} {
    set arguments [concat [list $logic "+word=$word"] $plusargs]
    set text "
* modulator, co-simulated from its preset state
ahigh_reset reset_d model_high
.model model_high d_pullup
amash \[fdiv_d reset_d\] \[n4_d n3_d n2_d n1_d n0_d\] model_mash
.model model_mash d_cosim simulation=\"ivlng\" sim_args=\[[join [lmap argument $arguments {string cat \" $argument \"}]]\] delay=100p
"
    if {"v(n0)" in $saves} {
        append text "amash_out \[n4_d n3_d n2_d n1_d n0_d\] \[n4 n3 n2 n1 n0\] model_drive\n"
    }
    append text "
* static controls
"
    set controls [dict create ldo_en 1 pfd_en 0 icp1 [expr {$icp >> 1}] icp0 [expr {$icp & 1}] hold1 0 hold0 0]
    foreach bit {3 2 1 0} value [bits $band 4] {
        dict set controls b$bit $value
    }
    dict for {pin value} $controls {
        if {$pin eq "pfd_en"} {
            set source "pwl(0 0 [number $pfd_start] 0 [number [expr {$pfd_start + 40e-12}]] {vdd})"
        } else {
            set source [expr {$value ? "{vdd}" : 0}]
        }
        if {$corner eq {}} {
            append text "v$pin $pin 0 $source\n"
        } else {
            append text "vs_$pin s_$pin 0 $source\nxs_$pin $pin s_$pin vbench 0 sg13g2_buf_1\n"
        }
    }
    append text "aen_sense \[pfd_en ldo_en\] \[pfd_en_d ldo_en_d\] model_sense\n"
    return $text
}

# cpu seconds of this process and of the children it has waited for
proc ::model::cpu_seconds {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    set fields [regexp -all -inline {\S+} [string range $stat [string last ) $stat]+1 end]]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# runs folder/name.sp in one thread with the oscillator at osdi, and returns a dict of
# table (the vectors written), log and cpu (seconds)
proc ::model::run {folder name osdi} {
    set init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]
        if {![file exists $path]} {
            error "model: kit model $path is missing"
        }
        append init "osdi $path\n"
    }
    append init "osdi [file normalize $osdi]\n"
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $init
    close $handle

    file delete [file join $folder $name.txt]
    set before [cpu_seconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set cpu [expr {[cpu_seconds] - $before}]
    set log [spicerun::read_file [file join $folder $name.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]
            || [regexp {simulation\(s\) aborted|Timestep too small|mismatched XSPICE|Unable to open|singular matrix|MIF-ERROR|can't find model} $line]} {
            error "model: ngspice $name: $line (see $folder/$name.log)"
        }
    }
    if {$status} {
        error "model: ngspice $name exited with an error: $message (see $folder/$name.log)"
    }
    set table [waveform::read_table [file join $folder $name.txt]]
    return [dict create table $table log $log cpu $cpu]
}
