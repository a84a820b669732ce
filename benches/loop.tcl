set root [pwd]
source [file join $root scripts tloop.tcl]

set word 24.37
set start_error 3e-9
set lock_limit 1000e-12
set cycles 40
set judged 8

# LOOP_CYCLES shortens the run to try the set-up; figures that need more cycles are then left out
if {[info exists ::env(LOOP_CYCLES)]} {
    set cycles $::env(LOOP_CYCLES)
    if {![string is integer -strict $cycles] || $cycles < 3 || $cycles > 40} {
        error "LOOP_CYCLES must be a whole number from 3 to 40, not '$cycles'"
    }
    set judged [expr {min($judged, $cycles - 2)}]
}

set corner [spicerun::corner]
spicerun::spiceinit [dict get $corner dir]

set start [tloop::start $corner $word -refine 1]
set band [dict get $start band]
set vc_start [dict get $start vc]
set result [tloop::run $corner loop $word $band $vc_start $cycles $start_error -power 1 -power_from [expr {$cycles - $judged - 1}]]

set errors [dict get $result errors]
tloop::print_cycles $result
set worst [waveform::worst_of_last [lrange $errors 1 end] $judged]

puts "band = $band"
puts "vc_start_v = $vc_start"
puts "start_offset_ppm = [format %.1f [dict get $start offset_ppm]]"
puts "count_errors = [dict get $result count_errors]"
if {$cycles >= 10} {
    set correction [tloop::correction $errors [dict get $result moduli] $word $start_error [dict get $result frequency]]
    puts "correction_pct = [format %.1f $correction]"
} else {
    puts "no correction_pct: it needs 10 reference cycles, this run has $cycles"
}
puts "phase_err_max_ps = [format %.1f [expr {abs($worst) * 1e12}]]"
if {abs($worst) <= $lock_limit} {
    puts "power_mw = [format %.2f [expr {[dict get $result power] * 1e3}]]"
} else {
    puts "no lock: power is not measured"
}
puts "start_cpu_minutes = [format %.1f [dict get $start cpu_minutes]]"
puts "run_cpu_minutes = [format %.1f [dict get $result cpu_minutes]]"
