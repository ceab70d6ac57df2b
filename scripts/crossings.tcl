# ---------------------------------------------------------------------------
# crossings.tcl  table of bench figures at the crossing corners
# ---------------------------------------------------------------------------

namespace eval crossings {
    variable usage {usage: tclsh scripts/crossings.tcl FILE [FILE ...]
Each FILE is the spec/values.csv of one signoff sim run, copied to BENCH.CORNER.csv, with the output of
that run beside it in BENCH.CORNER.log. Benches and corners are listed in the order of the files, and
figures are rounded to four digits. A row that was not met is marked *. A figure that a run did not give is shown as - and makes the exit status 1.}

    variable columns {row where value unit}
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc crossings::file_key {path} {
    set name [file tail $path]
    if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\.csv$} $name -> bench corner]} {
        error "$path: name is not BENCH.CORNER.csv"
    }
    return [list $bench $corner]
}

proc crossings::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    scan $text %lf value
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

# Rows of one run, as a list of row name, unit and value as printed.
proc crossings::read_values {path corner} {
    variable columns
    set lines [split [string trim [read_text $path]] \n]
    set header [split [string trim [lindex $lines 0]] ,]
    set index {}
    foreach column $columns {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            error "$path: no column \"$column\" in the header"
        }
        dict set index $column $position
    }

    set rows {}
    set seen {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $line_number: [llength $header] fields expected, [llength $fields] found"
        }
        foreach column $columns {
            set $column [lindex $fields [dict get $index $column]]
        }
        if {$where ne $corner} {
            error "$path line $line_number: run at \"$where\", not at $corner"
        }
        if {![is_number $value]} {
            error "$path line $line_number: value of $row is not a number: \"$value\""
        }
        if {[dict exists $seen $row]} {
            error "$path line $line_number: $row appears twice"
        }
        dict set seen $row 1
        lappend rows [list $row $unit $value]
    }
    return $rows
}

# Verdict of each row from the run's output, as "row NAME, VERDICT on ...".
proc crossings::read_verdicts {path} {
    set verdicts {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^row ([A-Za-z0-9_]+), ([a-z]+)[ :]} $line -> row verdict]} {
            dict set verdicts $row $verdict
        }
    }
    return $verdicts
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

# Returns the table text and the number of figures missing from it.
proc crossings::table {paths} {
    if {![llength $paths]} {
        error "no files"
    }

    # runs by bench and corner
    set benches {}
    set corners {}
    set runs {}
    foreach path $paths {
        lassign [file_key $path] bench corner
        if {[dict exists $runs $bench $corner]} {
            error "$path: second run of $bench at $corner"
        }
        set log [file rootname $path].log
        set verdicts [read_verdicts $log]
        set cells {}
        foreach row [read_values $path $corner] {
            lassign $row name unit value
            if {![dict exists $verdicts $name]} {
                error "$log: no verdict for row $name"
            }
            set mark [expr {[dict get $verdicts $name] eq "met" ? "" : "*"}]
            dict set cells $name [list $unit [format %.4g $value]$mark]
        }
        dict set runs $bench $corner $cells
        if {$bench ni $benches} {
            lappend benches $bench
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }

    # one line per row, a column per corner
    set missing 0
    set lines [list [list bench row unit {*}$corners]]
    foreach bench $benches {
        set names {}
        foreach corner $corners {
            if {![dict exists $runs $bench $corner]} {
                error "$bench has no run at $corner"
            }
            foreach name [dict keys [dict get $runs $bench $corner]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        if {![llength $names]} {
            lappend lines [list $bench - - {*}[lmap corner $corners {string cat -}]]
            incr missing [llength $corners]
            continue
        }
        foreach name $names {
            set unit ""
            set values {}
            foreach corner $corners {
                set cells [dict get $runs $bench $corner]
                if {[dict exists $cells $name]} {
                    lassign [dict get $cells $name] unit value
                    lappend values $value
                } else {
                    lappend values -
                    incr missing
                }
            }
            lappend lines [list $bench $name $unit {*}$values]
        }
    }
    return [list [format_table $lines] $missing]
}

proc crossings::format_table {lines} {
    set widths {}
    foreach line $lines {
        set column 0
        foreach field $line {
            set width [string length $field]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }

    set text ""
    foreach line $lines {
        set fields {}
        foreach field $line width $widths {
            lappend fields [format %-*s $width $field]
        }
        append text [string trimright [join $fields "  "]] \n
    }
    return $text
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr $crossings::usage
        exit 1
    }
    if {[catch {crossings::table $argv} result]} {
        puts stderr "crossings.tcl: $result"
        exit 1
    }
    lassign $result text missing
    puts -nonewline $text
    if {$missing} {
        puts stderr "crossings.tcl: figures missing: $missing"
        exit 1
    }
    exit 0
}
