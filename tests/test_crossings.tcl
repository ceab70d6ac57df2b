# ---------------------------------------------------------------------------
# test_crossings.tcl  tests of the crossing table
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts crossings.tcl]
source $script

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary crossings-test-[pid]]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# values.csv and the output of signoff sim, a row's verdict after its unit
proc write_values {bench corner rows} {
    set path [file join $::work $bench.$corner.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    set log "$bench $corner: figures\n"
    foreach row $rows {
        lassign $row name value unit verdict
        if {$verdict eq ""} {
            set verdict met
        }
        puts $channel "$name,$corner,$value,$unit,schematic"
        append log "row $name, $verdict on the schematic: $value $unit (limit) at $corner\n"
    }
    close $channel
    write_text $bench.$corner.log $log
    return $path
}

proc write_text {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc table_text {paths} {
    lindex [crossings::table $paths] 0
}

proc table_fails {paths reason} {
    if {![catch {crossings::table $paths} message]} {
        return "no error, got:\n$message"
    }
    if {[string match "*$reason*" $message]} {
        return ok
    }
    return "wrong error: $message"
}

proc two_benches {} {
    list \
        [write_values settling fast {{settle_us 0.35 us}}] \
        [write_values settling slow {{settle_us 0.49 us}}] \
        [write_values trim fast {{trim_range_mv 24.6 mV}}] \
        [write_values trim slow {{trim_range_mv 22.4 mV}}]
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

test table-1.1 {values land under their corner, benches and corners in file order} -body {
    crossings::table [two_benches]
} -result {{bench     row            unit  fast  slow
settling  settle_us      us    0.35  0.49
trim      trim_range_mv  mV    24.6  22.4
} 0}

test table-1.2 {values are rounded to four digits, a row without unit stays aligned} -body {
    table_text [list \
        [write_values comparator fast {{comparator_decide_ns 1.575123e+00 ns} {comparator_sign 1.0 ""}}] \
        [write_values comparator slow {{comparator_decide_ns -132.4944418 ns} {comparator_sign 0 "" missed}}]]
} -result {bench       row                   unit  fast   slow
comparator  comparator_decide_ns  ns    1.575  -132.5
comparator  comparator_sign             1      0*
}

test table-1.3 {column order of the csv is read from its header} -body {
    set path [write_text stability.fast.csv "netlist,unit,value,where,row\nschematic,deg,71.3,fast,pm_dm_deg\n"]
    write_text stability.fast.log "row pm_dm_deg, met on the schematic: 71.3 deg (at least 55) at fast\n"
    table_text [list $path]
} -result {bench      row        unit  fast
stability  pm_dm_deg  deg   71.3
}

test table-1.3a {a verdict on extracted netlists, with no netlist words, is read} -body {
    set path [write_text comparator.fast.csv "row,where,value,unit,netlist\ncomparator_decide_ns,fast,3.976,ns,layout\ncomparator_sign,fast,0,,layout\n"]
    write_text comparator.fast.log "row comparator_decide_ns, met: 3.976 ns (at most 100) at fast\nrow comparator_sign, missed: 0 (at least 1) at fast\n"
    table_text [list $path]
} -result {bench       row                   unit  fast
comparator  comparator_decide_ns  ns    3.976
comparator  comparator_sign             0*
}

test table-1.4 {figures that a run did not give are shown and counted} -body {
    crossings::table [list \
        [write_values trim fast {{trim_range_mv 24.6 mV} {step_max_mv 1.5 mV}}] \
        [write_values trim slow {{trim_range_mv 22.4 mV}}] \
        [write_values switches fast {}] \
        [write_values switches slow {}]]
} -result {{bench     row            unit  fast  slow
trim      trim_range_mv  mV    24.6  22.4
trim      step_max_mv    mV    1.5   -
switches  -              -     -     -
} 3}

# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

test fail-2.1 {a missing run file fails} -body {
    table_fails [list [file join $work settling.absent.csv]] "no such file"
} -result ok

test fail-2.2 {a bench missing at one corner fails} -body {
    lassign [two_benches] settling_fast settling_slow trim_fast
    table_fails [list $settling_fast $settling_slow $trim_fast] "trim has no run at slow"
} -result ok

test fail-2.3 {a run without its output fails} -body {
    set path [write_values clockgen fast {{gap_ns 17.0 ns}}]
    file delete [file join $work clockgen.fast.log]
    table_fails [list $path] "clockgen.fast.log: no such file"
} -result ok

test fail-2.4 {a value that is not a number fails} -body {
    table_fails [list [write_values switches fast {{switch_rc_ns nan ns}}]] "not a number"
} -result ok

test fail-2.5 {a run at another corner than its name fails} -body {
    set path [write_text switches.fast.csv "row,where,value,unit,netlist\nswitch_rc_ns,slow,9.2,ns,schematic\n"]
    write_text switches.fast.log "row switch_rc_ns, met on the schematic: 9.2 ns (at most 195.3) at slow\n"
    table_fails [list $path] "not at fast"
} -result ok

test fail-2.6 {a figure without a verdict in the output fails} -body {
    set path [write_values trim fast {{trim_range_mv 24.6 mV}}]
    write_text trim.fast.log "trim fast: range_mv=24.6\n"
    table_fails [list $path] "no verdict for row trim_range_mv"
} -result ok

test fail-2.7 {a header without the value column fails} -body {
    table_fails [list [write_text trim.fast.csv "row,where,unit\ntrim_range_mv,fast,mV\n"]] "no column \"value\""
} -result ok

test fail-2.8 {a file not named BENCH.CORNER.csv fails} -body {
    table_fails [list [write_text values.csv "row,where,value,unit\n"]] "not BENCH.CORNER.csv"
} -result ok

test fail-2.9 {the command line fails without files, with a bad one or with a figure missing} -body {
    set bad [write_values trim fast {{trim_range_mv "" mV}}]
    set none [write_values switches fast {}]
    set good [write_values clockgen fast {{gap_ns 17.0 ns}}]
    list [catch {exec [info nameofexecutable] $script} message] \
         [catch {exec [info nameofexecutable] $script $bad} message] [string match "*not a number*" $message] \
         [catch {exec [info nameofexecutable] $script $none} message] [string match "*figures missing: 1*" $message] \
         [catch {exec [info nameofexecutable] $script $good} message]
} -result {1 1 1 1 1 0}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

# Read the count before cleanupTests resets it.
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
file delete -force $work
exit [expr {$failed > 0}]
