# ---------------------------------------------------------------------------
# capacitor_array_layout.tcl  first integrator's capacitors and switches
# ---------------------------------------------------------------------------
# Sizes come from the schematics. The tables below set the switch rows and
# the placement of the unit capacitors.

# ---------------------------------------------------------------------------
# Switch rows
# ---------------------------------------------------------------------------
# One block of rows for each side, drawn for the P side and mirrored for N.
# A % in a pattern stands for the side letter. Each switch device is one
# finger, which keeps it in the width bin that the schematic simulates.
set fingers {}

set switch_rows {
    nswitches  {a xright%.xmn  b xsum%.xmn  c xreset%.xmn}  -abc-
    pswitches  {a xright%.xmp  b xsum%.xmp  c xreset%.xmp}  -abc-
}

# Spines from the rows outwards. The summing node and the right plate sit
# with AC-grounded spines on either side, away from the output.
set switch_spines {VSS VDD RESETB RESET P2B P2 P1B P1 X% SUM% VCR OUT%}
set shared_nets   {VSS VDD RESETB RESET P2B P2 P1B P1 VCR}

# ---------------------------------------------------------------------------
# Unit capacitors
# ---------------------------------------------------------------------------
# From the top row, a letter for the devices its pattern matches, taken in
# name order, and a dash for a dummy. A ring of dummies is added around.
# The P side takes the left half and the N side, its mirror, the right half,
# so that no top or bottom plate track passes over the other side's units.
# In each half the two Cs1 units sit diagonally about the middle, and the
# load and a dummy take the middle row, so that Cs1 and Ci1 both have their
# centroids on the middle of their own half. A load beside a Ci1 unit would
# put a SUMP or OUTP track over the other plate net, which adds about 7 fF
# to Ci1 alone, a ratio error of 0.13 %.
set unit_letters {a xcsp?  b xcsn?  c xcip?  d xcin?  e xclp  f xcln}
set unit_plan {
    ccdd
    ccdd
    cabd
    e--f
    acdb
    ccdd
    ccdd
}

set array_gap    1.2
set top_pitch    3.2
set top_width    1.6
set bottom_pitch 1.0
set via4_size    1.18
set side_gap     3.0
set bus_gap      3.0
set bus_pitch    1.0

source scripts/layout_rows.tcl

# ---------------------------------------------------------------------------
# Unit cell
# ---------------------------------------------------------------------------
# The kit's bottom-plate contact column is replaced by a metal4 tab on the
# top plate, which takes the via4 of the top-plate track, and the metal3
# left under it takes the via2 of the bottom-plate track. Every wire then
# leaves a unit above its top plate or under its bottom plate, so that the
# plates shield the summing-node tracks from the bottom-plate ones. A dummy
# gets the via3 column back, joining its plates.
proc array_unit {w l} {
    global unit_cells mim_bottom_surround mim_contact_inset
    set cell [unit_cell cap $w $l]
    foreach key {x1 x2 y1 y2} {set $key [dict get $unit_cells $cell $key]}
    set cap_right [expr {$x1 + $mim_bottom_surround + $w}]
    set plate_top [expr {$l / 2.0 - 0.2}]

    pushstack $cell
    box values [um [expr {$cap_right + 0.1}]]um [um $y1]um [um $x2]um [um $y2]um
    erase via3
    erase metal4
    rect metal3 $cap_right $y1 $x2 $y2
    rect metal4 [expr {$cap_right - 0.3}] -$plate_top [expr {$x2 - 0.02}] $plate_top
    popstack

    set dummy ${cell}_dummy
    cellname create $dummy
    pushstack $dummy
    box values 0 0 0 0
    getcell $cell child 0 0
    set x [expr {$x2 - $mim_contact_inset}]
    rect via3 [expr {$x - 0.16}] [expr {-$plate_top + 0.2}] [expr {$x + 0.16}] [expr {$plate_top - 0.2}]
    popstack

    dict set unit_cells $cell tab [expr {($cap_right + $x2) / 2.0}]
    dict set unit_cells $cell via2 [expr {$cap_right + 0.35}]
    return $cell
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
# Grid of {name top bottom} from the bottom left, the ring included, with
# checks that the plan is mirrored, each side in its own half, each
# capacitor of more than one unit centred on its half and every unit of
# one size.
proc mirrored {pattern} {
    regexp {^(.*)([pn])(\??)$} $pattern -> stem side tail
    return $stem[string map {p n n p} $side]$tail
}

proc pattern_side {pattern} {
    regexp {([pn])\??$} $pattern -> side
    return $side
}

proc unit_grid {} {
    global unit_letters unit_plan devices
    set plan [lreverse [regexp -all -inline {\S+} $unit_plan]]
    set columns [string length [lindex $plan 0]]
    if {$columns % 2} {error "plan is $columns wide, so it has no halves"}
    set half [expr {$columns / 2}]
    foreach {letter pattern} $unit_letters {dict set queues $letter [units_of $pattern]}
    set dummy {dummy VSS VSS}
    set ring [lrepeat [expr {$columns + 2}] $dummy]
    set grid [list $ring]
    set sizes {}
    foreach line $plan {
        set letters [split $line ""]
        if {[llength $letters] != $columns} {error "plan row $line is not $columns wide"}
        set row [list $dummy]
        for {set column 0} {$column < $columns} {incr column} {
            set letter [lindex $letters $column]
            set mirror [lindex $letters end-$column]
            set side [expr {$column < $half ? "p" : "n"}]
            set centre [expr {($half - 1) / 2.0 + ($side eq "p" ? 0 : $half)}]
            if {$letter eq "-"} {
                if {$mirror ne "-"} {error "plan row $line is not mirrored"}
                lappend row $dummy
                continue
            }
            set pattern [dict get $unit_letters $letter]
            if {$mirror eq "-" || [dict get $unit_letters $mirror] ne [mirrored $pattern]} {
                error "plan row $line is not mirrored"
            }
            if {[pattern_side $pattern] ne $side} {error "plan row $line puts $letter in the other side's half"}
            set name [lindex [dict get $queues $letter] 0 0]
            dict set queues $letter [lrange [dict get $queues $letter] 1 end]
            lassign [dict get $devices $name] model nets w l
            if {"$w $l" ni $sizes} {lappend sizes "$w $l"}
            lappend row [list $name {*}$nets]
            dict lappend x_offsets $letter [expr {$column - $centre}]
            dict lappend y_offsets $letter [expr {[llength $grid] - ([llength $plan] + 1) / 2.0}]
        }
        lappend grid [lappend row $dummy]
    }
    lappend grid $ring

    dict for {letter queue} $queues {
        if {$queue ne {}} {error "plan leaves out [llength $queue] units of $letter"}
    }
    foreach letter [dict keys $x_offsets] {
        set xs [dict get $x_offsets $letter]
        set ys [dict get $y_offsets $letter]
        if {[llength $xs] > 1 && ([tcl::mathop::+ {*}$xs] != 0 || [tcl::mathop::+ {*}$ys] != 0)} {
            error "units of $letter are not centred on their half"
        }
    }
    if {[llength $sizes] != 1} {error "unit capacitors differ in size: $sizes"}
    return $grid
}

# ---------------------------------------------------------------------------
# Switch blocks
# ---------------------------------------------------------------------------
# Each side's rows are placed and routed by the row placer on their own,
# and their spines are kept for the array's wiring.
proc switch_block {side} {
    global switch_rows switch_spines rows devices ports block spine_x spine_y spine_end
    set all_devices $devices
    set all_ports $ports
    set top_block $block
    set rows [string map [list % $side] $switch_rows]
    set devices [dict filter $all_devices key x*$side.*]
    set ports [string map [list % [string toupper $side]] $switch_spines]
    set block switches_$side
    set ::plate_wires {}
    unset -nocomplain spine_y
    place_rows
    route
    guard_rings

    set spines {}
    foreach net $ports {
        set ys [lsort -real [dict get $spine_y $net]]
        dict set spines $net [list [dict get $spine_x $net] [expr {[lindex $ys 0] - $spine_end}] [expr {[lindex $ys end] + $spine_end}]]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set devices $all_devices
    set ports $all_ports
    set cell ${block}_units
    set block $top_block
    return [list $cell $spines $y1 $y2]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
set block capacitor_array
read_schematic capacitor_array {circuits/switch.spice circuits/capacitor_array.spice}
set grid [unit_grid]
lassign [lrange [dict get $devices [lindex $grid 1 1 0]] 2 3] unit_w unit_l
lassign [switch_block p] p_cell p_spines p_low p_high
lassign [switch_block n] n_cell n_spines
set mim_cell [array_unit $unit_w $unit_l]

load ${block}_units
snap internal
units microns

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
foreach key {x1 x2 y1 y2 tab via2} {set unit_$key [dict get $unit_cells $mim_cell $key]}
set pitch_x [expr {$unit_x2 - $unit_x1 + $array_gap}]
set pitch_y [expr {$unit_y2 - $unit_y1 + $array_gap}]
set columns [llength [lindex $grid 0]]
set array_width [expr {$columns * $pitch_x - $array_gap}]
set array_height [expr {[llength $grid] * $pitch_y - $array_gap}]
set middle [expr {$array_width / 2.0}]

# top and bottom nets of each row, with the x of each unit's via
proc add_span {name row net x} {
    upvar #0 $name spans
    set row_spans [expr {[dict exists $spans $row] ? [dict get $spans $row] : {}}]
    dict lappend row_spans $net $x
    dict set spans $row $row_spans
}

# Units of the left half are flipped, so that the tabs of both halves face
# their own side's spines and no track comes near the middle of the array.
set top_spans {}
set bottom_spans {}
for {set row 0} {$row < [llength $grid]} {incr row} {
    set y [expr {$row * $pitch_y - $unit_y1}]
    for {set column 0} {$column < $columns} {incr column} {
        lassign [lindex $grid $row $column] name top bottom
        if {$column < $columns / 2} {
            set x [expr {$column * $pitch_x + $unit_x2}]
            set flip {h}
            set sign -1
        } else {
            set x [expr {$column * $pitch_x - $unit_x1}]
            set flip {}
            set sign 1
        }
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        if {$name eq "dummy"} {
            getcell ${mim_cell}_dummy {*}$flip child 0 0
            continue
        }
        getcell $mim_cell {*}$flip child 0 0
        add_span top_spans $row $top [expr {$x + $sign * $unit_tab}]
        if {$bottom ne "VSS"} {add_span bottom_spans $row $bottom [expr {$x + $sign * $unit_via2}]}
    }
}

# VSS plates are joined to their neighbours on metal3, so the ring, the
# inner dummies and the loads' bottom plates are one net
for {set row 0} {$row < [llength $grid]} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $grid $row $column 2] ne "VSS"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {$column + 1 < $columns && [lindex $grid $row $column+1 2] eq "VSS"} {
            rect metal3 [expr {$x + $pitch_x - $array_gap - 0.1}] [expr {$y + 1.0}] [expr {$x + $pitch_x + 0.1}] [expr {$y + $pitch_y - $array_gap - 1.0}]
        }
        if {$row + 1 < [llength $grid] && [lindex $grid $row+1 $column 2] eq "VSS"} {
            rect metal3 [expr {$x + 1.0}] [expr {$y + $pitch_y - $array_gap - 0.1}] [expr {$x + $pitch_x - $array_gap - 1.0}] [expr {$y + $pitch_y + 0.1}]
        }
    }
}

# ---------------------------------------------------------------------------
# Switch blocks and spines
# ---------------------------------------------------------------------------
# The P block sits left of the array, centred on it, with its outer spine
# a side gap from the array's own SP spine, and the N block is its mirror.
set sp_x [expr {-$side_gap}]
set outer_x [lindex [dict get $p_spines OUTP] 0]
set p_origin [expr {$sp_x - $side_gap - $outer_x}]
set n_origin [expr {2 * $middle - $p_origin}]
set block_y [expr {$array_height / 2.0 - ($p_low + $p_high) / 2.0}]
box values [um $p_origin]um [um $block_y]um [um $p_origin]um [um $block_y]um
getcell $p_cell child 0 0
box values [um $n_origin]um [um $block_y]um [um $n_origin]um [um $block_y]um
getcell $n_cell h child 0 0

# x and extent of a spine in the top cell. SP and SN are the array's own,
# drawn only as far as their tracks reach.
proc spine_at {side net} {
    global p_spines n_spines p_origin n_origin block_y sp_x middle
    if {$net eq "S[string toupper $side]"} {
        set x [expr {$side eq "p" ? $sp_x : 2 * $middle - $sp_x}]
        return [list $x 1e9 -1e9]
    }
    lassign [dict get [set ${side}_spines] $net] x low high
    set x [expr {$side eq "p" ? $p_origin + $x : $n_origin - $x}]
    return [list $x [expr {$low + $block_y}] [expr {$high + $block_y}]]
}

# ---------------------------------------------------------------------------
# Array tracks
# ---------------------------------------------------------------------------
# Top plates run on metal5 over their row and bottom plates on metal2 under
# it, each net to its own side's spine and within its own side's half.
# Nets whose spans do not overlap share a track.
proc side_of {net} {string tolower [string index $net end]}

# {net xs low high offset} for each net of a row, slots centred on the row.
# Each net takes the first slot that it fits, the shortest first, so that
# the two halves take their slots alike.
proc tracks {spans pitch width} {
    global middle
    set nets {}
    foreach {net xs} $spans {
        set x [lindex [spine_at [side_of $net] $net] 0]
        set low [tcl::mathfunc::min $x {*}$xs]
        set high [tcl::mathfunc::max $x {*}$xs]
        if {[side_of $net] eq "p" ? $high + $width / 2 >= $middle : $low - $width / 2 <= $middle} {
            error "track of $net reaches into the other side's half"
        }
        lappend nets [list [expr {$high - $low}] $net $xs $low $high]
    }

    set slots {}
    set result {}
    foreach track [lsort -real -index 0 $nets] {
        lassign $track length net xs low high
        set slot 0
        foreach taken $slots {
            set free 1
            foreach {other_low other_high} $taken {
                if {$low < $other_high && $high > $other_low} {set free 0}
            }
            if {$free} break
            incr slot
        }
        if {$slot == [llength $slots]} {lappend slots {}}
        lset slots $slot [concat [lindex $slots $slot] $low $high]
        lappend result [list $net $xs $low $high $slot]
    }
    set middle_slot [expr {([llength $slots] - 1) / 2.0}]
    return [lmap track $result {
        lassign $track net xs low high slot
        list $net $xs $low $high [expr {($slot - $middle_slot) * $pitch}]
    }]
}

set spine_ys {}
foreach {plate_spans pitch width layer unit_via spine_vias} [list \
    $top_spans    $top_pitch    $top_width   metal5 via4 {via4 via3} \
    $bottom_spans $bottom_pitch $track_width metal2 via2 {via2}] {
    dict for {row spans} $plate_spans {
        set y_row [expr {$row * $pitch_y + ($unit_y2 - $unit_y1) / 2.0}]
        foreach track [tracks $spans $pitch $width] {
            lassign $track net xs low high offset
            set y [expr {$y_row + $offset}]
            rect $layer [expr {$low - $width / 2}] [expr {$y - $width / 2}] [expr {$high + $width / 2}] [expr {$y + $width / 2}]
            foreach x $xs {square $unit_via $x $y [set ${unit_via}_size]}
            set x [lindex [spine_at [side_of $net] $net] 0]
            foreach via $spine_vias {square $via $x $y [set ${via}_size]}
            dict lappend spine_ys $net $y
        }
    }
}

# ---------------------------------------------------------------------------
# Shared buses
# ---------------------------------------------------------------------------
# Nets of both blocks join on metal2 under everything, VSS nearest, which
# also takes the ring's bottom row.
set y_bus [expr {min(0.0, $block_y + $p_low) - $bus_gap}]
foreach net $shared_nets {
    set x_p [lindex [spine_at p $net] 0]
    set x_n [lindex [spine_at n $net] 0]
    rect metal2 [expr {$x_p - $track_width / 2}] [expr {$y_bus - $track_width / 2}] [expr {$x_n + $track_width / 2}] [expr {$y_bus + $track_width / 2}]
    foreach x [list $x_p $x_n] {square via2 $x $y_bus $via2_size}
    dict lappend spine_ys $net $y_bus
    dict set bus_y $net $y_bus
    set y_bus [expr {$y_bus - $bus_pitch}]
}
set y_vss [dict get $bus_y VSS]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x + $pitch_x / 2.0}]
    rect metal3 [expr {$x - 0.5}] [expr {$y_vss - 0.3}] [expr {$x + 0.5}] 0.5
    square via2 $x $y_vss $via2_size
}

# spines stretched to the array's tracks and the buses
set spine_tops {}
foreach side {p n} {
    dict for {net ys} $spine_ys {
        if {$net ni $shared_nets && [side_of $net] ne $side} continue
        lassign [spine_at $side $net] x low high
        set low [tcl::mathfunc::min $low {*}[lmap y $ys {expr {$y - $spine_end}}]]
        set high [tcl::mathfunc::max $high {*}[lmap y $ys {expr {$y + $spine_end}}]]
        rect metal3 [expr {$x - $spine_width / 2}] $low [expr {$x + $spine_width / 2}] $high
        if {![dict exists $spine_tops $net]} {dict set spine_tops $net [list $x $high]}
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
foreach net $ports {
    lassign [dict get $spine_tops $net] x y
    set y [expr {$y - 0.2}]
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
}

write_layout
quit -noprompt
