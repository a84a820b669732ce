package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flowreport.tcl]

proc case {name} {
    flowreport::read_report [file join $::here cases $name]
}

set asynchronous {pg_sync.meta* pg_reg_sync.meta* lock_detector.up_meta* lock_detector.dn_meta*}

# timing reports
test slacks-corner {setup and hold of one corner} -body {
    flowreport::slacks [case timing_slow.log]
} -result {setup 0.4312 hold 0.1876}

test slacks-negative {a negative slack is read with its sign} -body {
    dict get [flowreport::slacks [case timing_negative.log]] setup
} -result -0.0470

test worst-either-order {each check takes its least slack whichever corner comes first} -body {
    set slow [flowreport::slacks [case timing_slow.log]]
    set fast [flowreport::slacks [case timing_fast.log]]
    list [flowreport::worst [list $slow $fast]] [flowreport::worst [list $fast $slow]]
} -result {{setup 0.4312 hold 0.0214} {setup 0.4312 hold 0.0214}}

test worst-negative {a negative corner wins over a positive one} -body {
    set slow [flowreport::slacks [case timing_slow.log]]
    set negative [flowreport::slacks [case timing_negative.log]]
    list [flowreport::worst [list $slow $negative]] [flowreport::worst [list $negative $slow]]
} -result {{setup -0.0470 hold 0.1876} {setup -0.0470 hold 0.1876}}

test worst-none {no corner fails} -body {
    flowreport::worst {}
} -returnCodes error -result {no corner}

test slacks-no-hold {a report without its hold section fails} -body {
    flowreport::slacks [case timing_no_hold.log]
} -returnCodes error -result {no hold section}

test slacks-garbled {a slack that is not a number fails} -body {
    flowreport::slacks [case timing_garbled.log]
} -returnCodes error -result {unparsed setup line 'worst slack max INF'}

test report-missing {a report that is not there fails} -body {
    case timing_nowhere.log
} -returnCodes error -match glob -result {no report at *timing_nowhere.log}

# unconstrained endpoints
test unconstrained-asynchronous {the asynchronous inputs' first flops are listed, and allowed} -body {
    set endpoints [flowreport::unconstrained [case timing_slow.log]]
    list [llength $endpoints] [flowreport::unexpected $endpoints $::asynchronous]
} -result {4 {}}

test unconstrained-other {any other unconstrained endpoint is found} -body {
    flowreport::unexpected [flowreport::unconstrained [case timing_open_endpoint.log]] $::asynchronous
} -result {{lost_reference.seen[0]$_DFF_PN0_/D}}

test unconstrained-unclocked {a register without a clock fails} -body {
    flowreport::unconstrained [case timing_unclocked.log]
} -returnCodes error -result {unexpected check_setup line 'Warning: There are 1 unclocked register/latch pins.'}

test unconstrained-missing {a report without the section fails} -body {
    flowreport::unconstrained [case timing_no_hold.log]
} -returnCodes error -result {no unconstrained-endpoint section}

# detailed router
test route-clean {the last pass's count} -body {
    flowreport::router_violations [case route_clean.log]
} -result 0

test route-left {violations left after the last pass} -body {
    flowreport::router_violations [case route_left.log]
} -result 3

test route-stopped {a log that stops inside a pass fails} -body {
    flowreport::router_violations [case route_stopped.log]
} -returnCodes error -result {the route log does not close with the end of detailed routing}

test route-garbled {a log with no count fails} -body {
    flowreport::router_violations [case timing_fast.log]
} -returnCodes error -result {no violation count in the route log}

# KLayout results
test drc-clean {an empty results database} -body {
    flowreport::drc_markers [case drc_clean.lyrdb]
} -result 0

test drc-markers {each item is a marker} -body {
    flowreport::drc_markers [case drc_markers.lyrdb]
} -result 2

test drc-truncated {a database cut short fails} -body {
    flowreport::drc_markers [case drc_truncated.lyrdb]
} -returnCodes error -result {not a whole KLayout results database}

test drc-verdict {the deck's verdict, passed or violations} -body {
    list [flowreport::drc_verdict [case drc_passed.log]] [flowreport::drc_verdict [case drc_violations.log]]
} -result {passed violations}

test drc-crashed {a log without a verdict fails} -body {
    flowreport::drc_verdict [case drc_crashed.log]
} -returnCodes error -result {the DRC log gives no single verdict}

# metrics
test metric-area {a number from the metrics, not one whose name extends it} -body {
    list [flowreport::metric [case metrics_final.json] finish__design__instance__area] \
        [flowreport::metric [case metrics_final.json] finish__design__instance__area__stdcell] \
        [flowreport::metric [case metrics_final.json] finish__design__instance__count__stdcell]
} -result {150091 68479.1 3369}

test metric-garbled {a metric that is not a number fails} -body {
    flowreport::metric [case metrics_garbled.json] finish__design__instance__count__stdcell
} -returnCodes error -result {metric finish__design__instance__count__stdcell is '"N/A"', not a number}

test metric-missing {a metric that is not there fails} -body {
    flowreport::metric [case metrics_garbled.json] finish__design__instance__utilization
} -returnCodes error -result {no metric finish__design__instance__utilization}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
