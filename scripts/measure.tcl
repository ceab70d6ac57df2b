# ---------------------------------------------------------------------------
# measure.tcl  figures from the benches' data files
# ---------------------------------------------------------------------------

namespace eval measure {
    variable usage {usage: tclsh scripts/measure.tcl SUBCOMMAND ARGS...
  margin  NAME FILE [FILE ...]                  FILE rows: f re im (one AC vector)
  loop    NAME TVFILE TIFILE [...]              Middlebrook pairs, rows: f re im
  settle  NAME FILE T0 TEND TOL                 FILE rows: t v (one transient vector)
  powerup NAME FILE LEVEL BAND PERIOD           FILE rows: t vdd t error (two transient vectors)
  bitmean NAME FILE TFIRST PERIOD COUNT VTH     FILE rows: t dout (one transient vector)
  overload NAME FILE TFIRST PERIOD COUNT VTH WINDOW BAND
                                                FILE rows: t dout, from the end of an overload
  worst   NAME V1 [V2 ...]                      values, or @FILE for the values in FILE
  least   NAME V1 [V2 ...]                      smallest of the values, given as for worst
  trim    FILE                                  FILE rows: code offset_mv (5-bit codes)
  offset  NAME FILE LOOPFILE TFIRST PERIOD COUNT VTH
                                                FILE rows: t dout t x1 t x2, LOOPFILE row: a1 b1 vref
Subcommands may be joined by a lone +. Times are in seconds, voltages in volts. Relative file names are taken
in $SIGNOFF_DIR when it is set.}

    variable smallest_step 1e-6
    variable settle_guard  0.02
    variable powerup_guard 0.1
    variable powerup_lead  0.05
    variable supply_slack  1e-3
    variable bit_guard     0.01
    variable coarse_phase  90
    variable trim_codes    {00000 01111 10000 10001 11111}
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc measure::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: \"$text\""
    }

    # Scan, not expr, so that a leading zero never reads as octal.
    scan $text %lf value
    if {abs($value) > 1.7976931348623157e308} {
        error "$what is out of range: \"$text\""
    }
    return $value
}

proc measure::figure_name {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "figure name \"$name\" is not a plain identifier"
    }
    return $name
}

proc measure::read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        lappend lines $line_number [regexp -all -inline {\S+} $line]
    }
    if {![llength $lines]} {
        error "$path: empty file"
    }
    return $lines
}

# Rows of wrdata output with exactly the given number of columns.
proc measure::read_rows {path columns} {
    set rows {}
    foreach {line_number fields} [read_lines $path] {
        if {[llength $fields] != $columns} {
            error "$path line $line_number: $columns columns expected, [llength $fields] found"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "$path line $line_number"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] points, at least 2 needed"
    }
    return $rows
}

# A second sweep appended to the same file shows up as a step back in the scale.
proc measure::check_scale {path rows strict} {
    set previous [lindex $rows 0 0]
    set index 0
    foreach row [lrange $rows 1 end] {
        incr index
        set scale [lindex $row 0]
        if {$scale < $previous || ($strict && $scale == $previous)} {
            error "$path: scale not increasing at point $index ($previous then $scale)"
        }
        set previous $scale
    }
}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

proc measure::check_cover {path rows first last} {
    set start [lindex $rows 0 0]
    set end   [lindex $rows end 0]
    if {$first < $start || $last > $end} {
        error "$path covers $start to $end s, not $first to $last s"
    }
}

# Linear in the scale, by bisection, within the covered range only.
proc measure::interpolate {rows x} {
    set low  0
    set high [expr {[llength $rows] - 1}]
    if {$x < [lindex $rows $low 0] || $x > [lindex $rows $high 0]} {
        error "$x lies outside the data"
    }

    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }

    lassign [lindex $rows $low]  scale_low  value_low
    lassign [lindex $rows $high] scale_high value_high
    if {$scale_high == $scale_low} {
        return $value_high
    }
    return [expr {$value_low + ($value_high - $value_low) * ($x - $scale_low) / ($scale_high - $scale_low)}]
}

# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

# One loop gain: list of margin in degrees and crossing frequency in Hz.
proc measure::loop_margin {path} {
    return [rows_margin $path [loop_rows $path]]
}

proc measure::loop_rows {path} {
    set rows [read_rows $path 3]
    check_scale $path $rows 1
    if {[lindex $rows 0 0] <= 0} {
        error "$path: frequencies must be positive"
    }
    return $rows
}

# Middlebrook's double injection at one point: T = (Tv*Ti - 1)/(Tv + Ti + 2).
# Tv = -v(return side)/v(forward side) with the voltage probe driven, and
# Ti = i(return side)/i(forward side) with the current probe driven, both
# currents leaving the injection node.
proc measure::combine {voltage_path current_path} {
    set voltage_rows [loop_rows $voltage_path]
    set current_rows [loop_rows $current_path]
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "$voltage_path and $current_path hold different sweeps"
    }
    set rows {}
    foreach voltage_row $voltage_rows current_row $current_rows {
        lassign $voltage_row frequency tv_real tv_imaginary
        lassign $current_row other ti_real ti_imaginary
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            error "$voltage_path and $current_path hold different frequencies ($frequency, $other)"
        }
        set product_real      [expr {$tv_real*$ti_real - $tv_imaginary*$ti_imaginary - 1.0}]
        set product_imaginary [expr {$tv_real*$ti_imaginary + $tv_imaginary*$ti_real}]
        set sum_real          [expr {$tv_real + $ti_real + 2.0}]
        set sum_imaginary     [expr {$tv_imaginary + $ti_imaginary}]
        set denominator [expr {$sum_real*$sum_real + $sum_imaginary*$sum_imaginary}]
        if {$denominator == 0} {
            error "$voltage_path: Tv + Ti + 2 is zero at $frequency Hz"
        }
        lappend rows [list $frequency \
            [expr {($product_real*$sum_real + $product_imaginary*$sum_imaginary) / $denominator}] \
            [expr {($product_imaginary*$sum_real - $product_real*$sum_imaginary) / $denominator}]]
    }
    return $rows
}

proc measure::rows_margin {path rows} {
    variable coarse_phase

    # magnitude and unwrapped phase
    set degree [expr {180.0 / acos(-1)}]
    set magnitudes {}
    set phases {}
    set coarse_index {}
    foreach row $rows {
        lassign $row - real imaginary
        lappend magnitudes [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * $degree}]
        if {[llength $phases]} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
            if {$coarse_index eq "" && abs($phase - $previous) > $coarse_phase} {
                set coarse_index [llength $phases]
            }
        }
        lappend phases $phase
    }

    # low-frequency end
    set first_magnitude [lindex $magnitudes 0]
    set first_phase     [lindex $phases 0]
    if {$first_magnitude <= 1} {
        error "$path: |L| = [format %.4g $first_magnitude] at the first point, not above 1"
    }
    if {abs($first_phase) >= 90} {
        error "$path: phase [format %.1f $first_phase] deg at the first point, not within 90 deg of 0 (positive feedback)"
    }

    # downward crossings of |L| = 1
    set crossings {}
    set last_index [expr {[llength $rows] - 1}]
    for {set index 0} {$index < $last_index} {incr index} {
        set magnitude_low  [lindex $magnitudes $index]
        set magnitude_high [lindex $magnitudes $index+1]
        if {!($magnitude_low > 1 && $magnitude_high <= 1)} {
            continue
        }
        if {$magnitude_high == 0} {
            error "$path: |L| is zero at point [expr {$index + 1}]"
        }
        set frequency_low  [lindex $rows $index 0]
        set frequency_high [lindex $rows $index+1 0]
        set fraction [expr {log($magnitude_low) / (log($magnitude_low) - log($magnitude_high))}]
        set crossing [expr {exp(log($frequency_low) + $fraction * (log($frequency_high) - log($frequency_low)))}]
        set phase_low  [lindex $phases $index]
        set phase_high [lindex $phases $index+1]
        set phase [expr {$phase_low + $fraction * ($phase_high - $phase_low)}]
        lappend crossings [expr {180.0 + $phase}] $crossing $index
    }
    if {![llength $crossings]} {
        error "$path: |L| never falls through 1"
    }
    if {[lindex $magnitudes end] > 1} {
        error "$path: |L| is above 1 again at the last point, so a crossing may lie beyond the sweep"
    }

    # A phase step above the limit leaves the unwrapping ambiguous. Only
    # steps up to the last crossing matter, because the phase above it is
    # never used.
    if {$coarse_index ne "" && $coarse_index <= [lindex $crossings end] + 1} {
        error "$path: phase moves more than $coarse_phase deg into point $coarse_index, sweep too coarse to unwrap"
    }

    # worst crossing
    set worst {}
    foreach {margin crossing index} $crossings {
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $crossing]
        }
    }
    return $worst
}

# The smallest margin of several loops, with its crossing.
proc measure::smallest_margin {name results} {
    set worst {}
    foreach result $results {
        if {$worst eq "" || [lindex $result 0] < [lindex $worst 0]} {
            set worst $result
        }
    }
    lassign $worst margin crossing
    return [list $name $margin ${name}_crossing_hz $crossing]
}

# margin NAME FILE...: each FILE holds wrdata of one AC vector, rows "f re im"
proc measure::margin {name args} {
    figure_name $name
    if {![llength $args]} {
        error "margin: no loop-gain file"
    }
    return [smallest_margin $name [lmap path $args {loop_margin $path}]]
}

# loop NAME TVFILE TIFILE [TVFILE TIFILE ...]: Middlebrook probe pairs, rows "f re im"
proc measure::loop {name args} {
    figure_name $name
    if {![llength $args] || [llength $args] % 2} {
        error "loop: pairs of voltage and current injection files expected"
    }
    set results {}
    foreach {voltage_path current_path} $args {
        lappend results [rows_margin $voltage_path [combine $voltage_path $current_path]]
    }
    return [smallest_margin $name $results]
}

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

# settle NAME FILE T0 TEND TOL: FILE holds wrdata of one transient vector, rows "t v"
proc measure::settle {name path start end tolerance} {
    variable smallest_step
    variable settle_guard
    figure_name $name
    set start     [number $start "T0"]
    set end       [number $end "TEND"]
    set tolerance [number $tolerance "TOL"]
    if {$end <= $start} {
        error "settle: TEND $end is not after T0 $start"
    }
    if {$tolerance <= 0 || $tolerance >= 1} {
        error "settle: TOL $tolerance must lie between 0 and 1"
    }

    set rows [read_rows $path 2]
    check_scale $path $rows 0
    check_cover $path $rows $start $end

    # step and band
    set value_start [interpolate $rows $start]
    set value_end   [interpolate $rows $end]
    set step [expr {$value_end - $value_start}]
    if {abs($step) < $smallest_step} {
        error "$path: step of [format %.3g $step] V from $start to $end s is too small to settle"
    }
    set band [expr {$tolerance * abs($step)}]

    # window points
    set points [list [list $start $value_start]]
    foreach row $rows {
        set time [lindex $row 0]
        if {$time > $start && $time < $end} {
            lappend points $row
        }
    }
    lappend points [list $end $value_end]

    # last point outside the band
    set outside 0
    set index 0
    foreach point $points {
        if {abs([lindex $point 1] - $value_end) > $band} {
            set outside $index
        }
        incr index
    }

    # band exit between that point and the next
    lassign [lindex $points $outside]   time_low  value_low
    lassign [lindex $points $outside+1] time_high value_high
    set settled [band_entry [list $time_low [expr {$value_low - $value_end}]] \
                            [list $time_high [expr {$value_high - $value_end}]] $band]
    check_guard $path $settled $start $end $settle_guard window
    return [list $name [expr {($settled - $start) * 1e6}]]
}

# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------

# powerup NAME FILE LEVEL BAND PERIOD: FILE holds wrdata of the supply and an
# error vector, rows "t vdd t error", with clock edges at multiples of PERIOD/2
proc measure::powerup {name path level band period} {
    variable supply_slack
    variable powerup_guard
    variable powerup_lead
    figure_name $name
    set level  [number $level "LEVEL"]
    set band   [number $band "BAND"]
    set period [number $period "PERIOD"]
    if {$level <= 0} {
        error "powerup: LEVEL $level must be positive"
    }
    if {$band <= 0} {
        error "powerup: BAND $band must be positive"
    }
    if {$period <= 0} {
        error "powerup: PERIOD $period must be positive"
    }

    set supply_rows {}
    set error_rows  {}
    foreach row [read_rows $path 4] {
        lassign $row time supply other error
        if {$other != $time} {
            error "$path: the two time scales differ at [format %.6g $time] s"
        }
        lappend supply_rows [list $time $supply]
        lappend error_rows  [list $time $error]
    }
    check_scale $path $supply_rows 0

    # Supply reaching LEVEL. A ramp that ends exactly at LEVEL counts as
    # reaching it, because the slow corners ramp to 1.62 V and no further.
    set reached ""
    set index 0
    foreach row $supply_rows {
        lassign $row time supply
        if {$supply >= $level - $supply_slack} {
            if {$index == 0} {
                error "$path: supply already at [format %.4g $supply] V at the first point"
            }
            lassign [lindex $supply_rows $index-1] time_low supply_low
            set reached $time
            if {$supply > $level && $supply_low < $level} {
                set reached [expr {$time_low + ($time - $time_low) * ($level - $supply_low) / ($supply - $supply_low)}]
            }
            break
        }
        incr index
    }
    if {$reached eq ""} {
        error "$path: supply never reaches $level V"
    }

    # The switches kick the common mode at every clock edge, so it is read
    # just before each edge, where the phase has settled.
    set half [expr {$period / 2.0}]
    set end  [lindex $error_rows end 0]
    set samples {}
    for {set edge [expr {int(floor($reached / $half)) + 1}]} {$edge * $half <= $end} {incr edge} {
        set time [expr {$edge * $half - $powerup_lead * $period}]
        if {$time >= $reached} {
            lappend samples [list $time [interpolate $error_rows $time]]
        }
    }
    if {[llength $samples] < 2} {
        error "$path: [llength $samples] clock edges after the supply reaches $level V, at least 2 needed"
    }

    # last sample outside the band
    set outside ""
    set index 0
    foreach sample $samples {
        if {abs([lindex $sample 1]) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside eq [llength $samples] - 1} {
        error "$path: error of [format %.4g [lindex $samples end 1]] V at the last clock edge, outside +-$band V, never settles"
    }

    # Band entry after that sample. With every reading inside, the common mode
    # is known to be settled only from the first reading on.
    if {$outside eq ""} {
        set settled [lindex $samples 0 0]
    } else {
        set settled [band_entry [lindex $samples $outside] [lindex $samples $outside+1] $band]
    }
    check_guard $path $settled $reached $end $powerup_guard run
    return [list $name [expr {($settled - $reached) * 1e6}]]
}

# Time at which a deviation, outside +-BAND at LOW and inside at HIGH (each a
# time and a deviation), crosses into the band, by linear interpolation.
proc measure::band_entry {low high band} {
    lassign $low  time_low  value_low
    lassign $high time_high value_high
    set edge [expr {$value_low > 0 ? $band : -$band}]
    return [expr {$time_low + ($time_high - $time_low) * ($value_low - $edge) / ($value_low - $value_high)}]
}

# A band entry in the last share GUARD of the span from START to END counts
# as not settled.
proc measure::check_guard {path settled start end guard span} {
    set guard_time [expr {$end - $guard * ($end - $start)}]
    if {$settled > $guard_time} {
        error "$path: outside the band until [format %.6g $settled] s, within the last [format %g [expr {100 * $guard}]] % of the $span, not settled"
    }
}

# ---------------------------------------------------------------------------
# Bit mean
# ---------------------------------------------------------------------------

# bitmean NAME FILE TFIRST PERIOD COUNT VTH: FILE holds wrdata of one transient vector, rows "t dout"
proc measure::bitmean {name path first period count threshold} {
    figure_name $name
    set bits [sample_bits $path $first $period $count $threshold]
    return [list $name [expr {double([tcl::mathop::+ {*}$bits]) / [llength $bits]}]]
}

# DOUT as +1 or -1 at TFIRST and every PERIOD after it, COUNT samples
proc measure::sample_bits {path first period count threshold} {
    variable bit_guard
    set first     [number $first "TFIRST"]
    set period    [number $period "PERIOD"]
    set threshold [number $threshold "VTH"]
    if {![regexp {^[0-9]+$} $count] || [scan $count %d count] != 1 || $count < 1} {
        error "sampling: COUNT \"$count\" is not a positive integer"
    }
    if {$period <= 0} {
        error "sampling: PERIOD $period must be positive"
    }
    if {$threshold <= 0} {
        error "sampling: VTH $threshold must be positive"
    }

    set rows [read_rows $path 2]
    check_scale $path $rows 0
    set last [expr {$first + ($count - 1) * $period}]
    check_cover $path $rows $first $last

    # The supply is taken as twice the threshold.
    set guard [expr {$bit_guard * 2 * $threshold}]
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set time  [expr {$first + $index * $period}]
        set value [interpolate $rows $time]
        if {abs($value - $threshold) <= $guard} {
            error "$path: sample $index at [format %.6g $time] s reads [format %.4g $value] V, too close to VTH $threshold V to decide"
        }
        lappend bits [expr {$value > $threshold ? 1 : -1}]
    }
    return $bits
}

# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------

# worst NAME V1 V2...: values, each either a number or @FILE for every field of FILE
proc measure::worst {name args} {
    figure_name $name
    set values [value_list worst $args]

    # Equal magnitudes of opposite sign leave the sign of the figure undecided.
    set worst [lindex $values 0]
    set rival {}
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($worst)} {
            set worst $value
            set rival {}
        } elseif {abs($value) == abs($worst) && $value != $worst} {
            set rival $value
        }
    }
    if {$rival ne ""} {
        error "worst: $worst and $rival share the largest magnitude"
    }
    return [list $name $worst]
}

# least NAME V1 V2...: the smallest value, for figures where less is worse (gain)
proc measure::least {name args} {
    figure_name $name
    set values [value_list least $args]
    return [list $name [tcl::mathfunc::min {*}$values]]
}

# Numbers, and every field of FILE for each @FILE
proc measure::value_list {command texts} {
    if {![llength $texts]} {
        error "$command: no value"
    }

    set values {}
    foreach text $texts {
        if {[string index $text 0] eq "@"} {
            set path [string range $text 1 end]
            foreach {line_number fields} [read_lines $path] {
                foreach field $fields {
                    lappend values [number $field "$path line $line_number"]
                }
            }
        } else {
            lappend values [number $text "value"]
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

# trim FILE: FILE holds rows "code offset_mv", code a 5-bit binary string
# FILE rows "code offset_mv": a dict of offsets in mV by code, which must
# hold every code of CODES.
proc measure::trim_offsets {path codes} {
    set offsets [dict create]
    foreach {line_number fields} [read_lines $path] {
        if {[llength $fields] != 2} {
            error "$path line $line_number: \"code offset_mv\" expected"
        }
        lassign $fields code text
        if {![regexp {^[01]{5}$} $code]} {
            error "$path line $line_number: code \"$code\" is not 5 binary digits"
        }
        if {[dict exists $offsets $code]} {
            error "$path line $line_number: code $code repeated"
        }
        dict set offsets $code [number $text "$path line $line_number"]
    }
    foreach code $codes {
        if {![dict exists $offsets $code]} {
            error "$path: code $code missing"
        }
    }
    return $offsets
}

proc measure::trim {path} {
    variable trim_codes
    set offsets [trim_offsets $path $trim_codes]

    set middle      [dict get $offsets 10000]
    set shift_zeros [expr {[dict get $offsets 00000] - $middle}]
    set shift_ones  [expr {[dict get $offsets 11111] - $middle}]
    set step_low    [expr {abs($middle - [dict get $offsets 01111])}]
    set step_high   [expr {abs([dict get $offsets 10001] - $middle)}]
    return [list \
        range_mv    [expr {min(-$shift_ones, $shift_zeros)}] \
        step_max_mv [expr {max($step_low, $step_high)}]]
}

# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

# Time at which the segment from (time_a, value_a) to (time_b, value_b) crosses level.
proc measure::crossing {time_a value_a time_b value_b level} {
    if {$value_b == $value_a} {
        return $time_b
    }
    return [expr {$time_a + ($level - $value_a) * ($time_b - $time_a) / ($value_b - $value_a)}]
}

# phase_window FILE LEVEL AFTER: FILE rows "t v". The first pulse above LEVEL
# that rises after AFTER, as its rising and falling crossing times.
proc measure::phase_window {path level after} {
    set level [number $level "LEVEL"]
    set after [number $after "AFTER"]
    set rows [read_rows $path 2]
    check_scale $path $rows 0

    set rise ""
    lassign [lindex $rows 0] time_before value_before
    foreach row [lrange $rows 1 end] {
        lassign $row time value
        if {$rise eq ""} {
            if {$time > $after && $value_before < $level && $value >= $level} {
                set rise [crossing $time_before $value_before $time $value $level]
            }
        } elseif {$value_before >= $level && $value < $level} {
            return [list $rise [crossing $time_before $value_before $time $value $level]]
        }
        set time_before  $time
        set value_before $value
    }
    error "$path: no whole pulse above $level after $after s"
}

# step_response FILE START END: FILE rows "t v" with a step from START to END.
# Returns the time constant of the tail (3 % to 0.3 % of the step), the slew
# rate (steepest slope over a tenth of that time constant), the kick against
# the step's direction as a share of the step, and the step's size.
proc measure::step_response {path start end} {
    variable smallest_step
    set start [number $start "START"]
    set end   [number $end "END"]
    if {$end <= $start} {
        error "step_response: END $end is not after START $start"
    }
    set rows [read_rows $path 2]
    check_scale $path $rows 0
    check_cover $path $rows $start $end

    set value_start [interpolate $rows $start]
    set value_end   [interpolate $rows $end]
    set step [expr {$value_end - $value_start}]
    if {abs($step) < $smallest_step} {
        error "$path: step of [format %.3g $step] V from $start to $end s is too small"
    }
    set size      [expr {abs($step)}]
    set direction [expr {$step > 0 ? 1.0 : -1.0}]

    # window points, as distance left to go along the step
    set points {}
    foreach row $rows {
        lassign $row time value
        if {$time >= $start && $time <= $end} {
            lappend points [list $time [expr {($value_end - $value) * $direction}]]
        }
    }

    # kick, the largest distance beyond the start
    set kick_time $start
    set kick 0.0
    foreach point $points {
        lassign $point time distance
        if {$distance - $size > $kick} {
            set kick [expr {$distance - $size}]
            set kick_time $time
        }
    }

    # tail, first entries into 3 % and 0.3 % of the step after the kick
    set entries {}
    foreach share {0.03 0.003} {
        set band [expr {$share * $size}]
        set previous ""
        set entry ""
        foreach point $points {
            lassign $point time distance
            if {$time >= $kick_time && $previous ne "" && abs($distance) <= $band} {
                lassign $previous time_before distance_before
                set entry [crossing $time_before [expr {abs($distance_before)}] $time [expr {abs($distance)}] $band]
                break
            }
            set previous $point
        }
        if {$entry eq ""} {
            error "$path: the step never comes within [expr {100 * $share}] % of its end by $end s"
        }
        lappend entries $entry
    }
    lassign $entries entry_high entry_low
    if {$entry_low > $start + 0.8 * ($end - $start)} {
        error "$path: the step is not settled in the first 80 % of the window"
    }
    if {$entry_low <= $entry_high} {
        error "$path: no exponential tail between 3 % and 0.3 % of the step"
    }
    set tau [expr {($entry_low - $entry_high) / log(10.0)}]

    # slew, over spans of tau/10 from the kick to the 3 % entry
    set span [expr {$tau / 10.0}]
    set slew 0.0
    for {set time $kick_time} {$time + $span <= $entry_high} {set time [expr {$time + $span / 2}]} {
        set slope [expr {([interpolate $rows [expr {$time + $span}]] - [interpolate $rows $time]) * $direction / $span}]
        if {$slope > $slew} {
            set slew $slope
        }
    }
    if {$slew <= 0} {
        error "$path: no rising slope along the step"
    }
    return [list $tau $slew [expr {$kick / $size}] $size]
}

# comparator_offset FILE: FILE rows "input decision", inputs rising in equal
# steps, decisions as a share of VDD. The offset is the input at which the
# count of low decisions puts a clean step, so scattered decisions near the
# threshold average out.
proc measure::comparator_offset {path} {
    set rows [read_rows $path 2]
    if {[llength $rows] < 8} {
        error "$path: [llength $rows] decisions, at least 8 needed"
    }
    set first [lindex $rows 0 0]
    set rise  [expr {[lindex $rows 1 0] - $first}]
    if {$rise <= 0} {
        error "$path: inputs must rise"
    }
    set lows 0
    set index 0
    foreach row $rows {
        lassign $row input decision
        if {abs($input - ($first + $index * $rise)) > 0.01 * $rise} {
            error "$path: input $index is $input, not on the staircase"
        }
        if {$decision < -0.1 || $decision > 1.1 || abs($decision - 0.5) < 0.25} {
            error "$path: decision $index reads $decision of VDD, neither low nor high"
        }
        if {$decision < 0.5} {
            incr lows
        }
        incr index
    }
    foreach index {0 1 2} {
        if {[lindex $rows $index 1] > 0.5 || [lindex $rows end-$index 1] < 0.5} {
            error "$path: the staircase does not reach both decisions at its ends"
        }
    }
    return [expr {$first + ($lows - 0.5) * $rise}]
}

# trim_table FILE: FILE rows "code offset_mv" at all 32 codes. Returns the
# offsets in volts in code order, and the largest step between adjacent codes
# in mV. The input pair's gm falls as the injected current grows, so the
# offset is not the sum of per-bit shifts and every code is measured.
proc measure::trim_table {path} {
    set codes {}
    for {set value 0} {$value < 32} {incr value} {
        lappend codes [format %05b $value]
    }
    set offsets [trim_offsets $path $codes]

    set table {}
    set step_max 0.0
    foreach code $codes {
        set offset [expr {1e-3 * [dict get $offsets $code]}]
        if {[llength $table]} {
            set step_max [expr {max($step_max, abs($offset - [lindex $table end]))}]
        }
        lappend table $offset
    }
    return [list $table [expr {1e3 * $step_max}]]
}

# loop_states FILE TFIRST PERIOD COUNT VTH: FILE rows "t dout t x1 t x2".
# Returns one "bit x1 x2" triple for each sample time TFIRST + k PERIOD.
proc measure::loop_states {path first period count threshold} {
    variable bit_guard
    set first     [number $first "TFIRST"]
    set period    [number $period "PERIOD"]
    set threshold [number $threshold "VTH"]
    if {![regexp {^[0-9]+$} $count] || [scan $count %d count] != 1 || $count < 1} {
        error "loop_states: COUNT \"$count\" is not a positive integer"
    }
    if {$period <= 0 || $threshold <= 0} {
        error "loop_states: PERIOD and VTH must be positive"
    }

    set columns {{} {} {}}
    foreach row [read_rows $path 6] {
        lassign $row time_dout dout time_x1 x1 time_x2 x2
        if {$time_dout != $time_x1 || $time_dout != $time_x2} {
            error "$path: the three vectors are not on one time scale"
        }
        lset columns 0 end+1 [list $time_dout $dout]
        lset columns 1 end+1 [list $time_dout $x1]
        lset columns 2 end+1 [list $time_dout $x2]
    }
    lassign $columns dout_rows x1_rows x2_rows
    check_scale $path $dout_rows 0
    check_cover $path $dout_rows $first [expr {$first + ($count - 1) * $period}]

    set guard [expr {$bit_guard * 2 * $threshold}]
    set states {}
    for {set index 0} {$index < $count} {incr index} {
        set time  [expr {$first + $index * $period}]
        set value [interpolate $dout_rows $time]
        if {abs($value - $threshold) <= $guard} {
            error "$path: sample $index at [format %.6g $time] s reads [format %.4g $value] V, too close to VTH $threshold V to decide"
        }
        lappend states [list [expr {$value > $threshold ? 1 : -1}] \
            [interpolate $x1_rows $time] [interpolate $x2_rows $time]]
    }
    return $states
}

# offset NAME FILE LOOPFILE TFIRST PERIOD COUNT VTH: FILE rows "t dout t x1 t x2",
# LOOPFILE one row "a1 b1 vref". Input-referred offset in mV with the input
# shorted, (x1[N] - x1[0] + b1 vref sum(bit)) / (a1 N) over N = COUNT bits.
# x1 read with bit k already holds the DAC step of bit k-1, so the window
# ends on the x1 sample one period after its last bit.
proc measure::offset {name path loop_path first period count threshold} {
    figure_name $name
    if {![regexp {^[0-9]+$} $count] || [scan $count %d count] != 1 || $count < 1} {
        error "offset: COUNT \"$count\" is not a positive integer"
    }
    set coefficients [read_lines $loop_path]
    if {[llength $coefficients] != 2 || [llength [lindex $coefficients 1]] != 3} {
        error "$loop_path: one row \"a1 b1 vref\" expected"
    }
    lassign $coefficients line_number fields
    lassign [lmap field $fields {number $field "$loop_path line $line_number"}] a1 b1 reference
    if {$a1 <= 0 || $b1 <= 0 || $reference <= 0} {
        error "$loop_path: a1, b1 and vref must be positive"
    }

    # A step along its own bit means the DAC took another bit than DOUT shows.
    set states [loop_states $path $first $period [expr {$count + 1}] $threshold]
    set sum 0
    set index 0
    foreach state [lrange $states 0 end-1] next [lrange $states 1 end] {
        lassign $state bit x1
        set step [expr {[lindex $next 1] - $x1}]
        if {$step * $bit >= 0} {
            set time [expr {$first + $index * $period}]
            error "$path: cycle $index at [format %.6g $time] s, the first integrator stepped [format %.4g $step] V on a bit of $bit"
        }
        incr sum $bit
        incr index
    }
    set change [expr {[lindex $states end 1] - [lindex $states 0 1]}]
    return [list $name [expr {1e3 * ($change + $b1 * $reference * $sum) / ($a1 * $count)}]]
}

# ---------------------------------------------------------------------------
# Gain against swing
# ---------------------------------------------------------------------------

# swing_table FILE STEP: FILE rows "target vod target vin" of a DC sweep of
# the servo's target, vod the OTA's differential output and vin its input.
# Returns the output limit and the DC gain at each multiple of STEP from zero
# up to the limit. A gain is the output swing over the input change from
# balance, the smaller of the two signs. The limit is the smaller swing, of
# the two signs, at which the gain dvod/dvin first falls to one going out
# from balance, or the output first stands still.
proc measure::swing_table {path step} {
    set step [number $step "STEP"]
    if {$step <= 0} {
        error "swing_table: STEP $step must be positive"
    }

    set points {}
    foreach row [read_rows $path 4] {
        lassign $row target vod target_again vin
        if {$target != $target_again} {
            error "$path: the two vectors are not on one sweep"
        }
        lappend points [list $vod $vin]
    }
    # Deep in saturation the output stands still to a few nV while the
    # input moves, so points past the limit may come in any order.
    set points [lsort -real -index 0 $points]
    if {[lindex $points 0 0] >= 0 || [lindex $points end 0] <= 0} {
        error "$path: the sweep does not cross balance"
    }

    # limit, from balance out on each side
    set limit {}
    set count [llength $points]
    set middle 0
    while {[lindex $points $middle+1 0] <= 0} {
        incr middle
    }
    # Inside the limit the input must move one way only, so that a garbled
    # sweep cannot pass for a gain.
    set polarity {}
    foreach direction {1 -1} start [list $middle [expr {$middle + 1}]] {
        set found {}
        for {set index $start} {$index + $direction >= 0 && $index + $direction < $count} {incr index $direction} {
            lassign [lindex $points $index] vod vin
            lassign [lindex $points $index+$direction] vod_next vin_next
            if {$vin_next == $vin || abs(($vod_next - $vod) / ($vin_next - $vin)) <= 1.0} {
                set found [expr {abs($vod)}]
                break
            }
            set sign [expr {($vod_next - $vod) / ($vin_next - $vin) > 0 ? 1 : -1}]
            if {$polarity eq ""} {
                set polarity $sign
            } elseif {$sign != $polarity} {
                error "$path: the input turns back at [format %.4g $vod] V of output, inside the output limit"
            }
        }
        if {$found eq ""} {
            error "$path: the gain stays above one to the end of the sweep, no output limit"
        }
        if {$limit eq "" || $found < $limit} {
            set limit $found
        }
    }
    if {$limit < 2 * $step} {
        error "$path: output limit [format %.4g $limit] V is under two steps of [format %.4g $step] V"
    }

    set balance [interpolate $points 0.0]
    set gains {}
    set last [expr {int(floor($limit / $step + 1e-9))}]
    for {set k 0} {$k <= $last} {incr k} {
        set swing [expr {max($k, 1) * $step}]
        set gain {}
        foreach sign {1 -1} {
            set change [expr {abs([interpolate $points [expr {$sign * $swing}]] - $balance)}]
            if {$change == 0} {
                error "$path: no input change for [format %.4g $swing] V of output"
            }
            set side [expr {$swing / $change}]
            if {$gain eq "" || $side < $gain} {
                set gain $side
            }
        }
        lappend gains $gain
    }
    return [list $limit $gains]
}

# ---------------------------------------------------------------------------
# Overload recovery
# ---------------------------------------------------------------------------

# recovery FILE WINDOW BAND: FILE holds one bit (0 or 1) a line, from the
# first cycle after an overload is removed.
proc measure::recovery {path window band} {
    set bits {}
    foreach {line_number fields} [read_lines $path] {
        if {[llength $fields] != 1 || [lindex $fields 0] ni {0 1}} {
            error "$path line $line_number: one bit, 0 or 1, expected"
        }
        lappend bits [expr {2 * [lindex $fields 0] - 1}]
    }
    return [recovery_cycles $path $bits $window $band]
}

# overload NAME FILE TFIRST PERIOD COUNT VTH WINDOW BAND: DOUT sampled as
# bitmean samples it, from the first cycle after the overload is removed
proc measure::overload {name path first period count threshold window band} {
    figure_name $name
    set bits [sample_bits $path $first $period $count $threshold]
    return [list $name [recovery_cycles $path $bits $window $band]]
}

# Bits as +1 and -1. Returns the cycles until the running mean of WINDOW
# bits enters the band of +-BAND around zero and stays in it to the end of
# the record, counted to the end of that first window.
proc measure::recovery_cycles {path bits window band} {
    if {![regexp {^[0-9]+$} $window] || [scan $window %d window] != 1 || $window < 2} {
        error "recovery: WINDOW \"$window\" is not an integer of 2 or more"
    }
    set band [number $band "BAND"]
    if {$band <= 0} {
        error "recovery: BAND $band must be positive"
    }
    if {[llength $bits] < 2 * $window} {
        error "$path: [llength $bits] cycles, at least [expr {2 * $window}] needed"
    }

    # last window outside the band
    set sum [tcl::mathop::+ {*}[lrange $bits 0 $window-1]]
    set outside 0
    if {abs(double($sum) / $window) > $band} {
        set outside $window
    }
    for {set end $window} {$end < [llength $bits]} {incr end} {
        incr sum [expr {[lindex $bits $end] - [lindex $bits $end-$window]}]
        if {abs(double($sum) / $window) > $band} {
            set outside [expr {$end + 1}]
        }
    }
    if {$outside == [llength $bits]} {
        error "$path: the running mean is outside +-$band at the end of the record, not recovered"
    }
    return [expr {max($outside + 1, $window)}]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc measure::resolve {path} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [file join $env(SIGNOFF_DIR) $path]
    }
    return $path
}

# Several subcommands may be joined by a lone "+"; nothing is printed unless
# every one of them succeeds.
proc measure::main {arguments} {
    set commands {}
    set current {}
    foreach argument $arguments {
        if {$argument eq "+"} {
            lappend commands $current
            set current {}
        } else {
            lappend current $argument
        }
    }
    lappend commands $current

    set text ""
    foreach command $commands {
        foreach {name value} [run_command $command] {
            append text "$name = [format %.6g $value]\n"
        }
    }
    puts -nonewline $text
}

proc measure::run_command {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    set count [llength $arguments]

    # argument count and file arguments
    switch -- $command {
        margin  { set valid [expr {$count >= 2}]; set files {1 end} }
        loop    { set valid [expr {$count >= 3}]; set files {1 end} }
        settle  { set valid [expr {$count == 5}]; set files {1 1} }
        powerup { set valid [expr {$count == 5}]; set files {1 1} }
        bitmean { set valid [expr {$count == 6}]; set files {1 1} }
        overload { set valid [expr {$count == 8}]; set files {1 1} }
        worst   -
        least   {
            set valid [expr {$count >= 1}]
            set files {}
            set arguments [lmap text $arguments {
                if {[string index $text 0] eq "@"} {
                    string cat @ [resolve [string range $text 1 end]]
                } else {
                    set text
                }
            }]
        }
        trim    { set valid [expr {$count == 1}]; set files {0 0} }
        offset  { set valid [expr {$count == 7}]; set files {1 2} }
        default { error "unknown subcommand \"$command\"\n$usage" }
    }
    if {!$valid} {
        error "wrong arguments to $command\n$usage"
    }
    if {[llength $files]} {
        lassign $files first last
        set paths [lmap path [lrange $arguments $first $last] {resolve $path}]
        set arguments [list {*}[lrange $arguments 0 $first-1] {*}$paths {*}[lrange $arguments $last+1 end]]
    }
    return [$command {*}$arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
    exit 0
}
