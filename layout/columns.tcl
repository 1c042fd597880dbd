# ==============================================================================
#  columns.tcl   Column devices of the divider and the tail switches
# ==============================================================================
# Procedures for cells whose pmos row hangs from a VDD rail over an nmos
# row on a VSS rail, one column each, with the gate pads facing the channel.
# They read the caller's globals length, column_first, column_pitch,
# npad_top and ppad_bottom.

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

# vias from Metal(from) up to Metal(to), at most Metal5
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

# One PCell per size, with its bounding box about its origin. The gate
# contact faces the channel: at the top of an nmos, the bottom of a pmos.
array set device_cell {}
array set device_box {}

proc device_cell {type w} {
    global device_cell device_box length
    set key $type$w
    if {![info exists device_cell($key)]} {
        set top [expr {$type eq "n"}]
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_${type}mos proto w $w l $length nf 1 \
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

# A finger under 0.3 um gets dogbone contacts, 0.03 um further out and
# 0.3 um high.
proc stripe_offset {w} { expr {$w < 0.3 ? 0.285 : 0.255} }
proc contact_height {w} { expr {max($w, 0.3)} }

# Metal1 of a source or drain stripe, {bottom top}
proc stripe_span {type w} {
    global npad_top ppad_bottom
    if {$type eq "p"} {
        return [list [expr {$ppad_bottom + 0.37}] [expr {$ppad_bottom + 0.23 + [contact_height $w]}]]
    }
    return [list [expr {$npad_top - 0.23 - [contact_height $w]}] [expr {$npad_top - 0.37}]]
}

# places a device with its gate pad's outer edge on the pad line
proc place {type w x} {
    global device_cell device_box npad_top ppad_bottom
    set key [device_cell $type $w]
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
