# ==============================================================================
#  lcvco_bank.tcl   Switched MIM bank of lcvco, drawn in Magic
# ==============================================================================
#
#  Outline   0,0 to 189.08,135.41 um with the sizes below (lower left at the
#             cell origin, prBoundary drawn); draw returns width and height.
#  LP         TopMetal2, top edge, x 73.12 to 85.12
#  LN         TopMetal2, top edge, x 103.96 to 115.96 (LP mirrored about
#             the centre line x = 94.54)
#  B0 .. B4   Metal2, bottom edge, 0.3 um wide at x 9.0, 9.7, 10.4, 11.1, 11.8
#  VDD        Metal2, bottom edge, 0.3 um wide at x 12.5
#  VSS        Metal2, bottom edge, x 13.5 to 13.9, from the ptap ring (Metal1,
#             0.2 to 1.0 um inside the outline on all four sides)
#  EN         Metal2, bottom edge, 0.3 um wide at x 14.6
#  IREF       Metal3, right edge, on the IREF track; its clamp lies in the
#             generator, and the level above joins the edge to its pin
#
#  lcvco_bank::draw creates and saves lcvco_bank and its subcells in the
#  current directory; lcvco_bank::ports lists the port edges.

namespace eval lcvco_bank {

# ------------------------------------------------------------------------------
#  Sizes (um), from cells/lcvco_bank.spice
# ------------------------------------------------------------------------------

variable size
array set size {
    unit_cap_w      6.48
    unit_cap_l      6.48
    fixed_cap_w     18.14
    fixed_cap_l     18.14
    vbtop_cap_w     28.28
    vbtop_cap_l     28.28
    vbbot_cap_w     23.09
    vbbot_cap_l     23.09
    vb_cap_count    2
    cap_row_h       31.0
    switch_w        16
    switch_l        0.13
    switch_nf       4
    bar_w           0.5
    bar_l           20.45
    rra_l           49.3
    rrc_l           74.0
    rrb_l           131.5
    rx_l            7.7
    rpu_l           7.4
    mr_w            0.25
    mr_l            0.5
    mf_w            4
    mf_l            0.5
    msh_w           20
    msh_l           0.13
    msh_nf          4
    inv_n_w         0.5
    inv_l           0.13
    inv_p_w         {0.5 1 2 4 8}
    switch_p_w      4
    help_w          4
    vbclamp_w       1
    iref_clamp_w    4
    iref_clamp_nf   1
    en_n_w          0.5
    en_p_w          1
    delay_l         61.6
    delay_cap_w     14.5
    dummy_cap_w     2
    header_h        10.0
}

# ------------------------------------------------------------------------------
#  Placement rules
# ------------------------------------------------------------------------------
#
#  Array of 4 rows by 8 columns, row 0 at the top. Every cell is mirrored
#  about the array centre, (r, c) onto (3 - r, 7 - c), so bits 1 to 4 share
#  the centroid of the array. Bit 0 and the dummy unit take two of the four
#  centre cells, bit 1 the other two.
#
#  Rows 0 and 2 are flipped vertically, so the plates of rows 0 and 1 face
#  each other across one plate gap, as do rows 2 and 3, and the bias bars of
#  rows 1 and 2 face each other. Every plate has a plate on one side and bias
#  bars on the other, at the same distances.
#
#  A column of dummy MIMs stands at each side at the unit plate gap, and a
#  row of dummy MIMs above and below the array closes the ring. Every dummy
#  MIM has both plates on VSS, through a Metal5 frame tied to the ptap ring,
#  and lies under no LP or LN wire except where a strap crosses the top or
#  bottom row.
#
#  The dummy unit is drawn like the others with every net tied to VSS (both
#  plates of both MIMs, the switch and the bias bars), so LVS drops it as a
#  shorted dummy. Its top plates get no TopVia2 from the straps above.
#
#  Odd columns are mirrored left to right, so that neighbouring columns face
#  each other with plates of the same net. Their straps are drawn as one,
#  which halves the LP to LN coupling of the straps and the strap resistance.
#
#  LP and LN each have one TopMetal2 strap over their plates in every column
#  and one header across the top. The LP straps cross under the LN header on
#  TopMetal1, except those of the two end columns, which lie outside it; the
#  LN port crosses under the LP header on TopMetal1. The ports mirror each
#  other about the centre line. From the top edge to any unit, a side must
#  stay at or below 0.5 ohm: every TopMetal1 crossing gets three rows of
#  TopVia2, and every plate a 3 x 3 array. Between its via arrays each
#  crossing narrows to a neck (6 um for LP, 8 um for LN), which takes about
#  5 fF off the LP to LN coupling for 0.015 to 0.025 ohm.
#
#  Only the strap of its own top plate runs over a switch node's plate, and the
#  column lines keep to the channel between the plates.
#
#  The cap row under the array holds the fixed MIMs at its ends and the VB
#  generator's four MIMs between them; the tracks and the generator run
#  under it.

variable map {
    {4 3 4 2 2 4 3 4}
    {4 4 3 0 1 3 4 4}
    {4 4 3 1 D 3 4 4}
    {4 3 4 2 2 4 3 4}
}

# ------------------------------------------------------------------------------
#  Drawing primitives
# ------------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# One cut between Metal(n) and Metal(n+1), n = 1 to 4, with 0.38 um pads.
proc via {level x y} {
    set metals {- m1 m2 m3 m4 m5}
    centred [lindex $metals $level] $x $y 0.38 0.38
    centred [lindex $metals [expr {$level + 1}]] $x $y 0.38 0.38
    centred via$level $x $y 0.26 0.26
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# TopVia1 from a Metal5 island up to TopMetal1.
proc topvia1 {x y} {
    centred m5 $x $y 1.0 1.0
    centred m6 $x $y 1.7 1.7
    centred via5 $x $y 0.62 0.62
}

# TopVia2 array over an area of TopMetal1 and TopMetal2. Magic's via6 area
# already holds the 0.5 um enclosure.
proc topvia2 {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect m6 $x1 $y1 $x2 $y2
    rect m7 $x1 $y1 $x2 $y2
    rect via6 $x1 $y1 $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2 index {use signal}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    port use $use
    select clear
}

# ------------------------------------------------------------------------------
#  Device cells
# ------------------------------------------------------------------------------

variable devices
array set devices {}

# Draws one generator device, keeps its cell under a fixed name and removes
# the instance, so that every placement below sets the device origin exactly.
proc device {name generator args} {
    variable devices
    if {[info exists devices($name)]} {return $name}
    box values 0 0 0 0
    magic::gencell sg13g2::$generator tmp_$name {*}$args
    select cell tmp_$name
    set made [instance list celldef]
    delete
    cellname rename $made $name
    set devices($name) 1
    return $name
}

# Magic writes no EXTBlock (111/0) and no nSD (7/0) for rhigh, so every bar
# gets a cell of those two layers from a GDS file of its own, read with
# 'gds readonly true' so that Magic copies it into its output unchanged.
# Both layers must equal the pSD that Magic derives, which is the poly grown
# by 0.18 um with gaps under 0.37 um filled: the bars of a unit row merge into
# one block, and the generator's bars stand far enough apart to stay single.
variable markers {}

proc marker {name hx hy} {
    variable markers
    set cell ${name}_mark
    if {[lsearch -exact $markers $cell] < 0} {
        lappend markers $cell [expr {round($hx * 1000)}] [expr {round($hy * 1000)}]
    }
    return $cell
}

proc gds_record {type kind {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $kind $data]
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

proc write_markers {file} {
    variable markers
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set out [gds_record 0 2 [binary format S 600]]
    append out [gds_record 1 2 $date]
    append out [gds_record 2 6 [gds_string lcvco_bank_markers]]
    append out [gds_record 3 5 [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a51]]
    foreach {cell hx hy} $markers {
        append out [gds_record 5 2 $date]
        append out [gds_record 6 6 [gds_string $cell]]
        foreach {layer kind} {111 0 7 0} {
            append out [gds_record 8 0]
            append out [gds_record 13 2 [binary format S $layer]]
            append out [gds_record 14 2 [binary format S $kind]]
            append out [gds_record 16 3 [binary format I10 [list -$hx -$hy $hx -$hy $hx $hy -$hx $hy -$hx -$hy]]]
            append out [gds_record 17 0]
        }
        append out [gds_record 7 0]
    }
    append out [gds_record 4 0]
    set channel [open $file wb]
    puts -nonewline $channel $out
    close $channel
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# ------------------------------------------------------------------------------
#  Derived geometry
# ------------------------------------------------------------------------------

proc plate {w} {return [expr {$w + 1.2}]}

proc setup {} {
    variable size
    variable geo
    array unset geo

    # bias bar, drawn vertical by the generator and placed horizontal
    set geo(bar_len)    [expr {$size(bar_l) + 0.86}]
    set geo(bar_pad)    [expr {$size(bar_l) / 2.0 + 0.28}]
    set geo(bar_pitch)  0.98

    # unit cell
    set geo(pl)    [plate $size(unit_cap_w)]
    set geo(ph)    [plate $size(unit_cap_l)]
    set geo(mx)    0.5
    set geo(my)    0.5
    set geo(chan_min) 5.3
    set uw1 [expr {$geo(bar_len) + 0.7}]
    set uw2 [expr {2 * $geo(pl) + 2 * $geo(mx) + $geo(chan_min)}]
    set geo(uw)    [snap [expr {max($uw1, $uw2)}]]
    set geo(uh)    [snap [expr {$geo(my) + $geo(ph) + 0.9 + 5 * $geo(bar_pitch) + 0.7}]]
    set geo(chan_l) [expr {$geo(mx) + $geo(pl)}]
    set geo(chan_r) [expr {$geo(uw) - $geo(mx) - $geo(pl)}]

    # array and ring
    set geo(dummy_w)  [plate $size(dummy_cap_w)]
    set geo(xa)       [expr {1.2 + 1.0 + 0.6 + $geo(dummy_w) + 1.0 - $geo(mx)}]
    set geo(width)    [snap [expr {2 * $geo(xa) + 8 * $geo(uw)}]]
    set geo(cx)       [expr {$geo(width) / 2.0}]

    # vertical stack: cap row, bottom frame and dummies, array, top dummies
    # and frame, headers
    set geo(cap_y0)   1.4
    set geo(cap_y1)   [expr {$geo(cap_y0) + $size(cap_row_h)}]
    set geo(frame_b)  [expr {$geo(cap_y1) + 1.3}]
    set geo(dummy_b)  [expr {$geo(frame_b) + 1.6}]
    set geo(ya)       [expr {$geo(dummy_b) + $geo(dummy_w) + 1.0}]
    set geo(ya1)      [expr {$geo(ya) + 4 * $geo(uh)}]
    set geo(dummy_t)  [expr {$geo(ya1) + 0.6}]
    set geo(frame_t)  [expr {$geo(dummy_t) + $geo(dummy_w) + 0.6}]
    set geo(lp_via_b) [expr {$geo(frame_t) + 1.0 + 0.35 + 1.64}]
    set geo(lp_via_h) 5.9
    set geo(ln_hdr_b) [expr {$geo(lp_via_b) + $geo(lp_via_h) + 2.0}]
    set geo(ln_hdr_t) [expr {$geo(ln_hdr_b) + $size(header_h)}]
    set geo(lp_hdr_b) [expr {$geo(ln_hdr_t) + 2.0}]
    set geo(lp_hdr_t) [expr {$geo(lp_hdr_b) + $size(header_h)}]
    set geo(ln_stub_b) [expr {$geo(lp_hdr_t) + 2.0}]
    set geo(height)   [snap [expr {$geo(ln_stub_b) + $geo(lp_via_h)}]]

    # ports at the top: the LN port crosses under the LP header just right of
    # the LP strap of column 4
    set geo(port_w)    16.0
    set geo(lp_neck)   6.0
    set geo(ln_neck)   8.0
    set lp4 [lindex [strap_x 4 P] 1]
    set geo(ln_port_x) [expr {$lp4 + 1.64 + 0.4 + $geo(port_w) / 2.0}]
    set geo(lp_port_x) [expr {$geo(width) - $geo(ln_port_x)}]

    # tracks under the cap row, top to bottom; nets in braces share one
    # track, each over its own reach
    set geo(tracks) {B4 BIAS4 B3 BIAS3 B2 BIAS2 B1 BIAS1 B0 BIAS0 VB VX VG VREF VDD VSS
        EN ENB {DIVTOP FEEDTOP ENDELAY} {HELPMID IREF}}
    set geo(local) {VX VG VREF EN ENB DIVTOP FEEDTOP ENDELAY HELPMID IREF}
    set geo(track_pitch) 0.7
    set geo(track_top) [expr {$geo(cap_y1) - 1.2}]
    set index 0
    foreach group $geo(tracks) {
        foreach net $group {
            set geo(track,$net) [snap [expr {$geo(track_top) - $index * $geo(track_pitch)}]]
        }
        set geo(track_bottom) $geo(track,$net)
        incr index
    }
    set geo(track_x0) 1.4
    set geo(track_x1) [expr {$geo(width) - 1.4}]

    # port columns on Metal2 at the bottom edge: B0 to B4 and VDD, VSS, EN
    set geo(port_x0) 9.0
    set geo(vss_port_x) [expr {$geo(port_x0) + 6 * 0.7 + 0.5}]
    set geo(en_port_x) [expr {$geo(vss_port_x) + 0.9}]
}

# x range of the TopMetal1 plate of a unit's P or N MIM in column c; odd
# columns are mirrored, so that neighbouring columns face each other with
# plates and straps of the same net
proc strap_x {c side} {
    variable geo
    set x0 [expr {$geo(xa) + $c * $geo(uw)}]
    if {($side eq "P") == ($c % 2 == 0)} {
        set x1 [expr {$x0 + $geo(mx) + 0.8}]
    } else {
        set x1 [expr {$x0 + $geo(uw) - $geo(mx) - $geo(pl) + 0.8}]
    }
    return [list $x1 [expr {$x1 + $geo(pl) - 1.6}]]
}

# y of a cell's local coordinate, for a flipped or upright row
proc row_y {r ylocal} {
    variable geo
    set y0 [expr {$geo(ya1) - ($r + 1) * $geo(uh)}]
    if {$r % 2 == 0} {
        return [expr {$y0 + $geo(uh) - $ylocal}]
    }
    return [expr {$y0 + $ylocal}]
}

# ------------------------------------------------------------------------------
#  Unit cell
# ------------------------------------------------------------------------------

# Local coordinates of the unit, upright (plates at the top).
proc unit_local {} {
    variable geo
    variable size
    set l [expr {$size(switch_l)}]
    set wf [expr {$size(switch_w) / double($size(switch_nf))}]
    set u(pb)      [expr {$geo(uh) - $geo(my) - $geo(ph)}]
    set u(pc)      [expr {$u(pb) + $geo(ph) / 2.0}]
    set u(xc)      [expr {$geo(uw) / 2.0}]
    set u(sw_y)    [expr {$u(pc) + 0.8}]
    set u(diff_t)  [expr {$u(sw_y) - 0.095 + $wf / 2.0}]
    set u(diff_b)  [expr {$u(sw_y) - 0.095 - $wf / 2.0}]
    set u(a_y)     [expr {$u(diff_b) - 0.5}]
    set u(b_y)     [expr {$u(diff_b) - 1.2}]
    set u(gpad_b)  [expr {$u(diff_t) + 0.075}]
    set u(gpad_t)  [expr {$u(diff_t) + 0.365}]
    set u(g_y)     [expr {$u(gpad_t) + 0.4}]
    set u(pitch)   [expr {$l + 0.38}]
    set u(bar0)    [expr {$u(pb) - 0.9}]
    for {set i 0} {$i < 6} {incr i} {
        set u(bar,$i) [expr {$u(bar0) - $i * $geo(bar_pitch)}]
    }
    set u(bias_y)  $u(bar,2)
    set u(pad_l)   [expr {$u(xc) - $geo(bar_pad) + 0.04}]
    set u(pad_r)   [expr {$u(xc) + $geo(bar_pad) - 0.04}]
    return [array get u]
}

proc draw_unit {name dummy} {
    variable geo
    variable size
    array set u [unit_local]
    set nf $size(switch_nf)
    set wf [expr {$size(switch_w) / double($nf)}]

    load $name
    select top cell
    erase *
    set cap [device lcvco_bank_ucap cap_cmim w $size(unit_cap_w) l $size(unit_cap_l)]
    set sw  [device lcvco_bank_switch sg13_lv_nmos w $wf l $size(switch_l) nf $nf \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
    set bar [device lcvco_bank_bar rhigh w $size(bar_w) l $size(bar_l) nx 1 \
        guard 0 bar 0]

    # MIMs and switch
    set xp [expr {$geo(mx) + $geo(pl) / 2.0}]
    set xn [expr {$geo(uw) - $geo(mx) - $geo(pl) / 2.0}]
    place $cap $xp $u(pc)
    place $cap $xn $u(pc)
    place $sw $u(xc) $u(sw_y)

    # bias bars, rows 0 to 2 on A, 3 to 5 on B; the generator's end pads on
    # Metal2 are under the minimum area, so every one is widened
    for {set i 0} {$i < 6} {incr i} {
        place $bar $u(xc) $u(bar,$i) 90
        foreach x [list $u(pad_l) $u(pad_r)] {
            centred m2 $x $u(bar,$i) 0.38 0.4
        }
    }

    # substrate tie for the switch (latch-up spacing)
    centred ptap $u(xc) [expr {$u(pb) + 0.55}] 0.6 0.6
    centred ptapc $u(xc) [expr {$u(pb) + 0.55}] 0.36 0.36
    centred m1 $u(xc) [expr {$u(pb) + 0.55}] 0.46 0.46

    # switch drains (A) on Metal3 below the device, sources (B) lower. The
    # fingers keep Metal1 only, because Metal2 on every finger doubled the
    # drain-source coupling, which adds straight to the off capacitance.
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$u(xc) + ($i - $nf / 2.0) * $u(pitch)}]
        set y [expr {$i % 2 == 0 ? $u(a_y) : $u(b_y)}]
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$u(diff_b) + 0.3}]
        stack 1 3 $x $y
    }
    set xs0 [expr {$u(xc) - $nf / 2.0 * $u(pitch)}]
    set xs1 [expr {$u(xc) + $nf / 2.0 * $u(pitch)}]
    set xa_in [expr {$geo(chan_l) - 0.3}]
    set xb_in [expr {$geo(chan_r) + 0.3}]
    rect m3 $xa_in [expr {$u(a_y) - 0.15}] [expr {$xs1 + 0.19}] [expr {$u(a_y) + 0.15}]
    rect m3 [expr {$xs0 + $u(pitch) - 0.19}] [expr {$u(b_y) - 0.15}] $xb_in [expr {$u(b_y) + 0.15}]
    stack 3 5 $xa_in $u(a_y)
    stack 3 5 $xb_in $u(b_y)

    # gates joined on Metal2 above the top contacts, across the channel; the
    # contact pads on Metal1 stand closer than the Metal1 spacing, so they are
    # merged into one bar
    set xg [expr {($nf - 1) / 2.0 * $u(pitch) + 0.215}]
    rect m1 [expr {$u(xc) - $xg}] [expr {$u(diff_t) + 0.115}] [expr {$u(xc) + $xg}] [expr {$u(diff_t) + 0.325}]
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$u(xc) + ($j - ($nf - 1) / 2.0) * $u(pitch)}]
        rect m2 [expr {$x - 0.1}] $u(gpad_b) [expr {$x + 0.1}] [expr {$u(g_y) + 0.15}]
    }
    rect m2 [expr {$geo(chan_l) + 0.3}] [expr {$u(g_y) - 0.19}] \
        [expr {$geo(chan_r) - 0.3}] [expr {$u(g_y) + 0.19}]

    # bar chain: A, ra1 right, ra2 left, BIAS, rb2 right, rb1 left, B
    foreach {i j side} {0 1 r 1 2 l 3 4 r 4 5 l} {
        set x [expr {$side eq "r" ? $u(pad_r) : $u(pad_l)}]
        rect m1 [expr {$x - 0.145}] [expr {$u(bar,$j) - 0.23}] \
            [expr {$x + 0.145}] [expr {$u(bar,$i) + 0.23}]
    }

    # BIAS: row 2 right end to row 3 left end, on Metal2 along row 2
    set xj [expr {$u(pad_l) + 0.19 + 0.23}]
    rect m2 $xj [expr {$u(bar,2) - 0.19}] $u(pad_r) [expr {$u(bar,2) + 0.19}]
    rect m2 $xj [expr {$u(bar,3) - 0.19}] [expr {$xj + 0.38}] [expr {$u(bar,2) + 0.19}]
    rect m2 $u(pad_l) [expr {$u(bar,3) - 0.19}] [expr {$xj + 0.38}] [expr {$u(bar,3) + 0.19}]

    # A: P plate to the left end of row 0, on Metal2
    set ys [expr {$u(pb) + 0.3}]
    set xao [expr {$geo(mx) + 0.3}]
    stack 2 5 $xao $ys
    rect m2 [expr {$u(pad_l) - 0.15}] [expr {$u(bar,0)}] [expr {$u(pad_l) + 0.15}] [expr {$ys + 0.15}]
    rect m2 [expr {$u(pad_l) - 0.15}] [expr {$ys - 0.19}] $xao [expr {$ys + 0.19}]

    # B: N plate to the right end of row 5, on Metal3
    set xbo [expr {$geo(uw) - $geo(mx) - 0.3}]
    stack 3 5 $xbo $ys
    rect m3 [expr {$u(pad_r) - 0.15}] [expr {$u(bar,5)}] [expr {$u(pad_r) + 0.15}] [expr {$ys + 0.15}]
    rect m3 $xbo [expr {$ys - 0.19}] [expr {$u(pad_r) + 0.15}] [expr {$ys + 0.19}]
    via 2 $u(pad_r) $u(bar,5)

    if {$dummy} {
        # Every net of the dummy is tied to one net: the bar ends on both
        # sides, A to B, A to the gates, and the top plates to the bottom
        # plates. The column lines then tie that net to VSS.
        rect m1 [expr {$u(pad_l) - 0.145}] [expr {$u(bar,5) - 0.23}] \
            [expr {$u(pad_l) + 0.145}] [expr {$u(bar,0) + 0.23}]
        rect m1 [expr {$u(pad_r) - 0.145}] [expr {$u(bar,5) - 0.23}] \
            [expr {$u(pad_r) + 0.145}] [expr {$u(bar,0) + 0.23}]
        set xl [expr {$geo(chan_l) + 0.4}]
        rect m3 [expr {$xl - 0.15}] [expr {$u(b_y) - 0.15}] [expr {$xl + 0.15}] [expr {$u(g_y) + 0.15}]
        rect m3 $xl [expr {$u(b_y) - 0.15}] [expr {$xs0 + $u(pitch)}] [expr {$u(b_y) + 0.15}]
        via 2 $xl $u(g_y)
        foreach {xplate dir} [list $xp -1 $xn 1] {
            # Metal5 tab into the channel, TopMetal1 from the top plate
            set xt [expr {$xplate - $dir * ($geo(pl) / 2.0 + 1.1)}]
            rect m5 [expr {$xplate - $dir * $geo(pl) / 2.0}] [expr {$u(pc) + 1.2}] \
                [expr {$xt - $dir * 0.5}] [expr {$u(pc) + 2.4}]
            centred m5 $xt [expr {$u(pc) + 1.8}] 1.0 1.2
            centred via5 $xt [expr {$u(pc) + 1.8}] 0.62 0.62
            rect m6 [expr {$xplate}] [expr {$u(pc) + 0.95}] [expr {$xt - $dir * 0.85}] [expr {$u(pc) + 2.65}]
        }
    }
    save $name
}

# ------------------------------------------------------------------------------
#  Wire bookkeeping
# ------------------------------------------------------------------------------

# Vertical Metal2 and Metal4 runs and fixed pads, kept to catch two nets on
# the same track before Magic's DRC does.
variable runs {}
variable reach

proc claim {layer net x y1 y2 {half 0.19}} {
    variable runs
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach run $runs {
        lassign $run l n rx ry1 ry2 rh
        if {$l ne $layer || $n eq $net} continue
        if {abs($x - $rx) < $half + $rh + 0.21 && $y1 < $ry2 + 0.21 && $y2 > $ry1 - 0.21} {
            error "$layer: $net at x=$x y=$y1..$y2 meets $n at x=$rx y=$ry1..$ry2"
        }
    }
    lappend runs [list $layer $net $x $y1 $y2 $half]
}

proc track {net} {
    variable geo
    return $geo(track,$net)
}

# Vertical run on Metal2 or Metal4 from y to a track, with its via.
proc drop {layer net x y {half 0.15}} {
    variable reach
    lappend reach($net) $x
    set yt [track $net]
    claim $layer $net $x $y $yt $half
    rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $yt
    if {$layer eq "m2"} {via 2 $x $yt} else {via 3 $x $yt}
}

# ------------------------------------------------------------------------------
#  VB generator devices
# ------------------------------------------------------------------------------

# One MOS with its gate contacts at the bottom and its diffusion from y = bot
# up. Sources and single drains go up to their tracks on Metal2, a joined
# drain on Metal3 and Metal4, and the gate on Metal4 over the device.
proc mos {name type x0 bot w l nf nets} {
    lassign $nets d g s
    set wf [expr {$w / double($nf)}]
    # A single finger gets its gate contact without Via1: the generator's
    # Metal2 pad there stands 0.105 um from the Metal2 of a 0.5 um wide
    # finger, under the Metal2 spacing.
    set viagate [expr {$nf == 1 ? 0 : 100}]
    set cell [device $name sg13_lv_${type}mos w $wf l $l nf $nf guard 0 topc 0 botc 1 viagate $viagate]
    set y0 [expr {$bot + $wf / 2.0 - 0.095}]
    place $cell $x0 $y0
    set pitch [expr {$l + 0.38}]
    set yd [expr {$y0 + 0.095}]
    set top [expr {$yd + $wf / 2.0}]

    # A finger narrower than 0.3 um leaves its source and drain Metal1 under
    # the minimum area, so each stripe is lengthened upwards.
    if {$wf < 0.3} {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$x0 + ($i - $nf / 2.0) * $pitch}]
            rect m1 [expr {$x - 0.08}] $bot [expr {$x + 0.08}] [expr {$bot + 0.6}]
        }
    }

    # sources
    for {set i 1} {$i <= $nf} {incr i 2} {
        set x [expr {$x0 + ($i - $nf / 2.0) * $pitch}]
        drop m2 $s $x $yd 0.1
    }

    # drains
    if {$nf == 1} {
        drop m2 $d [expr {$x0 - $pitch / 2.0}] $yd 0.1
    } else {
        set yj [expr {$top + 0.6}]
        for {set i 0} {$i <= $nf} {incr i 2} {
            set x [expr {$x0 + ($i - $nf / 2.0) * $pitch}]
            claim m2 $d $x $yd $yj 0.1
            rect m2 [expr {$x - 0.1}] $yd [expr {$x + 0.1}] $yj
            via 2 $x $yj
        }
        rect m3 [expr {$x0 - $nf / 2.0 * $pitch - 0.19}] [expr {$yj - 0.15}] \
            [expr {$x0 + $nf / 2.0 * $pitch + 0.19}] [expr {$yj + 0.15}]
        via 3 $x0 $yj
        drop m4 $d $x0 $yj
    }

    # gates
    if {$nf == 1} {
        set xg $x0
        set yg [expr {$bot - 0.79}]
        rect m1 [expr {$x0 - 0.13}] $yg [expr {$x0 + 0.13}] [expr {$bot - 0.14}]
        via 1 $xg $yg
    } else {
        set yg [expr {$bot - 0.365 - 0.45}]
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {$x0 + ($j - ($nf - 1) / 2.0) * $pitch}]
            rect m2 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] [expr {$bot - 0.075}]
        }
        set xm [expr {($nf - 1) / 2.0 * $pitch + 0.215}]
        rect m1 [expr {$x0 - $xm}] [expr {$bot - 0.325}] [expr {$x0 + $xm}] [expr {$bot - 0.115}]
        set xg [expr {$x0 - $nf / 2.0 * $pitch - 0.6}]
        rect m2 $xg [expr {$yg - 0.15}] [expr {$x0 + ($nf - 1) / 2.0 * $pitch + 0.1}] [expr {$yg + 0.15}]
    }
    stack 2 4 $xg $yg
    drop m4 $g $xg $yg
    return [expr {$top + 0.4}]
}

# N-well over a group of pmos, with an ntap stripe below the gate contacts
# and the stripe tied to the bulk net's track at its left end.
proc well {x1 x2 bot top net} {
    rect nwell $x1 [expr {$bot - 2.3}] $x2 $top
    rect nsd [expr {$x1 + 0.4}] [expr {$bot - 1.9}] [expr {$x2 - 0.4}] [expr {$bot - 1.4}]
    rect nsc [expr {$x1 + 0.5}] [expr {$bot - 1.8}] [expr {$x2 - 0.5}] [expr {$bot - 1.5}]
    rect m1 [expr {$x1 + 0.45}] [expr {$bot - 1.85}] [expr {$x2 - 0.45}] [expr {$bot - 1.45}]
    set xt [expr {$x1 + 0.8}]
    via 1 $xt [expr {$bot - 1.65}]
    drop m2 $net $xt [expr {$bot - 1.65}]
}

# A bias bar laid along x, its ends on Metal2 pads, each end dropped to a
# track on Metal2.
proc hbar {name x0 y length nets} {
    variable size
    set cell [device $name rhigh w $size(bar_w) l $length nx 1 guard 0 bar 0]
    set half [expr {($length + 0.86) / 2.0}]
    set xc [expr {$x0 + $half}]
    place $cell $xc $y 90
    place [marker $name [expr {$length / 2.0 + 0.61}] 0.43] $xc $y
    set pad [expr {$length / 2.0 + 0.24}]
    lassign $nets left right
    drop m2 $left [expr {$xc - $pad}] $y
    drop m2 $right [expr {$xc + $pad}] $y
    return [expr {$x0 + 2 * $half}]
}

# ------------------------------------------------------------------------------
#  Top cell
# ------------------------------------------------------------------------------

proc bit_track {bit kind} {
    if {$bit eq "D"} {return VSS}
    return [expr {$kind eq "g" ? "B$bit" : "BIAS$bit"}]
}

proc draw {} {
    variable geo
    variable size
    variable map
    variable runs
    variable reach
    variable devices
    set runs {}
    array unset reach
    array unset devices
    variable markers
    set markers {}
    setup
    array set u [unit_local]

    set hx [expr {(7 * $geo(uw) + $size(bar_l) + 1.22) / 2.0}]
    set hy [expr {(5 * $geo(bar_pitch) + 0.86) / 2.0}]
    marker lcvco_bank_barrow $hx $hy
    foreach {name length} [list lcvco_bank_rrb $size(rrb_l) lcvco_bank_rrc $size(rrc_l) \
            lcvco_bank_rra $size(rra_l) lcvco_bank_rpu $size(rpu_l) lcvco_bank_rx $size(rx_l) \
            lcvco_bank_rdelay $size(delay_l)] {
        marker $name [expr {$length / 2.0 + 0.61}] 0.43
    }
    set file [file join [pwd] lcvco_bank_markers.gds]
    write_markers $file
    gds readonly true
    gds read $file
    gds readonly false

    draw_unit lcvco_bank_unit 0
    draw_unit lcvco_bank_dummy 1

    load lcvco_bank
    select top cell
    erase *
    set W $geo(width)
    set H $geo(height)

    # ---- units -----------------------------------------------------------
    for {set r 0} {$r < 4} {incr r} {
        set y0 [expr {$geo(ya1) - ($r + 1) * $geo(uh)}]
        for {set c 0} {$c < 8} {incr c} {
            set cell [expr {[lindex $map $r $c] eq "D" ? "lcvco_bank_dummy" : "lcvco_bank_unit"}]
            set x0 [expr {$geo(xa) + $c * $geo(uw)}]
            set flip [expr {$c % 2}]
            set orient [lindex {{0 h} {v 180}} [expr {1 - $r % 2}] $flip]
            place $cell [expr {$x0 + $flip * $geo(uw)}] [expr {$y0 + (1 - $r % 2) * $geo(uh)}] $orient
        }
    }

    # EXTBlock and nSD over the bars of each row
    for {set r 0} {$r < 4} {incr r} {
        set yc [row_y $r [expr {($u(bar,0) + $u(bar,5)) / 2.0}]]
        place lcvco_bank_barrow_mark $geo(cx) $yc
    }

    # ---- column lines: gate and bias of every bit in the column -------------
    for {set c 0} {$c < 8} {incr c} {
        set nets {}
        for {set r 0} {$r < 4} {incr r} {
            set bit [lindex $map $r $c]
            foreach kind {g b} {
                set net [bit_track $bit $kind]
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
        }
        set x0 [expr {$geo(xa) + $c * $geo(uw)}]
        set n [llength $nets]
        set xl0 [expr {$x0 + $geo(uw) / 2.0 - ($n - 1) / 2.0 * 0.7}]
        set top($c) {}
        foreach net $nets {
            set xline($c,$net) [expr {$xl0 + [lsearch -exact $nets $net] * 0.7}]
            set ytop($c,$net) [track $net]
        }
        for {set r 0} {$r < 4} {incr r} {
            set bit [lindex $map $r $c]
            foreach kind {g b} local [list $u(g_y) $u(bias_y)] {
                set net [bit_track $bit $kind]
                set x $xline($c,$net)
                set y [row_y $r $local]
                stack 2 4 $x $y
                if {$y > $ytop($c,$net)} {set ytop($c,$net) $y}
            }
        }
        foreach net $nets {
            set x $xline($c,$net)
            claim m4 $net $x [track $net] $ytop($c,$net) 0.15
            rect m4 [expr {$x - 0.15}] [track $net] [expr {$x + 0.15}] [expr {$ytop($c,$net) + 0.19}]
            via 3 $x [track $net]
        }
    }

    # ---- dummy MIM ring on a Metal5 frame at VSS ----------------------------
    set dcap_side [device lcvco_bank_dcap_side cap_cmim w $size(dummy_cap_w) l $size(unit_cap_l)]
    set dcap_end  [device lcvco_bank_dcap_end  cap_cmim w $size(unit_cap_w) l $size(dummy_cap_w)]
    set fl0 1.2
    set fr1 [expr {$W - 1.2}]
    set fb0 $geo(frame_b)
    set ft0 $geo(frame_t)
    rect m5 $fl0 $fb0 [expr {$fl0 + 1.0}] [expr {$ft0 + 1.0}]
    rect m5 [expr {$fr1 - 1.0}] $fb0 $fr1 [expr {$ft0 + 1.0}]
    rect m5 $fl0 $fb0 $fr1 [expr {$fb0 + 1.0}]
    rect m5 $fl0 $ft0 $fr1 [expr {$ft0 + 1.0}]
    set dxl [expr {$geo(xa) + $geo(mx) - 1.0 - $geo(dummy_w) / 2.0}]
    set dxr [expr {$W - $dxl}]
    for {set r 0} {$r < 4} {incr r} {
        set yc [row_y $r $u(pc)]
        foreach xd [list $dxl $dxr] xf [list [expr {$fl0 + 0.5}] [expr {$fr1 - 0.5}]] {
            place $dcap_side $xd $yc
            rect m5 $xf [expr {$yc - 0.5}] $xd [expr {$yc + 0.5}]
            topvia1 $xf $yc
            rect m6 $xf [expr {$yc - 0.85}] $xd [expr {$yc + 0.85}]
        }
    }
    for {set c 0} {$c < 8} {incr c} {
        foreach side {P N} {
            lassign [strap_x $c $side] x1 x2
            set xc [expr {($x1 + $x2) / 2.0}]
            foreach yc [list [expr {$geo(dummy_b) + $geo(dummy_w) / 2.0}] \
                             [expr {$geo(dummy_t) + $geo(dummy_w) / 2.0}]] \
                    yf [list [expr {$fb0 + 0.5}] [expr {$ft0 + 0.5}]] {
                place $dcap_end $xc $yc
                rect m5 [expr {$xc - 0.5}] $yf [expr {$xc + 0.5}] $yc
                topvia1 $xc $yf
                rect m6 [expr {$xc - 0.85}] $yf [expr {$xc + 0.85}] $yc
            }
        }
    }
    foreach x [list [expr {$fl0 + 0.5}] [expr {$fr1 - 0.5}]] xr [list 0.5 [expr {$W - 0.5}]] {
        foreach y [list [expr {$fb0 + 0.5}] [expr {$ft0 + 0.5}]] {
            stack 1 5 $x $y
            rect m1 $xr [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        }
    }

    # ---- LP and LN straps and headers ---------------------------------------
    set ybot [row_y 3 $u(pb)]
    foreach side {P N} {
        set lo($side) $W
        set hi($side) 0
        for {set c 0} {$c < 8} {incr c} {
            lassign [strap_x $c $side] x1 x2
            set lo($side) [expr {min($lo($side), $x1)}]
            set hi($side) [expr {max($hi($side), $x2)}]
        }
    }
    set xs_lp0 $lo(P)
    set xs_lp1 $hi(P)
    set xs_ln0 $lo(N)
    set xs_ln1 $hi(N)
    rect m7 $xs_ln0 $geo(ln_hdr_b) $xs_ln1 $geo(ln_hdr_t)
    rect m7 $xs_lp0 $geo(lp_hdr_b) $xs_lp1 $geo(lp_hdr_t)
    set tm1 [expr {$geo(ph) / 2.0 - 0.8}]
    # Straps of the same net in neighbouring columns are drawn as one. The
    # LP straps of the end columns lie outside the LN header and go straight
    # up; the others cross under it on TopMetal1.
    foreach side {P N} {
        set groups($side) {}
        for {set c 0} {$c < 8} {incr c} {
            lassign [strap_x $c $side] x1 x2
            set last [lindex $groups($side) end]
            if {$last ne "" && $x1 - [lindex $last 1] < 3.0} {
                lset groups($side) end 1 $x2
            } else {
                lappend groups($side) [list $x1 $x2]
            }
        }
    }
    foreach group $groups(N) {
        lassign $group x1 x2
        rect m7 $x1 $ybot $x2 $geo(ln_hdr_t)
    }
    foreach group $groups(P) {
        lassign $group x1 x2
        if {$x2 < $xs_ln0 - 2.0 || $x1 > $xs_ln1 + 2.0} {
            rect m7 $x1 $ybot $x2 $geo(lp_hdr_t)
            continue
        }
        set yv [expr {$geo(lp_via_b) + $geo(lp_via_h)}]
        set xm [expr {($x1 + $x2) / 2.0}]
        rect m7 $x1 $ybot $x2 $yv
        rect m6 $x1 $geo(lp_via_b) $x2 $yv
        rect m6 [expr {$xm - $geo(lp_neck) / 2.0}] $yv [expr {$xm + $geo(lp_neck) / 2.0}] $geo(lp_hdr_b)
        rect m6 $x1 $geo(lp_hdr_b) $x2 $geo(lp_hdr_t)
        topvia2 $x1 $geo(lp_via_b) $x2 [expr {$geo(lp_via_b) + $geo(lp_via_h)}]
        topvia2 $x1 $geo(lp_hdr_b) $x2 $geo(lp_hdr_t)
    }
    for {set c 0} {$c < 8} {incr c} {
        for {set r 0} {$r < 4} {incr r} {
            if {[lindex $map $r $c] eq "D"} continue
            set yc [row_y $r $u(pc)]
            foreach side {P N} {
                lassign [strap_x $c $side] x1 x2
                topvia2 $x1 [expr {$yc - $tm1}] $x2 [expr {$yc + $tm1}]
            }
        }
    }

    # LN port crosses under the LP header on TopMetal1
    set xp1 [expr {$geo(ln_port_x) - $geo(port_w) / 2.0}]
    set xp2 [expr {$geo(ln_port_x) + $geo(port_w) / 2.0}]
    set xn1 [expr {$geo(ln_port_x) - $geo(ln_neck) / 2.0}]
    set xn2 [expr {$geo(ln_port_x) + $geo(ln_neck) / 2.0}]
    rect m6 $xp1 $geo(ln_hdr_b) $xp2 $geo(ln_hdr_t)
    rect m6 $xn1 $geo(ln_hdr_t) $xn2 $geo(ln_stub_b)
    rect m6 $xp1 $geo(ln_stub_b) $xp2 [expr {$geo(ln_stub_b) + $geo(lp_via_h)}]
    topvia2 $xp1 $geo(ln_hdr_b) $xp2 $geo(ln_hdr_t)
    topvia2 $xp1 $geo(ln_stub_b) $xp2 [expr {$geo(ln_stub_b) + $geo(lp_via_h)}]
    rect m7 $xp1 $geo(ln_stub_b) $xp2 $H
    set xq1 [expr {$geo(lp_port_x) - $geo(port_w) / 2.0}]
    set xq2 [expr {$geo(lp_port_x) + $geo(port_w) / 2.0}]
    rect m7 $xq1 $geo(lp_hdr_b) $xq2 $H

    # ---- cap row: fixed MIMs at the ends, VB MIMs between ------------------
    draw_caps

    # ---- VB generator: bars, then transistors -------------------------------
    draw_generator

    # ---- tracks -----------------------------------------------------------
    # The generator's inner nets keep to the generator, because a track across
    # the bank put 64 fF on VX, half of it to VB, and slowed the VB loop.
    lappend reach(IREF) $W
    lappend reach(EN) $geo(en_port_x)
    foreach net [concat {*}$geo(tracks)] {
        set y [track $net]
        set x0 $geo(track_x0)
        set x1 $geo(track_x1)
        if {$net in $geo(local)} {
            set x0 [expr {max(0, [tcl::mathfunc::min {*}$reach($net)] - 0.5)}]
            set x1 [expr {min($W, [tcl::mathfunc::max {*}$reach($net)] + 0.5)}]
        }
        rect m3 $x0 [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
    }

    # ---- ptap ring, VSS to ring, ports ---------------------------------------
    foreach {layer in} {ptap 0.2 m1 0.25 ptapc 0.3} {
        set out [expr {1.0 - $in}]
        rect $layer $in $in [expr {$W - $in}] $out
        rect $layer $in [expr {$H - $out}] [expr {$W - $in}] [expr {$H - $in}]
        rect $layer $in $in $out [expr {$H - $in}]
        rect $layer [expr {$W - $out}] $in [expr {$W - $in}] [expr {$H - $in}]
    }
    foreach x [list 1.7 [expr {$W - 1.7}]] xr [list 0.5 [expr {$W - 0.5}]] {
        stack 1 3 $x [track VSS]
        rect m1 $xr [expr {[track VSS] - 0.2}] $x [expr {[track VSS] + 0.2}]
    }

    set index 1
    port_label LP m7 $xq1 [expr {$H - 1.0}] $xq2 $H $index
    incr index
    port_label LN m7 $xp1 [expr {$H - 1.0}] $xp2 $H $index
    incr index
    set xport $geo(port_x0)
    foreach net {B0 B1 B2 B3 B4 VDD} {
        claim m2 $net $xport 0 [track $net]
        rect m2 [expr {$xport - 0.15}] 0 [expr {$xport + 0.15}] [track $net]
        via 2 $xport [track $net]
        set use [expr {$net eq "VDD" ? "power" : "signal"}]
        port_label $net m2 [expr {$xport - 0.15}] 0 [expr {$xport + 0.15}] 0.5 $index $use
        incr index
        set xport [expr {$xport + 0.7}]
    }
    set xv [expr {$xport + 0.5}]
    via 1 $xv 0.5
    rect m2 [expr {$xv - 0.2}] 0 [expr {$xv + 0.2}] 0.69
    port_label VSS m2 [expr {$xv - 0.2}] 0 [expr {$xv + 0.2}] 0.5 $index ground
    incr index
    set xe $geo(en_port_x)
    claim m2 EN $xe 0 [track EN]
    rect m2 [expr {$xe - 0.15}] 0 [expr {$xe + 0.15}] [track EN]
    via 2 $xe [track EN]
    port_label EN m2 [expr {$xe - 0.15}] 0 [expr {$xe + 0.15}] 0.5 $index

    # outline
    set units [units]
    units internal
    property FIXED_BBOX [list 0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]]
    units {*}$units
    save lcvco_bank
    foreach cell [array names devices] {save $cell}
    return [list $W $H]
}

# Fixed MIMs at the two ends under the outer straps, then the VB-to-VSS
# MIMs and the VDD-to-VB MIMs, all top-aligned over the tracks.
proc draw_caps {} {
    variable geo
    variable size
    set W $geo(width)
    set y1 $geo(cap_y1)
    set pf [plate $size(fixed_cap_w)]
    set hf [plate $size(fixed_cap_l)]
    set fixed [device lcvco_bank_fixed cap_cmim w $size(fixed_cap_w) l $size(fixed_cap_l)]
    array set u [unit_local]

    # Both end columns have LP outside and LN inside. xcfp (LP over LN) at
    # the left takes its top plate from the outer strap and its bottom plate
    # from the inner one; xcfn (LN over LP) at the right the other way round.
    # Coordinates below run inwards from each edge.
    lassign [strap_x 0 P] o1 o2
    lassign [strap_x 0 N] i1 i2
    set yfb [expr {$y1 - $hf}]
    set ytab [expr {$yfb - 5.3}]
    foreach side {left right} {
        if {$side eq "left"} {
            set xf0 [expr {max($o1 - 0.8, $i1 + 3.0 - $pf)}]
            set top [list [expr {max($o1, $xf0 + 0.8)}] $o2]
            set tab [list $i1 [expr {min($xf0 + $pf, $i2)}]]
        } else {
            set xf0 [expr {max($o1 - 0.8, $i1 + 3.9 - $pf)}]
            set top [list $i1 [expr {min($i2, $xf0 + $pf - 0.8)}]]
            set tab [list [expr {max($o1, $xf0)}] $o2]
        }
        if {[lindex $top 1] - [lindex $top 0] < 2.9 || [lindex $tab 1] - [lindex $tab 0] < 2.9} {
            error "fixed MIM too narrow to reach both straps"
        }
        set edge($side) [expr {max($xf0 + $pf, [lindex $tab 1])}]
        set tm1($side) [expr {$xf0 + $pf - 0.8}]
        set sx [expr {$side eq "left" ? 1 : -1}]
        set ox [expr {$side eq "left" ? 0 : $W}]
        set fx [expr {$ox + $sx * ($xf0 + $pf / 2.0)}]
        place $fixed $fx [expr {$yfb + $hf / 2.0}]
        set a1 [expr {$ox + $sx * [lindex $top 0]}]
        set a2 [expr {$ox + $sx * [lindex $top 1]}]
        set b1 [expr {$ox + $sx * [lindex $tab 0]}]
        set b2 [expr {$ox + $sx * [lindex $tab 1]}]

        # top plate under the own-side strap, which runs on down over it
        rect m7 $a1 [expr {$yfb + 0.8}] $a2 [row_y 3 $u(pb)]
        topvia2 $a1 [expr {$yfb + 0.8}] $a2 [expr {$y1 - 0.8}]

        # bottom plate: Metal5 tab below the MIM, up to the other strap
        rect m5 $b1 $ytab $b2 [expr {$yfb + 0.1}]
        rect m6 $b1 $ytab $b2 [expr {$yfb - 0.9}]
        topvia1 [expr {($b1 + $b2) / 2.0}] [expr {$ytab + 0.7}]
        topvia2 $b1 [expr {$ytab + 1.5}] $b2 [expr {$yfb - 0.9}]
        rect m7 $b1 [expr {$ytab + 1.5}] $b2 [row_y 3 $u(pb)]
    }

    # xcvb1 and xcvb2, then xcvt1 and xcvt2 with the VB tab between the
    # pairs, then the VDD island. The two MIMs of a pair stand 0.6 um apart,
    # so that their Metal5 bottom plates merge, and one TopMetal1 bridge
    # joins their top plates.
    set xb0 [expr {max($edge(left) + 0.6, $tm1(left) + 1.64 + 0.85) + 1.1}]
    set pb [plate $size(vbbot_cap_w)]
    set hb [plate $size(vbbot_cap_l)]
    set pt [plate $size(vbtop_cap_w)]
    set ht [plate $size(vbtop_cap_l)]
    set stepb [expr {$size(vbbot_cap_w) + 0.6}]
    set stept [expr {$size(vbtop_cap_w) + 0.6}]
    set xb1 [expr {$xb0 + $pb + ($size(vb_cap_count) - 1) * $stepb}]
    set t0 [expr {$xb1 + 0.6}]
    set xt0 [expr {$t0 + 2.5}]
    set xt1 [expr {$xt0 + $pt + ($size(vb_cap_count) - 1) * $stept}]
    set xd [expr {$xt1 + 0.6 + 0.5}]
    set limit [expr {min($W - $edge(right) - 0.6, $W - $tm1(right) - 1.64 - 0.85)}]
    if {$xd + 0.5 > $limit} {error "cap row does not fit: [expr {$xd + 0.5}] > $limit"}
    if {max($hb, $ht) > $size(cap_row_h) + 0.01} {error "VB MIMs taller than the cap row"}

    # xcvb: VB over VSS
    set cb [device lcvco_bank_vbbot cap_cmim w $size(vbbot_cap_w) l $size(vbbot_cap_l)]
    for {set i 0} {$i < $size(vb_cap_count)} {incr i} {
        place $cb [expr {$xb0 + $pb / 2.0 + $i * $stepb}] [expr {$y1 - $hb / 2.0}]
    }
    rect m6 [expr {$xb0 + 0.8}] [expr {$y1 - $hb + 0.8}] [expr {$xb1 - 0.8}] [expr {$y1 - 0.8}]
    set xs [expr {$xb0 + 0.3}]
    stack 3 5 $xs [track VSS]
    claim m4 VSS $xs [track VSS] [track VSS]

    # xcvt: VDD over VB, with a Metal5 tab that takes the top plates of xcvb
    set ct [device lcvco_bank_vbtop cap_cmim w $size(vbtop_cap_w) l $size(vbtop_cap_l)]
    for {set i 0} {$i < $size(vb_cap_count)} {incr i} {
        place $ct [expr {$xt0 + $pt / 2.0 + $i * $stept}] [expr {$y1 - $ht / 2.0}]
    }
    rect m6 [expr {$xt0 + 0.8}] [expr {$y1 - $ht + 0.8}] [expr {$xt1 - 0.8}] [expr {$y1 - 0.8}]
    set yv [expr {$y1 - 2.5}]
    rect m5 $t0 [expr {$yv - 0.6}] [expr {$xt0 + 0.1}] [expr {$yv + 0.6}]
    topvia1 [expr {$t0 + 0.6}] $yv
    rect m6 [expr {$xb1 - 1.8}] [expr {$yv - 0.85}] [expr {$t0 + 0.6}] [expr {$yv + 0.85}]
    set xs [expr {$xt1 - 0.3}]
    stack 3 5 $xs [track VB]
    claim m4 VB $xs [track VB] [track VB]
    rect m5 [expr {$xd - 0.5}] [track VDD] [expr {$xd + 0.5}] [expr {$yv + 0.5}]
    topvia1 $xd $yv
    rect m6 [expr {$xt1 - 2.0}] [expr {$yv - 0.85}] $xd [expr {$yv + 0.85}]
    stack 3 5 $xd [track VDD]
    claim m4 VDD $xd [track VDD] [track VDD]

    # xcdelay: the restart helper's delay, ENDELAY over VSS, with its top
    # plate taken to a Metal5 island on its right as xcvt's is; its TopMetal1
    # keeps the TopMetal1 spacing from the VDD island's via pad
    variable reach
    set pe [plate $size(delay_cap_w)]
    set xe0 [expr {$xd + 0.85 + 1.64 - 0.8}]
    set xe1 [expr {$xe0 + $pe}]
    set xi [expr {$xe1 + 0.6 + 0.5}]
    if {$xi + 0.85 > $limit} {error "delay MIM does not fit: [expr {$xi + 0.85}] > $limit"}
    set ce [device lcvco_bank_delaycap cap_cmim w $size(delay_cap_w) l $size(delay_cap_w)]
    place $ce [expr {$xe0 + $pe / 2.0}] [expr {$y1 - $pe / 2.0}]
    rect m6 [expr {$xe0 + 0.8}] [expr {$y1 - $pe + 0.8}] [expr {$xe1 - 0.8}] [expr {$y1 - 0.8}]
    set xs [expr {$xe0 + 0.3}]
    stack 3 5 $xs [track VSS]
    claim m4 VSS $xs [track VSS] [track VSS]
    rect m5 [expr {$xi - 0.5}] [track ENDELAY] [expr {$xi + 0.5}] [expr {$yv + 0.5}]
    topvia1 $xi $yv
    rect m6 [expr {$xe1 - 2.0}] [expr {$yv - 0.85}] $xi [expr {$yv + 0.85}]
    stack 3 5 $xi [track ENDELAY]
    claim m4 ENDELAY $xi [track ENDELAY] [track ENDELAY]
    lappend reach(ENDELAY) $xi
}

# Bias bars in three rows under the tracks, the transistors below them.
proc draw_generator {} {
    variable geo
    variable size
    set yb [expr {$geo(track_bottom) - 1.2}]
    set pitch 1.3
    hbar lcvco_bank_rrb 30.0 $yb $size(rrb_l) {VG VSS}
    set x [hbar lcvco_bank_rrc 31.0 [expr {$yb - $pitch}] $size(rrc_l) {VREF VSS}]
    hbar lcvco_bank_rdelay [expr {$x + 1.2}] [expr {$yb - $pitch}] $size(delay_l) {EN ENDELAY}
    set x [hbar lcvco_bank_rra 32.0 [expr {$yb - 2 * $pitch}] $size(rra_l) {DIVTOP VREF}]
    set x [hbar lcvco_bank_rpu [expr {$x + 1.2}] [expr {$yb - 2 * $pitch}] $size(rpu_l) {FEEDTOP VB}]
    hbar lcvco_bank_rx [expr {$x + 1.2}] [expr {$yb - 2 * $pitch}] $size(rx_l) {VX VSS}

    # replica pmos in its own well (bulk VREF), the follower and the
    # complement pmos in one well on VB, then the nmos
    set bot 4.5
    set x 34.0
    set top [mos lcvco_bank_mr p [expr {$x + 2.2}] $bot $size(mr_w) $size(mr_l) 1 {VG VG VREF}]
    well $x [expr {$x + 3.6}] $bot $top VREF
    set x [expr {$x + 3.6 + 2.0}]
    set x1 $x
    set x [expr {$x + 2.2}]
    set top [mos lcvco_bank_mf p $x $bot $size(mf_w) $size(mf_l) 1 {VX VG VB}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$x + 2.0}]
        set wp [lindex $size(inv_p_w) $k]
        set top [expr {max($top, [mos lcvco_bank_ip$k p $x $bot $wp $size(inv_l) 1 [list BIAS$k B$k VB]])}]
    }
    set x [expr {$x + 1.2}]
    well $x1 $x $bot $top VB
    set x [expr {$x + 3.0}]
    mos lcvco_bank_msh n $x $bot $size(msh_w) $size(msh_l) $size(msh_nf) {VB VX VSS}
    set x [expr {$x + 2.0}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$x + 2.0}]
        mos lcvco_bank_in$k n $x $bot $size(inv_n_w) $size(inv_l) 1 [list BIAS$k B$k VSS]
    }

    # sleep switches, enable inverter and restart helper in one well on VDD.
    # FEEDTOP ends at the feed bar's left end, so the helper, whose gate is
    # on the same track as ENDELAY, stands to the right of it.
    set x1 [expr {$x + 2.0}]
    set x [expr {$x1 + 2.2}]
    set top [mos lcvco_bank_divon p $x $bot $size(switch_p_w) $size(inv_l) 1 {DIVTOP ENB VDD}]
    set x [expr {$x + 2.0}]
    mos lcvco_bank_feedon p $x $bot $size(switch_p_w) $size(inv_l) 1 {FEEDTOP ENB VDD}
    set x [expr {$x + 2.0}]
    mos lcvco_bank_enp p $x $bot $size(en_p_w) $size(inv_l) 1 {ENB EN VDD}
    set x [expr {$x + 10.0}]
    mos lcvco_bank_helpa p $x $bot $size(help_w) $size(inv_l) 1 {HELPMID ENDELAY VDD}
    set x [expr {$x + 2.0}]
    mos lcvco_bank_helpb p $x $bot $size(help_w) $size(inv_l) 1 {VB ENB HELPMID}
    set x [expr {$x + 1.2}]
    well $x1 $x $bot $top VDD

    # enable inverter nmos, VB clamp and IREF clamp
    set x [expr {$x + 6.3}]
    mos lcvco_bank_enn n $x $bot $size(en_n_w) $size(inv_l) 1 {ENB EN VSS}
    set x [expr {$x + 2.0}]
    mos lcvco_bank_vbclamp n $x $bot $size(vbclamp_w) $size(inv_l) 1 {VB ENB VSS}
    set x [expr {$x + 12.5}]
    mos lcvco_bank_irefclamp n $x $bot $size(iref_clamp_w) $size(inv_l) $size(iref_clamp_nf) {IREF ENB VSS}

    # sleep pull-downs of BIAS, at the row's end where ENB and every BIAS
    # track reach
    set x [expr {$x + 3.0}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$x + 2.0}]
        mos lcvco_bank_is$k n $x $bot $size(inv_n_w) $size(inv_l) 1 [list BIAS$k ENB VSS]
    }
}

# Port rectangles in um, for the level above.
proc ports {} {
    variable geo
    setup
    set H $geo(height)
    set list {}
    lappend list LP m7 [expr {$geo(lp_port_x) - $geo(port_w) / 2.0}] $H [expr {$geo(lp_port_x) + $geo(port_w) / 2.0}] $H
    lappend list LN m7 [expr {$geo(ln_port_x) - $geo(port_w) / 2.0}] $H [expr {$geo(ln_port_x) + $geo(port_w) / 2.0}] $H
    set x $geo(port_x0)
    foreach net {B0 B1 B2 B3 B4 VDD} {
        lappend list $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0
        set x [expr {$x + 0.7}]
    }
    lappend list VSS m2 [expr {$x + 0.3}] 0 [expr {$x + 0.7}] 0
    lappend list EN m2 [expr {$geo(en_port_x) - 0.15}] 0 [expr {$geo(en_port_x) + 0.15}] 0
    set y [track IREF]
    lappend list IREF m3 $geo(width) [expr {$y - 0.19}] $geo(width) [expr {$y + 0.19}]
    return $list
}

}
