package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model model.tcl]
set cases [file join $here cases]

test read-set {a fitted set reads whole, with every band} -body {
    set parameters [model::read_parameters [file join $cases model_tt.txt]]
    list [dict get $parameters vdd] [llength [lsearch -all [dict keys $parameters] osc_f_*]]
} -result {1.2 16}

test read-garbled {a value that is no number fails} -body {
    model::read_parameters [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-missing {a set without C2 fails} -body {
    model::read_parameters [file join $cases model_missing.txt]
} -returnCodes error -match glob -result {*has no lpf_c2*}

test read-no-file {a set that is not there fails} -body {
    model::read_parameters [file join $cases no_such_set.txt]
} -returnCodes error -match glob -result {*cannot read*}

test band-in-part {a band given without its curvature fails} -body {
    set parameters [model::read_parameters [file join $cases model_tt.txt]]
    model::check_parameters [dict remove $parameters osc_c_07]
} -returnCodes error -match glob -result {*band 7 only in part*}

test write-read {a set written reads back the same} -body {
    set parameters [model::read_parameters [file join $cases model_tt.txt]]
    set path [makeFile {} model_round_trip.txt]
    model::write_parameters $path $parameters {{supplies} {vdd vdd33}}
    set back [model::read_parameters $path]
    set differ {}
    dict for {name value} $parameters {
        if {abs([dict get $back $name] - $value) > 1e-5 * abs($value)} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test stimulus-write {a write lands on the falling reg_clk edge after its time and holds one cycle} -body {
    set path [makeFile {} model_stimulus.txt]
    model::register_stimulus $path {0 0 50e-9 1} {{100e-9 1 0x0185}} 20e-9
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lmap line $lines {
        set fields [regexp -all -inline {\S+} $line]
        list [format %.0f [expr {[lindex $fields 0] * 1e9}]] [string map {s {}} [join [lrange $fields 1 end] {}]]
    }
} -result {{0 000000000000000000000} {50 100000000000000000000} {110 110010000000110000101} {130 100010000000110000101}}

test stimulus-bad-address {an address beyond 7 fails} -body {
    model::register_stimulus [makeFile {} model_bad.txt] {0 0} {{100e-9 8 1}} 20e-9
} -returnCodes error -match glob -result {*address 0 to 7*}

test gate-always {a reference that always runs is cut in once, in its low half} -body {
    model::reference_gate {0 end} 10e-9 5e-9
} -result {(u(time - 2.5e-09))}

test gate-stop {a reference that stops is cut in the low half before its first edge at the stop} -body {
    model::reference_gate {0 36e-6} 10e-9 5e-9
} -result {(u(time - 2.5e-09) - u(time - 3.60025e-05))}

test gate-never {no window gives no reference} -body {
    model::reference_gate {} 10e-9 5e-9
} -result 0

test deck-option {an unknown option fails} -body {
    model::deck [makeDirectory model_deck] x [model::read_parameters [file join $cases model_tt.txt]] -stopp 1e-6
} -returnCodes error -match glob -result {*unknown deck option -stopp*}

test word-writes {24.37 is 24 and round(0.37 * 2^20), low half first} -body {
    model::word_writes 100e-9 24.37
} -result {{100e-9 0 60293} {1.5e-7 1 389}}

test word-writes-integer {an integer word has a zero low half} -body {
    model::word_writes 0 20.0
} -result {{0 0 0} {5e-8 1 320}}

test word-writes-garbled {a word that is no number fails} -body {
    model::word_writes 0 24.3x
} -returnCodes error -match glob -result {*no word*}

test read-old-detector {a set with one reset delay reads as both ends after the later edge} -body {
    set handle [open [file join $cases model_tt.txt]]
    set text [read $handle]
    close $handle
    regsub -all -line {^pfd_(up_end|dn_end|set_skew) = .*$} $text {} text
    regsub -line {^pfd_up_delay = .*$} $text "pfd_up_delay = 150e-12\npfd_reset_delay = 200e-12" text
    regsub -line {^pfd_dn_delay = .*$} $text "pfd_dn_delay = 100e-12" text
    set path [makeFile $text model_old_detector.txt]
    set parameters [model::read_parameters $path]
    lmap name {pfd_up_end pfd_dn_end pfd_set_skew} {format %.0f [expr {[dict get $parameters $name] * 1e12}]}
} -result {300 300 50}

test read-old-pump {a set without the dummy gets a servo of 1.2 mS and one hold resistance} -body {
    set parameters [model::read_parameters [file join $cases model_old_pump.txt]]
    list [format %.1f [expr {([dict get $parameters cp_servo_v06_07] - [dict get $parameters cp_servo_v04_05]) / 0.05 * 1e3}]] \
        [expr {[dict get $parameters cp_hold_r_low] == [dict get $parameters cp_hold_r]}] \
        [expr {[dict get $parameters cp_hold_r_high] == [dict get $parameters cp_hold_r]}]
} -result {1.2 1 1}

test read-pump-part {a set with the dummy but without its servo fails} -body {
    set handle [open [file join $cases model_old_pump.txt]]
    set text [read $handle]
    close $handle
    set path [makeFile "$text\ncp_dum_c = 4e-12\n" model_pump_part.txt]
    model::read_parameters $path
} -returnCodes error -match glob -result {*has no cp_hold_r_low*}

test read-no-lag {a set without the tuning lag and output capacitance gets neither} -body {
    set handle [open [file join $cases model_tt.txt]]
    set text [read $handle]
    close $handle
    regsub -all -line {^(osc_lag|cp_out_c) = .*$} $text {} text
    set parameters [model::read_parameters [makeFile $text model_no_lag.txt]]
    list [dict get $parameters osc_lag] [dict get $parameters cp_out_c]
} -result {0 0}

test deck-lag {a tuning lag puts two poles between vc and the oscillator} -body {
    set parameters [model::read_parameters [file join $cases model_tt.txt]]
    dict set parameters osc_lag 4e-9
    set path [model::deck [makeDirectory model_deck_lag] lag $parameters -logic logic.vvp -stop 1e-6]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp -line {^ctune2 tune2 0 \{osc_lag\}$} $text] [regexp -line {^nosc vdd27 0 tune2 } $text] \
        [regexp -line {^\.param osc_lag=4e-09$} $text]
} -result {1 1 1}

test deck-no-lag {without a lag the oscillator reads vc itself} -body {
    set parameters [model::read_parameters [file join $cases model_tt.txt]]
    dict set parameters osc_lag 0
    set path [model::deck [makeDirectory model_deck_no_lag] lag $parameters -logic logic.vvp -stop 1e-6]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp {tune} $text] [regexp -line {^nosc vdd27 0 vc } $text]
} -result {0 1}

test deck-negative-lag {a negative tuning lag fails} -body {
    set parameters [model::read_parameters [file join $cases model_tt.txt]]
    dict set parameters osc_lag -1e-9
    model::deck [makeDirectory model_deck_bad_lag] lag $parameters -logic logic.vvp -stop 1e-6
} -returnCodes error -match glob -result {*tuning lag of -1e-9 s*}

test read-one-servo-table {a set with one servo table gives it to every vc} -body {
    set handle [open [file join $cases model_tt.txt]]
    set text [read $handle]
    close $handle
    regsub -all -line {^cp_servo_(v0[0-9]_)?[0-9]+ = .*$} $text {} text
    for {set point 0} {$point <= 12} {incr point} {
        append text [format "cp_servo_%02d = %g\n" $point [expr {1e-6 * ($point - 6)}]]
    }
    set parameters [model::read_parameters [makeFile $text model_one_servo.txt]]
    list [dict get $parameters cp_servo_v04_10] [dict get $parameters cp_servo_v08_02] [dict exists $parameters cp_servo_10]
} -result {4e-06 -4e-06 0}

test read-servo-row-missing {a set without one row of the servo's tables fails} -body {
    set handle [open [file join $cases model_tt.txt]]
    set text [read $handle]
    close $handle
    regsub -all -line {^cp_servo_(v0[0-9]_)?[0-9]+ = .*$} $text {} text
    foreach row {4 5 6 8} {
        for {set point 0} {$point <= 12} {incr point} {
            append text [format "cp_servo_v%02d_%02d = 0\n" $row $point]
        }
    }
    model::read_parameters [makeFile $text model_servo_row.txt]
} -returnCodes error -match glob -result {*has no cp_servo_v07_00*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
