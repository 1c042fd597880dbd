# ==============================================================================
#  test_merge_fingers.tcl   Tests of the finger merge and capacitance fold
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts merge_fingers.tcl]
set work [file join [tcltest::temporaryDirectory] merge_fingers]
file delete -force $work
file mkdir $work

proc merged {text} {
    set source [file join $::work in.spice]
    set target [file join $::work out.spice]
    set handle [open $source w]
    puts -nonewline $handle $text
    close $handle
    exec tclsh $::script $source $target
    set handle [open $target]
    set result [read $handle]
    close $handle
    return $result
}

# total capacitance at each node of a netlist text, in fF
proc node_farads {text} {
    set totals {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^c} [lindex $words 0]] && [llength $words] == 4} {
            foreach node [lrange $words 1 2] {
                if {![dict exists $totals $node]} {
                    dict set totals $node 0.0
                }
                dict set totals $node [expr {[dict get $totals $node] + [lindex $words 3] * 1e15}]
            }
        }
    }
    dict map {node value} $totals {format %.4f $value}
}

set cell {.subckt core LP LN A B VSS
X0 A LP A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=1p as=2p pd=1u ps=2u
X1 A LP A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3p as=4p pd=3u ps=4u
C0 A VSS 2e-15
C1 A B 5e-17
C2 B VSS 1e-15
C3 A LP 2e-17
C4 A B 3e-17
.ends core
}

test fold-1.1 {every node keeps its whole capacitance} -body {
    set before [node_farads $cell]
    set after [node_farads [merged $cell]]
    list [dict get $after A] [dict get $before A] [dict get $after B] [dict get $before B] \
        [dict get $after LP] [dict get $before LP]
} -result {2.1000 2.1000 1.0800 1.0800 0.0200 0.0200}

test fold-1.2 {small couplings leave, a coupling to LP stays} -body {
    set text [merged $cell]
    list [llength [regexp -all -inline -line {^C\S* A B } $text]] \
        [llength [regexp -all -inline -line {^C\S* A LP } $text]]
} -result {0 1}

test fold-1.3 {a node with no capacitor to VSS gets one} -body {
    set text [merged [string map {"C2 B VSS 1e-15\n" ""} $cell]]
    regexp -inline -line {^Cfold\S* B VSS \S+$} $text
} -result {{Cfold0 B VSS 8e-17}}

test merge-1.1 {parallel fingers become one device with m} -body {
    set text [merged $cell]
    regexp -inline -line {^Xm0 .*$} $text
} -match glob -result {*ng=1 m=2 ad=2e-12 as=3e-12 pd=2e-06 ps=3e-06*}

test fold-1.4 {folded capacitance with no .ends to go before fails} -body {
    merged [string map {"C2 B VSS 1e-15\n" "" ".ends core\n" ""} $cell]
} -returnCodes error -match glob -result {*no .ends*}

file delete -force $work
cleanupTests
