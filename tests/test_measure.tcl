# ==============================================================================
#  test_measure.tcl   Tests of the waveform measurement library
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    file join $::cases $name
}

proc within {value expected percent} {
    expr {abs($value - $expected) <= abs($expected) * $percent / 100.0}
}

# Differential sine built in memory, for waveforms the case files lack.
proc tank {frequency stop envelope} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set plus {}
    set minus {}
    set step [expr {1.0 / $frequency / 20.0}]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step + 0.3 * $step * sin(1.7 * $index)}]
        set half [expr {[{*}$envelope $time] / 2.0 * sin(2.0 * $pi * $frequency * $time)}]
        lappend times $time
        lappend plus  [expr {1.2 + $half}]
        lappend minus [expr {1.2 - $half}]
    }
    dict create time $times v(lp) $plus v(ln) $minus
}

proc ramp_envelope {time} {
    expr {0.55 * min(1.0, 0.05 + $time / 30e-9)}
}

proc scaled {wave column factor} {
    dict set wave $column [lmap value [dict get $wave $column] {expr {$value * $factor}}]
}

set frequency 960e6
set period    [expr {1.0 / $frequency}]
set sine      [measure::read_waveform [case sine_960m.txt] {v(lp) v(ln)}]
set envelope  [measure::read_waveform [case envelope_960m.txt] {v(lp) v(ln)}]
set clock     [measure::read_waveform [case clock_240m.txt] {v(ck4)}]

# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

test read-1.1 {columns come back by name with every row} -body {
    list [lsort [dict keys $sine]] \
        [expr {[llength [dict get $sine time]] == [llength [dict get $sine v(ln)]]}] \
        [expr {[llength [dict get $sine time]] > 1000}]
} -result {{time v(ln) v(lp)} 1 1}

test read-1.2 {a missing file is an error} -body {
    measure::read_waveform [case no_such_file.txt]
} -returnCodes error -match glob -result {waveform file not found:*}

test read-1.3 {an empty file is an error} -body {
    measure::read_waveform [case empty.txt]
} -returnCodes error -match glob -result {waveform file is empty:*}

test read-1.4 {a header without rows is an error} -body {
    measure::read_waveform [case header_only.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read-1.5 {a file without a header is an error} -body {
    measure::read_waveform [case no_header.txt]
} -returnCodes error -match glob -result {*has no header line*}

test read-1.6 {a row with a missing value is an error} -body {
    measure::read_waveform [case bad_count.txt]
} -returnCodes error -match glob -result {line 9 of * has 2 values, the header names 3}

test read-1.7 {nan is an error} -body {
    measure::read_waveform [case bad_nan.txt]
} -returnCodes error -match glob -result {line 9 of * not a number*nan}

test read-1.8 {inf is an error} -body {
    measure::read_waveform [case bad_inf.txt]
} -returnCodes error -match glob -result {line 9 of * not a number*}

test read-1.9 {a garbled number is an error} -body {
    measure::read_waveform [case bad_text.txt]
} -returnCodes error -match glob -result {line 9 of * not a number*1.2750O000e+00*}

test read-1.10 {time that steps back is an error} -body {
    measure::read_waveform [case bad_time.txt]
} -returnCodes error -match glob -result {time does not increase at line 9*}

test read-1.11 {a column missing from the header is an error} -body {
    measure::read_waveform [case clock_240m.txt] {v(lp) v(ln)}
} -returnCodes error -match glob -result {*has no column v(lp) (columns: time v(ck4))}

test read-1.12 {asking a waveform for a missing column is an error} -body {
    measure::differential_frequency $clock v(lp) v(ln) 10e-9 120e-9
} -returnCodes error -match glob -result {no column v(lp) in the waveform*}

test read-1.13 {an overflowing exponent is an error} -body {
    set path [makeFile "time v(a)\n0 1\n1e-9 1e400\n2e-9 1\n" overflow.txt]
    measure::read_waveform $path
} -cleanup {
    removeFile overflow.txt
} -returnCodes error -match glob -result {*infinite value: 1e400}

# ------------------------------------------------------------------------------
#  Differential frequency
# ------------------------------------------------------------------------------

test frequency-2.1 {sine frequency within 0.01 %} -body {
    within [measure::differential_frequency $sine v(lp) v(ln) 2e-9 111e-9] $frequency 0.01
} -result 1

test frequency-2.2 {swapped tank nodes give the same frequency} -body {
    within [measure::differential_frequency $sine v(ln) v(lp) 2e-9 111e-9] $frequency 0.01
} -result 1

test frequency-2.3 {too few cycles in the window is an error} -body {
    measure::differential_frequency $sine v(lp) v(ln) 2e-9 50e-9
} -returnCodes error -match glob -result {only 4? whole cycles of v(lp)-v(ln) in 2..50 ns, 100 needed}

test frequency-2.4 {more cycles than the run holds is an error} -body {
    measure::differential_frequency $sine v(lp) v(ln) 2e-9 111e-9 200
} -returnCodes error -match glob -result {only 10? whole cycles*200 needed}

test frequency-2.5 {a window past the end of the data is an error} -body {
    measure::differential_frequency $sine v(lp) v(ln) 10e-9 200e-9
} -returnCodes error -match glob -result {window 10..200 ns lies outside the data*}

test frequency-2.6 {an empty window is an error} -body {
    measure::differential_frequency $sine v(lp) v(ln) 50e-9 20e-9
} -returnCodes error -match glob -result {window 50..20 ns is empty}

test frequency-2.7 {a flat line has no frequency} -body {
    set flat [measure::read_waveform [case flat.txt]]
    measure::differential_frequency $flat v(lp) v(ln) 1e-9 110e-9 10
} -returnCodes error -match glob -result {only 0 whole cycles*}

test frequency-2.8 {the tolerance rejects twice, half and a half period more} -body {
    lmap wrong [list [expr {2.0 * $frequency}] [expr {$frequency / 2.0}] \
        [expr {$frequency * 100.5 / 100.0}]] {within $wrong $frequency 0.01}
} -result {0 0 0}

test frequency-2.9 {a sine of period 2T does not pass as period T} -body {
    set stretched [scaled $sine time 2.0]
    set measured [measure::differential_frequency $stretched v(lp) v(ln) 4e-9 222e-9]
    list [within $measured $frequency 0.01] [within $measured [expr {$frequency / 2.0}] 0.01]
} -result {0 1}

test frequency-2.10 {a sine of half the period does not pass as period T} -body {
    set squeezed [scaled $sine time 0.5]
    set measured [measure::differential_frequency $squeezed v(lp) v(ln) 1e-9 55e-9]
    within $measured $frequency 0.01
} -result 0

# ------------------------------------------------------------------------------
#  Clock frequency
# ------------------------------------------------------------------------------

test clock-3.1 {divider clock frequency within 0.01 %} -body {
    within [measure::clock_frequency $clock v(ck4) 0.6 10e-9 120e-9] 240e6 0.01
} -result 1

test clock-3.2 {a clock that never reaches the threshold is an error} -body {
    measure::clock_frequency $clock v(ck4) 1.25 10e-9 120e-9
} -returnCodes error -match glob -result {only 0 whole cycles of v(ck4)*}

test clock-3.3 {the tank does not pass as the divider output} -body {
    set measured [measure::clock_frequency $sine v(lp) 1.2 2e-9 111e-9]
    list [within $measured $frequency 0.01] [within $measured 240e6 0.01]
} -result {1 0}

# ------------------------------------------------------------------------------
#  Swing and settling
# ------------------------------------------------------------------------------

test swing-4.1 {sine swing within 0.5 % over the last 100 ns} -body {
    set result [measure::swing $sine v(lp) v(ln)]
    list [within [dict get $result swing_v] 0.55 0.5] [dict get $result cycles]
} -result {1 95}

test swing-4.2 {swapped tank nodes give the same positive swing} -body {
    set straight [dict get [measure::swing $sine v(lp) v(ln)] swing_v]
    set swapped  [dict get [measure::swing $sine v(ln) v(lp)] swing_v]
    list [expr {$swapped > 0}] [within $swapped 0.55 0.5] [within $swapped $straight 0.1]
} -result {1 1 1}

test swing-4.3 {the tolerance rejects peak to peak and half the swing} -body {
    set doubled [scaled [scaled $sine v(lp) 2.0] v(ln) 2.0]
    set measured [dict get [measure::swing $doubled v(lp) v(ln)] swing_v]
    list [within $measured 0.55 0.5] [within 1.1 0.55 0.5] [within 0.275 0.55 0.5]
} -result {0 0 0}

test swing-4.4 {overshoot settles at the last peak outside 2 %} -body {
    set result [measure::swing $envelope v(lp) v(ln) 40e-9]

    # The band is left for good between the peaks at 40.885 ns and 41.927 ns.
    set expected [expr {39.25 * $period * 1e9}]
    list [within [dict get $result swing_v] 0.55 0.5] \
        [expr {abs([dict get $result settle_ns] - $expected) < 0.02}]
} -result {1 1}

test swing-4.5 {growth settles at the last peak below 2 %} -body {
    set result [measure::swing [tank $frequency 100e-9 ramp_envelope] v(lp) v(ln) 50e-9]

    # The envelope reaches 98 % at 27.9 ns, after the peak at 27.344 ns.
    set expected [expr {26.25 * $period * 1e9}]
    list [within [dict get $result swing_v] 0.55 0.5] \
        [expr {abs([dict get $result settle_ns] - $expected) < 0.02}]
} -result {1 1}

test si-1.1 {SPICE numbers with and without a scale suffix} -body {
    lmap {text expected} {10u 1e-5 0.1F 1e-16 2meg 2e6 1.5e-3 1.5e-3 -3 -3.0} {
        within [measure::si $text] $expected 1e-9
    }
} -result {1 1 1 1 1}

test si-1.2 {a number with an unknown suffix is an error} -body {
    measure::si 10x
} -returnCodes error -result {cannot read the number 10x}

test largest-1.1 {largest magnitude within a window, both ends included} -body {
    measure::largest_within {0 1 2 3 4} {5 -0.2 0.1 -0.3 9} 1 3
} -result 0.3

test largest-1.2 {a window holding no sample gives zero} -body {
    measure::largest_within {0 1 2} {1 2 3} 1.2 1.8
} -result 0.0

# A full swing with an overshoot, a sleep with no swing from 30 to 60 ns,
# and a restart that grows as ramp_envelope does from 60 ns.
proc sleep_envelope {time} {
    if {$time < 30e-9} {
        return [expr {0.8 + 0.3 * exp(-$time / 5e-9)}]
    } elseif {$time < 60e-9} {
        return 0.0
    }
    ramp_envelope [expr {$time - 60e-9}]
}

test swing-4.10 {a restart settles as the same growth from time zero} -body {
    set result [measure::restart [tank $frequency 160e-9 sleep_envelope] v(lp) v(ln) 60e-9 50e-9]

    # The envelope reaches 98 % 27.9 ns after the restart, at 87.9 ns, after
    # the peak at 84.25 periods (87.760 ns).
    set expected [expr {84.25 * $period * 1e9 - 60.0}]
    list [within [dict get $result swing_v] 0.55 0.5] \
        [expr {abs([dict get $result settle_ns] - $expected) < 0.02}]
} -result {1 1}

test swing-4.11 {the cycles before the sleep do not count} -body {
    set result [measure::restart [tank $frequency 160e-9 sleep_envelope] v(lp) v(ln) 60e-9 50e-9]
    expr {[dict get $result settle_ns] < 40.0}
} -result 1

test swing-4.12 {a restart outside the data is an error} -body {
    measure::restart $sine v(lp) v(ln) 1e-6
} -returnCodes error -match glob -result {restart at 1000*ns lies outside the data*}

test swing-4.13 {no swing after the restart is no oscillation} -body {
    measure::restart [tank $frequency 160e-9 {apply {{time} {expr {$time < 30e-9 ? 0.8 : 0.0}}}}] \
        v(lp) v(ln) 60e-9 50e-9
} -returnCodes error -match glob -result {no oscillation of v(lp)-v(ln)*}

test swing-4.6 {a steady sine settles at its first peak} -body {
    set settle [dict get [measure::swing $sine v(lp) v(ln)] settle_ns]
    expr {abs($settle - 1.25 * $period * 1e9) < 0.02}
} -result 1

test swing-4.7 {a flat line is no oscillation} -body {
    set flat [measure::read_waveform [case flat.txt]]
    measure::swing $flat v(lp) v(ln)
} -returnCodes error -match glob -result {no oscillation of v(lp)-v(ln): 0 cycles*}

test swing-4.8 {fewer than ten cycles in the window is no oscillation} -body {
    measure::swing $sine v(lp) v(ln) 8e-9
} -returnCodes error -match glob -result {no oscillation of v(lp)-v(ln): ? cycles in the last 8 ns*}

test swing-4.9 {a window longer than the run is an error} -body {
    measure::swing $sine v(lp) v(ln) 200e-9
} -returnCodes error -match glob -result {window * lies outside the data*}

# ------------------------------------------------------------------------------
#  Output levels
# ------------------------------------------------------------------------------

test levels-5.1 {lowest high, highest low and swing share} -body {
    set result [measure::output_levels $clock v(ck4) 1.2 10e-9 120e-9]
    list [format %.6f [dict get $result high_v]] [format %.6f [dict get $result low_v]] \
        [format %.4f [dict get $result out_swing_pct]]
} -result {1.170000 0.030000 95.0000}

test levels-5.4 {edge overshoot is not taken for the level} -body {
    set spiky [measure::read_waveform [file join $cases clock_overshoot_240m.txt] {time v(ck4)}]
    set result [measure::output_levels $spiky v(ck4) 1.2 10e-9 120e-9]
    list [format %.6f [dict get $result high_v]] [format %.6f [dict get $result low_v]] \
        [format %.4f [dict get $result out_swing_pct]]
} -result {1.170000 0.030000 95.0000}

test levels-5.2 {too few clock cycles is an error} -body {
    measure::output_levels $clock v(ck4) 1.2 10e-9 30e-9
} -returnCodes error -match glob -result {only 4 whole cycles of v(ck4)*10 needed}

test levels-5.3 {a negative supply is an error} -body {
    measure::output_levels $clock v(ck4) -1.2 10e-9 120e-9
} -returnCodes error -match glob -result {vdd must be positive*}

# ------------------------------------------------------------------------------
#  Nearer code
# ------------------------------------------------------------------------------

test code-6.1 {the lower code is nearer} -body {
    measure::nearer_code 960e6 12 962e6 957e6
} -result 12

test code-6.2 {the higher code is nearer} -body {
    measure::nearer_code 960e6 12 963e6 958e6
} -result 13

test code-6.3 {a tie keeps the lower code} -body {
    measure::nearer_code 960e6 12 961e6 959e6
} -result 12

test code-6.4 {a frequency that is not a number is an error} -body {
    measure::nearer_code 960e6 12 nan 959e6
} -returnCodes error -match glob -result {frequency must be a finite number*}

# ------------------------------------------------------------------------------
#  Bank steps
# ------------------------------------------------------------------------------

proc falling {first steps} {
    set frequencies [list $first]
    foreach step $steps {
        lappend frequencies [expr {[lindex $frequencies end] / (1.0 + $step / 100.0)}]
    }
    return $frequencies
}

proc rounded {result} {
    dict map {key value} $result {
        if {[string match *_pct $key]} {format %.6f $value} else {set value}
    }
}

test steps-7.1 {largest step at the first code} -body {
    rounded [measure::steps [falling 1055e6 [concat 0.75 [lrepeat 29 0.5] 0.4]]]
} -result {step_max_pct 0.750000 step_min_pct 0.400000 code_max 0 code_min 30}

test steps-7.2 {largest step at the last code} -body {
    rounded [measure::steps [falling 1055e6 [concat 0.4 [lrepeat 29 0.5] 0.75]]]
} -result {step_max_pct 0.750000 step_min_pct 0.400000 code_max 30 code_min 0}

test steps-7.3 {a rise in frequency gives a negative smallest step} -body {
    rounded [measure::steps [falling 1055e6 [concat 0.6 [lrepeat 14 0.5] -0.2 [lrepeat 15 0.5]]]]
} -result {step_max_pct 0.600000 step_min_pct -0.200000 code_max 0 code_min 15}

test steps-7.4 {the step is taken relative to the higher code} -body {
    set frequencies [concat 1000 990 [lrepeat 30 989]]
    format %.6f [dict get [measure::steps $frequencies] step_max_pct]
} -result 1.010101

test steps-7.5 {a short list is an error} -body {
    measure::steps [lrepeat 31 960e6]
} -returnCodes error -result {31 frequencies given, 32 codes expected}

cleanupTests
