set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts bands.tcl]
source [file join $root scripts spur.tcl]

# "gain" measures the oscillator's gain about the lock vc of each word alone, for a bench that
# needs nothing else
set part [lindex $argv 0]
if {$part ni {{} gain}} {
    puts stderr "bands: unknown part $part"
    exit 2
}

set vc_margin 0.35
set review_vc 0.79
set kick_time 0.1e-9
set start_cycles 1
set span 1
set steps_per_cycle 50
set settle_limit 0.005
set swing_floor 0.06
set gain_floor 2.0
set pulse_limit 3.4e9
set reference 100e6
# one count of the band search, which counts 8 W fdiv edges in 8 N_s reference periods
set count_step [expr {$reference / 8}]
set words {20.0 24.37 28.0}
set word_low 20.0
set word_high 28.0
set cold -40
set hot 125
set hot_above 80

set corner [spicerun::corner]
set folder [dict get $corner dir]
set vdd [dict get $corner vdd]
set temperature [dict get $corner temp]
set netlist [dict get $corner netlist]
set netlist_text [spicerun::read_file $netlist]
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne {}}]
spicerun::spiceinit $folder

# the middle is the pump's middle hold level, half of vdd12
set vc_of [dict create lo $vc_margin mid [expr {$vdd / 2.0}] hi [expr {$vdd - $vc_margin}] review $review_vc]
set supply_of [dict create lo $vdd mid $vdd hi $vdd review $vdd]

# the same three control voltages with vdd12 at its low limit, as sides of their own
set supply_low 1.14
foreach side {lo mid hi} value [list $vc_margin [expr {$supply_low / 2.0}] [expr {$supply_low - $vc_margin}]] {
    dict set vc_of ${side}_droop $value
    dict set supply_of ${side}_droop $supply_low
}
set review_side [expr {abs([dict get $vc_of hi] - $review_vc) < 1e-6 ? "hi" : "review"}]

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
    [npn_nets $netlist_text replica {vdd27 vss xvco.vtb xvco.vgp} xvco.xreplica] \
    [npn_nets $netlist_text v2i {vdd27 vss vc ib_v2i xvco.vtb} xvco.xv2i] \
    [npn_nets $netlist_text bandgap {vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre} xbandgap] \
    [npn_nets $netlist_text ldo {vdd33 vlogic vss vbg en regulated pg} xldo] \
    [npn_nets $netlist_text vco_buf {vload vlogic vss op on out} xbuf]]

# next stages, as drawn where they exist
set has_buffer [regexp -nocase -line {^\.subckt\s+vco_buf\s} $netlist_text]
set has_prescaler [regexp -nocase -line {^\.subckt\s+prescaler\s} $netlist_text]
if {!$has_buffer || !$has_prescaler} {
    error "the oscillator's loads vco_buf and prescaler must both be in the netlist"
}

# deck head: every point is kicked from its operating point, which is the first sample of
# each transient
set head "* vco bands at corner [dict get $corner corner]
.include [dict get $corner header]
.include $netlist
.include [file join $root analog vco.sp]

* regulator and bandgap
* the next stages hang on their own ammeter, so isup is the oscillator's alone
vsup33 vdd33 0 [dict get $corner vdd33]
vgnd vss 0 0
vlogic vlogic 0 {vdd}
vs_en s_en 0 {vdd}
xs_en s_en en vss rppd w=1u l=3.85u
xbandgap vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vlogic vss vbg en regulated pg ldo
cw_pg pg vss 2f
xcp_bias ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; the pump's own sink
vsup vdd27 regulated 0
vload vload regulated 0
vvc vc 0 $vc_margin

* band code, enable and step are static in every point, which starts from its own operating
* point, so each comes through a 1 kohm source resistor
"
foreach bit {0 1 2 3} {
    append head "vs_b$bit s_b$bit 0 0\nxs_b$bit s_b$bit b$bit vss rppd w=1u l=3.85u\n"
}
append head "
xvco vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on vco
cw_op op vss 12f
cw_on on vss 12f

* next stages
xbuf vload vlogic vss op on out vco_buf
xout out vss cap_cmim w=8.16u l=8.16u
xpre vload vlogic vss op on step ib_pre pout prescaler
vs_step s_step 0 0
xs_step s_step step vss rppd w=1u l=3.85u
cw_pout pout vss 6f

* start-up kick, differential so that it leaves the bias undisturbed
ikick xvco.xring.o1a xvco.xring.o1b pulse(0 0.2m [expr {$kick_time * 1e9}]n 20p 20p 100p)

* small-signal probes of the ring's loop, zero except in the ac runs
iprobe2 xvco.xring.o2a xvco.xring.o2b dc 0 ac 0
iprobe3 xvco.xring.o3a xvco.xring.o3b dc 0 ac 0

* a shunt on every node lets the cold operating point converge without a singular-matrix
* warning in the first Newton pass
* KLU took a quarter less time than the sparse solver in the transient of a point run alone
* (3500 equations) and about 6 % less over the decks of a mismatch sample, with edge times that
* agree within 3e-5 of a period. Its plain Newton pass from nodesets fails
* on a singular matrix at the psp internal nodes, so decks with nodesets skip it (noopiter) and
* take a gmin stepping whose first step goes straight to the final gmin (gminfactor=1e10),
* which is a Newton pass with the diagonal held at 1e-12 and converges in about 25
* iterations.
.options method=trap rshunt=RSHUNT OPITER SOLVER STEPPING
"

proc set_point {band side temperature} {
    global vc_of supply_of
    set supply [dict get $supply_of $side]
    set text "alter vlogic dc = $supply\nalter vs_en dc = $supply\n"
    foreach bit {0 1 2 3} {
        append text "alter vs_b$bit dc = [expr {($band >> $bit) & 1 ? $supply : 0}]\n"
    }
    append text "alter vvc dc = [dict get $vc_of $side]\noption temp=$temperature\n"
}

proc vce_lines {tag index} {
    global npns
    set text {}
    foreach device $npns {
        lassign $device device_name collector emitter
        append text "let vce = v($collector)$index - v($emitter)$index\necho \"@vce $tag $device_name \$&vce\"\n"
    }
    return $text
}

# a point is {band side temperature guess}, with guess the expected frequency in Hz: the step
# holds 50 steps a cycle up to step_margin above it, and the windows hold their cycles down to
# slow_margin below it
proc point_window {guess step_margin slow_margin} {
    global steps_per_cycle kick_time start_cycles span
    set step [expr {1.0 / ($steps_per_cycle * $step_margin * $guess)}]
    set slow [expr {$slow_margin * $guess}]
    set start [expr {$kick_time + $start_cycles / $slow}]
    set stop [expr {$start + (2 * $span + 1) / $slow}]
    return [list $step $start $stop]
}

# Every deck but the seeds starts each operating point from the nodes of a seed's, because a
# plain Newton pass from zero can reach a NaN in the hbt self-heating, and gmin stepping costs
# as much as a transient. The seeds go straight to gmin stepping (noopiter). A probe is an
# operating point whose nodes are written for the seeds, followed by ac runs of the ring's loop;
# it is {band side temperature name ?part?}, where part op stops after the operating point
# and part ac runs the ac runs alone.
proc run_deck {name points probes seeds {anchored 1} {shunt 1e12} {method {}}} {
    global head folder span vdd pulse_limit kick_time anchor_margins point_margins
    if {$method eq {}} {
        set method [expr {$seeds eq {} ? "zero_klu" : "near_klu"}]
    }
    lassign [split $method _] start solver

    # A gmin stepping from zero ends in a NaN in the hbt self-heating at some band codes, and
    # which ones changes with the iterations allowed a step (itl2), so the retries from zero
    # cut the steps at 20 and then at 15 iterations.
    set stepping [dict get {zero {} step20 itl2=20 step15 itl2=15 near gminfactor=1e10 seeds {}} $start]
    set deck [string map [list RSHUNT $shunt SOLVER $solver STEPPING $stepping] $head]
    if {$start in {zero step20 step15}} {
        set deck [string map {OPITER noopiter} $deck]
    } elseif {$seeds ne {}} {
        set deck [string map [list OPITER [expr {$start eq "near" ? "noopiter" : ""}]] $deck]
        if {$solver eq "klu"} {
            set seeds [string map {.sp _full.sp} $seeds]
        }
        append deck ".include [file join $folder $seeds]\n"
    } else {
        error "deck $name needs nodesets for $method"
    }
    append deck ".control\nset noaskquit\n"

    foreach probe $probes {
        lassign $probe band side temperature label part
        file delete -- {*}[glob -nocomplain -directory $folder gain_${label}_*.txt]
        append deck [set_point $band $side $temperature]
        if {$part ne "ac"} {
            file delete -- [file join $folder nodes_$label.txt]
            append deck "op\nprint all > nodes_$label.txt\n[vce_lines probe\[$label\] {}]"
        }
        if {$part eq "op"} {
            append deck "destroy all\n"
            continue
        }
        foreach source {2 3} ratio {{o1 o2} {o2 o1}} {
            lassign $ratio top bottom
            append deck "alter iprobe$source ac = 1u\n"
            append deck "ac dec 200 0.2g 8g\n"
            append deck "let ratio = (v(xvco.xring.${top}a) - v(xvco.xring.${top}b)) / (v(xvco.xring.${bottom}a) - v(xvco.xring.${bottom}b))\n"
            append deck "let ratio_re = real(ratio)\nlet ratio_im = imag(ratio)\n"
            append deck "wrdata gain_${label}_$source.txt ratio_re ratio_im\n"
            append deck "alter iprobe$source ac = 0\n"
        }
        append deck "echo \"@gain $band $side $temperature $label\"\ndestroy all\n"
    }
    # The first point of a deck, the anchor, is sized with wide margins. Every later point's
    # guess is scaled by the anchor's measured frequency over its guess, so a sample or a
    # corner that shifts the whole band plan keeps the tight margins. The first point of each
    # other side is sized like the anchor, because mismatch moves the ends of vc against the
    # middle and sent most of a side to a retry. After that each point's measurement sets its
    # side's scale for the next band, because the plan's error grows across the eight bands of a
    # deck (band 7 ran 0.2 % faster than its step allowed at tt). A retry deck, whose guesses
    # are off on purpose, has no anchor.
    set deck_sides [lsort -unique [lmap point $points {lindex $point 1}]]
    foreach side $deck_sides {
        append deck "set scale_$side = 1\n"
    }
    set first $anchored
    set scaled {}
    foreach point $points {
        lassign $point band side temperature guess fine
        set lead [expr {$anchored && ($first || $side ni $scaled)}]
        lassign [point_window $guess {*}[expr {$lead || !$anchored ? $anchor_margins : $point_margins}]] step start stop
        if {$fine ne {}} {
            set step [expr {$step / $fine}]
        }
        append deck "echo \"@begin $band $side $temperature\"\n"
        append deck [set_point $band $side $temperature]
        foreach quantity {step start stop} value [list $step [expr {$start - $kick_time}] [expr {$stop - $kick_time}]] offset [list 0 $kick_time $kick_time] {
            append deck "let sized = $offset + $value / \$scale_$side\nset point_$quantity = \"\$&sized\"\n"
        }
        append deck "tran \$point_step \$point_stop 0 \$point_step\n"
        # a failed measure keeps its old value, so a point that stops leaves its scale alone
        if {$anchored} {
            append deck "let tb = 0\nlet tc = 0\n"
        }
        append deck [vce_lines point {[0]}]
        append deck "meas tran ta when v(op)=v(on) rise=1 td=\$point_start
meas tran tb when v(op)=v(on) rise=[expr {1 + $span}] td=\$point_start
meas tran tc when v(op)=v(on) rise=[expr {1 + 2 * $span}] td=\$point_start
meas tran swing pp v(op) from=\$point_start to=\$point_stop
meas tran isup avg i(vsup) from=\$point_start to=\$point_stop
echo \"@point $band $side $temperature \$point_step \$point_start \$&ta \$&tb \$&tc \$&swing \$&isup\"
"
        if {$anchored} {
            append deck "let ratio = \$scale_$side\nif tc > tb\nlet ratio = $span / (tc - tb) / $guess\nend\n"
            foreach other [expr {$first ? $deck_sides : [list $side]}] {
                append deck "set scale_$other = \"\$&ratio\"\n"
            }
            lappend scaled $side
            set first 0
        }
        # output high and low times where the loop can park or lock
        if {$side eq "mid" && $guess < $pulse_limit} {
            append deck "meas tran ua when v(out)=[expr {$vdd / 2}] rise=1 td=\$point_start
set edge = \"\$&ua\"
meas tran ub when v(out)=[expr {$vdd / 2}] fall=1 td=\$edge
set edge = \"\$&ub\"
meas tran uc when v(out)=[expr {$vdd / 2}] rise=1 td=\$edge
echo \"@pulse $band $side $temperature \$&ua \$&ub \$&uc\"
"
        }
        append deck "destroy all\n"
    }
    append deck "echo \"@begin end\"\n.endc\n.end\n"
    spicerun::write_file [file join $folder $name.sp] $deck
    if {![catch {spicerun::ngspice $folder $name.sp} log]} {
        return [list $log {}]
    }

    # A transient that stops on a time step too small, or ends before its measures have all
    # their edges, is run again; any other error fails the bench. The point's whole stretch of
    # the log is dropped.
    set message $log
    set path [file join $folder $name.log]
    if {![file exists $path]} {
        error $message
    }
    set text [bands::drop_stepping_warnings [spicerun::read_file $path]]
    set kept {}
    set failed {}
    set stretch {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^@begin (.*)$} $line -> next]} {
            set reason [expr {$current eq {} ? {} : [stretch_failure $stretch]}]
            if {$reason ne {}} {
                set index [lsearch -exact [lmap point $points {lrange $point 0 2}] $current]
                lappend failed [list [lindex $points $index] $reason]
            } else {
                append kept $stretch
            }
            set stretch {}
            set current [expr {$next eq "end" ? {} : $next}]
        }
        append stretch $line \n
    }
    append kept $stretch

    # ngspice ends with "incomplete or empty netlist" when the deck's last transient stopped
    foreach line [split $kept \n] {
        if {$failed ne {} && [regexp {^Error: incomplete or empty netlist} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {simulation\(s\) aborted|Timestep too small|mismatched XSPICE|Unable to open|singular matrix} $line]} {
            if {[regexp {Transient op failed|operating point could not} $kept]} {
                error "ngspice $name.sp: no operating point ($message)"
            }
            error $message
        }
    }
    # a run whose only complaint was a singular matrix inside a stepping that completed passes
    if {$failed eq {}} {
        if {[regexp {: Warning: singular matrix} $message] && [regexp -line {^@begin end$} $kept]} {
            return [list $kept {}]
        }
        error $message
    }
    return [list $kept $failed]
}

# why a point's stretch of the log failed: no operating point, stopped on a time step, short
# of edges, or neither
proc stretch_failure {stretch} {
    if {[regexp {Transient op failed|operating point could not} $stretch]} {
        return op
    }
    if {[regexp {Timestep too small} $stretch]} {
        return stopped
    }
    set errors [regexp -all -inline -line {^\s*Error.*$} $stretch]
    if {$errors eq {}} {
        return {}
    }
    foreach line $errors {
        if {![regexp {out of interval|no such variable} $line]} {
            return {}
        }
    }
    return short
}

# Points of one deck, with up to five more runs for those that found no operating point,
# stopped on a time step (at finer steps), ended short of edges (sized for a slower
# oscillator), were still settling, or ran faster than their guess allowed for (at steps from
# the measured frequency). Gmin and source stepping from zero at 125 C can end in a NaN in the
# hbt self-heating, so a point that fails steps from zero again twice with shorter gmin steps,
# then starts from the nodesets of the probe at its temperature (seed_name), and one that fails
# there too takes 1 Gohm node shunts in place of 1 Tohm. 1 Gohm draws at most 3.3 nA a node,
# but a band table at 125 C read 0.2 to 0.3 % low with it at ss, so only a failure brings it
# in.
proc measure {name points probes seeds {shunt 1e12} {seed_name {}} {method {}}} {
    global settled
    if {$method eq {}} {
        set method [expr {$seeds eq {} ? "zero_klu" : "near_klu"}]
    }
    set deck $name
    set start $seeds

    # a deck that fails outside its points (a probe) runs again whole, down the same steps
    while {[catch {run_deck $deck $points $probes $start 1 $shunt $method} outcome]} {
        if {![regexp {no operating point|Transient op failed|operating point could not} $outcome]} {
            error $outcome
        }
        if {$method eq "zero_klu"} {
            set method step20_klu
        } elseif {$method eq "near_klu"} {
            set method seeds_sparse
        } elseif {$method eq "step20_klu"} {
            set method step15_klu
        } elseif {$method in {step15_klu seeds_sparse} && ($start ne {} || $seed_name ne {})} {
            set method seeds_klu
            if {$start eq {}} {
                set start [seed_file $seed_name]
            }
        } elseif {$shunt > 1e9} {
            set shunt 1e9
        } elseif {$method eq "step15_klu"} {
            set method zero_sparse
        } else {
            error $outcome
        }
        set deck ${name}_$method[expr {$shunt < 1e12 ? "_shunt" : ""}]
        puts "run again whole ($method, [format %g $shunt] ohm shunts): $name"
    }
    set settled [list $start $shunt $method]
    lassign $outcome log failed
    set result [deck_results $log $points $failed $probes $shunt $method]
    set failed [lmap entry $failed {list {*}$entry $shunt $method}]
    foreach fine {1.5 2.0 2.0 2.0 2.0 2.0 2.0} suffix {again third fourth fifth sixth seventh eighth} {
        set coarse [dict get $result coarse]
        dict set result coarse {}
        set again [bands::retry $failed [dict values $coarse] $fine]
        if {$again eq {}} {
            return $result
        }
        set failed {}
        foreach setting [lsort -unique [lmap entry $again {lrange $entry 0 1}]] {
            lassign $setting shunt method
            set group [lmap entry $again {expr {[lrange $entry 0 1] eq $setting ? [lindex $entry 2] : [continue]}}]
            set deck ${name}_${suffix}_$method[expr {$shunt < 1e12 ? "_shunt" : ""}]
            set start $seeds
            if {$method eq "seeds_klu" && $seeds eq {}} {
                if {$seed_name eq {}} {
                    error "band [lrange [lindex $group 0] 0 2] found no operating point, and deck $name has no probe to start from"
                }
                set start [seed_file $seed_name]
            }
            puts "run again ($method): [join [lmap point $group {lrange $point 0 2}] {, }]"
            lassign [run_deck $deck $group {} $start 0 $shunt $method] log group_failed
            set second [deck_results $log $group $group_failed {} $shunt $method]
            set result [merge $result $second]
            dict for {key entry} [dict get $second coarse] {
                dict set result coarse $key $entry
            }
            lappend failed {*}[lmap entry $group_failed {list {*}$entry $shunt $method}]
        }
    }
    if {$failed ne {}} {
        error "band [lrange [lindex $failed 0 0] 0 2] failed eight times ([lindex $failed 0 1])"
    }
    if {[dict size [dict get $result coarse]] > 0} {
        error "band [lindex [dict keys [dict get $result coarse]] 0] is still unsettled or short of 50 steps a cycle"
    }
    return $result
}

# results of the points of a deck that did not fail, each with the shunt it ran with; the
# coarse entries come back as {key guess fine shunt method}
proc deck_results {log points failed probes shunt method} {
    set redo [lmap entry $failed {lrange [lindex $entry 0] 0 2}]
    set done [lmap point $points {expr {[lrange $point 0 2] in $redo ? [continue] : $point}}]
    if {$done eq {} && $probes eq {}} {
        return [dict create frequency {} swing {} current {} vce {} gain {} pulse {} shunt {} coarse {}]
    }
    set result [read_results $log $done $probes]
    dict for {key value} [dict get $result frequency] {
        dict set result shunt $key $shunt
    }
    dict for {key retry} [dict get $result coarse] {
        dict set result coarse $key [list $key {*}$retry $shunt $method]
    }
    return $result
}

# results of a deck: frequencies (Hz), swings, currents by {band side temperature}, the
# largest vce, and the ring's loop gain by temperature
proc read_results {log points probes} {
    global span settle_limit swing_floor steps_per_cycle folder
    set result [dict create frequency {} swing {} current {} vce {} gain {} pulse {} shunt {} coarse {}]
    foreach line [split $log \n] {
        if {[regexp {^@vce \S+ (\S+) (\S+)$} $line -> device_name value]} {
            if {![string is double -strict $value]} {
                error "vce of $device_name reads '$value'"
            }
            if {![dict exists $result vce $device_name] || $value > [dict get $result vce $device_name]} {
                dict set result vce $device_name $value
            }
        } elseif {[regexp {^@point (\d+) (\w+) (\S+) (.*)$} $line -> band side temperature values]} {
            set values [regexp -all -inline {\S+} $values]
            set where "band $band $side at $temperature C"
            if {[llength $values] != 7} {
                error "$where: measurements missing in '$line'"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$where: '$value' is not a number"
                }
            }
            lassign $values step start ta tb tc swing isup
            set key [list $band $side $temperature]

            # a point still settling is run again over a window 1.7 times as long, at the
            # same steps a cycle
            if {[catch {bands::frequency $start $ta $tb $tc $span $settle_limit} frequency]} {
                if {![string match {*not settled*} $frequency]} {
                    error "$where: $frequency"
                }
                set late [expr {$span / ($tc - $tb)}]
                dict set result coarse $key [list [expr {0.6 * $late}] [expr {1 / 0.6}]]
                continue
            }
            if {$swing < $swing_floor} {
                error "$where: output swing [format %.3f $swing] V"
            }
            if {$step * $frequency * $steps_per_cycle > 1.0 + 1e-9} {
                dict set result coarse $key [list $frequency 1.0]
                continue
            }
            dict set result frequency $key $frequency
            dict set result swing $key $swing
            dict set result current $key [expr {-$isup}]
        } elseif {[regexp {^@pulse (\d+) (\w+) (\S+) (\S+) (\S+) (\S+)$} $line -> band side temperature rise fall next]} {
            foreach value [list $rise $fall $next] {
                if {![string is double -strict $value]} {
                    error "band $band $side at $temperature C: output edge '$value' is not a number"
                }
            }
            if {!($fall > $rise && $next > $fall)} {
                error "band $band $side at $temperature C: output edges $rise $fall $next out of order"
            }
            dict set result pulse [list $band $side $temperature] [expr {min($fall - $rise, $next - $fall)}]
        } elseif {[regexp {^@gain (\d+) (\w+) (\S+) (\S+)$} $line -> band side temperature label]} {
            set tables [lmap source {2 3} {bands::read_ratio [file join $folder gain_${label}_$source.txt]}]
            dict set result gain [list $band $side $temperature] [bands::loop_gain {*}$tables]
        }
    }
    foreach point $points {
        set key [lrange $point 0 2]
        if {![dict exists $result frequency $key] && ![dict exists $result coarse $key]} {
            error "no measurement of band [lindex $key 0] [lindex $key 1] at [lindex $key 2] C"
        }
    }
    foreach probe $probes {
        if {[lindex $probe 4] ne "op" && ![dict exists $result gain [lrange $probe 0 2]]} {
            error "no loop gain at band [lrange $probe 0 2]"
        }
    }
    set operating [expr {$points ne {}}]
    foreach probe $probes {
        if {[lindex $probe 4] ne "ac"} {
            set operating 1
        }
    }
    if {$operating && [dict size [dict get $result vce]] == 0} {
        error "no Vce was read from the operating points"
    }
    return $result
}

# Nodesets from the nodes of an operating point that a deck printed. The band code, vc and
# the dac's switched sources are left out: a nodeset there holds a bit at the seed's level,
# and Newton then fails at every other band and falls back on gmin stepping. Every Newton pass
# with nodesets clears each nodeset's row against every node, so the sparse solver's decks get
# the circuit's nodes alone, without the devices' internal and thermal nodes (s1, t, dt): a
# point's operating point takes as many passes from them and half the time. KLU's gmin
# stepping from the nodesets keeps them all.
proc seed_file {name} {
    global folder
    set text {}
    set full {}
    foreach line [split [spicerun::read_file [file join $folder nodes_$name.txt]] \n] {
        if {[regexp {^\s*([^\s#=]+)\s*=\s*(\S+)\s*$} $line -> node value] && ![string match *(* $node]
                && ![regexp {^((s_)?b[0-3]|vc|xvco\.xband_dac\.s[0-3])$} $node]} {
            if {![string is double -strict $value]} {
                error "node $node reads '$value' in nodes_$name.txt"
            }
            append full ".nodeset v($node)=$value\n"
            if {![regexp {\.(s1|t|dt)$} $node]} {
                append text ".nodeset v($node)=$value\n"
            }
        }
    }
    if {$text eq {}} {
        error "no node voltages in nodes_$name.txt"
    }
    spicerun::write_file [file join $folder seeds_$name.sp] $text
    spicerun::write_file [file join $folder seeds_${name}_full.sp] $full
    return seeds_$name.sp
}

# Above about 80 C a Newton pass from the nodesets fails at once and the gmin stepping that
# follows costs about four times as much as stepping from zero, so hot decks go without them.
proc seeds_for {temperature name} {
    global hot_above
    if {$temperature > $hot_above} {
        return {}
    }
    return [seed_file $name]
}

proc merge {into from} {
    foreach kind {frequency swing current vce gain pulse shunt} {
        dict for {key value} [dict get $from $kind] {
            if {$kind eq "vce" && [dict exists $into vce $key] && [dict get $into vce $key] > $value} {
                continue
            }
            dict set into $kind $key $value
        }
    }
    return $into
}

# Probes at band 0 and the low end of vc, where the ring's loop gain is smallest, and at
# band 12 in the middle. Their operating points seed the other decks, and the frequencies where
# their loops' phase passes zero give the first guesses of the band plan.
set anchor_margins {1.15 0.85}
set point_margins {1.05 0.93}
set tuning [dict get {tt 1.2 ss 1.15 ff 1.26} [dict get $corner process]]
set results [dict create frequency {} swing {} current {} vce {} gain {} pulse {} shunt {} coarse {}]
proc probe {temperature} {
    global results hot_above settled
    set low [list 0 lo $temperature ${temperature}_low]
    set high [list 12 mid $temperature ${temperature}_high]

    # Each ac run steps its own operating point again. Where the nodesets hold (80 C and
    # below), the low probe's ac runs go to the high probe's deck, which starts from the low
    # probe's nodes, so that only one operating point steps from zero.
    if {$temperature <= $hot_above} {
        set results [merge $results [measure probe_${temperature}_low {} [list [list {*}$low op]] {}]]
        set results [merge $results [measure probe_${temperature}_high {} [list [list {*}$low ac] $high] \
            [seeds_for $temperature ${temperature}_low] 1e12 ${temperature}_low]]
        return
    }

    # Hot, the nodesets don't hold and each operating point steps from zero. An operating point
    # that fails does so again in each ac run, so a probe's ac runs wait in a deck of their own
    # for the start that the operating point took.
    foreach probe [list $low $high] seed_name [list {} ${temperature}_low] {
        set label [lindex $probe 3]
        set results [merge $results [measure probe_$label {} [list [list {*}$probe op]] {} 1e12 $seed_name]]
        lassign $settled start shunt method
        set results [merge $results [measure probe_${label}_gain {} [list [list {*}$probe ac]] $start $shunt $seed_name $method]]
    }
}

# a geometric plan through the two probes
proc guess {band side temperature} {
    global results tuning vc_of
    set low [lindex [dict get $results gain [list 0 lo $temperature]] 1]
    set high [lindex [dict get $results gain [list 12 mid $temperature]] 1]
    set share {}
    foreach name [list mid $side] {
        lappend share [expr {([dict get $vc_of $name] - [dict get $vc_of lo]) / ([dict get $vc_of hi] - [dict get $vc_of lo])}]
    }
    set ratio [expr {pow($high / ($low * pow($tuning, [lindex $share 0])), 1.0 / 12)}]
    return [expr {$low * pow($ratio, $band) * pow($tuning, [lindex $share 1])}]
}

# The lower and upper bands each start from their own seed. The anchor is band 0 or 12 at the
# middle of vc, or else at its top, because band 0 at the bottom starts slowest and, unsettled
# in some mismatch samples, left the scale at 1 and sent six more points to a retry. The edge
# sides are run only at the bands in edge_bands.
proc half_plan {temperature sides half {edge_sides {}} {edge_bands {}}} {
    set anchor_side [lindex $sides 0]
    foreach side {hi mid} {
        if {$side in $sides} {
            set anchor_side $side
        }
    }
    set anchor [list [expr {$half ? 12 : 0}] $anchor_side]
    set points [list [list {*}$anchor $temperature [guess {*}$anchor $temperature]]]
    for {set band [expr {8 * $half}]} {$band < 8 * $half + 8} {incr band} {
        foreach side [concat $sides [expr {$band in $edge_bands ? $edge_sides : {}}]] {
            if {($side eq "review" && $band != 15) || [list $band $side] eq $anchor} {
                continue
            }
            lappend points [list $band $side $temperature [guess $band $side $temperature]]
        }
    }
    return $points
}

set sides [expr {$sample ? {lo hi} : {lo mid hi}}]
if {$review_side eq "review" && !$sample} {
    lappend sides review
}
probe $temperature

# Gain alone: the middle of each band that the search visits for a word, then two points
# gain_step either side of the word's lock vc in the band that it picks, placed from the middle
# and the corner's relative tuning. A lock vc that lands more than gain_step outside the pair
# moves the pair there once more.
if {$part eq "gain"} {
    set gain_step 0.05
    proc gain_points {points} {
        global results temperature
        foreach half {0 1} seed {low high} {
            set group [lmap point $points {expr {([lindex $point 0] >= 8) == $half ? $point : [continue]}}]
            if {$group ne {}} {
                set label lock_[incr ::gain_decks]_$seed
                set results [merge $results [measure $label $group {} \
                    [seeds_for $temperature ${temperature}_$seed] 1e12 ${temperature}_$seed]]
            }
        }
    }
    set gain_decks 0
    proc gain_mid {} {
        global results temperature
        set table [dict create]
        dict for {key frequency} [dict get $results frequency] {
            lassign $key band side at
            if {$side eq "mid" && $at == $temperature} {
                dict set table $band $frequency
            }
        }
        return $table
    }

    # bands on the search's path, guessed first from the probes' plan, then as measured
    for {set round 1} {1} {incr round} {
        set mid [gain_mid]
        set planned $mid
        for {set band 0} {$band < 16} {incr band} {
            if {![dict exists $planned $band]} {
                dict set planned $band [guess $band mid $temperature]
            }
        }
        set wanted {}
        foreach word $words {
            set target [expr {$word * $reference}]
            set needs [bands::search_needs $mid $target]
            if {$needs eq {}} {
                continue
            }
            if {$round == 1} {
                set picked [bands::search $planned $target]
                lappend needs {*}[lmap probe [bands::probes $planned $target] {lindex $probe 0}] \
                    {*}[lmap band [list [expr {$picked - 1}] $picked [expr {$picked + 1}]] \
                        {expr {$band >= 0 && $band <= 15 ? $band : [continue]}}]
            }
            lappend wanted {*}$needs
        }
        set wanted [lsort -integer -unique [lmap band $wanted {expr {[dict exists $mid $band] ? [continue] : $band}}]]
        if {$wanted eq {}} {
            break
        }
        if {$round > 4} {
            error "the band search still needs bands [join $wanted {, }] after four rounds"
        }
        gain_points [lmap band $wanted {list $band mid $temperature [dict get $planned $band]}]
    }

    set tuning_slope [expr {log($tuning) / ([dict get $vc_of hi] - [dict get $vc_of lo])}]
    set mid [gain_mid]
    foreach word $words {
        set target [expr {$word * $reference}]
        set band [bands::search $mid $target]
        dict set lock $word band $band
        dict set lock $word centre [expr {[dict get $vc_of mid] + log($target / [dict get $mid $band]) / $tuning_slope}]
    }
    set open $words
    for {set round 1} {$open ne {}} {incr round} {
        if {$round > 2} {
            error "no lock vc between its gain points for the words [join $open {, }]"
        }
        set points {}
        foreach word $open {
            set name [string map {. {}} [format %g $word]]
            set centre [dict get $lock $word centre]
            foreach side [list w${name}_${round}_below w${name}_${round}_above] sign {-1 1} {
                dict set vc_of $side [expr {$centre + $sign * $gain_step}]
                dict set supply_of $side $vdd
                lappend points [list [dict get $lock $word band] $side $temperature [expr {$word * $reference}]]
            }
        }
        gain_points $points
        set again {}
        foreach word $open {
            set name [string map {. {}} [format %g $word]]
            set band [dict get $lock $word band]
            set pair {}
            foreach side [list w${name}_${round}_below w${name}_${round}_above] {
                lappend pair [dict get $vc_of $side] [dict get $results frequency [list $band $side $temperature]]
            }
            lassign [spur::local_gain {*}$pair [expr {$word * $reference}] $gain_step] vc gain inside
            if {$inside} {
                dict set lock $word vc $vc
                dict set lock $word gain $gain
            } else {
                dict set lock $word centre $vc
                lappend again $word
            }
        }
        set open $again
    }

    puts "oscillator with regulator, bandgap, vco_buf and prescaler loads; gain over [format %.0f [expr {2e3 * $gain_step}]] mV about each word's lock vc"
    foreach word $words {
        set name [string map {. {}} [format %g $word]]
        puts "band_w${name} = [dict get $lock $word band]"
        puts "vc_w${name}_v = [format %.4f [dict get $lock $word vc]]"
        puts "kvco_w${name}_mhz_per_v = [format %.2f [expr {[dict get $lock $word gain] / 1e6}]]"
    }
    puts "gain_decks = $gain_decks"
    exit 0
}

foreach half {0 1} seed {low high} {
    set results [merge $results [measure bands_$seed [half_plan $temperature $sides $half] {} \
        [seeds_for $temperature ${temperature}_$seed] 1e12 ${temperature}_$seed]]
}

# The hold over temperature is judged at fixed process between -40 and 125 C, and also with
# vdd12 at its low limit wherever the corner's vdd is above it. Every band is run at the middle
# of vc at the corner's supply. At low supply the middle is run only at the bands that the words
# reach at the corner's temperature and two either side, because the drift is a fraction of a
# band step. The ends of vc are run at each temperature only at the bands that the search can
# pick at the other.
set sweep [expr {!$sample}]
set supplies [expr {$vdd > $supply_low + 1e-6 ? {{} _droop} : {{}}}]
proc side_table {side temperature} {
    global results
    set table [dict create]
    for {set band 0} {$band < 16} {incr band} {
        set key [list $band $side $temperature]
        if {[dict exists $results frequency $key]} {
            dict set table $band [dict get $results frequency $key]
        }
    }
    return $table
}
proc mid_table {temperature {suffix {}}} {
    side_table mid$suffix $temperature
}

# bands that the search can pick at a temperature
proc reached_bands {temperature {suffix {}}} {
    global word_low word_high reference count_step
    set mid [mid_table $temperature $suffix]
    if {[catch {bands::picked $mid [expr {$word_low * $reference}] [expr {$word_high * $reference}] \
            $count_step} reach]} {
        error "middle$suffix at $temperature C: $reach"
    }
    return [dict keys $reach]
}

# an edge away from the corner's temperature, from the middle of the same band there and the
# edge over the middle at the corner's temperature; a low-supply band whose middle was not run
# there starts from the middle at the corner's supply
proc edge_guess {band side suffix other} {
    global results temperature
    set frequency [dict get $results frequency]
    set middle [list $band mid$suffix $other]
    if {![dict exists $frequency $middle]} {
        set middle [list $band mid $other]
    }
    return [expr {[dict get $frequency $middle] * [dict get $frequency [list $band $side $temperature]] / [dict get $frequency [list $band mid $temperature]]}]
}

if {$sweep} {
    set reach [reached_bands $temperature]
    set near_bands {}
    for {set band [expr {max(0, [tcl::mathfunc::min {*}$reach] - 2)}]} \
        {$band <= min(15, [tcl::mathfunc::max {*}$reach] + 2)} {incr band} {
        lappend near_bands $band
    }
    set point_margins {1.08 0.9}
    set droops [lmap suffix $supplies {expr {$suffix eq {} ? [continue] : "mid$suffix"}}]

    # middles at the far temperatures, and at low supply where the corner itself is at -40 or
    # 125 C
    foreach other [list $cold $hot] {
        if {$other != $temperature} {
            probe $other
            foreach half {0 1} seed {low high} {
                set results [merge $results [measure sweep_${other}_$seed \
                    [half_plan $other mid $half $droops $near_bands] {} [seeds_for $other ${other}_$seed] 1e12 \
                    ${other}_$seed]]
            }
        } elseif {$droops ne {}} {
            set points {}
            foreach band $near_bands {
                foreach side $droops {
                    lappend points [list $band $side $other [dict get $results frequency [list $band mid $other]]]
                }
            }
            set results [merge $results [measure low_supply_$other $points {} [seeds_for $other ${other}_low] 1e12 \
                ${other}_low]]
        }
    }

    # ends of vc at each temperature for the bands that the search picks at the other
    foreach run [list $cold $hot] search [list $hot $cold] {
        set points {}
        foreach suffix $supplies {
            foreach band [reached_bands $search $suffix] {
                foreach side {lo hi} {
                    if {![dict exists $results frequency [list $band $side$suffix $run]]} {
                        lappend points [list $band $side$suffix $run [edge_guess $band $side $suffix $run]]
                    }
                }
            }
        }
        if {$points ne {}} {
            set results [merge $results [measure edges_$run $points {} [seeds_for $run ${run}_low] 1e12 ${run}_low]]
        }
    }
}

# a table that needed 1 Gohm shunts at one band takes them at every band
set rerun [bands::mixed [dict get $results shunt]]
if {$rerun ne {}} {
    puts "run again with 1 Gohm shunts, so that each table holds one shunt: [join $rerun {, }]"
    foreach group [bands::uniform_groups $rerun [dict get $results frequency]] {
        lassign $group side other points
        set results [merge $results [measure uniform_${side}_$other $points {} [seeds_for $other ${other}_low] 1e9 ${other}_low]]
    }
    if {[bands::mixed [dict get $results shunt]] ne {}} {
        error "a band table still mixes shunts"
    }
}

# band tables at the corner's temperature, in GHz
foreach side [lsearch -all -inline -not $sides review] {
    set table($side) [dict create]
    for {set band 0} {$band < 16} {incr band} {
        dict set table($side) $band [expr {[dict get $results frequency [list $band $side $temperature]] / 1e9}]
    }
}
set bands [dict create]
for {set band 0} {$band < 16} {incr band} {
    dict set bands $band [list [dict get $table(lo) $band] [dict get $table(hi) $band]]
}
set overlap [bands::overlap $bands]
set band_target [bands::nearest $bands 2.44]
lassign [dict get $bands $band_target] f_lo f_hi
set kvco [expr {1e3 * ($f_hi - $f_lo) / ([dict get $vc_of hi] - [dict get $vc_of lo])}]

# largest vce and smallest swing over every run
set vce_max {}
dict for {device_name value} [dict get $results vce] {
    if {$vce_max eq {} || $value > $vce_max} {
        set vce_max $value
        set vce_device $device_name
    }
}
set swing_min {}
dict for {key value} [dict get $results swing] {
    if {$swing_min eq {} || $value < $swing_min} {
        set swing_min $value
        set swing_point $key
    }
}
set gain_min {}
dict for {key value} [dict get $results gain] {
    lassign $key band side gain_at
    if {$band == 0 && ($gain_min eq {} || [lindex $value 0] < [lindex $gain_min 0])} {
        set gain_min $value
        set gain_temperature $gain_at
    }
}
if {[lindex $gain_min 0] < $gain_floor} {
    error "the ring's small-signal loop gain at band 0 and the low end of vc is [format %.2f [lindex $gain_min 0]] at $gain_temperature C"
}

puts "loads: vco_buf, prescaler"
puts "largest vce at [format %.3f $vce_max] V in $vce_device"
puts "smallest swing [format %.1f [expr {1e3 * $swing_min}]] mV at band [lindex $swing_point 0], [lindex $swing_point 1] vc, [lindex $swing_point 2] C"
puts "smallest loop gain [format %.2f [lindex $gain_min 0]] at $gain_temperature C, phase zero at [format %.3f [expr {[lindex $gain_min 1] / 1e9}]] GHz"

# a mismatch sample prints the one figure that its row judges
if {$sample} {
    puts "band 0 at the low end [format %.4f [dict get $table(lo) 0]] GHz, band 15 at the high end [format %.4f [dict get $table(hi) 15]] GHz"
    puts "overlap_pct = [format %.2f $overlap]"
    exit 0
}

puts "kvco band: $band_target"
puts "fmin_ghz = [format %.4f [dict get $table(lo) 0]]"
puts "fmax_ghz = [format %.4f [dict get $table(hi) 15]]"
puts "overlap_pct = [format %.2f $overlap]"
puts "kvco_mhz_per_v = [format %.1f $kvco]"
puts "vce_max_v = [format %.4f $vce_max]"
puts "swing_min_mv = [format %.1f [expr {1e3 * $swing_min}]]"
puts "ring_gain = [format %.2f [lindex $gain_min 0]]"
puts "f_b00_035_ghz = [format %.4f [dict get $table(lo) 0]]"
puts "f_b15_079_ghz = [format %.4f [expr {[dict get $results frequency [list 15 $review_side $temperature]] / 1e9}]]"
for {set band 0} {$band < 16} {incr band} {
    foreach side [lsearch -all -inline -not $sides review] {
        puts [format "f_%s_%02d_ghz = %.4f" $side $band [dict get $table($side) $band]]
    }
}
for {set band 0} {$band < 16} {incr band} {
    set key [list $band mid $temperature]
    if {[dict exists $results pulse $key]} {
        puts [format "pulse_mid_%02d_ps = %.1f" $band [expr {1e12 * [dict get $results pulse $key]}]]
    }
}
set i_lo [dict get $results current [list $band_target lo $temperature]]
set i_hi [dict get $results current [list $band_target hi $temperature]]
puts "ivco_ma = [format %.3f [expr {1e3 * max($i_lo, $i_hi)}]]"

# where the words land, and what the search visits on the way
set search_low {}
set search_high {}
for {set word $word_low} {$word <= $word_high + 1e-9} {set word [expr {$word + 0.05}]} {
    foreach probe [bands::probes $table(mid) [expr {$word * $reference / 1e9}]] {
        lassign $probe band side
        set frequency [dict get $table($side) $band]
        if {$search_low eq {} || $frequency < $search_low} {
            set search_low $frequency
        }
        if {$search_high eq {} || $frequency > $search_high} {
            set search_high $frequency
        }
    }
}
puts "search_fmin_ghz = [format %.4f $search_low]"
puts "search_fmax_ghz = [format %.4f $search_high]"
foreach word $words {
    set target [expr {$word * $reference / 1e9}]
    set band [bands::search $table(mid) $target]
    lassign [bands::lock_point [lmap side {lo mid hi} {dict get $vc_of $side}] \
        [lmap side {lo mid hi} {dict get $table($side) $band}] $target] vc slope
    set name [string map {. {}} [format %g $word]]
    puts "band_w${name} = $band"
    puts "vc_w${name}_v = [format %.4f $vc]"
    puts "kvco_w${name}_mhz_per_v = [format %.1f [expr {1e3 * $slope}]]"
}

# Hold over temperature at fixed process, each of -40 and 125 C taken in turn as the one where
# the search runs: the room that the band the search picks leaves to its own edges where the
# loop then runs, with one count of slack on the pick. The largest drift of any band run at the
# middle of vc is printed beside it and is not counted.
if {$sweep} {
    set worst {}
    set drift_worst {}
    foreach suffix $supplies {
        set tables [dict create]
        foreach other [list $cold $hot] {
            dict set tables $other [dict create mid [mid_table $other $suffix] \
                lo [side_table lo$suffix $other] hi [side_table hi$suffix $other]]
        }
        set found [bands::temp_hold $tables [expr {$word_low * $reference}] [expr {$word_high * $reference}] \
            $count_step]
        set supply [dict get $supply_of mid$suffix]
        foreach case $found {
            lassign $case search run room room_band room_side
            set drift {}
            foreach table_suffix [lsort -unique [list {} $suffix]] {
                set drift_tables [dict create]
                foreach other [lsort -unique -real [list $cold $hot [expr {$table_suffix eq {} ? $temperature : $cold}]]] {
                    dict set drift_tables $other [mid_table $other $table_suffix]
                }
                lassign [bands::drift $drift_tables $run] spread spread_band
                if {$drift eq {} || $spread > $drift} {
                    set drift $spread
                    set drift_band $spread_band
                }
            }
            puts "hold searched at $search C, run at $run C, vdd12 [format %.3f $supply] V: room [format %.3f $room] % in band $room_band going $room_side (drift of the bands run [format %.3f $drift] % in band $drift_band, not counted)"
            if {$worst eq {} || $room < [lindex $worst 0]} {
                set worst [list $room $search $run $supply $room_band $room_side]
            }
            if {$drift_worst eq {} || $drift > $drift_worst} {
                set drift_worst $drift
            }
        }
    }
    lassign $worst room search run supply room_band room_side
    puts "least hold searched at $search C, run at $run C, vdd12 [format %.3f $supply] V, band $room_band going $room_side"
    puts "temp_drift_pct = [format %.3f $drift_worst]"
    puts "temp_hold_pct = [format %.3f $room]"
}
