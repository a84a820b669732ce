#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts waveform.tcl]

set scratch [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build loop_bhv]}]
set options [dict create --word 24.37 --dir $scratch --cycles 40 --judged 8 \
    --error 1e-9 --transistor {} --mash auto --band {} --vc {}]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "usage: run_loop.tcl ?--word W? ?--dir FOLDER? ?--cycles N? ?--judged N? ?--error SECONDS?\
            ?--transistor {BLOCK ...}? ?--mash auto|rtl|own|none? ?--band B --vc V?"
        exit 2
    }
    dict set options $key $value
}
set word [dict get $options --word]
set dir [file normalize [dict get $options --dir]]
set cycles [dict get $options --cycles]
set judged [dict get $options --judged]
set start_error [dict get $options --error]
set transistor [dict get $options --transistor]
set pdk $env(PDK_ROOT)
set f_ref 100e6
file mkdir $dir

proc fail {message} {
    puts stderr "run_loop: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# instance and transistor files of each block
set blocks {
    bandgap   {xbandgap   {bandgap}}
    ldo       {xldo       {ldo}}
    vco       {xvco       {ring replica band_dac v2i vco}}
    vco_buf   {xvco_buf   {vco_buf}}
    prescaler {xprescaler {prescaler}}
    divider   {xdivider   {div23 divctl divider}}
    pfd       {xpfd       {pfd}}
    cp        {xcp        {cp}}
}
foreach block $transistor {
    if {![dict exists $blocks $block]} {
        fail "no block $block (have [join [dict keys $blocks] {, }])"
    }
}

# band and control voltage from the stand-in's band table
set f0 1.55e9
set fstep 125e6
set kvco 500e6
set fout [expr {$word * $f_ref}]
set band [expr {int(round(($fout - $f0 - $kvco * 0.25) / $fstep))}]
set band [expr {max(0, min(15, $band))}]
set vcstart [expr {0.35 + ($fout - $f0 - $band * $fstep) / $kvco}]
if {$vcstart < 0.35 || $vcstart > 0.85} {
    fail "word $word lies outside every band"
}

# a transistor oscillator brings its own band and vc
if {[dict get $options --band] ne {}} {
    set band [dict get $options --band]
    set vcstart [dict get $options --vc]
    if {![string is integer -strict $band] || $band < 0 || $band > 15 || ![string is double -strict $vcstart]} {
        fail "--band takes 0 to 15 and --vc a voltage"
    }
}

# models: signoff's header when there is one, else the typical corner written the same way
if {[info exists env(SIGNOFF_HEADER)]} {
    set header [slurp $env(SIGNOFF_HEADER)]
    set vdd $env(SIGNOFF_VDD)
    set vdd33 $env(SIGNOFF_VDD33)
} else {
    set models $pdk/ihp-sg13g2/libs.tech/ngspice/models
    set header ""
    foreach {file section} {MOSlv mos_tt MOShv mos_tt RES res_typ CAP cap_typ HBT hbt_typ DIO dio_tt} {
        append header ".lib $models/corner$file.lib $section\n"
    }
    append header ".include $models/sg13g2_bondpad.lib\n"
    append header ".option seed=1\n.temp 27\n.param vdd=1.2\n.param vdd33=3.3\n"
    set vdd 1.2
    set vdd33 3.3
}
append header ".include $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"

# oscillator
if {[catch {exec openvaf $root/model/vco.va -o $dir/vco.osdi 2>@1} message]} {
    fail "openvaf: $message"
}

# modulator: the logic's wrapper once it is there, else the stand-in
set mash [dict get $options --mash]
if {$mash eq "auto"} {
    set mash [expr {[file exists $root/benches/mash2_cosim.sv] && $word == 24.37 ? "rtl" : "own"}]
}
set integer [expr {int(floor($word))}]
set fraction [expr {int(round(($word - $integer) * (1 << 20)))}]
if {$mash eq "own"} {
    set build [list iverilog -g2012 -o $dir/mash.vvp -Pmash_bhv.INTEGER_WORD=$integer \
        -Pmash_bhv.FRACTION_WORD=$fraction $root/model/mash_bhv.v]
} elseif {$mash eq "rtl"} {
    # the wrapper holds its word, 24.37, as a constant
    if {$word != 24.37} {
        fail "benches/mash2_cosim.sv runs the word 24.37 only"
    }
    set build [list iverilog -g2012 -o $dir/mash.vvp $root/rtl/mash2.sv $root/benches/mash2_cosim.sv]
} elseif {$mash eq "none"} {
    if {$fraction != 0} {
        fail "--mash none takes an integer word"
    }
    set build {}
} else {
    fail "--mash takes auto, rtl, own or none"
}
if {[llength $build] && [catch {exec {*}$build 2>@1} message]} {
    fail "iverilog: $message"
}

set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
foreach osdi [lsort [glob $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    append init "osdi $osdi\n"
}
append init "osdi $dir/vco.osdi\n"
spill $dir/.spiceinit $init
set env(SPICE_USERINIT_DIR) $dir

# deck with whole paths and the blocks asked for as transistors
set body [slurp $root/model/loop_bhv.sp]
set netlist {}
if {[info exists env(SIGNOFF_NETLIST)]} {
    set netlist [slurp $env(SIGNOFF_NETLIST)]
    append header ".include $env(SIGNOFF_NETLIST)\n"
}
if {[regexp -nocase -line {^\.subckt\s+lpf\s} $netlist]} {
    regsub -line {^\.include analog/lpf\.sp\n} $body "" body
}
regsub -all -line {^\.include (model|analog)/} $body ".include $root/\\1/" body
set leaves {}
foreach block $transistor {
    lassign [dict get $blocks $block] instance files
    if {![regsub -line "^($instance .*) ${block}_bhv\$" $body "\\1 $block" body]} {
        fail "no instance $instance of ${block}_bhv in model/loop_bhv.sp"
    }
    lappend leaves {*}$files
}
if {"vco" in $transistor} {
    # a transistor ring sits at its balanced operating point until something kicks it
    append body "ikick op vss pulse(0 0.5m 0.1n 20p 20p 100p)\n"
}
foreach leaf $leaves {
    if {[regexp -nocase -line "^\\.subckt\\s+$leaf\\s" $netlist]} {
        continue
    }
    if {![file exists $root/analog/$leaf.sp]} {
        fail "analog/$leaf.sp is missing"
    }
    append header ".include $root/analog/$leaf.sp\n"
}
set lines [split $body \n]
set title [lindex $lines 0]
set body [join [lrange $lines 1 end] \n]
regsub -line {^\.end$} $body "" body
regsub -line {^\.param band0=.*$} $body ".param band0=[expr {$band & 1}] band1=[expr {($band >> 1) & 1}]\
    band2=[expr {($band >> 2) & 1}] band3=[expr {($band >> 3) & 1}] vcstart=$vcstart" body
regsub -line {sim_args=\["mash.vvp"\]} $body "sim_args=\[\"$dir/mash.vvp\"\]" body
if {$mash eq "none"} {
    regsub -all -line {^(amash|\.model mash).*\n} $body "" body
    foreach bit {4 3 2 1 0} {
        append body "vn$bit n$bit vss [expr {($integer >> $bit) & 1 ? {{vdd}} : 0}]\n"
    }
}

proc simulate {name params saves} {
    global dir title header body
    set deck "$title\n$header$body\n.param $params\n"
    append deck ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata $name.txt $saves\n.endc\n.end\n"
    spill $dir/$name.sp $deck
    file delete $dir/$name.txt
    set previous [pwd]
    cd $dir
    set code [catch {exec /usr/bin/time -f "cpu_user_s = %U\ncpu_system_s = %S" ngspice -b $name.sp > $name.log 2>@1}]
    cd $previous
    set log [slurp $dir/$name.log]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted|Unable to open|MIF-ERROR} $line]} {
            fail "ngspice $name: [string trim $line] (see $dir/$name.log)"
        }
    }
    if {$code} {
        fail "ngspice $name exited with an error (see $dir/$name.log)"
    }
    if {![regexp {cpu_user_s = ([0-9.]+)\s+cpu_system_s = ([0-9.]+)} $log -> user system]} {
        fail "no cpu time in $dir/$name.log"
    }
    return [list [waveform::read_table $dir/$name.txt] [expr {$user + $system}]]
}

# pilot run without the detector: the first divider edge after 12 ns, when a transistor
# divider has left its start-up cycle, and the reference buffer's delay
lassign [simulate pilot "tref0=2n tenable=1 tstop=30n" {v(fdiv) v(ref)}] table
set times [waveform::column $table time]
set fb_edges [waveform::crossings $times [waveform::column $table v(fdiv)] [expr {$vdd / 2}] rise]
set fb_edges [lmap edge $fb_edges {expr {$edge > 12e-9 ? $edge : [continue]}}]
set ref_edges [waveform::crossings $times [waveform::column $table v(ref)] [expr {$vdd / 2}] rise]
if {[llength $fb_edges] < 1 || [llength $ref_edges] < 1} {
    fail "pilot run: [llength $fb_edges] divider edges after 12 ns and [llength $ref_edges] reference edges"
}
set buffer_delay [expr {[lindex $ref_edges 0] - 2e-9 - 20e-12}]
set tref0 [expr {[lindex $fb_edges 0] - $start_error - $buffer_delay - 20e-12}]
set tenable [expr {$tref0 - 3e-9}]

# closed loop
set tstop [expr {$tref0 + ($cycles - 0.5) / $f_ref}]
set saves {v(ref) v(fdiv) v(vc) i(vvdd33) i(vvdd12) v(n4) v(n3) v(n2) v(n1) v(n0)}
lassign [simulate loop "tref0=$tref0 tenable=$tenable tstop=$tstop" $saves] table cpu
set times [waveform::column $table time]
set ref_edges [waveform::crossings $times [waveform::column $table v(ref)] [expr {$vdd / 2}] rise]
set fb_edges [waveform::crossings $times [waveform::column $table v(fdiv)] [expr {$vdd / 2}] rise]
set fb_edges [lmap edge $fb_edges {expr {$edge > $tenable ? $edge : [continue]}}]
if {[llength $ref_edges] != $cycles} {
    fail "[llength $ref_edges] reference edges, $cycles expected"
}
set first [expr {[lindex $ref_edges 0] - 0.5 / $f_ref}]
set last [expr {[lindex $ref_edges end] + 0.5 / $f_ref}]
set paired [llength [lmap edge $fb_edges {expr {$edge > $first && $edge < $last ? $edge : [continue]}}]]
if {$paired != $cycles} {
    fail "$paired divider edges against $cycles reference edges: a cycle slipped"
}
set errors [waveform::phase_errors $ref_edges $fb_edges]

# each cycle with the modulus then waiting in the divider
set cycle 0
foreach ref $ref_edges error $errors {
    incr cycle
    set sample [lsearch -sorted -real -bisect $times $ref]
    set modulus 0
    foreach bit {4 3 2 1 0} {
        set modulus [expr {2 * $modulus + ([lindex [waveform::column $table v(n$bit)] $sample] > $vdd / 2)}]
    }
    set vc [lindex [waveform::column $table v(vc)] $sample]
    puts [format "cycle %2d  t_ref %8.3f ns  error %7.1f ps  vc %.4f V  n %d" \
        $cycle [expr {$ref * 1e9}] [expr {$error * 1e12}] $vc $modulus]
}

set worst [waveform::worst_of_last $errors $judged]
set start [lindex $fb_edges end-$judged]
set stop [lindex $fb_edges end]
set period_error [expr {(($stop - $start) / $judged * $f_ref - 1) * 1e6}]
set power [waveform::supply_power $table [dict create i(vvdd33) $vdd33 i(vvdd12) $vdd] \
    [lindex $ref_edges end-$judged] [lindex $ref_edges end]]
puts "band = $band"
puts "vc_start_v = [format %.4f $vcstart]"
puts "modulator: [dict get {rtl rtl/mash2.sv own model/mash_bhv.v none {none, fixed modulus}} $mash]"
puts "transistor blocks: [expr {[llength $transistor] ? $transistor : "none"}]"
puts "phase_err_max_ps = [format %.1f [expr {abs($worst) * 1e12}]]"
puts "fdiv_period_error_ppm = [format %.0f $period_error]"
puts "power_mw = [format %.2f [expr {$power * 1e3}]]"
puts "cpu_s = [format %.1f $cpu]"
