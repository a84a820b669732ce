package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
cd [file join $here ..]
source [file join $here .. benches prescaler.tcl]

# A stand-in for ngspice that fails with message while the deck holds pattern, and otherwise
# returns a log naming the solver; every deck it was given is kept in order.
proc fake_ngspice {pattern message} {
    set ::fake_decks {}
    proc ::spicerun::ngspice {folder deck {extra {}}} [string map [list @pattern@ [list $pattern] @message@ [list $message]] {
        set text [spicerun::read_file [file join $folder $deck]]
        lappend ::fake_decks $text
        if {[regexp -line @pattern@ $text]} {
            error "ngspice $deck: @message@"
        }
        return "Using [expr {[regexp {klu} $text] ? {KLU} : {SPARSE 1.3}}] as Direct Linear Solver\n"
    }]
}
set folder [makeDirectory prescaler_fake]
set klu_deck "* deck\n.options method=trap klu\n.tran 1e-11 1e-9\n.end"

test simulate-klu {a deck that runs on KLU is run once and gives its log} -body {
    fake_ngspice {^never$} {}
    list [simulate $folder deck $klu_deck] [llength $::fake_decks]
} -result [list "Using KLU as Direct Linear Solver\n" 1]

test simulate-klu-singular {a deck on KLU that stops on a singular matrix runs again on Sparse} -body {
    fake_ngspice {^\.options .*klu} {Warning: singular matrix:  check node xdut.n1}
    set log [simulate $folder deck $klu_deck]
    list $log [llength $::fake_decks] [lindex [split [lindex $::fake_decks 1] \n] 1] \
        [spicerun::read_file [file join $folder deck.sp]]
} -result [list "Using SPARSE 1.3 as Direct Linear Solver\n" 2 {.options method=trap} \
    "* deck\n.options method=trap\n.tran 1e-11 1e-9\n.end"] -output {*run again on Sparse*} -match glob

test simulate-klu-other-error {a deck on KLU that stalls fails at once, so that finer steps can follow} -body {
    fake_ngspice {^\.options .*klu} {Timestep too small}
    list [catch {simulate $folder deck $klu_deck} message] [string match {*Timestep too small*} $message] \
        [llength $::fake_decks]
} -result {1 1 1}

test simulate-sparse-singular {a deck on Sparse that stops on a singular matrix fails} -body {
    fake_ngspice {^\.options} {Warning: singular matrix:  check node xdut.n1}
    simulate $folder deck "* deck\n.options method=trap\n.end"
} -returnCodes error -match glob -result {*singular matrix*}

test simulate-both-singular {a deck that is singular on Sparse too fails} -body {
    fake_ngspice {^\.options} {Warning: singular matrix:  check node xdut.n1}
    simulate $folder deck $klu_deck
} -returnCodes error -match glob -result {*singular matrix*} -output {*run again on Sparse*}

test finer-steps-klu {a stall at 10 ps on KLU is run again at 5 ps, still on KLU} -body {
    fake_ngspice {^\.tran 10e-12 } {Timestep too small}
    set log [with_finer_steps deck {simulate $::folder deck "* deck\n.options method=trap klu\n.tran $cap $cap\n.end"}]
    list $log [lmap deck $::fake_decks {lindex [split $deck \n] 2}]
} -result [list "Using KLU as Direct Linear Solver\n" {{.tran 10e-12 10e-12} {.tran 5e-12 5e-12}}] \
    -output {*run again at 5 ps*} -match glob

removeDirectory prescaler_fake
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
