package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spicerun.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
testConstraint ngspice [expr {![catch {exec which ngspice}]}]

test measures-read {every measure with its trailing from, at or targ} -body {
    set values [spicerun::measures [spicerun::read_file [file join $cases measures.log]] {run_done tref1 tfb1 q1 vtop}]
    list [dict get $values tfb1] [dict get $values q1] [dict get $values vtop]
} -result {1.204812345e-08 -2.310000000e-15 6.012000000e-01}

test measures-missing {a measure that never printed fails} -body {
    spicerun::measures [spicerun::read_file [file join $cases measures.log]] {tref1 vbottom}
} -returnCodes error -match glob -result {*no vbottom*}

test measures-nan {a measure that reads nan fails} -body {
    spicerun::measures [spicerun::read_file [file join $cases measures_failed.log]] {tref1 tfb1}
} -returnCodes error -match glob -result {*tfb1 reads 'nan'*}

test measures-unasked {an unasked bad value does not fail} -body {
    dict get [spicerun::measures [spicerun::read_file [file join $cases measures_failed.log]] {q1}] q1
} -result -2.310000000e-15

# a resistor divider, so the runner can be tried on ngspice itself
proc divider_deck {folder} {
    spicerun::write_file [file join $folder divider.sp] "divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
echo \"mid = \$&half\"
echo \"measure mid failed\"
.endc
.end
"
    return divider.sp
}

test ngspice-run {a clean run returns its log} -constraints ngspice -setup {
    set folder [makeDirectory spicerun_run]
} -body {
    set log [spicerun::ngspice $folder [divider_deck $folder]]
    expr {abs([dict get [spicerun::measures $log mid] mid] - 0.75) < 1e-9}
} -cleanup {
    removeDirectory spicerun_run
} -result 1

test ngspice-extra {an extra pattern in the log fails the run} -constraints ngspice -setup {
    set folder [makeDirectory spicerun_extra]
} -body {
    spicerun::ngspice $folder [divider_deck $folder] {{measure.*failed}}
} -cleanup {
    removeDirectory spicerun_extra
} -returnCodes error -match glob -result {*measure mid failed*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
