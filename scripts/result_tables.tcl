# ---------------------------------------------------------------------------
# result_tables.tcl  generates the results tables of README and datasheet
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/result_tables.tcl SIGNOFF_BUILD [PREVIOUS_README]
# SIGNOFF_BUILD is the build/signoff folder of one `make check`. The script
# writes doc/characteristics.rst and the table between the results markers
# of README.md, both from the same values.csv files. Given the README of an
# earlier version, it also writes the change table between its markers.

set root [file dirname [file dirname [file normalize [info script]]]]

# Where each figure of the modulator's configuration comes from. The drawn
# cells are simulated from their extracted layouts in every bench that holds
# them, and each drawn cell's own configuration simulates only its layout.
set drawn "extracted OTA, array, comparator and trim DAC, schematic elsewhere"
set sources [dict create \
    modulator   $drawn \
    trimsign    $drawn \
    settling    $drawn \
    stability   $drawn \
    powerup     $drawn \
    integrator  "extracted OTA and trim DAC, schematic elsewhere" \
    trim        "extracted OTA and trim DAC, schematic elsewhere" \
    noise       "extracted OTA and trim DAC, .noise estimate" \
    clockgen    "extracted comparator as load, schematic elsewhere" \
    comparator  "extracted comparator" \
    switches    "schematic" \
    sndr        "model, noise an estimate" \
    logic       "logic simulation around the model" \
    flow        "routed layout of the logic"]
set model_figures      {calibration.residual_mv}
set filter_figures     {sndr.filter_ripple_db sndr.filter_stop_db}
set words_figures      {sndr.words_loss_db sndr.words_dc_error_pct}
set agreement_figures  {modulator.mean_error}
set transistor_figures {calibration.step_max_mv}
set cornerless         {logic flow}

# ---------------------------------------------------------------------------
# Rows and their limits
# ---------------------------------------------------------------------------

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# [[spec]] tables of a configuration, as dicts of their plain keys
proc spec_rows {path} {
    set rows {}
    foreach block [lrange [split [string map {"\[\[" "\x01\[\["} [read_text $path]] \x01] 1 end] {
        if {![string match {\[\[spec\]\]*} $block]} {
            continue
        }
        set row [dict create]
        foreach line [split $block \n] {
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*$} $line -> key value]} {
                dict set row $key $value
            }
        }
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$path: a \[\[spec\]\] without name or figure"
        }
        lappend rows $row
    }
    return $rows
}

# values.csv: row,where,value,unit,netlist
proc read_values {path} {
    set values [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header"
    }
    foreach line [lrange $lines 1 end] {
        # the where field may be quoted, with commas inside
        set fields {}
        foreach {- quoted plain} [regexp -all -inline {(?:^|,)(?:"([^"]*)"|([^,]*))} $line] {
            lappend fields [expr {$quoted ne "" ? $quoted : $plain}]
        }
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: unreadable line \"$line\""
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

proc figure {value} {
    if {abs($value) >= 10} {
        return [format %.1f $value]
    }
    return [format %.3g $value]
}

# The worst value is the one with the least margin to its limits.
proc worst {row pairs} {
    set best ""
    foreach pair $pairs {
        lassign $pair where value
        set margin 1e300
        if {[dict exists $row min]} {
            set margin [expr {min($margin, $value - [dict get $row min])}]
        }
        if {[dict exists $row max]} {
            set margin [expr {min($margin, [dict get $row max] - $value)}]
        }
        if {$best eq "" || $margin < [lindex $best 2]} {
            set best [list $where $value $margin]
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
# Table rows
# ---------------------------------------------------------------------------

lassign $argv build previous
if {$build eq "" || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/result_tables.tcl SIGNOFF_BUILD \[PREVIOUS_README\]"
    exit 1
}

set table {}
foreach {configuration files} {
    argetta         {signoff/argetta.limits.toml signoff/argetta.toml}
    ota             {signoff/ota.toml}
    capacitor_array {signoff/capacitor_array.toml}
    comparator      {signoff/comparator.toml}
    trim_dac        {signoff/trim_dac.toml}
} {
    set values [read_values [file join $build $configuration spec values.csv]]
    foreach file $files {
        foreach row [spec_rows [file join $root $file]] {
            set name  [dict get $row name]
            if {$configuration ne "argetta"} {
                set name "$configuration: $name"
            }
            set bench [lindex [split [dict get $row figure] .] 0]
            set unit  [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            if {[dict get $row figure] in $model_figures} {
                set source "model"
            } elseif {[dict get $row figure] in $filter_figures} {
                set source "filter RTL in Icarus"
            } elseif {[dict get $row figure] in $words_figures} {
                set source "model, filter RTL in Icarus"
            } elseif {[dict get $row figure] in $agreement_figures} {
                set source "model against the transistor run"
            } elseif {[dict get $row figure] in $transistor_figures} {
                set source "extracted OTA and trim DAC, schematic elsewhere"
            } elseif {$configuration ne "argetta"} {
                set source "extracted layout"
            } elseif {[dict exists $sources $bench]} {
                set source [dict get $sources $bench]
            } else {
                error "no source is known for bench $bench"
            }
            if {![dict exists $values [dict get $row name]]} {
                lappend table [list $name [limit_text $row] "" "not measured" "" $source $unit]
                continue
            }
            set pairs [dict get $values [dict get $row name]]
            set typical ""
            foreach pair $pairs {
                if {[lindex $pair 0] eq "tt"} {
                    set typical [figure [lindex $pair 1]]
                }
            }
            lassign [worst $row $pairs] where value margin
            if {$bench in $cornerless} {
                set where "no corner"
            }
            set status [expr {$margin >= 0 ? "met" : "missed"}]
            if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
                append status ", stretch"
            }
            lappend table [list $name [limit_text $row] $typical "[figure $value], $where" $status $source $unit]
        }
    }
}

# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

set header {Row Limit Typical Worst Status Source}

# datasheet, reStructuredText list table
set rst ".. Generated by scripts/result_tables.tcl from one make check; do not edit by hand.\n\n"
append rst ".. list-table::\n   :header-rows: 1\n\n"
append rst "   * - [join $header "\n     - "]\n"
foreach entry $table {
    lassign $entry name limit typical worst status source unit
    set unit_text [expr {$unit eq "" ? "" : " $unit"}]
    append rst "   * - $name\n     - $limit$unit_text\n     - $typical\n     - $worst\n     - $status\n     - $source\n"
}
set channel [open [file join $root doc characteristics.rst] w]
puts -nonewline $channel $rst
close $channel

# README, markdown between its markers
set markdown "| [join $header " | "] |\n|[string repeat "---|" [llength $header]]\n"
foreach entry $table {
    lassign $entry name limit typical worst status source unit
    set unit_text [expr {$unit eq "" ? "" : " $unit"}]
    append markdown "| $name | $limit$unit_text | $typical | $worst | $status | $source |\n"
}
proc between_markers {text begin end table} {
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "README.md has no markers \"[string trim $begin]\""
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]$table[string range $text $last end]"
}

set readme [file join $root README.md]
set text [read_text $readme]
set begin "<!-- results table: generated by scripts/result_tables.tcl -->\n"
set end   "<!-- end of results table -->\n"
set text [between_markers $text $begin $end $markdown]

# change against an earlier version, from that version's results table
if {$previous ne ""} {
    set old_text [read_text $previous]
    set first [string first $begin $old_text]
    set last  [string first $end $old_text]
    if {$first < 0 || $last < $first} {
        error "$previous has no results markers"
    }
    set earlier {}
    foreach line [lrange [split [string range $old_text $first $last] \n] 3 end-1] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 6} {
            error "$previous: results line not understood: $line"
        }
        dict set earlier [lindex $cells 0] [lrange $cells 2 3]
    }
    set changes "| Row | Typical before | Typical | Worst before | Worst |\n|---|---|---|---|---|\n"
    foreach entry $table {
        lassign $entry name limit typical worst
        if {[dict exists $earlier $name]} {
            lassign [dict get $earlier $name] typical_before worst_before
        } else {
            lassign {"new row" "new row"} typical_before worst_before
        }
        append changes "| $name | $typical_before | $typical | $worst_before | $worst |\n"
    }
    set text [between_markers $text "<!-- change table: generated by scripts/result_tables.tcl -->\n" "<!-- end of change table -->\n" $changes]
}
set channel [open $readme w]
puts -nonewline $channel $text
close $channel
