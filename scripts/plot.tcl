# ---------------------------------------------------------------------------
# plot.tcl  generates line plots as PNG through ImageMagick
# ---------------------------------------------------------------------------

namespace eval plot {
    variable usage {usage: tclsh scripts/plot.tcl --out PNG [OPTION ...] CURVE [CURVE ...]
  --title TEXT         plot title
  --xlabel TEXT        x axis title
  --ylabel TEXT        y axis title
  --logx               logarithmic x axis
  --xrange LOW HIGH    x range, from the data when absent
  --yrange LOW HIGH    y range, from the data when absent
  --legend CORNER      topright, topleft, bottomright or bottomleft, topright when absent
  --size WIDTHxHEIGHT  picture size in pixels, 640x400 when absent
CURVE is FILE:XCOL:YCOL:LABEL, columns counted from 1. FILE holds whitespace-separated numbers, the
same count on every row. Blank rows and rows starting with # are skipped. A curve with an empty LABEL
has no legend entry. Lines are clipped at the plot frame, and points at x <= 0 are left out of a
logarithmic axis.}

    variable colours    {#1f5fa8 #c0392b #2a8a3e #d9822b #7d3c98 #6b4f2a}
    variable font       DejaVu-Sans
    variable font_size  12
    variable margins    {left 72 right 18 top 34 bottom 50}
    variable tick_size  5

    # Mean DejaVu Sans advance per unit of font size, to size the legend box
    # without measuring the text.
    variable char_width 0.6
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# numbers are read as the bench measurements read them
source [file join [file dirname [file normalize [info script]]] measure.tcl]
interp alias {} plot::number {} measure::number

proc plot::read_columns {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set columns ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$columns eq ""} {
            set columns [llength $fields]
        } elseif {[llength $fields] != $columns} {
            error "$path line $line_number: $columns columns expected, [llength $fields] found"
        }
        lappend rows [lmap field $fields {number $field "$path line $line_number"}]
    }
    if {![llength $rows]} {
        error "$path: no data"
    }
    return $rows
}

proc plot::parse_curve {text} {
    if {![regexp {^(.+?):([0-9]+):([0-9]+):(.*)$} $text -> path x_column y_column label]} {
        error "curve \"$text\" is not FILE:XCOL:YCOL:LABEL"
    }
    set rows [read_columns $path]
    set columns [llength [lindex $rows 0]]
    foreach column [list $x_column $y_column] {
        if {$column < 1 || $column > $columns} {
            error "$path: column $column asked for, the file has $columns"
        }
    }
    set points [lmap row $rows {
        list [lindex $row $x_column-1] [lindex $row $y_column-1]
    }]
    return [dict create path $path label $label points $points]
}

# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------

# Step of 1, 2 or 5 times a power of ten giving about COUNT intervals.
proc plot::linear_step {low high count} {
    set raw [expr {($high - $low) / double($count)}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw * 0.999} {
            return [expr {$factor * $power}]
        }
    }
}

proc plot::data_range {curves index logarithmic {low ""} {high ""}} {
    set minimum ""
    set maximum ""
    foreach curve $curves {
        foreach point [dict get $curve points] {
            lassign $point x y
            if {$logarithmic && $x <= 0} {
                continue
            }
            if {$low ne "" && ($x < $low || $x > $high)} {
                continue
            }
            set value [lindex $point $index]
            if {$minimum eq "" || $value < $minimum} {
                set minimum $value
            }
            if {$maximum eq "" || $value > $maximum} {
                set maximum $value
            }
        }
    }
    if {$minimum eq ""} {
        error "no point to plot"
    }
    return [list $minimum $maximum]
}

# Range widened to whole ticks, for an axis the data sets.
proc plot::round_range {low high logarithmic} {
    if {$logarithmic} {
        return [list [expr {10.0 ** floor(log10($low) + 1e-9)}] [expr {10.0 ** ceil(log10($high) - 1e-9)}]]
    }
    if {$high == $low} {
        set spread [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low  [expr {$low - $spread}]
        set high [expr {$high + $spread}]
    }
    set step [linear_step $low $high 5]
    return [list [expr {floor($low / $step + 1e-9) * $step}] [expr {ceil($high / $step - 1e-9) * $step}]]
}

# Ticks as value, label (empty for a minor tick) pairs.
proc plot::ticks {low high logarithmic} {
    set ticks {}
    if {!$logarithmic} {
        set step [linear_step $low $high 5]
        set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
        for {set index [expr {int(ceil($low / $step - 1e-9))}]} {$index * $step <= $high + 1e-9 * $step} {incr index} {
            set value [expr {$index * $step}]
            if {abs($value) < 1e-9 * $step} {
                set value 0.0
            }
            lappend ticks $value [format %.${decimals}f $value]
        }
        return $ticks
    }

    # Decades are labelled, and 2 and 5 as well when fewer than two decades
    # fall in the range.
    set first [expr {int(floor(log10($low) + 1e-9))}]
    set last  [expr {int(ceil(log10($high) - 1e-9))}]
    set decades [expr {int(floor(log10($high) + 1e-9)) - int(ceil(log10($low) - 1e-9)) + 1}]
    set labelled {1}
    if {$decades < 2} {
        set labelled {1 2 5}
    }
    for {set decade $first} {$decade <= $last} {incr decade} {
        foreach factor {1 2 3 4 5 6 7 8 9} {
            set value [expr {$factor * 10.0 ** $decade}]
            if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
                continue
            }
            set label ""
            if {$factor in $labelled} {
                regsub {e\+?(-?)0*([0-9])} [format %.6g $value] {e\1\2} label
            }
            lappend ticks $value $label
        }
    }
    return $ticks
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc plot::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Liang-Barsky clip of one segment to the frame; empty when it lies outside.
proc plot::clip {x0 y0 x1 y1 left top right bottom} {
    set start 0.0
    set end 1.0
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    foreach {p q} [list [expr {-$dx}] [expr {$x0 - $left}] $dx [expr {$right - $x0}] \
                        [expr {-$dy}] [expr {$y0 - $top}]  $dy [expr {$bottom - $y0}]] {
        if {$p == 0} {
            if {$q < 0} {
                return {}
            }
            continue
        }
        set ratio [expr {double($q) / $p}]
        if {$p < 0} {
            set start [expr {max($start, $ratio)}]
        } else {
            set end [expr {min($end, $ratio)}]
        }
        if {$start > $end} {
            return {}
        }
    }
    return [list [expr {$x0 + $start * $dx}] [expr {$y0 + $start * $dy}] \
                 [expr {$x0 + $end * $dx}]   [expr {$y0 + $end * $dy}]]
}

# Pixel polylines of one curve inside the frame. Within one pixel column
# only the first, lowest, highest and last points are kept, which leaves
# the drawn trace unchanged and keeps long spectra quick to draw.
proc plot::polylines {pixels frame} {
    lassign $frame left top right bottom
    set lines {}
    set current {}
    set previous {}
    foreach pixel $pixels {
        if {$pixel eq "" || $previous eq ""} {
            if {[llength $current] > 1} {
                lappend lines $current
            }
            set current {}
            set previous $pixel
            continue
        }
        set segment [clip {*}$previous {*}$pixel $left $top $right $bottom]
        set previous $pixel
        if {![llength $segment]} {
            if {[llength $current] > 1} {
                lappend lines $current
            }
            set current {}
            continue
        }
        lassign $segment x0 y0 x1 y1
        if {![llength $current] || [lindex $current end] ne [list $x0 $y0]} {
            if {[llength $current] > 1} {
                lappend lines $current
            }
            set current [list [list $x0 $y0]]
        }
        lappend current [list $x1 $y1]
    }
    if {[llength $current] > 1} {
        lappend lines $current
    }
    return [lmap line $lines {thin $line}]
}

proc plot::thin {line} {
    set kept {}
    set group {}
    set column ""
    foreach point $line {
        set here [expr {round([lindex $point 0])}]
        if {$here != $column} {
            lappend kept {*}[column_points $group]
            set group {}
            set column $here
        }
        lappend group $point
    }
    lappend kept {*}[column_points $group]
    return $kept
}

proc plot::column_points {group} {
    set last [expr {[llength $group] - 1}]
    if {$last < 4} {
        return $group
    }
    set lowest 1
    set highest 1
    for {set index 2} {$index < $last} {incr index} {
        set y [lindex $group $index 1]
        if {$y < [lindex $group $lowest 1]} {
            set lowest $index
        }
        if {$y > [lindex $group $highest 1]} {
            set highest $index
        }
    }
    return [lmap index [lsort -integer -unique [list 0 $lowest $highest $last]] {lindex $group $index}]
}

proc plot::text_width {text size} {
    variable char_width
    return [expr {[string length $text] * $size * $char_width}]
}

proc plot::render {options curves} {
    variable colours
    variable font
    variable font_size
    variable margins
    variable tick_size

    lassign [split [dict get $options size] x] width height
    set left   [dict get $margins left]
    set top    [dict get $margins top]
    set right  [expr {$width - [dict get $margins right]}]
    set bottom [expr {$height - [dict get $margins bottom]}]
    set logarithmic [dict get $options logx]

    # ranges
    set xrange [dict get $options xrange]
    if {![llength $xrange]} {
        set xrange [round_range {*}[data_range $curves 0 $logarithmic] $logarithmic]
    }
    lassign $xrange x_low x_high
    if {$x_high <= $x_low || ($logarithmic && $x_low <= 0)} {
        error "x range $x_low to $x_high is empty or does not suit the axis"
    }
    set yrange [dict get $options yrange]
    if {![llength $yrange]} {
        set yrange [round_range {*}[data_range $curves 1 $logarithmic $x_low $x_high] 0]
    }
    lassign $yrange y_low y_high
    if {$y_high <= $y_low} {
        error "y range $y_low to $y_high is empty"
    }

    # scale
    if {$logarithmic} {
        set x_origin [expr {log10($x_low)}]
        set x_scale  [expr {($right - $left) / (log10($x_high) - $x_origin)}]
    } else {
        set x_origin $x_low
        set x_scale  [expr {($right - $left) / double($x_high - $x_low)}]
    }
    set y_scale [expr {($bottom - $top) / double($y_high - $y_low)}]

    set mvg {}
    lappend mvg "viewbox 0 0 $width $height" \
        "fill white" "stroke none" "rectangle 0,0 $width,$height" \
        "font $font" "font-size $font_size" "stroke-antialias true" "text-antialias true"

    # grid and ticks
    set tick_lines {}
    set grid_lines {}
    set labels {}
    foreach {value label} [ticks $x_low $x_high $logarithmic] {
        set position [expr {$logarithmic ? log10($value) : $value}]
        set x [format %.1f [expr {$left + ($position - $x_origin) * $x_scale}]]
        set length [expr {$label eq "" ? $tick_size * 0.6 : $tick_size}]
        lappend tick_lines "line $x,$bottom $x,[expr {$bottom - $length}]"
        if {$label ne ""} {
            lappend grid_lines "line $x,$top $x,$bottom"
            lappend labels "text-anchor middle" "text $x,[expr {$bottom + $font_size + 4}] [quote $label]"
        }
    }
    foreach {value label} [ticks $y_low $y_high 0] {
        set y [format %.1f [expr {$bottom - ($value - $y_low) * $y_scale}]]
        lappend tick_lines "line $left,$y [expr {$left + $tick_size}],$y"
        lappend grid_lines "line $left,$y $right,$y"
        lappend labels "text-anchor end" "text [expr {$left - 5}],[expr {$y + $font_size * 0.35}] [quote $label]"
    }
    lappend mvg "fill none" "stroke #dddddd" "stroke-width 1" {*}$grid_lines \
        "stroke black" {*}$tick_lines "rectangle $left,$top $right,$bottom"

    # curves
    lappend mvg "stroke-width 1.2" "stroke-linejoin round"
    set index 0
    foreach curve $curves {
        set pixels {}
        foreach point [dict get $curve points] {
            lassign $point x y
            if {$logarithmic} {
                if {$x <= 0} {
                    lappend pixels {}
                    continue
                }
                set x [expr {log10($x)}]
            }
            lappend pixels [list [expr {$left + ($x - $x_origin) * $x_scale}] [expr {$bottom - ($y - $y_low) * $y_scale}]]
        }
        set lines [polylines $pixels [list $left $top $right $bottom]]
        if {![llength $lines]} {
            error "[dict get $curve path]: no point lies in the plotted range"
        }
        lappend mvg "stroke [lindex $colours [expr {$index % [llength $colours]}]]"
        foreach line $lines {
            lappend mvg "polyline [join [lmap point $line {format %.1f,%.1f {*}$point}] { }]"
        }
        incr index
    }

    # titles
    lappend mvg "stroke none" "fill black" {*}$labels "text-anchor middle"
    set middle [expr {($left + $right) / 2.0}]
    if {[dict get $options xlabel] ne ""} {
        lappend mvg "text $middle,[expr {$height - 10}] [quote [dict get $options xlabel]]"
    }
    if {[dict get $options title] ne ""} {
        lappend mvg "font-size [expr {$font_size + 2}]" \
            "text $middle,[expr {$top - 12}] [quote [dict get $options title]]" "font-size $font_size"
    }
    if {[dict get $options ylabel] ne ""} {
        lappend mvg "push graphic-context" "translate [expr {$font_size + 4}],[expr {($top + $bottom) / 2.0}]" \
            "rotate -90" "text 0,0 [quote [dict get $options ylabel]]" "pop graphic-context"
    }

    # legend
    set entries {}
    set index 0
    foreach curve $curves {
        if {[dict get $curve label] ne ""} {
            lappend entries [dict get $curve label] [lindex $colours [expr {$index % [llength $colours]}]]
        }
        incr index
    }
    if {[llength $entries]} {
        set widest 0
        foreach {label colour} $entries {
            set widest [expr {max($widest, [text_width $label $font_size])}]
        }
        set row_height [expr {$font_size + 6}]
        set box_width  [expr {round($widest + 40)}]
        set box_height [expr {[llength $entries] / 2 * $row_height + 8}]
        set x [expr {$left + 8}]
        if {[string match *right [dict get $options legend]]} {
            set x [expr {$right - 8 - $box_width}]
        }
        set y [expr {$top + 8}]
        if {[string match bottom* [dict get $options legend]]} {
            set y [expr {$bottom - 8 - $box_height}]
        }
        lappend mvg "fill white" "stroke #888888" "stroke-width 1" \
            "rectangle $x,$y [expr {$x + $box_width}],[expr {$y + $box_height}]" "text-anchor start"
        set row_y [expr {$y + 4 + $row_height / 2.0}]
        foreach {label colour} $entries {
            lappend mvg "fill none" "stroke $colour" "stroke-width 2" \
                "line [expr {$x + 6}],$row_y [expr {$x + 28}],$row_y" \
                "stroke none" "fill black" "text [expr {$x + 34}],[expr {$row_y + $font_size * 0.35}] [quote $label]"
            set row_y [expr {$row_y + $row_height}]
        }
    }
    return [join $mvg \n]\n
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc plot::write_png {mvg path} {
    if {[auto_execok magick] eq ""} {
        error "magick not found"
    }
    set channel [file tempfile drawing .mvg]
    puts -nonewline $channel $mvg
    close $channel

    # ImageMagick's policy here forbids @file arguments, so the drawing is
    # read through the mvg: coder instead.
    file delete -force $path
    set failed [catch {exec magick mvg:$drawing -strip -define png:compression-level=9 $path} message]
    file delete $drawing
    if {$failed} {
        error "magick failed: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        error "magick wrote no $path"
    }
}

proc plot::main {arguments} {
    variable usage
    set options [dict create out "" title "" xlabel "" ylabel "" logx 0 xrange {} yrange {} \
        legend topright size 640x400]
    set specifications {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --out - --title - --xlabel - --ylabel - --legend - --size {
                if {![llength $arguments]} {
                    error "$argument needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $argument 2 end] $value
            }
            --logx {
                dict set options logx 1
            }
            --xrange - --yrange {
                if {[llength $arguments] < 2} {
                    error "$argument needs LOW and HIGH\n$usage"
                }
                set arguments [lassign $arguments low high]
                dict set options [string range $argument 2 end] \
                    [list [number $low "$argument LOW"] [number $high "$argument HIGH"]]
            }
            default {
                if {[string match --* $argument]} {
                    error "unknown option \"$argument\"\n$usage"
                }
                lappend specifications $argument
            }
        }
    }
    if {[dict get $options out] eq ""} {
        error "no --out file\n$usage"
    }
    if {![llength $specifications]} {
        error "no curve\n$usage"
    }
    if {[dict get $options legend] ni {topright topleft bottomright bottomleft}} {
        error "legend corner \"[dict get $options legend]\" is not topright, topleft, bottomright or bottomleft"
    }
    if {![regexp {^([0-9]+)x([0-9]+)$} [dict get $options size] -> width height] || $width < 200 || $height < 150} {
        error "size \"[dict get $options size]\" is not WIDTHxHEIGHT of at least 200x150"
    }

    set curves [lmap specification $specifications {parse_curve $specification}]
    write_png [render $options $curves] [dict get $options out]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "plot.tcl: $message"
        exit 1
    }
    exit 0
}
