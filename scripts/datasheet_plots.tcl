# ---------------------------------------------------------------------------
# datasheet_plots.tcl  generates the datasheet's curves from bench runs
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/datasheet_plots.tcl RUNS DOC
# RUNS holds the signoff sim folders that `make plot` makes at tt. The PNGs
# in DOC are generated files; rerun `make plot` to renew them.
set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder measure.tcl]

proc run_file {runs bench name {folder ""}} {
    if {$folder eq ""} {
        set folder $bench
    }
    set path [file join $runs $folder spec $bench tt $name]
    if {![file isfile $path]} {
        error "no $path; run make plot"
    }
    return $path
}

proc write_columns {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plot {arguments} {
    global script_folder
    if {[catch {exec [info nameofexecutable] [file join $script_folder plot.tcl] {*}$arguments} message]} {
        error "plot.tcl: $message"
    }
}

lassign $argv runs doc
if {$runs eq "" || $doc eq ""} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUNS DOC"
    exit 1
}
set work [file join $runs curves]
file mkdir $work

# ---------------------------------------------------------------------------
# Output spectrum and SNDR against level, model
# ---------------------------------------------------------------------------
plot [list --out [file join $doc spectrum.png] --logx --xrange 1 128000 --yrange -160 0 \
    --title "Output spectrum, -6 dBFS at 89.8 Hz, model at tt (estimate)" \
    --xlabel "Frequency (Hz)" --ylabel "Level (dBFS)" \
    [run_file $runs sndr record.spectrum]:1:2:]

plot [list --out [file join $doc sndr_level.png] --xrange -80 0 --yrange 0 90 --legend bottomright \
    --title "SNDR in 4 to 500 Hz against input level, model at tt (estimate)" \
    --xlabel "Input level (dBFS)" --ylabel "SNDR (dB)" \
    [run_file $runs sweep sweep.txt sweep.tt]:1:2:]

# ---------------------------------------------------------------------------
# Trim transfer, schematic with the extracted OTA
# ---------------------------------------------------------------------------
set rows {}
set code 0
foreach {line_number fields} [measure::read_lines [run_file $runs calibration trim.txt]] {
    lassign $fields text offset
    lappend rows [list [expr 0b$text] $offset]
}
write_columns [file join $work trim.txt] [lsort -integer -index 0 $rows]
plot [list --out [file join $doc trim_transfer.png] --xrange 0 31 --legend topright \
    --title "Input-referred offset against trim code, tt" \
    --xlabel "Trim code" --ylabel "Offset (mV)" \
    [file join $work trim.txt]:1:2:]

# ---------------------------------------------------------------------------
# First-integrator settling, phase-2 step of 0.3 V
# ---------------------------------------------------------------------------
set period 3.90625e-6
set start [expr {7.5 * $period}]
set rows {}
foreach row [measure::read_rows [run_file $runs settling settle.txt] 2] {
    lassign $row time value
    if {$time >= $start - 50e-9 && $time <= $start + 1.5e-6} {
        lappend rows [list [expr {($time - $start) * 1e6}] $value]
    }
}
write_columns [file join $work settle.txt] $rows
plot [list --out [file join $doc settling.png] --xrange -0.05 1.5 --legend bottomright \
    --title "First integrator output, 0.3 V phase-2 step, tt" \
    --xlabel "Time from phase 2 (us)" --ylabel "Differential output (V)" \
    [file join $work settle.txt]:1:2:]

# ---------------------------------------------------------------------------
# First-integrator loop gain in both phases
# ---------------------------------------------------------------------------
set curves {}
foreach {copy label} {a "hold (phase 1)" b "integrate (phase 2)"} {
    set rows {}
    foreach row [measure::combine [run_file $runs stability dm_tv_$copy.txt] [run_file $runs stability dm_ti_$copy.txt]] {
        lassign $row frequency real imaginary
        lappend rows [list $frequency [expr {20 * log10(hypot($real, $imaginary))}]]
    }
    write_columns [file join $work loop_$copy.txt] $rows
    lappend curves [file join $work loop_$copy.txt]:1:2:$label
}
plot [list --out [file join $doc loop_gain.png] --logx --legend topright \
    --title "OTA1 differential loop gain, tt" \
    --xlabel "Frequency (Hz)" --ylabel "Loop gain (dB)" {*}$curves]
