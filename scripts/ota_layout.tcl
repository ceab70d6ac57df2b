# ---------------------------------------------------------------------------
# ota_layout.tcl  OTA with its CMFB, drawn in Magic
# ---------------------------------------------------------------------------
# Device sizes and instance counts are read from the schematics, so a resize
# is a rebuild. The tables below set the fingers and the placement.

# ---------------------------------------------------------------------------
# Fingers and rows
# ---------------------------------------------------------------------------
# Each device is drawn as this many parallel (or, for a resistor, series)
# fingers of W/n (L/n). A MOS finger must stay in its device's width bin,
# which is a single bin from 7 um up.
set fingers {
    xmn?              8
    xmp[1357]         4
    xmp[2468]         2
    xcmfb.xm?         2
    xcmfb.xrc?        2
    xcmfb.xr12        10
    xcmfb.xr34        10
}

# Rows from the bottom. A letter stands for the devices its pattern matches,
# taken one unit at a time in the order of the row's plan, and a dash is a
# dummy like its left neighbour (its right one at the start of a row).
# xpr and xps have three units each, so a dummy between them puts both
# centroids on the middle of their row.
set rows {
    resistors   {a xcmfb.xr12  b xcmfb.xr34}                            -abbaabbaabbaabbaabba-
    sense_pairs {a xcmfb.xm1  b xcmfb.xm2  c xcmfb.xm3  d xcmfb.xm4
                 e xcmfb.xrc?}                                          -abecdeeeedceba-
    bias_units  {a xcmfb.xt?  b xcmfb.xr?}                              -abababa-
    tail        {a xmt?}                                                -aaaaaaaa-
    input_pair  {a xmn1  b xmn2}                                        -abbaabbaabbaabba-
    bottom      {a xmbp?  b xmbn?  c xcmfb.xnd  d xcmfb.xndd}           -abbacdabba-
    cascodes    {a xmcp?  b xmcn?  c xcmfb.xnc  d xcmfb.xncd}           -abbacdabba-
    pcascodes   {a xmp2  b xmp4  c xmp6  d xmp8}                        -abcddcba-
    pmirrors    {a xmp1  b xmp3  c xmp5  d xmp7}                        -abcddcbaabcddcba-
    psources    {a xcmfb.xpr[0-9]  b xcmfb.xps[0-9]  c xcmfb.xprc
                 d xcmfb.xpsc  e xcmfb.xpd}                             -abb-aab-cde
}

# MIM capacitors above the rows, left to right, the first one mirrored so
# that both bottom-plate contacts face outwards
set capacitors {xcmfb.xcfp xcmfb.xcfn}

source scripts/layout_rows.tcl

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
set block ota
read_schematic ota {circuits/cmfb.spice circuits/ota.spice}
place_rows
place_capacitors
route
guard_rings
label_ports
write_layout
quit -noprompt
