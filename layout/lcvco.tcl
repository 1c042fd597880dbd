# ==============================================================================
#  lcvco.tcl   Magic layout of the lcvco macro
# ==============================================================================

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------
# Units are um, in the core's own frame: its axis of symmetry is x = 0 and
# its LP and LN TopMetal2 bars end at its top edge. The whole macro is moved
# to a lower-left corner at 0,0 before it is written.
# The buffer and the two dividers sit on the axis above the core, between
# the LP and LN bars, which run on to the macro's top edge. The dividers lie
# side by side under the buffer, the first on the LP side. Beside the bars,
# each side carries an array of MIM decoupling capacitors (TopMetal1 top
# plates on VDD, a Metal5 sheet on VSS) with the VDD and VSS pins for the
# inductor's center tap above them on TopMetal2, so that the tank's
# common-mode current returns within the macro's top edge.
# The blocks' Metal1 rails reach the decoupling through via columns beside
# the bars: VDD columns first, then VSS columns inside the Metal5 sheet.
# CK1 runs on Metal2 round the LP side of the first divider, CK2 jumps the
# gap between the dividers, CK4 leaves to a channel right of the core on
# Metal2 and runs down it on Metal3. EN runs down the same channel and
# along a bus under the dividers. The tail segment switches sit under the
# core, left of its IREF pin, and their gate lines jog up on Metal2 to the
# core's G pins; their A pins go down to the bottom edge. Every other pin
# is the core's own, continued on Metal2 to the bottom edge.

set gap_core        2.5     ;# core top to divider bottom, room for the EN bus
set gap_blocks      3.0     ;# dividers to buffer, room for CK1 and EN
set gap_dividers    1.0
set gap_detector    1.6     ;# buffer to detector, room for its IREF track
set margin_top      2.6     ;# detector to top edge, room for DH, DL and REF
set margin_bottom   5.0     ;# bottom edge to the switches, room for the buses
set gap_switch      3.0     ;# switches to the core, room for the gate line jogs
set margin_side     1.0

# decoupling: capacitor size and pitch, and the via columns
set decap_size      18.0
set decap_pitch     20.0
set decap_columns   3
set x_vdd_column    27.6    ;# VDD from the rails up to TopMetal1
set x_vss_column    31.0    ;# VSS from the rails up to the Metal5 sheet
set x_sheet_vss     29.6    ;# inner edge of the Metal5 sheet
set x_sheet_vdd     26.4    ;# inner edge of the TopMetal1 sheet
set x_first_decap   30.2    ;# inner edge of the first capacitor's Metal5

# pins at the top edge, inner and outer x of each bar
set vdd_pin         {31.0 37.0}
set vss_pin         {91.0 96.0}

# Channel right of the core, x from its right edge. The VDD strap runs
# between EN and CK4, which couple 7.6 fF at 1.4 um apart.
set channel_en      1.9
set channel_vdd     {2.8 4.8}
set channel_ck4     5.8
set channel_width   7.1
# On Metal3 under the VDD strap: IREF to the detector beside EN, which is
# static, then ALO, then CLK beside CK4, since CLK is driven hard from
# outside. AHI takes Metal2 at the outer edge, clear of CK4's Metal2 turn.
set channel_iref    2.9
set channel_alo     3.9
set channel_clk     4.85
set channel_ahi     6.6

# bottom strip tracks, up from the bottom edge
set bottom_en       3.2
set bottom_vdd      1.8
set bottom_ck4_via  1.2
set bottom_vss      4.2

# ------------------------------------------------------------------------------
#  Leaf cells
# ------------------------------------------------------------------------------

drc off
crashbackups stop
gds readonly true
# The generators name a device cell by its parameters, so a device cell
# that two blocks share is read once.
gds noduplicates true
units microns
snap internal
source layout/primitives.tcl

foreach cell {lcvco_core lcvco_tailsw sqbuf tspc_div2 lcvco_pkdet lcvco_cmp} {
    gds read build/gds/$cell.gds
}

# bounding box of a cell
proc cell_box {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

# layer and box of each port label of a cell
proc cell_ports {cell names} {
    load $cell
    box values 0 0 0 0
    set ports {}
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "lcvco: $cell has no port $name"
        }
        set where [box values]
        select area
        regsub {^metal} [lindex [setlabel layer] 0] m layer
        select clear
        dict set ports $name [list $layer {*}$where]
    }
    return $ports
}

set core_box [cell_box lcvco_core]
set buf_box  [cell_box sqbuf]
set div_box  [cell_box tspc_div2]
set core_ports [cell_ports lcvco_core {LP LN VTUNE IREF G0 G1 G2 B0 B1 B2 B3 B4 EN VDD VSS}]
set sw_box   [cell_box lcvco_tailsw]
set sw_ports [cell_ports lcvco_tailsw {A0 A1 A2 IREF G0 G1 G2 VDD VSS}]
set buf_ports  [cell_ports sqbuf {LP LN CK1 EN VDD VSS}]
set div_ports  [cell_ports tspc_div2 {CK Q EN VDD VSS}]
set pk_box     [cell_box lcvco_pkdet]
set pk_ports   [cell_ports lcvco_pkdet {LP LN IREF DH DL REF VDD VSS}]
set cmp_box    [cell_box lcvco_cmp]
set cmp_ports  [cell_ports lcvco_cmp {INP INN CLK OUT VDD VSS}]

lassign $core_box core_x1 core_y1 core_x2 core_y2
lassign $buf_box buf_x1 buf_y1 buf_x2 buf_y2
lassign $div_box div_x1 div_y1 div_x2 div_y2
set buf_w [expr {$buf_x2 - $buf_x1}]
set div_w [expr {$div_x2 - $div_x1}]
set div_h [expr {$div_y2 - $div_y1}]

# inner edges of the core's LP and LN bars
set bar_lp [lindex [dict get $core_ports LP] 3]
set bar_ln [lindex [dict get $core_ports LN] 1]
set bar_width [expr {$bar_lp - [lindex [dict get $core_ports LP] 1]}]
if {$buf_w > $bar_ln - $bar_lp - 5.0 || 2 * $div_w + $gap_dividers > $bar_ln - $bar_lp - 5.0} {
    error "lcvco: the buffer or the dividers do not fit between the LP and LN bars"
}

# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------

cellname create lcvco
edit
load lcvco

# origin of an instance whose lower-left corner lands on x y
proc put {cell box x y} {
    lassign $box x1 y1
    set ox [expr {$x - $x1}]
    set oy [expr {$y - $y1}]
    box values $ox $oy $ox $oy
    getcell $cell child 0 0 parent $ox $oy
    select clear
    list $ox $oy
}

# a port of a placed instance, as {layer x1 y1 x2 y2}
proc moved {ports name offset} {
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    lassign $offset ox oy
    list $layer [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
}

set at_core [put lcvco_core $core_box $core_x1 $core_y1]
set y_div [expr {$core_y2 + $gap_core}]
set at_div1 [put tspc_div2 $div_box [expr {-$gap_dividers / 2.0 - $div_w}] $y_div]
set at_div2 [put tspc_div2 $div_box [expr {$gap_dividers / 2.0}] $y_div]
set y_buf [expr {$y_div + $div_h + $gap_blocks}]
set at_buf [put sqbuf $buf_box [expr {-$buf_w / 2.0}] $y_buf]
lassign $pk_box pk_x1 pk_y1 pk_x2 pk_y2
set y_pk [expr {$y_buf + ($buf_y2 - $buf_y1) + $gap_detector}]
set at_pk [put lcvco_pkdet $pk_box [expr {-($pk_x2 - $pk_x1) / 2.0}] $y_pk]
set y_pk_top [expr {$y_pk + ($pk_y2 - $pk_y1)}]
set y_top [expr {$y_pk_top + $margin_top}]
lassign $sw_box sw_x1 sw_y1 sw_x2 sw_y2
set sw_w [expr {$sw_x2 - $sw_x1}]
set sw_h [expr {$sw_y2 - $sw_y1}]
set x_sw [expr {[lindex [dict get $core_ports IREF] 1] - 0.55 - $sw_w}]
set y_sw [expr {$core_y1 - $gap_switch - $sw_h}]
set at_sw [put lcvco_tailsw $sw_box $x_sw $y_sw]
set y_bottom [expr {$y_sw - $margin_bottom}]
set x_left [expr {$core_x1 - $margin_side}]
set x_channel $core_x2
set x_right [expr {$core_x2 + $channel_width}]

foreach {name port} [list \
    core_lp [moved $core_ports LP $at_core] core_ln [moved $core_ports LN $at_core] \
    buf_lp [moved $buf_ports LP $at_buf] buf_ln [moved $buf_ports LN $at_buf] \
    buf_ck1 [moved $buf_ports CK1 $at_buf] buf_en [moved $buf_ports EN $at_buf] \
    div1_ck [moved $div_ports CK $at_div1] div1_q [moved $div_ports Q $at_div1] \
    div2_ck [moved $div_ports CK $at_div2] div2_q [moved $div_ports Q $at_div2] \
    div1_en [moved $div_ports EN $at_div1] div2_en [moved $div_ports EN $at_div2]] {
    set p($name) $port
}

proc centre_x {port} { expr {([lindex $port 1] + [lindex $port 3]) / 2.0} }
proc centre_y {port} { expr {([lindex $port 2] + [lindex $port 4]) / 2.0} }

# ------------------------------------------------------------------------------
#  LP and LN
# ------------------------------------------------------------------------------

# the core's bars on to the top edge, and a via stack from each bar down to
# the buffer's input beside it
foreach {bar input side} {core_lp buf_lp -1 core_ln buf_ln 1} {
    lassign $p($bar) layer x1 y1 x2 y2
    rect m7 $x1 $y1 $x2 $y_top
    set xc [expr {($x1 + $x2) / 2.0}]
    lassign $p($input) layer ix1 iy1 ix2 iy2
    set yc [centre_y $p($input)]
    via $layer m7 $xc $yc 1.0 2.0
    if {$side < 0} {
        rect $layer $xc $iy1 $ix2 $iy2
    } else {
        rect $layer $ix1 $iy1 $xc $iy2
    }
}

# ------------------------------------------------------------------------------
#  Clock path
# ------------------------------------------------------------------------------

# CK1 down from the buffer into the gap, round the first divider's outer
# side and into its CK
set track_w 0.4
set y_ck1 [expr {$y_buf - 2.0}]
set x_ck1 [expr {[lindex $p(div1_ck) 1] - 1.2}]
# Stubs into a block keep the width of its port and stop just inside its
# edge, clear of the block's own tracks.
proc stub {port y_from} {
    lassign $port layer x1 y1 x2 y2
    rect $layer $x1 $y_from $x2 [expr {$y1 + 0.3}]
}
set xb [centre_x $p(buf_ck1)]
stub $p(buf_ck1) $y_ck1
rect m2 [expr {$xb - $track_w / 2}] [expr {$y_ck1 - $track_w / 2}] [expr {$xb + $track_w / 2}] [expr {$y_buf - 0.6}]
rect m2 [expr {$x_ck1 - $track_w / 2}] [expr {$y_ck1 - $track_w / 2}] $xb [expr {$y_ck1 + $track_w / 2}]
set yc [centre_y $p(div1_ck)]
rect m2 [expr {$x_ck1 - $track_w / 2}] [expr {$yc - $track_w / 2}] [expr {$x_ck1 + $track_w / 2}] [expr {$y_ck1 + $track_w / 2}]
rect m2 [expr {$x_ck1 - $track_w / 2}] [lindex $p(div1_ck) 2] [lindex $p(div1_ck) 3] [lindex $p(div1_ck) 4]

# CK2 across the gap between the dividers
rect m2 [lindex $p(div1_q) 1] [lindex $p(div1_q) 2] [lindex $p(div2_ck) 3] [lindex $p(div1_q) 4]

# CK4 out to the channel on Metal2, then down it on Metal3
set x_ck4 [expr {$x_channel + $channel_ck4}]
set yq [centre_y $p(div2_q)]
rect m2 [lindex $p(div2_q) 1] [lindex $p(div2_q) 2] [expr {$x_ck4 + 0.3}] [lindex $p(div2_q) 4]
via m2 m3 $x_ck4 $yq
set y_ck4_via [expr {$y_bottom + $bottom_ck4_via}]
rect m3 [expr {$x_ck4 - $track_w / 2}] $y_ck4_via [expr {$x_ck4 + $track_w / 2}] $yq
via m2 m3 $x_ck4 $y_ck4_via
rect m2 [expr {$x_ck4 - 0.3}] $y_bottom [expr {$x_ck4 + 0.3}] $y_ck4_via

# ------------------------------------------------------------------------------
#  EN
# ------------------------------------------------------------------------------

# The buffer's EN drops to Metal3 and runs in the gap to the LN side of the
# dividers, then down to the bus under them, which the dividers' EN pins
# drop onto and which leaves for the channel.
set y_en_gap [expr {$y_buf - 0.8}]
set y_en_bus [expr {$core_y2 + 1.0}]
set x_en_turn [expr {$gap_dividers / 2.0 + $div_w + 1.2}]
set x_en [expr {$x_channel + $channel_en}]
set xe [centre_x $p(buf_en)]
stub $p(buf_en) $y_en_gap
via m2 m3 $xe $y_en_gap
rect m3 $xe [expr {$y_en_gap - $track_w / 2}] $x_en_turn [expr {$y_en_gap + $track_w / 2}]
rect m3 [expr {$x_en_turn - $track_w / 2}] $y_en_bus [expr {$x_en_turn + $track_w / 2}] $y_en_gap
foreach divider {div1_en div2_en} {
    set xd [centre_x $p($divider)]
    stub $p($divider) $y_en_bus
    via m2 m3 $xd $y_en_bus
}
set x_first [centre_x $p(div1_en)]
rect m3 $x_first [expr {$y_en_bus - $track_w / 2}] [expr {$x_en + $track_w / 2}] [expr {$y_en_bus + $track_w / 2}]
set y_en_bottom [expr {$y_bottom + $bottom_en}]
rect m3 [expr {$x_en - $track_w / 2}] [expr {$y_en_bottom - $track_w / 2}] [expr {$x_en + $track_w / 2}] $y_en_bus

# along the bottom strip to the core's EN pin
set core_en [moved $core_ports EN $at_core]
set xc [centre_x $core_en]
rect m3 $xc [expr {$y_en_bottom - $track_w / 2}] $x_en [expr {$y_en_bottom + $track_w / 2}]
via m2 m3 $xc $y_en_bottom

# ------------------------------------------------------------------------------
#  Tail segment switches
# ------------------------------------------------------------------------------

# Gate lines: up from the switches, across at y_jog, up to the core's pin.
# G0 crosses lowest, so that no line crosses another on Metal2.
set y_sw_top [expr {$y_sw + $sw_h}]
foreach k {0 1 2} {
    set from [moved $sw_ports G$k $at_sw]
    set to [moved $core_ports G$k $at_core]
    set xf [centre_x $from]
    set xt [centre_x $to]
    set y_jog [expr {$y_sw_top + 0.75 + 0.7 * $k}]
    rect m2 [expr {$xf - 0.15}] $y_sw_top [expr {$xf + 0.15}] [expr {$y_jog + 0.15}]
    rect m2 [expr {$xf - 0.15}] [expr {$y_jog - 0.15}] [expr {$xt + 0.15}] [expr {$y_jog + 0.15}]
    rect m2 [expr {$xt - 0.15}] [expr {$y_jog - 0.15}] [expr {$xt + 0.15}] $core_y1
}

# IREF: the switches' track joins the core's IREF pin line on its way down
set sw_iref [moved $sw_ports IREF $at_sw]
set core_iref [moved $core_ports IREF $at_core]
rect m2 [lindex $sw_iref 1] [lindex $sw_iref 2] [expr {[lindex $core_iref 1] + 0.1}] [lindex $sw_iref 4]

# VDD from the top rail down to the bottom strip's Metal4 bus, VSS from the
# bottom rail to a Metal3 bus along the strip to the core's VSS pin
set y_vdd_bus [expr {$y_bottom + $bottom_vdd}]
set xs [expr {$x_sw + 0.5}]
via m1 m4 $xs [expr {$y_sw_top - 0.3}]
rect m4 [expr {$xs - 0.3}] $y_vdd_bus [expr {$xs + 0.3}] [expr {$y_sw_top - 0.3}]
set y_vss_bus [expr {$y_bottom + $bottom_vss}]
via m1 m3 $xs [expr {$y_sw + 0.3}]
rect m3 [expr {$xs - 0.2}] [expr {$y_vss_bus - 0.2}] [expr {$xs + 0.2}] [expr {$y_sw + 0.3}]
set core_vss [moved $core_ports VSS $at_core]
set xv [centre_x $core_vss]
rect m3 [expr {$xv - 0.2}] [expr {$y_vss_bus - 0.2}] [expr {$xs + 0.2}] [expr {$y_vss_bus + 0.2}]
via m2 m3 $xv $y_vss_bus

# ------------------------------------------------------------------------------
#  Decoupling
# ------------------------------------------------------------------------------

set decap [apply {{size} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim lcvco_decap_proto w $size l $size
    select cell lcvco_decap_proto
    set made [instance list celldef]
    delete
    cellname rename $made lcvco_decap
    return lcvco_decap
}} $decap_size]

set y_sheet_top [expr {$y_top - 1.0}]
set y_sheet_bottom [expr {$core_y2 - 3.2}]
set y_first_decap [expr {$y_en_bus + 1.0}]
set columns $decap_columns
set rows [expr {int(($y_sheet_top - 0.5 - $y_first_decap - $decap_size - 1.2) / $decap_pitch) + 1}]
set decap_count 0
set x_decap_end 0
set y_decap_end 0
foreach side {-1 1} {
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            # the comparators take the top row on the LN side
            if {$side > 0 && $r == $rows - 1} {
                continue
            }
            set x [expr {$side * ($x_first_decap + 0.6 + $decap_size / 2.0 + $c * $decap_pitch)}]
            set y [expr {$y_first_decap + 0.6 + $decap_size / 2.0 + $r * $decap_pitch}]
            box values $x $y $x $y
            getcell $decap child 0 0 parent $x $y
            select clear
            incr decap_count
            set x_decap_end [expr {max($x_decap_end, abs($x) + $decap_size / 2.0 - 0.2)}]
            set y_decap_end [expr {max($y_decap_end, $y + $decap_size / 2.0 - 0.2)}]
        }
    }
}
puts "lcvco decoupling: $decap_count capacitors of $decap_size um"

# VSS sheet on Metal5 and VDD sheet on TopMetal1 over each array
foreach side {-1 1} {
    set xo [expr {$side < 0 ? $x_left + 0.5 : $core_x2 - 0.5}]
    set xs [expr {$side * $x_sheet_vss}]
    rect m5 [expr {min($xs, $xo)}] $y_sheet_bottom [expr {max($xs, $xo)}] $y_sheet_top
    set xs [expr {$side * $x_sheet_vdd}]
    set xe [expr {$side * $x_decap_end}]
    rect m6 [expr {min($xs, $xe)}] $y_first_decap [expr {max($xs, $xe)}] $y_decap_end
}

# the VSS sheet onto the core's guard ring, along its top band
set y_ring [expr {$core_y2 - 2.35}]
foreach side {-1 1} {
    for {set x [expr {$x_sheet_vss + 1.5}]} {$x < $core_x2 - 1.5} {set x [expr {$x + 6.0}]} {
        via m1 m5 [expr {$side * $x}] $y_ring
    }
}

# the blocks' rails out to the via columns on Metal1
proc rail {port x_from layer_to x_column} {
    lassign $port layer x1 y1 x2 y2
    foreach side {-1 1} {
        set xa [expr {$side * $x_from}]
        set xb [expr {$side * ($x_column + 0.8)}]
        rect m1 [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2
        via m1 $layer_to [expr {$side * $x_column}] [expr {($y1 + $y2) / 2.0}]
    }
}
set buf_half [expr {$buf_w / 2.0}]
set div_half [expr {$gap_dividers / 2.0 + $div_w}]
rail [moved $buf_ports VDD $at_buf]  $buf_half m6 $x_vdd_column
rail [moved $buf_ports VSS $at_buf]  $buf_half m5 $x_vss_column
rail [moved $div_ports VDD $at_div2] $div_half m6 $x_vdd_column
rail [moved $div_ports VSS $at_div2] $div_half m5 $x_vss_column
# the rails join across the gap between the dividers
foreach name {VDD VSS} {
    lassign [moved $div_ports $name $at_div1] layer x1 y1 x2 y2
    rect m1 [expr {-$gap_dividers / 2.0 - 0.5}] $y1 [expr {$gap_dividers / 2.0 + 0.5}] $y2
}

# ------------------------------------------------------------------------------
#  Amplitude detector and comparators
# ------------------------------------------------------------------------------

# The detector sits on the axis above the buffer, its LP and LN pins facing
# the bars. The two comparators stand in the top row of the LN side's
# decoupling array, the high one inner, so that DH, DL and REF stay short
# and only CLK, AHI and ALO, which are logic, run the length of the channel.
# DH, DL and REF rise from the detector's top edge to Metal4 tracks above
# it and drop on Metal3 beside the comparators' inputs.
lassign $cmp_box cmp_x1 cmp_y1 cmp_x2 cmp_y2
set cmp_w [expr {$cmp_x2 - $cmp_x1}]
set y_row_top [expr {$y_first_decap + 0.6 + ($rows - 1) * $decap_pitch}]
set y_cmp [expr {$y_row_top + 1.0}]
set x_hi [expr {$x_first_decap + 2.3}]
set x_lo [expr {$x_hi + $cmp_w + 4.0}]
if {$x_lo + $cmp_w + 2.0 > $x_first_decap + 0.6 + $columns * $decap_pitch} {
    error "lcvco: the comparators do not fit in the decoupling row"
}
if {$y_cmp + ($cmp_y2 - $cmp_y1) > $y_row_top + $decap_size} {
    error "lcvco: the comparators are taller than a decoupling row"
}
set at_hi [put lcvco_cmp $cmp_box $x_hi $y_cmp]
set at_lo [put lcvco_cmp $cmp_box $x_lo $y_cmp]

# detector's LP and LN on Metal5 out to the bars
foreach {net bar} {LP core_lp LN core_ln} {
    lassign [moved $pk_ports $net $at_pk] layer x1 y1 x2 y2
    set xb [centre_x $p($bar)]
    set yc [expr {($y1 + $y2) / 2.0}]
    rect m5 [expr {min($x1, $xb)}] $y1 [expr {max($x2, $xb)}] $y2
    via m5 m7 $xb $yc 1.0 2.0
}

# detector's rails: VSS across the cell to the columns, VDD from its centre
# strip out through the free Metal1 band at its height
set pk_half [expr {($pk_x2 - $pk_x1) / 2.0}]
rail [moved $pk_ports VSS $at_pk] $pk_half m5 $x_vss_column
rail [moved $pk_ports VDD $at_pk] [lindex [moved $pk_ports VDD $at_pk] 3] m6 $x_vdd_column

# comparators' rails: joined across the gap, out to the VDD column and down
# to the VSS sheet inside their own edge
foreach name {VDD VSS} {
    lassign [moved $cmp_ports $name $at_hi] layer x1 y1 x2 y2
    lassign [moved $cmp_ports $name $at_lo] layer lx1
    rect m1 $x2 $y1 $lx1 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$name eq "VDD"} {
        rect m1 [expr {$x_vdd_column - 0.8}] $y1 $x1 $y2
        via m1 m6 $x_vdd_column $yc
    } else {
        rect m1 [expr {$x_vss_column - 0.8}] $y1 $x1 $y2
        via m1 m5 $x_vss_column $yc
    }
}

# DH, DL and REF: risers, tracks and drops
set y_track(DH)  [expr {$y_pk_top + 0.6}]
set y_track(DL)  [expr {$y_pk_top + 1.3}]
set y_track(REF) [expr {$y_pk_top + 2.0}]
set x_drop(DH)  [expr {$x_vss_column - 1.0}]
set x_drop(REF) [expr {$x_hi + $cmp_w + 2.0}]
set x_drop(DL)  [expr {$x_lo + $cmp_w + 1.5}]
foreach net {DH DL REF} {
    set riser [moved $pk_ports $net $at_pk]
    set xr [centre_x $riser]
    set yt $y_track($net)
    rect m3 [expr {$xr - 0.15}] [lindex $riser 4] [expr {$xr + 0.15}] $yt
    via m3 m4 $xr $yt
    rect m4 $xr [expr {$yt - 0.15}] $x_drop($net) [expr {$yt + 0.15}]
    via m3 m4 $x_drop($net) $yt
}
# each drop ends on a Metal2 stub into its comparator inputs
proc drop {x y_from port} {
    lassign $port layer x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect m3 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] $y_from
    via m2 m3 $x $yc
    rect m2 [expr {min($x, $x1)}] $y1 [expr {max($x, $x2)}] $y2
}
drop $x_drop(DH)  $y_track(DH)  [moved $cmp_ports INP $at_hi]
drop $x_drop(REF) $y_track(REF) [moved $cmp_ports INN $at_hi]
drop $x_drop(REF) $y_track(REF) [moved $cmp_ports INP $at_lo]
drop $x_drop(DL)  $y_track(DL)  [moved $cmp_ports INN $at_lo]

# IREF: from the core's pin line right into the channel under the VDD
# strap, up it, and across above the buffer to the detector's pin
set x_iref [expr {$x_channel + $channel_iref}]
set core_iref [moved $core_ports IREF $at_core]
set y_iref_branch [expr {$core_y1 - 1.5}]
rect m2 [lindex $core_iref 1] [expr {$y_iref_branch - 0.15}] [expr {$x_iref + 0.2}] [expr {$y_iref_branch + 0.15}]
via m2 m3 $x_iref $y_iref_branch
set pk_iref [moved $pk_ports IREF $at_pk]
set y_iref_top [expr {$y_pk - 0.8}]
rect m3 [expr {$x_iref - 0.2}] $y_iref_branch [expr {$x_iref + 0.2}] [expr {$y_iref_top + 0.2}]
set xp [centre_x $pk_iref]
rect m3 $xp [expr {$y_iref_top - 0.2}] $x_iref [expr {$y_iref_top + 0.2}]
via m2 m3 $xp $y_iref_top
rect m2 [lindex $pk_iref 1] $y_iref_top [lindex $pk_iref 3] [lindex $pk_iref 4]

# CLK up the channel on Metal3, along under the comparators on Metal2 and
# up into each clock pin
set x_clk [expr {$x_channel + $channel_clk}]
set y_clk [expr {$y_cmp - 0.8}]
rect m3 [expr {$x_clk - 0.2}] $y_bottom [expr {$x_clk + 0.2}] $y_clk
via m2 m3 $x_clk $y_clk
set x_clk_hi [expr {$x_hi - 0.5}]
rect m2 $x_clk_hi [expr {$y_clk - 0.15}] $x_clk [expr {$y_clk + 0.15}]
foreach at [list $at_hi $at_lo] {
    lassign [moved $cmp_ports CLK $at] layer x1 y1 x2 y2
    set xc [expr {$x1 - 0.5}]
    rect m2 [expr {$xc - 0.15}] $y_clk [expr {$xc + 0.15}] $y2
    rect m2 $xc $y1 $x2 $y2
}

# AHI: out of the high comparator into the gap, down under the CLK track,
# along to the channel's outer edge and down it on Metal2. ALO: straight
# out to the channel and down it on Metal3.
set x_ahi [expr {$x_channel + $channel_ahi}]
set x_alo [expr {$x_channel + $channel_alo}]
set y_ahi [expr {$y_cmp - 1.6}]
lassign [moved $cmp_ports OUT $at_hi] layer x1 y1 x2 y2
set xg [expr {$x2 + 0.8}]
set yo [expr {($y1 + $y2) / 2.0}]
rect m2 $x1 $y1 [expr {$xg + 0.2}] $y2
via m2 m3 $xg $yo
rect m3 [expr {$xg - 0.2}] [expr {$y_ahi - 0.2}] [expr {$xg + 0.2}] $yo
via m2 m3 $xg $y_ahi
rect m2 $xg [expr {$y_ahi - 0.15}] [expr {$x_ahi + 0.15}] [expr {$y_ahi + 0.15}]
rect m2 [expr {$x_ahi - 0.15}] $y_bottom [expr {$x_ahi + 0.15}] [expr {$y_ahi + 0.15}]
lassign [moved $cmp_ports OUT $at_lo] layer x1 y1 x2 y2
set yo [expr {($y1 + $y2) / 2.0}]
rect m2 $x1 $y1 $x_alo [expr {$y2}]
via m2 m3 $x_alo $yo
rect m3 [expr {$x_alo - 0.2}] $y_bottom [expr {$x_alo + 0.2}] $yo

# ------------------------------------------------------------------------------
#  Supplies to the pins
# ------------------------------------------------------------------------------

# top pins: VDD lands on the TopMetal1 sheet, VSS on the Metal5 sheet
set index 1
lassign $vdd_pin xv1 xv2
lassign $vss_pin xs1 xs2
foreach side {-1 1} {
    set xa [expr {$side * $xv1}]
    set xb [expr {$side * $xv2}]
    rect m7 [expr {min($xa, $xb)}] [expr {$y_decap_end - 3.0}] [expr {max($xa, $xb)}] $y_top
    via m6 m7 [expr {$side * ($xv1 + $xv2) / 2.0}] [expr {$y_decap_end - 1.6}] 0 2.0
    set xa [expr {$side * $xs1}]
    set xb [expr {$side * $xs2}]
    rect m7 [expr {min($xa, $xb)}] [expr {$y_top - 6.0}] [expr {max($xa, $xb)}] $y_top
    via m5 m7 [expr {$side * ($xs1 + $xs2) / 2.0}] [expr {$y_top - 3.5}] 0 2.0
}

# VDD down the channel on Metal4, from the TopMetal1 sheet to the bottom
# strip, and along it to the core's VDD pin
lassign $channel_vdd xc1 xc2
set xc1 [expr {$x_channel + $xc1}]
set xc2 [expr {$x_channel + $xc2}]
set y_vdd_bottom [expr {$y_bottom + $bottom_vdd}]
set y_vdd_top [expr {$y_first_decap + 2.0}]
rect m4 $xc1 [expr {$y_vdd_bottom - 0.6}] $xc2 $y_vdd_top
rect m6 $x_decap_end [expr {$y_vdd_top - 1.2}] $xc2 [expr {$y_vdd_top + 1.2}]
via m4 m6 [expr {($xc1 + $xc2) / 2.0}] $y_vdd_top
set core_vdd [moved $core_ports VDD $at_core]
set xv [centre_x $core_vdd]
rect m4 [expr {$xv - 0.3}] [expr {$y_vdd_bottom - 0.6}] $xc2 [expr {$y_vdd_bottom + 0.6}]
via m2 m4 $xv $y_vdd_bottom

# ------------------------------------------------------------------------------
#  Pins
# ------------------------------------------------------------------------------

# direction and use of each pin, for the LEF
array set pin_kind {
    VDD {inout power}  VSS {inout ground}  LP {inout analog}  LN {inout analog}
    VTUNE {input analog}  IREF {input analog}  B0 {input signal}  B1 {input signal}
    B2 {input signal}  B3 {input signal}  B4 {input signal}  EN {input signal}
    CK4 {output signal}  A0 {input signal}  A1 {input signal}  A2 {input signal}
    CLK {input signal}  AHI {output signal}  ALO {output signal}
}

# the core's bottom pins continued to the bottom edge, with their labels
set index 1
foreach name {VDD VSS IREF VTUNE B0 B1 B2 B3 B4 EN} {
    lassign [moved $core_ports $name $at_core] layer x1 y1 x2 y2
    pin $name $layer $x1 $y_bottom $x2 $y2 $index {*}$pin_kind($name)
    set port_index($name) $index
    incr index
}
foreach name {LP LN} bar {core_lp core_ln} {
    lassign $p($bar) layer x1 y1 x2 y2
    pin $name m7 $x1 [expr {$y_top - 2.0}] $x2 $y_top $index {*}$pin_kind($name)
    incr index
}
pin CK4 m2 [expr {$x_ck4 - 0.3}] $y_bottom [expr {$x_ck4 + 0.3}] [expr {$y_bottom + 0.7}] $index {*}$pin_kind(CK4)
incr index

# the switches' code pins straight down to the bottom edge
foreach name {A0 A1 A2} {
    lassign [moved $sw_ports $name $at_sw] layer x1 y1 x2 y2
    pin $name m2 $x1 $y_bottom $x2 $y2 $index {*}$pin_kind($name)
    incr index
}

# the amplitude loop's clock and flags at the channel's foot
foreach name {CLK ALO} x [list $x_clk $x_alo] {
    pin $name m3 [expr {$x - 0.2}] $y_bottom [expr {$x + 0.2}] [expr {$y_bottom + 0.7}] $index {*}$pin_kind($name)
    incr index
}
pin AHI m2 [expr {$x_ahi - 0.15}] $y_bottom [expr {$x_ahi + 0.15}] [expr {$y_bottom + 0.7}] $index {*}$pin_kind(AHI)
incr index

# VDD and VSS again at the top edge, as further shapes of the same ports
foreach side {-1 1} {
    foreach {name pair} [list VDD $vdd_pin VSS $vss_pin] {
        lassign $pair x1 x2
        set xa [expr {$side * $x1}]
        set xb [expr {$side * $x2}]
        pin $name m7 [expr {min($xa, $xb)}] [expr {$y_top - 2.0}] [expr {max($xa, $xb)}] $y_top $port_index($name) {*}$pin_kind($name)
    }
}

# ------------------------------------------------------------------------------
#  Outline and output
# ------------------------------------------------------------------------------

# Lower-left corner to 0,0. The blocks are unexpanded first, else the
# selection holds their insides and the core stays behind.
select top cell
unexpand
box values $x_left $y_bottom $x_right $y_top
select area
move to 0 0
select clear
set width [expr {$x_right - $x_left}]
set height [expr {$y_top - $y_bottom}]
property FIXED_BBOX "0 0 $width $height"
puts "lcvco outline $width x $height"

file mkdir build/lef
select top cell
gds write build/gds/lcvco.gds
lef write build/lef/lcvco.lef -hide -pinonly
quit -noprompt
