set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set failures {}

proc step {name script} {
    upvar #0 passed passed failed failed failures failures
    puts "== $name"
    if {[catch {uplevel #0 $script} message]} {
        puts "FAILED: $name: $message"
        incr failed
        lappend failures $name
    } else {
        incr passed
    }
}

proc run {args} {
    set status [catch {exec {*}$args >@ stdout 2>@ stderr} message]
    if {$status} {
        error "'[join $args]' exited with an error: $message"
    }
}

# the prescaler's GDS, drawn from its schematic, since both configurations read it
step "prescaler layout" {
    run make prescaler-gds
}

# sign-off on every configuration
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    step "signoff run $config" {
        set channel [open |[list signoff run $config 2>@1] r]
        set verdict {}
        while {[gets $channel line] >= 0} {
            puts $line
            if {[string trim $line] ne {}} {
                set verdict $line
            }
        }
        set status [catch {close $channel} message]
        if {$status || ![regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
            error "verdict: $verdict"
        }
    }
}

# The logic bench's sets against the sets that bench model fitted in the signoff run above. It
# is a step, not a suite, because a suite must pass in a tree where signoff has not run.
step "logic bench sets against bench model" {
    run tclsh scripts/compare_sets.tcl tests/cases build/signoff/ortus/spec/model
}

# own measurement code
foreach suite [lsort [glob -nocomplain tests/*.test]] {
    step "tcltest $suite" {
        run tclsh $suite
    }
}

# the noise budget's own math
step "python3 -m unittest tests/budget_test.py" {
    run python3 -m unittest tests/budget_test.py
}

# modulator bench in Icarus
step "mash2 bench" {
    file mkdir build/rtl
    run iverilog -g2012 -Wall -o build/rtl/mash2_tb.vvp rtl/mash2.sv tb/mash2_tb.sv
    set output [exec vvp -n build/rtl/mash2_tb.vvp 2>@1]
    puts $output
    if {![regexp -line {^(\d+) passed, 0 failed$} $output]} {
        error "the bench did not close with zero failures"
    }
}

# modulator synthesis, no latch
step "mash2 synthesis" {
    file mkdir build/rtl
    run yosys -q -l build/rtl/mash2_synth.log -p "read_slang rtl/mash2.sv; synth -top mash2; select -assert-none t:\$_DLATCH* t:\$dlatch*; stat"
}

# whole logic synthesis, no latch
step "logic synthesis" {
    file mkdir build/rtl
    set channel [open rtl/ortus_logic.f]
    set sources [lmap line [split [read $channel] \n] {expr {[string trim $line] eq {} ? [continue] : [string trim $line]}}]
    close $channel
    run yosys -q -l build/rtl/ortus_logic_synth.log -p "read_slang [join $sources]; synth -top ortus_logic; select -assert-none t:\$_DLATCH* t:\$dlatch*; stat"
}

puts "== signoff/pending"
if {[file exists signoff/pending]} {
    set handle [open signoff/pending r]
    puts [read $handle]
    close $handle
} else {
    puts "signoff/pending is missing"
    incr failed
}

if {[llength $failures]} {
    puts "failed: [join $failures {; }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
