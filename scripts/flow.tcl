#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl  stock flow and corner timing of the Argetta logic
# ---------------------------------------------------------------------------

namespace eval flow {
    variable usage {usage: tclsh scripts/flow.tcl
Runs in $SIGNOFF_DIR when it is set, in build/flow otherwise.}

    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable design  argetta_logic
    variable corners {slow fast}
    variable derate  0.05

    variable flow_metrics {
        finish__timing__drv__max_slew
        finish__timing__drv__max_cap
        finish__timing__drv__max_fanout
        finish__timing__drv__setup_violation_count
        finish__timing__drv__hold_violation_count
    }
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::count_value {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$what is not a count: \"$text\""
    }
    scan $text %d value
    return $value
}

# Metrics files are flat JSON objects, one "key": value a line.
proc flow::read_metrics {path} {
    set metrics {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line in {"" "\{" "\}"}} {
            continue
        }
        if {![regexp {^"([^"]+)"\s*:\s*(.*?),?$} $line -> key value]} {
            error "$path: unreadable line \"$line\""
        }
        dict set metrics $key [string trim $value \"]
    }
    if {![dict size $metrics]} {
        error "$path: no metrics"
    }
    return $metrics
}

proc flow::metric_count {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    return [count_value [dict get $metrics $key] "$path: $key"]
}

proc flow::metric_number {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        error "$path: $key is not a number: \"$value\""
    }
    return $value
}

# The last count the router and the antenna checker print is the final one.
proc flow::last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {![llength $matches]} {
        error "no $what found"
    }
    return [count_value [lindex $matches end] $what]
}

proc flow::route_drc {log_text report_text} {
    set count [last_count $log_text {Number of violations = ([0-9]+)\.$} "routing violation count"]
    set listed [regexp -all -line {^\s*violation type:} $report_text]
    if {$listed != $count} {
        error "routing DRC report lists $listed violations, the router counted $count"
    }
    return $count
}

proc flow::antenna_nets {log_text} {
    last_count $log_text {Found ([0-9]+) net violations\.$} "antenna violation count"
}

# ---------------------------------------------------------------------------
# Sign-off timing
# ---------------------------------------------------------------------------

proc flow::sta_script {liberty netlist sdc spef} {
    variable design
    variable derate
    return [string map [list @DESIGN@ $design @LIBERTY@ $liberty @NETLIST@ $netlist @SDC@ $sdc @SPEF@ $spef \
        @EARLY@ [expr {1.0 - $derate}] @LATE@ [expr {1.0 + $derate}]] {
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design @DESIGN@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @SPEF@
set_timing_derate -early @EARLY@
set_timing_derate -late @LATE@
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
}]
}

proc flow::read_sta {text} {
    foreach kind {max min} {
        set matches [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
        if {[llength $matches] != 2} {
            error "timing report: no single worst $kind slack"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "timing report: worst $kind slack is not a number: \"$value\""
        }
        dict set result $kind $value
    }
    dict set result violators [regexp -all -line {\(VIOLATED\)$} $text]
    return $result
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc flow::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "missing tool: $name"
    }
    return $path
}

proc flow::make_arguments {run} {
    variable root
    list -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$run
}

proc flow::main {arguments} {
    variable usage
    variable root
    variable design
    variable corners
    variable flow_metrics

    if {[llength $arguments]} {
        error $usage
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name is not set to a folder"
        }
    }
    set make [tool make]
    set sta  [tool sta]
    tool openroad
    tool yosys

    set run [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
    set run [file normalize $run]
    file mkdir $run
    foreach folder {logs objects reports results} {
        file delete -force [file join $run $folder]
    }

    # stock flow, from the run folder so that no tool writes under FLOW_HOME
    set log [file join $run flow.log]
    set started [clock seconds]
    if {[catch {exec {*}$make -C $run {*}[make_arguments $run] finish >& $log}]} {
        error "the stock flow failed, see $log"
    }
    puts "stock flow took [format %.1f [expr {([clock seconds] - $started)/60.0}]] minutes"

    set suffix  [file join sky130hd $design base]
    set logs    [file join $run logs $suffix]
    set reports [file join $run reports $suffix]
    set results [file join $run results $suffix]

    # violations the flow reports
    set route_log [read_text [file join $logs 5_2_route.log]]
    set drc       [route_drc $route_log [read_text [file join $reports 5_route_drc.rpt]]]
    read_text [file join $reports drt_antennas.log]
    set antenna   [antenna_nets $route_log]
    set metrics_path [file join $logs 6_report.json]
    set metrics   [read_metrics $metrics_path]
    set reported  0
    foreach key $flow_metrics {
        incr reported [metric_count $metrics $key $metrics_path]
    }
    puts "routing DRC $drc, antenna nets $antenna, timing and design rules of the flow $reported"

    # Standard cells include the tap cells and the clock tree, not the fill.
    puts "cells = [metric_count $metrics finish__design__instance__count__stdcell $metrics_path]"
    puts "cell_area_um2 = [metric_number $metrics finish__design__instance__area__stdcell $metrics_path]"
    puts "die_area_um2 = [metric_number $metrics finish__design__die__area $metrics_path]"

    # each corner on its own, with the flow's extraction
    set violations [expr {$drc + $antenna + $reported}]
    foreach corner $corners {
        set variable [string toupper $corner]_LIB_FILES
        set printed [exec {*}$make -s -C $run {*}[make_arguments $run] print-$variable]
        if {![regexp "^$variable: (\\S+)\$" [string trim $printed] -> liberty] || ![file isfile $liberty]} {
            error "no single Liberty file for the $corner corner: \"$printed\""
        }
        set netlist [file join $results 6_final.v]
        set spef    [file join $results 6_final.spef]
        foreach path [list $netlist $spef] {
            if {![file isfile $path]} {
                error "missing flow result: $path"
            }
        }
        set script [file join $run sta_$corner.tcl]
        set channel [open $script w]
        puts $channel [sta_script $liberty $netlist [file join $root flow constraint.sdc] $spef]
        close $channel
        set report [file join $run sta_$corner.log]
        if {[catch {exec {*}$sta -no_init -exit $script >& $report}]} {
            error "timing at the $corner corner failed, see $report"
        }
        set timing [read_sta [read_text $report]]
        incr violations [dict get $timing violators]
        puts "setup_slack_${corner}_ns = [dict get $timing max]"
        puts "hold_slack_${corner}_ns = [dict get $timing min]"
    }
    puts "violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
    exit 0
}
