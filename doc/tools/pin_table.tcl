# ==============================================================================
#  pin_table.tcl   Datasheet pin positions from the macro's LEF
# ==============================================================================
# Usage: tclsh doc/tools/pin_table.tcl lef/lcvco.lef
# Rewrites the table between the pins markers of doc/datasheet.rst with the
# outline and every pin shape of the LEF, each with its edge and layer.

source [file join [file dirname [file normalize [info script]]] marked.tcl]

if {[llength $argv] != 1} {
    error "usage: tclsh doc/tools/pin_table.tcl LEF"
}
set lef [lindex $argv 0]
set handle [open $lef]
set text [read $handle]
close $handle

# shapes: list of {pin layer x1 y1 x2 y2}
set shapes {}
set pin ""
set layer ""
set width ""
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        SIZE  { lassign $words -> width -> height }
        PIN   { set pin [lindex $words 1] }
        OBS   { set pin "" }
        LAYER { set layer [lindex $words 1] }
        RECT  {
            if {$pin ne ""} {
                lappend shapes [list $pin $layer {*}[lrange $words 1 4]]
            }
        }
    }
}
if {$width eq "" || [llength $shapes] == 0} {
    error "pin_table: $lef holds no SIZE or no pin shape"
}

proc edge {x1 y1 x2 y2} {
    global width height
    set found {}
    foreach {name hit} [list top [expr {abs($y2 - $height) < 0.001}] bottom [expr {abs($y1) < 0.001}] \
            left [expr {abs($x1) < 0.001}] right [expr {abs($x2 - $width) < 0.001}]] {
        if {$hit} { lappend found $name }
    }
    if {[llength $found] != 1} {
        error "pin_table: a pin shape at $x1 $y1 $x2 $y2 lies on [llength $found] edges"
    }
    return [lindex $found 0]
}

set rows {}
foreach shape $shapes {
    lassign $shape pin layer x1 y1 x2 y2
    lappend rows [list $pin [edge $x1 $y1 $x2 $y2] $layer \
        [format %.2f $x1] [format %.2f $x2] [format %.2f $y1] [format %.2f $y2]]
}

set body "\n\nThe outline is [format %.2f $width] x [format %.2f $height] um, with the origin at its\nlower-left corner ([file tail $lef]).\n\n"
append body ".. list-table::\n   :header-rows: 1\n\n"
append body "   * - Pin\n     - Edge\n     - Layer\n     - x from (um)\n     - x to (um)\n     - y from (um)\n     - y to (um)\n"
foreach row [lsort -index 1 [lsort -index 3 -real $rows]] {
    append body "   * - [lindex $row 0]\n"
    foreach cell [lrange $row 1 end] {
        append body "     - $cell\n"
    }
}
append body "\n"

set path [file join [file dirname [file normalize [info script]]] .. datasheet.rst]
set handle [open $path]
set sheet [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [marked::replace $sheet ".. pins begin" ".. pins end" $body]
close $handle
