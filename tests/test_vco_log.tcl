# ==============================================================================
#  test_vco_log.tcl   Tests of the ngspice log check
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts vco.tcl]

set folder [file join [tcltest::temporaryDirectory] vco_log]
file delete -force $folder
file mkdir $folder

proc log_of {text} {
    set deck [file join $::folder run.sp]
    vco::spit [file rootname $deck].log $text
    vco::checked_log $deck
}

test log-1.1 {a clean log is returned} -body {
    log_of "Circuit: * lcvco\nfcode0 = 1.020770e+09\n"
} -result "Circuit: * lcvco\nfcode0 = 1.020770e+09\n"

test log-1.2 {an error line voids the run} -body {
    log_of "Circuit: * lcvco\nError on line 278 or its substitute:\n"
} -returnCodes error -match glob -result {*ngspice failed on run.sp: Error on line 278*}

test log-1.3 {a fatal line voids the run} -body {
    log_of "fcode0 = 1e9\n  FATAL: out of memory\n"
} -returnCodes error -match glob -result {*FATAL: out of memory*}

test log-1.4 {a word that only begins with Error is no error} -body {
    log_of "Errors_total = 0\n"
} -result "Errors_total = 0\n"

test log-1.5 {a time step failure voids the run} -body {
    log_of "doAnalyses: TRAN:  Timestep too small\n"
} -returnCodes error -match glob -result {*Timestep too small*}

test log-1.6 {a failed measure voids the run} -body {
    log_of "fcode3 = failed\n"
} -returnCodes error -match glob -result {*fcode3 = failed*}

file delete -force $folder
cleanupTests
