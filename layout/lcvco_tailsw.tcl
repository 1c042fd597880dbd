# ==============================================================================
#  lcvco_tailsw.tcl   Magic layout of the tail segment switches
# ==============================================================================

# ------------------------------------------------------------------------------
#  Device table
# ------------------------------------------------------------------------------

# one-finger devices: name, type, width, column, left and right stripe, gate;
# each bit takes three columns: its inverter, its pass gate, its pull-down.
# Bit 2 is on the left, so that the gate lines meet the core's pins in
# their order.
set bit_order {2 1 0}
array set first_column {2 1 1 4 0 7}
set devices {}
foreach k $bit_order {
    set c $first_column($k)
    lappend devices \
        xip$k  p 1.0 $c                VDD   AB$k  A$k \
        xin$k  n 0.5 $c                VSS   AB$k  A$k \
        xmp$k  p 2.0 [expr {$c + 1}]   IREF  G$k   AB$k \
        xmn$k  n 2.0 [expr {$c + 1}]   IREF  G$k   A$k \
        xmd$k  n 0.5 [expr {$c + 2}]   G$k   VSS   AB$k
}
set length 0.13

# ------------------------------------------------------------------------------
#  Placement rules
# ------------------------------------------------------------------------------
# Units are um, the origin is the lower left corner. The rows, rails,
# channel and stripe rules are the divider's (layout/tspc_div2.tcl): the
# nmos row stands on the VSS rail, the pmos row hangs from the VDD rail, and
# four Metal2 tracks run in the channel between them (A, AB, G, IREF from
# the bottom). A, AB and G are cut between bits, so that the three bits
# share their heights; IREF runs the whole width and leaves at the right
# edge. Each A drops on Metal3 to its pin at the bottom edge under its
# inverter, and each G rises on Metal3 to its pin at the top edge beside
# its pass gate, so the core's gate lines leave upwards.

set width         15.6
set height        11.6
set rail          0.6
set column_first  1.5
set column_pitch  1.6
set jog           0.45
set npad_top      3.8
set ppad_bottom   7.2
set track_first   4.2
set track_pitch   0.66
set tracks        {A AB G IREF}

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
file delete -force build/gds/lcvco_tailsw.gds
gds readonly true
units microns
snap internal

cellname create lcvco_tailsw
edit
load lcvco_tailsw

set y_top_rail [expr {$height - $rail}]
set ngate_bottom [expr {$npad_top - 0.16}]
set pgate_top [expr {$ppad_bottom + 0.16}]

# height of a net's track: the bits share A, AB and G
array set track_base {}
set k 0
foreach name $tracks {
    set track_base($name) [expr {$track_first + $k * $track_pitch}]
    incr k
}
proc track_of {net} {
    global track_base
    regsub {[0-9]+$} $net {} base
    if {[info exists track_base($base)]} {
        return $track_base($base)
    }
    return ""
}

# x extents that each net's track must reach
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

# The pass gate's nmos and the pull-down share G in the nmos row, bridged
# on Metal1; the pull-down's stripe takes no track of its own.
set bridges {}
foreach k $bit_order {
    lappend bridges n [expr {$first_column($k) + 1}] G$k
}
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
        set yt [track_of $net]
        if {$net eq "VDD"} {
            rect m1 [expr {$xs - 0.13}] $sb [expr {$xs + 0.13}] $y_top_rail
        } elseif {$net eq "VSS"} {
            rect m1 [expr {$xs - 0.13}] $rail [expr {$xs + 0.13}] $st
        } elseif {$yt ne "" && !($side < 0 && [info exists bridged($type,$column)])} {
            # jog outwards at the channel end of the stripe, then drop to the track
            set xj [expr {$x + $side * $jog}]
            if {$type eq "p"} {
                set yj1 $sb
                set yj2 [expr {$sb + 0.26}]
                set y1 [expr {$yt - 0.18}]
                set y2 $yj2
            } else {
                set yj1 [expr {$st - 0.26}]
                set yj2 $st
                set y1 $yj1
                set y2 [expr {$yt + 0.18}]
            }
            rect m1 [expr {min($xs, $xj) - 0.13}] $yj1 [expr {max($xs, $xj) + 0.13}] $yj2
            rect m1 [expr {$xj - 0.13}] $y1 [expr {$xj + 0.13}] $y2
            via1 $xj $yt
            reach $net $xj
        }
    }
}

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
}

# ------------------------------------------------------------------------------
#  Gates
# ------------------------------------------------------------------------------

foreach column {1 2 3 4 5 6 7 8 9} {
    set x [column_x $column]
    set ngate $gate_net($column,n)
    set yn [track_of $ngate]
    if {[info exists gate_net($column,p)] && $gate_net($column,p) eq $ngate} {
        rect m1 [expr {$x - 0.13}] $ngate_bottom [expr {$x + 0.13}] $pgate_top
        via1 $x $yn
        reach $ngate $x
        continue
    }
    rect m1 [expr {$x - 0.13}] $ngate_bottom [expr {$x + 0.13}] [expr {$yn + 0.18}]
    via1 $x $yn
    reach $ngate $x
    if {[info exists gate_net($column,p)]} {
        set pgate $gate_net($column,p)
        set yp [track_of $pgate]
        rect m1 [expr {$x - 0.13}] [expr {$yp - 0.18}] [expr {$x + 0.13}] $pgate_top
        via1 $x $yp
        reach $pgate $x
    }
}

# ------------------------------------------------------------------------------
#  Tracks and ports
# ------------------------------------------------------------------------------

# A down to the bottom edge under each inverter, G up to the top edge
# beside each pass gate
set index 1
foreach k {0 1 2} {
    set xa [column_x $first_column($k)]
    set ya [track_of A$k]
    stack 2 3 $xa $ya
    rect m3 [expr {$xa - 0.15}] 0.35 [expr {$xa + 0.15}] $ya
    stack 2 3 $xa 0.35
    pin A$k m2 [expr {$xa - 0.3}] 0 [expr {$xa + 0.3}] 0.7 $index
    incr index
}
foreach k {0 1 2} {
    set xg [expr {[column_x [expr {$first_column($k) + 1}]] + $jog}]
    set yg [track_of G$k]
    set ytop [expr {$height - 0.35}]
    stack 2 3 $xg $yg
    rect m3 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] $ytop
    stack 2 3 $xg $ytop
    pin G$k m2 [expr {$xg - 0.3}] [expr {$height - 0.7}] [expr {$xg + 0.3}] $height $index
    incr index
}

reach IREF $width
foreach name [lsort [array names track_reach]] {
    set xs [lsort -real $track_reach($name)]
    set x1 [expr {max([lindex $xs 0] - 0.2, 0)}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    set yt [track_of $name]
    rect m2 $x1 [expr {$yt - 0.2}] [expr {min($x2, $width)}] [expr {$yt + 0.2}]
    if {[string match AB* $name]} { tag $name m2 $x1 $yt }
}

set yi [track_of IREF]
pin IREF m2 [expr {$width - 0.5}] [expr {$yi - 0.2}] $width [expr {$yi + 0.2}] $index
pin VDD  m1 0 $y_top_rail $width $height [incr index]
pin VSS  m1 0 0 $width $rail [incr index]

select top cell
puts "lcvco_tailsw [box values]"
gds write build/gds/lcvco_tailsw.gds
quit -noprompt
