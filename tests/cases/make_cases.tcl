# ==============================================================================
#  make_cases.tcl   Writes the synthetic waveform cases for test_measure
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set pi   [expr {acos(-1.0)}]
expr {srand(20240)}

# ------------------------------------------------------------------------------
#  Writing in the wrdata layout
# ------------------------------------------------------------------------------

proc header {names} {
    set line ""
    foreach name $names {
        append line " " [format %-15s $name]
    }
    return $line
}

proc row {values} {
    set line ""
    foreach value $values {
        append line [format "% .8e " $value]
    }
    return $line
}

proc write_case {name text} {
    set channel [open [file join $::here $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Uneven time steps between half and one and a half times the nominal step.
proc uneven_times {stop step} {
    set times {0.0}
    set time 0.0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $step * (0.5 + rand()))}]
        lappend times $time
    }
    return $times
}

# ------------------------------------------------------------------------------
#  Differential tank voltages
# ------------------------------------------------------------------------------

set vdd       1.2
set frequency 960e6
set period    [expr {1.0 / $frequency}]
set swing     0.55

proc tank_rows {times envelope} {
    global vdd frequency pi
    set text [header {time v(lp) v(ln)}]\n
    foreach time $times {
        set half [expr {[{*}$envelope $time] / 2.0 * sin(2.0 * $pi * $frequency * $time)}]
        append text [row [list $time [expr {$vdd + $half}] [expr {$vdd - $half}]]] \n
    }
    return $text
}

proc steady {time} {
    return $::swing
}

# Piecewise linear in time, knots as {time relative-swing}.
proc start_up {time} {
    set knots {{0.0 0.02} {20e-9 0.90} {30e-9 1.08} {45e-9 1.00} {1.0 1.00}}
    foreach this [lrange $knots 0 end-1] next [lrange $knots 1 end] {
        lassign $this t0 y0
        lassign $next t1 y1
        if {$time <= $t1} {
            return [expr {$::swing * ($y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0))}]
        }
    }
}

write_case sine_960m.txt     [tank_rows [uneven_times 112e-9 [expr {$period / 20}]] steady]
write_case envelope_960m.txt [tank_rows [uneven_times 90e-9 [expr {$period / 20}]] start_up]

set flat [header {time v(lp) v(ln)}]\n
foreach time [uneven_times 120e-9 0.6e-9] {
    append flat [row [list $time $vdd $vdd]] \n
}
write_case flat.txt $flat

# ------------------------------------------------------------------------------
#  Divider clock
# ------------------------------------------------------------------------------

# Levels vary from cycle to cycle so that the lowest high (1.17 V) and the
# highest low (0.03 V) differ from the extremes of the whole record.
set clock_period [expr {1.0 / 240e6}]
set edge         80e-12
set delay        0.5e-9
set highs        {1.20 1.19 1.17 1.18 1.195}
set lows         {0.00 0.01 0.03 0.02 0.005}

# spike: overshoot past each edge, as a load's coupling gives, which the
# levels must not take for the plateau
set spike 0.0

proc clock_level {time} {
    global clock_period edge delay highs lows spike
    set cycle [expr {int(floor(($time - $delay) / $clock_period))}]
    set phase [expr {$time - $delay - $cycle * $clock_period}]
    set high [lindex $highs [expr {$cycle % 5}]]
    set low  [lindex $lows [expr {$cycle % 5}]]
    set previous_low [lindex $lows [expr {($cycle - 1) % 5}]]
    set half [expr {$clock_period / 2.0}]
    if {$phase < $edge} {
        return [expr {$previous_low + ($high - $previous_low) * $phase / $edge}]
    } elseif {$phase < 2.0 * $edge} {
        return [expr {$high + $spike}]
    } elseif {$phase < $half} {
        return $high
    } elseif {$phase < $half + $edge} {
        return [expr {$high + ($low - $high) * ($phase - $half) / $edge}]
    } elseif {$phase < $half + 2.0 * $edge} {
        return [expr {$low - $spike}]
    }
    return $low
}

# The corners of every edge are sampled, as ngspice does at source breakpoints.
set clock_times [uneven_times 126e-9 150e-12]
for {set cycle 0} {$cycle < 31} {incr cycle} {
    set rise [expr {$delay + $cycle * $clock_period}]
    set fall [expr {$rise + $clock_period / 2.0}]
    lappend clock_times $rise [expr {$rise + $edge}] [expr {$rise + 2.0 * $edge}] \
        $fall [expr {$fall + $edge}] [expr {$fall + 2.0 * $edge}]
}

foreach {name spike} {clock_240m.txt 0.0 clock_overshoot_240m.txt 0.06} {
    set previous -1.0
    set clock [header {time v(ck4)}]\n
    foreach time [lsort -real $clock_times] {
        if {$time > 126e-9 || $time - $previous < 1e-12} {
            continue
        }
        append clock [row [list $time [clock_level $time]]] \n
        set previous $time
    }
    write_case $name $clock
}

# ------------------------------------------------------------------------------
#  Broken files
# ------------------------------------------------------------------------------

set good [split [string trimright [tank_rows [uneven_times 10e-9 [expr {$period / 20}]] steady]] \n]
set head [lindex $good 0]
set body [lrange $good 1 20]

proc broken {name line replacement} {
    set rows [lreplace $::body $line $line $replacement]
    write_case $name [join [linsert $rows 0 $::head] \n]\n
}

set time [format "% .8e" [lindex $body 7 0]]
broken bad_count.txt 7 "$time  1.20000000e+00 "
broken bad_nan.txt   7 "$time  1.27500000e+00  nan            "
broken bad_inf.txt   7 "$time  inf             1.12500000e+00 "
broken bad_text.txt  7 "$time  1.2750O000e+00  1.12500000e+00 "
broken bad_time.txt  7 [row [list [lindex $body 5 0] 1.2 1.2]]

write_case empty.txt ""
write_case header_only.txt $head\n
write_case no_header.txt [join $body \n]\n

# ------------------------------------------------------------------------------
#  Index
# ------------------------------------------------------------------------------

write_case README "Every file in this folder except make_cases.tcl was generated by\
make_cases.tcl.\nRun `tclsh tests/cases/make_cases.tcl` to write them again.\n"
