# ---------------------------------------------------------------------------
# spectrum.tcl  SNDR and spectrum of a bitstream or of filter words
# ---------------------------------------------------------------------------

namespace eval spectrum {
    variable usage {usage: tclsh scripts/spectrum.tcl [OPTION ...] FILE
  --fs HZ             sample rate, 256000
  --band LOW HIGH     band in Hz, 4 500 (the bins whose frequency lies in it)
  --tone              also print the signal bin, its frequency and its level
  --spectrum OUT      write rows "frequency_hz level_dbfs" to OUT, one bin a row
  --points COUNT      with --spectrum, at most COUNT rows on log-spaced groups of bins from bin 1, each
                      row the largest bin of its group
  --words             FILE holds decimation filter words, one signed integer a line
  --full-scale VALUE  with --words, the word at +full scale (required)
FILE holds one bit a line, either 1 and 0 or +1 and -1, with 1 read as +1 in both, or with --words one
word a line. Its length must be a power of two, and --fs must then give the word rate. The tone must fall on a bin (a whole number of cycles in FILE), because the side lobes of
the Hann window would carry a tone between bins into the noise. Relative file names are taken in
$SIGNOFF_DIR when it is set.}

    variable sample_rate  256000.0
    variable band         {4.0 500.0}
    variable lobe         2
    variable edge_slack   1e-9
    variable tie_fraction 1e-6
    variable floor_dbfs   -300.0
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# numbers are read as the bench measurements read them
source [file join [file dirname [file normalize [info script]]] measure.tcl]
interp alias {} spectrum::number {} measure::number

proc spectrum::is_power_of_two {count} {
    return [expr {$count >= 2 && ($count & ($count - 1)) == 0}]
}

# Bits as +1.0 and -1.0. A file that holds both 0 and -1 has no single
# coding, so it is refused rather than guessed.
proc spectrum::read_bits {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        error "$path: empty file"
    }

    set bits {}
    set zero_line  ""
    set minus_line ""
    set line_number 0
    foreach line $lines {
        incr line_number
        switch -- [string trim $line] {
            1 - +1 {
                lappend bits 1.0
            }
            -1 {
                lappend bits -1.0
                if {$minus_line eq ""} {
                    set minus_line $line_number
                }
            }
            0 {
                lappend bits -1.0
                if {$zero_line eq ""} {
                    set zero_line $line_number
                }
            }
            default {
                error "$path line $line_number: \"$line\" is not 1, 0, +1 or -1"
            }
        }
    }
    if {$zero_line ne "" && $minus_line ne ""} {
        error "$path: 0 on line $zero_line and -1 on line $minus_line, two codings in one file"
    }
    if {![is_power_of_two [llength $bits]]} {
        error "$path: [llength $bits] samples, not a power of two"
    }
    return $bits
}

# Words as fractions of full scale
proc spectrum::read_words {path full_scale} {
    if {$full_scale <= 0} {
        error "full scale $full_scale is not positive"
    }
    set words {}
    foreach {line_number fields} [measure::read_lines $path] {
        if {[llength $fields] != 1 || ![regexp {^[-+]?[0-9]+$} [lindex $fields 0]]} {
            error "$path line $line_number: \"[join $fields]\" is not one whole number"
        }
        lappend words [expr {[number [lindex $fields 0] "$path line $line_number"] / double($full_scale)}]
    }
    if {![is_power_of_two [llength $words]]} {
        error "$path: [llength $words] samples, not a power of two"
    }
    return $words
}

# ---------------------------------------------------------------------------
# Transform
# ---------------------------------------------------------------------------

# Radix-2 decimation in time, returning the real and imaginary parts
proc spectrum::fft {real imaginary} {
    set count [llength $real]
    if {![is_power_of_two $count] || [llength $imaginary] != $count} {
        error "fft: [llength $real] and [llength $imaginary] points, a power of two expected"
    }

    # bit-reversed order
    set target 0
    for {set index 0} {$index < $count - 1} {incr index} {
        if {$index < $target} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $target]
            lset real $target $swap
            set swap [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $target]
            lset imaginary $target $swap
        }
        set bit [expr {$count >> 1}]
        while {$target & $bit} {
            set target [expr {$target ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set target [expr {$target | $bit}]
    }

    # twiddle factors
    set half_count [expr {$count / 2}]
    set step_angle [expr {-2.0 * acos(-1) / $count}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $half_count} {incr index} {
        lappend cosines [expr {cos($index * $step_angle)}]
        lappend sines   [expr {sin($index * $step_angle)}]
    }

    # butterflies
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half   [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set twiddle_real      [lindex $cosines [expr {$offset * $stride}]]
            set twiddle_imaginary [lindex $sines   [expr {$offset * $stride}]]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set bottom_real      [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real      [expr {$twiddle_real * $bottom_real - $twiddle_imaginary * $bottom_imaginary}]
                set product_imaginary [expr {$twiddle_real * $bottom_imaginary + $twiddle_imaginary * $bottom_real}]
                set top_real      [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real      $top    [expr {$top_real + $product_real}]
                lset imaginary $top    [expr {$top_imaginary + $product_imaginary}]
                lset real      $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

# One-sided power of bins 0 to N/2 in full-scale units, so that a sine of
# amplitude 1 on a bin reads 1 (0 dBFS) in that bin. Also returns the
# window's noise bandwidth in bins, which turns a sum of bins into a power.
proc spectrum::levels {samples} {
    set count [llength $samples]
    if {![is_power_of_two $count]} {
        error "$count samples, not a power of two"
    }

    # The periodic Hann window leaves a tone that falls on a bin in exactly
    # three bins, and DC in bins 0 and 1 only.
    set angle [expr {2.0 * acos(-1) / $count}]
    set windowed {}
    set zeros {}
    set window_sum 0.0
    set square_sum 0.0
    set index 0
    foreach sample $samples {
        set weight [expr {0.5 - 0.5 * cos($angle * $index)}]
        lappend windowed [expr {$weight * $sample}]
        lappend zeros 0.0
        set window_sum [expr {$window_sum + $weight}]
        set square_sum [expr {$square_sum + $weight * $weight}]
        incr index
    }
    lassign [fft $windowed $zeros] real imaginary

    set scale [expr {4.0 / ($window_sum * $window_sum)}]
    set half_count [expr {$count / 2}]
    set levels {}
    for {set bin 0} {$bin <= $half_count} {incr bin} {
        set level [expr {$scale * ([lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2)}]
        if {$bin == 0 || $bin == $half_count} {
            set level [expr {$level / 4.0}]
        }
        lappend levels $level
    }
    set noise_bandwidth [expr {$count * $square_sum / ($window_sum * $window_sum)}]
    return [list $levels $noise_bandwidth]
}

proc spectrum::decibels {level} {
    variable floor_dbfs
    if {$level <= 0} {
        return $floor_dbfs
    }
    return [expr {max($floor_dbfs, 10.0 * log10($level))}]
}

# First and last bin whose frequency lies in LOW to HIGH, edges included.
proc spectrum::band_bins {count sample_rate low high} {
    variable edge_slack
    if {$sample_rate <= 0} {
        error "sample rate $sample_rate Hz is not positive"
    }
    if {$low < 0 || $high <= $low || $high > $sample_rate / 2.0} {
        error "band $low to $high Hz does not lie within 0 to [expr {$sample_rate / 2.0}] Hz"
    }
    set spacing [expr {double($sample_rate) / $count}]
    set first [expr {int(ceil($low / $spacing - $edge_slack))}]
    set last  [expr {int(floor($high / $spacing + $edge_slack))}]
    return [list $first $last]
}

# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

proc spectrum::sndr {samples {rate ""} {low ""} {high ""}} {
    variable sample_rate
    variable band
    if {$rate eq ""} {
        set rate $sample_rate
    }
    if {$low eq ""} {
        lassign $band low high
    }
    set count [llength $samples]
    lassign [band_bins $count $rate $low $high] first last
    lassign [levels $samples] levels noise_bandwidth
    return [band_sndr $levels $noise_bandwidth $count $rate $first $last]
}

# Signal is the largest bin in the band and LOBE bins either side, and
# noise and distortion are all other bins of the band. The Hann main lobe
# reaches 2 bins either side, so a tone that misses its bin still counts
# whole as signal. The five signal bins also hold their share of the noise,
# which with a flat floor makes the SNDR read up to 0.2 dB high.
proc spectrum::band_sndr {levels noise_bandwidth count sample_rate first last} {
    variable lobe
    variable tie_fraction
    set spacing [expr {double($sample_rate) / $count}]
    if {$last - $first < 2 * $lobe + 1} {
        error "band holds bins $first to $last at [format %.6g $spacing] Hz spacing, too few for a tone and its noise"
    }

    # largest bin
    set peak $first
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {[lindex $levels $bin] > [lindex $levels $peak]} {
            set peak $bin
        }
    }
    set peak_level [lindex $levels $peak]
    if {$peak_level <= 0} {
        error "no signal in the band"
    }

    # A second tone at the same level, within rounding, leaves the signal
    # undecided. Bins inside the lobe belong to the same tone.
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {abs($bin - $peak) > $lobe && [lindex $levels $bin] >= $peak_level * (1.0 - $tie_fraction)} {
            error "bins $peak and $bin share the largest level, no single tone"
        }
    }
    if {$peak - $lobe < $first || $peak + $lobe > $last} {
        error "tone at bin $peak ([format %.6g [expr {$peak * $spacing}]] Hz) is within $lobe bins of the band edge"
    }

    set signal 0.0
    set noise 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {abs($bin - $peak) <= $lobe} {
            set signal [expr {$signal + [lindex $levels $bin]}]
        } else {
            set noise [expr {$noise + [lindex $levels $bin]}]
        }
    }
    if {$noise <= 0} {
        error "no noise or distortion in the band, SNDR undecided"
    }
    return [list \
        sndr_db     [expr {10.0 * log10($signal / $noise)}] \
        signal_bin  $peak \
        signal_hz   [expr {$peak * $spacing}] \
        signal_dbfs [expr {10.0 * log10($signal / $noise_bandwidth)}]]
}

# ---------------------------------------------------------------------------
# Spectrum file
# ---------------------------------------------------------------------------

# Rows of frequency and level, every bin, or the largest bin of each of at
# most POINTS log-spaced groups for a plot.
proc spectrum::spectrum_rows {levels sample_rate {points ""}} {
    set top [expr {[llength $levels] - 1}]
    set spacing [expr {double($sample_rate) / (2 * $top)}]
    if {$points eq ""} {
        set rows {}
        set bin 0
        foreach level $levels {
            lappend rows [list [expr {$bin * $spacing}] [decibels $level]]
            incr bin
        }
        return $rows
    }

    if {![string is integer -strict $points] || $points < 1} {
        error "points \"$points\" is not a positive whole number"
    }
    set rows {}
    set first 1
    for {set group 1} {$group <= $points} {incr group} {
        set last [expr {min($top, int(floor(pow($top, double($group) / $points) + 1e-9)))}]
        if {$group == $points} {
            set last $top
        }
        if {$last < $first} {
            continue
        }
        set peak $first
        for {set bin $first} {$bin <= $last} {incr bin} {
            if {[lindex $levels $bin] > [lindex $levels $peak]} {
                set peak $bin
            }
        }
        lappend rows [list [expr {$peak * $spacing}] [decibels [lindex $levels $peak]]]
        set first [expr {$last + 1}]
    }
    return $rows
}

proc spectrum::write_rows {path rows} {
    if {[catch {open $path w} channel]} {
        error "$path: $channel"
    }
    foreach row $rows {
        lassign $row frequency level
        puts $channel [format "%.10g %.3f" $frequency $level]
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

interp alias {} spectrum::resolve {} measure::resolve

proc spectrum::main {arguments} {
    variable usage
    variable sample_rate
    variable band

    set rate $sample_rate
    lassign $band low high
    set tone 0
    set output ""
    set points ""
    set path ""
    set words 0
    set full_scale ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --fs {
                set arguments [lassign $arguments text]
                set rate [number $text "--fs"]
            }
            --band {
                set arguments [lassign $arguments low_text high_text]
                set low  [number $low_text "--band LOW"]
                set high [number $high_text "--band HIGH"]
            }
            --tone {
                set tone 1
            }
            --spectrum {
                set arguments [lassign $arguments output]
                if {$output eq ""} {
                    error "--spectrum needs a file\n$usage"
                }
            }
            --points {
                set arguments [lassign $arguments points]
            }
            --words {
                set words 1
            }
            --full-scale {
                set arguments [lassign $arguments text]
                set full_scale [number $text "--full-scale"]
            }
            default {
                if {[string index $argument 0] eq "-" || $path ne ""} {
                    error "unknown or extra argument \"$argument\"\n$usage"
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        error "no bitstream file\n$usage"
    }
    if {$points ne "" && $output eq ""} {
        error "--points without --spectrum\n$usage"
    }
    if {$words && $full_scale eq ""} {
        error "--words without --full-scale\n$usage"
    }
    if {!$words && $full_scale ne ""} {
        error "--full-scale without --words\n$usage"
    }

    if {$words} {
        set samples [read_words [resolve $path] $full_scale]
    } else {
        set samples [read_bits [resolve $path]]
    }
    set count [llength $samples]
    lassign [band_bins $count $rate $low $high] first last
    lassign [levels $samples] levels noise_bandwidth

    # The spectrum is written before the SNDR is judged, so that a failed
    # measurement can still be plotted and looked at.
    if {$output ne ""} {
        write_rows [resolve $output] [spectrum_rows $levels $rate $points]
    }
    set result [band_sndr $levels $noise_bandwidth $count $rate $first $last]

    set text [format "sndr_db = %.6g\n" [dict get $result sndr_db]]
    if {$tone} {
        append text [format "signal_bin = %d\nsignal_hz = %.6g\nsignal_dbfs = %.6g\n" \
            [dict get $result signal_bin] [dict get $result signal_hz] [dict get $result signal_dbfs]]
    }
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "spectrum.tcl: $message"
        exit 1
    }
    exit 0
}
