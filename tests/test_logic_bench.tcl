# ==============================================================================
#  test_logic_bench.tcl   Tests of the logic bench's summary reading
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]

# ------------------------------------------------------------------------------
#  Logs
# ------------------------------------------------------------------------------

set clean [join {
    "case target at 2.2          code  2  miss 0  done after 30.958 us"
    "case tie at 12              code 12  miss 0  done after 30.958 us"
    "failures = 0"
    "reset_unknowns = 0"
    "lcvco_trim_tb.sv:505: \$finish called at 945210333 (1ps)"
} \n]

set failing [join {
    "case tie at 12              code 13  miss 0  done after 30.958 us"
    "FAIL tie at 12: code 13 miss 0, expected code 12 miss 0"
    "FAIL 12 one count nearer: code 13 miss 0, expected code 12 miss 0"
    "failures = 2"
    "reset_unknowns = 5"
} \n]

# ------------------------------------------------------------------------------
#  Tests
# ------------------------------------------------------------------------------

test summary-1.1 {a clean log gives both counts} -body {
    logic::summary $clean
} -result {failures 0 reset_unknowns 0}

test summary-1.2 {failed checks and unknowns are counted as printed} -body {
    logic::summary $failing
} -result {failures 2 reset_unknowns 5}

test summary-1.3 {a log without the reset count is an error} -body {
    logic::summary [join [lrange [split $clean \n] 0 2] \n]
} -returnCodes error -match glob -result {*no line "reset_unknowns = N"*}

test summary-1.4 {a log that stops before the summary is an error} -body {
    logic::summary "case target at 2.2  code  2  miss 0\nFAIL bench did not finish within 5 ms"
} -returnCodes error -match glob -result {*no line "failures = N"*}

test summary-1.5 {a garbled count is an error} -body {
    logic::summary [string map {"failures = 0" "failures = 1x"} $clean]
} -returnCodes error -match glob -result {*garbled summary line "failures = 1x"*}

test summary-1.6 {a count that is not a whole number is an error} -body {
    logic::summary [string map {"reset_unknowns = 0" "reset_unknowns = -1"} $clean]
} -returnCodes error -match glob -result {*garbled*}

test summary-1.7 {an empty count is an error} -body {
    logic::summary [string map {"failures = 0" "failures ="} $clean]
} -returnCodes error -match glob -result {*garbled*}

test summary-1.8 {a count printed twice is an error} -body {
    logic::summary "$failing\nfailures = 0"
} -returnCodes error -match glob -result {*printed twice*}

cleanupTests
