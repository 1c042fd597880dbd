# ==============================================================================
#  sqbuf.tcl   Magic layout of the squaring buffer
# ==============================================================================

# ------------------------------------------------------------------------------
#  Device table
# ------------------------------------------------------------------------------

# Rows of one- and two-finger devices, mirrored about the axis x = 0. Each
# entry is {type w nf d P N}, with w the width of one finger and d the
# distance of its centre from the axis. P and N are {gate outer inner} for
# the P half (left) and the N half, outer and inner being the nets of the
# stripes away from and towards the axis; a two-finger device has its outer
# net on both outer stripes.
set half_devices {
    {n 3.0  1 10.5  {ENB VSS INP}  {VSS VSS INN}}
    {p 4.5  2 10.5  {VDD VDD INP}  {EN  VDD INN}}
    {n 1.0  1  9.0  {INP VSS P1}   {INN VSS N1}}
    {p 2.0  1  9.0  {INP VDD P1}   {INN VDD N1}}
    {n 0.5  1  7.5  {EN  P1  FBP}  {EN  N1  FBN}}
    {p 0.75 1  7.5  {ENB P1  FBP}  {ENB N1  FBN}}
    {n 1.5  1  6.0  {P1  VSS P2}   {N1  VSS N2}}
    {p 3.0  1  6.0  {P1  VDD P2}   {N1  VDD N2}}
    {n 0.3  1  4.5  {N2  P2  VSS}  {P2  N2  VSS}}
    {p 0.6  1  4.5  {N2  P2  VDD}  {P2  N2  VDD}}
    {n 1.0  1  3.0  {P2  VSS P3}   {N2  VSS N3}}
    {p 2.0  1  3.0  {P2  VDD P3}   {N2  VDD N3}}
    {n 1.0  1  1.5  {P3  VSS CK1}  {P3  VSS CK1}}
    {p 2.0  1  1.5  {P3  VDD CK1}  {P3  VDD CK1}}
}

# enable inverter on the axis: {type w gate left right}
set axis_devices {
    {n 0.5  EN  ENB VSS}
    {p 1.0  EN  ENB VDD}
}

# feedback resistor, each half: four bars in series
set bar_width    0.5
set bar_length   8.5
set bar_count    4

# coupling capacitor
set cap_size     8.0

# ------------------------------------------------------------------------------
#  Placement rules
# ------------------------------------------------------------------------------
# Units are um, the axis of symmetry is x = 0 and the bottom edge y = 0.
# Bottom to top: the VSS rail over a ptap strip, the NMOS drain tracks, the
# NMOS row, the gate tracks, the PMOS row, the PMOS drain tracks, the VDD
# rail over an ntap strip, the feedback bars and the coupling MIMs.
# NMOS gates are contacted at the top and PMOS gates at the bottom, so the
# gate tracks lie between the rows and an NMOS and a PMOS with one gate net
# share one Metal1 stub. Sources and drains leave on vertical Metal1 stubs,
# the sources straight to their rail, the drains to horizontal Metal2
# tracks. Vertical Metal3 lines join the tracks of a net, one line a net at
# a fixed x, and carry CK1 and EN down to their Metal2 pins at the bottom
# edge. INP and INN rise on theirs to the MIM top plates, and LP and LN
# enter on Metal5 into the bottom plates at the side edges.
# The dummy clamps have their gates tied to their own outer stripes.

set half_width   15.0
set row_pitch    0.8
set track_width  0.4

# track names by channel, nearest the row first; nets sharing a height must
# not overlap. P2 and N2 swing in antiphase, so EN and ENB run between their
# gate tracks: side by side they coupled 1.7 fF, which counts twice.
set tracks_nmos  {{INP P1 P2 P3 CK1 INN N1 N2 N3} {FBP ENB FBN}}
set tracks_gate  {{EN} {P2} {ENB} {INP P1 P3 N1 INN} {N2}}
set tracks_pmos  {{INP P1 P2 P3 CK1 INN N1 N2 N3} {FBP ENB FBN}}

# x of each net's vertical Metal3 line
array set column {
    INP -9.75  P1 -8.25  FBP -6.75  P2 -5.25  P3 -2.25  ENB -0.75
    CK1  0.0   EN  0.75
    INN  9.75  N1  8.25  FBN  6.75  N2  5.25  N3  2.25
}

# heights
set vss_top      1.0
set nmos_bottom  2.9
set pmos_bottom  10.65
set vdd_bottom   17.5
set bar_bottom   20.0
set bar_pitch    1.3
set island_y     25.0

# ------------------------------------------------------------------------------
#  Drawing primitives
# ------------------------------------------------------------------------------

source layout/primitives.tcl

# TopVia1 from a Metal5 island to TopMetal1
proc topvia1 {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------------------------
#  Kit cells
# ------------------------------------------------------------------------------

# One PCell per size, placed by its centre, which is the centre of its poly
# and diffusion. NMOS gates are contacted at the top, PMOS gates at the
# bottom; either way the gate pad lies 0.14 um off the diffusion, and the
# poly reaches 0.18 um past the diffusion on the other side.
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

proc mos_cell {type w nf} {
    if {$type eq "n"} {
        return [kit_cell sg13_lv_nmos w $w l 0.13 nf $nf guard 0 topc 1 botc 0 \
            full_metal 1 viasrc 0 viadrn 0 viagate 0]
    }
    return [kit_cell sg13_lv_pmos w $w l 0.13 nf $nf guard 0 topc 0 botc 1 \
        full_metal 1 viasrc 0 viadrn 0 viagate 0]
}

proc place {cell x y {orient 0}} {
    box $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
    select clear
}

# Magic writes no EXTBlock (111/0) and no nSD (7/0) for rhigh, so each bar
# gets a cell of those two layers read from a GDS file of its own with
# 'gds readonly true', which Magic copies unchanged. Both equal the pSD
# that Magic draws, the poly grown by 0.18 um.
proc gds_record {type kind {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $kind $data]
}

proc write_marker {file cell hx hy} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set out [gds_record 0 2 [binary format S 600]]
    append out [gds_record 1 2 $date]
    append out [gds_record 2 6 sqbuf_markers]
    append out [gds_record 3 5 [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a51]]
    append out [gds_record 5 2 $date]
    if {[string length $cell] % 2} {append cell "\0"}
    append out [gds_record 6 6 $cell]
    set hx [expr {round($hx * 1000)}]
    set hy [expr {round($hy * 1000)}]
    foreach {layer kind} {111 0 7 0} {
        append out [gds_record 8 0]
        append out [gds_record 13 2 [binary format S $layer]]
        append out [gds_record 14 2 [binary format S $kind]]
        append out [gds_record 16 3 [binary format I10 [list -$hx -$hy $hx -$hy $hx $hy -$hx $hy -$hx -$hy]]]
        append out [gds_record 17 0]
    }
    append out [gds_record 7 0]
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
file delete -force build/gds/sqbuf.gds
gds readonly true
units microns
snap internal

file mkdir build/sqbuf
set marker_file build/sqbuf/markers.gds
write_marker $marker_file sqbuf_bar_mark [expr {$bar_length / 2.0 + 0.61}] 0.43
gds read $marker_file

cellname create sqbuf
edit
load sqbuf

# ------------------------------------------------------------------------------
#  Device rows
# ------------------------------------------------------------------------------

# every device as {type w nf x gate nets}, nets left to right by stripe
set placed {}
foreach device $half_devices {
    lassign $device type w nf d p_nets n_nets
    foreach side {-1 1} nets [list $p_nets $n_nets] {
        lassign $nets gate outer inner
        set stripes [expr {$nf == 1 ? [list $outer $inner] : [list $outer $inner $outer]}]
        if {$side > 0} { set stripes [lreverse $stripes] }
        lappend placed [list $type $w $nf [expr {$side * $d}] $gate $stripes]
    }
}
foreach device $axis_devices {
    lassign $device type w gate left right
    lappend placed [list $type $w 1 0.0 $gate [list $left $right]]
}

set nmos_top $nmos_bottom
set pmos_top $pmos_bottom
foreach device $placed {
    lassign $device type w
    if {$type eq "n"} {
        set nmos_top [expr {max($nmos_top, $nmos_bottom + $w + 0.55)}]
    } else {
        set pmos_top [expr {max($pmos_top, $pmos_bottom + $w + 0.55)}]
    }
}

# track heights
array set track_y {}
proc channel {name rows y0 step} {
    global track_y
    set y $y0
    foreach row $rows {
        foreach net $row { set track_y($name,$net) $y }
        set y [expr {$y + $step}]
    }
}
channel nmos $tracks_nmos [expr {$nmos_bottom - 0.5}] [expr {-$row_pitch}]
channel gate $tracks_gate [expr {$nmos_top + 0.5}] $row_pitch
channel pmos $tracks_pmos [expr {$pmos_top + 0.5}] $row_pitch
if {$track_y(gate,N2) + 0.5 > $pmos_bottom + 0.01} { error "gate tracks reach the PMOS row" }
if {$track_y(pmos,FBP) + 0.5 > $vdd_bottom + 0.01} { error "PMOS tracks reach the VDD rail" }

# x of every contact on each track, for the track's extent
array set reach {}
proc reach {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

set vdd_top [expr {$vdd_bottom + 1.0}]
set pitch 0.51
foreach device $placed {
    lassign $device type w nf x gate stripes
    set cell [mos_cell $type $w $nf]
    set h [expr {($w + 0.55) / 2.0}]
    if {$type eq "n"} {
        set yc [expr {$nmos_bottom + $h}]
        set diff_bottom [expr {$yc - $h + 0.18}]
        set diff_top [expr {$yc + $h - 0.37}]
    } else {
        set yc [expr {$pmos_bottom + $h}]
        set diff_bottom [expr {$yc - $h + 0.37}]
        set diff_top [expr {$yc + $h - 0.18}]
    }
    place $cell $x $yc

    # sources to the rail, drains to their tracks
    set i 0
    foreach net $stripes {
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$type eq "n"} {
            if {$net eq "VSS"} {
                vline m1 $xs 0.5 [expr {$diff_bottom + 0.2}] 0.13
            } else {
                set yt $track_y(nmos,$net)
                vline m1 $xs [expr {$yt - 0.18}] [expr {$diff_bottom + 0.2}] 0.13
                via m1 m2 $xs $yt
                reach nmos $net $xs
            }
        } else {
            if {$net eq "VDD"} {
                vline m1 $xs [expr {$diff_top - 0.2}] [expr {$vdd_bottom + 0.5}] 0.13
            } else {
                set yt $track_y(pmos,$net)
                vline m1 $xs [expr {$diff_top - 0.2}] [expr {$yt + 0.18}] 0.13
                via m1 m2 $xs $yt
                reach pmos $net $xs
            }
        }
        incr i
    }

    # gate pads: two fingers join on a bar, a dummy's gates join its outer
    # stripe, and a gate shared with the other row is drawn from the NMOS
    if {$type eq "n"} {
        set y_pad [expr {$diff_top + 0.14}]
        set y_end [expr {$diff_top + 0.30}]
    } else {
        set y_pad [expr {$diff_bottom - 0.14}]
        set y_end [expr {$diff_bottom - 0.30}]
    }
    set g0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set g1 [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    rect m1 [expr {$g0 - 0.13}] [expr {min($y_pad, $y_end)}] [expr {$g1 + 0.13}] [expr {max($y_pad, $y_end)}]
    if {$gate eq "VSS" || $gate eq "VDD"} {
        set side [expr {$x < 0 ? -1 : 1}]
        set xo [expr {$x + $side * $nf / 2.0 * $pitch}]
        rect m1 [expr {min($x, $xo) - 0.13}] [expr {min($y_pad, $y_end)}] [expr {max($x, $xo) + 0.13}] [expr {max($y_pad, $y_end)}]
        vline m1 $xo $y_pad [expr {($diff_bottom + $diff_top) / 2.0}] 0.13
        continue
    }
    set yt $track_y(gate,$gate)
    set shared 0
    foreach other $placed {
        lassign $other type2 w2 nf2 x2 gate2
        if {$type2 ne $type && abs($x2 - $x) < 0.01 && $gate2 eq $gate} { set shared 1 }
    }
    if {$shared} {
        if {$type eq "p"} continue
        vline m1 $x $y_pad [expr {$pmos_bottom + 0.07}] 0.13
    } elseif {$type eq "n"} {
        vline m1 $x $y_pad [expr {$yt + 0.18}] 0.13
    } else {
        vline m1 $x $y_pad [expr {$yt - 0.18}] 0.13
    }
    via m1 m2 $x $yt
    reach gate $gate $x
}

# ------------------------------------------------------------------------------
#  Vertical lines
# ------------------------------------------------------------------------------

# Each line runs from its lowest to its highest track, with a via at each;
# INP, INN, FBP and FBN go on up to the resistor and the MIMs, CK1 and EN
# down to their pins.
array set line_low {}
array set line_high {}
foreach key [array names track_y] {
    lassign [split $key ,] channel net
    if {![info exists column($net)]} continue
    set x $column($net)
    set y $track_y($key)
    via m2 m3 $x $y
    reach $channel $net $x
    set line_low($net) [expr {[info exists line_low($net)] ? min($line_low($net), $y) : $y}]
    set line_high($net) [expr {[info exists line_high($net)] ? max($line_high($net), $y) : $y}]
}
set pin_y 0.75
foreach net {CK1 EN} { set line_low($net) $pin_y }
foreach net {FBP FBN} { set line_high($net) $bar_bottom }
foreach net {INP INN} { set line_high($net) $island_y }
foreach net [array names column] {
    vline m3 $column($net) $line_low($net) $line_high($net) 0.15
}

# ------------------------------------------------------------------------------
#  Tracks
# ------------------------------------------------------------------------------

# each track spans its contacts; two nets at one height must not meet
set drawn {}
foreach key [lsort [array names reach]] {
    lassign [split $key ,] channel net
    set x1 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.2}]
    set y $track_y($channel,$net)
    foreach other $drawn {
        lassign $other y_other a b net_other
        if {abs($y - $y_other) < 0.01 && $x1 < $b + 0.21 && $x2 > $a - 0.21} {
            error "track $net ($x1 to $x2) meets $net_other ($a to $b) at y = $y"
        }
    }
    lappend drawn [list $y $x1 $x2 $net]
    hline m2 $x1 $x2 $y [expr {$track_width / 2.0}]
}

# ------------------------------------------------------------------------------
#  Rails, taps and well
# ------------------------------------------------------------------------------

set x_edge $half_width
rect m1 [expr {-$x_edge}] 0 $x_edge $vss_top
rect ptap [expr {-$x_edge + 0.3}] 0.25 [expr {$x_edge - 0.3}] 0.75
rect ptapc [expr {-$x_edge + 0.4}] 0.35 [expr {$x_edge - 0.4}] 0.65

rect m1 [expr {-$x_edge}] $vdd_bottom $x_edge $vdd_top
set x_well 12.5
rect nwell [expr {-$x_well}] [expr {$pmos_bottom - 0.35}] $x_well [expr {$vdd_top + 0.4}]
rect nsd [expr {-$x_well + 0.4}] [expr {$vdd_bottom + 0.25}] [expr {$x_well - 0.4}] [expr {$vdd_bottom + 0.75}]
rect nsc [expr {-$x_well + 0.5}] [expr {$vdd_bottom + 0.35}] [expr {$x_well - 0.5}] [expr {$vdd_bottom + 0.65}]

# ------------------------------------------------------------------------------
#  Feedback resistors
# ------------------------------------------------------------------------------

# Four bars a half, joined at alternate ends, both ends on the inner side:
# the top bar's to INP, the bottom bar's to FBP, each by a Metal3 jog.
set bar [kit_cell rhigh w $bar_width l $bar_length nx 1 guard 0 bar 0]
set bar_centre [expr {-$half_width + 2.2 + ($bar_length + 0.86) / 2.0}]
set pad [expr {$bar_length / 2.0 + 0.24}]
foreach side {-1 1} fb {FBP FBN} in {INP INN} {
    set xc [expr {$side * -$bar_centre}]
    set x_in [expr {$xc - $side * $pad}]
    set x_out [expr {$xc + $side * $pad}]
    for {set k 0} {$k < $bar_count} {incr k} {
        set y [expr {$bar_bottom + $k * $bar_pitch}]
        place $bar $xc $y 90
        place sqbuf_bar_mark $xc $y
        foreach x [list $x_in $x_out] {
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
        }
        if {$k > 0} {
            set x [expr {$k % 2 ? $x_out : $x_in}]
            vline m1 $x [expr {$y - $bar_pitch - 0.23}] [expr {$y + 0.23}] 0.145
        }
    }
    set y_top [expr {$bar_bottom + ($bar_count - 1) * $bar_pitch}]
    via m2 m3 $x_in $bar_bottom
    hline m3 $x_in $column($fb) $bar_bottom 0.15
    via m2 m3 $x_in $y_top
    hline m3 $x_in $column($in) $y_top 0.15
}

# ------------------------------------------------------------------------------
#  Coupling MIMs, LP and LN
# ------------------------------------------------------------------------------

# The top plate (TopMetal1) comes down to a Metal5 island under the MIM,
# over the INP or INN line; the bottom plate (Metal5) is LP or LN.
set cap [kit_cell cap_cmim w $cap_size l $cap_size]
set plate [expr {$cap_size + 1.2}]
set cap_y [expr {$island_y + 0.5 + 0.3 + $plate / 2.0}]
set cap_x [expr {$half_width - 0.4 - $plate / 2.0}]
foreach side {-1 1} in {INP INN} {
    set xm [expr {$side * $cap_x}]
    place $cap $xm $cap_y
    set x $column($in)
    via m3 m5 $x $island_y
    topvia1 $x $island_y
    rect m6 [expr {$x - 0.85}] [expr {$island_y - 0.85}] [expr {$x + 0.85}] $cap_y
}

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

set x_plate [expr {$cap_x + $plate / 2.0 - 0.5}]
pin LP  m5 [expr {-$half_width}] [expr {$cap_y - 0.5}] [expr {-$x_plate}] [expr {$cap_y + 0.5}] 1
pin LN  m5 $x_plate [expr {$cap_y - 0.5}] $half_width [expr {$cap_y + 0.5}] 2
foreach net {CK1 EN} index {3 4} {
    set x $column($net)
    via m2 m3 $x $pin_y
    vline m2 $x 0 $pin_y 0.15
    pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5 $index
}
pin VDD m1 -1.0 $vdd_bottom 1.0 $vdd_top 5
pin VSS m1 -1.0 0 1.0 $vss_top 6

select top cell
puts "sqbuf [box values]"
gds write build/gds/sqbuf.gds
quit -noprompt
