# ==============================================================================
#  test_tester.tcl   Tests of the tester run's logs and checks
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tester_library 1
source [file join $here .. records tester.tcl]

set work [file join [tcltest::temporaryDirectory] tester]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
#  Window log
# ------------------------------------------------------------------------------

test windows-1.1 {windows and the result are read with times in seconds} -body {
    set rows [model::windows "6771000 window 0 trial 16 count 1276\n12938000 window 1 trial 8 count 1325\n\n31412000 done code 13 miss 0\n"]
    lmap row $rows {lreplace $row 1 1 [format %.4f [expr {[lindex $row 1] * 1e6}]]}
} -result {{window 6.7710 0 16 1276} {window 12.9380 1 8 1325} {done 31.4120 13 0}}

test windows-1.2 {an empty log holds no window} -body {
    model::windows ""
} -result {}

test windows-1.3 {a garbled line fails} -body {
    model::windows "6771000 window 0 trial 16 count 1276\n12938000 window 1 trial 8 cnt 1325\n"
} -returnCodes error -match glob -result {model: can't read the window log line "12938000 window 1 trial 8 cnt 1325"}

test windows-1.4 {a skipped window fails} -body {
    model::windows "6771000 window 0 trial 16 count 1276\n12938000 window 2 trial 8 count 1325\n"
} -returnCodes error -match glob -result {*out of order or out of range}

test windows-1.5 {a count above the counter's range fails} -body {
    model::windows "6771000 window 0 trial 16 count 2048\n"
} -returnCodes error -match glob -result {*out of order or out of range}

test windows-1.6 {a line no later than the one before fails} -body {
    model::windows "6771000 window 0 trial 16 count 1276\n6771000 window 1 trial 8 count 1325\n"
} -returnCodes error -match glob -result {*is not later than the one before}

test windows-1.7 {the result may share the last window's time but not precede it} -body {
    list [llength [model::windows "6771000 window 0 trial 16 count 1276\n6771000 done code 16 miss 0\n"]] \
        [catch {model::windows "6771000 window 0 trial 16 count 1276\n6770000 done code 16 miss 0\n"}]
} -result {2 1}

test windows-1.8 {a cut-off line fails} -body {
    model::windows "6771000 window 0 trial 16 count 1276\n12938000 window 1 tri"
} -returnCodes error -match glob -result {model: can't read the window log line*}

# ------------------------------------------------------------------------------
#  Event tables
# ------------------------------------------------------------------------------

set search_table "Time or Step\ndn\nms\nc4\nc3\nc2\nc1\nc0\n\n\n\
0.000000000e+00    0s    0s    0s    0s    0s    0s    0s\n\
3.141200000e-05    1s    0s    0s    1s    1s    0s    1s\n\
3.261200000e-05    0s    0s    0s    0s    0s    0s    0s\n"

test events-1.1 {the row at a time is the last one at or before it} -body {
    set rows [model::events $search_table {dn ms c4 c3 c2 c1 c0}]
    list [model::events_at $rows 3.1432e-05] [model::events_at $rows 1e-6] \
        [model::events_at $rows 4e-5]
} -result {{1 0 0 1 1 0 1} {0 0 0 0 0 0 0} {0 0 0 0 0 0 0}}

test events-1.2 {a time before the first row fails} -body {
    model::events_at [model::events $search_table {dn ms c4 c3 c2 c1 c0}] -1e-9
} -returnCodes error -match glob -result {model: the event table holds no row before*}

set cycle_table "Time or Step\nk4\nk3\nk2\nk1\nk0\nf4\nf3\nf2\nf1\nf0\n\n\n\
0.000000000e+00    0s    0s    0s    0s    0s    0s    0s    0s    0s    0s\n\
6.771000000e-06    1s    0s    0s    0s    0s    0s    0s    0s    0s    0s\n\
3.176200000e-05    0s    1s    1s    0s    1s    0s    1s    1s    0s    1s\n"

test cycle-1.1 {bank and fuses are read from the last row, bank first} -body {
    model::cycle_result "$search_table\n\n$cycle_table"
} -result {bank 13 fuse 13}

test cycle-1.2 {a bank that differs from the fuses is read as it is} -body {
    model::cycle_result [string map {"0s    1s    1s    0s    1s    0s    1s    1s    0s    1s"
        "1s    0s    0s    0s    0s    0s    1s    1s    0s    1s"} $cycle_table]
} -result {bank 16 fuse 13}

test cycle-1.3 {an unknown bit fails} -body {
    model::cycle_result [string map {"3.176200000e-05    0s" "3.176200000e-05    Uu"} $cycle_table]
} -returnCodes error -match glob -result {model: the bank or the fuses ended unknown*}

test cycle-1.4 {a log without the table fails} -body {
    model::cycle_result $search_table
} -returnCodes error -match glob -result {model: the log holds no event table of k4*}

# ------------------------------------------------------------------------------
#  Result files and checks
# ------------------------------------------------------------------------------

set good {process tt code 13 miss 0 fuse 13 bank 13 done_us 31.412 f_search_mhz 959.58
    f_cycled_mhz 959.6 cycled_err_pct -0.0417 trim_cpu_s 110.2 fit_cpu_s 95.0}

test result-1.1 {a result file is read back as written} -body {
    set path [file join $work result1.txt]
    tester::write_result $path $good
    expr {[tester::read_result $path] eq [list {*}$good]}
} -result 1

test result-1.2 {a missing key fails} -body {
    set path [file join $work result2.txt]
    tester::write_result $path $good
    vco::spit $path [string map {"bank 13\n" ""} [vco::slurp $path]]
    tester::read_result $path
} -returnCodes error -match glob -result {tester: * holds no bank}

test result-1.3 {a garbled line fails} -body {
    set path [file join $work result3.txt]
    tester::write_result $path $good
    vco::spit $path [string map {"code 13" "code = 13"} [vco::slurp $path]]
    tester::read_result $path
} -returnCodes error -match glob -result {tester: can't read "code = 13"*}

test result-1.4 {a value that is not a number fails} -body {
    set path [file join $work result4.txt]
    tester::write_result $path $good
    vco::spit $path [string map {"f_cycled_mhz 959.6" "f_cycled_mhz nan"} [vco::slurp $path]]
    tester::read_result $path
} -returnCodes error -match glob -result {tester: f_cycled_mhz in * is not a number*}

test result-1.5 {a missing file fails} -body {
    tester::read_result [file join $work nothing.txt]
} -returnCodes error -match glob -result {vco: can't read *}

test faults-1.1 {a good result passes} -body {
    tester::faults $good
} -result {}

test faults-1.2 {an error of either sign beyond 0.5% fails, and 0.49% passes} -body {
    list \
        [tester::faults [dict replace $good cycled_err_pct 0.51]] \
        [tester::faults [dict replace $good cycled_err_pct -0.51]] \
        [tester::faults [dict replace $good cycled_err_pct -0.49]]
} -result {{{frequency after the power cycle +0.510% from 960 MHz}} {{frequency after the power cycle -0.510% from 960 MHz}} {}}

test faults-1.3 {a miss, fuses off the code and a bank off the fuses each fail} -body {
    list \
        [tester::faults [dict replace $good miss 1]] \
        [tester::faults [dict replace $good fuse 12 bank 12]] \
        [tester::faults [dict replace $good bank 0]]
} -result {{{miss is high}} {{fuses 12 differ from code 13}} {{bank 0 differs from fuses 13 after the power cycle}}}

# ------------------------------------------------------------------------------
#  Transistor deck logs
# ------------------------------------------------------------------------------

source [file join $here .. records tester_transistor.tcl]

test rows-1.1 {the time points of a run are read from its log} -body {
    transistor::data_rows "Doing analysis at TEMP = 27\n\nNo. of Data Rows : 63821\n\nNote: done\n"
} -result 63821

test rows-1.2 {a log without the count fails} -body {
    transistor::data_rows "Doing analysis at TEMP = 27\nNo. of Data Rows: 63821\n"
} -returnCodes error -match glob -result {tester: the log holds 0 data row counts, not one}

test rows-1.3 {a log with two counts fails} -body {
    transistor::data_rows "No. of Data Rows : 63821\nNo. of Data Rows : 30329\n"
} -returnCodes error -match glob -result {tester: the log holds 2 data row counts, not one}

test rows-1.4 {a folder with no finished rate run fails} -body {
    transistor::rate_report $work
} -returnCodes error -match glob -result {tester: * holds no finished rate run}

test transistor-1.1 {the transistor run's window log is read in seconds, and a garbled one fails} -body {
    set folder [file join $work transistor]
    file mkdir $folder
    vco::spit [file join $folder tester_windows.txt] "6771000 window 0 trial 16 count 1279\n"
    set first [transistor::windows $folder]
    vco::spit [file join $folder tester_windows.txt] "6771000 window 0 trial 16 count\n"
    list [format %.3f [expr {[lindex $first 0 1] * 1e6}]] [lrange [lindex $first 0] 2 end] \
        [catch {transistor::windows $folder}]
} -result {6.771 {0 16 1279} 1}

file delete -force $work
cleanupTests
