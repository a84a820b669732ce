package provide ortus::tloop 1.0

namespace eval ::tloop {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable f_ref 100e6
    variable steps_per_cycle 50
    # The power run takes fewer steps, because its mean power moved by 0.07 % from 50 steps a
    # cycle to 35 at tt.
    variable power_steps 35
    variable kick_node xvco.xring.o1a
    variable filter_node xlpf.zero
    # bands that gave 24.37 at mid control voltage in the first runs
    variable band_guess {tt 7 ss 11 ff 4}

    # the ring, its replica bias and the regulator settle within about 5 ns of the kick
    variable oscillator_settle 6e-9
    variable search_stop 10e-9
    variable check_stop 15e-9
    variable largest_start 3e-9

    # the detector is enabled 2 ns ahead of the first edge that it sees, and no sooner than 2 ns,
    # so that it starts from reset whatever the operating point left in its flip-flops. At ss
    # 0.3 ns was too short: the first reference edge came while the reset was still held.
    variable pfd_lead 2e-9

    # results of this process by corner folder, so that runs share their pre-runs
    variable frequencies {}
    variable preruns {}
    # run folders where the forced start has failed once, so later decks start free
    variable forced_failed {}
    # .ic and .nodeset files of forced starts that converged, by run folder, band, vc and word
    variable known_starts {}
}

source [file join $::tloop::root scripts waveform.tcl]
source [file join $::tloop::root scripts spicerun.tcl]
source [file join $::tloop::root scripts logicbench.tcl]

# cpu seconds of this process and of every child it has waited for
proc ::tloop::cpu_seconds {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    set fields [regexp -all -inline {\S+} [string range $stat [string last ) $stat]+1 end]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

proc ::tloop::bits {value count} {
    set result {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# static pins held through a kit resistor, which saves a buffer's four MOS a pin
proc ::tloop::static_controls {controls} {
    set text {}
    dict for {pin value} $controls {
        append text "vs_$pin s_$pin 0 [expr {$value ? {{vdd}} : 0}]\n"
        append text "xr_$pin s_$pin $pin 0 rppd w=1u l=4u\n"
    }
    return $text
}

proc ::tloop::band_controls {band} {
    set controls {}
    foreach bit {3 2 1 0} value [bits $band 4] {
        dict set controls b$bit $value
    }
    return $controls
}

# modulator for the co-simulation, built once a run folder
proc ::tloop::cosim {folder} {
    variable root
    set vvp [file join $folder mash2_cosim.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -s mash2_cosim -o $vvp [file join $root rtl mash2.sv] \
            [file join $root benches mash2_cosim.sv]
    }
    return $vvp
}

# the kick and the filter's initial condition name nodes inside blocks, which must still exist
proc ::tloop::require_node {block node} {
    variable root
    foreach line [split [spicerun::read_file [file join $root analog $block.sp]] \n] {
        if {[string index [string trim $line] 0] ni {* .} && $node in [regexp -all -inline {\S+} $line]} {
            return
        }
    }
    error "tloop: analog/$block.sp has no node $node"
}

proc ::tloop::head {corner name cells levels} {
    variable root
    set netlist [dict get $corner netlist]
    set text "* ortus $name\n"
    append text ".include [dict get $corner header]\n"
    append text ".include $netlist\n"
    append text [spicerun::kit_cells $cells $netlist]
    foreach level $levels {
        append text ".include [file join $root analog $level.sp]\n"
    }
    return $text
}

# Trap at 50 steps an oscillator cycle, run by the control lines given. The oscillator's own
# decks skip the plain Newton pass (noopiter), because it can reach a NaN in the hbt
# self-heating. The whole loop's free operating point needs that pass: gmin stepping alone does
# not converge there since the detector and divider control have latches with keepers. Its
# forced start drops it again (see started). The whole loop runs on the KLU solver, which took
# a third less cpu than ngspice's default Sparse 1.3 on the check pre-run at tt. The oscillator
# decks stay on Sparse. KLU saved a fifth on them at tt, but its gmin stepping warned of a
# singular matrix on two of the three bands of bench model, and each such deck then runs again.
proc ::tloop::epilogue {name frequency stop saves {control run} {loop 0}} {
    set step [expr {1.0 / ($frequency * $::tloop::steps_per_cycle)}]
    return "
.options method=trap rshunt=1e12[expr {$loop ? { klu} : { noopiter}}]
.save [join $saves]
.tran $step $stop 0 $step

.control
[join $control \n]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $name.txt [join $saves]
.endc
.end
"
}

# control lines that pause the transient at the first rising fdiv edge after until
proc ::tloop::pause_at_fdiv {until level} {
    return [list "stop when v(fdiv) < $level when time > $until" run "delete all" \
        "stop when v(fdiv) > $level" resume "delete all"]
}

# oscillator with its regulator, bias, buffer and prescaler, for the band search
proc ::tloop::oscillator_deck {corner name band vc frequency stop} {
    variable kick_node
    require_node ring [lindex [split $kick_node .] end]
    set text [head $corner "oscillator, $name" {} vco]
    append text "
vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}

* static controls and the control voltage behind 1 kOhm
"
    append text [static_controls [dict merge [band_controls $band] {ldo_en 1 step 0}]]
    append text "vs_vc s_vc 0 $vc\nxr_vc s_vc vc 0 rppd w=1u l=4u\n"
    append text "
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vdd12 0 vbg ldo_en vdd27 pg ldo
xvco vdd27 0 vc ib_dac ib_v2i b0 b1 b2 b3 op on vco
xbuf vdd27 vdd12 0 op on out vco_buf
xprescaler vdd27 vdd12 0 op on step ib_pre pout prescaler
xload out 0 cap_cmim w=8.16u l=8.16u
xcp_bias ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; stands in for the pump's bias diode
cw_op op 0 12f
cw_on on 0 12f
cw_pout pout 0 6f

* start-up kick
ikick $kick_node 0 pulse(0 0.5m 0.1n 20p 20p 100p)
"
    append text [epilogue $name $frequency $stop {v(out)}]
    return $text
}

# deck of the whole analog top. setup holds band, vc and word, and once the loop is closed
# pfd_start and either ref_delay or place. place has the reference start its offset after the
# first rising fdiv edge after pfd_start and run for its duration; the transient pauses at that
# edge to move the reference source there. Otherwise the reference stays low and the detector
# is held reset, and control runs the transient.
proc ::tloop::loop_deck {corner name setup stop saves {control run}} {
    variable kick_node
    variable filter_node
    require_node ring [lindex [split $kick_node .] end]
    require_node lpf [lindex [split $filter_node .] end]
    set word [dict get $setup word]
    set vvp [cosim [dict get $corner dir]]

    set text [head $corner "loop, $name" {sg13g2_buf_1 sg13g2_buf_2} {vco divider ortus}]
    append text "
* supplies of the IP, and of the bench's own drivers
vsup33 vdd33 0 {vdd33}
vsup12 vdd12 0 {vdd}
vbench vbench 0 {vdd}

* reference through a kit buffer, 40 ps edges
"
    set period [expr {1.0 / $::tloop::f_ref}]
    set width [expr {$period / 2 - 40e-12}]
    if {[dict exists $setup ref_delay]} {
        append text "vrefsrc refsrc 0 pulse(0 {vdd} [dict get $setup ref_delay] 40p 40p $width $period)\n"
    } elseif {[dict exists $setup place]} {
        set level [expr {[dict get $corner vdd] / 2}]
        set control [concat [pause_at_fdiv [dict get $setup pfd_start] $level] [list \
            "let start = time\[length(time)-1\] + [dict get $setup place offset]" \
            "let end = start + [dict get $setup place duration]" \
            "alter @vrefsrc\[pulse\] = \[ 0 [dict get $corner vdd] \$&start 40p 40p $width $period \]" \
            "stop when time > \$&end" resume]]
        append text "vrefsrc refsrc 0 pulse(0 {vdd} [expr {$stop + 1e-9}] 40p 40p $width $period)\n"
    } else {
        append text "vrefsrc refsrc 0 0\n"
    }
    append text "xrefbuf ref refsrc vbench 0 sg13g2_buf_2\n"

    append text "\n* static controls behind 1 kOhm, the detector enable through a kit buffer\n"
    append text [static_controls [dict merge [band_controls [dict get $setup band]] {ldo_en 1 icp1 0 icp0 1 hold1 0 hold0 0}]]
    if {[dict exists $setup pfd_start]} {
        set start [dict get $setup pfd_start]
        append text "vs_pfd_en s_pfd_en 0 pwl(0 0 $start 0 [expr {$start + 40e-12}] {vdd})\n"
    } else {
        append text "vs_pfd_en s_pfd_en 0 0\n"
    }
    append text "xs_pfd_en pfd_en s_pfd_en vbench 0 sg13g2_buf_1\n"

    # ngspice reads d_cosim's arguments in lower case, so the modulator's image is named
    # relative to the run folder, where it is built and the deck runs
    append text "
* modulator, co-simulated from its preset state, clocked by fdiv, its outputs through kit buffers
.model mash_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model mash_cosim d_cosim(simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\" \"+word=$word\"\] delay=10p)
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

* Start-up kick, and the filter held at the start voltage through 1 ohm for the operating
* point and opened to 1 Tohm after 10 ps. An initial condition on the filter, or a held
* current source in its place, left the whole loop's operating point without a solution.
ikick xdut.$kick_node 0 pulse(0 0.5m 0.1n 20p 20p 100p)
vstart start 0 [dict get $setup vc]
rstart_vc start xdut.vc 1
rstart_zero start xdut.$filter_node 1
"
    set release {"stop when time > 1e-11" run "alter rstart_vc = 1e12" "alter rstart_zero = 1e12" "delete all"}
    set first [lsearch -exact $control run]
    if {$first < 0} {
        error "tloop: the loop deck's control lines hold no run"
    }
    set control [concat $release [lreplace $control $first $first resume]]
    append text [epilogue $name [expr {$word * $::tloop::f_ref}] $stop $saves $control 1]
    return $text
}

# The whole loop's operating point has no plain solution at some corners. Newton's first pass
# from nothing reaches a NaN in the hbt self-heating (xq1t of the ring at ss in the CI run of
# commit e26dff4), and gmin stepping from nothing does not settle the latches with keepers in
# the detector and divider control. A loop deck therefore starts forced first: the oscillator
# deck's operating point is put on the nodes of the analog blocks by .ic, and the operating point
# is found by gmin stepping alone (noopiter). This converged at ss and tt on the pre-run decks of
# that CI run, where the free start failed at both. A deck whose forced start fails at the
# operating point is run again from the free start, and later decks of that run folder then
# start free: the operating point of the same deck with the filter left free seeds every node
# of the held one through .nodeset, with the Newton pass.
#
# Every loop deck holds the reference low and the detector reset at time 0, so decks of one run
# folder with the same band, vc and word share their operating point. A later one takes the
# earlier forced start's .ic and its initial transient solution as .nodeset, and runs the Newton
# pass from there. On the ten-cycle deck at tt this gave the check pre-run's operating point
# within 1e-10 V in 7 cpu s, where gmin stepping took 42. Should that start fail, the deck starts
# forced as the first one did.
proc ::tloop::started {corner name text setup} {
    variable forced_failed
    variable known_starts
    set folder [dict get $corner dir]
    set key [list $folder [dict get $setup band] [format %.5f [dict get $setup vc]] [dict get $setup word]]
    if {$folder ni $forced_failed} {
        set lines [split $text \n]
        set hold [lsearch -regexp $lines {^vstart }]
        set options [lsearch -regexp $lines {^\.options }]
        if {$hold < 0 || $options < 0} {
            error "tloop: deck $name has no filter hold or no options line to force"
        }
        if {[dict exists $known_starts $key]} {
            set includes [lmap file [dict get $known_starts $key] {string cat ".include " $file}]
            set failed [catch {simulate $corner $name [join [linsert $lines $hold {*}$includes] \n]} result]
            if {!$failed} {
                return $result
            }
            if {![regexp -nocase {op failed|initial timepoint|gmin stepping failed|source stepping failed} $result]} {
                error $result
            }
            puts "$name: the start from an earlier deck's operating point failed ($result), so it starts forced"
        }
        lset lines $options "[lindex $lines $options] noopiter"
        set failed [catch {simulate $corner $name [forced $corner $name $lines $hold $setup]} result]
        if {!$failed} {
            set nodes [initial_solution [file join $folder $name.log] "the forced start of $name"]
            set nodeset [file join $folder ${name}_op.inc]
            spicerun::write_file $nodeset ".nodeset\n[join [lmap {node value} $nodes {string cat "+ v($node)=$value"}] \n]\n"
            dict set known_starts $key [list [file join $folder ${name}_ic.inc] $nodeset]
            return $result
        }
        if {![regexp -nocase {op failed|initial timepoint|gmin stepping failed|source stepping failed} $result]} {
            error $result
        }
        puts "$name: the forced start failed at its operating point ($result), so it runs again from the free start"
        lappend forced_failed $folder
    }
    return [simulate $corner $name [seeded $corner $name $text]]
}

proc ::tloop::seeded {corner name text} {
    set folder [dict get $corner dir]
    set lines [split $text \n]
    set hold [lsearch -regexp $lines {^vstart }]
    set control [lsearch -exact $lines .control]
    if {$hold < 0 || $control < 0} {
        error "tloop: deck $name has no filter hold or no control block to seed"
    }
    set level [lindex [split [lindex $lines $hold]] end]
    set free [lmap line [lrange [split [sparse_deck $text] \n] 0 $control-1] {
        expr {[regexp {^(vstart |rstart_|\.save )} $line] ? [continue] : $line}
    }]
    lappend free .control op "set noaskquit" "print all > ${name}_seed.txt" .endc .end
    spicerun::write_file [file join $folder ${name}_seed.sp] [join $free \n]
    set before [cpu_seconds]
    spicerun::ngspice $folder ${name}_seed.sp
    puts [format "%s_seed: %.2f cpu minutes" $name [expr {([cpu_seconds] - $before) / 60.0}]]

    set nodes {}
    dict for {node value} [op_values [file join $folder ${name}_seed.txt] "the free operating point of $name"] {
        if {$node in {start xdut.vc} || [string match *.xlpf.zero $node]} {
            continue
        }
        lappend nodes "+ v($node)=$value"
    }
    set seed [file join $folder ${name}_nodeset.inc]
    spicerun::write_file $seed ".nodeset v(xdut.vc)=$level v(xdut.$::tloop::filter_node)=$level\n[join $nodes \n]\n"
    return [join [linsert $lines $hold ".include $seed"] \n]
}

# node voltages of the initial transient solution in an ngspice log, branch currents left out
proc ::tloop::initial_solution {file what {least 100}} {
    set lines [split [spicerun::read_file $file] \n]
    set first [lsearch -exact $lines {Initial Transient Solution}]
    if {$first < 0} {
        error "tloop: $what printed no initial transient solution"
    }
    set values [dict create]
    foreach line [lrange $lines $first+1 end] {
        if {[regexp {^\s*(No\. of Data Rows|[0-9]+\s*: condition met)} $line]} {
            break
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> node value] || [regexp {^-+$|^Node$} $node]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "tloop: $what gives $node = $value"
        }
        if {![string match *#* $node]} {
            dict set values $node $value
        }
    }
    if {[dict size $values] < $least} {
        error "tloop: $what gave [dict size $values] node voltages"
    }
    return $values
}

proc ::tloop::op_values {file what} {
    set values [dict create]
    foreach line [split [spicerun::read_file $file] \n] {
        if {![regexp {^\s*([A-Za-z0-9_.]+) = (\S+)\s*$} $line -> node value]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "tloop: $what gives $node = $value"
        }
        dict set values $node $value
    }
    if {[dict size $values] < 100} {
        error "tloop: $what gave [dict size $values] node voltages"
    }
    return $values
}

# The oscillator deck converges where the whole loop does not. Its operating point is forced by
# .ic on the nodes of the oscillator, bias, regulator, buffer and prescaler, which the whole loop
# loads almost alike, and released when the transient starts. ib_cp is left out, because the
# pump biases it otherwise. The released start can give early fdiv edges, so a run that places
# its reference on an fdiv edge waits for the oscillator to settle first (see run).
proc ::tloop::forced {corner name lines hold setup} {
    set folder [dict get $corner dir]
    set frequency [expr {[dict get $setup word] * $::tloop::f_ref}]
    set deck [split [oscillator_deck $corner ${name}_osc [dict get $setup band] [dict get $setup vc] $frequency 1e-9] \n]
    set cut [lsearch -regexp $deck {^\.save }]
    if {$cut < 0} {
        error "tloop: the oscillator deck of $name has no .save line to cut at"
    }
    set deck [concat [lrange $deck 0 $cut-1] [list .control op "set noaskquit" "print all > ${name}_osc.txt" .endc .end]]
    set before [cpu_seconds]
    on_klu $folder ${name}_osc [join $deck \n]
    puts [format "%s_osc: %.2f cpu minutes" $name [expr {([cpu_seconds] - $before) / 60.0}]]

    set nodes {}
    dict for {node value} [op_values [file join $folder ${name}_osc.txt] "the oscillator's operating point for $name"] {
        if {[regexp {^(x(bandgap|ldo|vco|buf|prescaler)\.|(vdd27|vbg|ib_dac|ib_v2i|ib_pre|op|on|pout)$)} $node]} {
            lappend nodes "+ v(xdut.$node)=$value"
        }
    }
    if {[llength $nodes] < 100} {
        error "tloop: the oscillator's operating point for $name gave [llength $nodes] node voltages of its blocks"
    }
    set forced [file join $folder ${name}_ic.inc]
    spicerun::write_file $forced ".ic\n[join $nodes \n]\n"
    return [join [linsert $lines $hold ".include $forced"] \n]
}

# One deck through ngspice; returns its table and cpu minutes
proc ::tloop::simulate {corner name text} {
    set folder [dict get $corner dir]
    if {![file exists [file join $folder .spiceinit]]} {
        spicerun::spiceinit $folder
    }
    set before [cpu_seconds]
    on_klu $folder $name $text
    set minutes [expr {([cpu_seconds] - $before) / 60.0}]
    puts [format "%s: %.2f cpu minutes" $name $minutes]
    return [list [waveform::read_table [file join $folder $name.txt]] $minutes]
}

# A deck on KLU that stops on a singular matrix runs again on Sparse 1.3, whose pivoting has a
# floor that KLU's lacks. Returns the log; extra as for spicerun::ngspice.
#
# A deck that skips the plain Newton pass (noopiter) and finds no operating point by stepping
# runs again with that pass first. At ss the band search's oscillator deck at band 11 and vc
# 0.57 V failed so in the clean-clone CI run of commit afc402c, as did bench model's band 15
# at vc 0.79 V, which then converged with the pass and without a warning.
proc ::tloop::on_klu {folder name text {extra {}}} {
    spicerun::write_file [file join $folder $name.sp] $text
    set before [cpu_seconds]
    if {![catch {spicerun::ngspice $folder $name.sp $extra} log]} {
        return $log
    }
    set newton [newton_deck $text]
    if {$newton ne $text && [regexp -nocase {op failed|operating point could not|gmin stepping failed|source stepping failed} $log]} {
        puts [format "%s: %.2f cpu minutes without an operating point by stepping alone, so the deck runs again with the plain Newton pass first" \
            $name [expr {([cpu_seconds] - $before) / 60.0}]]
        set path [file join $folder $name.log]
        if {[file exists $path]} {
            file rename -force $path [file join $folder ${name}_stepping.log]
        }
        return [on_klu $folder $name $newton $extra]
    }
    set sparse [sparse_deck $text]
    if {![regexp -nocase {singular matrix} $log] || $sparse eq $text} {
        error $log
    }
    puts [format "%s: %.2f cpu minutes lost on KLU, so the deck runs again on Sparse 1.3" $name \
        [expr {([cpu_seconds] - $before) / 60.0}]]
    set path [file join $folder $name.log]
    if {[file exists $path]} {
        file rename -force $path [file join $folder ${name}_klu.log]
    }
    spicerun::write_file [file join $folder $name.sp] $sparse
    return [spicerun::ngspice $folder $name.sp $extra]
}

# Points of a deck whose transient stopped on a collapsed time step, from its log, where each
# point's stretch begins with "@point INDEX" and the last ends with "@point end". Any other
# failure, or a point without its stretch, is an error. ngspice ends with an empty netlist
# error when the deck's last transient stopped, and that line is let through then.
proc ::tloop::stopped_points {text points} {
    set stretches [dict create head {}]
    set current head
    foreach line [split $text \n] {
        if {[regexp {^@point (\S+)\s*$} $line -> next]} {
            set current $next
            dict set stretches $current {}
            continue
        }
        dict append stretches $current $line \n
    }
    if {![dict exists $stretches end]} {
        error "tloop: the log has no end of its points"
    }
    set stopped {}
    foreach point $points {
        if {![dict exists $stretches $point]} {
            error "tloop: the log has no stretch of point $point"
        }
        if {[regexp {Timestep too small} [dict get $stretches $point]]} {
            lappend stopped $point
        }
    }
    dict for {point stretch} $stretches {
        if {$point in $stopped} {
            continue
        }
        foreach line [split $stretch \n] {
            if {$point eq "end" && [llength $stopped] && [regexp {^Error: incomplete or empty netlist} $line]} {
                continue
            }
            if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {simulation\(s\) aborted|Timestep too small|mismatched XSPICE|Unable to open|singular matrix} $line]} {
                error "tloop: point $point failed: $line"
            }
        }
    }
    return $stopped
}

# the deck with KLU added to its options line
proc ::tloop::klu_deck {text} {
    set lines [split $text \n]
    set options [lsearch -regexp $lines {^\.options }]
    if {$options < 0} {
        error "tloop: the deck has no options line to put KLU on"
    }
    if {![regexp {\sklu\M} [lindex $lines $options]]} {
        lset lines $options "[lindex $lines $options] klu"
    }
    return [join $lines \n]
}

# the deck with one word taken off its options line, or as it was without one
proc ::tloop::without_option {text word} {
    set lines [split $text \n]
    set options [lsearch -regexp $lines {^\.options }]
    if {$options < 0} {
        return $text
    }
    lset lines $options [regsub -all "\\s+$word\\M" [lindex $lines $options] {}]
    return [join $lines \n]
}

# the deck with noopiter taken off its options line
proc ::tloop::newton_deck {text} {
    return [without_option $text noopiter]
}

# the deck with KLU taken off its options line
proc ::tloop::sparse_deck {text} {
    return [without_option $text klu]
}

proc ::tloop::label {value} {
    string map {. p - m} [format %.5f $value]
}

# free-running frequency from the output's rising edges after the oscillator has settled
proc ::tloop::frequency_of {table vdd} {
    set times [waveform::column $table time]
    set edges [waveform::crossings $times [waveform::column $table v(out)] [expr {$vdd / 2}] rise]
    set edges [lmap edge $edges {expr {$edge > $::tloop::oscillator_settle ? $edge : [continue]}}]
    if {[llength $edges] < 8} {
        error "tloop: [llength $edges] output edges after [expr {$::tloop::oscillator_settle * 1e9}] ns, too few for a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# oscillator deck at one band and control voltage
proc ::tloop::search_point {corner band vc target} {
    variable frequencies
    set vc [format %.5f $vc]
    set key [list [dict get $corner dir] $band $vc $target $::tloop::steps_per_cycle]
    if {![dict exists $frequencies $key]} {
        set name [format osc_b%02d_%s_%s $band [label $vc] [label [expr {$target / 1e9}]]]
        lassign [simulate $corner $name [oscillator_deck $corner $name $band $vc $target $::tloop::search_stop]] table minutes
        set frequency [frequency_of $table [dict get $corner vdd]]
        puts [format "band %d, vc %s V: %.4f GHz" $band $vc [expr {$frequency / 1e9}]]
        dict set frequencies $key [list $frequency $minutes]
    }
    return [lindex [dict get $frequencies $key] 0]
}

# whole loop with the reference low and the detector held reset, up to the first rising fdiv
# edge after until and at least to minimum. The operating point can leave the divider's
# flip-flops in either state, so that edge comes anywhere from 4 to 20 ns. With a minimum past
# the oscillator's settling the free-running frequency with every real load is measured too.
proc ::tloop::prerun {corner word band vc until {minimum 0}} {
    variable preruns
    set vc [format %.5f $vc]
    set key [list [dict get $corner dir] $word $band $vc $until $minimum $::tloop::steps_per_cycle]
    if {![dict exists $preruns $key]} {
        set name [format pre_%s_b%02d_%s [label $word] $band [label $vc]]
        append name [expr {$minimum > 0 ? "_check" : "_[label [expr {$until * 1e9}]]"}]
        set setup [dict create band $band vc $vc word $word]
        set vdd [dict get $corner vdd]
        set limit [expr {max($until, $minimum) + 25e-9}]
        set control [concat [pause_at_fdiv $until [expr {$vdd / 2}]] [list "stop when time > $minimum" resume]]
        lassign [started $corner $name [loop_deck $corner $name $setup $limit {v(out) v(fdiv)} $control] $setup] table minutes
        set times [waveform::column $table time]
        set fb_edges [waveform::crossings $times [waveform::column $table v(fdiv)] [expr {$vdd / 2}] rise]
        if {[lindex $fb_edges end] eq {} || [lindex $fb_edges end] <= $until} {
            error "tloop: no rising fdiv edge after [format %.2f [expr {$until * 1e9}]] ns in the pre-run $name"
        }
        set frequency {}
        if {$minimum > $::tloop::oscillator_settle} {
            set frequency [frequency_of $table $vdd]
        }
        puts [format "pre-run at band %d, vc %s V: fdiv edges at %s ns%s" $band $vc \
            [join [lmap edge $fb_edges {format %.4f [expr {$edge * 1e9}]}] {, }] \
            [expr {$frequency eq {} ? {} : [format ", %.4f GHz with every load" [expr {$frequency / 1e9}]]}]]
        dict set preruns $key [dict create vc $vc frequency $frequency fb_edges $fb_edges minutes $minutes]
    }
    return [dict get $preruns $key]
}

# a pre-run of this process at the same corner, word, band and vc with an fdiv edge after lead.
# The divider's flip-flops can settle in either state at the operating point, and a change of vc
# by a millivolt can flip them, so no other pre-run places a reference.
proc ::tloop::known_prerun {corner word band vc lead} {
    variable preruns
    dict for {key pre} $preruns {
        lassign $key folder known_word known_band known_vc - - steps
        if {$folder eq [dict get $corner dir] && $known_word == $word && $known_band == $band
            && $known_vc == $vc && $steps == $::tloop::steps_per_cycle && [lindex [dict get $pre fb_edges] end] > $lead} {
            return $pre
        }
    }
    return {}
}

# First band to try for target, from a band that this process has already measured at vc in the
# same run folder, taking the bands as 6.5 % apart; {} when there is none. The power run's search
# at 28.0 then starts one band nearer than the fixed guess.
proc ::tloop::known_band {corner target vc} {
    variable frequencies
    set vc [format %.5f $vc]
    dict for {key value} $frequencies {
        lassign $key folder band known_vc
        if {$folder eq [dict get $corner dir] && $known_vc eq $vc} {
            set frequency [lindex $value 0]
            return [expr {max(0, min(15, $band + round(log($target / $frequency) / log(1.065))))}]
        }
    }
    return {}
}

# band and control voltage for word * f_ref: a band search on the oscillator deck at mid control
# voltage and the gain from a second point, then a check of the free-running frequency in the
# whole loop, which also serves a loop run at that vc as its pre-run. -check 0 leaves the check
# out; -refine 1 moves vc by the check's miss and checks again.
proc ::tloop::start {corner word args} {
    variable band_guess
    set options [dict merge {-check 1 -refine 0} $args]
    if {[dict size $options] != 2} {
        error "tloop: start takes -check and -refine, not '$args'"
    }
    set before [cpu_seconds]
    set target [expr {$word * $::tloop::f_ref}]
    set vdd [dict get $corner vdd]
    set vc_low 0.35
    set vc_high [expr {$vdd - 0.35}]
    set vc_mid [format %.5f [expr {$vdd / 2}]]

    set band_step 160e6
    set band [known_band $corner $target $vc_mid]
    if {$band eq {}} {
        set band 7
        if {[dict exists $band_guess [dict get $corner process]]} {
            set band [dict get $band_guess [dict get $corner process]]
        }
        set band [expr {max(0, min(15, $band + round(($target - 24.37 * $::tloop::f_ref) / $band_step)))}]
    }
    set visited {}
    for {set trial 0} {$trial < 6} {incr trial} {
        dict set visited $band [search_point $corner $band $vc_mid $target]
        set known [lsort -integer [dict keys $visited]]
        if {[llength $known] > 1} {
            set low [lindex $known 0]
            set high [lindex $known end]
            set band_step [expr {([dict get $visited $high] - [dict get $visited $low]) / ($high - $low)}]
        }
        if {$band_step <= 0} {
            error "tloop: band frequencies do not rise with the band code ([dict get $corner corner])"
        }
        set next [expr {max(0, min(15, $band + round(($target - [dict get $visited $band]) / $band_step)))}]
        if {$next == $band || [dict exists $visited $next]} {
            break
        }
        set band $next
    }
    set band [lindex [lsort -real -index 1 [lmap {candidate frequency} $visited {
        list $candidate [expr {abs($frequency - $target)}]
    }]] 0 0]

    set f_mid [dict get $visited $band]
    set vc_probe [expr {$f_mid < $target ? $vc_mid + 0.1 : $vc_mid - 0.1}]
    set gain [expr {([search_point $corner $band $vc_probe $target] - $f_mid) / ($vc_probe - $vc_mid)}]
    if {$gain <= 0} {
        error "tloop: oscillator gain at band $band is not positive ($gain Hz/V)"
    }
    set vc [format %.5f [expr {$vc_mid + ($target - $f_mid) / $gain}]]

    set result [dict create band $band gain $gain frequency {}]
    if {[dict get $options -check]} {
        set until [expr {2 * $::tloop::pfd_lead + $::tloop::largest_start}]
        set measured [dict get [prerun $corner $word $band $vc $until $::tloop::check_stop] frequency]
        dict set result check_offset_ppm [expr {($measured / $target - 1) * 1e6}]
        if {[dict get $options -refine]} {
            set vc [format %.5f [expr {$vc + ($target - $measured) / $gain}]]
            set measured [dict get [prerun $corner $word $band $vc $until $::tloop::check_stop] frequency]
        }
        dict set result frequency $measured
        dict set result offset_ppm [expr {($measured / $target - 1) * 1e6}]
    }
    if {$vc < $vc_low || $vc > $vc_high} {
        error "tloop: the word $word needs vc $vc V at band $band, outside $vc_low to $vc_high V"
    }
    dict set result vc $vc
    dict set result cpu_minutes [expr {([cpu_seconds] - $before) / 60.0}]
    set text [format "start for %s: band %d, vc %s V, gain %.1f MHz/V" $word $band $vc [expr {$gain / 1e6}]]
    if {[dict get $options -check]} {
        append text [format ", %.1f ppm from the word in the whole loop" [dict get $result offset_ppm]]
    }
    puts [format "%s (%.2f cpu minutes)" $text [dict get $result cpu_minutes]]
    return $result
}

# where a run from start_error compares first: its pre-run, and the index among the pre-run's
# fdiv edges of the first edge after the lead, which is also how often the modulator has been
# clocked before that cycle. The first reference edge comes start_error ahead of that edge and
# the detector is enabled before both. A start with fdiv ahead needs no pre-run, because the
# reference can wait for the edge, and gives an empty dict.
proc ::tloop::placement {corner word band vc start_error} {
    set vc [format %.5f $vc]
    set lead [expr {2 * $::tloop::pfd_lead + max($start_error, 0)}]
    set pre [known_prerun $corner $word $band $vc $lead]
    if {$pre eq {} && $start_error > 0} {
        set pre [prerun $corner $word $band $vc $lead]
    }
    if {$pre eq {}} {
        return {}
    }
    set fb_edges [dict get $pre fb_edges]
    set index [expr {[lsearch -sorted -real -bisect $fb_edges $lead] + 1}]
    if {$index >= [llength $fb_edges]} {
        error "tloop: no fdiv edge after [format %.2f [expr {$lead * 1e9}]] ns in the pre-run"
    }
    return [dict create pre $pre index $index]
}

# closed loop from a start error, on transistors. options: -power 1 adds the mean supply power
# over whole reference cycles from reference edge -power_from (default 1) to the last.
proc ::tloop::run {corner name word band vc cycles start_error args} {
    set options [dict merge {-power 0 -power_from 1} $args]
    if {[dict size $options] != 2} {
        error "tloop: run takes -power and -power_from, not '$args'"
    }
    set before [cpu_seconds]
    set vdd [dict get $corner vdd]
    set vc [format %.5f $vc]

    set saves {v(ref) v(fdiv) v(out) v(xdut.vc) i(vsup33) i(vsup12) v(n4) v(n3) v(n2) v(n1) v(n0)}
    set setup [dict create band $band vc $vc word $word]
    set place [placement $corner $word $band $vc $start_error]
    if {$place ne {}} {
        set pre [dict get $place pre]
        set fb_edges [dict get $pre fb_edges]
        set index [dict get $place index]
        set first_fb [lindex $fb_edges $index]
        set ref_delay [expr {$first_fb - $start_error}]
        set pfd_start [expr {min($ref_delay, $first_fb) - $::tloop::pfd_lead}]
        if {$index > 0 && [lindex $fb_edges $index-1] >= $pfd_start} {
            error "tloop: an fdiv edge falls between the detector's enable and the first reference edge"
        }
        dict set setup ref_delay $ref_delay
        dict set setup pfd_start $pfd_start
        set stop [expr {$ref_delay + ($cycles - 0.5) / $::tloop::f_ref}]
        set frequency [dict get $pre frequency]
    } else {
        # The reference is placed on the first fdiv edge after the oscillator has settled. An
        # earlier edge can come from the divider's state at the operating point, and the cycle
        # after it can be short: in the CI run of commit e26dff4 at tt the forced start gave fdiv
        # edges at 3.39 and 7.67 ns and then every 10 ns, and a reference placed on the first
        # edge saw two fdiv edges in its first cycle.
        set pfd_start [expr {max($::tloop::pfd_lead, $::tloop::oscillator_settle)}]
        dict set setup pfd_start $pfd_start
        dict set setup place [dict create offset [expr {10e-12 - $start_error}] \
            duration [expr {($cycles - 0.5) / $::tloop::f_ref}]]
        set stop [expr {$pfd_start + 25e-9 + $cycles / $::tloop::f_ref}]
        set frequency {}
    }
    lassign [started $corner $name [loop_deck $corner $name $setup $stop $saves] $setup] table

    set result [measure $table $vdd $cycles]
    check_moduli [dict get $result all_moduli] $word
    set first_error [lindex [dict get $result errors] 0]
    if {abs($first_error - $start_error) > max(0.1 * abs($start_error), 200e-12)} {
        error "tloop: the run started [format %.1f [expr {$first_error * 1e12}]] ps late, not [format %.1f [expr {$start_error * 1e12}]] ps, so its reference was not placed as meant"
    }
    dict set result frequency $frequency
    if {[dict get $options -power]} {
        set supplies [dict create i(vsup33) [dict get $corner vdd33] i(vsup12) $vdd]
        set ref_edges [dict get $result ref_edges]
        dict set result power [average_power $table $supplies $ref_edges [dict get $options -power_from]]
        set cycle_power {}
        foreach edge [lrange $ref_edges 0 end-1] next [lrange $ref_edges 1 end] {
            lappend cycle_power [average_power $table $supplies [list $edge $next] 0]
        }
        dict set result cycle_power $cycle_power
    }
    dict set result cpu_minutes [expr {([cpu_seconds] - $before) / 60.0}]
    return $result
}

proc ::tloop::print_cycles {result} {
    foreach ref [dict get $result ref_edges] error [dict get $result errors] vc [dict get $result vc] \
        modulus [dict get $result moduli] count [dict get $result counts] {
        puts [format "t_ref %8.3f ns  error %8.1f ps  vc %.4f V  modulus %2d  count %2s" \
            [expr {$ref * 1e9}] [expr {$error * 1e12}] $vc $modulus $count]
    }
}

# ten reference cycles on transistors alone at 24.37, started 3 ns late: count_errors and
# correction_pct, with the run's dict returned for the comparison with the model
proc ::tloop::ten_cycles {corner} {
    set word 24.37
    set start_error 3e-9
    set start [start $corner $word]
    set result [run $corner ten $word [dict get $start band] [dict get $start vc] 10 $start_error]
    set correction [correction [dict get $result errors] [dict get $result moduli] $word $start_error \
        [dict get $result frequency]]
    print_cycles $result
    puts [format "ten cycles on transistors at %s: band %d, vc %s V, free-running %.1f ppm from the word" \
        [dict get $corner corner] [dict get $start band] [dict get $start vc] [dict get $start offset_ppm]]
    puts "count_errors = [dict get $result count_errors]"
    puts "correction_pct = [format %.1f $correction]"
    puts [format "ten cycles took %.1f cpu minutes, %.1f of them in the start" \
        [expr {[dict get $start cpu_minutes] + [dict get $result cpu_minutes]}] [dict get $start cpu_minutes]]
    dict set result correction_pct $correction
    dict set result start $start
    return $result
}

# body run in the caller with every deck at count steps an oscillator cycle
proc ::tloop::with_steps {count body} {
    variable steps_per_cycle
    if {![string is integer -strict $count] || $count < 20} {
        error "tloop: $count steps an oscillator cycle, at least 20 needed"
    }
    set saved $steps_per_cycle
    set steps_per_cycle $count
    try {
        uplevel 1 $body
    } finally {
        set steps_per_cycle $saved
    }
}

# power locked at 28.0 on transistors, three reference edges from a zero start averaged over the
# second whole cycle, plus the routed logic's power that bench flow checks
proc ::tloop::power {corner} {
    variable root
    variable power_steps
    set logic [logicbench::read_routed_power [file join $root rtl routed_power.txt]]
    set word 28.0
    with_steps $power_steps {
        set start [start $corner $word -check 0]
        set result [run $corner power $word [dict get $start band] [dict get $start vc] 3 0 -power 1 -power_from 1]
    }
    print_cycles $result
    foreach power [dict get $result cycle_power] cycle {1 2} {
        puts [format "reference cycle %d: %.2f mW" $cycle [expr {$power * 1e3}]]
    }
    set analog [expr {[dict get $result power] * 1e3}]
    puts [format "power_transistor_mw = %.2f" $analog]
    puts [format "power run took %.1f cpu minutes, %.1f of them in the start" \
        [expr {[dict get $start cpu_minutes] + [dict get $result cpu_minutes]}] [dict get $start cpu_minutes]]

    puts [format "power_logic_mw = %.3f" $logic]
    puts [format "power: %.2f mW from both supplies in the transistor run at %s and W = 28.0 (schematic, prescaler extracted), %.3f mW of routed logic at typical Liberty (bench flow)" \
        $analog [dict get $corner corner] $logic]
    puts [format "power_mw = %.2f" [expr {$analog + $logic}]]
    dict set result logic_mw $logic
    return $result
}

# edges, phase errors, moduli and counts of a closed run, one entry a reference cycle. Each
# reference edge is paired with the nearest fdiv edge; cycle j runs from that fdiv edge to the
# next, whose count is judged against the modulus loaded at its first edge.
proc ::tloop::measure {table vdd cycles} {
    set times [waveform::column $table time]
    set level [expr {$vdd / 2}]
    set ref_edges [waveform::crossings $times [waveform::column $table v(ref)] $level rise]
    if {[llength $ref_edges] < $cycles} {
        error "tloop: [llength $ref_edges] reference edges of $cycles"
    }
    set ref_edges [lrange $ref_edges 0 [expr {$cycles - 1}]]
    set period [expr {1.0 / $::tloop::f_ref}]
    set all_fb [waveform::crossings $times [waveform::column $table v(fdiv)] $level rise]
    set out_edges [waveform::crossings $times [waveform::column $table v(out)] $level rise]

    set errors {}
    set paired {}
    foreach ref $ref_edges {
        set index [lsearch -sorted -real -bisect $all_fb $ref]
        set best {}
        foreach candidate [list $index [expr {$index + 1}]] {
            if {$candidate >= 0 && $candidate < [llength $all_fb]} {
                if {$best eq {} || abs([lindex $all_fb $candidate] - $ref) < abs([lindex $all_fb $best] - $ref)} {
                    set best $candidate
                }
            }
        }
        if {$best eq {} || abs([lindex $all_fb $best] - $ref) >= $period / 2} {
            error "tloop: no fdiv edge within half a period of the reference edge at [format %.4f [expr {$ref * 1e9}]] ns"
        }
        if {[llength $paired] && $best != [lindex $paired end] + 1} {
            error "tloop: [expr {$best - [lindex $paired end]}] fdiv edges in the reference cycle before [format %.4f [expr {$ref * 1e9}]] ns"
        }
        lappend paired $best
        lappend errors [expr {[lindex $all_fb $best] - $ref}]
    }

    set first [lindex $paired 0]
    set fb_edges [lrange $all_fb $first end]
    set all_moduli [moduli $table $all_fb $vdd]
    set moduli [lrange $all_moduli $first [expr {$first + $cycles - 1}]]

    # a cycle is counted only when the record holds its closing fdiv edge and an output edge after
    # it, so the last cycle of a run that stops just past an fdiv edge is left uncounted
    set counted [lrange $fb_edges 0 $cycles]
    while {[llength $counted] > 2 && [lindex $counted end] >= [lindex $out_edges end-1]} {
        set counted [lrange $counted 0 end-1]
    }
    if {[llength $counted] < $cycles} {
        error "tloop: only [expr {[llength $counted] - 1}] of $cycles cycles lie whole within the output's edges"
    }
    set counts [counts $out_edges $counted]
    set count_errors 0
    foreach count $counts modulus $moduli {
        if {$count ne {} && $count != $modulus} {
            incr count_errors
        }
    }
    set vc_column [waveform::column $table v(xdut.vc)]
    set vc [lmap edge $ref_edges {waveform::value_at $times $vc_column $edge}]
    return [dict create ref_edges $ref_edges fb_edges [lrange $fb_edges 0 [expr {$cycles - 1}]] errors $errors \
        moduli $moduli counts $counts count_errors $count_errors vc $vc all_moduli $all_moduli]
}

# rising edges of the output between consecutive fdiv edges. fdiv is retimed from the output,
# so each fdiv edge follows its launching output edge at one usual delay. The boundary of a
# cycle is put half a period after that launching edge, where no output edge lies, so that a
# numerical picosecond cannot move an edge from one cycle to the next.
proc ::tloop::counts {out_edges fb_edges} {
    if {[llength $fb_edges] < 2} {
        error "tloop: [llength $fb_edges] fdiv edges, two needed for a count"
    }
    if {[llength $out_edges] < 3} {
        error "tloop: [llength $out_edges] output edges, too few to count"
    }
    foreach list [list $out_edges $fb_edges] name {output fdiv} {
        foreach edge $list {
            if {![string is double -strict $edge]} {
                error "tloop: $name edge '$edge' is not a number"
            }
        }
        if {[lsort -real $list] ne $list} {
            error "tloop: $name edges are not in time order"
        }
    }
    if {[lindex $fb_edges 0] <= [lindex $out_edges 1] || [lindex $fb_edges end] >= [lindex $out_edges end-1]} {
        error "tloop: fdiv edges reach beyond the output's edges"
    }

    # usual place of an fdiv edge within the output period, as a circular mean
    set periods {}
    set sine 0.0
    set cosine 0.0
    set two_pi [expr {2.0 * acos(-1.0)}]
    foreach fb $fb_edges {
        set index [lsearch -sorted -real -bisect $out_edges $fb]
        set before [lindex $out_edges $index]
        set period [expr {[lindex $out_edges $index+1] - $before}]
        set phase [expr {($fb - $before) / $period}]
        set sine [expr {$sine + sin($two_pi * $phase)}]
        set cosine [expr {$cosine + cos($two_pi * $phase)}]
        lappend periods $period
    }
    set usual [expr {atan2($sine, $cosine) / $two_pi}]

    set boundaries {}
    foreach fb $fb_edges period $periods {
        set guess [expr {$fb - $usual * $period}]
        set index [lsearch -sorted -real -bisect $out_edges $guess]
        set launch [lindex $out_edges $index]
        if {$guess - $launch > 0.5 * $period} {
            set launch [lindex $out_edges $index+1]
        }
        if {abs($guess - $launch) > 0.25 * $period} {
            error "tloop: the fdiv edge at [format %.4f [expr {$fb * 1e9}]] ns lies [format %.2f [expr {($guess - $launch) / $period}]] of a period from its usual place, so its count is undecided"
        }
        lappend boundaries [expr {$launch + 0.5 * $period}]
    }

    set result {}
    foreach start [lrange $boundaries 0 end-1] stop [lrange $boundaries 1 end] {
        lappend result [expr {[lsearch -sorted -real -bisect $out_edges $stop] - [lsearch -sorted -real -bisect $out_edges $start]}]
    }
    return $result
}

# modulus loaded at each fdiv edge. divctl loads k on the pout edge that launches fdiv, and the
# 2/3 cells take p one pout cycle earlier, both from the value that the modulator set on the
# edge before, so the pins are read halfway between the two edges.
proc ::tloop::moduli {table fb_edges vdd} {
    if {[llength $fb_edges] < 2} {
        error "tloop: [llength $fb_edges] fdiv edges, two needed to read the modulus"
    }
    set times [waveform::column $table time]
    set levels {}
    foreach bit {4 3 2 1 0} {
        lappend levels [waveform::column $table v(n$bit)]
    }
    set result {}
    set previous [expr {max(2 * [lindex $fb_edges 0] - [lindex $fb_edges 1], [lindex $times 0])}]
    foreach fb $fb_edges {
        set time [expr {($previous + $fb) / 2}]
        set modulus 0
        foreach bit {4 3 2 1 0} column $levels {
            set level [waveform::value_at $times $column $time]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                error "tloop: modulus bit n$bit reads [format %.3f $level] V at [format %.4f [expr {$time * 1e9}]] ns, neither low nor high"
            }
            set modulus [expr {$modulus * 2 + ($level > $vdd / 2)}]
        }
        lappend result $modulus
        set previous $fb
    }
    return $result
}

# moduli of a plain MASH 1-1 started from zero, which the preset modulator gives from its
# first clock; the fraction is rounded to 20 bits with a forced lsb, as in the co-simulation
proc ::tloop::mash_sequence {word count} {
    set whole [expr {int(floor($word))}]
    set step [expr {2 * int(floor(($word - $whole) * 1048576.0 + 0.5)) + 1}]
    set size [expr {1 << 21}]
    set first 0
    set second 0
    set carry_before 0
    set result {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set first [expr {$first + $step}]
        set carry1 [expr {$first >= $size}]
        set first [expr {$first % $size}]
        set second [expr {$second + $first}]
        set carry2 [expr {$second >= $size}]
        set second [expr {$second % $size}]
        lappend result [expr {$whole + $carry1 + $carry2 - $carry_before}]
        set carry_before $carry2
    }
    return $result
}

# the moduli read before each fdiv edge must be the MASH sequence, or the word's integer part
# and then the sequence where the record's first fdiv edge is the modulator's first clock, so
# that a modulator held in reset, clocked twice or fed the wrong word fails
proc ::tloop::check_moduli {moduli word} {
    if {[llength $moduli] < 3} {
        error "tloop: [llength $moduli] moduli, too few to check the modulator"
    }
    foreach modulus $moduli {
        if {![string is integer -strict $modulus]} {
            error "tloop: modulus '$modulus' is not a whole number"
        }
    }
    set count [llength $moduli]
    set whole [expr {int(floor($word))}]
    if {$moduli ne [mash_sequence $word $count]
        && $moduli ne [concat $whole [mash_sequence $word [expr {$count - 1}]]]} {
        error "tloop: moduli [join $moduli] are not a MASH 1-1 sequence at $word from its preset"
    }
}

# share of the start error removed by reference cycles 8 to 10, in percent. The quantization
# phase is what the modulus sequence alone puts on fdiv against the reference, so a dead loop
# gives zero. frequency is that of the oscillator before the loop closed, by default the word's.
proc ::tloop::correction {errors moduli word start_error {frequency {}}} {
    foreach value [concat $errors $moduli [list $word $start_error]] {
        if {![string is double -strict $value]} {
            error "tloop: '$value' is not a number"
        }
    }
    if {[llength $errors] < 10} {
        error "tloop: [llength $errors] reference cycles, 10 needed for the correction"
    }
    if {[llength $moduli] < 9} {
        error "tloop: [llength $moduli] moduli, 9 needed for the correction"
    }
    if {$frequency eq {}} {
        set frequency [expr {$word * $::tloop::f_ref}]
    }
    set start [lindex $errors 0]
    if {$start_error == 0 || abs($start - $start_error) > 0.1 * abs($start_error)} {
        error "tloop: the first cycle's error [format %.1f [expr {$start * 1e12}]] ps is not the start error [format %.1f [expr {$start_error * 1e12}]] ps"
    }
    foreach modulus $moduli {
        if {$modulus < 16 || $modulus > 31 || $modulus != round($modulus)} {
            error "tloop: modulus $modulus lies outside 16 to 31"
        }
    }

    set quantization 0.0
    set net {}
    for {set cycle 0} {$cycle < 10} {incr cycle} {
        lappend net [expr {[lindex $errors $cycle] - $quantization}]
        if {$cycle < 9} {
            set modulus [lindex $moduli $cycle]
            set quantization [expr {$quantization + $modulus / $frequency - 1.0 / $::tloop::f_ref}]
        }
    }
    set late [expr {([lindex $net 7] + [lindex $net 8] + [lindex $net 9]) / 3.0}]
    return [expr {100.0 * ($start - $late) / $start}]
}

# mean power from the supplies over whole reference cycles, from reference edge first to the last
proc ::tloop::average_power {table supplies ref_edges first} {
    if {$first < 0 || $first + 1 >= [llength $ref_edges]} {
        error "tloop: no whole reference cycle from edge $first of [llength $ref_edges]"
    }
    return [waveform::supply_power $table $supplies [lindex $ref_edges $first] [lindex $ref_edges end]]
}
