# ---------------------------------------------------------------------------
# test_flow.tcl  tests of the flow script's report readers
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts flow.tcl]
source $script

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary flow-test-[pid]]
file delete -force $work
file mkdir $work

proc write_text {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Metrics
# ---------------------------------------------------------------------------

set metrics_path [write_text metrics.json {{
	"finish__timing__setup__ws": 2902.56,
	"finish__timing__drv__max_slew": 3,
	"finish__design__name": "calibration",
	"finish__timing__drv__max_cap": 0
}
}]

test metrics-1.1 {counts read by key} -body {
    set metrics [flow::read_metrics $metrics_path]
    list [flow::metric_count $metrics finish__timing__drv__max_slew $metrics_path] \
         [flow::metric_count $metrics finish__timing__drv__max_cap $metrics_path]
} -result {3 0}

test metrics-1.2 {a missing key fails} -body {
    flow::metric_count [flow::read_metrics $metrics_path] finish__timing__drv__max_fanout $metrics_path
} -returnCodes error -match glob -result {*no finish__timing__drv__max_fanout*}

test metrics-1.3 {a slack is no count} -body {
    flow::metric_count [flow::read_metrics $metrics_path] finish__timing__setup__ws $metrics_path
} -returnCodes error -match glob -result {*not a count*}

test metrics-1.3a {areas read as numbers} -body {
    set metrics [flow::read_metrics $metrics_path]
    list [flow::metric_number $metrics finish__timing__setup__ws $metrics_path] \
         [catch {flow::metric_number $metrics finish__design__name $metrics_path}] \
         [catch {flow::metric_number $metrics finish__design__die__area $metrics_path}]
} -result {2902.56 1 1}

test metrics-1.4 {a garbled or missing file fails} -body {
    list [catch {flow::read_metrics [write_text garbled.json "\{\n  finish 3\n\}\n"]}] \
         [catch {flow::read_metrics [file join $work absent.json]}] \
         [catch {flow::read_metrics [write_text empty.json "\{\n\}\n"]}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Routing and antennas
# ---------------------------------------------------------------------------

set route_log {[INFO DRT-0199]   Number of violations = 45.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
}
set drc_report {violation type: Short
  srcs: net1 net2
  bbox = ( 1, 2 ) - ( 3, 4) on Layer met1
violation type: Metal Spacing
  srcs: net3
}

test route-1.1 {the last router count, matched by the report} -body {
    flow::route_drc $route_log $drc_report
} -result 2

test route-1.2 {a report that disagrees fails} -body {
    flow::route_drc $route_log ""
} -returnCodes error -match glob -result {*lists 0 violations*}

test route-1.3 {a log without the count fails} -body {
    flow::route_drc "routing done\n" ""
} -returnCodes error -match glob -result {*no routing violation count*}

test antenna-1.1 {the last antenna check counts} -body {
    flow::antenna_nets $route_log
} -result 1

test antenna-1.2 {a log without the check fails} -body {
    flow::antenna_nets "routing done\n"
} -returnCodes error -match glob -result {*no antenna*}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

set sta_text {OpenSTA 3.1.0
worst slack max 2902.4229
worst slack min -0.0921
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_637_/Y                                 1.47    1.59   -0.12 (VIOLATED)
}

test sta-1.1 {slacks keep their sign, violators counted} -body {
    set timing [flow::read_sta $sta_text]
    list [dict get $timing max] [dict get $timing min] [dict get $timing violators]
} -result {2902.4229 -0.0921 1}

test sta-1.2 {a missing hold slack fails} -body {
    flow::read_sta "worst slack max 1.0\n"
} -returnCodes error -match glob -result {*worst min*}

test sta-1.3 {an unconstrained design fails} -body {
    flow::read_sta "worst slack max INF\nworst slack min INF\n"
} -returnCodes error -match glob -result {*not a number*}

test sta-1.4 {the timing script derates by 5 % each way} -body {
    set text [flow::sta_script a.lib b.v c.sdc d.spef]
    list [regexp -line {^set_timing_derate -early 0.95$} $text] \
         [regexp -line {^set_timing_derate -late 1.05$} $text] \
         [regexp -line {^read_spef d.spef$} $text]
} -result {1 1 1}

test sta-1.5 {the timing script links the design of the settings and constraints} -body {
    set config [flow::read_text [file join $root flow config.mk]]
    set sdc    [flow::read_text [file join $root flow constraint.sdc]]
    list [regexp -line "^link_design $flow::design\$" [flow::sta_script a.lib b.v c.sdc d.spef]] \
         [regexp -line "^export DESIGN_NAME\\s+= $flow::design\$" $config] \
         [regexp -line "^export DESIGN_NICKNAME\\s+= $flow::design\$" $config] \
         [regexp -line "^current_design $flow::design\$" $sdc]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
file delete -force $work
exit [expr {$failed > 0}]
