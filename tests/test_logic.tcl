# ---------------------------------------------------------------------------
# test_logic.tcl  tests of the logic bench's case and output readers
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts logic.tcl]
source $script

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary logic-test-[pid]]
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
# Cases
# ---------------------------------------------------------------------------

set good_cases [write_text good.txt {# comment
small   1.50  -20.80 -10.40 -5.20 -2.60 -1.30  pass

far   -25.00  -22.40 -11.20 -5.60 -2.80 -1.40  miss  out of reach
}]

test cases-1.1 {case fields in millivolts} -body {
    set cases [logic::read_cases $good_cases]
    set first [lindex $cases 0]
    list [llength $cases] [dict get $first name] [dict get $first offset_mv] \
        [dict get $first shifts_mv] [dict get $first expect]
} -result {2 small 1.5 {-20.8 -10.4 -5.2 -2.6 -1.3} pass}

test cases-1.2 {a miss keeps its reason} -body {
    dict get [lindex [logic::read_cases $good_cases] 1] reason
} -result {out of reach}

test cases-1.3 {parameter file in volts with the shifts' sign} -body {
    set text [logic::parameter_text [lindex [logic::read_cases $good_cases] 0]]
    list [regexp -line {^offset_v 0.0015$} $text] [regexp -line {^shift4_v -0.0208$} $text] \
         [regexp -line {^shift0_v -0.0013$} $text] [regexp -line {^gain1_swing000 } $text]
} -result {1 1 1 1}

test cases-1.3a {capacitors in farads from the loop sizes} -body {
    set path [write_text sizes.spice ".param cs1_pf = 1  \$ note\n.param ci1_pf = 5\n.param cs2_pf = 0.3125\n.param cd2_pf = 0.125\n.param ci2_pf = 1\n"]
    set capacitors [logic::loop_capacitors $path]
    list [dict get $capacitors cs1_f] [dict get $capacitors ci1_f] [dict get $capacitors cs2_f]
} -result {1e-12 5e-12 3.125e-13}

test cases-1.3b {a missing capacitor fails} -body {
    logic::loop_capacitors [write_text short_sizes.spice ".param cs1_pf = 1\n.param ci1_pf = 5\n"]
} -returnCodes error -match glob -result {*cs2_pf given 0 times*}

test cases-1.3c {a garbled capacitor fails} -body {
    logic::loop_capacitors [write_text bad_sizes.spice ".param cs1_pf = 1\n.param ci1_pf = five\n.param cs2_pf = 0.3125\n.param cd2_pf = 0.125\n.param ci2_pf = 1\n"]
} -returnCodes error -match glob -result {*not a number*}

test cases-1.3d {the parameter file carries the netlist's capacitors} -body {
    set text [logic::parameter_text [lindex [logic::read_cases $good_cases] 0]]
    list [regexp -line {^ci1_f 5e-12$} $text] [regexp -line {^cd2_f 1.25e-13$} $text]
} -result {1 1}

test cases-1.4 {a miss without its reason fails} -body {
    logic::read_cases [write_text miss.txt "a 1 -1 -1 -1 -1 -1 miss\n"]
} -returnCodes error -match glob -result {*needs its reason*}

test cases-1.5 {a garbled shift fails} -body {
    logic::read_cases [write_text garbled.txt "a 1 -1 -1 x -1 -1 pass\n"]
} -returnCodes error -match glob -result {*not a number*}

test cases-1.6 {a short line fails} -body {
    logic::read_cases [write_text short.txt "a 1 -1 -1 -1 -1 pass\n"]
} -returnCodes error -match glob -result {*five shifts*}

test cases-1.7 {an unknown outcome fails} -body {
    logic::read_cases [write_text outcome.txt "a 1 -1 -1 -1 -1 -1 maybe\n"]
} -returnCodes error -match glob -result {*pass or miss*}

test cases-1.8 {a repeated name fails} -body {
    logic::read_cases [write_text twice.txt "a 1 -1 -1 -1 -1 -1 pass\na 2 -1 -1 -1 -1 -1 pass\n"]
} -returnCodes error -match glob -result {*twice*}

test cases-1.9 {an empty or missing file fails} -body {
    list [catch {logic::read_cases [write_text empty.txt "# nothing\n"]}] \
         [catch {logic::read_cases [file join $work absent.txt]}]
} -result {1 1}

test cases-1.10 {the committed cases read} -body {
    expr {[llength [logic::read_cases [file join $root tests cases calibration_cases.txt]]] > 10}
} -result 1

# ---------------------------------------------------------------------------
# Reset test output
# ---------------------------------------------------------------------------

set finish "/x/calibration_reset_tb.sv:85: \$finish called at 19717774438 (1ps)"

test reset-1.1 {counts read} -body {
    set result [logic::read_reset_output "unknown_outputs = 3\nlevel_errors = 0\n$finish\n"]
    list [dict get $result unknown_outputs] [dict get $result level_errors]
} -result {3 0}

test reset-1.2 {level errors come with their messages} -body {
    set result [logic::read_reset_output "level error in reset: trim=x\nunknown_outputs = 1\nlevel_errors = 1\n"]
    dict get $result level_errors
} -result 1

test reset-1.3 {a missing count fails} -body {
    logic::read_reset_output "level_errors = 0\n$finish\n"
} -returnCodes error -match glob -result {*no unknown_outputs*}

test reset-1.4 {an unexpected line fails} -body {
    logic::read_reset_output "unknown_outputs = 0\nlevel_errors = 0\nVVP ERROR: something\n"
} -returnCodes error -match glob -result {*unexpected line*}

test reset-1.5 {a count without its messages fails} -body {
    logic::read_reset_output "unknown_outputs = 0\nlevel_errors = 2\n"
} -returnCodes error -match glob -result {*disagrees*}

test reset-1.6 {the whole logic's test also counts words} -body {
    set result [logic::read_reset_output "words = 32\nunknown_outputs = 0\nlevel_errors = 0\n" words]
    dict get $result words
} -result 32

test reset-1.7 {a missing word count fails} -body {
    logic::read_reset_output "unknown_outputs = 0\nlevel_errors = 0\n" words
} -returnCodes error -match glob -result {*no words*}

test reset-1.8 {a word count where none is expected fails} -body {
    logic::read_reset_output "words = 32\nunknown_outputs = 0\nlevel_errors = 0\n"
} -returnCodes error -match glob -result {*unexpected line*}

# ---------------------------------------------------------------------------
# Case output
# ---------------------------------------------------------------------------

set summary "case a code 10010 best 10010 cycles 24701 residual_mv 0.500 bound_mv 1.050"

test case-1.1 {a passing case} -body {
    set result [logic::read_case_output "$summary\ncase_failures = 0\n$finish\n" a]
    list [dict get $result summary] [llength [dict get $result failures]]
} -result [list $summary 0]

test case-1.2 {failures and misses are kept apart} -body {
    set result [logic::read_case_output "$summary\nfailure a: RESET not released\nexpected miss a: residual\ncase_failures = 1\n" a]
    list [llength [dict get $result failures]] [llength [dict get $result misses]]
} -result {1 1}

test case-1.3 {a missing count fails} -body {
    logic::read_case_output "$summary\n" a
} -returnCodes error -match glob -result {*no case_failures*}

test case-1.4 {another case's line fails} -body {
    logic::read_case_output "$summary\ncase_failures = 0\n" b
} -returnCodes error -match glob -result {*unexpected line*}

test case-1.5 {a missing result line fails} -body {
    logic::read_case_output "case_failures = 0\n" a
} -returnCodes error -match glob -result {*no result line*}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
file delete -force $work
exit [expr {$failed > 0}]
