# ---------------------------------------------------------------------------
# test_measure.tcl  tests of the bench measurement library
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts measure.tcl]
source $script

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary measure-test-[pid]]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Fields are written as ngspice wrdata writes them.
proc write_rows {name rows} {
    set path [file join $::work $name]
    set channel [open $path w]
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %.8e" $value]
        }
        puts $channel "$line "
    }
    close $channel
    return $path
}

proc write_text {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +- $tolerance"
}

proc near_relative {value expected fraction} {
    return [near $value $expected [expr {abs($expected) * $fraction}]]
}

# Front end as the sign-off post command runs it: status, stdout, stderr.
proc front_end {arguments {directory ""}} {
    global env
    set saved [array get env SIGNOFF_DIR]
    if {$directory eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $directory
    }

    set output [file join $::work front_end.out]
    set errors [file join $::work front_end.err]
    set status 0
    set failed [catch {
        exec [info nameofexecutable] $::script {*}$arguments > $output 2> $errors
    } message options]

    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $output] [read_text $errors]]
}

# Failure seen from outside: non-zero status, no figure, the reason on stderr.
proc front_end_fails {arguments directory reason} {
    lassign [front_end $arguments $directory] status output errors
    if {$status != 0 && $output eq "" && [string match "measure.tcl: *$reason*" $errors]} {
        return ok
    }
    return "status $status, stdout \"$output\", stderr \"$errors\""
}

# ---------------------------------------------------------------------------
# Loop gains
# ---------------------------------------------------------------------------

# L = gain * exp(-s*delay) / product (1 + s/pole), poles in Hz.
proc loop_rows {gain poles delay start stop per_decade} {
    set rows {}
    set decades [expr {log10($stop / $start)}]
    set count [expr {round($decades * $per_decade)}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$start * 10 ** (double($index) / $per_decade)}]
        set magnitude [expr {abs($gain)}]
        set phase [expr {-2 * $::pi * $frequency * $delay + ($gain < 0 ? $::pi : 0)}]
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
            set phase [expr {$phase - atan($frequency / $pole)}]
        }
        lappend rows [list $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $rows
}

# Complex numbers as {real imaginary}.
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

proc complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# An amplifier of gain A(s) with output impedance Zo (R parallel C) drives a
# forward impedance Zf (a capacitor) that is its own input. The true loop gain
# is T = A*Zf/(Zf + Zo). Middlebrook's probes between them read
# Tv = A + Zo/Zf and Ti = (1 + A)*Zf/Zo. Returns rows of T, Tv and Ti.
proc probe_rows {gain poles output_resistance output_capacitance forward_capacitance start stop per_decade} {
    set loop_rows    {}
    set voltage_rows {}
    set current_rows {}
    foreach row [loop_rows $gain $poles 0 $start $stop $per_decade] {
        lassign $row frequency real imaginary
        set amplifier [list $real $imaginary]
        set omega [expr {2*$::pi*$frequency}]
        set output [complex_divide [list $output_resistance 0] [list 1 [expr {$omega*$output_resistance*$output_capacitance}]]]
        set forward [complex_divide {1 0} [list 0 [expr {$omega*$forward_capacitance}]]]
        set loop [complex_divide [complex_multiply $amplifier $forward] [complex_add $forward $output]]
        set voltage [complex_add $amplifier [complex_divide $output $forward]]
        set current [complex_divide [complex_multiply [complex_add {1 0} $amplifier] $forward] $output]
        lappend loop_rows    [list $frequency {*}$loop]
        lappend voltage_rows [list $frequency {*}$voltage]
        lappend current_rows [list $frequency {*}$current]
    }
    return [list $loop_rows $voltage_rows $current_rows]
}

# Crossing of |L| = 1 for two poles: a quadratic in f squared.
proc two_pole_crossing {gain pole1 pole2} {
    set a [expr {1.0 / ($pole1 ** 2 * $pole2 ** 2)}]
    set b [expr {1.0 / $pole1 ** 2 + 1.0 / $pole2 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    set square [expr {-2 * $c / ($b + sqrt($b ** 2 - 4 * $a * $c))}]
    return [expr {sqrt($square)}]
}

proc two_pole_margin {gain pole1 pole2} {
    set crossing [two_pole_crossing $gain $pole1 $pole2]
    set degree [expr {180 / $::pi}]
    return [expr {180 - (atan($crossing / $pole1) + atan($crossing / $pole2)) * $degree}]
}

# loops under test
set loop_slow   [write_rows loop_slow.txt   [loop_rows 1000 {1e3 1e6} 0 10 1e9 20]]
set loop_fast   [write_rows loop_fast.txt   [loop_rows 1000 {1e3 3e6} 0 10 1e9 20]]
set slow_margin [two_pole_margin   1000 1e3 1e6]
set fast_margin [two_pole_margin   1000 1e3 3e6]
set slow_cross  [two_pole_crossing 1000 1e3 1e6]

# One pole and a delay put the crossing phase at -210 deg.
set delay_crossing [expr {1e4 * sqrt(100.0 ** 2 - 1)}]
set delay_pole     [expr {atan($delay_crossing / 1e4) * 180 / $pi}]
set delay          [expr {(210 - $delay_pole) / (360 * $delay_crossing)}]
set loop_delay     [write_rows loop_delay.txt [loop_rows 100 {1e4} $delay 10 1e8 20]]

test margin-1.1 {two-pole margin in closed form} -body {
    lassign [measure::margin pm $loop_slow] name margin
    near $margin $slow_margin 0.5
} -result ok

test margin-1.2 {two-pole crossing frequency} -body {
    lassign [measure::margin pm $loop_slow] name margin crossing_name crossing
    list $crossing_name [near_relative $crossing $slow_cross 0.01]
} -result {pm_crossing_hz ok}

test margin-1.3 {second loop has its own margin} -body {
    lassign [measure::margin pm $loop_fast] name margin
    list [near $margin $fast_margin 0.5] [expr {$fast_margin - $slow_margin > 10}]
} -result {ok 1}

test margin-1.4 {worst of two files, slow first} -body {
    lassign [measure::margin pm $loop_slow $loop_fast] name margin crossing_name crossing
    list [near $margin $slow_margin 0.5] [near_relative $crossing $slow_cross 0.01]
} -result {ok ok}

test margin-1.5 {worst of two files, fast first} -body {
    lassign [measure::margin pm $loop_fast $loop_slow] name margin crossing_name crossing
    list [near $margin $slow_margin 0.5] [near_relative $crossing $slow_cross 0.01]
} -result {ok ok}

test margin-1.6 {phase unwrapped past -180 gives a negative margin} -body {
    lassign [measure::margin pm $loop_delay] name margin
    near $margin -30 0.5
} -result ok

test margin-2.1 {swapped sign fails} -body {
    measure::margin pm [write_rows loop_swapped.txt [loop_rows -1000 {1e3 1e6} 0 10 1e9 20]]
} -returnCodes error -match glob -result {*not within 90 deg of 0*}

test margin-2.2 {gain below 1 at the first point fails} -body {
    measure::margin pm [write_rows loop_small.txt [loop_rows 0.5 {1e3 1e6} 0 10 1e9 20]]
} -returnCodes error -match glob -result {*not above 1*}

test margin-2.3 {sweep ending before the crossing fails} -body {
    measure::margin pm [write_rows loop_short.txt [loop_rows 1000 {1e3 1e6} 0 10 1e5 20]]
} -returnCodes error -match glob -result {*never falls through 1*}

test margin-2.4 {gain back above 1 at the end fails} -body {
    set rows [loop_rows 1000 {1e3 1e6} 0 10 1e8 20]
    lappend rows {2e8 3.0 0.0}
    measure::margin pm [write_rows loop_rising.txt $rows]
} -returnCodes error -match glob -result {*above 1 again*}

test margin-2.5 {sweep too coarse to unwrap fails} -body {
    measure::margin pm [write_rows loop_coarse.txt [loop_rows 100 {1e4} $delay 10 1e8 1]]
} -returnCodes error -match glob -result {*too coarse*}

test margin-2.6 {one bad file among good ones fails} -body {
    set swapped [write_rows loop_swapped.txt [loop_rows -1000 {1e3 1e6} 0 10 1e9 20]]
    measure::margin pm $loop_slow $swapped $loop_fast
} -returnCodes error -match glob -result {*loop_swapped.txt*}

test margin-2.7 {transient layout fails} -body {
    measure::margin pm [write_rows loop_two_columns.txt {{1 2} {2 3} {3 4}}]
} -returnCodes error -match glob -result {*3 columns expected, 2 found*}

test margin-2.8 {second sweep in one file fails} -body {
    set rows [loop_rows 1000 {1e3 1e6} 0 10 1e9 20]
    measure::margin pm [write_rows loop_twice.txt [concat $rows $rows]]
} -returnCodes error -match glob -result {*not increasing*}

test margin-2.9 {non-numeric field fails} -body {
    set text [read_text $loop_slow]
    set text [string map {" 1.00000000e+01 " " nan "} $text]
    measure::margin pm [write_text loop_nan.txt $text]
} -returnCodes error -match glob -result {*line 1 is not a number*}

test margin-2.10 {single point fails} -body {
    measure::margin pm [write_rows loop_single.txt {{10 1000 0}}]
} -returnCodes error -match glob -result {*1 points, at least 2*}

test margin-2.11 {empty file fails} -body {
    measure::margin pm [write_text loop_empty.txt ""]
} -returnCodes error -match glob -result {*empty file*}

test margin-2.12 {missing file fails} -body {
    measure::margin pm [file join $work loop_absent.txt]
} -returnCodes error -match glob -result {*no such file*}

# ---------------------------------------------------------------------------
# Middlebrook double injection
# ---------------------------------------------------------------------------

# The output impedance is comparable to the forward one near the crossing,
# so neither probe alone gives the loop gain.
lassign [probe_rows 1000 {1e3 2e6} 2e5 1e-12 0.5e-12 1e1 1e9 40] probe_loop probe_voltage probe_current
write_rows probe_loop.txt    $probe_loop
write_rows probe_voltage.txt $probe_voltage
write_rows probe_current.txt $probe_current
lassign [probe_rows 1000 {1e3 8e6} 2e5 1e-12 0.5e-12 1e1 1e9 40] other_loop other_voltage other_current
write_rows other_voltage.txt $other_voltage
write_rows other_current.txt $other_current

test loop-1.1 {double injection gives the true loop margin} -body {
    set exact [lindex [measure::margin pm [file join $work probe_loop.txt]] 1]
    set probed [lindex [measure::loop pm [file join $work probe_voltage.txt] [file join $work probe_current.txt]] 1]
    near $probed $exact 0.1
} -result ok

test loop-1.2 {the voltage probe alone would be wrong by degrees} -body {
    set exact [lindex [measure::margin pm [file join $work probe_loop.txt]] 1]
    set voltage_only [lindex [measure::margin pm [file join $work probe_voltage.txt]] 1]
    expr {abs($voltage_only - $exact) > 2}
} -result 1

test loop-1.3 {worst of two probe pairs in both orders} -body {
    set first  [measure::loop pm [file join $work probe_voltage.txt] [file join $work probe_current.txt] \
                                 [file join $work other_voltage.txt] [file join $work other_current.txt]]
    set second [measure::loop pm [file join $work other_voltage.txt] [file join $work other_current.txt] \
                                 [file join $work probe_voltage.txt] [file join $work probe_current.txt]]
    set exact [lindex [measure::margin pm [file join $work probe_loop.txt]] 1]
    list [near [lindex $first 1] $exact 0.1] [near [lindex $second 1] $exact 0.1]
} -result {ok ok}

test loop-2.1 {odd number of files fails} -body {
    measure::loop pm [file join $work probe_voltage.txt]
} -returnCodes error -match glob -result {*pairs*}

test loop-2.2 {different sweeps fail} -body {
    write_rows probe_short.txt [lrange $probe_current 0 end-1]
    measure::loop pm [file join $work probe_voltage.txt] [file join $work probe_short.txt]
} -returnCodes error -match glob -result {*different sweeps*}

test loop-2.3 {missing current file fails through the front end} -body {
    front_end_fails {loop pm probe_voltage.txt probe_absent.txt} $work "no such file"
} -result ok

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

# Exponential step from T0, sampled every nanosecond up to 4 us.
proc step_rows {initial step tau start {extra {}}} {
    set rows {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 1e-9}]
        set value $initial
        if {$time > $start} {
            set value [expr {$initial + $step * (1 - exp(-($time - $start) / $tau))}]
        }
        if {$extra ne ""} {
            set value [expr {$value + [{*}$extra $time]}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

# Glitch of three band widths, 10 ns wide, 1.2 us into the window.
proc glitch {time} {
    set centre [expr {1e-6 + 1.2e-6}]
    return [expr {3 * 0.3e-3 * exp(-0.5 * (($time - $centre) / 10e-9) ** 2)}]
}

set tau          100e-9
set settle_start 1e-6
set settle_end   [expr {1e-6 + 1.953e-6}]
set settle_exact [expr {$tau * log(1000) * 1e6}]

test settle-1.1 {rising exponential settles in tau ln 1000} -body {
    set path [write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]]
    lassign [measure::settle settle_us $path $settle_start $settle_end 0.001] name settle
    list $name [near_relative $settle $settle_exact 0.01]
} -result {settle_us ok}

test settle-1.2 {falling exponential settles in tau ln 1000} -body {
    set path [write_rows settle_fall.txt [step_rows 1.05 -0.3 $tau $settle_start]]
    lassign [measure::settle settle_us $path $settle_start $settle_end 0.001] name settle
    near_relative $settle $settle_exact 0.01
} -result ok

test settle-1.3 {looser band settles in tau ln 500} -body {
    set path [write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]]
    lassign [measure::settle settle_us $path $settle_start $settle_end 0.002] name settle
    near_relative $settle [expr {$tau * log(500) * 1e6}] 0.01
} -result ok

test settle-1.4 {last exit from the band counts, not the first} -body {
    set path [write_rows settle_glitch.txt [step_rows 0.75 0.3 $tau $settle_start glitch]]
    lassign [measure::settle settle_us $path $settle_start $settle_end 0.001] name settle
    near_relative $settle [expr {(1.2e-6 + 10e-9 * sqrt(2 * log(3))) * 1e6}] 0.01
} -result ok

test settle-1.5 {step timed from T0} -body {
    set path [write_rows settle_late.txt [step_rows 0.75 0.3 $tau 1.5e-6]]
    lassign [measure::settle settle_us $path $settle_start $settle_end 0.001] name settle
    near_relative $settle [expr {$settle_exact + 0.5}] 0.01
} -result ok

test settle-2.1 {flat output fails} -body {
    set path [write_rows settle_flat.txt [step_rows 0.9 0 $tau $settle_start]]
    measure::settle settle_us $path $settle_start $settle_end 0.001
} -returnCodes error -match glob -result {*too small to settle*}

test settle-2.2 {step below 1 uV fails} -body {
    set path [write_rows settle_tiny.txt [step_rows 0.9 5e-7 $tau $settle_start]]
    measure::settle settle_us $path $settle_start $settle_end 0.001
} -returnCodes error -match glob -result {*too small to settle*}

test settle-2.3 {slow output not settled fails} -body {
    set path [write_rows settle_slow.txt [step_rows 0.75 0.3 1e-6 $settle_start]]
    measure::settle settle_us $path $settle_start $settle_end 0.001
} -returnCodes error -match glob -result {*not settled*}

test settle-2.4 {window past the data fails} -body {
    set path [write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]]
    measure::settle settle_us $path $settle_start 4.5e-6 0.001
} -returnCodes error -match glob -result {*covers*}

test settle-2.5 {window before the data fails} -body {
    set rows [lrange [step_rows 0.75 0.3 $tau $settle_start] 1500 end]
    measure::settle settle_us [write_rows settle_cut.txt $rows] $settle_start $settle_end 0.001
} -returnCodes error -match glob -result {*covers*}

test settle-2.6 {tolerance outside 0 to 1 fails} -body {
    set path [write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]]
    measure::settle settle_us $path $settle_start $settle_end 1.5
} -returnCodes error -match glob -result {*TOL*}

test settle-2.7 {end before start fails} -body {
    set path [write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]]
    measure::settle settle_us $path $settle_end $settle_start 0.001
} -returnCodes error -match glob -result {*not after T0*}

test settle-2.8 {non-numeric time fails} -body {
    set path [write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]]
    measure::settle settle_us $path 1u $settle_end 0.001
} -returnCodes error -match glob -result {*T0 is not a number*}

test settle-2.9 {AC layout fails} -body {
    measure::settle settle_us $loop_slow $settle_start $settle_end 0.001
} -returnCodes error -match glob -result {*2 columns expected, 3 found*}

# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------

set clock_period 3.90625e-6

# Supply ramp to FINAL over 2 us and an error that decays from ERROR with
# time constant TAU, starting as the supply reaches 1.62 V; 50 ns points
# to 100 us.
proc powerup_rows {final error tau {extra {}}} {
    set ramp 2e-6
    set reached [expr {$ramp * 1.62 / $final}]
    set rows {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 50e-9}]
        set supply [expr {$time < $ramp ? $final * $time / $ramp : $final}]
        set value 0.0
        if {$time >= $reached} {
            set value [expr {$error * exp(-($time - $reached) / $tau)}]
        }
        if {$extra ne ""} {
            set value [expr {$value + [{*}$extra $time]}]
        }
        lappend rows [list $time $supply $time $value]
    }
    return $rows
}

# Excursion of 50 mV peak, 5 us wide, at 40 us.
proc excursion {time} {
    return [expr {0.05 * exp(-0.5 * (($time - 40e-6) / 5e-6) ** 2)}]
}

# Kick of -40 mV for 100 ns after every clock edge.
proc kick {time} {
    set since [expr {fmod($time, $::clock_period / 2)}]
    return [expr {$since > 0 && $since <= 100e-9 ? -0.04 : 0.0}]
}

set powerup_tau   10e-6
set powerup_exact [expr {$powerup_tau * log(8) * 1e6}]

test powerup-1.1 {high common mode settles in tau ln 8 after 1.62 V} -body {
    set path [write_rows powerup_high.txt [powerup_rows 1.8 0.2 $powerup_tau]]
    lassign [measure::powerup powerup_us $path 1.62 0.025 $clock_period] name time
    list $name [near_relative $time $powerup_exact 0.01]
} -result {powerup_us ok}

test powerup-1.2 {low common mode settles in the same time} -body {
    set path [write_rows powerup_low.txt [powerup_rows 1.8 -0.2 $powerup_tau]]
    lassign [measure::powerup powerup_us $path 1.62 0.025 $clock_period] name time
    near_relative $time $powerup_exact 0.01
} -result ok

test powerup-1.3 {ramp that ends at 1.62 V counts from its end} -body {
    set path [write_rows powerup_slow.txt [powerup_rows 1.62 0.2 $powerup_tau]]
    lassign [measure::powerup powerup_us $path 1.62 0.025 $clock_period] name time
    near_relative $time $powerup_exact 0.01
} -result ok

test powerup-1.4 {late excursion out of the band counts} -body {
    set path [write_rows powerup_late.txt [powerup_rows 1.8 0.2 $powerup_tau excursion]]
    lassign [measure::powerup powerup_us $path 1.62 0.025 $clock_period] name time
    near_relative $time [expr {40 + 5 * sqrt(2 * log(2)) - 1.8}] 0.01
} -result ok

test powerup-1.5 {kicks right after the clock edges are not read} -body {
    set path [write_rows powerup_kicks.txt [powerup_rows 1.8 0.2 $powerup_tau kick]]
    lassign [measure::powerup powerup_us $path 1.62 0.025 $clock_period] name time
    near_relative $time $powerup_exact 0.01
} -result ok

test powerup-1.6 {common mode inside the band from the start counts to the first reading} -body {
    set path [write_rows powerup_flat.txt [powerup_rows 1.8 0.01 $powerup_tau]]
    lassign [measure::powerup powerup_us $path 1.62 0.025 $clock_period] name time
    near_relative $time [expr {(0.95 * $clock_period - 1.8e-6) * 1e6}] 0.001
} -result ok

test powerup-2.1 {common mode outside the band at the end fails} -body {
    set path [write_rows powerup_stuck.txt [powerup_rows 1.8 0.2 1]]
    measure::powerup powerup_us $path 1.62 0.025 $clock_period
} -returnCodes error -match glob -result {*never settles*}

test powerup-2.2 {entry in the last tenth of the run fails} -body {
    set path [write_rows powerup_slow_entry.txt [powerup_rows 1.8 0.2 45e-6]]
    measure::powerup powerup_us $path 1.62 0.025 $clock_period
} -returnCodes error -match glob -result {*not settled*}

test powerup-2.3 {supply below the level fails} -body {
    set path [write_rows powerup_low_supply.txt [powerup_rows 1.5 0.2 $powerup_tau]]
    measure::powerup powerup_us $path 1.62 0.025 $clock_period
} -returnCodes error -match glob -result {*never reaches*}

test powerup-2.4 {two time scales that differ fail} -body {
    set rows [lmap row [powerup_rows 1.8 0.2 $powerup_tau] {
        lset row 2 [expr {[lindex $row 2] + 1e-9}]
    }]
    measure::powerup powerup_us [write_rows powerup_scales.txt $rows] 1.62 0.025 $clock_period
} -returnCodes error -match glob -result {*time scales differ*}

test powerup-2.5 {one vector only fails} -body {
    set path [write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]]
    measure::powerup powerup_us $path 1.62 0.025 $clock_period
} -returnCodes error -match glob -result {*4 columns expected, 2 found*}

test powerup-2.6 {non-positive band fails} -body {
    set path [write_rows powerup_high.txt [powerup_rows 1.8 0.2 $powerup_tau]]
    measure::powerup powerup_us $path 1.62 0 $clock_period
} -returnCodes error -match glob -result {*BAND*}

test powerup-2.7 {period longer than the run fails} -body {
    set path [write_rows powerup_high.txt [powerup_rows 1.8 0.2 $powerup_tau]]
    measure::powerup powerup_us $path 1.62 0.025 2e-4
} -returnCodes error -match glob -result {*at least 2 needed*}

# ---------------------------------------------------------------------------
# Bit mean
# ---------------------------------------------------------------------------

set period 3.906e-6
set pattern {1 1 0 1 0 1 1 1}

# DOUT levels for a bit pattern, each bit from the start of its period, 5 ns edges.
proc bit_rows {bits high low} {
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set rows [list [list 0 $level]]
    set index 0
    foreach bit [lrange $bits 1 end] {
        incr index
        set time [expr {$index * $::period}]
        lappend rows [list $time $level]
        set level [expr {$bit ? $high : $low}]
        lappend rows [list [expr {$time + 5e-9}] $level]
    }
    lappend rows [list [expr {[llength $bits] * $::period}] $level]
    return $rows
}

set dout [write_rows dout.txt [bit_rows $pattern 1.8 0]]
set middle [expr {$period / 2}]

test bitmean-1.1 {known pattern} -body {
    measure::bitmean mean $dout $middle $period 8 0.9
} -result {mean 0.5}

test bitmean-1.2 {pattern from its second bit} -body {
    lassign [measure::bitmean mean $dout [expr {1.5 * $period}] $period 7 0.9] name mean
    near $mean [expr {3.0 / 7}] 1e-12
} -result ok

test bitmean-1.3 {inverted output gives the opposite sign} -body {
    set path [write_rows dout_inverted.txt [bit_rows $pattern 0 1.8]]
    measure::bitmean mean $path $middle $period 8 0.9
} -result {mean -0.5}

test bitmean-1.4 {all zeros and all ones} -body {
    set zeros [write_rows dout_zeros.txt [bit_rows {0 0 0 0} 1.8 0]]
    set ones  [write_rows dout_ones.txt  [bit_rows {1 1 1 1} 1.8 0]]
    list [measure::bitmean mean $zeros $middle $period 4 0.9] \
         [measure::bitmean mean $ones  $middle $period 4 0.9]
} -result {{mean -1.0} {mean 1.0}}

test bitmean-2.1 {sample on an edge is undecided} -body {
    measure::bitmean mean $dout [expr {2.5e-9}] $period 8 0.9
} -returnCodes error -match glob -result {*sample 2 * too close to VTH*}

test bitmean-2.2 {samples past the data fail} -body {
    measure::bitmean mean $dout $middle $period 9 0.9
} -returnCodes error -match glob -result {*covers*}

test bitmean-2.3 {zero count fails} -body {
    measure::bitmean mean $dout $middle $period 0 0.9
} -returnCodes error -match glob -result {*COUNT*}

test bitmean-2.4 {fractional count fails} -body {
    measure::bitmean mean $dout $middle $period 2.5 0.9
} -returnCodes error -match glob -result {*COUNT*}

test bitmean-2.5 {zero threshold fails} -body {
    measure::bitmean mean $dout $middle $period 8 0
} -returnCodes error -match glob -result {*VTH*}

test bitmean-2.6 {zero period fails} -body {
    measure::bitmean mean $dout $middle 0 8 0.9
} -returnCodes error -match glob -result {*PERIOD*}

test bitmean-2.7 {garbled line fails} -body {
    set text "[read_text $dout] 4.0e-05 1.8 extra\n"
    measure::bitmean mean [write_text dout_garbled.txt $text] $middle $period 8 0.9
} -returnCodes error -match glob -result {*2 columns expected, 3 found*}

# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------

test worst-1.1 {negative worst in the middle} -body {
    measure::worst ocm 3 -7 5
} -result {ocm -7.0}

test worst-1.2 {negative worst, values reversed} -body {
    measure::worst ocm 5 -7 3
} -result {ocm -7.0}

test worst-1.3 {positive worst in both orders} -body {
    list [measure::worst ocm -3 7] [measure::worst ocm 7 -3]
} -result {{ocm 7.0} {ocm 7.0}}

test worst-1.4 {single value and exponent form} -body {
    list [measure::worst ocm -2.5e-3] [measure::worst ocm 012]
} -result {{ocm -0.0025} {ocm 12.0}}

test worst-1.5 {values from a file, worst first and last} -body {
    list [measure::worst ocm @[write_text ocm_first.txt "-7.5\n3\n5\n"]] \
         [measure::worst ocm @[write_text ocm_last.txt "3\n5\n-7.5\n"]]
} -result {{ocm -7.5} {ocm -7.5}}

test worst-2.4 {missing value file fails} -body {
    measure::worst ocm @[file join $work ocm_absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test worst-2.5 {garbled value file fails} -body {
    measure::worst ocm @[write_text ocm_garbled.txt "3\n-4 x\n"]
} -returnCodes error -match glob -result {*not a number*}

test worst-2.1 {no value fails} -body {
    measure::worst ocm
} -returnCodes error -result {worst: no value}

test worst-2.2 {non-numeric value fails} -body {
    measure::worst ocm 3 abc 5
} -returnCodes error -match glob -result {*not a number*}

test worst-2.3 {equal magnitudes of opposite sign fail} -body {
    measure::worst ocm 4 -4 1
} -returnCodes error -match glob -result {*share the largest magnitude*}

# ---------------------------------------------------------------------------
# Least value
# ---------------------------------------------------------------------------

test least-1.1 {smaller gain in both orders} -body {
    list [measure::least gain 72.5 61.25] [measure::least gain 61.25 72.5]
} -result {{gain 61.25} {gain 61.25}}

test least-1.2 {signed, not by magnitude} -body {
    list [measure::least gain 1.5 -3 -2] [measure::least gain -2 -3 1.5]
} -result {{gain -3.0} {gain -3.0}}

test least-1.3 {values from files and the command line together} -body {
    list [measure::least gain @[write_text gain_first.txt "60.5\n75\n"] 68] \
         [measure::least gain 68 @[write_text gain_last.txt "75\n60.5\n"]]
} -result {{gain 60.5} {gain 60.5}}

test least-1.4 {front end prints the figure} -body {
    write_text gain_run.txt "74.25\n\n63.5\n"
    front_end {least gain_db @gain_run.txt 70} $work
} -result [list 0 "gain_db = 63.5\n" ""]

test least-2.1 {no value fails} -body {
    measure::least gain
} -returnCodes error -result {least: no value}

test least-2.2 {non-numeric value fails} -body {
    measure::least gain 75 -inf 60
} -returnCodes error -match glob -result {*not a number*}

test least-2.3 {missing value file fails} -body {
    front_end_fails {least gain_db @gain_absent.txt 70} $work "no such file"
} -result ok

test least-2.4 {garbled value file fails} -body {
    write_text gain_garbled.txt "75\n6O.5\n"
    front_end_fails {least gain_db @gain_garbled.txt} $work "not a number"
} -result ok

test least-2.5 {empty value file fails} -body {
    measure::least gain @[write_text gain_empty.txt ""]
} -returnCodes error -match glob -result {*empty file*}

# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

proc trim_file {name offsets} {
    set text ""
    foreach {code offset} $offsets {
        append text "$code $offset\n"
    }
    return [write_text $name $text]
}

test trim-1.1 {figures from codes in any order} -body {
    set path [trim_file trim_typical.txt {11111 -22.5 10000 2.0 00000 27.0 10001 0.7 01111 3.6}]
    lassign [measure::trim $path] range_name range step_name step
    list $range_name [near $range 24.5 1e-9] $step_name [near $step 1.6 1e-9]
} -result {range_mv ok step_max_mv ok}

test trim-1.2 {smaller side and larger step on the other codes} -body {
    set path [trim_file trim_other.txt {00000 20.0 01111 2.5 10000 2.0 10001 0.1 11111 -25.0 00001 19.0}]
    lassign [measure::trim $path] range_name range step_name step
    list [near $range 18.0 1e-9] [near $step 1.9 1e-9]
} -result {ok ok}

test trim-1.3 {trim wired the wrong way round gives a negative range} -body {
    set path [trim_file trim_reversed.txt {00000 -23.0 01111 0.4 10000 2.0 10001 3.6 11111 26.5}]
    lassign [measure::trim $path] range_name range
    near $range -25.0 1e-9
} -result ok

test trim-2.1 {missing code fails} -body {
    measure::trim [trim_file trim_missing.txt {00000 27.0 01111 3.6 10000 2.0 11111 -22.5}]
} -returnCodes error -match glob -result {*code 10001 missing*}

test trim-2.2 {repeated code fails} -body {
    measure::trim [trim_file trim_repeated.txt {00000 27.0 01111 3.6 10000 2.0 10001 0.7 11111 -22.5 10000 2.1}]
} -returnCodes error -match glob -result {*code 10000 repeated*}

test trim-2.3 {short code fails} -body {
    measure::trim [trim_file trim_short.txt {00000 27.0 0111 3.6 10000 2.0 10001 0.7 11111 -22.5}]
} -returnCodes error -match glob -result {*not 5 binary digits*}

test trim-2.4 {non-numeric offset fails} -body {
    measure::trim [trim_file trim_text.txt {00000 27.0 01111 3.6 10000 2.0mV 10001 0.7 11111 -22.5}]
} -returnCodes error -match glob -result {*line 3 is not a number*}

test trim-2.5 {extra field fails} -body {
    measure::trim [write_text trim_extra.txt "00000 27.0\n01111 3.6 mV\n"]
} -returnCodes error -match glob -result {*line 2: "code offset_mv" expected*}

test trim-2.6 {empty file fails} -body {
    measure::trim [write_text trim_empty.txt "\n\n"]
} -returnCodes error -match glob -result {*empty file*}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

set number {[-+]?[0-9.]+(e[-+][0-9]+)?}

test command-1.1 {margin, files named in SIGNOFF_DIR} -body {
    lassign [front_end {margin pm_dm_deg loop_fast.txt loop_slow.txt} $work] status output errors
    set pattern "^pm_dm_deg = ($number)\npm_dm_deg_crossing_hz = ($number)\n\$"
    if {![regexp $pattern $output -> margin - crossing]} {
        return "unexpected output \"$output\""
    }
    list $status $errors [near $margin $slow_margin 0.5] [near_relative $crossing $slow_cross 0.01]
} -result {0 {} ok ok}

test command-1.2 {settle prints microseconds} -body {
    write_rows settle_rise.txt [step_rows 0.75 0.3 $tau $settle_start]
    lassign [front_end [list settle settle_us settle_rise.txt $settle_start $settle_end 0.001] $work] status output
    if {![regexp "^settle_us = ($number)\n\$" $output -> settle]} {
        return "unexpected output \"$output\""
    }
    list $status [near_relative $settle $settle_exact 0.01]
} -result {0 ok}

test command-1.9 {powerup prints microseconds} -body {
    write_rows powerup_high.txt [powerup_rows 1.8 0.2 $powerup_tau]
    lassign [front_end [list powerup powerup_us powerup_high.txt 1.62 0.025 $clock_period] $work] status output
    if {![regexp "^powerup_us = ($number)\n\$" $output -> time]} {
        return "unexpected output \"$output\""
    }
    list $status [near_relative $time $powerup_exact 0.01]
} -result {0 ok}

test command-1.3 {bitmean with an absolute path} -body {
    front_end [list bitmean mean $dout $middle $period 8 0.9] $work
} -result [list 0 "mean = 0.5\n" ""]

test command-1.4 {worst} -body {
    front_end {worst ocm_error_mv 1.5 -4.25 3}
} -result [list 0 "ocm_error_mv = -4.25\n" ""]

test command-1.7 {worst from a file in SIGNOFF_DIR} -body {
    write_text ocm_run.txt "1.5\n-4.25\n3\n"
    front_end {worst ocm_error_mv @ocm_run.txt} $work
} -result [list 0 "ocm_error_mv = -4.25\n" ""]

test command-1.8 {two subcommands joined by +} -body {
    write_text ocm_joined.txt "2\n-3\n"
    front_end {worst first @ocm_joined.txt + worst second 4 -1} $work
} -result [list 0 "first = -3\nsecond = 4\n" ""]

test command-2.10 {a failing second subcommand leaves no figure at all} -body {
    front_end_fails {worst first 1 2 + worst second abc} $work "not a number"
} -result ok

test command-1.5 {trim, relative to the current folder without SIGNOFF_DIR} -body {
    trim_file trim_typical.txt {11111 -22.5 10000 2.0 00000 27.0 10001 0.7 01111 3.6}
    set here [pwd]
    cd $work
    set result [front_end {trim trim_typical.txt}]
    cd $here
    set result
} -result [list 0 "range_mv = 24.5\nstep_max_mv = 1.6\n" ""]

test command-1.6 {sourcing from another program runs no front end} -body {
    set driver [write_text driver.tcl "source [list $script]\nputs \[measure::worst x 1 -2\]\n"]
    exec [info nameofexecutable] $driver
} -result {x -2.0}

test command-2.1 {margin on a missing file fails} -body {
    front_end_fails {margin pm loop_absent.txt} $work "no such file"
} -result ok

test command-2.2 {margin with one bad file fails} -body {
    write_rows loop_swapped.txt [loop_rows -1000 {1e3 1e6} 0 10 1e9 20]
    front_end_fails {margin pm loop_slow.txt loop_swapped.txt} $work "not within 90 deg"
} -result ok

test command-2.3 {settle on an empty file fails} -body {
    write_text settle_empty.txt ""
    front_end_fails [list settle settle_us settle_empty.txt $settle_start $settle_end 0.001] $work "empty file"
} -result ok

test command-2.4 {settle not settled fails} -body {
    write_rows settle_slow.txt [step_rows 0.75 0.3 1e-6 $settle_start]
    front_end_fails [list settle settle_us settle_slow.txt $settle_start $settle_end 0.001] $work "not settled"
} -result ok

test command-2.14 {powerup on a missing file fails} -body {
    front_end_fails [list powerup powerup_us powerup_absent.txt 1.62 0.025 $clock_period] $work "no such file"
} -result ok

test command-2.15 {powerup never settled fails} -body {
    write_rows powerup_stuck.txt [powerup_rows 1.8 0.2 1]
    front_end_fails [list powerup powerup_us powerup_stuck.txt 1.62 0.025 $clock_period] $work "never settles"
} -result ok

test command-2.5 {bitmean on a garbled file fails} -body {
    write_text dout_garbled.txt "[read_text $dout] 4.0e-05 1.8 extra\n"
    front_end_fails [list bitmean mean dout_garbled.txt $middle $period 8 0.9] $work "3 found"
} -result ok

test command-2.6 {bitmean with an undecided sample fails} -body {
    front_end_fails [list bitmean mean dout.txt 2.5e-9 $period 8 0.9] $work "too close to VTH"
} -result ok

test command-2.7 {worst with a non-numeric value fails} -body {
    front_end_fails {worst ocm 1.0 nan} "" "not a number"
} -result ok

test command-2.8 {worst without values fails} -body {
    front_end_fails {worst ocm} "" "no value"
} -result ok

test command-2.9 {trim with a repeated code fails} -body {
    trim_file trim_repeated.txt {00000 27.0 01111 3.6 10000 2.0 10001 0.7 11111 -22.5 10000 2.1}
    front_end_fails {trim trim_repeated.txt} $work "repeated"
} -result ok

test command-2.10 {file not found in SIGNOFF_DIR fails} -body {
    trim_file trim_typical.txt {11111 -22.5 10000 2.0 00000 27.0 10001 0.7 01111 3.6}
    front_end_fails {trim trim_typical.txt} [file join $work absent] "absent/trim_typical.txt: no such file"
} -result ok

test command-2.11 {wrong argument count fails} -body {
    list [front_end_fails {settle settle_us settle_rise.txt 1e-6} $work "wrong arguments"] \
         [front_end_fails {trim} $work "wrong arguments"] \
         [front_end_fails {margin pm} $work "wrong arguments"]
} -result {ok ok ok}

test command-2.12 {unknown or no subcommand fails} -body {
    list [front_end_fails {median x 1 2} "" "unknown subcommand"] [front_end_fails {} "" "unknown subcommand"]
} -result {ok ok}

test command-2.13 {unusable figure name fails} -body {
    front_end_fails {worst {ocm error} 1 2} "" "not a plain identifier"
} -result ok

# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

# A phase-2 step as the model takes it: 5 ns after start, a kick of kick*step
# against the step, a slew at slew V/s until within slew*tau of the end, then
# one pole.
proc model_step_rows {step kick slew tau start} {
    set rows {}
    set size  [expr {abs($step)}]
    set sign  [expr {$step > 0 ? 1.0 : -1.0}]
    set first [expr {-$kick * $size}]
    set slewing [expr {max(0.0, ($size - $first) / $slew - $tau)}]
    if {$size - $first <= $slew * $tau} {
        set slewing 0.0
    }
    for {set index -20} {$index <= 4000} {incr index} {
        set time [expr {$start + $index * 0.5e-9}]
        set elapsed [expr {$time - $start - 5e-9}]
        if {$elapsed < 0} {
            set value 0.0
        } elseif {$slewing > 0 && $elapsed < $slewing} {
            set value [expr {$first + $slew * $elapsed}]
        } elseif {$slewing > 0} {
            set value [expr {$size - $slew * $tau * exp(-($elapsed - $slewing) / $tau)}]
        } else {
            set value [expr {$size - ($size - $first) * exp(-$elapsed / $tau)}]
        }
        lappend rows [list $time [expr {$sign * $value}]]
    }
    return $rows
}

set model_start 10e-6
set model_end   [expr {$model_start + 1.9e-6}]

test model-1.1 {step with kick, slew and tail} -body {
    set path [write_rows step_rise.txt [model_step_rows 0.3 1.1 2.9e6 56e-9 $model_start]]
    lassign [measure::step_response $path $model_start $model_end] tau slew kick
    list [near_relative $tau 56e-9 0.03] [near_relative $slew 2.9e6 0.05] [near $kick 1.1 0.02]
} -result {ok ok ok}

test model-1.2 {falling step gives the same figures, not their negatives} -body {
    set path [write_rows step_fall.txt [model_step_rows -0.3 1.1 2.9e6 56e-9 $model_start]]
    lassign [measure::step_response $path $model_start $model_end] tau slew kick size
    list [near_relative $tau 56e-9 0.03] [near_relative $slew 2.9e6 0.05] [near $kick 1.1 0.02] \
         [near $size 0.3 1e-6]
} -result {ok ok ok ok}

test model-1.3 {one pole without slew or kick reads a slew of step over tau} -body {
    set path [write_rows step_pole.txt [model_step_rows 0.1 0 1e9 100e-9 $model_start]]
    lassign [measure::step_response $path $model_start $model_end] tau slew kick
    list [near_relative $tau 100e-9 0.03] [near_relative $slew 1e6 0.06] [near $kick 0 1e-3]
} -result {ok ok ok}

test model-1.4 {twice the time constant reads twice} -body {
    set path [write_rows step_slow.txt [model_step_rows 0.3 1.1 2.9e6 112e-9 $model_start]]
    near_relative [lindex [measure::step_response $path $model_start $model_end] 0] 112e-9 0.03
} -result ok

test model-1.5 {step that never settles fails} -body {
    set path [write_rows step_late.txt [model_step_rows 0.3 1.1 2.9e5 56e-9 $model_start]]
    measure::step_response $path $model_start $model_end
} -returnCodes error -match glob -result {*not settled in the first 80 % of the window*}

test model-1.6 {step on a garbled file fails} -body {
    set path [write_text step_garbled.txt " 1.0e-05 0.1\n 1.1e-05 x\n"]
    measure::step_response $path $model_start $model_end
} -returnCodes error -match glob -result {*not a number*}

test model-1.7 {window outside the data fails} -body {
    set path [write_rows step_short.txt [model_step_rows 0.3 1.1 2.9e6 56e-9 $model_start]]
    measure::step_response $path $model_start 20e-6
} -returnCodes error -match glob -result {*covers*}

test model-2.1 {phase window of the first pulse after a time} -body {
    set path [write_rows phase.txt {{0 0} {1e-6 0} {1.1e-6 1.8} {2e-6 1.8} {2.1e-6 0} {3e-6 0} {3.1e-6 1.8} {4e-6 1.8} {4.1e-6 0}}]
    lassign [measure::phase_window $path 0.9 2.5e-6] rise fall
    list [near $rise 3.05e-6 1e-12] [near $fall 4.05e-6 1e-12]
} -result {ok ok}

test model-2.2 {phase window without a whole pulse fails} -body {
    set path [write_rows phase_open.txt {{0 0} {1e-6 0} {1.1e-6 1.8} {2e-6 1.8}}]
    measure::phase_window $path 0.9 0
} -returnCodes error -match glob -result {*no whole pulse*}

proc staircase {name offset {scatter {}}} {
    set rows {}
    for {set index 0} {$index < 48} {incr index} {
        set input [expr {-2.4e-3 + 0.1e-3 * $index}]
        set decision [expr {$input > $offset ? 1.0 : 0.0}]
        if {[dict exists $scatter $index]} {
            set decision [dict get $scatter $index]
        }
        lappend rows [list $input $decision]
    }
    return [write_rows $name $rows]
}

test model-3.1 {comparator offset of a clean step, both signs} -body {
    list [near [measure::comparator_offset [staircase comparator_plus.txt 0.52e-3]] 0.55e-3 1e-9] \
         [near [measure::comparator_offset [staircase comparator_minus.txt -0.52e-3]] -0.55e-3 1e-9]
} -result {ok ok}

test model-3.2 {scattered decisions near the threshold average out} -body {
    # one high decision below the offset and one low above it
    near [measure::comparator_offset [staircase comparator_scatter.txt 0.02e-3 {20 1.0 27 0.0}]] 0.05e-3 1e-9
} -result ok

test model-3.3 {undecided level fails} -body {
    measure::comparator_offset [staircase comparator_half.txt 0 {30 0.5}]
} -returnCodes error -match glob -result {*neither low nor high*}

test model-3.4 {offset beyond the staircase fails} -body {
    measure::comparator_offset [staircase comparator_beyond.txt 3e-3]
} -returnCodes error -match glob -result {*does not reach both decisions*}

# Offsets of a DAC with steps of -1.3 mV and the given step at each code.
proc trim_table_file {name {special {}}} {
    set text ""
    set offset 20.0
    for {set value 0} {$value < 32} {incr value} {
        if {$value > 0} {
            set step -1.3
            if {[dict exists $special $value]} {
                set step [dict get $special $value]
            }
            set offset [expr {$offset + $step}]
        }
        append text "[format %05b $value] $offset\n"
    }
    return [write_text $name $text]
}

test model-4.1 {trim table in code order, with the largest step} -body {
    lassign [measure::trim_table [trim_table_file trim_table.txt {16 -2.1}]] table step
    list [llength $table] [near [lindex $table 0] 20e-3 1e-12] [near [lindex $table 16] -1.6e-3 1e-12] \
         [near [lindex $table 31] -21.1e-3 1e-12] [near $step 2.1 1e-9]
} -result {32 ok ok ok ok}

test model-4.2 {the largest step is found in both orders, and by magnitude} -body {
    lassign [measure::trim_table [trim_table_file trim_low.txt {3 -1.9 30 -1.6}]] - low
    lassign [measure::trim_table [trim_table_file trim_high.txt {3 -1.6 30 -1.9}]] - high
    lassign [measure::trim_table [trim_table_file trim_back.txt {12 0.4 20 -1.5}]] - back
    list [near $low 1.9 1e-9] [near $high 1.9 1e-9] [near $back 1.5 1e-9]
} -result {ok ok ok}

test model-4.3 {trim table with a code missing fails} -body {
    set path [write_text trim_table_short.txt [join [lrange [split [read_text [trim_table_file trim_table_full.txt]] \n] 0 30] \n]]
    measure::trim_table $path
} -returnCodes error -match glob -result {*code 11111 missing*}

test model-4.4 {trim table with a garbled code fails} -body {
    measure::trim_table [write_text trim_table_bad.txt "0000 22.4\n"]
} -returnCodes error -match glob -result {*code "0000" is not 5 binary digits*}

test model-5.1 {loop states at the sample times} -body {
    set rows {}
    foreach time {0 1e-6 2e-6 3e-6 4e-6} dout {1.8 1.8 0 0 1.8} x1 {0.1 0.2 0.3 0.4 0.5} x2 {-0.1 -0.2 -0.3 -0.4 -0.5} {
        lappend rows [list $time $dout $time $x1 $time $x2]
    }
    set path [write_rows states.txt $rows]
    set states [measure::loop_states $path 0.5e-6 2e-6 2 0.9]
    list [llength $states] [lindex $states 0 0] [near [lindex $states 0 1] 0.15 1e-9] \
         [lindex $states 1 0] [near [lindex $states 1 2] -0.35 1e-9]
} -result {2 1 ok -1 ok}

test model-5.2 {loop states on vectors of different time scales fails} -body {
    set path [write_rows states_skew.txt {{0 1.8 0 0.1 1e-9 0.1} {1e-6 1.8 1e-6 0.2 1e-6 0.2}}]
    measure::loop_states $path 0 1e-7 2 0.9
} -returnCodes error -match glob -result {*one time scale*}

test model-5.3 {loop states past the run fails} -body {
    set path [write_rows states_short.txt {{0 1.8 0 0.1 0 0.1} {1e-6 1.8 1e-6 0.2 1e-6 0.2}}]
    measure::loop_states $path 0 1e-6 3 0.9
} -returnCodes error -match glob -result {*covers*}

# ---------------------------------------------------------------------------
# Gain against swing
# ---------------------------------------------------------------------------

# A DC sweep of a servo target: gain 1000 (and NEGATIVE_GAIN below balance)
# out to the limit on each side, then a gain of 0.5. The output falls as the
# target rises.
proc sweep_rows {negative_gain positive_limit negative_limit} {
    set offset 2e-4
    set rows {}
    for {set k -150} {$k <= 150} {incr k} {
        set vod [expr {-0.01 * $k}]
        if {$vod >= 0} {
            set gain 1000.0
            set limit $positive_limit
        } else {
            set gain $negative_gain
            set limit $negative_limit
        }
        set size [expr {abs($vod)}]
        set vin [expr {min($size, $limit) / $gain + max($size - $limit, 0.0) / 0.5}]
        if {$vod < 0} {
            set vin [expr {-$vin}]
        }
        lappend rows [list [expr {0.01 * $k}] $vod [expr {0.01 * $k}] [expr {$offset + $vin}]]
    }
    return $rows
}

test swing-1.1 {flat gain, limit where the gain falls to one} -body {
    lassign [measure::swing_table [write_rows swing_flat.txt [sweep_rows 1000.0 1.0 1.0]] 0.1] limit gains
    list [near $limit 1.0 1e-9] [llength $gains] [near [lindex $gains 0] 1000 1e-6] [near [lindex $gains end] 1000 1e-6]
} -result {ok 11 ok ok}

test swing-1.2 {the smaller gain of the two signs, below balance} -body {
    lassign [measure::swing_table [write_rows swing_low.txt [sweep_rows 500.0 1.0 1.0]] 0.1] limit gains
    near [lindex $gains 5] 500 1e-6
} -result ok

test swing-1.3 {the smaller gain of the two signs, above balance} -body {
    set rows [lmap row [sweep_rows 500.0 1.0 1.0] {
        lassign $row target vod - vin
        list $target [expr {-$vod}] $target [expr {4e-4 - $vin}]
    }]
    lassign [measure::swing_table [write_rows swing_high.txt $rows] 0.1] limit gains
    near [lindex $gains 5] 500 1e-6
} -result ok

test swing-1.4 {the smaller limit of the two signs, in both orders} -body {
    lassign [measure::swing_table [write_rows swing_limit_a.txt [sweep_rows 1000.0 1.2 0.8]] 0.1] limit_a
    lassign [measure::swing_table [write_rows swing_limit_b.txt [sweep_rows 1000.0 0.7 1.3]] 0.1] limit_b
    list [near $limit_a 0.8 1e-9] [near $limit_b 0.7 1e-9]
} -result {ok ok}

test swing-1.4a {an output standing still in saturation, points in any order} -body {
    set rows [sweep_rows 1000.0 1.0 1.0]
    lappend rows {1.6 -1.49999999 1.6 -0.3} {1.61 -1.50000001 1.61 -0.31} {1.62 -1.5 1.62 -0.32}
    lassign [measure::swing_table [write_rows swing_stuck.txt $rows] 0.1] limit gains
    list [near $limit 1.0 1e-9] [llength $gains]
} -result {ok 11}

test swing-1.4b {an input that turns back inside the limit fails} -body {
    set rows [lmap row [sweep_rows 1000.0 1.0 1.0] {
        lassign $row target vod - vin
        if {abs($vod - 0.5) < 1e-9} {
            set vin [expr {$vin + 2e-3}]
        }
        list $target $vod $target $vin
    }]
    measure::swing_table [write_rows swing_turn.txt $rows] 0.1
} -returnCodes error -match glob -result {*turns back*}

test swing-1.5 {a sweep that never leaves its gain has no limit and fails} -body {
    measure::swing_table [write_rows swing_open.txt [sweep_rows 1000.0 5.0 5.0]] 0.1
} -returnCodes error -match glob -result {*no output limit*}

test swing-1.6 {two vectors on different sweeps fail} -body {
    measure::swing_table [write_rows swing_skew.txt {{0 0.1 0 0} {0.1 0 0.2 1e-4} {0.2 -0.1 0.2 2e-4}}] 0.1
} -returnCodes error -match glob -result {*one sweep*}

test swing-1.7 {a missing file fails} -body {
    measure::swing_table [file join $work no_swing.txt] 0.1
} -returnCodes error -match glob -result {*no such file*}

test swing-1.8 {a garbled value fails} -body {
    measure::swing_table [write_text swing_garbled.txt " 0 0.1 0 0\n 0.1 x 0.1 1e-4\n"] 0.1
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Overload recovery
# ---------------------------------------------------------------------------

proc write_bits {name bits} {
    return [write_text $name "[join $bits \n]\n"]
}

proc alternating {count} {
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bits [expr {($k + 1) % 2}]
    }
    return $bits
}

test recovery-1.1 {a stream already at zero recovers in one window} -body {
    measure::recovery [write_bits bits_zero.txt [alternating 400]] 64 0.05
} -result 64

test recovery-1.2 {100 cycles of ones, then zero mean} -body {
    set bits [concat [lrepeat 100 1] [alternating 300]]
    measure::recovery [write_bits bits_ones.txt $bits] 64 0.05
} -result 162

test recovery-1.3 {zeros recover as ones do} -body {
    set bits [concat [lrepeat 100 0] [lmap bit [alternating 300] {expr {1 - $bit}}]]
    measure::recovery [write_bits bits_zeros.txt $bits] 64 0.05
} -result 162

test recovery-1.4 {a late excursion counts} -body {
    set bits [concat [alternating 200] [lrepeat 10 1] [alternating 200]]
    measure::recovery [write_bits bits_late.txt $bits] 64 0.05
} -result 272

test recovery-1.5 {a stream that never returns fails} -body {
    measure::recovery [write_bits bits_stuck.txt [concat [alternating 100] [lrepeat 200 1]]] 64 0.05
} -returnCodes error -match glob -result {*not recovered*}

test recovery-1.6 {a garbled bit fails} -body {
    measure::recovery [write_bits bits_garbled.txt [concat [alternating 200] 2]] 64 0.05
} -returnCodes error -match glob -result {*one bit*}

test recovery-1.7 {a missing file fails} -body {
    measure::recovery [file join $work no_bits.txt] 64 0.05
} -returnCodes error -match glob -result {*no such file*}

test recovery-2.1 {DOUT of a transient, 10 high cycles sampled, then zero mean} -body {
    set rows {}
    set period 1e-6
    for {set k 0} {$k < 400} {incr k} {
        set level [expr {($k < 100 || $k % 2 == 0) ? 1.8 : 0.0}]
        lappend rows [list [expr {$k * $period}] $level] [list [expr {($k + 0.9) * $period}] $level]
    }
    set path [write_rows dout_overload.txt $rows]
    measure::overload recovery $path [expr {90.5 * $period}] $period 300 0.9 64 0.05
} -result {recovery 72}

test recovery-1.8 {a record shorter than two windows fails} -body {
    measure::recovery [write_bits bits_short.txt [alternating 100]] 64 0.05
} -returnCodes error -match glob -result {*at least 128*}

# ---------------------------------------------------------------------------
# Offset from the bits and the first integrator
# ---------------------------------------------------------------------------

# A first-order loop with the input shorted: DOUT is decided at each rising
# edge from the sign of x1, and x1 takes its DAC step in the second half of
# the period. Rows "t dout t x1 t x2", with x2 a copy of x1 of no use here.
proc window_rows {offset a1 b1 reference cycles {x1 0.031}} {
    set rows {}
    set level 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $::period}]
        set bit [expr {$x1 >= 0 ? 1 : -1}]
        set next [expr {$x1 + $a1 * $offset - $b1 * $reference * $bit}]
        set high [expr {$bit > 0 ? 1.0 : 0.0}]
        foreach time [list $start [expr {$start + 5e-9}] [expr {$start + 0.45 * $::period}] [expr {$start + 0.55 * $::period}]] \
                dout [list $level $high $high $high] value [list $x1 $x1 $x1 $next] {
            lappend rows [list $time $dout $time $value $time $value]
        }
        set level $high
        set x1 $next
    }
    return $rows
}

# The plain DOUT mean of a window in volts at the input
proc window_mean {path first count reference} {
    set sum 0
    foreach state [measure::loop_states $path $first $::period $count 0.5] {
        incr sum [lindex $state 0]
    }
    expr {$reference * $sum / double($count)}
}

set quarter [expr {0.25 * $period}]
set loop_file [write_text loop.txt " 2.0148e-01 2.0148e-01 0.6\n"]

test offset-1.1 {known offsets of both signs} -body {
    set low  [write_rows window_low.txt  [window_rows 0.018 0.20148 0.20148 0.6 40]]
    set high [write_rows window_high.txt [window_rows -0.021 0.20148 0.20148 0.6 40]]
    lassign [measure::offset offset_low_mv $low $loop_file [expr {3 * $period + $quarter}] $period 30 0.5] - low_mv
    lassign [measure::offset offset_high_mv $high $loop_file [expr {3 * $period + $quarter}] $period 30 0.5] - high_mv
    list [near $low_mv 18.0 1e-5] [near $high_mv -21.0 1e-5]
} -result {ok ok}

test offset-1.2 {a short window is exact where the DOUT mean alone is not} -body {
    set path [write_rows window_short.txt [window_rows 0.018 0.20148 0.20148 0.6 12]]
    set mean_mv [expr {1e3 * [window_mean $path $quarter 10 0.6]}]
    lassign [measure::offset offset_mv $path $loop_file $quarter $period 10 0.5] - offset_mv
    list [near $offset_mv 18.0 1e-5] [expr {abs($mean_mv - 18.0) > 5}]
} -result {ok 1}

test offset-1.3 {input and DAC gains kept apart} -body {
    set path [write_rows window_gains.txt [window_rows 0.012 0.25 0.2 0.6 40]]
    set gains [write_text loop_gains.txt "0.25 0.2 0.6\n"]
    lassign [measure::offset offset_mv $path $gains $quarter $period 39 0.5] - offset_mv
    near $offset_mv 12.0 1e-5
} -result ok

test offset-2.1 {a step along its own bit fails} -body {
    set rows [window_rows 0.018 0.20148 0.20148 0.6 20]
    # DOUT of cycle 7 inverted from its decision to the next edge
    set rows [lmap row $rows {
        lassign $row time dout
        if {$time > 7 * $period + 1e-9 && $time < 8 * $period - 1e-9} {
            lset row 1 [expr {1.0 - $dout}]
        }
        set row
    }]
    measure::offset offset_mv [write_rows window_flipped.txt $rows] $loop_file $quarter $period 15 0.5
} -returnCodes error -match glob -result {*cycle 7 * stepped * on a bit of*}

test offset-2.2 {state after the last bit past the data fails} -body {
    set path [write_rows window_end.txt [window_rows 0.018 0.20148 0.20148 0.6 20]]
    measure::offset offset_mv $path $loop_file $quarter $period 20 0.5
} -returnCodes error -match glob -result {*covers*}

test offset-2.3 {missing state file fails} -body {
    measure::offset offset_mv [file join $work window_absent.txt] $loop_file $quarter $period 10 0.5
} -returnCodes error -match glob -result {*no such file*}

test offset-2.4 {missing coefficient file fails} -body {
    set path [write_rows window_plain.txt [window_rows 0.018 0.20148 0.20148 0.6 20]]
    measure::offset offset_mv $path [file join $work loop_absent.txt] $quarter $period 10 0.5
} -returnCodes error -match glob -result {*no such file*}

test offset-2.5 {garbled coefficient fails} -body {
    set path [write_rows window_plain.txt [window_rows 0.018 0.20148 0.20148 0.6 20]]
    measure::offset offset_mv $path [write_text loop_garbled.txt "0.2 x 0.6\n"] $quarter $period 10 0.5
} -returnCodes error -match glob -result {*not a number*}

test offset-2.6 {coefficient file without vref fails} -body {
    set path [write_rows window_plain.txt [window_rows 0.018 0.20148 0.20148 0.6 20]]
    measure::offset offset_mv $path [write_text loop_short.txt "0.2 0.2\n"] $quarter $period 10 0.5
} -returnCodes error -match glob -result {*one row "a1 b1 vref" expected*}

test offset-2.7 {zero gain fails} -body {
    set path [write_rows window_plain.txt [window_rows 0.018 0.20148 0.20148 0.6 20]]
    measure::offset offset_mv $path [write_text loop_zero.txt "0 0.2 0.6\n"] $quarter $period 10 0.5
} -returnCodes error -match glob -result {*must be positive*}

test offset-2.8 {state file without x1 fails} -body {
    set path [write_rows window_dout.txt [bit_rows {1 0 1 1 0} 1.8 0]]
    measure::offset offset_mv $path $loop_file $middle $period 4 0.9
} -returnCodes error -match glob -result {*6 columns expected, 2 found*}

test offset-3.1 {front end prints both windows in mV} -body {
    write_rows window_run.txt [window_rows -0.021 0.20148 0.20148 0.6 40]
    write_text loop_run.txt "0.20148 0.20148 0.6\n"
    lassign [front_end [list offset offset_high_mv window_run.txt loop_run.txt $quarter $period 30 0.5 \
        + offset offset_early_mv window_run.txt loop_run.txt $quarter $period 10 0.5] $work] status output errors
    if {![regexp "^offset_high_mv = ($number)\noffset_early_mv = ($number)\n\$" $output -> high - early]} {
        return "unexpected output \"$output\""
    }
    list $status $errors [near $high -21.0 1e-4] [near $early -21.0 1e-4]
} -result {0 {} ok ok}

test offset-3.2 {front end with a missing coefficient file fails} -body {
    write_rows window_run.txt [window_rows -0.021 0.20148 0.20148 0.6 40]
    front_end_fails [list offset offset_mv window_run.txt loop_absent.txt $quarter $period 30 0.5] $work "no such file"
} -result ok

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
