# ---------------------------------------------------------------------------
# comparator_layout.tcl  StrongARM comparator, drawn in Magic
# ---------------------------------------------------------------------------
# Device sizes are read from the schematic, so a resize is a rebuild. The
# tables below set the fingers, the rows and the net twins.

# ---------------------------------------------------------------------------
# Fingers, rows and twins
# ---------------------------------------------------------------------------
# The input pair's 1 um fingers leave the 2 um device's width bin, which no
# finger of it can keep. The extracted netlist simulates the fingers.
set fingers {
    xmin?  2
}

# Rows from the bottom, in the shared placer's notation, except that a
# device's fingers may continue in a later row. Every row is centred on one
# axis, the units right of it are drawn with source and drain swapped, and
# each P-side device has its N-side twin at the mirror place. The input pair
# is a cross-coupled quad over its two rows.
set rows {
    tail       {a xmtail}                                               a
    input_low  {a xminp  b xminn}                                       -ab-
    input_high {a xminp  b xminn}                                       -ba-
    nlatch     {a xmlatp  b xmlatn}                                     ab
    platch     {a xmpre3  b xmpre4  c xmpre1  d xmpre2
                e xmlatpp  f xmlatnp}                                   acefdb
    nlogic     {a xbuf_p_mn  b xbuf_n_mn  c xset_n_mn  d xreset_n_mn
                e xset_mna  f xreset_mna  g xset_mnb  h xreset_mnb}     aceghfdb
    plogic     {a xbuf_p_mp  b xbuf_n_mp  c xset_n_mp  d xreset_n_mp
                e xset_mpa  f xreset_mpa  g xset_mpb  h xreset_mpb}     aceghfdb
}

# P-side nets and their N-side twins. Other nets lie on the axis.
set twins {
    drain_p    drain_n
    latch_p    latch_n
    buf_p      buf_n
    set_n      reset_n
    set_stack  reset_stack
    Q          QB
    INP        INN
}

# Spines from the rows outwards, each on the side of its net, and on both
# sides for a net of the axis
set spine_order {drain_p latch_p buf_p set_n Q INP tail CLK VDD VSS}

source scripts/layout_rows.tcl

# Pitches, um, tighter than the placer's to shorten the mirrored wiring
set track_pitch  0.6
set spine_pitch  0.8
set spine_gap    1.5
set row_gap      1.5

# ---------------------------------------------------------------------------
# Mirrored rows
# ---------------------------------------------------------------------------
# An extra 0.1 fF on one drain or latch node moves the threshold by about
# 0.5 mV, half the bench's 1 mV input, so every wire is drawn with its mirror
# image on its twin net. A twin pair shares a
# track where their wires do not overlap. Where they do, the pair takes two
# tracks with a bulk shield after them, and the straps of both reach the
# outer track, so that each sees the same neighbours.
proc twin_of {net} {
    foreach {left right} $::twins {
        if {$net eq $left} {return $right}
        if {$net eq $right} {return $left}
    }
    return $net
}

proc side_of {net} {
    foreach {left right} $::twins {
        if {$net eq $left} {return -1}
        if {$net eq $right} {return 1}
    }
    return 0
}

# Units of one row, fingers taken in turn from each pattern's pool
proc mirrored_order {letters plan} {
    foreach {letter pattern} $letters {
        if {![dict exists $::pools $pattern]} {dict set ::pools $pattern [units_of $pattern]}
    }
    set order {}
    foreach letter [split $plan ""] {
        if {$letter eq "-"} {
            lappend order dummy
            continue
        }
        set pattern [dict get $letters $letter]
        set pool [dict get $::pools $pattern]
        if {$pool eq {}} {error "plan $plan holds too many $letter"}
        lappend order [lindex $pool 0]
        dict set ::pools $pattern [lrange $pool 1 end]
    }

    return [with_dummies $order]
}

# Tracks of one channel from the device outwards, each a list of pieces
# {net low high}. A bare {net} is the bulk from ring to ring, which comes
# first and follows each split pair as a shield. The outer track of a split
# pair still carries about 0.02 fF more than the inner one, so a pair split
# in one channel is split in all of its channels, with the P side inner and
# outer in turn.
proc channel_slots {terminals bulk} {
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {$net eq $bulk} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    set split {}
    set shared {}
    set axis {}
    foreach net [dict keys $spans] {
        set twin [twin_of $net]
        if {![dict exists $spans $twin]} {error "$net has no twin $twin in its row"}
        if {[side_of $net] > 0} continue
        lassign [dict get $spans $net] low high
        lassign [dict get $spans $twin] twin_low twin_high
        set low [expr {min($low, -$twin_high)}]
        set high [expr {max($high, -$twin_low)}]
        set piece [list $net $low $high]
        set mirror [list $twin [expr {-$high}] [expr {-$low}]]
        if {[side_of $net] == 0} {
            lappend axis [list $piece]
            continue
        }
        if {-2 * $high < $::via1_size + 0.3 && $net ni $::split_nets} {lappend ::split_nets $net}
        if {$net ni $::split_nets} {
            lappend shared [list $piece $mirror]
            continue
        }
        dict incr ::split_turns $net
        if {[dict get $::split_turns $net] % 2 == 0} {lassign [list $mirror $piece] piece mirror}
        lappend split [list $piece] [list $mirror] [list [list $bulk]]
    }
    return [concat [list [list [list $bulk]]] $split $shared $axis]
}

proc place_mirrored_rows {} {uplevel #0 {
    load ${block}_units
    snap internal
    units microns
    set pools {}

    # units and terminals across each row, centred on the axis
    set plans {}
    set channel_count {}
    foreach {row letters plan} $rows {
        set order [mirrored_order $letters $plan]
        set kind [kind_of [lindex [dict get $devices [device_of [lindex $order 0]]] 0]]
        set bulk [expr {$kind eq "pfet" ? "VDD" : "VSS"}]
        set cells {}
        set width [expr {-$unit_gap}]
        foreach unit $order {
            lassign [dict get $devices [device_of $unit]] model nets w l
            if {[kind_of $model] ne $kind} {error "row $row mixes $kind with $model"}
            set cell [unit_cell $kind [expr {$w / [lindex $unit 2]}] $l]
            lappend cells $cell
            set width [expr {$width + $unit_gap + [dict get $unit_cells $cell x2] - [dict get $unit_cells $cell x1]}]
        }

        set x [expr {-$width / 2 - $unit_gap}]
        set places {}
        set row_terminals {gate {} sd {}}
        set count [llength $order]
        for {set i 0} {$i < $count} {incr i} {
            set unit [lindex $order $i]
            set geometry [dict get $unit_cells [lindex $cells $i]]
            set x [expr {$x + $unit_gap - [dict get $geometry x1]}]
            lappend places $x
            set flip [expr {2 * $i + 1 > $count ? -1 : 1}]
            foreach terminal [unit_terminals $unit $bulk] {
                lassign $terminal net channel side
                set offset [expr {$flip * $side * ([dict get $geometry l] / 2.0 + [dict get $sky130::ruleset gate_to_diffcont])}]
                dict lappend row_terminals $channel [list $net [expr {$x + $offset}] $i]
                dict incr channel_count "$net $row $channel"
            }
            set x [expr {$x + [dict get $geometry x2]}]
        }
        lappend plans [list $row $kind $bulk $order $cells $places $row_terminals [expr {$width / 2}]]
    }
    dict for {name pool} $pools {
        if {$pool ne {}} {error "[llength $pool] units of $name are in no row"}
    }

    # nets that leave their row take a spine
    set spine_nets $ports
    foreach key [dict keys $channel_count] {
        set net [lindex $key 0]
        if {$net ni $spine_nets && [llength [dict keys $channel_count "$net *"]] > 1} {lappend spine_nets $net}
    }

    # split pairs, found before any track is placed
    set split_nets {}
    foreach plan $plans {
        foreach channel {gate sd} {channel_slots [dict get [lindex $plan 6] $channel] [lindex $plan 2]}
    }
    set split_turns {}

    # rows from the bottom
    set terminals {}
    set row_boxes {}
    set channel_tracks {}
    set y_floor 0.0
    foreach plan $plans {
        lassign $plan row kind bulk order cells places row_terminals half
        set top -1e9
        set bottom 1e9
        foreach cell $cells {
            set top [expr {max($top, [dict get $unit_cells $cell y2])}]
            set bottom [expr {min($bottom, [dict get $unit_cells $cell y1])}]
        }
        set gate_slots [channel_slots [dict get $row_terminals gate] $bulk]
        set sd_slots [channel_slots [dict get $row_terminals sd] $bulk]
        set sd_depth [expr {$channel_gap + ([llength $sd_slots] - 1) * $track_pitch}]
        set gate_depth [expr {$channel_gap + ([llength $gate_slots] - 1) * $track_pitch}]
        set y_ring_low [expr {$y_floor + $ring_gap}]
        set y_centre [expr {$y_ring_low + $ring_gap + $sd_depth - $bottom}]
        set x_low [expr {-$half - $ring_gap}]
        set x_high [expr {$half + $ring_gap}]

        foreach cell $cells x $places {
            box values [um $x]um [um $y_centre]um [um $x]um [um $y_centre]um
            getcell $cell child 0 0
        }

        foreach channel {gate sd} {
            set slots [set ${channel}_slots]
            set base [expr {$channel eq "gate" ? $y_centre + $top + $channel_gap : $y_centre + $bottom - $channel_gap}]
            set step [expr {$channel eq "gate" ? $track_pitch : -$track_pitch}]
            set slot_y {}
            for {set i 0} {$i < [llength $slots]} {incr i} {
                set y [expr {$base + $i * $step}]
                foreach piece [lindex $slots $i] {
                    lassign $piece net low high
                    if {![dict exists $slot_y $net]} {dict set slot_y $net $y}
                    if {[llength $piece] > 1} {
                        lappend channel_tracks [list $net $y $low $high 1 0]
                    } else {
                        lappend channel_tracks [list $net $y $x_low $x_high 1 [expr {$channel eq "sd" && $i == 0}]]
                    }
                }
            }

            # straps reach the twin's track too
            foreach terminal [dict get $row_terminals $channel] {
                lassign $terminal net x index
                set geometry [dict get $unit_cells [lindex $cells $index]]
                if {$channel eq "gate"} {
                    set from [expr {$y_centre + [dict get $geometry y2] - 0.2}]
                } else {
                    set from $y_centre
                }
                set y [dict get $slot_y $net]
                set end [dict get $slot_y [twin_of $net]]
                set end [expr {$step > 0 ? max($y, $end) : min($y, $end)}]
                lappend terminals [list $net $x $from $y $end]
            }
        }

        set y_ring_high [expr {$y_centre + $top + $gate_depth + $ring_gap}]
        set bulk_track [expr {$y_centre + $bottom - $channel_gap}]
        set tap_line [expr {$y_centre + $bottom - $tap_inset}]
        lappend row_boxes [list $kind $x_low $y_ring_low $x_high $y_ring_high $bulk_track $tap_line]
        set y_floor [expr {$y_ring_high + $row_gap}]
    }
}}

# ---------------------------------------------------------------------------
# Mirrored routing
# ---------------------------------------------------------------------------
# A P-side net's spine is left of the rows, its twin's at the mirror place,
# and a net of the axis has one on each side. Bulk pieces run to the bulk's
# spines, and the first below each row also ties to both sides of its ring.
proc route_mirrored {} {uplevel #0 {
    foreach name [dict keys $devices] {
        if {![dict exists $placed $name]} {error "$name is in no row"}
    }

    foreach terminal $terminals {
        lassign $terminal net x from track end
        rect metal1 [expr {$x - $strap_width / 2}] [expr {min($from, $end)}] [expr {$x + $strap_width / 2}] [expr {max($from, $end)}]
        square via1 $x $track $via1_size
    }

    set x_rows [tcl::mathfunc::max {*}[lmap box $row_boxes {lindex $box 3}]]
    set spine_x {}
    set spine_y {}
    set index 0
    foreach net $spine_order {
        if {$net ni $spine_nets} {error "$net needs no spine"}
        set x [expr {$x_rows + $spine_gap + $index * $spine_pitch}]
        incr index
        if {[side_of $net] == 0} {
            dict set spine_x "$net -1" [expr {-$x}]
            dict set spine_x "$net 1" $x
            continue
        }
        foreach name [list $net [twin_of $net]] {
            dict set spine_x "$name [side_of $name]" [expr {[side_of $name] * $x}]
        }
    }
    foreach net $spine_nets {
        if {[dict keys $spine_x "$net *"] eq {}} {error "$net has no place in the spine order"}
    }

    foreach track $channel_tracks {
        lassign $track net y low high reach ring
        if {$ring} {
            square via1 $low $y $via1_size
            square via1 $high $y $via1_size
        }
        if {$reach} {
            foreach key [dict keys $spine_x "$net *"] {
                set x [dict get $spine_x $key]
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
                square via2 $x $y $via2_size
                dict lappend spine_y $key $y
            }
        }
        rect metal2 [expr {$low - $track_width / 2}] [expr {$y - $track_width / 2}] [expr {$high + $track_width / 2}] [expr {$y + $track_width / 2}]
    }

    # a split pair's spines run the length of both
    dict for {key ys} $spine_y {
        lassign $key net side
        set twin_key "[twin_of $net] [expr {-$side}]"
        if {[dict exists $spine_y $twin_key]} {lappend ys {*}[dict get $spine_y $twin_key]}
        set ys [lsort -real $ys]
        set x [dict get $spine_x $key]
        rect metal3 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - $spine_end}] [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + $spine_end}]
    }

    # labels go on the left spine, or on the only one
    foreach key [lsort -decreasing [dict keys $spine_x]] {
        set net [lindex $key 0]
        dict set spine_x $net [dict get $spine_x $key]
        dict set spine_y $net [dict get $spine_y $key]
    }
}}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
set block comparator
read_schematic comparator {circuits/comparator.spice}
place_mirrored_rows
route_mirrored
guard_rings
label_ports
write_layout
quit -noprompt
