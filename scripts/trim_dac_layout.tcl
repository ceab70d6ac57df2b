# ---------------------------------------------------------------------------
# trim_dac_layout.tcl  trim DAC unit array and switches, drawn in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------
# Every device is drawn as one finger, as in the schematic, so that each
# keeps its own width bin.
set fingers {}

# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------
# The 43 units fill five rows of nine places, point-symmetric about the
# middle place, which holds bit 0. Every other bit and the return take their
# places in pairs through the centre, so that their centroids sit on it. The
# fixed unit and the odd diode unit flank bit 0, because neither enters a
# step. The middle row's two spare places are dummies beside its end dummies.
# Every row holds six source and drain nets, so that the rows keep one pitch.
#
#   a  bit 4    b  bit 3    c  bit 2    d  bit 1    e  bit 0
#   f  fixed    g  diode    r  return
set rows {
    units_1     {a xu4_[6-9]  b xu3_[67]  c xu2_3  d xu1_1  g xd6}     -abacdgaba-
    units_2     {a xu4_1[3-5]  b xu3_5  c xu2_2  g xd[45]  r xur[23]}  -rgabcagar-
    units_3     {a xu4_[45]  b xu3_[34]  e xu0_0  f xuf  g xd3}        --abgefba--
    units_4     {a xu4_1[0-2]  b xu3_2  c xu2_1  g xd[12]  r xur[01]}  -ragacbagr-
    units_5     {a xu4_[0-3]  b xu3_[01]  c xu2_0  d xu1_0  g xd0}     -abagdcaba-
}

# ---------------------------------------------------------------------------
# Switches and return
# ---------------------------------------------------------------------------
# Each bit's steering pair sits beside its inverter's pull-down. These rows
# take no dummy of a short device, because a dummy's source and drain pads on
# the bulk track are then closer than the metal spacing. The PMOS return
# diode is centred among its eight copies, and the pull-ups share its well.
lappend rows \
    switches    {p xsp?  n xsn?  i xin?}                                pnipnipnipnipni \
    returns     {a xptrimp?  b xptrimn?  c xpd  i xip?}                 -abbacabba-iiiii

source scripts/layout_rows.tcl

# ---------------------------------------------------------------------------
# Short rows at the spines
# ---------------------------------------------------------------------------
# The placer starts every row at the left edge. These rows are moved right to
# end under the array's right edge, so that the trim lines' tracks to the
# spines stay short. Only the units are in place yet, so a row is moved with
# its terminals and its ring's box.
proc align_right {names} {
    global rows row_boxes terminals
    set x_right [tcl::mathfunc::max {*}[lmap box $row_boxes {lindex $box 3}]]
    set index 0
    foreach {row letters plan} $rows {
        lassign [lindex $row_boxes $index] kind x1 y1 x2 y2
        set dx [um [expr {$x_right - $x2}]]
        if {$row in $names && $dx > 0} {
            box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
            select area
            move e [um $dx]um
            select clear
            lset row_boxes $index 1 [expr {$x1 + $dx}]
            lset row_boxes $index 3 [expr {$x2 + $dx}]
            set terminals [lmap terminal $terminals {
                lassign $terminal net x from track
                if {$from > $y1 && $from < $y2} {set x [expr {$x + $dx}]}
                list $net $x $from $track
            }]
        }
        incr index
    }
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
set block trim_dac
read_schematic trim_dac circuits/trim_dac.spice
place_rows
align_right {switches returns}

# no capacitors
set plate_wires {}
route
guard_rings
label_ports
write_layout
quit -noprompt
