# ==============================================================================
#  test_vco_harness.tcl   Tests of the bench harness and header parameters
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts vco.tcl]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

set header ".temp 27\n.param vdd=1.2\n.param signoff_spare0=0 signoff_spare1=0"

proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# ------------------------------------------------------------------------------
#  Header parameters
# ------------------------------------------------------------------------------

test params-1.1 {.param lines are read in order, braces kept} -body {
    vco::params ".param a=1 b = {vdd/2}\n* .param c=3\n.PARAM D=4u"
} -result {a 1 b {{vdd/2}} d 4u}

test harness-1.1 {a header's bench condition is set again after the harness} -body {
    set text [vco::harness "$header\n.param iref=9e-05" 0.6 1]
    set lines [split $text \n]
    list [lindex $lines end] \
        [expr {[lsearch -regexp $lines {conditions\.spice}] < [llength $lines] - 1}]
} -result {{.param iref=9e-05} 1}

test harness-1.2 {without header conditions nothing is set after the harness} -body {
    lines_of [vco::harness $header 0.6 1] {^\.param iref}
} -result {}

test harness-1.3 {a header parameter that no source reads fails} -body {
    vco::harness "$header\n.param ireff=9e-05" 0.6 1
} -returnCodes error -match glob -result {*header sets ireff, which no source*}

test harness-1.4 {a header without vdd fails} -body {
    vco::harness ".temp 27" 0.6 1
} -returnCodes error -result {vco: the header sets no vdd}

test harness-1.5 {the deck's own ramp and VTUNE come first} -body {
    lindex [split [vco::harness $header 0.2 0] \n] 0
} -result {.param ramp=0 vtune=0.2}

# ------------------------------------------------------------------------------
#  Harness files
# ------------------------------------------------------------------------------

test harness-2.1 {the whole-circuit harness keeps the benches' top and no cell of cells/} -body {
    set includes [lines_of [vco::harness $header 0.6 1] {^\.include}]
    list [llength [lsearch -all $includes *benches/loaded.spice]] \
        [llength [lsearch -all -regexp $includes {cells/}]] \
        [llength [lsearch -all -regexp $includes {sg13g2_stdcell}]]
} -result {1 0 0}

test harness-2.2 {the tank harness holds no divider and no cell include} -body {
    set text [vco::harness $header 0.6 1 tank]
    list [llength [lines_of $text {tspc_div2}]] [llength [lines_of $text {^\.include.*cells/}]] \
        [llength [lines_of $text {^xbuf\s}]] [llength [lines_of $text {^xcore\s}]]
} -result {0 0 1 1}

test harness-2.3 {includes are made whole} -body {
    set includes [lines_of [vco::harness $header 0.6 1] {^\.include}]
    llength [lsearch -all -inline -not -regexp $includes {^\.include /}]
} -result 0

# ------------------------------------------------------------------------------
#  Subcircuits of a netlist
# ------------------------------------------------------------------------------

set netlist "* top\n.SUBCKT inv a y\nm1 y a 0 0 n\n.ends\n.subckt buf a y\nx1 a b inv\nx2 b y inv\n.ends buf\n"

test harness-3.1 {a subcircuit's text runs from its .subckt line to its .ends line} -body {
    vco::subckt_text $netlist buf
} -result ".subckt buf a y\nx1 a b inv\nx2 b y inv\n.ends buf\n"

test harness-3.2 {a subcircuit is taken out whatever its case} -body {
    vco::without_subckt $netlist INV
} -result "* top\n.subckt buf a y\nx1 a b inv\nx2 b y inv\n.ends buf\n"

test harness-3.3 {a missing subcircuit fails} -body {
    vco::without_subckt $netlist sg13g2_inv_1
} -returnCodes error -result {vco: the netlist holds no sg13g2_inv_1 subcircuit}

cleanupTests
