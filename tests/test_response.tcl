# ---------------------------------------------------------------------------
# test_response.tcl  tests of the impulse-response measurement
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts response.tcl]
source $script

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary response-test-[pid]]
file delete -force $work
file mkdir $work

set pi   [expr {acos(-1)}]
set rate 256000.0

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

proc write_values {name values} {
    return [write_text $name "[join $values \n]\n"]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +- $tolerance"
}

# Front end: status, stdout, stderr
proc front_end {arguments} {
    set output [file join $::work front_end.out]
    set errors [file join $::work front_end.err]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $output] [read_text $errors]]
}

proc front_end_fails {arguments reason} {
    lassign [front_end $arguments] status output errors
    if {$status != 0 && $output eq "" && [string match "response.tcl: *$reason*" $errors]} {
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

# A moving average of LENGTH taps of value SCALE / LENGTH has the gain
# |sin(pi f LENGTH / fs) / (LENGTH sin(pi f / fs))|.
proc average_gain {length frequency} {
    set angle [expr {$::pi * $frequency / $::rate}]
    return [expr {abs(sin($length * $angle) / ($length * sin($angle)))}]
}

# Three taps -a, 1 + 2a, -a rise as 1 + 2a (1 - cos(2 pi f / fs)).
proc sharpen_gain {a frequency} {
    return [expr {1.0 + 2.0 * $a * (1.0 - cos(2.0 * $::pi * $frequency / $::rate))}]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# A 256-tap average droops 3.92 dB at 500 Hz, and from 1500 Hz up its
# largest gain is at 1500 Hz, past the first side lobe's peak at 1430 Hz.
test figures-1.1 {moving average gives its closed-form ripple and stopband} -body {
    set path [write_values average.txt [lrepeat 256 4.0]]
    set result [figures [lindex [front_end [list --full-scale 1024 $path]] 1]]
    list [near [dict get $result dc_gain] 1.0 1e-9] \
         [near [dict get $result ripple_db] [expr {-20.0 * log10([average_gain 256 500.0])}] 1e-6] \
         [near [dict get $result stop_db] [expr {-20.0 * log10([average_gain 256 1500.0])}] 1e-3]
} -result {ok ok ok}

test figures-1.2 {rising passband reads as positive ripple and gain in the stopband as negative attenuation} -body {
    set a 1000.0
    set result [response::figures [list [expr {-$a}] [expr {1.0 + 2.0 * $a}] [expr {-$a}]] 1.0 $rate 500.0 1500.0]
    list [near [dict get $result ripple_db] [expr {20.0 * log10([sharpen_gain $a 500.0])}] 1e-6] \
         [near [dict get $result stop_db] [expr {-20.0 * log10([sharpen_gain $a [expr {$rate / 2.0}]])}] 1e-6]
} -result {ok ok}

test figures-1.3 {droop and rise of unequal size give the larger, in both orders} -body {
    set droop [response::figures [lrepeat 256 1.0] 256.0 $rate 500.0 1500.0]
    set rise  [response::figures {-1000.0 2001.0 -1000.0} 1.0 $rate 500.0 1500.0]
    set small_rise [response::figures {-10.0 21.0 -10.0} 1.0 $rate 500.0 1500.0]
    list [near [dict get $droop ripple_db] 3.922 0.001] \
         [near [dict get $rise ripple_db] 1.218 0.001] \
         [near [dict get $small_rise ripple_db] [expr {20.0 * log10([sharpen_gain 10.0 500.0])}] 1e-9]
} -result {ok ok ok}

test figures-1.4 {a factor of 2 shows in the DC gain and not in the shape} -body {
    set result [response::figures [lrepeat 256 8.0] 1024.0 $rate 500.0 1500.0]
    list [near [dict get $result dc_gain] 2.0 1e-9] \
         [near [dict get $result ripple_db] [expr {-20.0 * log10([average_gain 256 500.0])}] 1e-6]
} -result {ok ok}

test figures-2.1 {a swapped sign fails} -body {
    response::figures [lrepeat 256 -4.0] 1024.0 $rate 500.0 1500.0
} -returnCodes error -match glob -result {*positive DC gain expected*}

test figures-2.2 {bands that do not fit the rate fail} -body {
    response::figures [lrepeat 16 1.0] 16.0 2000.0 500.0 1500.0
} -returnCodes error -match glob -result {*do not fit*}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test command-1.1 {figures print in order} -body {
    set path [write_values short.txt [lrepeat 32 1.0]]
    lassign [front_end [list --full-scale 32 $path]] status output
    list $status [dict keys [figures $output]]
} -result {0 {dc_gain ripple_db stop_db}}

test command-2.1 {missing file fails} -body {
    front_end_fails [list --full-scale 1 [file join $work absent.txt]] "no such file"
} -result ok

test command-2.2 {garbled line fails} -body {
    set path [write_text garbled.txt "1.0\n2.0 3.0\n1.0\n"]
    front_end_fails [list --full-scale 1 $path] "line 2"
} -result ok

test command-2.3 {text in place of a number fails} -body {
    set path [write_text text.txt "1.0\nnan\n1.0\n"]
    front_end_fails [list --full-scale 1 $path] "not a number"
} -result ok

test command-2.4 {empty file fails} -body {
    set path [write_text empty.txt ""]
    front_end_fails [list --full-scale 1 $path] "empty file"
} -result ok

test command-2.5 {missing full scale or file fails} -body {
    set path [write_values plain.txt [lrepeat 32 1.0]]
    list [front_end_fails [list $path] "no --full-scale"] \
         [front_end_fails {--full-scale 1} "no response file"] \
         [front_end_fails [list --full-scale 1 --window $path] "unknown or extra argument"]
} -result {ok ok ok}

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
