# ---------------------------------------------------------------------------
# layout_rows.tcl  rows of kit devices with straps and spines
# ---------------------------------------------------------------------------
# Sourced by the block layout scripts, which set the fingers, rows and
# capacitor tables and the block name, and call the steps below in order.

# ---------------------------------------------------------------------------
# Pitches, um
# ---------------------------------------------------------------------------
set unit_gap     0.8
set res_gap      1.2
set strap_width  0.23
set track_pitch  0.8
set track_width  0.3
set channel_gap  0.9
set ring_gap     1.0
set tap_inset    0.5
set well_margin  0.6
set row_gap      2.5
set spine_gap    3.0
set spine_pitch  1.2
set spine_width  0.4
set spine_end    0.5
set via1_size    0.34
set via2_size    0.4
set via3_size    0.32
set cap_gap      2.0
set plate_pitch  2.0

# MIM generator: bottom plate margin, and contact centre from the cell edge
set mim_bottom_surround  0.2
set mim_contact_inset    0.26

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
proc read_subckts {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text " " text
    set subckts {}
    foreach line [split $text \n] {
        regsub {\$.*} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            set params {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend ports $word
                }
            }
            dict set subckts $name ports $ports
            dict set subckts $name params $params
            dict set subckts $name elements {}
        } elseif {[string match x* $head]} {
            dict with subckts $name {lappend elements $words}
        }
    }
    return $subckts
}

# A value in braces is an expression of the subcircuit's parameters
proc parameter_value {value params} {
    if {![regexp {^\{(.*)\}$} $value -> expression]} {return $value}
    set expression [string tolower $expression]
    foreach name [lsort -decreasing [dict keys $params]] {
        regsub -all "\\m$name\\M" $expression "([dict get $params $name])" expression
    }
    expr $expression
}

# Flat list of {name model nets w l}, subcircuits opened with dotted names
proc flat_devices {subckts top {prefix ""} {map {}} {params {}}} {
    set devices {}
    set params [dict merge [dict get $subckts $top params] $params]
    dict for {key value} $params {dict set params $key [parameter_value $value $params]}
    foreach words [dict get $subckts $top elements] {
        set nets {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                dict set values [string tolower $key] [parameter_value $value $params]
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        set name $prefix[string tolower [lindex $words 0]]
        if {[dict exists $subckts $model]} {
            set inner {}
            foreach port [dict get $subckts $model ports] net $mapped {dict set inner $port $net}
            lappend devices {*}[flat_devices $subckts $model $name. $inner $values]
        } else {
            lappend devices [list $name $model $mapped [dict get $values w] [dict get $values l]]
        }
    }
    return $devices
}

proc read_schematic {top files} {
    set schematic {}
    foreach path $files {set schematic [dict merge $schematic [read_subckts $path]]}
    set ::devices {}
    foreach device [flat_devices $schematic $top] {
        dict set ::devices [lindex $device 0] [lrange $device 1 end]
    }
    set ::ports [dict get $schematic $top ports]
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc um {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc square {layer x y size} {
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

proc kind_of {model} {
    foreach {pattern kind} {*nfet* nfet *pfet* pfet *res_high_po* res *cap_mim* cap} {
        if {[string match $pattern $model]} {return $kind}
    }
    error "no layout for $model"
}

proc fingers_of {name} {
    foreach {pattern count} $::fingers {
        if {[string match $pattern $name]} {return $count}
    }
    return 1
}

# One generated unit cell per kind and size, with the geometry that routing needs
set unit_cells {}
proc unit_cell {kind w l} {
    set name ${kind}_[string map {. p} "[um $w]_[um $l]"]
    if {[dict exists $::unit_cells $name]} {return $name}
    cellname create $name
    pushstack $name
    if {$kind eq "res"} {
        set draw sky130::sky130_fd_pr__res_high_po_0p35
        set params [list w $w l $l nx 1 m 1 guard 0]
    } elseif {$kind eq "cap"} {
        set draw sky130::sky130_fd_pr__cap_mim_m3_1
        set params [list w $w l $l nx 1 ny 1]
    } else {
        set draw sky130::sky130_fd_pr__${kind}_01v8
        set params [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    }

    # The generators read bare numbers in internal units and reset the snap.
    units internal
    ${draw}_draw [dict merge [${draw}_defaults] $params]
    snap internal
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    popstack
    dict set ::unit_cells $name [dict create x1 $x1 x2 $x2 y1 $y1 y2 $y2 l $l]
    return $name
}

# ---------------------------------------------------------------------------
# Row expansion
# ---------------------------------------------------------------------------
set placed {}

proc units_of {pattern} {
    set names [lsort -dictionary [dict keys $::devices $pattern]]
    if {$names eq {}} {error "no device matches $pattern"}
    set units {}
    foreach name $names {
        if {[dict exists $::placed $name]} {error "$name is placed twice"}
        dict set ::placed $name 1
        set count [fingers_of $name]
        for {set i 0} {$i < $count} {incr i} {lappend units [list $name $i $count]}
    }
    return $units
}

proc device_of {unit} {
    lassign $unit name finger count like
    expr {$name eq "dummy" ? $like : $name}
}

proc row_order {letters plan} {
    foreach {letter pattern} $letters {dict set queues $letter [units_of $pattern]}
    set order {}
    foreach letter [split $plan ""] {
        if {$letter eq "-"} {
            lappend order dummy
            continue
        }
        set queue [dict get $queues $letter]
        if {$queue eq {}} {error "plan $plan holds too many $letter"}
        lappend order [lindex $queue 0]
        dict set queues $letter [lrange $queue 1 end]
    }
    dict for {letter queue} $queues {
        if {$queue ne {}} {error "plan $plan leaves out [llength $queue] units of $letter"}
    }

    return [with_dummies $order]
}

# Each dummy is drawn like its left neighbour, or its right one at the start
# of a row
proc with_dummies {order} {
    set like [lindex $order [lsearch -not -exact $order dummy] 0]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set unit [lindex $order $i]
        if {$unit eq "dummy"} {
            lset order $i [list dummy 0 [fingers_of $like] $like]
        } else {
            set like [lindex $unit 0]
        }
    }
    return $order
}

# Terminals of one unit: {net channel x-offset}. Fingers of a resistor are in
# series, so finger i runs from node i to node i+1 and turns at alternate ends.
proc unit_terminals {unit bulk} {
    lassign $unit name finger count like
    if {$name eq "dummy"} {
        if {[kind_of [lindex [dict get $::devices $like] 0]] eq "res"} {
            return [list [list $bulk gate 0] [list $bulk sd 0]]
        }
        return [list [list $bulk gate 0] [list $bulk sd -1] [list $bulk sd 1]]
    }
    lassign [dict get $::devices $name] model nets
    if {[kind_of $model] eq "res"} {
        set node [list [lindex $nets 0]]
        for {set i 1} {$i < $count} {incr i} {lappend node $name.$i}
        lappend node [lindex $nets 1]
        set low [lindex $node $finger]
        set high [lindex $node [expr {$finger + 1}]]
        if {$finger % 2} {
            return [list [list $low gate 0] [list $high sd 0]]
        }
        return [list [list $low sd 0] [list $high gate 0]]
    }
    lassign $nets drain gate source
    return [list [list $gate gate 0] [list $source sd -1] [list $drain sd 1]]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
proc place_rows {} {uplevel #0 {
    load ${block}_units
    snap internal
    units microns
    set terminals {}
    set row_boxes {}
    set y_floor 0.0

    foreach {row letters plan} $rows {
        set order [row_order $letters $plan]
        set kind [kind_of [lindex [dict get $devices [device_of [lindex $order 0]]] 0]]
        set bulk [expr {$kind eq "pfet" ? "VDD" : "VSS"}]
        set gap [expr {$kind eq "res" ? $res_gap : $unit_gap}]

        # unit cells and row extent
        set cells {}
        set top -1e9
        set bottom 1e9
        foreach unit $order {
            lassign [dict get $devices [device_of $unit]] model nets w l
            if {[kind_of $model] ne $kind} {error "row $row mixes $kind with $model"}
            set count [lindex $unit 2]
            if {$kind eq "res"} {set l [expr {double($l) / $count}]} else {set w [expr {double($w) / $count}]}
            set cell [unit_cell $kind $w $l]
            lappend cells $cell
            set top [expr {max($top, [dict get $unit_cells $cell y2])}]
            set bottom [expr {min($bottom, [dict get $unit_cells $cell y1])}]
        }

        # channel nets, the bulk first below the row
        set gate_nets {}
        set sd_nets [list $bulk]
        foreach unit $order {
            foreach terminal [unit_terminals $unit $bulk] {
                lassign $terminal net channel
                set list_name ${channel}_nets
                if {$net ni [set $list_name]} {lappend $list_name $net}
            }
        }
        set sd_depth [expr {$channel_gap + ([llength $sd_nets] - 1) * $track_pitch}]
        set gate_depth [expr {$channel_gap + max(0, [llength $gate_nets] - 1) * $track_pitch}]
        set y_ring_low [expr {$y_floor + $ring_gap}]
        set y_centre [expr {$y_ring_low + $ring_gap + $sd_depth - $bottom}]

        # units, left to right
        set x [expr {2 * $ring_gap - $gap}]
        foreach unit $order cell $cells {
            set geometry [dict get $unit_cells $cell]
            set x [expr {$x + $gap - [dict get $geometry x1]}]
            box values [um $x]um [um $y_centre]um [um $x]um [um $y_centre]um
            getcell $cell child 0 0
            foreach terminal [unit_terminals $unit $bulk] {
                lassign $terminal net channel side
                set offset [expr {$side * ([dict get $geometry l] / 2.0 + [dict get $sky130::ruleset gate_to_diffcont])}]
                if {$channel eq "gate"} {
                    set from [expr {$y_centre + [dict get $geometry y2] - 0.2}]
                    set track [expr {$y_centre + $top + $channel_gap + [lsearch $gate_nets $net] * $track_pitch}]
                } else {
                    set from [expr {$y_centre + ($side == 0 ? [dict get $geometry y1] + 0.2 : 0)}]
                    set track [expr {$y_centre + $bottom - $channel_gap - [lsearch $sd_nets $net] * $track_pitch}]
                }
                lappend terminals [list $net [expr {$x + $offset}] $from $track]
            }
            set x [expr {$x + [dict get $geometry x2]}]
        }
        set y_ring_high [expr {$y_centre + $top + $gate_depth + $ring_gap}]
        set bulk_track [expr {$y_centre + $bottom - $channel_gap}]
        set tap_line [expr {$y_centre + $bottom - $tap_inset}]
        lappend row_boxes [list $kind $ring_gap $y_ring_low [expr {$x + $ring_gap}] $y_ring_high $bulk_track $tap_line]
        set y_floor [expr {$y_ring_high + $row_gap}]
    }
}}

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
# Top plates rise on metal4 to one line above the capacitors and the
# bottom-plate contacts drop to lines below, the first capacitor's lowest so
# that no two cross. Every line runs right to its net's spine.
proc place_capacitors {} {uplevel #0 {
    set plate_wires {}
    set x [expr {2 * $ring_gap}]
    set count [llength $capacitors]
    foreach name $capacitors {
        lassign [dict get $devices $name] model nets w l
        if {[kind_of $model] ne "cap"} {error "$name is no capacitor"}
        units_of $name
        set cell [unit_cell cap $w $l]
        foreach key {x1 x2 y1 y2} {set $key [dict get $unit_cells $cell $key]}
        set y_line [expr {$y_floor + ([llength $plate_wires] / 2) * $plate_pitch}]
        set y_cap [expr {$y_floor + ($count - 1) * $plate_pitch + $channel_gap - $y1}]
        set y_top [expr {$y_cap + $y2 + $channel_gap}]

        # plate positions from the kit generator's drawing, mirrored for the first
        set side [expr {$plate_wires eq {} ? -1 : 1}]
        set origin [expr {$side < 0 ? $x + $x2 : $x - $x1}]
        box values [um $origin]um [um $y_cap]um [um $origin]um [um $y_cap]um
        getcell $cell {*}[expr {$side < 0 ? "h" : ""}] child 0 0
        set plate [expr {$origin + $side * ($x1 + $mim_bottom_surround + $w / 2.0)}]
        set contact [expr {$origin + $side * ($x2 - $mim_contact_inset)}]
        lassign $nets top_net bottom_net
        lappend plate_wires [list $top_net $plate $y_cap $y_top] [list $bottom_net $contact $y_cap $y_line]
        set x [expr {$x + $x2 - $x1 + $cap_gap}]
    }
}}

# ---------------------------------------------------------------------------
# Terminal straps and tracks
# ---------------------------------------------------------------------------
# Inside each ring, gates go up and sources and drains go down on metal1
# straps to metal2 tracks, one track per net. Nets that leave a row, and the
# ports, run on metal3 spines to the right of all rows.
proc route {} {uplevel #0 {
    foreach name [dict keys $devices] {
        if {![dict exists $placed $name]} {error "$name is in no row"}
    }

    set tracks {}
    foreach terminal $terminals {
        lassign $terminal net x from track
        rect metal1 [expr {$x - $strap_width / 2}] [expr {min($from, $track)}] [expr {$x + $strap_width / 2}] [expr {max($from, $track)}]
        square via1 $x $track $via1_size
        dict lappend tracks "$net $track" $x
    }

    # spines
    set spine_nets $ports
    foreach key [dict keys $tracks] {
        set net [lindex $key 0]
        if {$net ni $spine_nets && [llength [dict keys $tracks "$net *"]] > 1} {lappend spine_nets $net}
    }
    set x_spine [expr {[tcl::mathfunc::max {*}[lmap box $row_boxes {lindex $box 3}]] + $spine_gap}]
    foreach net $spine_nets {
        dict set spine_x $net $x_spine
        set x_spine [expr {$x_spine + $spine_pitch}]
    }

    foreach wire $plate_wires {
        lassign $wire net x y_from y_line
        if {![dict exists $spine_x $net]} {error "capacitor net $net has no spine"}
        set x_end [dict get $spine_x $net]
        rect metal4 [expr {$x - $spine_width / 2}] [expr {min($y_from, $y_line) - $spine_width / 2}] [expr {$x + $spine_width / 2}] [expr {max($y_from, $y_line) + $spine_width / 2}]
        rect metal4 [expr {$x - $spine_width / 2}] [expr {$y_line - $spine_width / 2}] [expr {$x_end + $spine_width / 2 + $spine_end}] [expr {$y_line + $spine_width / 2}]
        square via3 $x_end $y_line $via3_size
        dict lappend spine_y $net $y_line
    }

    foreach {key xs} $tracks {
        lassign $key net y
        set xs [lsort -real $xs]
        set x2 [lindex $xs end]
        if {[dict exists $spine_x $net]} {
            set x2 [dict get $spine_x $net]
            square via2 $x2 $y $via2_size
            dict lappend spine_y $net $y
        }
        rect metal2 [expr {[lindex $xs 0] - $track_width / 2}] [expr {$y - $track_width / 2}] [expr {$x2 + $track_width / 2}] [expr {$y + $track_width / 2}]

        # The two straps of a short dummy land closer than the metal
        # spacing, so their via pads are joined.
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < $via1_size + 0.14} {
                foreach layer {metal1 metal2} {
                    rect $layer [expr {$left - $via1_size / 2}] [expr {$y - $via1_size / 2}] [expr {$right + $via1_size / 2}] [expr {$y + $via1_size / 2}]
                }
            }
        }
    }

    foreach net $spine_nets {
        if {![dict exists $spine_y $net]} {error "port $net has no terminal"}
        set ys [lsort -real [dict get $spine_y $net]]
        set x [dict get $spine_x $net]
        rect metal3 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - $spine_end}] [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + $spine_end}]
    }
}}

# ---------------------------------------------------------------------------
# Guard rings: ptap around NMOS and resistors, ntap in the PMOS wells
# ---------------------------------------------------------------------------
# Each ring ties to its bulk track, the lowest, where that crosses the right
# side. Vias only on the sides keep the corners clear of the mcon spacing.
# A well row also gets a tap line across it just under the devices, because
# the middle of a 20 um PMOS is out of the ring's 15 um latch-up reach.
proc guard_rings {} {uplevel #0 {
    foreach box $row_boxes {
        lassign $box kind x1 y1 x2 y2 bulk_track tap_line
        if {$kind eq "pfet"} {
            box values [um [expr {($x1 + $x2) / 2}]]um [um $tap_line]um [um [expr {($x1 + $x2) / 2}]]um [um $tap_line]um
            units internal
            sky130::draw_contact [expr {$x2 - $x1}] 0 0 [dict get $sky130::ruleset metal_surround] [dict get $sky130::ruleset contact_size] nsd nsc li horz
            units microns
            rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
            set tap {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        } else {
            set tap {plus_diff_type psd plus_contact_type psc sub_type psub}
        }
        box values [um [expr {($x1 + $x2) / 2}]]um [um [expr {($y1 + $y2) / 2}]]um [um [expr {($x1 + $x2) / 2}]]um [um [expr {($y1 + $y2) / 2}]]um
        units internal
        sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $tap {full_metal 1 viagl 80 viagr 80}]
        units microns
        square via1 $x2 $bulk_track $via1_size
    }
}}

# ---------------------------------------------------------------------------
# Port labels on the spines
# ---------------------------------------------------------------------------
proc label_ports {} {uplevel #0 {
    foreach net $ports {
        set x [dict get $spine_x $net]
        set y [expr {[lindex [lsort -real [dict get $spine_y $net]] end] + $spine_end / 2 + 0.05}]
        box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
        label $net c metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}}

# ---------------------------------------------------------------------------
# Flat cell and GDS
# ---------------------------------------------------------------------------
proc write_layout {} {uplevel #0 {
    flatten $block
    load $block
    file mkdir build/layout
    gds write build/layout/$block.gds
    save build/layout/$block.mag
}}
