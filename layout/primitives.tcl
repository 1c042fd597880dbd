# ==============================================================================
#  primitives.tcl   Magic drawing primitives of the drawn blocks
# ==============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# contact squares on a metal ladder, centred on x y; a larger size makes
# arrays, the top via its own
array set via_size {via1 0.24 via2 0.24 via3 0.24 via4 0.24 via5 0.8 via6 2.0}
array set via_pad  {via1 0.12 via2 0.16 via3 0.16 via4 0.16 via5 1.4 via6 0.4}
set ladder {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}

proc via {from to x y {size 0} {top 0}} {
    global via_size via_pad ladder
    set i [lsearch $ladder $from]
    set j [lsearch $ladder $to]
    for {set k [expr {$i + 1}]} {$k < $j} {incr k 2} {
        set cut [lindex $ladder $k]
        set region [expr {max($via_size($cut), $cut eq "via6" ? $top : $size)}]
        set h [expr {($region + $via_pad($cut)) / 2.0}]
        if {$cut eq "via5"} { set h [expr {max($h, 1.1)}] }
        rect [lindex $ladder [expr {$k - 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect [lindex $ladder [expr {$k + 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        set h [expr {$region / 2.0}]
        rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# a labelled port; class and use go into the LEF
proc pin {name layer x1 y1 x2 y2 index {class ""} {use ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
    if {$class ne ""} {
        port class $class
        port use $use
    }
}
