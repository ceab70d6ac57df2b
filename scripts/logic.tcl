#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# logic.tcl  reset tests and model bench of the Argetta logic
# ---------------------------------------------------------------------------

namespace eval logic {
    variable usage {usage: tclsh scripts/logic.tcl [CASEFILE]
Runs in $SIGNOFF_DIR when it is set, in build/logic otherwise.}

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Loop parameters of the model, near the typical corner, with a flat
    # gain and the capacitors of circuits/loop_sizes.spice. Noise parameters
    # are left out, so the model runs without noise and every run repeats.
    variable loop_parameters {
        swing_step_v        0.02
        swing1_points       2
        gain1_swing000      5000
        gain1_swing001      5000
        swing2_points       2
        gain2_swing000      5000
        gain2_swing001      5000
        limit1_v            1.5
        limit2_v            1.5
        scale1              1
        offset2_v           1e-3
        comparator_offset_v 5e-3
        tau1_s              50e-9
        slew1_vps           4e6
        kick1               1.1
        settle_time_s       1.9e-6
    }

    variable shift_names {shift4_v shift3_v shift2_v shift1_v shift0_v}
    variable capacitor_names {cs1 ci1 cs2 cd2 ci2}

    # Debian's own Python, which carries numpy
    variable python /usr/bin/python3
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

# numbers are read as the bench measurements read them
source [file join [file dirname [file normalize [info script]]] measure.tcl]
interp alias {} logic::number {} measure::number

proc logic::read_cases {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cases {}
    set names {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 8} {
            error "$where: expected name, offset, five shifts and pass or miss"
        }
        lassign $fields name offset
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$where: case name \"$name\" is not a plain word"
        }
        if {$name in $names} {
            error "$where: case $name is listed twice"
        }
        lappend names $name
        set shifts [lmap field [lrange $fields 2 6] {number $field "$where shift"}]
        set expect [lindex $fields 7]
        set reason [join [lrange $fields 8 end]]
        switch -- $expect {
            pass {
                if {$reason ne ""} {
                    error "$where: text after pass"
                }
            }
            miss {
                if {$reason eq ""} {
                    error "$where: a miss needs its reason"
                }
            }
            default {
                error "$where: expected pass or miss, not \"$expect\""
            }
        }
        lappend cases [dict create name $name offset_mv [number $offset "$where offset"] \
            shifts_mv $shifts expect $expect reason $reason]
    }
    if {![llength $cases]} {
        error "$path holds no case"
    }
    return $cases
}

# Loop capacitors in F, from the ".param NAME_pf = VALUE" lines of a
# netlist of global parameters
proc logic::loop_capacitors {path} {
    variable capacitor_names
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set capacitors {}
    foreach name $capacitor_names {
        set found [regexp -all -inline -line -- "^\\.param\\s+${name}_pf\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "$path: ${name}_pf given [expr {[llength $found] / 2}] times, once expected"
        }
        set value [number [lindex $found 1] "$path ${name}_pf"]
        if {$value <= 0} {
            error "$path: ${name}_pf must be positive"
        }
        lappend capacitors ${name}_f [expr {1e-12 * $value}]
    }
    return $capacitors
}

# Model parameters in volts, as the model reads them.
proc logic::parameter_text {case} {
    variable loop_parameters
    variable shift_names
    variable root

    set text ""
    dict for {name value} $loop_parameters {
        append text "$name $value\n"
    }
    foreach {name value} [loop_capacitors [file join $root circuits loop_sizes.spice]] {
        append text [format "%s %.9g\n" $name $value]
    }
    append text [format "offset_v %.9g\n" [expr {1e-3*[dict get $case offset_mv]}]]
    foreach name $shift_names shift [dict get $case shifts_mv] {
        append text [format "%s %.9g\n" $name [expr {1e-3*$shift}]]
    }
    return $text
}

# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

proc logic::finish_line {line} {
    regexp {: \$finish called at [0-9]+ } $line
}

# Every reset test prints unknown_outputs and level_errors, and the test of
# the whole logic also the words that the filter delivered after release.
proc logic::read_reset_output {text {extra {}}} {
    set names [concat {unknown_outputs level_errors} $extra]
    set figures {}
    set messages {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^([a-z_]+) = ([0-9]+)$} $line -> name value] && $name in $names} {
            dict set figures $name $value
        } elseif {[string match "level error *" $line]} {
            lappend messages $line
        } elseif {![finish_line $line]} {
            error "reset test: unexpected line \"$line\""
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "reset test: no $name"
        }
    }
    if {[dict get $figures level_errors] != [llength $messages]} {
        error "reset test: level error count disagrees with its messages"
    }
    dict set figures messages $messages
    return $figures
}

proc logic::read_case_output {text name} {
    set result [dict create summary "" failures {} misses {}]
    set count ""
    foreach line [split [string trim $text] \n] {
        if {[regexp "^case $name code \[01\]{5} best \[01\]{5} cycles \[0-9\]+ residual_mv \\S+ bound_mv \\S+\$" $line]} {
            dict set result summary $line
        } elseif {[string match "failure $name: *" $line]} {
            dict lappend result failures $line
        } elseif {[string match "expected miss $name: *" $line]} {
            dict lappend result misses $line
        } elseif {[regexp {^case_failures = ([0-9]+)$} $line -> count]} {
        } elseif {![finish_line $line]} {
            error "case $name: unexpected line \"$line\""
        }
    }
    if {$count eq ""} {
        error "case $name: no case_failures line"
    }
    if {$count != [llength [dict get $result failures]]} {
        error "case $name: failure count disagrees with its messages"
    }
    if {[dict get $result summary] eq ""} {
        error "case $name: no result line"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "missing tool: $name"
    }
    return $path
}

proc logic::source_file {relative} {
    variable root
    set path [file join $root $relative]
    if {![file readable $path]} {
        error "missing file: $relative"
    }
    return $path
}

proc logic::compile {output sources} {
    variable root
    exec {*}[tool iverilog] -g2012 -Wall -Wno-timescale -I [file join $root rtl] -o $output {*}$sources 2>@1
}

proc logic::simulate {image arguments} {
    if {[catch {exec {*}[tool vvp] -n $image {*}$arguments 2>@1} output]} {
        error "simulation of $image failed:\n$output"
    }
    return $output
}

proc logic::main {arguments} {
    variable usage
    variable root
    variable python

    if {[llength $arguments] > 1} {
        error $usage
    }
    set case_path [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root tests cases calibration_cases.txt]}]
    set run [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    set run [file normalize $run]
    file mkdir $run

    set design [source_file rtl/calibration.sv]
    set logic  [list $design [source_file rtl/decimator.sv] [source_file rtl/logic_top.sv]]
    set model  [source_file model/argetta_model.sv]
    set cases  [read_cases $case_path]

    # reset test of the calibration logic
    set reset_image [file join $run calibration_reset.vvp]
    compile $reset_image [list $design [source_file benches/calibration_reset_tb.sv]]
    set reset [read_reset_output [simulate $reset_image {}]]

    # reset test of the whole logic
    set top_image [file join $run logic_reset.vvp]
    compile $top_image [concat $logic [list [source_file benches/logic_reset_tb.sv]]]
    set top_reset [read_reset_output [simulate $top_image {}] words]

    set unknowns 0
    set failures 0
    foreach result [list $reset $top_reset] {
        foreach message [dict get $result messages] {
            puts $message
        }
        incr unknowns [dict get $result unknown_outputs]
        incr failures [dict get $result level_errors]
    }

    # model bench, one simulation per case
    set case_image [file join $run calibration_case.vvp]
    compile $case_image [list $model $design [source_file benches/calibration_tb.sv]]
    set misses {}
    foreach case $cases {
        set name [dict get $case name]
        set parameters [file join $run $name.params]
        set channel [open $parameters w]
        puts -nonewline $channel [parameter_text $case]
        close $channel

        set output [simulate $case_image [list +model_params=$parameters +case=$name +expect=[dict get $case expect]]]
        set result [read_case_output $output $name]
        puts [dict get $result summary]
        foreach line [dict get $result failures] {
            puts $line
        }
        incr failures [llength [dict get $result failures]]
        foreach line [dict get $result misses] {
            lappend misses "$line ([dict get $case reason])"
        }
    }

    # words of the decimation filter against their bitstream, -6 dBFS
    set loop_image [file join $run loop.vvp]
    compile $loop_image [list $model [source_file benches/loop_tb.sv]]
    set words_image [file join $run decimator.vvp]
    compile $words_image [list [source_file rtl/decimator.sv] [source_file benches/decimator_tb.sv]]
    set parameters [file join $run words.params]
    set channel [open $parameters w]
    puts -nonewline $channel [parameter_text [lindex $cases 0]]
    close $channel
    set bits [file join $run words.bits]
    simulate $loop_image [list +model_params=$parameters +cycles=65536 +skip=1024 +amplitude=0.3 +bin=23 +bits=$bits]
    set output [simulate $words_image [list +bits=$bits +words=[file join $run words.txt]]]
    if {![regexp -line {^decimator_failures = 0$} $output]} {
        error "decimator_tb failed on words.bits: $output"
    }
    if {![file executable $python]} {
        error "missing tool: $python"
    }
    set spectrum [source_file scripts/spectrum.py]
    set bits_sndr  [printed_sndr [exec $python $spectrum --tone $bits] words.bits]
    set words_sndr [printed_sndr [exec $python $spectrum --words --full-scale 1048576 --fs 2000 --tone [file join $run words.txt]] words.txt]

    if {[llength $misses]} {
        puts "expected misses, not failures:"
        foreach line $misses {
            puts "  $line"
        }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknowns"
    puts "reset_words = [dict get $top_reset words]"
    puts "bits_sndr_db = $bits_sndr"
    puts "words_sndr_db = $words_sndr"
    puts [format "words_loss_db = %.4f" [expr {$bits_sndr - $words_sndr}]]
}

proc logic::printed_sndr {text what} {
    if {![regexp -line {^sndr_db = (\S+)$} $text -> value]} {
        error "spectrum of $what printed no sndr_db"
    }
    return [number $value "spectrum of $what"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
    exit 0
}
