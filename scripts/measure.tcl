# ==============================================================================
#  measure.tcl   Waveform measurements for the lcvco benches
# ==============================================================================

namespace eval measure {
    namespace export read_waveform column time_span differential_frequency \
        clock_frequency cycle_peaks swing output_levels nearer_code steps

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable row_pattern "^\\s*${number}(?:\\s+${number})*\\s*\$"
    variable number_pattern "^${number}\$"

    variable settle_band       0.02
    variable swing_min_cycles  10
}

# ------------------------------------------------------------------------------
#  Errors and arguments
# ------------------------------------------------------------------------------

proc measure::fail {kind message} {
    throw [list MEASURE $kind] $message
}

proc measure::is_number {value} {
    variable number_pattern
    expr {[regexp $number_pattern $value] && abs($value) < 1e300}
}

proc measure::check_number {name value} {
    if {![is_number $value]} {
        fail ARGUMENT "$name must be a finite number, not \"$value\""
    }
}

proc measure::check_count {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail ARGUMENT "$name must be a positive integer, not \"$value\""
    }
}

proc measure::ns {seconds} {
    format %.4g [expr {$seconds * 1e9}]
}

# A SPICE number with an optional scale suffix (10u, 0.1f, 2meg) as a double.
proc measure::si {value} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $value - number suffix]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * $scale([string tolower $suffix])}]
    }
    fail ARGUMENT "cannot read the number $value"
}

# ------------------------------------------------------------------------------
#  Reading wrdata files
# ------------------------------------------------------------------------------

# Read a wrdata file written with wr_singlescale and wr_vecnames into a dict
# of columns keyed by vector name.
proc measure::read_waveform {path {required {}}} {
    variable row_pattern

    if {![file isfile $path]} {
        fail FILE "waveform file not found: $path"
    }
    set channel [open $path r]
    try {
        set text [string trim [read $channel]]
    } finally {
        close $channel
    }
    if {$text eq ""} {
        fail FILE "waveform file is empty: $path"
    }
    set lines [split $text \n]

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[is_number [lindex $names 0]]} {
        fail FORMAT "$path has no header line (wrdata needs wr_vecnames)"
    }
    if {[lindex $names 0] ne "time"} {
        fail FORMAT "$path starts with column [lindex $names 0], not time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail FORMAT "$path repeats a column name (wrdata needs wr_singlescale)"
    }
    foreach name $required {
        if {$name ni $names} {
            fail COLUMN "$path has no column $name (columns: [join $names])"
        }
    }
    if {[llength $lines] < 3} {
        fail FORMAT "$path holds fewer than two rows of data"
    }

    # rows
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $row_pattern $line]} {
            fail DATA "line $line_number of $path holds a value that is not\
                a number: [string range [string trim $line] 0 79]"
        }
        if {[llength $line] != $width} {
            fail DATA "line $line_number of $path has [llength $line] values,\
                the header names $width"
        }
        # Only a three-digit exponent can overflow to Inf, so the costly
        # check is kept to those rows.
        if {[regexp {[eE][-+]?[0-9]{3}} $line]} {
            foreach value $line {
                if {!(abs($value) < 1e300)} {
                    fail DATA "line $line_number of $path holds an infinite\
                        value: $value"
                }
            }
        }
        foreach name $names value $line {
            lappend columns($name) $value
        }
    }

    # time order
    set previous ""
    set line_number 1
    foreach time $columns(time) {
        incr line_number
        if {$previous ne "" && $time <= $previous} {
            fail DATA "time does not increase at line $line_number of $path\
                ($previous then $time)"
        }
        set previous $time
    }

    return [array get columns]
}

proc measure::column {wave name} {
    if {![dict exists $wave $name]} {
        fail COLUMN "no column $name in the waveform (columns:\
            [join [lsort [dict keys $wave]]])"
    }
    dict get $wave $name
}

proc measure::time_span {wave} {
    set times [column $wave time]
    list [lindex $times 0] [lindex $times end]
}

# ------------------------------------------------------------------------------
#  Crossings and cycles
# ------------------------------------------------------------------------------

proc measure::difference {wave positive negative} {
    set plus  [column $wave $positive]
    set minus [column $wave $negative]
    lmap a $plus b $minus {expr {$a - $b}}
}

proc measure::check_window {times start stop} {
    check_number start $start
    check_number stop $stop
    set first [lindex $times 0]
    set last  [lindex $times end]

    # Allow for the rounding of times in the file against a window end
    # computed by the bench.
    set slack [expr {1e-9 * ($last - $first)}]
    if {$start >= $stop} {
        fail WINDOW "window [ns $start]..[ns $stop] ns is empty"
    }
    if {$start < $first - $slack || $stop > $last + $slack} {
        fail WINDOW "window [ns $start]..[ns $stop] ns lies outside the data\
            ([ns $first]..[ns $last] ns)"
    }
}

# Rising crossings of a level as a flat list of {index time}, where index is
# the first sample at or above the level and time is linearly interpolated.
proc measure::rising_marks {times values level} {
    set marks {}
    set count [llength $values]
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $values $index-1]
        set after  [lindex $values $index]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend marks $index \
                [expr {$t0 + ($level - $before) * ($t1 - $t0) / double($after - $before)}]
        }
    }
    return $marks
}

proc measure::marks_within {marks start stop} {
    set kept {}
    foreach {index time} $marks {
        if {$time >= $start && $time <= $stop} {
            lappend kept $index $time
        }
    }
    return $kept
}

proc measure::indices_of {marks} {
    lmap {index time} $marks {set index}
}

proc measure::frequency_of {marks cycles label start stop} {
    set found [expr {max(0, [llength $marks] / 2 - 1)}]
    if {$found < $cycles} {
        fail CYCLES "only $found whole cycles of $label in\
            [ns $start]..[ns $stop] ns, $cycles needed"
    }
    set first [lindex $marks 1]
    set last  [lindex $marks end]
    expr {double($found) / ($last - $first)}
}

# Vertex of the parabola through a sample and its two neighbours, so that a
# peak between samples is not underestimated on an uneven time grid.
proc measure::refine_peak {times values index} {
    set t1 [lindex $times $index]
    set y1 [lindex $values $index]
    if {$index == 0 || $index == [llength $values] - 1} {
        return [list $t1 $y1]
    }
    set x0 [expr {[lindex $times $index-1] - $t1}]
    set x2 [expr {[lindex $times $index+1] - $t1}]
    set d0 [expr {[lindex $values $index-1] - $y1}]
    set d2 [expr {[lindex $values $index+1] - $y1}]
    set determinant [expr {double($x0 * $x2 * ($x0 - $x2))}]
    set a [expr {($d0 * $x2 - $d2 * $x0) / $determinant}]
    set b [expr {($x0 * $x0 * $d2 - $x2 * $x2 * $d0) / $determinant}]
    if {$a >= 0.0} {
        return [list $t1 $y1]
    }
    set offset [expr {-$b / (2.0 * $a)}]
    if {$offset < $x0 || $offset > $x2} {
        return [list $t1 $y1]
    }
    list [expr {$t1 + $offset}] [expr {$y1 - $b * $b / (4.0 * $a)}]
}

# One {time peak} pair a cycle, the cycle running from one rising zero
# crossing to the next.
proc measure::cycle_peaks {times values} {
    set starts [indices_of [rising_marks $times $values 0.0]]
    set peaks {}
    foreach from [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set segment [lrange $values $from $next-1]
        set top [tcl::mathfunc::max {*}$segment]
        set index [expr {$from + [lsearch -exact -real $segment $top]}]
        lappend peaks [refine_peak $times $values $index]
    }
    return $peaks
}

# ------------------------------------------------------------------------------
#  Frequency
# ------------------------------------------------------------------------------

proc measure::differential_frequency {wave positive negative start stop {cycles 100}} {
    check_count cycles $cycles
    set times [column $wave time]
    check_window $times $start $stop
    set values [difference $wave $positive $negative]
    set marks [marks_within [rising_marks $times $values 0.0] $start $stop]
    frequency_of $marks $cycles "$positive-$negative" $start $stop
}

proc measure::clock_frequency {wave name threshold start stop {cycles 10}} {
    check_count cycles $cycles
    check_number threshold $threshold
    set times [column $wave time]
    check_window $times $start $stop
    set values [column $wave $name]
    set marks [marks_within [rising_marks $times $values $threshold] $start $stop]
    frequency_of $marks $cycles $name $start $stop
}

# ------------------------------------------------------------------------------
#  Swing and settling
# ------------------------------------------------------------------------------

# The settled swing is the mean cycle peak of the differential voltage over
# the last window of the run. The settle time is the time of the last cycle
# peak outside the settle band around it, counted from time zero of the run.
# A run whose every peak lies in the band settles at its first peak.
proc measure::swing {wave positive negative {window 100e-9}} {
    variable settle_band
    variable swing_min_cycles

    check_number window $window
    set times [column $wave time]
    set last [lindex $times end]
    set start [expr {$last - $window}]
    check_window $times $start $last
    set label "$positive-$negative"
    set peaks [cycle_peaks $times [difference $wave $positive $negative]]

    # settled swing
    set settled {}
    foreach peak $peaks {
        lassign $peak time value
        if {$time >= $start} {
            lappend settled $value
        }
    }
    if {[llength $settled] < $swing_min_cycles} {
        fail CYCLES "no oscillation of $label: [llength $settled] cycles in\
            the last [ns $window] ns, $swing_min_cycles needed"
    }
    set swing [expr {[tcl::mathop::+ {*}$settled] / double([llength $settled])}]
    if {$swing <= 0.0} {
        fail CYCLES "no oscillation of $label: mean cycle peak is $swing V"
    }

    # settle time
    set settle [lindex $peaks 0 0]
    foreach peak $peaks {
        lassign $peak time value
        if {abs($value / $swing - 1.0) > $settle_band} {
            set settle $time
        }
    }

    dict create swing_v $swing settle_ns [expr {$settle * 1e9}] \
        cycles [llength $settled]
}

# Largest magnitude of a sampled signal at the samples from start to stop,
# both included.
proc measure::largest_within {times values start stop} {
    set largest 0.0
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

# Swing and settle time of a restart at time from (EN rising): the same as
# swing on the samples after from, with the settle time counted from it, so
# that the cycles before a sleep count for nothing.
proc measure::restart {wave positive negative from {window 100e-9}} {
    check_number from $from
    set times [column $wave time]
    if {!($from > [lindex $times 0]) || !($from < [lindex $times end])} {
        fail WINDOW "restart at [ns $from] ns lies outside the data"
    }
    set first [lsearch -bisect -real $times $from]
    set after {}
    foreach name [dict keys $wave] {
        dict set after $name [lrange [dict get $wave $name] [expr {$first + 1}] end]
    }
    set result [swing $after $positive $negative $window]
    dict set result settle_ns [expr {[dict get $result settle_ns] - $from * 1e9}]
    return $result
}

# ------------------------------------------------------------------------------
#  Clock output levels
# ------------------------------------------------------------------------------

# Linear interpolation of a column at one time inside the data.
proc measure::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}
}

proc measure::output_levels {wave name vdd start stop {cycles 10}} {
    check_number vdd $vdd
    check_count cycles $cycles
    if {$vdd <= 0.0} {
        fail ARGUMENT "vdd must be positive, not $vdd"
    }
    set times [column $wave time]
    check_window $times $start $stop
    set values [column $wave $name]
    set marks [marks_within [rising_marks $times $values [expr {$vdd / 2.0}]] \
        $start $stop]

    # Levels are sampled halfway through each phase, so that edge overshoot
    # from the load's coupling does not count as level.
    set highs {}
    set lows {}
    set half [expr {$vdd / 2.0}]
    foreach {from rise} [lrange $marks 0 end-2] {next next_rise} [lrange $marks 2 end] {
        set fall ""
        for {set index $from} {$index < $next} {incr index} {
            set before [lindex $values $index-1]
            set after  [lindex $values $index]
            if {$before >= $half && $after < $half} {
                set t0 [lindex $times $index-1]
                set t1 [lindex $times $index]
                set fall [expr {$t0 + ($before - $half) * ($t1 - $t0) / double($before - $after)}]
                break
            }
        }
        if {$fall eq ""} {
            fail DATA "$name has no falling edge between [ns $rise] and [ns $next_rise] ns"
        }
        lappend highs [value_at $times $values [expr {($rise + $fall) / 2.0}]]
        lappend lows  [value_at $times $values [expr {($fall + $next_rise) / 2.0}]]
    }
    if {[llength $highs] < $cycles} {
        fail CYCLES "only [llength $highs] whole cycles of $name in\
            [ns $start]..[ns $stop] ns, $cycles needed"
    }

    set high [expr {double([tcl::mathfunc::min {*}$highs])}]
    set low  [expr {double([tcl::mathfunc::max {*}$lows])}]
    dict create high_v $high low_v $low \
        out_swing_pct [expr {($high - $low) / double($vdd) * 100.0}] \
        cycles [llength $highs]
}

# ------------------------------------------------------------------------------
#  Bank codes
# ------------------------------------------------------------------------------

proc measure::nearer_code {target code frequency next_frequency} {
    check_number target $target
    check_number frequency $frequency
    check_number next_frequency $next_frequency
    if {![string is integer -strict $code]} {
        fail ARGUMENT "code must be an integer, not \"$code\""
    }
    if {abs($frequency - $target) <= abs($next_frequency - $target)} {
        return $code
    }
    expr {$code + 1}
}

proc measure::steps {frequencies {codes 32}} {
    if {![string is integer -strict $codes] || $codes < 2} {
        fail ARGUMENT "codes must be an integer of 2 or more, not \"$codes\""
    }
    if {[llength $frequencies] != $codes} {
        fail ARGUMENT "[llength $frequencies] frequencies given, $codes codes expected"
    }
    foreach frequency $frequencies {
        check_number frequency $frequency
        if {$frequency <= 0.0} {
            fail ARGUMENT "frequency must be positive, not $frequency"
        }
    }

    # step_k = (f(k) - f(k+1)) / f(k+1) * 100, positive when f falls as the code rises
    set steps [lmap this [lrange $frequencies 0 end-1] next [lrange $frequencies 1 end] {
        expr {($this - $next) / double($next) * 100.0}
    }]

    set largest  [tcl::mathfunc::max {*}$steps]
    set smallest [tcl::mathfunc::min {*}$steps]
    dict create \
        step_max_pct  $largest \
        step_min_pct  $smallest \
        code_max      [lsearch -exact -real $steps $largest] \
        code_min      [lsearch -exact -real $steps $smallest]
}
