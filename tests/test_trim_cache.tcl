# ==============================================================================
#  test_trim_cache.tcl   Tests of the trim result kept within one run
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts vco.tcl]

# ------------------------------------------------------------------------------
#  Fixture
# ------------------------------------------------------------------------------

# A run folder with two bench points, and a search that counts its calls.
set run [file join [tcltest::temporaryDirectory] trim_cache_run]
file delete -force $run
file mkdir [file join $run spec tune tt_a] [file join $run spec start tt]
set netlist [file join $run cells.spice]
vco::spit $netlist "* The cells of bench tune\n.subckt core a b\n.ends core\n"
set other [file join $run other.spice]
vco::spit $other "* The cells of bench tune\n.subckt core a c\n.ends core\n"

set searches 0
proc vco::search {folder header netlist} {
    incr ::searches
    return {16 960.5e6}
}

proc trim_at {point header netlist} {
    vco::trim [file join $::run spec {*}$point] $header $netlist
}

# ------------------------------------------------------------------------------
#  Tests
# ------------------------------------------------------------------------------

test reuse-1 {a second point with the same header and netlist reuses the search} -body {
    set ::searches 0
    trim_at {tune tt_a} "* tt temp=-40 vdd=1.08\n.temp 27\n.param vdd=1.2" $netlist
    list [trim_at {start tt} "* tt\n.temp 27\n.param vdd=1.2" $netlist] $::searches
} -result {{16 960.5e6} 1}

test reuse-2 {netlists that differ in comments alone share the search} -body {
    set ::searches 0
    set commented [file join $::run commented.spice]
    vco::spit $commented "* The cells of bench start\n.subckt core a b\n.ends core\n"
    trim_at {start tt} "* tt\n.temp 27\n.param vdd=1.2" $commented
    set ::searches
} -result 0

test key-1 {another supply in the header searches again} -body {
    set ::searches 0
    trim_at {start tt} "* tt\n.temp 27\n.param vdd=1.08" $netlist
    set ::searches
} -result 1

test key-2 {another netlist searches again} -body {
    set ::searches 0
    trim_at {start tt} "* tt\n.temp 27\n.param vdd=1.2" $other
    set ::searches
} -result 1

test lock-1 {a point waits for the search that another point holds} -body {
    set ::searches 0
    set header "* tt\n.temp 27\n.param vdd=1.2\n.param lock=1"
    set path [file join $::run spec trim_cache [vco::trim_key $header $netlist]]
    file mkdir [file dirname $path]
    vco::spit $path.lock ""
    exec sh -c "sleep 2; printf '15 961.0e6' > '$path'; rm '$path.lock'" &
    list [trim_at {start tt} $header $netlist] $::searches
} -result {{15 961.0e6} 0}

test lock-2 {a point searches itself when the holder ends with no result} -body {
    set ::searches 0
    set header "* tt\n.temp 27\n.param vdd=1.2\n.param lock=2"
    set path [file join $::run spec trim_cache [vco::trim_key $header $netlist]]
    file mkdir [file dirname $path]
    vco::spit $path.lock ""
    exec sh -c "sleep 2; rm '$path.lock'" &
    list [trim_at {start tt} $header $netlist] $::searches [file exists $path.lock]
} -result {{16 960.5e6} 1 0}

test lock-3 {a lock held past the poll count fails the point} -body {
    set vco::lock_polls 2
    set header "* tt\n.temp 27\n.param vdd=1.08\n.param lock=3"
    set path [file join $::run spec trim_cache [vco::trim_key $header $netlist]]
    file mkdir [file dirname $path]
    vco::spit $path.lock ""
    trim_at {start tt} $header $netlist
} -returnCodes error -match glob -result {*after 2 polls*}

file delete -force $run
cleanupTests
