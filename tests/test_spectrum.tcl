# ---------------------------------------------------------------------------
# test_spectrum.tcl  tests of the bitstream SNDR measurement
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts spectrum.tcl]
source $script

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary spectrum-test-[pid]]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]

# A 1024-point record at 4 kHz has the bin spacing of the full 65,536-point
# record at 256 kHz (3.90625 Hz), so its band holds the same bins 2 to 128.
set short_count 1024
set short_rate  4000.0

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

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

proc write_bits {name bits {one 1} {zero -1}} {
    set text ""
    foreach bit $bits {
        append text [expr {$bit > 0 ? $one : $zero}] \n
    }
    return [write_text $name $text]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +- $tolerance"
}

proc decibels {ratio} {
    return [expr {10.0 * log10($ratio)}]
}

# Sum of sines, each a bin (may be fractional) and an amplitude, plus DC.
proc tones {count components {offset 0.0}} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value $offset
        foreach {bin amplitude} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $bin * $index / $count)}]
        }
        lappend samples $value
    }
    return $samples
}

# +1 for the first HIGH samples of every PERIOD, -1 for the rest.
proc pulse_bits {count period high} {
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {$index % $period < $high ? 1 : -1}]
    }
    return $bits
}

# Amplitude of harmonic M of that pulse wave, from its exact DFT.
proc pulse_harmonic {period high harmonic} {
    return [expr {4.0 / $period * abs(sin($::pi * $harmonic * $high / $period)) / sin($::pi * $harmonic / $period)}]
}

# A coherent tone puts 1, 1/4 and 1/4 of its squared amplitude into its bin
# and the two beside it. Harmonics 1 to 4 of a 32-sample period fall on bins
# 32, 64, 96 and 128 of a 1024-point record, and bin 129 lies above 500 Hz.
proc pulse_expected {period high} {
    set squares [lmap harmonic {1 2 3 4} {expr {[pulse_harmonic $period $high $harmonic] ** 2}}]
    lassign $squares first second third fourth
    set noise [expr {1.5 * $second + 1.5 * $third + 1.25 * $fourth}]
    return [list [decibels [expr {1.5 * $first / $noise}]] [decibels $first]]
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

proc front_end_fails {arguments directory reason} {
    lassign [front_end $arguments $directory] status output errors
    if {$status != 0 && $output eq "" && [string match "spectrum.tcl: *$reason*" $errors]} {
        return ok
    }
    return "status $status, stdout \"$output\", stderr \"$errors\""
}

proc figures {text} {
    set result {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            error "unexpected line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# ---------------------------------------------------------------------------
# Transform
# ---------------------------------------------------------------------------

test fft-1.1 {impulse gives a flat transform} -body {
    set impulse [lrepeat 8 0.0]
    lset impulse 0 1.0
    lassign [spectrum::fft $impulse [lrepeat 8 0.0]] real imaginary
    list $real $imaginary
} -result [list [lrepeat 8 1.0] [lrepeat 8 0.0]]

test fft-1.2 {sine on bin 3 of 16 gives -j N/2 at bin 3 and +j N/2 at bin 13} -body {
    lassign [spectrum::fft [tones 16 {3 1.0}] [lrepeat 16 0.0]] real imaginary
    set result {}
    for {set bin 0} {$bin < 16} {incr bin} {
        set expected [expr {$bin == 3 ? -8.0 : ($bin == 13 ? 8.0 : 0.0)}]
        if {abs([lindex $real $bin]) > 1e-12 || abs([lindex $imaginary $bin] - $expected) > 1e-12} {
            lappend result "bin $bin: [lindex $real $bin] [lindex $imaginary $bin]"
        }
    }
    set result
} -result {}

test fft-1.3 {complex 32-point sequence matches a direct DFT} -body {
    set count 32
    set real {}
    set imaginary {}
    for {set index 0} {$index < $count} {incr index} {
        lappend real      [expr {sin(0.37 * $index * $index) + 0.1 * $index}]
        lappend imaginary [expr {cos(1.3 * $index) - 0.05 * $index}]
    }
    lassign [spectrum::fft $real $imaginary] fast_real fast_imaginary
    set worst 0.0
    for {set bin 0} {$bin < $count} {incr bin} {
        set sum_real 0.0
        set sum_imaginary 0.0
        for {set index 0} {$index < $count} {incr index} {
            set angle [expr {-2.0 * $::pi * $bin * $index / $count}]
            set x [lindex $real $index]
            set y [lindex $imaginary $index]
            set sum_real      [expr {$sum_real + $x * cos($angle) - $y * sin($angle)}]
            set sum_imaginary [expr {$sum_imaginary + $x * sin($angle) + $y * cos($angle)}]
        }
        set worst [expr {max($worst, abs($sum_real - [lindex $fast_real $bin]), abs($sum_imaginary - [lindex $fast_imaginary $bin]))}]
    }
    near $worst 0 1e-9
} -result ok

test fft-2.1 {length that is not a power of two fails} -body {
    spectrum::fft [lrepeat 12 0.0] [lrepeat 12 0.0]
} -returnCodes error -match glob -result {*power of two*}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

test level-1.1 {full-scale sine reads 0 dBFS in its bin and -6.02 dBFS beside it} -body {
    lassign [spectrum::levels [tones $short_count {32 1.0}]] levels bandwidth
    list [near [decibels [lindex $levels 32]] 0.0 1e-9] \
         [near [decibels [lindex $levels 31]] -6.0206 1e-4] \
         [near [decibels [lindex $levels 33]] -6.0206 1e-4] \
         [near $bandwidth 1.5 1e-12]
} -result {ok ok ok ok}

test level-1.2 {sine of half amplitude reads -6.02 dBFS} -body {
    dict get [spectrum::sndr [tones $short_count {32 0.5 100 1e-3}] $short_rate] signal_dbfs
} -match glob -result {-6.020*}

test level-1.3 {DC stays in bins 0 and 1} -body {
    lassign [spectrum::levels [tones $short_count {} 0.5]] levels
    list [near [lindex $levels 0] 0.25 1e-12] [near [lindex $levels 1] 0.25 1e-12] [near [lindex $levels 2] 0 1e-20]
} -result {ok ok ok}

test level-1.4 {tone 0.3 bin off its bin keeps its level within 0.005 dB} -body {
    set result [spectrum::sndr [tones $short_count {32.3 0.5}] $short_rate]
    list [dict get $result signal_bin] [near [dict get $result signal_dbfs] -6.0206 0.005]
} -result {32 ok}

# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------

test band-1.1 {4 to 500 Hz holds bins 2 to 128 at full length and at the short length} -body {
    list [spectrum::band_bins 65536 256000 4 500] [spectrum::band_bins $short_count $short_rate 4 500]
} -result {{2 128} {2 128}}

test band-1.2 {edges on a bin are included} -body {
    spectrum::band_bins 65536 256000 7.8125 496.09375
} -result {2 127}

test band-2.1 {band above half the sample rate fails} -body {
    spectrum::band_bins 1024 4000 4 2001
} -returnCodes error -match glob -result {*does not lie within*}

test band-2.2 {reversed band fails} -body {
    spectrum::band_bins 1024 4000 500 4
} -returnCodes error -match glob -result {*does not lie within*}

test band-2.3 {zero sample rate fails} -body {
    spectrum::band_bins 1024 0 4 500
} -returnCodes error -match glob -result {*not positive*}

# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

# Signal 0.5 on bin 32. In the band: 2e-3 on bins 2, 100 and 128, which give
# 1.25, 1.5 and 1.25 times their square because bins 1 and 129 lie outside.
# Outside: DC 0.1 (bins 0 and 1) and 0.05 on bin 131.
test sndr-1.1 {known tones in and out of the band} -body {
    set samples [tones $short_count {32 0.5 2 2e-3 100 2e-3 128 2e-3 131 0.05} 0.1]
    set result [spectrum::sndr $samples $short_rate]
    set expected [decibels [expr {1.5 * 0.25 / (4.0 * 4e-6)}]]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] $expected 0.01] \
         [near [dict get $result signal_hz] 125.0 1e-9]
} -result {32 ok ok}

test sndr-1.2 {larger tone first} -body {
    set result [spectrum::sndr [tones $short_count {20 0.5 80 0.05}] $short_rate]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] 20.0 0.001]
} -result {20 ok}

test sndr-1.3 {larger tone second} -body {
    set result [spectrum::sndr [tones $short_count {20 0.05 80 0.5}] $short_rate]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] 20.0 0.001]
} -result {80 ok}

test sndr-1.4 {larger tone above the band is ignored} -body {
    set result [spectrum::sndr [tones $short_count {40 0.1 60 0.01 300 0.8}] $short_rate]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] 20.0 0.001]
} -result {40 ok}

test sndr-1.5 {default rate and band at full length} -body {
    set result [spectrum::sndr [tones 65536 {64 0.5 96 5e-4}]]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] 60.0 0.001]
} -result {64 ok}

test sndr-1.6 {tone half-way between two bins is one tone at its level} -body {
    set result [spectrum::sndr [tones $short_count {32.5 0.5}] $short_rate]
    near [dict get $result signal_dbfs] -6.0206 0.005
} -result ok

test sndr-2.1 {tone within two bins of the band edge fails} -body {
    spectrum::sndr [tones $short_count {127 0.5 40 1e-3}] $short_rate
} -returnCodes error -match glob -result {*bin 127*within 2 bins of the band edge*}

test sndr-2.2 {two tones at one level fail} -body {
    spectrum::sndr [tones $short_count {40 0.25 80 0.25}] $short_rate
} -returnCodes error -match glob -result {*share the largest level*}

test sndr-2.3 {silence fails} -body {
    spectrum::sndr [lrepeat $short_count 0.0] $short_rate
} -returnCodes error -match glob -result {*no signal*}

test sndr-2.4 {band too narrow for a tone and its noise fails} -body {
    spectrum::sndr [tones $short_count {32 0.5}] $short_rate 110 130
} -returnCodes error -match glob -result {*too few*}

# ---------------------------------------------------------------------------
# Bitstream files
# ---------------------------------------------------------------------------

set pattern {1 -1 -1 1 1 1 -1 1}

test read-1.1 {+1/-1 and 1/0 codings read alike} -body {
    list [spectrum::read_bits [write_bits bits_signed.txt $pattern +1 -1]] \
         [spectrum::read_bits [write_bits bits_binary.txt $pattern 1 0]]
} -result [list {1.0 -1.0 -1.0 1.0 1.0 1.0 -1.0 1.0} {1.0 -1.0 -1.0 1.0 1.0 1.0 -1.0 1.0}]

test read-1.2 {1 without a sign and surrounding blanks are read} -body {
    spectrum::read_bits [write_text bits_loose.txt " 1\n-1 \n1\r\n+1"]
} -result {1.0 -1.0 1.0 1.0}

test read-2.1 {missing file fails} -body {
    spectrum::read_bits [file join $work bits_absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test read-2.2 {empty file fails} -body {
    spectrum::read_bits [write_text bits_empty.txt ""]
} -returnCodes error -match glob -result {*empty file*}

test read-2.3 {garbled lines fail} -body {
    lmap line {2 1.0 x {1 0} -0 {}} {
        set path [write_text bits_garbled.txt "1\n-1\n$line\n1\n"]
        if {[catch {spectrum::read_bits $path} message] && [string match "*line 3: *is not 1, 0, +1 or -1" $message]} {
            set line ok
        } else {
            set message
        }
    }
} -result {ok ok ok ok ok ok}

test read-2.4 {two codings in one file fail} -body {
    spectrum::read_bits [write_text bits_mixed.txt "1\n0\n1\n-1\n"]
} -returnCodes error -match glob -result {*0 on line 2 and -1 on line 4*}

test read-2.5 {length that is not a power of two fails} -body {
    spectrum::read_bits [write_bits bits_odd.txt [lrepeat 1000 1]]
} -returnCodes error -match glob -result {*1000 samples, not a power of two*}

test read-2.6 {single sample fails} -body {
    spectrum::read_bits [write_text bits_single.txt "1\n"]
} -returnCodes error -match glob -result {*1 samples, not a power of two*}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Pulse wave of 12 in 32 samples: fundamental at 125 Hz, harmonics 2 to 4 in
# the band, DC of -0.25.
set short_bits [write_bits pulse_short.txt [pulse_bits $short_count 32 12]]
lassign [pulse_expected 32 12] pulse_sndr pulse_dbfs

test command-1.1 {pulse wave at full length and the default rate} -body {
    write_bits pulse_full.txt [pulse_bits 65536 2048 768]
    lassign [pulse_expected 2048 768] expected_sndr expected_dbfs
    lassign [front_end {--tone pulse_full.txt} $work] status output errors
    set result [figures $output]
    list $status $errors [dict keys $result] \
         [near [dict get $result sndr_db] $expected_sndr 0.001] \
         [dict get $result signal_bin] [near [dict get $result signal_hz] 125 0.001] \
         [near [dict get $result signal_dbfs] $expected_dbfs 0.001]
} -result {0 {} {sndr_db signal_bin signal_hz signal_dbfs} ok 32 ok ok}

test command-1.2 {short record with its rate prints SNDR alone} -body {
    lassign [front_end [list --fs $short_rate $short_bits]] status output
    set result [figures $output]
    list $status [dict keys $result] [near [dict get $result sndr_db] $pulse_sndr 0.001]
} -result {0 sndr_db ok}

test command-1.3 {band option moves the upper edge} -body {
    lassign [front_end [list --fs $short_rate --band 4 1000 $short_bits]] status output
    set wide [dict get [figures $output] sndr_db]
    set noise 0.0
    foreach harmonic {2 3 4 5 6 7} {
        set noise [expr {$noise + 1.5 * [pulse_harmonic 32 12 $harmonic] ** 2}]
    }
    set noise [expr {$noise + 1.25 * [pulse_harmonic 32 12 8] ** 2}]
    near $wide [decibels [expr {1.5 * [pulse_harmonic 32 12 1] ** 2 / $noise}]] 0.001
} -result ok

test command-1.4 {whole spectrum, every bin} -body {
    set output [file join $work spectrum_all.txt]
    lassign [front_end [list --fs $short_rate --spectrum $output $short_bits]] status
    set rows [split [string trim [read_text $output]] \n]
    lassign [lindex $rows 32] frequency level
    list $status [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] $frequency \
         [near $level $pulse_dbfs 0.001]
} -result {0 513 0 2000 125 ok}

test command-1.5 {decimated spectrum keeps the tones and rises in frequency} -body {
    front_end [list --fs $short_rate --spectrum spectrum_some.txt --points 60 pulse_short.txt] $work
    set rows [split [string trim [read_text [file join $work spectrum_some.txt]]] \n]
    set rising 1
    set previous 0
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            set rising 0
        }
        set previous [lindex $row 0]
    }
    set tone [lsearch -inline -index 0 -real $rows 125]
    list [expr {[llength $rows] <= 60 && [llength $rows] > 30}] $rising [lindex $rows 0 0] \
         [lindex $rows end 0] [near [lindex $tone 1] $pulse_dbfs 0.001]
} -result {1 1 3.90625 1875 ok}

test command-1.6 {1/0 file named in SIGNOFF_DIR} -body {
    write_bits pulse_binary.txt [pulse_bits $short_count 32 12] 1 0
    lassign [front_end [list --fs $short_rate pulse_binary.txt] $work] status output
    list $status [near [dict get [figures $output] sndr_db] $pulse_sndr 0.001]
} -result {0 ok}

test command-1.7 {sourcing from another program runs no front end} -body {
    set driver [write_text driver.tcl "source [list $script]\nputs \[spectrum::band_bins 1024 4000 4 500\]\n"]
    exec [info nameofexecutable] $driver
} -result {2 128}

test command-2.1 {missing file fails} -body {
    front_end_fails {bits_absent.txt} $work "no such file"
} -result ok

test command-2.2 {garbled file fails} -body {
    write_text bits_garbled.txt "1\n-1\nx\n1\n"
    front_end_fails {bits_garbled.txt} $work "line 3"
} -result ok

test command-2.3 {length that is not a power of two fails} -body {
    write_bits bits_odd.txt [lrepeat 1000 1]
    front_end_fails {bits_odd.txt} $work "not a power of two"
} -result ok

test command-2.4 {empty file fails} -body {
    write_text bits_empty.txt ""
    front_end_fails {bits_empty.txt} $work "empty file"
} -result ok

test command-2.5 {undecided SNDR prints nothing and still writes the spectrum} -body {
    write_bits square_edge.txt [pulse_bits $short_count 8 4]
    set output [file join $work spectrum_edge.txt]
    file delete $output
    list [front_end_fails [list --fs $short_rate --spectrum $output square_edge.txt] $work "band edge"] \
         [llength [split [string trim [read_text $output]] \n]]
} -result {ok 513}

test command-2.6 {bad options fail} -body {
    list [front_end_fails {} "" "no bitstream file"] \
         [front_end_fails {--fs 4k pulse_short.txt} $work "not a number"] \
         [front_end_fails {--window pulse_short.txt} $work "unknown or extra argument"] \
         [front_end_fails {pulse_short.txt pulse_short.txt} $work "unknown or extra argument"] \
         [front_end_fails {--points 10 pulse_short.txt} $work "without --spectrum"] \
         [front_end_fails {--spectrum out.txt --points 0 pulse_short.txt} $work "not a positive whole number"] \
         [front_end_fails {--band 4 pulse_short.txt} $work "not a number"]
} -result {ok ok ok ok ok ok ok}

# ---------------------------------------------------------------------------
# Words
# ---------------------------------------------------------------------------

# 512 words at 2 kS/s have the bins of the bitstream's record. A half-scale
# tone on bin 23 against two tones of 0.5e-3 / sqrt(2) at bins 60 and 90
# gives 60 dB, with the words rounded at a full scale of 2^20.
set word_count 512
set word_rate  2000.0
set word_scale 1048576

proc write_words {name components} {
    set text ""
    foreach sample [tones $::word_count $components] {
        append text [expr {round($sample * $::word_scale)}] \n
    }
    return [write_text $name $text]
}

set noise_amplitude [expr {0.5e-3 / sqrt(2.0)}]
write_words words_tone.txt [list 23 0.5 60 $noise_amplitude 90 $noise_amplitude]
write_words words_loud.txt [list 23 0.5 60 [expr {2.0 * $noise_amplitude}] 90 [expr {2.0 * $noise_amplitude}]]

test words-1.1 {half-scale tone against known noise gives 60 dB at -6.02 dBFS} -body {
    lassign [front_end [list --words --full-scale $word_scale --fs $word_rate --tone words_tone.txt] $work] status output
    set result [figures $output]
    list $status [near [dict get $result sndr_db] 60.0 0.05] \
         [near [dict get $result signal_dbfs] [decibels 0.25] 0.05] [dict get $result signal_bin]
} -result {0 ok ok 23}

test words-1.2 {noise twice as large reads 6.02 dB lower} -body {
    set result [figures [lindex [front_end [list --words --full-scale $word_scale --fs $word_rate words_loud.txt] $work] 1]]
    near [dict get $result sndr_db] [expr {60.0 - [decibels 4.0]}] 0.05
} -result ok

test words-1.3 {full scale given at half reads the tone 6.02 dB louder} -body {
    set result [figures [lindex [front_end [list --words --full-scale [expr {$word_scale / 2}] --fs $word_rate --tone words_tone.txt] $work] 1]]
    near [dict get $result signal_dbfs] [expr {[decibels 0.25] + [decibels 4.0]}] 0.05
} -result ok

test words-2.1 {missing words file fails} -body {
    front_end_fails [list --words --full-scale $word_scale --fs $word_rate words_absent.txt] $work "no such file"
} -result ok

test words-2.2 {garbled word fails} -body {
    set text [read_text [file join $work words_tone.txt]]
    set lines [split $text \n]
    lset lines 2 "12.5"
    write_text words_fraction.txt [join $lines \n]
    lset lines 2 "12 13"
    write_text words_pair.txt [join $lines \n]
    list [front_end_fails [list --words --full-scale $word_scale --fs $word_rate words_fraction.txt] $work "line 3"] \
         [front_end_fails [list --words --full-scale $word_scale --fs $word_rate words_pair.txt] $work "line 3"]
} -result {ok ok}

test words-2.3 {short, empty or unscaled words fail} -body {
    set lines [lrange [split [read_text [file join $work words_tone.txt]] \n] 0 499]
    write_text words_short.txt [join $lines \n]
    write_text words_empty.txt ""
    list [front_end_fails [list --words --full-scale $word_scale --fs $word_rate words_short.txt] $work "not a power of two"] \
         [front_end_fails [list --words --full-scale $word_scale --fs $word_rate words_empty.txt] $work "empty file"] \
         [front_end_fails [list --words --fs $word_rate words_tone.txt] $work "without --full-scale"] \
         [front_end_fails [list --full-scale $word_scale words_tone.txt] $work "without --words"] \
         [front_end_fails [list --words --full-scale 0 --fs $word_rate words_tone.txt] $work "not positive"]
} -result {ok ok ok ok ok}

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
