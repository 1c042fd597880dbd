# ==============================================================================
#  lcvco_pkdet.tcl   Magic layout of the peak detector
# ==============================================================================

# ------------------------------------------------------------------------------
#  Device table
# ------------------------------------------------------------------------------

# sink stacks: four 4 um / 1 um devices each, the stack's top net first
set sink_width   4.0
set sink_length  1.0
set sink_stacks {
    -1 {REF SR1 SR2 SR3 VSS}
     1 {DH  SD1 SD2 SD3 VSS}
}

# follower row: {x w nf gate stripes}, stripes left to right
set followers {
    {-2.0  2.0  1  LP   {VDD HOLD}}
    { 0.0  2.0  2  VDD  {VDD RSRC VDD}}
    { 2.0  2.0  1  LN   {HOLD VDD}}
}

# threshold string, left to right: {net at top end, bar length}; a bar's
# other end is named for the bar below it in series
set bar_width  0.5
set bars {
    {REF  5.6} {RSRC 5.6} {HOLD 5.6} {RL2 5.6} {RL2 5.6}
    {RL4  5.6} {RL4  5.6} {DL   5.6} {DL  4.9} {DH  4.9}
}
# bottom ends joined in pairs, by bar index
set bottom_pairs {{0 1} {2 3} {4 5} {6 7} {8 9}}

# capacitors left to right: {net w l}, MIM sizes
set capacitors {
    {REF   3.5  6.0}
    {HOLD 13.0  6.0}
    {DL    3.5  6.0}
    {DH    3.5  6.0}
}

# ------------------------------------------------------------------------------
#  Placement rules
# ------------------------------------------------------------------------------
# Units are um, the axis of symmetry is x = 0 and the bottom edge y = 0.
# Bottom to top: the VSS rail over a ptap strip, the Metal1 links of the
# sink stacks, the sink row with its IREF gate bar, the LP and LN tracks,
# the follower row, the HOLD and RSRC tracks, the VDD rail, the resistor
# bars, the TopVia1 islands and the capacitor row.
# The sink stacks stand mirrored about the axis, each stack's top device
# nearest it. The followers flank the replica's two fingers, so the pair
# and the replica share one centroid. Sink gates are contacted at the top
# and stripes leave downwards; follower gates are contacted at the bottom
# and stripes leave upwards. The replica's gates join its outer VDD stripe.
# Every end net of the string is on a top pad. Vertical Metal3 lines carry
# HOLD, RSRC, REF and DH from the rows to the bars and the TopVia1 islands,
# and REF, DL and DH on under the capacitors to their pins at the top
# edge. No line that leaves the rows crosses the LP or LN track. The MIM
# bottom plates are VSS, joined by a Metal5 strip along the top edge and
# taken down to the rail by a Metal4 strap at the left edge. LP and LN
# enter on Metal5 at the side edges, IREF on Metal2 at the bottom edge.

set half_width    14.75
set sink_first    1.2
set sink_pitch    2.2
set link_y        1.55
set sink_centre   4.2
set gate_track_y  7.3
set follower_centre 9.0
set hold_track_y  10.3
set rsrc_track_y  10.9
set vdd_bottom    11.3
set vdd_top       12.3
set bar_centre    16.0
set bar_pitch     1.3
set island_y      20.4
set jog_y         19.6
set plate_bottom  21.2
set plate_gap     0.4
set top_edge      28.7
set pin_y         0.75
set edge_stack    13.3
set strap_x       -14.5

# x of each net's Metal3 riser from the rows, and of its island line to
# the capacitor and, for DH, DL and REF, on to the pin at the top edge
array set riser {
    REF  -1.0  DH  1.0  HOLD -3.25  RSRC -4.55
}
array set column {
    REF  -12.4  HOLD -3.25  DL  7.3  DH  12.4  RSRC -4.55
}

# ------------------------------------------------------------------------------
#  Drawing primitives
# ------------------------------------------------------------------------------

source layout/primitives.tcl

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# TopVia1 from a Metal5 island to TopMetal1
proc topvia1 {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# ------------------------------------------------------------------------------
#  Kit cells
# ------------------------------------------------------------------------------

# One PCell per size, placed by the centre of its poly, which is the centre
# of a resistor bar and of a MIM.
array set kit_cell {}

proc kit_cell {generator args} {
    global kit_cell
    set key "$generator/$args"
    if {![info exists kit_cell($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$generator proto {*}$args
        set kit_cell($key) [instance list celldef proto]
        select cell proto
        delete
        select clear
    }
    return $kit_cell($key)
}

# gate pad at the top (topc) or the bottom
proc nmos_cell {w l nf top} {
    return [kit_cell sg13_lv_nmos w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] \
        full_metal 1 viasrc 0 viadrn 0 viagate 0]
}

proc place {cell x y {orient 0}} {
    box $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
    select clear
}

# Magic writes no EXTBlock (111/0) for rppd, so each bar gets a cell of that
# layer read from a GDS file of its own with 'gds readonly true', which
# Magic copies unchanged. It equals the pSD that Magic draws, the poly
# grown by 0.18 um.
proc gds_record {type kind {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $kind $data]
}

proc write_markers {file cells} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set out [gds_record 0 2 [binary format S 600]]
    append out [gds_record 1 2 $date]
    append out [gds_record 2 6 pkdet_markers]
    append out [gds_record 3 5 [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a51]]
    foreach {cell hx hy} $cells {
        append out [gds_record 5 2 $date]
        if {[string length $cell] % 2} {append cell "\0"}
        append out [gds_record 6 6 $cell]
        set hx [expr {round($hx * 1000)}]
        set hy [expr {round($hy * 1000)}]
        append out [gds_record 8 0]
        append out [gds_record 13 2 [binary format S 111]]
        append out [gds_record 14 2 [binary format S 0]]
        append out [gds_record 16 3 [binary format I10 [list -$hx -$hy $hx -$hy $hx $hy -$hx $hy -$hx -$hy]]]
        append out [gds_record 17 0]
        append out [gds_record 7 0]
    }
    append out [gds_record 4 0]
    set channel [open $file wb]
    puts -nonewline $channel $out
    close $channel
}

# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------

drc off
crashbackups stop
file mkdir build/gds
file delete -force build/gds/lcvco_pkdet.gds
gds readonly true
units microns
snap internal

# one marker cell for each bar length
set marker_cells {}
array set marker {}
foreach bar $bars {
    set length [lindex $bar 1]
    set name pkdet_bar_mark_[string map {. p} $length]
    if {[info exists marker($length)]} continue
    set marker($length) $name
    lappend marker_cells $name [expr {$bar_width / 2.0 + 0.18}] [expr {$length / 2.0 + 0.61}]
}
file mkdir build/lcvco_pkdet
set marker_file build/lcvco_pkdet/markers.gds
write_markers $marker_file $marker_cells
gds read $marker_file

cellname create lcvco_pkdet
edit
load lcvco_pkdet

# ------------------------------------------------------------------------------
#  Sink stacks
# ------------------------------------------------------------------------------

# Each stack runs from the axis outwards. Its top device's inner stripe
# drops to the link height and onto Metal2; the stripes that join two
# devices are linked on Metal1 under the row; the last outer stripe drops
# to the rail.
set sink [nmos_cell $sink_width $sink_length 1 1]
set h [expr {($sink_width + 0.55) / 2.0}]
set sink_diff_bottom [expr {$sink_centre - $h + 0.18}]
set sink_diff_top [expr {$sink_centre + $h - 0.37}]
set stripe_offset [expr {$sink_length / 2.0 + 0.19}]
set gate_pad_bottom [expr {$sink_diff_top + 0.14}]
set gate_pad_top [expr {$sink_diff_top + 0.30}]

foreach {side nets} $sink_stacks {
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$side * ($sink_first + $k * $sink_pitch)}]
        place $sink $x $sink_centre
        set inner [expr {$x - $side * $stripe_offset}]
        set outer [expr {$x + $side * $stripe_offset}]
        set top_of_drop [expr {$sink_diff_bottom + 0.2}]
        if {$k == 0} {
            vline m1 $inner $top_of_drop [expr {$link_y - 0.18}] 0.13
            via m1 m2 $inner $link_y
            hline m2 $inner $riser([lindex $nets 0]) $link_y 0.2
        } else {
            vline m1 $inner $top_of_drop [expr {$link_y - 0.15}] 0.13
        }
        if {$k < 3} {
            vline m1 $outer $top_of_drop [expr {$link_y - 0.15}] 0.13
            set next_inner [expr {$outer + $side * ($sink_pitch - 2 * $stripe_offset)}]
            hline m1 $outer $next_inner $link_y 0.15
            rect m1 [expr {min($outer, $next_inner) - 0.13}] [expr {$link_y - 0.15}] \
                [expr {max($outer, $next_inner) + 0.13}] [expr {$link_y + 0.15}]
        } else {
            vline m1 $outer $top_of_drop 0.5 0.13
        }
    }
}

# IREF gate bar over every pad, down to its pin on Metal2
set sink_outer [expr {$sink_first + 3 * $sink_pitch}]
rect m1 [expr {-$sink_outer - 0.48}] $gate_pad_bottom [expr {$sink_outer + 0.48}] [expr {$gate_pad_top + 0.1}]
set iref_y [expr {($gate_pad_bottom + $gate_pad_top + 0.1) / 2.0}]
via m1 m2 0.0 $iref_y
vline m2 0.0 0 $iref_y 0.1

# ------------------------------------------------------------------------------
#  Follower row
# ------------------------------------------------------------------------------

set pitch 0.51
set h [expr {(2.0 + 0.55) / 2.0}]
set follower_diff_bottom [expr {$follower_centre - $h + 0.37}]
set follower_diff_top [expr {$follower_centre + $h - 0.18}]
set pad_top [expr {$follower_diff_bottom - 0.14}]
set pad_bottom [expr {$follower_diff_bottom - 0.30}]
set stripe_start [expr {$follower_diff_top - 0.2}]

foreach device $followers {
    lassign $device x w nf gate stripes
    place [nmos_cell $w 0.13 $nf 0] $x $follower_centre

    set i 0
    foreach net $stripes {
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        switch $net {
            VDD  { vline m1 $xs $stripe_start [expr {$vdd_bottom + 0.5}] 0.13 }
            HOLD {
                vline m1 $xs $stripe_start [expr {$hold_track_y + 0.18}] 0.13
                via m1 m2 $xs $hold_track_y
            }
            RSRC {
                vline m1 $xs $stripe_start [expr {$rsrc_track_y + 0.18}] 0.13
                via m1 m2 $xs $rsrc_track_y
            }
        }
        incr i
    }

    set g0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set g1 [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    rect m1 [expr {$g0 - 0.13}] $pad_bottom [expr {$g1 + 0.13}] $pad_top
    if {$gate eq "VDD"} {
        set outer [expr {$x + $nf / 2.0 * $pitch}]
        rect m1 [expr {$g0 - 0.13}] $pad_bottom [expr {$outer + 0.13}] $pad_top
        vline m1 $outer $pad_bottom [expr {$follower_centre}] 0.13
    } else {
        vline m1 $x $pad_top [expr {$gate_track_y - 0.18}] 0.13
        via m1 m2 $x $gate_track_y
    }
}

# LP and LN out to the side edges
foreach side {-1 1} net {LP LN} {
    set x_stack [expr {$side * $edge_stack}]
    hline m2 [expr {$side * 2.0}] $x_stack $gate_track_y 0.15
    via m2 m5 $x_stack $gate_track_y
}

# HOLD joins both sources, RSRC leaves the replica
hline m2 $column(HOLD) 1.745 $hold_track_y 0.15
hline m2 $column(RSRC) 0.0 $rsrc_track_y 0.15

# VDD rail and ptap strip under the VSS rail
rect m1 -3.0 $vdd_bottom 3.0 $vdd_top
rect m1 [expr {-$half_width}] 0 $half_width 1.0
rect ptap [expr {-$half_width + 0.3}] 0.25 [expr {$half_width - 0.3}] 0.75
rect ptapc [expr {-$half_width + 0.4}] 0.35 [expr {$half_width - 0.4}] 0.65

# ------------------------------------------------------------------------------
#  Threshold string
# ------------------------------------------------------------------------------

# top and bottom pad centres of each bar, by index
set count [llength $bars]
set index 0
foreach bar $bars {
    lassign $bar net length
    set x [expr {($index - ($count - 1) / 2.0) * $bar_pitch}]
    set cell [kit_cell rppd w $bar_width l $length nx 1 guard 0 bar 0]
    place $cell $x $bar_centre
    place $marker($length) $x $bar_centre
    set pad [expr {$length / 2.0 + 0.24}]
    set bar_x($index) $x
    set bar_top($index) [expr {$bar_centre + $pad}]
    set bar_bottom($index) [expr {$bar_centre - $pad}]
    set bar_net($index) $net
    incr index
}

# pads of one net joined on Metal2 at the top, pairs joined at the bottom
proc pad_link {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.18}] [expr {min($y1, $y2) - 0.185}] \
        [expr {max($x1, $x2) + 0.18}] [expr {max($y1, $y2) + 0.185}]
}
for {set i 0} {$i < $count - 1} {incr i} {
    set j [expr {$i + 1}]
    if {$bar_net($i) eq $bar_net($j)} {
        pad_link $bar_x($i) $bar_top($i) $bar_x($j) $bar_top($j)
    }
}
foreach pair $bottom_pairs {
    lassign $pair i j
    pad_link $bar_x($i) $bar_bottom($i) $bar_x($j) $bar_bottom($j)
}

# terminals to their lines: straight down where the line is over the bar,
# along Metal2 (REF, DH) or Metal3 (DL, over DH's pad) where it is not
for {set i 0} {$i < $count} {incr i} {
    set net $bar_net($i)
    if {![info exists column($net)]} continue
    if {$net eq "DL" && $i != $count - 2} continue
    set x $bar_x($i)
    set y $bar_top($i)
    if {abs($column($net) - $x) < 0.01} {
        via m2 m3 $x $y
    } elseif {$net eq "DL"} {
        via m2 m3 $x $y
        hline m3 $x $column($net) $y 0.15
    } else {
        hline m2 $x $column($net) $y 0.185
        via m2 m3 $column($net) $y
    }
    set terminal_y($net) $y
}

# ------------------------------------------------------------------------------
#  Vertical lines
# ------------------------------------------------------------------------------

via m2 m3 $column(HOLD) $hold_track_y
vline m3 $column(HOLD) $hold_track_y $island_y 0.15
via m2 m3 $column(RSRC) $rsrc_track_y
vline m3 $column(RSRC) $rsrc_track_y $terminal_y(RSRC) 0.15
# REF and DH rise between the sink stacks, inside the LP and LN tracks,
# and cross to their island lines on Metal4. On the island lines they
# picked up 0.17 fF from LP and LN where those tracks crossed them, which
# put 1.8 mV of 960 MHz ripple on REF and DH.
foreach net {REF DH} {
    via m2 m3 $riser($net) $link_y
    vline m3 $riser($net) $link_y $jog_y 0.15
    via m3 m4 $riser($net) $jog_y
    hline m4 $riser($net) $column($net) $jog_y 0.15
    via m3 m4 $column($net) $jog_y
}
foreach net {REF DL DH} {
    vline m3 $column($net) $terminal_y($net) $top_edge 0.2
}

# ------------------------------------------------------------------------------
#  Capacitors
# ------------------------------------------------------------------------------

# Plates side by side from the left edge; each top plate comes down on a
# TopMetal1 arm to the island over its net's line.
set x [expr {-$half_width}]
set plate_top 0
foreach capacitor $capacitors {
    lassign $capacitor net w l
    set cell [kit_cell cap_cmim w $w l $l]
    set xc [expr {$x + $w / 2.0 + 0.6}]
    set yc [expr {$plate_bottom + $l / 2.0 + 0.6}]
    place $cell $xc $yc
    set x_island $column($net)
    via m3 m5 $x_island $island_y
    topvia1 $x_island $island_y
    rect m6 [expr {$x_island - 0.85}] [expr {$island_y - 0.85}] [expr {$x_island + 0.85}] $yc
    set x [expr {$x + $w + 1.2 + $plate_gap}]
    set plate_top [expr {max($plate_top, $plate_bottom + $l + 1.2)}]
}
if {$plate_top + 0.3 > $top_edge + 0.001} { error "capacitors reach past the top edge" }

# plates joined along the top, and down to the rail at the left edge
rect m5 [expr {-$half_width}] [expr {$plate_top - 0.5}] $half_width $top_edge
via m1 m4 $strap_x 0.5
vline m4 $strap_x 0.5 [expr {$plate_bottom + 1.0}] 0.2
via m4 m5 $strap_x [expr {$plate_bottom + 1.0}]

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

pin LP m5 [expr {-$half_width}] [expr {$gate_track_y - 0.5}] [expr {-$edge_stack + 0.3}] [expr {$gate_track_y + 0.5}] 1
pin LN m5 [expr {$edge_stack - 0.3}] [expr {$gate_track_y - 0.5}] $half_width [expr {$gate_track_y + 0.5}] 2
pin IREF m2 -0.1 0 0.1 0.5 3
foreach net {DH DL REF} index {4 5 6} {
    set x $column($net)
    pin $net m3 [expr {$x - 0.15}] [expr {$top_edge - 0.5}] [expr {$x + 0.15}] $top_edge $index
}
pin VDD m1 -1.0 $vdd_bottom 1.0 $vdd_top 7
pin VSS m1 -1.0 0 1.0 1.0 8

select top cell
puts "lcvco_pkdet [box values]"
gds write build/gds/lcvco_pkdet.gds
quit -noprompt
