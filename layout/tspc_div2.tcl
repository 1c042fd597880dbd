# ==============================================================================
#  tspc_div2.tcl   Magic layout of the TSPC divider
# ==============================================================================

# ------------------------------------------------------------------------------
#  Device table
# ------------------------------------------------------------------------------

# one-finger devices: name, type, width, column, left and right stripe, gate
set devices {
    xm4  p 0.6  1  VDD  B    CK
    xm6  n 0.8  1  VSS  S2   CK
    xm2  p 1.0  2  A    S1   CK
    xm5  n 0.8  2  S2   B    A
    xm1  p 1.0  3  S1   VDD  D
    xm3  n 0.4  3  A    VSS  D
    xm7  p 1.0  4  VDD  D    B
    xm9  n 0.8  4  VSS  S3   B
    xm12 p 0.15 5  D    VDD  EN
    xm8  n 0.8  5  S3   D    CK
    xm10 p 1.0  6  VDD  Q    D
    xm11 n 0.5  6  VSS  Q    D
}
set length 0.13

# node capacitors: name, net, column and row of the array (row 0 lowest)
set cap_size 2.0
set capacitors {
    xcs2 S2 0 0
    xca  A  1 0
    xcd  D  2 0
    xcb  B  0 1
    xcs1 S1 1 1
    xcck CK 2 1
}

# ------------------------------------------------------------------------------
#  Placement rules
# ------------------------------------------------------------------------------
# Units are um, the origin is the lower left corner. The nmos row stands
# on the VSS rail at the bottom, the pmos row hangs from the VDD rail at the
# top, and each column holds a pmos over an nmos. Gate contacts face the
# channel between the rows, where four Metal2 tracks run (A, D, B, CK from
# the bottom). A column whose two gates share a net joins them with a
# Metal1 strap across the channel. Stripes that reach a track jog outwards
# by 0.45 um first, clear of the gate pad, and drop on Metal1. Stripes of
# one net in neighbouring columns are bridged on Metal1 in the row.
# The capacitors lie over everything, in a 3 x 2 array whose bottom plates
# (Metal5) merge into one VSS plane. Each top plate leaves on a TopMetal1
# arm to a TopVia1 island beyond the plane, above the array for the top
# row and below it for the bottom row, and Metal4 takes it down to its node.
# CK and Q leave on the CK track's height at the left and right edges, EN on
# Metal3 and Metal2 at the bottom edge. Every layer keeps half its spacing
# from the side edges, TopMetal1 included, so that two cells abut.

set width         10.8
set height        11.6
set rail          0.6
set column_first  1.5
set column_pitch  1.6
set jog           0.45
set npad_top      3.8
set ppad_bottom   7.2
set track_first   4.2
set track_pitch   0.66
set tracks        {A D B CK}
set en_via        6.84

set cap_pitch     3.4
set cap_x0        2.0
set cap_y0        4.1
set island_gap    2.4

# ------------------------------------------------------------------------------
#  Drawing primitives
# ------------------------------------------------------------------------------

source layout/columns.tcl

# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------

drc off
crashbackups stop
file mkdir build/gds
file delete -force build/gds/tspc_div2.gds
gds readonly true
units microns
snap internal

cellname create tspc_div2
edit
load tspc_div2

set y_top_rail [expr {$height - $rail}]
array set track_y {}
set k 0
foreach name $tracks {
    set track_y($name) [expr {$track_first + $k * $track_pitch}]
    incr k
}
set ngate_bottom [expr {$npad_top - 0.16}]
set pgate_top [expr {$ppad_bottom + 0.16}]

# x extents that each track must reach
array set track_reach {}
proc reach {name x} {
    global track_reach
    lappend track_reach($name) $x
}

# ------------------------------------------------------------------------------
#  Rails, taps and well
# ------------------------------------------------------------------------------

rect m1 0 0 $width $rail
rect ptap 0.3 0.05 [expr {$width - 0.3}] 0.55
rect ptapc 0.4 0.15 [expr {$width - 0.4}] 0.45

rect nwell 0 [expr {$ppad_bottom - 0.5}] $width $height
rect m1 0 $y_top_rail $width $height
# the well must enclose the tap by 0.24 um (NW.e), so the tap sits low
rect nsd 0.3 [expr {$height - 0.74}] [expr {$width - 0.3}] [expr {$height - 0.24}]
rect nsc 0.4 [expr {$height - 0.64}] [expr {$width - 0.4}] [expr {$height - 0.34}]

# ------------------------------------------------------------------------------
#  Transistors and their stripes
# ------------------------------------------------------------------------------

# Same-net stripes of neighbouring columns: row, left column, net. The right
# one of a pair takes no track of its own (D in the pmos row drops from xm7).
set bridges {n 1 S2  p 2 S1  n 4 S3  p 4 D}
array set bridged {}
foreach {type column net} $bridges {
    set bridged($type,[expr {$column + 1}]) 1
}

array set gate_net {}
foreach {name type w column left right gate} $devices {
    set x [column_x $column]
    place $type $w $x
    set gate_net($column,$type) $gate
    lassign [stripe_span $type $w] sb st
    set offset [stripe_offset $w]
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side * $offset}]
        if {$net eq "VDD"} {
            rect m1 [expr {$xs - 0.13}] $sb [expr {$xs + 0.13}] $y_top_rail
        } elseif {$net eq "VSS"} {
            rect m1 [expr {$xs - 0.13}] $rail [expr {$xs + 0.13}] $st
        } elseif {[info exists track_y($net)] && !($side < 0 && [info exists bridged($type,$column)])} {
            # jog outwards at the channel end of the stripe, then drop to the track
            set xj [expr {$x + $side * $jog}]
            if {$type eq "p"} {
                set yj1 $sb
                set yj2 [expr {$sb + 0.26}]
                set y1 [expr {$track_y($net) - 0.18}]
                set y2 $yj2
            } else {
                set yj1 [expr {$st - 0.26}]
                set yj2 $st
                set y1 $yj1
                set y2 [expr {$track_y($net) + 0.18}]
            }
            rect m1 [expr {min($xs, $xj) - 0.13}] $yj1 [expr {max($xs, $xj) + 0.13}] $yj2
            rect m1 [expr {$xj - 0.13}] $y1 [expr {$xj + 0.13}] $y2
            via1 $xj $track_y($net)
            reach $net $xj
        }
    }
}

array set bridge_at {}
foreach {type column net} $bridges {
    set w_left 0
    set w_right 0
    foreach {name t w c left right gate} $devices {
        if {$t eq $type && $c == $column} { set w_left $w }
        if {$t eq $type && $c == $column + 1} { set w_right $w }
    }
    set x1 [expr {[column_x $column] + [stripe_offset $w_left]}]
    set x2 [expr {[column_x [expr {$column + 1}]] - [stripe_offset $w_right]}]
    lassign [stripe_span $type $w_left] b1 t1
    lassign [stripe_span $type $w_right] b2 t2
    set yb [expr {max($b1, $b2)}]
    set yt [expr {min($t1, $t2)}]
    set ym [expr {($yb + $yt) / 2.0}]
    if {$yt - $yb > 0.36} {
        set yb [expr {$ym - 0.18}]
        set yt [expr {$ym + 0.18}]
    }
    rect m1 $x1 $yb $x2 $yt
    set bridge_at($net) [list [expr {($x1 + $x2) / 2.0}] $ym]
}

# ------------------------------------------------------------------------------
#  Gates
# ------------------------------------------------------------------------------

foreach column {1 2 3 4 5 6} {
    set x [column_x $column]
    set pgate $gate_net($column,p)
    set ngate $gate_net($column,n)
    if {$pgate eq $ngate} {
        rect m1 [expr {$x - 0.13}] $ngate_bottom [expr {$x + 0.13}] $pgate_top
        via1 $x $track_y($ngate)
        reach $ngate $x
        continue
    }
    rect m1 [expr {$x - 0.13}] $ngate_bottom [expr {$x + 0.13}] [expr {$track_y($ngate) + 0.18}]
    via1 $x $track_y($ngate)
    reach $ngate $x
    if {$pgate eq "EN"} {
        # EN drops on Metal3 to its pin at the bottom edge
        rect m1 [expr {$x - 0.13}] [expr {$en_via - 0.18}] [expr {$x + 0.13}] $pgate_top
        stack 1 3 $x $en_via
        rect m3 [expr {$x - 0.15}] 0.35 [expr {$x + 0.15}] $en_via
        stack 2 3 $x 0.35
        pin EN m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.7 3
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$track_y($pgate) - 0.18}] [expr {$x + 0.13}] $pgate_top
        via1 $x $track_y($pgate)
        reach $pgate $x
    }
}

# ------------------------------------------------------------------------------
#  Q: both drains joined beside column 6, out on the CK track's height
# ------------------------------------------------------------------------------

set xq [expr {[column_x 6] + $jog}]
lassign [stripe_span n 0.5] nb nt
lassign [stripe_span p 1.0] pb pt
rect m1 [expr {$xq - 0.13}] [expr {$nt - 0.26}] [expr {$xq + 0.13}] [expr {$pb + 0.26}]
foreach {type w y1 y2} [list n 0.5 [expr {$nt - 0.26}] $nt p 1.0 $pb [expr {$pb + 0.26}]] {
    rect m1 [expr {[column_x 6] + [stripe_offset $w]}] $y1 $xq $y2
}
via1 $xq $track_y(CK)
rect m2 [expr {$xq - 0.2}] [expr {$track_y(CK) - 0.2}] $width [expr {$track_y(CK) + 0.2}]

# ------------------------------------------------------------------------------
#  Capacitors
# ------------------------------------------------------------------------------

box 0 0 0 0
magic::gencell sg13g2::cap_cmim proto w $cap_size l $cap_size
set cap_cell [instance list celldef proto]
select cell proto
delete
select clear

set plate [expr {$cap_size + 1.2}]
set arm 0.85
foreach {name net column row} $capacitors {
    set xc [expr {$cap_x0 + $column * $cap_pitch}]
    set yc [expr {$cap_y0 + $row * $cap_pitch}]
    box $xc $yc $xc $yc
    getcell $cap_cell child 0 0 parent $xc $yc
    select clear

    # top plate on a TopMetal1 arm to its island, Metal4 on to the node
    set side [expr {$row == 0 ? -1 : 1}]
    set yi [expr {$yc + $side * $island_gap}]
    rect m6 [expr {$xc - $arm}] [expr {min($yi, $yc) - $arm}] [expr {$xc + $arm}] [expr {max($yi, $yc) + $arm}]
    square m5 $xc $yi 1.0
    square via5 $xc $yi 0.62
    stack 4 5 $xc $yi
    if {[info exists track_y($net)]} {
        set xn $xc
        set yn $track_y($net)
        stack 2 4 $xn $yn
        reach $net $xn
    } else {
        lassign $bridge_at($net) xn yn
        stack 1 4 $xn $yn
    }
    rect m4 [expr {$xc - 0.2}] [expr {min($yi, $yn) - 0.2}] [expr {$xc + 0.2}] [expr {max($yi, $yn) + 0.2}]
    rect m4 [expr {min($xc, $xn) - 0.2}] [expr {$yn - 0.2}] [expr {max($xc, $xn) + 0.2}] [expr {$yn + 0.2}]
}

# Bottom plates: one VSS plane, tied to the VSS rail between the first
# two bottom islands.
set plane_x1 [expr {$cap_x0 - $plate / 2.0}]
set plane_x2 [expr {$cap_x0 + 2 * $cap_pitch + $plate / 2.0}]
set plane_y1 [expr {$cap_y0 - $plate / 2.0}]
set plane_y2 [expr {$cap_y0 + $cap_pitch + $plate / 2.0}]
rect m5 $plane_x1 $plane_y1 $plane_x2 $plane_y2
set x_tie [expr {$cap_x0 + $cap_pitch / 2.0}]
rect m5 [expr {$x_tie - 0.7}] 0 [expr {$x_tie + 0.7}] $plane_y1
stack 1 5 $x_tie 0.3

# ------------------------------------------------------------------------------
#  Tracks and ports
# ------------------------------------------------------------------------------

reach CK 0
foreach name $tracks {
    set xs [lsort -real $track_reach($name)]
    set x1 [expr {max([lindex $xs 0] - 0.2, 0)}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    rect m2 $x1 [expr {$track_y($name) - 0.2}] $x2 [expr {$track_y($name) + 0.2}]
    if {$name ne "CK"} { tag $name m2 [expr {$x2 - 0.2}] $track_y($name) }
}
foreach net {S1 S2 S3} {
    lassign $bridge_at($net) x y
    tag $net m1 $x $y
}

set yck $track_y(CK)
pin CK  m2 0 [expr {$yck - 0.2}] 0.5 [expr {$yck + 0.2}] 1
pin Q   m2 [expr {$width - 0.5}] [expr {$yck - 0.2}] $width [expr {$yck + 0.2}] 2
pin VDD m1 0 $y_top_rail $width $height 4
pin VSS m1 0 0 $width $rail 5

select top cell
puts "tspc_div2 [box values]"
gds write build/gds/tspc_div2.gds
quit -noprompt
