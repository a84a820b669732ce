package provide ortus::lockmeasure 1.0

namespace eval ::lockmeasure {}

# n4..n0 read at a fixed delay after each divider edge, once they have settled
proc ::lockmeasure::moduli {table edges vdd delay} {
    set times [waveform::column $table time]
    set result {}
    foreach edge $edges {
        set time [expr {$edge + $delay}]
        if {$time > [lindex $times end]} {
            break
        }
        set modulus 0
        foreach bit {4 3 2 1 0} {
            set level [waveform::value_at $times [waveform::column $table v(n$bit)] $time]
            set modulus [expr {$modulus * 2 + ($level > $vdd / 2)}]
        }
        lappend result $modulus
    }
    return $result
}

# phase error at the detector each reference cycle, the modulus behind it, and the verdict figures
proc ::lockmeasure::evaluate {table vdd supplies word judged lock_limit} {
    set times [waveform::column $table time]
    set level [expr {$vdd / 2}]
    set ref_edges [waveform::crossings $times [waveform::column $table v(ref)] $level rise]
    if {[llength $ref_edges] < $judged + 1} {
        error "lockmeasure: [llength $ref_edges] reference edges, [expr {$judged + 1}] needed"
    }
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]
    set fb_edges [waveform::crossings $times [waveform::column $table v(fdiv)] $level rise]
    set first [expr {[lindex $ref_edges 0] - $period / 2}]
    set fb_edges [lmap edge $fb_edges {expr {$edge >= $first ? $edge : [continue]}}]
    set errors [waveform::phase_errors $ref_edges $fb_edges]

    set moduli [moduli $table $fb_edges $vdd [expr {$period * 0.3}]]
    if {[llength $moduli] < $judged} {
        error "lockmeasure: [llength $moduli] divider cycles, $judged needed"
    }
    foreach modulus $moduli {
        if {$modulus < 19 || $modulus > 30} {
            error "lockmeasure: modulus $modulus lies outside 19 to 30"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$moduli] / double([llength $moduli])}]
    if {abs($mean - $word) > 0.1} {
        error "lockmeasure: mean modulus [format %.3f $mean] over [llength $moduli] cycles is not the word $word"
    }

    set vc [lmap edge $ref_edges {waveform::value_at $times [waveform::column $table v(xdut.vc)] $edge}]
    set worst [waveform::worst_of_last $errors $judged]
    set result [dict create ref_edges $ref_edges errors $errors moduli $moduli vc $vc worst $worst mean_modulus $mean]
    if {abs($worst) <= $lock_limit} {
        set power [waveform::supply_power $table $supplies [lindex $ref_edges end-$judged] [lindex $ref_edges end]]
        dict set result power $power
    }
    return $result
}
