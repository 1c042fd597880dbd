# ==============================================================================
#  lcvco_cmp.tcl   Magic layout of the clocked comparator
# ==============================================================================

# ------------------------------------------------------------------------------
#  Device tables
# ------------------------------------------------------------------------------

# Latch and logic rows, one-finger devices: name, type, width, length,
# column, left and right stripe, gate
set devices {
    xmpck  p 1.0 0.13  1  VDD  CKN  CLK
    xmnck  n 0.5 0.13  1  VSS  CKN  CLK
    xmpb2  p 1.0 0.13  2  VDD  OUTB OUT
    xmnb2  n 1.0 0.13  2  VSS  SB   OUT
    xmpb1  p 1.0 0.13  3  OUTB VDD  XB
    xmnb1  n 1.0 0.13  3  SB   OUTB XB
    xmpxb  p 1.0 0.13  4  VDD  XB   X
    xmnxb  n 0.5 0.13  4  VSS  XB   X
    xmrx   n 0.5 0.13  5  VSS  X    CKN
    xmpx   p 1.4 0.13  6  X    P    Y
    xmnx   n 0.5 0.25  6  X    VSS  Y
    xmpy   p 1.4 0.13  7  Q    Y    X
    xmny   n 0.5 0.25  7  VSS  Y    X
    xmry   n 0.5 0.13  8  Y    VSS  CKN
    xmpyb  p 1.0 0.13  9  YB   VDD  Y
    xmnyb  n 0.5 0.13  9  YB   VSS  Y
    xmpo1  p 1.0 0.13 10  VDD  OUT  YB
    xmno1  n 1.0 0.13 10  OUT  SO   YB
    xmpo2  p 1.0 0.13 11  OUT  VDD  OUTB
    xmno2  n 1.0 0.13 11  SO   VSS  OUTB
}

# Input row, two-finger pmos: name, slot, finger width, length, outer
# stripes, middle stripe, gate. Slot 0 is the axis of the cell.
set pair {
    xminp1 -4 4.0 0.25 T P   INP
    xminn1 -3 4.0 0.25 T Q   INN
    xminn2 -2 4.0 0.25 T Q   INN
    xminp2 -1 4.0 0.25 T P   INP
    xmtail  0 1.0 0.13 T VDD CKN
    xminp3  1 4.0 0.25 T P   INP
    xminn3  2 4.0 0.25 T Q   INN
    xminn4  3 4.0 0.25 T Q   INN
    xminp4  4 4.0 0.25 T P   INP
}

# ------------------------------------------------------------------------------
#  Placement rules
# ------------------------------------------------------------------------------
# Units are um, the origin is the lower left corner. Three rows stand from
# the bottom: the nmos row on the VSS rail, the latch and logic pmos row
# hanging from a VDD rail across the middle, and the input row standing on
# that rail. The first two follow the divider: each column holds a pmos
# over an nmos, six Metal2 tracks run in the channel between them, gates
# that share a net are strapped across it, and stripes jog out by 0.45 um
# before they drop to a track. Columns 5 and 8 hold the two reset nmos only.
#
# Matching. Every device of the latch is mirrored about the axis between
# columns 6 and 7, xmpx with xmpy, xmnx with xmny, xmrx with xmry and the
# two inverters of X and Y, so that X and Y carry the same wiring. The
# cross-coupled pair stands in the two middle columns with the reset nmos
# and the inverters outside it, which keeps the X and Y tracks to three
# column pitches and their overlap to one. The input row is
# common-centroid: INP INN INN INP on each side of the tail, mirrored about
# the tail's centre, so that a gradient in either axis moves both inputs
# alike. Its devices hang from one line of gate pads. The row's tracks run
# over it on Metal2, all of one length, in the order T P Q T, so that P and
# Q each lie between T and the other and neither sees the rail or a gate
# track. The short tail's T stripes reach the upper T track. Its gates meet
# INP, INN and CKN tracks above it, with INP leaving at the left edge and
# INN at the right. P and Q climb from xmpx and xmpy on Metal3 at mirrored
# places and to one height. CKN climbs at the left end, outside the input
# row, because a CKN edge coupled into X or Y alone moves the threshold by
# about 40 mV/fF. CLK leaves at the left edge and OUT at the
# right, both on Metal2.

set width         18.4
set rail          0.6
set column_first  1.0
set column_pitch  1.6
set jog           0.45
set npad_top      2.7
set ppad_bottom   7.02
# channel tracks and their heights; nets on one level have disjoint spans.
# X and Y lie between OUT and OUTB, which hold still while they decide, and
# CKN keeps to the bottom track, where the reset gates' straps are short.
set levels        {{CLK CKN} 3.1 OUT 3.76 X 4.42 Y 5.22 OUTB 5.88 {XB YB} 6.54}

set mid_rail      9.0
set slot_pitch    1.8
set pair_top      14.3
set pair_tracks   {T 10.2 P 11.35 Q 12.5 T_TOP 13.65}
set gate_tracks   {INP 14.7 INN 15.36 CKN_TOP 16.02}

# ------------------------------------------------------------------------------
#  Drawing primitives
# ------------------------------------------------------------------------------

source layout/primitives.tcl

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via1 on a 0.26 um Metal1 stub keeps the stub's width, so that it stays
# 0.19 um from a strap or pad beside it; Metal1 runs on along the stub.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square m2 $x $y 0.4
    square via1 $x $y 0.22
}

# vias from Metal(from) up to Metal(to)
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 1} {
            via1 $x $y
        } else {
            square m$level $x $y 0.4
            square m[expr {$level + 1}] $x $y 0.4
            square via$level $x $y 0.24
        }
    }
}

proc tag {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
}

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# One PCell per size, with its bounding box about its origin
array set device_cell {}
array set device_box {}

proc device_cell {type w l nf top} {
    global device_cell device_box
    set key $type$w/$l/$nf/$top
    if {![info exists device_cell($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_${type}mos proto w $w l $l nf $nf \
            guard 0 topc $top botc [expr {1 - $top}] full_metal 1 \
            viasrc 0 viadrn 0 viagate 0
        set cell [instance list celldef proto]
        select cell proto
        delete
        box 0 0 0 0
        getcell $cell child 0 0 parent 0 0
        set device_box($key) [box values]
        delete
        select clear
        set device_cell($key) $cell
    }
    return $key
}

proc column_x {column} {
    global column_first column_pitch
    expr {$column_first + ($column - 1) * $column_pitch}
}

# A finger under 0.3 um gets dogbone contacts, 0.03 um further out; a longer
# gate moves the stripes out by half the extra length.
proc stripe_offset {w l} { expr {($w < 0.3 ? 0.285 : 0.255) + ($l - 0.13) / 2.0} }
proc contact_height {w} { expr {max($w, 0.3)} }

# Metal1 of a source or drain stripe in the latch rows, {bottom top}
proc stripe_span {type w} {
    global npad_top ppad_bottom
    if {$type eq "p"} {
        return [list [expr {$ppad_bottom + 0.37}] [expr {$ppad_bottom + 0.23 + [contact_height $w]}]]
    }
    return [list [expr {$npad_top - 0.23 - [contact_height $w]}] [expr {$npad_top - 0.37}]]
}

# places a latch-row device with its gate pad's outer edge on the pad line
proc place {type w l x} {
    global device_cell device_box npad_top ppad_bottom
    set key [device_cell $type $w $l 1 [expr {$type eq "n"}]]
    lassign $device_box($key) x1 y1 x2 y2
    if {$type eq "p"} {
        set y [expr {$ppad_bottom - 0.07 - $y1}]
    } else {
        set y [expr {$npad_top + 0.07 - $y2}]
    }
    box $x $y $x $y
    getcell $device_cell($key) child 0 0 parent $x $y
    select clear
}

# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------

drc off
crashbackups stop
file mkdir build/gds
file delete -force build/gds/lcvco_cmp.gds
gds readonly true
units microns
snap internal

cellname create lcvco_cmp
edit
load lcvco_cmp

set axis [expr {([column_x 6] + [column_x 7]) / 2.0}]
set rail_top [expr {$mid_rail + $rail}]
array set track_y {}
foreach {level y} $levels {
    foreach name $level {
        set track_y($name) $y
    }
}
array set row_y $pair_tracks
array set top_y $gate_tracks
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

rect nwell 0 [expr {$ppad_bottom - 0.5}] $width [expr {$pair_top - 0.1}]
rect m1 0 $mid_rail $width $rail_top
# the tap keeps to the lower half of the rail, clear of the input row's poly
rect nsd 0.3 [expr {$mid_rail + 0.05}] [expr {$width - 0.3}] [expr {$mid_rail + 0.35}]
rect nsc 0.4 [expr {$mid_rail + 0.12}] [expr {$width - 0.4}] [expr {$mid_rail + 0.28}]

# ------------------------------------------------------------------------------
#  Latch rows: transistors and their stripes
# ------------------------------------------------------------------------------

# Same-net stripes of neighbouring columns: row, left column, net, and the
# side whose stripe drops to the track. X drops from the reset nmos, 1.15 um
# from the Y strap of column 6, and Y in the mirror.
set bridges {p 2 OUTB left  n 2 SB left  n 5 X left  n 7 Y right  p 10 OUT left  n 10 SO left}
array set bridged {}
foreach {type column net side} $bridges {
    if {$side eq "left"} {
        set bridged($type,[expr {$column + 1}],-1) 1
    } else {
        set bridged($type,$column,1) 1
    }
}

# Far jogs: xmpx and xmpy drop onto the reset nmos' drops, clear of the
# opposite gate strap, and XB, YB and CKN keep 0.7 um from the gate strap
# beside them. At 0.45 um the straps and drops of the cross-coupled pair
# added 1 ns at ss_cold.
array set far_jog {1,1 0.7  4,1 0.7  6,-1 1.15  7,1 1.15  9,-1 0.7}

# P and Q leave xmpx and xmpy upwards, on Metal3 to the input row
array set climb {}

array set gate_net {}
foreach {name type w l column left right gate} $devices {
    set x [column_x $column]
    place $type $w $l $x
    set gate_net($column,$type) $gate
    lassign [stripe_span $type $w] sb st
    set offset [stripe_offset $w $l]
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side * $offset}]
        if {$net eq "VDD"} {
            rect m1 [expr {$xs - 0.13}] $sb [expr {$xs + 0.13}] $mid_rail
        } elseif {$net eq "VSS"} {
            rect m1 [expr {$xs - 0.13}] $rail [expr {$xs + 0.13}] $st
        } elseif {$net eq "P" || $net eq "Q"} {
            set ym [expr {($sb + $st) / 2.0}]
            stack 1 3 $xs $ym
            set climb($net) [list $xs $ym]
        } elseif {[info exists track_y($net)] && ![info exists bridged($type,$column,$side)]} {
            # jog outwards at the channel end of the stripe, then drop to the track
            set xj [expr {$x + $side * ([info exists far_jog($column,$side)] ? $far_jog($column,$side) : $jog)}]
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
foreach {type column net side} $bridges {
    set d_left {}
    set d_right {}
    foreach {name t w l c left right gate} $devices {
        if {$t eq $type && $c == $column} { set d_left [list $w $l] }
        if {$t eq $type && $c == $column + 1} { set d_right [list $w $l] }
    }
    lassign $d_left w_left l_left
    lassign $d_right w_right l_right
    set x1 [expr {[column_x $column] + [stripe_offset $w_left $l_left]}]
    set x2 [expr {[column_x [expr {$column + 1}]] - [stripe_offset $w_right $l_right]}]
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
#  Latch rows: gates
# ------------------------------------------------------------------------------

for {set column 1} {$column <= 11} {incr column} {
    set x [column_x $column]
    set ngate $gate_net($column,n)
    if {![info exists gate_net($column,p)]} {
        rect m1 [expr {$x - 0.13}] $ngate_bottom [expr {$x + 0.13}] [expr {$track_y($ngate) + 0.18}]
        via1 $x $track_y($ngate)
        reach $ngate $x
        continue
    }
    set pgate $gate_net($column,p)
    if {$pgate eq $ngate} {
        rect m1 [expr {$x - 0.13}] $ngate_bottom [expr {$x + 0.13}] $pgate_top
        via1 $x $track_y($ngate)
        reach $ngate $x
        continue
    }
    error "column $column: gates $pgate and $ngate differ"
}

# ------------------------------------------------------------------------------
#  Input row
# ------------------------------------------------------------------------------

array set row_reach {}
foreach {name slot w l outer middle gate} $pair {
    set x [expr {$axis + $slot * $slot_pitch}]
    set key [device_cell p $w $l 2 1]
    lassign $device_box($key) x1 y1 x2 y2
    set y [expr {$pair_top - $y2}]
    box $x $y $x $y
    getcell $device_cell($key) child 0 0 parent $x $y
    select clear

    # stripes: outer ones one finger pitch out, the middle one on x
    set pitch [expr {2 * [stripe_offset $w $l]}]
    set stripe_top [expr {$pair_top - 0.44}]
    set stripe_bottom [expr {$stripe_top - $w + 0.14}]
    # T has a track at each end of the row; the short tail reaches the top one
    set ys [expr {$outer eq "T" ? [list $row_y(T) $row_y(T_TOP)] : [list $row_y($outer)]}]
    set inside {}
    foreach y $ys {
        if {$y - 0.18 >= $stripe_bottom} { lappend inside $y }
    }
    if {$inside eq ""} { set inside [list [lindex [lsort -real $ys] end]] }
    set lowest [lindex [lsort -real $inside] 0]
    foreach xs [list [expr {$x - $pitch}] [expr {$x + $pitch}]] {
        if {$lowest - 0.18 < $stripe_bottom} {
            rect m1 [expr {$xs - 0.13}] [expr {$lowest - 0.18}] [expr {$xs + 0.13}] [expr {$stripe_bottom + 0.1}]
        }
        foreach y $inside { via1 $xs $y }
    }
    if {$middle eq "VDD"} {
        rect m1 [expr {$x - 0.13}] [expr {$rail_top - 0.1}] [expr {$x + 0.13}] [expr {$stripe_bottom + 0.1}]
    } else {
        via1 $x $row_y($middle)
    }

    # both gate pads joined on Metal1, then up to the gate track
    set pad [expr {$pair_top - 0.23}]
    set reach_x [expr {$pitch / 2.0 + 0.13}]
    rect m1 [expr {$x - $reach_x}] $pad [expr {$x + $reach_x}] [expr {$pad + 0.16}]
    set track [expr {$gate eq "CKN" ? "CKN_TOP" : $gate}]
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$top_y($track) + 0.18}]
    via1 $x $top_y($track)
    lappend row_reach($track) $x
}

# P and Q climb on Metal3, CKN at the left end
set climb_top [expr {max($row_y(P), $row_y(Q)) + 0.2}]
foreach net {P Q} {
    lassign $climb($net) xs ym
    rect m3 [expr {$xs - 0.2}] [expr {$ym - 0.2}] [expr {$xs + 0.2}] $climb_top
    stack 2 3 $xs $row_y($net)
}
set ckn_x [expr {[column_x 1] + 0.7}]
stack 2 3 $ckn_x $track_y(CKN)
rect m3 [expr {$ckn_x - 0.2}] [expr {$track_y(CKN) - 0.2}] [expr {$ckn_x + 0.2}] [expr {$top_y(CKN_TOP) + 0.2}]
stack 2 3 $ckn_x $top_y(CKN_TOP)
lappend row_reach(CKN_TOP) $ckn_x

# ------------------------------------------------------------------------------
#  Tracks and ports
# ------------------------------------------------------------------------------

reach CLK 0
# CKN runs on to the right edge, so that its track is mirrored about the axis
reach CKN [expr {$width - 0.2}]
reach OUT $width
foreach {level y} $levels {
    foreach name $level {
        set xs [lsort -real $track_reach($name)]
        set x1 [expr {max([lindex $xs 0] - 0.2, 0)}]
        set x2 [expr {min([lindex $xs end] + 0.2, $width)}]
        rect m2 $x1 [expr {$track_y($name) - 0.2}] $x2 [expr {$track_y($name) + 0.2}]
        if {$name ne "CLK" && $name ne "OUT"} { tag $name m2 [expr {$x2 - 0.2}] $track_y($name) }
    }
}

# the input row's tracks share one span, that of the outermost stripes
set row_end [expr {4 * $slot_pitch + 2 * [stripe_offset 3.0 0.25]}]
foreach {name y} $pair_tracks {
    set row_reach($name) [list [expr {$axis - $row_end}] [expr {$axis + $row_end}]]
}
lappend row_reach(INP) 0
lappend row_reach(INN) $width
foreach {name y} [concat $pair_tracks $gate_tracks] {
    set xs [lsort -real $row_reach($name)]
    set x1 [expr {max([lindex $xs 0] - 0.2, 0)}]
    set x2 [expr {min([lindex $xs end] + 0.2, $width)}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    if {$name in {T P Q}} { tag $name m2 [expr {$x2 - 0.2}] $y }
}
foreach net {SB SO} {
    lassign $bridge_at($net) x y
    tag $net m1 $x $y
}

pin INP m2 0 [expr {$top_y(INP) - 0.2}] 0.5 [expr {$top_y(INP) + 0.2}] 1
pin INN m2 [expr {$width - 0.5}] [expr {$top_y(INN) - 0.2}] $width [expr {$top_y(INN) + 0.2}] 2
pin CLK m2 0 [expr {$track_y(CLK) - 0.2}] 0.5 [expr {$track_y(CLK) + 0.2}] 3
pin OUT m2 [expr {$width - 0.5}] [expr {$track_y(OUT) - 0.2}] $width [expr {$track_y(OUT) + 0.2}] 4
pin VDD m1 0 $mid_rail $width $rail_top 5
pin VSS m1 0 0 $width $rail 6

select top cell
puts "lcvco_cmp [box values]"
gds write build/gds/lcvco_cmp.gds
quit -noprompt
