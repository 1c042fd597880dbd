# ==============================================================================
#  lcvco_core.tcl   Magic layout of the VCO core
# ==============================================================================

# ------------------------------------------------------------------------------
#  Device table
# ------------------------------------------------------------------------------

# varactor, each side: sections of {length, fingers a device, rows}, two
# devices a row
set varactor_width      1.0
set varactor_sections   {{0.13 58 10}}

# cross-coupled pair, fingers a device
set pair_width          2.0
set pair_length         0.13
set pair_fingers        10

# tail mirror, one finger a device, in two rows: the first row's order
# left to right (F fixed, R reference, S0 S1 S2 the segments of 2, 4 and
# 8 fingers); the second row is its mirror image
set tail_width          4.0
set tail_length         1.0
set tail_order          {F S2 F S1 F S2 F F R S0 F F S2 F S1 F S2 F F}

# ------------------------------------------------------------------------------
#  Placement rules
# ------------------------------------------------------------------------------
# Units are um. The axis of symmetry is x = 0, the inductor edge is the top.
# The LP half of every matched group is the mirror image of its LN half.
# Every device is a one-finger or multi-finger PCell with its gate contacted
# at the top only. Terminals leave the device on Metal1 stubs, vertically,
# to horizontal Metal2 tracks (gates above, drains and sources below), so a
# stub may cross every track it does not belong to. Metal3 and Metal4 carry
# the vertical and horizontal links between groups.
# Varactor rows stack upwards. Gates join on a Metal1 bar at the top of each
# row, strapped on Metal2 and Metal3, and reach the LP or LN trunk at the
# inner edge of the half. Sources and drains join on a Metal1 bar under the
# row and reach the VTUNE trunk at the outer edge. Ptap strips run beside
# each device of a row, so that no nmos lies more than 13 um from a tap.
# The pair is one row of single fingers, ABBA repeated, with an end dummy on
# each side, between the varactor halves. The tail lies under it in two
# rows, each with a dummy at both ends, the second the first turned end for
# end, so every group of fingers (fixed part, reference, each segment) has
# its centroid on the axis, halfway between the rows. Each segment's gate
# line comes from the right channel on Metal4 and drops to its track.
# Dummies have every terminal on VSS, so LVS drops them.
# The bank cell lies under all of this, with the enable inverter, the
# sleep switches and clamps in its generator. LP and LN leave on TopMetal2
# at the top, every other port on Metal2 at the bottom.

set track_pitch 0.8
set track_width 0.4

# ------------------------------------------------------------------------------
#  Drawing primitives
# ------------------------------------------------------------------------------

source layout/primitives.tcl

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# One PCell per size, placed by its centre. A device's geometry follows
# from the generator's pitch (length + 0.38) and its margins with a top
# gate contact: the poly end cap under the diffusion (0.18) and the gate
# pad over it (0.37).
array set device_cell {}

proc device_cell {w l nf} {
    global device_cell
    set key "$w/$l/$nf"
    if {![info exists device_cell($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_nmos proto w $w l $l nf $nf guard 0 \
            topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
        set device_cell($key) [instance list celldef proto]
        select cell proto
        delete
        select clear
    }
    return $device_cell($key)
}

# The generator's top row of source and drain contacts ends 0.21 um below
# the gate pads, which on the varactor put about 48 fF from each tank node
# to VTUNE. That row is taken out and the stripes cut back to the two rows
# left, 0.16 um wide with a 0.05 um end cap, which still meets the contact
# enclosure rule. The offsets follow the generator's contact grid on a 1 um
# finger, so a new finger width needs a DRC run.
proc trim_contacts {w l nf} {
    load [device_cell $w $l $nf]
    set y1 [expr {-0.095 - $w / 2.0}]
    set y2 [expr {$y1 + $w}]
    set ycut [expr {$y2 - 0.405}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * ($l + 0.38)}]
        box values [expr {$x - 0.13}] $ycut [expr {$x + 0.13}] $y2
        erase ndiffc
        erase m1
        paint ndiff
        foreach dx {-0.13 0.08} {
            box values [expr {$x + $dx}] $y1 [expr {$x + $dx + 0.05}] $y2
            erase m1
        }
        box values [expr {$x - 0.08}] $ycut [expr {$x + 0.08}] [expr {$ycut + 0.05}]
        paint m1
    }
}

proc device_height {w} { expr {$w + 0.55} }
proc device_span {l nf} { expr {$nf * ($l + 0.38) + 0.3} }

# places a device with the bottom of its bounding box at y
proc place {w l nf x y} {
    set cell [device_cell $w $l $nf]
    set cy [expr {$y + [device_height $w] / 2.0}]
    box $x $cy $x $cy
    getcell $cell child 0 0 parent $x $cy
    select clear
}

# x of the source or drain stripe i, and of gate i
proc stripe_x {x l nf i} { expr {$x + ($i - $nf / 2.0) * ($l + 0.38)} }
proc gate_x {x l nf i} { expr {$x + ($i - ($nf - 1) / 2.0) * ($l + 0.38)} }

# diffusion top and bottom for a device placed at y
proc diff_bottom {y} { expr {$y + 0.18} }
proc diff_top {w y} { expr {$y + 0.18 + $w} }

# Metal1 stub from stripe i down to a track at yt, via at the track
proc stripe_down {x w l nf i y yt} {
    set xs [stripe_x $x $l $nf $i]
    rect m1 [expr {$xs - 0.13}] [expr {$yt - 0.18}] [expr {$xs + 0.13}] [expr {[diff_bottom $y] + 0.2}]
    via m1 m2 $xs $yt
}

# Metal1 stub from gate i up to a track at yt, via at the track
proc gate_up {x w l nf i y yt} {
    set xg [gate_x $x $l $nf $i]
    set yp [expr {[diff_top $w $y] + 0.14}]
    rect m1 [expr {$xg - 0.13}] $yp [expr {$xg + 0.13}] [expr {$yt + 0.18}]
    via m1 m2 $xg $yt
}

proc track {layer x1 x2 y} {
    global track_width
    set h [expr {$track_width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
#  Varactor half (LN side: inner edge at x = 0)
# ------------------------------------------------------------------------------

proc varactor_half {} {
    global varactor_width varactor_sections
    set w $varactor_width
    cellname create lcvco_varhalf
    edit
    load lcvco_varhalf

    # columns: inner trunk, tap, device, tap, device, tap, outer trunk
    set x_devices 5.6
    set widest 0
    foreach section $varactor_sections {
        lassign $section l nf rows
        set widest [expr {max($widest, [device_span $l $nf])}]
    }
    set x_second  [expr {$x_devices + $widest + 1.7}]
    set x_end     [expr {$x_second + $widest}]
    set taps [list {4.5 5.0} \
        [list [expr {$x_devices + $widest + 0.6}] [expr {$x_devices + $widest + 1.1}]] \
        [list [expr {$x_end + 0.6}] [expr {$x_end + 1.1}]]]
    set trunk_outer [list [expr {$x_end + 1.6}] [expr {$x_end + 3.6}]]
    lassign $trunk_outer xo1 xo2

    # rows of two devices
    set y 1.0
    foreach section $varactor_sections {
        lassign $section l nf rows
        set span [device_span $l $nf]
        set centres [list [expr {$x_devices + $span / 2.0}] [expr {$x_second + $span / 2.0}]]
        trim_contacts $w $l $nf
        load lcvco_varhalf
        for {set r 0} {$r < $rows} {incr r} {
            set yb [expr {$y + 0.35}]
            foreach xc $centres { place $w $l $nf $xc $yb }

            # Gates to the inner trunk on Metal1, Metal2 and Metal3 together:
            # a Metal1 bar alone along the 48 um row is about 30 ohm. The
            # straps are 0.6 um wide, which keeps them 0.95 um from the next
            # row's VTUNE bar and adds 0.075 ohm to the gates' path.
            set yp [expr {[diff_top $w $yb] + 0.14}]
            set x_last [expr {[gate_x [lindex $centres 1] $l $nf [expr {$nf - 1}]] + 0.3}]
            rect m1 0.2 $yp $x_last [expr {$yp + 0.3}]
            rect via1 0.3 [expr {$yp + 0.05}] 3.7 [expr {$yp + 0.25}]
            foreach xc $centres {
                for {set i 0} {$i < $nf} {incr i} {
                    set xg [gate_x $xc $l $nf $i]
                    rect via1 [expr {$xg - 0.1}] [expr {$yp + 0.05}] [expr {$xg + 0.1}] [expr {$yp + 0.25}]
                }
            }
            rect m2 0 $yp $x_last [expr {$yp + 0.6}]
            rect m3 0 $yp $x_last [expr {$yp + 0.6}]
            rect via2 4.3 [expr {$yp + 0.1}] [expr {$x_last - 0.2}] [expr {$yp + 0.5}]

            # sources and drains to the outer trunk
            rect m1 [stripe_x [lindex $centres 0] $l $nf 0] $y [expr {$xo2 - 0.3}] [expr {$y + 0.3}]
            foreach xc $centres {
                for {set i 0} {$i <= $nf} {incr i} {
                    set xs [stripe_x $xc $l $nf $i]
                    rect m1 [expr {$xs - 0.08}] $y [expr {$xs + 0.08}] [expr {[diff_bottom $yb] + 0.2}]
                }
            }
            rect via1 [expr {$xo1 + 0.1}] [expr {$y + 0.05}] [expr {$xo1 + 1.6}] [expr {$y + 0.25}]

            # tap contacts between the bars, 6 um at most from any part of a strip
            set ym [expr {$yb + [device_height $w] / 2.0}]
            foreach strip $taps {
                lassign $strip x1 x2
                rect m1 $x1 [expr {$ym - 0.25}] $x2 [expr {$ym + 0.25}]
                rect ptapc [expr {$x1 + 0.1}] [expr {$ym - 0.15}] [expr {$x2 - 0.1}] [expr {$ym + 0.15}]
            }

            set y [expr {$yp + 1.55}]
        }
    }
    set y_top $y

    # trunks
    rect m2 0 0 4.0 $y_top
    rect m3 0 0 4.0 $y_top
    rect m2 $xo1 0 $xo2 $y_top
    rect via2 0.2 0.2 3.8 [expr {$y_top - 0.2}]

    # tap strips, joined by the Metal1 bands at the bottom and top
    foreach strip $taps {
        lassign $strip x1 x2
        rect ptap $x1 -0.9 $x2 [expr {$y_top + 0.9}]
    }
    foreach layer {ptap m1} {
        rect $layer 0 -0.9 $xo2 -0.4
        rect $layer 0 [expr {$y_top + 0.4}] $xo2 [expr {$y_top + 0.9}]
    }
    rect ptapc 0.3 -0.8 [expr {$xo2 - 0.3}] -0.5
    rect ptapc 0.3 [expr {$y_top + 0.5}] [expr {$xo2 - 0.3}] [expr {$y_top + 0.8}]

    return [list $xo2 $y_top]
}

# ------------------------------------------------------------------------------
#  Rows of one-finger devices
# ------------------------------------------------------------------------------

# Each role is {gate left right}, the track of each terminal.
proc finger_row {w l x0 pitch y roles tracks} {
    set k 0
    set previous ""
    foreach role $roles {
        set x [expr {$x0 + $k * $pitch}]
        place $w $l 1 $x $y
        lassign $role gate left right
        gate_up     $x $w $l 1 0 $y [dict get $tracks $gate]
        stripe_down $x $w $l 1 0 $y [dict get $tracks $left]
        stripe_down $x $w $l 1 1 $y [dict get $tracks $right]
        if {$left eq $right} {
            set yt [dict get $tracks $left]
            rect m1 [stripe_x $x $l 1 0] [expr {$yt - 0.18}] [stripe_x $x $l 1 1] [expr {$yt + 0.18}]
        }

        # A stripe on the same track as its neighbour's is joined to it, so
        # that their via pads leave no notch at a tight pitch.
        if {$previous eq $left} {
            set yt [dict get $tracks $left]
            rect m1 [stripe_x [expr {$x - $pitch}] $l 1 1] [expr {$yt - 0.18}] [stripe_x $x $l 1 0] [expr {$yt + 0.18}]
        }
        set previous $right
        incr k
    }
}

# track heights: names above the row upwards, names below it downwards
proc row_tracks {w y above below} {
    global track_pitch
    set tracks [dict create]
    set yt [expr {$y + [device_height $w] + 0.5}]
    foreach name $above {
        dict set tracks $name $yt
        set yt [expr {$yt + $track_pitch}]
    }
    set yt [expr {$y - 0.5}]
    foreach name $below {
        dict set tracks $name $yt
        set yt [expr {$yt - $track_pitch}]
    }
    return $tracks
}

# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------

drc off
crashbackups stop
file mkdir build/gds
file delete -force build/gds/lcvco_core.gds build/gds/lcvco_var.gds
gds readonly true

# The bank is drawn first, in Magic's default units. Its script saves its
# cells in the current directory and reloads any it finds there, so that
# directory starts empty.
source layout/lcvco_bank.tcl
set here [pwd]
file delete -force build/magic
file mkdir build/magic
cd build/magic
lcvco_bank::draw
cd $here
addpath build/magic
units microns
snap internal

lassign [varactor_half] half_width half_height

# centre column, between the varactor halves
set column 20.5

# both halves with their VTUNE join, alone for its own extraction and as
# the core's copy without labels
proc varactor {cell gap half_width} {
    cellname create $cell
    edit
    load $cell
    box [expr {-$gap}] 0 [expr {-$gap}] 0
    getcell lcvco_varhalf child 0 0 parent [expr {-$gap}] 0 h
    getcell lcvco_varhalf child 0 0 parent $gap 0
    select clear

    # VTUNE: the outer trunks joined on Metal4 under the rows
    set x_outer [expr {$gap + $half_width - 1.0}]
    rect m4 [expr {-$x_outer - 1.0}] -0.2 [expr {$x_outer + 1.0}] 0.4
    via m2 m4 [expr {-$x_outer}] 0.1
    via m2 m4 $x_outer 0.1
}

varactor lcvco_var $column $half_width
pin LP    m3 [expr {-$column - 2.0}] [expr {$half_height - 1.0}] [expr {-$column}] $half_height 1
pin LN    m3 $column [expr {$half_height - 1.0}] [expr {$column + 2.0}] $half_height 2
pin VTUNE m4 -1.0 -0.2 1.0 0.4 3
rect m1 [expr {-$column - 0.1}] -0.9 [expr {$column + 0.1}] -0.4
pin VSS   m1 -0.5 -0.9 0.5 -0.4 4
select top cell
puts "lcvco_var [box values]"
gds write build/gds/lcvco_var.gds

varactor lcvco_vargroup $column $half_width

cellname create lcvco_core
edit
load lcvco_core
box 0 0 0 0
getcell lcvco_vargroup child 0 0 parent 0 0
select clear

# ------------------------------------------------------------------------------
#  Tail: two rows of dummy, fixed fingers, reference and segments, dummy
# ------------------------------------------------------------------------------

# At 1.9 um the fingers' diffusions are 0.22 um apart, and the tracks end
# 0.25 um short of the varactor's inner trunks.
set tail_pitch 1.9
array set tail_gate {F IREFg R IREFg S0 G0g S1 G1g S2 G2g}
array set tail_drain {F TAILd R IREFd S0 TAILd S1 TAILd S2 TAILd}
set count [expr {[llength $tail_order] + 2}]
set tail_x0 [expr {-($count - 1) * $tail_pitch / 2.0}]
set tail_x1 [expr {-$tail_x0}]

set y_row 4.1
set tail_rows {}
foreach order [list $tail_order [lreverse $tail_order]] {
    set roles [list {VSSg VSSs VSSs}]
    foreach finger $order { lappend roles [list $tail_gate($finger) $tail_drain($finger) VSSs] }
    lappend roles {VSSg VSSs VSSs}
    set tracks [row_tracks $tail_width $y_row {IREFg G0g G1g G2g VSSg} {TAILd IREFd VSSs}]
    finger_row $tail_width $tail_length $tail_x0 $tail_pitch $y_row $roles $tracks
    dict for {name yt} $tracks { track m2 [expr {$tail_x0 - 1.25}] [expr {$tail_x1 + 1.25}] $yt }
    foreach name {VSSg VSSs} { via m2 m3 [expr {$tail_x0 - 1.0}] [dict get $tracks $name] }
    foreach name {IREFg IREFd} { via m2 m3 [expr {$tail_x1 + 1.0}] [dict get $tracks $name] }
    via m2 m3 0 [dict get $tracks TAILd]
    lappend tail_rows $tracks
    set y_row [expr {[dict get $tracks VSSg] + 0.8 + 2.1}]
}
set tail_top [dict get [lindex $tail_rows 1] VSSg]

# ------------------------------------------------------------------------------
#  Pair: ABBA repeated, an end dummy on each side
# ------------------------------------------------------------------------------

set pair_pitch 1.3
set roles [list {VSSg VSSd VSSd}]
for {set i 0} {$i < 2 * $pair_fingers} {incr i} {
    if {$i % 4 == 0 || $i % 4 == 3} {
        lappend roles {LNg LPd TAIL}
    } else {
        lappend roles {LPg LNd TAIL}
    }
}
lappend roles {VSSg VSSd VSSd}
set count [llength $roles]
set pair_x0 [expr {-($count - 1) * $pair_pitch / 2.0}]
set pair_x1 [expr {-$pair_x0}]
set y_pair [expr {$tail_top + 0.8 + 0.5 + 3 * $track_pitch}]
set tracks [row_tracks $pair_width $y_pair {LNg LPg VSSg} {LPd LNd TAIL VSSd}]
finger_row $pair_width $pair_length $pair_x0 $pair_pitch $y_pair $roles $tracks
set xl [expr {$pair_x0 - 1.3}]
set xr [expr {$pair_x1 + 1.3}]
set xtrunk [expr {$column + 1.0}]
track m2 [expr {-$xtrunk}] $xr [dict get $tracks LPg]
track m2 [expr {-$xtrunk}] $xr [dict get $tracks LPd]
track m2 $xl $xtrunk [dict get $tracks LNg]
track m2 $xl $xtrunk [dict get $tracks LNd]
track m2 $xl $xr [dict get $tracks TAIL]
track m2 $xl $xr [dict get $tracks VSSg]
track m2 $xl $xr [dict get $tracks VSSd]
via m2 m3 0 [dict get $tracks TAIL]
set pair_top [dict get $tracks VSSg]

# tail node
rect m3 -0.2 [dict get [lindex $tail_rows 1] TAILd] 0.2 [dict get $tracks TAIL]
rect m3 -0.2 [dict get [lindex $tail_rows 0] TAILd] 0.2 [dict get [lindex $tail_rows 1] TAILd]

# substrate tie over the pair, joined to both VSS tracks
set y_tie [expr {$pair_top + 1.0}]
rect ptap [expr {-$column + 0.5}] $y_tie [expr {$column - 0.5}] [expr {$y_tie + 0.5}]
rect m1 [expr {-$column + 0.5}] $y_tie [expr {$column - 0.5}] [expr {$y_tie + 0.5}]
rect ptapc [expr {-$column + 0.7}] [expr {$y_tie + 0.1}] [expr {$column - 0.7}] [expr {$y_tie + 0.4}]
foreach x [list [expr {$pair_x0 - 1.0}] [expr {$pair_x1 + 1.0}]] {
    via m2 m3 $x [dict get $tracks VSSg]
    via m2 m3 $x [dict get $tracks VSSd]
    via m1 m3 $x [expr {$y_tie + 0.25}]
    rect m3 [expr {$x - 0.2}] [dict get $tracks VSSd] [expr {$x + 0.2}] [expr {$y_tie + 0.25}]
}
set x [expr {$pair_x0 - 1.0}]
rect m3 [expr {$x - 0.2}] $tail_top [expr {$x + 0.2}] [dict get $tracks VSSd]
rect m2 [expr {$x - 0.2}] [expr {$tail_top - 0.2}] [expr {$tail_x0 - 0.8}] [expr {$tail_top + 0.2}]
via m2 m3 $x $tail_top

# tail rails: VSS to the bottom band, IREF down to its pin
set x [expr {$tail_x0 - 1.0}]
rect m3 [expr {$x - 0.2}] -0.65 [expr {$x + 0.2}] [dict get [lindex $tail_rows 1] VSSg]
rect m1 [expr {-$column - 0.1}] -0.9 [expr {$column + 0.1}] -0.4
via m1 m3 $x -0.65
set x_iref [expr {$tail_x1 + 1.0}]
rect m3 [expr {$x_iref - 0.2}] -3.2 [expr {$x_iref + 0.2}] [dict get [lindex $tail_rows 1] IREFg]

# Segment gate lines: on Metal5 up into both rows at x_gate, over the
# varactor's VTUNE bar, then on Metal4 along the band between the varactor
# and the bank at y_band and down the right channel at x_channel, over the
# IREF rail, to pins left of IREF. The lines are ordered so that none
# crosses another on Metal4.
set x_gate    {16.4 17.2 18.0}
set y_band    {-3.5 -2.7 -1.9}
set x_edge [expr {$lcvco_bank::geo(width) / 2.0}]
set x_channel [list [expr {$x_edge + 0.66}] [expr {$x_edge + 1.46}] [expr {$x_edge + 2.26}]]
foreach k {0 1 2} xg $x_gate yb $y_band {
    set yt [dict get [lindex $tail_rows 1] G${k}g]
    rect m5 [expr {$xg - 0.2}] [expr {$yb - 0.2}] [expr {$xg + 0.2}] [expr {$yt + 0.2}]
    via m4 m5 $xg $yb
    foreach row $tail_rows { via m2 m5 $xg [dict get $row G${k}g] }
    rect m4 [expr {$xg - 0.2}] [expr {$yb - 0.2}] [expr {[lindex $x_channel $k] + 0.2}] [expr {$yb + 0.2}]
}

# ------------------------------------------------------------------------------
#  LP and LN on TopMetal2
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    set x [expr {$side * ($column + 2.0)}]
    for {set y 3.0} {$y < $half_height - 2.0} {set y [expr {$y + 7.0}]} {
        via m3 m7 $x $y 3.8 3.9
    }
    rect m7 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] [expr {$half_height + 3.0}]
}

# ------------------------------------------------------------------------------
#  Bank
# ------------------------------------------------------------------------------

# centred under the varactor, its ports read from the bank script
set bank_width  $lcvco_bank::geo(width)
set bank_height $lcvco_bank::geo(height)
set x_bank [expr {-$bank_width / 2.0}]
set y_bank [expr {-4.0 - $bank_height}]
box 0 0 0 0
getcell lcvco_bank child 0 0 parent $x_bank $y_bank
select clear
array set bank_port {}
foreach {name layer x1 y1 x2 y2} [lcvco_bank::ports] {
    set bank_port($name) [list [expr {$x_bank + $x1}] [expr {$y_bank + $y1}] [expr {$x_bank + $x2}] [expr {$y_bank + $y2}]]
}

# LP and LN buses down to the bank's own TopMetal2 ports
foreach {name side} {LP -1 LN 1} {
    lassign $bank_port($name) x1 y1 x2 y2
    set xc [expr {$side * ($column + 2.0)}]
    rect m7 [expr {min($x1, $xc - 3.0)}] -4.0 [expr {max($x2, $xc + 3.0)}] -1.0
    rect m7 [expr {$xc - 3.0}] -4.0 [expr {$xc + 3.0}] 0
    rect m7 $x1 [expr {$y1 - 1.0}] $x2 $y1
}

# ------------------------------------------------------------------------------
#  Guard ring and ports
# ------------------------------------------------------------------------------

set x_ring [expr {max($column + $half_width, $bank_width / 2.0 + 2.5)}]
set y_ring_bottom [expr {$y_bank - 2.5}]
set y_ring_top [expr {$half_height + 0.9}]
foreach layer {ptap m1} {
    rect $layer [expr {-$x_ring - 1.0}] $y_ring_bottom [expr {-$x_ring}] $y_ring_top
    rect $layer $x_ring $y_ring_bottom [expr {$x_ring + 1.0}] $y_ring_top
    rect $layer [expr {-$x_ring - 1.0}] $y_ring_bottom [expr {$x_ring + 1.0}] [expr {$y_ring_bottom + 1.0}]
    rect $layer [expr {-$x_ring}] [expr {$half_height + 0.4}] $x_ring $y_ring_top
    rect $layer [expr {-$x_ring}] -0.9 [expr {-$column - $half_width}] -0.4
    rect $layer [expr {$column + $half_width}] -0.9 $x_ring -0.4
}
rect ptapc [expr {-$x_ring - 0.8}] [expr {$y_ring_bottom + 0.2}] [expr {-$x_ring - 0.2}] [expr {$y_ring_top - 0.2}]
rect ptapc [expr {$x_ring + 0.2}] [expr {$y_ring_bottom + 0.2}] [expr {$x_ring + 0.8}] [expr {$y_ring_top - 0.2}]
rect ptapc [expr {-$x_ring + 0.2}] [expr {$y_ring_bottom + 0.2}] [expr {$x_ring - 0.2}] [expr {$y_ring_bottom + 0.8}]
rect ptapc [expr {-$column + 0.2}] [expr {$half_height + 0.5}] [expr {$column - 0.2}] [expr {$half_height + 0.8}]
set x_half [expr {$column + $half_width}]
if {$x_ring > $x_half + 1.0} {
    foreach y [list -0.8 [expr {$half_height + 0.5}]] {
        rect ptapc [expr {-$x_ring + 0.2}] $y [expr {-$x_half - 0.3}] [expr {$y + 0.3}]
        rect ptapc [expr {$x_half + 0.3}] $y [expr {$x_ring - 0.2}] [expr {$y + 0.3}]
    }
}

set y_pin [expr {$y_ring_bottom - 1.5}]
pin LP    m7 [expr {-$column - 5.0}] [expr {$half_height + 1.0}] [expr {-$column + 1.0}] [expr {$half_height + 3.0}] 1
pin LN    m7 [expr {$column - 1.0}] [expr {$half_height + 1.0}] [expr {$column + 5.0}] [expr {$half_height + 3.0}] 2

# VTUNE leaves on the left of the bank, IREF on its right
set x_vt [expr {-$bank_width / 2.0 - 1.2}]
rect m4 $x_vt -0.2 [expr {-$column - $half_width}] 0.4
via m3 m4 $x_vt 0.1
rect m3 [expr {$x_vt - 0.2}] $y_pin [expr {$x_vt + 0.2}] 0.1
via m2 m3 $x_vt [expr {$y_pin + 0.5}]
pin VTUNE m2 [expr {$x_vt - 0.3}] $y_pin [expr {$x_vt + 0.3}] [expr {$y_pin + 0.7}] 3

set x_out [expr {$bank_width / 2.0 + 1.2}]
rect m3 [expr {$x_iref - 0.2}] -3.2 $x_out -2.8
rect m3 [expr {$x_out - 0.2}] $y_pin [expr {$x_out + 0.2}] -2.8
via m2 m3 $x_out [expr {$y_pin + 0.5}]
pin IREF  m2 [expr {$x_out - 0.3}] $y_pin [expr {$x_out + 0.3}] [expr {$y_pin + 0.7}] 4

# The IREF clamp lies in the bank's generator, so the bank's IREF track
# leaves its right edge and joins the IREF rail here.
lassign $bank_port(IREF) x1 y1 x2 y2
rect m3 $x1 $y1 [expr {$x_out + 0.2}] $y2

# segment gate lines from the channel to their pins, G0 nearest IREF
set x_gpin [list [expr {$x_edge + 0.06}] [expr {$x_edge - 0.74}] [expr {$x_edge - 1.54}]]
set y_jog  [list [expr {$y_ring_bottom + 1.9}] [expr {$y_ring_bottom + 1.1}] [expr {$y_ring_bottom + 0.3}]]
set index 13
foreach k {0 1 2} xc $x_channel xp $x_gpin yj $y_jog yb $y_band {
    rect m4 [expr {$xc - 0.2}] [expr {$yj - 0.2}] [expr {$xc + 0.2}] [expr {$yb + 0.2}]
    rect m4 [expr {$xp - 0.2}] [expr {$yj - 0.2}] [expr {$xc + 0.2}] [expr {$yj + 0.2}]
    via m2 m4 $xp $yj
    rect m2 [expr {$xp - 0.15}] $y_pin [expr {$xp + 0.15}] $yj
    pin G$k m2 [expr {$xp - 0.15}] $y_pin [expr {$xp + 0.15}] [expr {$y_pin + 0.7}] $index
    incr index
}

# code bits, enable and supplies straight down from the bank; VSS joins the ring
set index 5
foreach name {B0 B1 B2 B3 B4 EN VDD VSS} {
    lassign $bank_port($name) x1 y1 x2 y2
    rect m2 $x1 $y_pin $x2 [expr {$y1 + 0.5}]
    pin $name m2 $x1 $y_pin $x2 [expr {$y_pin + 0.7}] $index
    incr index
}
lassign $bank_port(VSS) x1 y1 x2 y2
rect m1 [expr {$x1 - 0.1}] $y_ring_bottom [expr {$x2 + 0.1}] [expr {$y_ring_bottom + 1.0}]
box values $x1 [expr {$y_ring_bottom + 0.3}] $x2 [expr {$y_ring_bottom + 0.7}]
paint via1

select top cell
puts "lcvco_core [box values]"
gds write build/gds/lcvco_core.gds
quit -noprompt
