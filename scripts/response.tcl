# ---------------------------------------------------------------------------
# response.tcl  passband ripple and stopband of an impulse response
# ---------------------------------------------------------------------------

namespace eval response {
    variable usage {usage: tclsh scripts/response.tcl [OPTION ...] --full-scale VALUE FILE
  --full-scale VALUE  sum of the response at a DC gain of 1 (the word at +full scale)
  --fs HZ             rate of the response, 256000
  --pass HZ           passband top, 500
  --stop HZ           stopband bottom, 1500 (the stopband ends at half the rate)
FILE holds the impulse response at the rate --fs, one value a line. Prints dc_gain (the response's sum
over the full scale), ripple_db (largest magnitude of the gain in dB from 0 to the passband top) and
stop_db (smallest attenuation in dB from the stopband bottom to half the rate), both relative to the
gain at DC. Relative file names are taken in $SIGNOFF_DIR when it is set.}

    variable sample_rate  256000.0
    variable pass_hz      500.0
    variable stop_hz      1500.0
    variable oversampling 16
}

set response::folder [file dirname [file normalize [info script]]]
source [file join $response::folder spectrum.tcl]

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc response::read_response {path} {
    set values {}
    foreach {line_number fields} [measure::read_lines $path] {
        if {[llength $fields] != 1} {
            error "$path line $line_number: one value expected, [llength $fields] found"
        }
        lappend values [measure::number [lindex $fields 0] "$path line $line_number"]
    }
    if {[llength $values] < 2} {
        error "$path: [llength $values] values, at least 2 needed"
    }
    return $values
}

# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

# Magnitude at one frequency by a direct sum, for the band edges
proc response::gain_at {values frequency rate} {
    set step [expr {-2.0 * acos(-1) * $frequency / $rate}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set real      [expr {$real + $value * cos($step * $index)}]
        set imaginary [expr {$imaginary + $value * sin($step * $index)}]
        incr index
    }
    return [expr {hypot($real, $imaginary)}]
}

# The response is padded to at least OVERSAMPLING times its length, so the
# grid is fine against the width of its lobes. The band edges are added by
# direct sums, because they fall between grid points in general.
proc response::figures {values full_scale rate pass stop} {
    variable oversampling
    if {$full_scale <= 0} {
        error "full scale $full_scale is not positive"
    }
    if {$rate <= 0 || $pass <= 0 || $stop <= $pass || $stop >= $rate / 2.0} {
        error "bands 0 to $pass Hz and $stop to [expr {$rate / 2.0}] Hz do not fit a rate of $rate Hz"
    }

    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    if {$sum <= 0} {
        error "response sums to $sum, a positive DC gain expected"
    }

    set count 2
    while {$count < $oversampling * [llength $values]} {
        set count [expr {$count * 2}]
    }
    set real [concat $values [lrepeat [expr {$count - [llength $values]}] 0.0]]
    lassign [spectrum::fft $real [lrepeat $count 0.0]] real imaginary

    set spacing [expr {double($rate) / $count}]
    set ripple 0.0
    set peak 0.0
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set frequency [expr {$bin * $spacing}]
        set gain [expr {hypot([lindex $real $bin], [lindex $imaginary $bin]) / $sum}]
        if {$frequency <= $pass} {
            set ripple [expr {max($ripple, abs(20.0 * log10(max($gain, 1e-300))))}]
        } elseif {$frequency >= $stop} {
            set peak [expr {max($peak, $gain)}]
        }
    }
    set ripple [expr {max($ripple, abs(20.0 * log10(max([gain_at $values $pass $rate] / $sum, 1e-300))))}]
    set peak   [expr {max($peak, [gain_at $values $stop $rate] / $sum)}]

    return [list \
        dc_gain   [expr {$sum / $full_scale}] \
        ripple_db $ripple \
        stop_db   [expr {-20.0 * log10(max($peak, 1e-300))}]]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc response::main {arguments} {
    variable usage
    variable sample_rate
    variable pass_hz
    variable stop_hz

    set rate $sample_rate
    set pass $pass_hz
    set stop $stop_hz
    set full_scale ""
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --fs         { set arguments [lassign $arguments text]; set rate [measure::number $text "--fs"] }
            --pass       { set arguments [lassign $arguments text]; set pass [measure::number $text "--pass"] }
            --stop       { set arguments [lassign $arguments text]; set stop [measure::number $text "--stop"] }
            --full-scale { set arguments [lassign $arguments text]; set full_scale [measure::number $text "--full-scale"] }
            default {
                if {[string index $argument 0] eq "-" || $path ne ""} {
                    error "unknown or extra argument \"$argument\"\n$usage"
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        error "no response file\n$usage"
    }
    if {$full_scale eq ""} {
        error "no --full-scale\n$usage"
    }

    set result [figures [read_response [measure::resolve $path]] $full_scale $rate $pass $stop]
    puts [format "dc_gain = %.6f" [dict get $result dc_gain]]
    puts [format "ripple_db = %.6f" [dict get $result ripple_db]]
    puts [format "stop_db = %.3f" [dict get $result stop_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {response::main $argv} message]} {
        puts stderr "response.tcl: $message"
        exit 1
    }
    exit 0
}
