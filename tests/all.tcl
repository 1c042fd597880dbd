# ==============================================================================
#  all.tcl   Runs every test file and prints the totals
# ==============================================================================

package require tcltest

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

set passed 0
set failed 0

# Every test file ends with cleanupTests, which calls this hook with the
# file's counts before resetting them.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# run
foreach file [lsort [glob -directory $here test_*.tcl]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr passed $tcltest::numTests(Passed)
        incr failed [expr {$tcltest::numTests(Failed) + 1}]
        foreach index {Total Passed Skipped Failed} {
            set tcltest::numTests($index) 0
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
