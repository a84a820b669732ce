# The model is fitted as bench model fits it, from its own procs, which are defined and not run
# when benches/model.tcl is sourced.
source [file join [pwd] benches model.tcl]
source [file join $root scripts spur.tcl]

set settle 3e-6
set grid 1e-9

# CI's short list, or with --sweep the long sweep of make sweep-frac over a longer record
if {$argv eq {}} {
    set record_cycles 1024
    set fracspur_words {24.015625 24.03125 24.515625}
} elseif {$argv eq {--sweep}} {
    set record_cycles 2048
    set fracspur_words {
        20.015625 21.015625 22.015625 23.015625 24.015625 25.015625 26.015625 27.015625
        24.00390625 24.0078125 24.03125 24.0625 23.984375 23.96875 27.984375
        20.515625 24.484375 24.5078125 24.515625 24.53125 27.515625 24.37
    }
} else {
    puts stderr "usage: tclsh benches/fracspur.tcl ?--sweep?"
    exit 2
}

# Locked run of one word: modulator from its zero state, the detector enabled just before the
# first fdiv edge after the lead, with the reference placed on that edge. The output phase is
# read on the grid over record_cycles reference periods after settle.
proc word_spur {parameters table word runs osdi mash} {
    global f_ref settle record_cycles grid vdd
    set loop_point [loop_at $parameters $table $word 1]
    set band [dict get $loop_point band]
    set vc [dict get $loop_point vc]

    set name [format w%s [string map {. p} $word]]
    model::deck $runs ${name}_pilot $parameters -logic $mash -wrapper mash -stop 30e-9 -band $band -vc $vc \
        -word $word -reference {} -pfd_start 1
    set pilot [dict get [model::run $runs ${name}_pilot $osdi] table]
    set edges [waveform::crossings [waveform::column $pilot time] [waveform::column $pilot v(fdiv)] [expr {$vdd / 2}] rise]
    set edges [lmap edge $edges {expr {$edge > 2 * $::tloop::pfd_lead ? $edge : [continue]}}]
    if {$edges eq {}} {
        error "fracspur: no fdiv edge in the pilot run at W $word"
    }
    set ref_delay [lindex $edges 0]

    set stop [expr {$ref_delay + $settle + ($record_cycles + 2) / $f_ref}]
    model::deck $runs $name $parameters -logic $mash -wrapper mash -stop $stop -band $band -vc $vc -word $word \
        -ref_delay $ref_delay -pfd_start [expr {$ref_delay - $::tloop::pfd_lead}] -interp $grid
    set result [model::run $runs $name $osdi]
    set table [dict get $result table]

    # output phase less the carrier, in rad
    set start [expr {$ref_delay + $settle}]
    set count [expr {int(round($record_cycles / ($f_ref * $grid)))}]
    set cycles [spur::resample [waveform::column $table time] [waveform::column $table v(cycles)] $start $grid $count]
    set two_pi [expr {2.0 * acos(-1)}]
    set phase {}
    set i 0
    foreach value $cycles {
        lappend phase [expr {$two_pi * ($value - $word * $f_ref * ($start + $i * $grid))}]
        incr i
    }
    set phase [spur::detrend $phase]

    # bins below f_ref, because f_ref and its harmonics carry the reference spur
    set amplitudes [spur::spectrum $phase [expr {$record_cycles - 1}]]
    lassign [spur::largest_bin $amplitudes] bin amplitude
    set offset [expr {$bin * $f_ref / $record_cycles}]
    set level [spur::phase_dbc $amplitude]
    set vc_end [lindex [waveform::column $table v(vc)] end]
    puts [format "W %s: band %d, vc %.4f V at the start and %.4f V at the end, worst spur %.2f dBc at %.4f MHz (%.2f cpu s)" \
        $word $band $vc $vc_end $level [expr {$offset / 1e6}] [dict get $result cpu]]
    return [list $level $offset]
}

proc fracspur_main {} {
    global folder corner_name root f_ref record_cycles grid settle fracspur_words bench
    set bench fracspur
    set bench_start [model::cpu_seconds]
    puts "corner $corner_name: every figure below is from the model fitted to schematic runs at this corner"
    lassign [fitted_parameters 0] parameters groups table
    foreach {name value} {ldo_delay 0 ldo_ramp 0 ldo_vout 2.7 ldo_pg_level 2.55} {
        dict set parameters $name $value
    }
    lappend groups "not measured here: a run that starts in lock starts with the regulator up" \
        {ldo_delay ldo_ramp ldo_vout ldo_pg_level}
    model::write_parameters [file join $folder model.txt] $parameters \
        [concat [list "supplies of corner $corner_name" {vdd vdd33}] $groups] \
        "written by benches/fracspur.tcl (bench fracspur) at corner $corner_name, fitted to schematic runs"
    cpu_note "fit" $bench_start

    set runs [file join $folder model_runs]
    set osdi [model::build_oscillator $runs]
    set mash [model::build_logic $runs mash2_cosim [list [file join $root rtl mash2.sv] [file join $root benches mash2_cosim.sv]]]
    puts [format "spectrum of the output phase over %d reference cycles after %.1f us, on a %.1f ns grid, Hann window, bins of %.2f kHz" \
        $record_cycles [expr {$settle * 1e6}] [expr {$grid * 1e9}] [expr {$f_ref / $record_cycles / 1e3}]]
    set levels [dict create]
    set failed {}
    foreach word $fracspur_words {
        set before [model::cpu_seconds]
        if {[catch {word_spur $parameters $table $word $runs $osdi $mash} outcome]} {
            puts "W $word failed: $outcome"
            lappend failed $word
            continue
        }
        lassign $outcome level offset
        dict set levels $word $level
        set label [string map {. p} $word]
        puts [format "spur_w%s_dbc = %.2f" $label $level]
        puts [format "spur_w%s_mhz = %.4f" $label [expr {$offset / 1e6}]]
        cpu_note "W $word" $before
    }
    if {$failed ne {}} {
        cpu_note "bench fracspur" $bench_start
        puts "no worst spur, because the words [join $failed {, }] failed"
        exit 1
    }
    lassign [spur::worst $levels] word worst
    puts "worst at W $word"
    puts [format "worst_dbc = %.2f" $worst]
    cpu_note "bench fracspur" $bench_start
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    fracspur_main
}
