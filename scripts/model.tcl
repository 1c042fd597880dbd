# ==============================================================================
#  model.tcl   Behavioural model decks, runs and trim loop
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step 8p

    # Parameters of models/lcvco.va with their defaults, tt values of the
    # extracted core at 27 C and 1.2 V, in the order of the card.
    variable defaults {
        l      10e-9
        r      5.026
        rfit   5.026
        clarge 0.0
        cfix   2.02e-12
        cbit0  24.8e-15
        cbit1  49.5e-15
        cbit2  98.7e-15
        cbit3  198e-15
        cbit4  394e-15
        cdep   63.8e-15
        cinv1  410e-15
        vinv1  0.545
        winv1  0.076
        cinv2  164e-15
        vinv2  0.732
        winv2  0.186
        gtank  1.25e-3
        gbit0  5e-6
        gbit1  10e-6
        gbit2  20e-6
        gbit3  40e-6
        gbit4  80e-6
        kloss  0.0
        vloss  0.6
        itail0 1.093e-3
        itail1 1.193e-3
        itail2 1.292e-3
        itail3 1.391e-3
        itail4 1.491e-3
        itail5 1.59e-3
        itail6 1.689e-3
        itail7 1.789e-3
        kswing 1.0
        alim0  1.2
        alim1  1.0
        iref   1.0e-4
        ibuf   0.23e-3
        kdiv   0.0
        grow   2.9e8
        kick   1.0
        vlow   0.5624
        vhigh  0.7408
    }

    # parameters that the model bench leaves at their defaults
    variable unfitted {kick vlow vhigh}

    # tail code at reset, and the code of every deck that does not run the
    # amplitude loop
    variable reset_amp 5

    # constants of models/lcvco.va, for the predicted frequency
    variable points   24
    variable passes   4
    variable asmooth  0.01

    # bench supply resistance (ohm)
    variable rsupply  1.0

    # frequency and swing runs: length and counting window (s)
    variable run_stop      400e-9
    variable window_start  200e-9

    # trim loop (s): the reference, its sequence, the time limit on done,
    # and the run after done
    variable ref_period    [expr {1.0 / 24e6}]
    variable reset_release 200e-9
    variable trim_rise     300e-9
    variable start_rise    500e-9
    variable start_fall    600e-9
    variable done_limit    45e-6
    variable after_settle  20e-9
    variable after_window  200e-9

    # tester steps after that window (s), from the next 10 ns: fuses set,
    # rst_n and trim low, the supply down and up again
    variable fuse_rise     100e-9
    variable power_down    200e-9
    variable supply_off    300e-9
    variable supply_on     800e-9
    variable supply_edge   20e-9
}

# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

# Every parameter of the model: the defaults with the given ones over them.
proc model::merged {params} {
    variable defaults
    if {[catch {dict size $params}]} {
        error "model: parameters must be a dict, not \"$params\""
    }
    set result $defaults
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            error "model: unknown parameter $key (known: [join [dict keys $defaults]])"
        }
        if {![measure::is_number $value]} {
            error "model: parameter $key must be a number, not \"$value\""
        }
        dict set result $key $value
    }
    return $result
}

# The parameters that a model bench log lists after "# parameters" (see
# fit::report), every one the model takes but those of model::unfitted,
# which the bench leaves at their defaults. WHERE names the log in the errors.
proc model::logged_parameters {text where} {
    variable defaults
    variable unfitted
    set params {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^#\s+parameters\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^#\s+(\w+)\s+(\S+)\s*$} $line -> key value]} {
            if {![measure::is_number $value]} {
                error "$where gives parameter $key as \"$value\", not a number"
            }
            dict set params $key $value
        } else {
            set inside 0
        }
    }
    foreach key [dict keys $defaults] {
        if {$key ni $unfitted && ![dict exists $params $key]} {
            error "$where gives no parameter $key"
        }
    }
    return $params
}

proc model::card {params} {
    set words {}
    dict for {key value} [merged $params] {
        lappend words "$key=[format %.12g $value]"
    }
    set lines [list ".model lcvco_model lcvco"]
    for {set index 0} {$index < [llength $words]} {incr index 6} {
        lappend lines "+ [join [lrange $words $index [expr {$index + 5}]]]"
    }
    return [join $lines \n]
}

# Small-signal capacitance of the varactor pair at a bias VDD - VTUNE,
# above cfix.
proc model::varactor {params bias} {
    dict with params {}
    expr {$cdep * $bias + $cinv1 / 2 * (1 + tanh(($bias - $vinv1) / $winv1))
        + $cinv2 / 2 * (1 + tanh(($bias - $vinv2) / $winv2))}
}

# Frequency and differential peak swing that the model's equations give in
# the bench: code bits, Vtune, the tail code amp, and a supply vdd behind
# the bench's 1 ohm, whose drop moves the varactor bias.
proc model::predicted {params vdd code vtune {amp ""}} {
    variable rsupply
    variable reset_amp
    if {$amp eq ""} {
        set amp $reset_amp
    }
    check_code $code
    check_amp $amp
    set p [merged $params]
    dict with p {}
    set pi [expr {acos(-1)}]
    set tail [set itail$amp]

    # bank, which the supply does not move
    set conductance $gtank
    set fixed [expr {$cfix + $clarge}]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            set conductance [expr {$conductance + [set gbit$bit]}]
            set fixed [expr {$fixed + [set cbit$bit]}]
        }
    }

    set supply $vdd
    for {set iteration 0} {$iteration < 4} {incr iteration} {
        # swing and varactor over the swing
        lassign [swing_average $p $conductance $supply $vtune $amp $fixed] amplitude average

        # tank
        set tank [expr {$fixed + $average}]
        set frequency [expr {sqrt(1 - $r * $r * $tank / $l)
            / (2 * $pi * sqrt($l * $tank))}]
        set current [expr {$tail + $iref + $ibuf + $kdiv * $frequency}]
        set supply [expr {$vdd - $rsupply * $current}]
    }
    dict create frequency $frequency swing $amplitude
}

# Swing at a bank conductance and the varactor capacitance averaged over
# it, solved together as models/lcvco.va does, at tail code amp with the
# capacitance fixed (bank, cfix and clarge) for the loss of r away from
# rfit. Returns {swing capacitance}.
proc model::swing_average {params conductance supply vtune {amp ""} {fixed ""}} {
    variable passes
    variable asmooth
    variable reset_amp
    if {$amp eq ""} {
        set amp $reset_amp
    }
    dict with params {}
    if {$fixed eq ""} {
        set fixed [expr {$cfix + $clarge}]
    }
    set tail [set itail$amp]
    set pi [expr {acos(-1)}]
    set reference [varactor $params $vloss]
    set supply_limit [expr {$alim0 + $alim1 * ($supply - 1.2)}]
    set average $reference
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set loss [expr {$conductance + $kloss * ($average - $reference)
            + ($r - $rfit) * ($fixed + $average) / $l}]
        set current_limit [expr {$kswing * 2 / $pi * $tail / $loss}]
        set amplitude [expr {0.5 * ($current_limit + $supply_limit
            - sqrt(($current_limit - $supply_limit) ** 2 + $asmooth ** 2))}]
        set average [varactor_average $params [expr {$supply - $vtune}] $amplitude]
    }
    list $amplitude $average
}

# The varactor's capacitance at a bias VDD - VTUNE averaged over a
# differential swing, with the describing-function weight.
proc model::varactor_average {params bias swing} {
    variable points
    set pi [expr {acos(-1)}]
    set average 0.0
    for {set k 1} {$k <= $points} {incr k} {
        set theta [expr {$k * $pi / ($points + 1)}]
        set weight [expr {2.0 / ($points + 1) * sin($theta) ** 2}]
        set average [expr {$average + $weight
            * [varactor $params [expr {$bias + $swing / 2 * cos($theta)}]]}]
    }
    return $average
}

# Mean of a sampled signal from start to stop by the trapezoidal rule, with
# the samples at both ends interpolated.
proc model::mean {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "model: mean needs two or more samples with one value each"
    }
    foreach time $times value $values {
        if {![measure::is_number $time] || ![measure::is_number $value]} {
            error "model: mean over a sample that is not a number ($time, $value)"
        }
    }
    if {!($start < $stop) || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "model: mean from $start to $stop lies outside the samples"
    }
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $t0} {
            error "model: mean over times that do not rise ($t0, $t1)"
        }
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set from [expr {max($t0, $start)}]
        set to [expr {min($t1, $stop)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {$v0 + $slope * ($from - $t0)}]
        set b [expr {$v0 + $slope * ($to - $t0)}]
        set area [expr {$area + 0.5 * ($to - $from) * ($a + $b)}]
    }
    expr {$area / ($stop - $start)}
}

# ------------------------------------------------------------------------------
#  Deck pieces
# ------------------------------------------------------------------------------

proc model::check_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "model: $what $path not found"
    }
    if {[regexp {[\s"']} $path]} {
        error "model: $what path $path holds a space or a quote"
    }
}

# VDD ramps from 0 in 20 ns through 1 ohm, VTUNE comes through 1 kohm with
# 10 pF. The bits of a code and of the tail code amp follow the ramp through
# 1 kohm; an empty code or amp leaves those pins to the deck.
proc model::sources {vdd vtune code amp} {
    variable rsupply
    foreach {name value} [list vdd $vdd vtune $vtune] {
        if {![measure::is_number $value]} {
            error "model: $name must be a number of volts, not \"$value\""
        }
    }
    set lines [list \
        "vsup   sup    0      pwl(0 0 20n $vdd)" \
        "rsup   sup    vdd    $rsupply" \
        "vtn    tn0    0      dc $vtune" \
        "rtn    tn0    vtune  1k" \
        "ctn    vtune  0      10p"]
    if {$code ne ""} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            lappend lines "vb$bit    bs$bit    0      pwl(0 0 20n $level)" \
                "rb$bit    bs$bit    b$bit     1k"
        }
    }
    if {$amp ne ""} {
        check_amp $amp
        for {set bit 0} {$bit < 3} {incr bit} {
            set level [expr {($amp >> $bit) & 1 ? $vdd : 0}]
            lappend lines "va$bit    as$bit    0      pwl(0 0 20n $level)" \
                "ra$bit    as$bit    a$bit     1k"
        }
    }
    return [join $lines \n]
}

# EN is tied to VDD unless a deck drives a node of its own. The detector
# flags come out on ahi and alo.
proc model::instance {params {en vdd}} {
    return "n1  lp ln vdd 0 vtune b4 b3 b2 b1 b0 $en a2 a1 a0 ahi alo  lcvco_model\n[card $params]"
}

# First lines of every control section: the model library before the
# netlist is parsed, and one thread.
proc model::control {osdi} {
    return [join [list ".control" "pre_osdi $osdi" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames"] \n]
}

proc model::seconds {value} {
    format %.10g $value
}

proc model::check_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "model: code must be an integer from 0 to 31, not \"$code\""
    }
}

proc model::check_amp {amp} {
    if {![string is integer -strict $amp] || $amp < 0 || $amp > 7} {
        error "model: tail code must be an integer from 0 to 7, not \"$amp\""
    }
}

# ------------------------------------------------------------------------------
#  Frequency and start-up runs
# ------------------------------------------------------------------------------

# A run of the model from the supply ramp with no initial conditions, its
# LP and LN written to NAME.txt in the folder. The tail code is the reset
# code unless amp is given.
proc model::run_deck {folder name osdi params vdd code vtune {amp ""}} {
    variable step
    variable run_stop
    variable reset_amp
    check_file $osdi "model library"
    check_code $code
    if {$amp eq ""} {
        set amp $reset_amp
    }
    file mkdir $folder
    set deck [file join $folder $name.sp]
    vco::spit $deck [join [list \
        "* lcvco model at code $code, VTUNE $vtune, tail code $amp" \
        ".options reltol=1e-4" \
        [sources $vdd $vtune $code $amp] \
        [instance $params] \
        [control $osdi] \
        "save v(lp) v(ln) i(vsup)" \
        "tran 10p $run_stop 0 $step" \
        "wrdata [file join $folder $name.txt] v(lp) v(ln) i(vsup)" \
        ".endc" \
        ".end" \
    ] \n]
    return $deck
}

# One deck per run {name code vtune ?amp?}, each from the supply ramp. Returns a
# dict of name -> frequency in Hz, from the interpolated zero crossings of
# LP-LN over the window to the end of the run. A variable named by
# swing_name gets a dict of name -> swing, the mean cycle peak over the
# last 100 ns, and one named by current_name a dict of name -> mean supply
# current over the window.
proc model::frequencies {folder osdi params vdd runs {swing_name ""} {current_name ""}} {
    variable run_stop
    variable window_start

    set decks {}
    foreach run $runs {
        lassign $run name code vtune amp
        lappend decks [run_deck $folder $name $osdi $params $vdd $code $vtune $amp]
    }
    vco::ngspice_all $decks

    set result {}
    set swings {}
    set currents {}
    foreach run $runs {
        set wave [file join $folder [lindex $run 0].txt]
        set data [measure::read_waveform $wave {time v(lp) v(ln) i(vsup)}]
        set frequency [measure::differential_frequency $data v(lp) v(ln) \
            $window_start $run_stop 100]
        set swing [dict get [measure::swing $data v(lp) v(ln) 100e-9] swing_v]
        set times [measure::column $data time]
        set current [expr {-[mean $times [measure::column $data i(vsup)] \
            $window_start [lindex $times end]]}]
        dict set result [lindex $run 0] $frequency
        dict set swings [lindex $run 0] $swing
        dict set currents [lindex $run 0] $current
        file delete $wave
    }
    if {$swing_name ne ""} {
        upvar 1 $swing_name swing_dict
        set swing_dict $swings
    }
    if {$current_name ne ""} {
        upvar 1 $current_name current_dict
        set current_dict $currents
    }
    return $result
}

# Bare supply ramp with no kick and no initial conditions. Returns the time
# in ns of the first cycle peak at 90% of the settled swing or more.
proc model::start {folder osdi params vdd {code 16} {vtune 0.6}} {
    set wave [file join $folder start.txt]
    vco::ngspice [run_deck $folder start $osdi $params $vdd $code $vtune]

    set data [measure::read_waveform $wave {time v(lp) v(ln)}]
    file delete $wave
    set settled [dict get [measure::swing $data v(lp) v(ln) 100e-9] swing_v]
    set times [measure::column $data time]
    foreach peak [measure::cycle_peaks $times [measure::difference $data v(lp) v(ln)]] {
        lassign $peak time value
        if {$value >= 0.9 * $settled} {
            return [expr {$time * 1e9}]
        }
    }
    error "model: the swing never reached 90% of its settled $settled V"
}

# Start from EN: the model runs from the supply ramp, EN falls at 200 ns
# and rises after a sleep of 5 us, longer than the 3 us in which an
# unfloored state underflows. Returns a dict: start_ns from EN rising to
# the first cycle peak at 90% of the settled swing, sleep_mv the largest
# swing over the last microsecond of the sleep, and sleep_ua the mean
# supply current over it.
proc model::start_en {folder osdi params vdd {code 16} {vtune 0.6}} {
    variable step
    variable reset_amp
    check_file $osdi "model library"
    check_code $code
    set fall 200e-9
    set rise [expr {$fall + 5e-6}]
    set stop [expr {$rise + 300e-9}]
    set edge 1e-9
    file mkdir $folder
    set deck [file join $folder start_en.sp]
    set wave [file join $folder start_en.txt]
    vco::spit $deck [join [list \
        "* lcvco model started from EN at code $code, VTUNE $vtune" \
        ".options reltol=1e-4" \
        [sources $vdd $vtune $code $reset_amp] \
        "ven    en     0      pwl(0 0 20n $vdd [seconds $fall] $vdd\
            [seconds [expr {$fall + $edge}]] 0 [seconds $rise] 0\
            [seconds [expr {$rise + $edge}]] $vdd)" \
        [instance $params en] \
        [control $osdi] \
        "save v(lp) v(ln) i(vsup)" \
        "tran 10p [seconds $stop] 0 $step" \
        "wrdata $wave v(lp) v(ln) i(vsup)" \
        ".endc" \
        ".end" \
    ] \n]
    vco::ngspice $deck

    set data [measure::read_waveform $wave {time v(lp) v(ln) i(vsup)}]
    file delete $wave
    set times [measure::column $data time]
    set difference [measure::difference $data v(lp) v(ln)]
    set asleep [expr {$rise - 1e-6}]
    set largest [measure::largest_within $times $difference $asleep $rise]
    set current [expr {-[mean $times [measure::column $data i(vsup)] $asleep $rise]}]

    set settled [dict get [measure::swing $data v(lp) v(ln) 100e-9] swing_v]
    foreach peak [measure::cycle_peaks $times $difference] {
        lassign $peak time value
        if {$time > $rise && $value >= 0.9 * $settled} {
            return [dict create start_ns [expr {($time - $rise) * 1e9}] \
                sleep_mv [expr {$largest * 1e3}] sleep_ua [expr {$current * 1e6}]]
        }
    }
    error "model: after EN rose the swing never reached 90% of its settled $settled V"
}

# ------------------------------------------------------------------------------
#  Trim loop
# ------------------------------------------------------------------------------

# The trim logic compiled for d_cosim, inside its wrapper. rtl is the list
# of the logic's source files. With a log file, the wrapper is the one that
# writes each window to that file.
proc model::compile_trim {folder rtl {log ""}} {
    variable root
    set wrapper [file join $root benches lcvco_trim_cosim.sv]
    foreach source $rtl {
        check_file $source "trim logic"
    }
    check_file $wrapper "trim wrapper"
    set image [file join $folder lcvco_trim.vvp]
    file delete $image
    if {$log eq ""} {
        set command [list iverilog -g2012 -s lcvco_trim_cosim -o $image $wrapper {*}$rtl]
    } else {
        set logger [file join $root benches lcvco_trim_tester.sv]
        check_file $logger "window logger"
        set command [list iverilog -g2012 -s lcvco_trim_tester -o $image \
            "-DWINDOWS_FILE=\"$log\"" $logger $wrapper {*}$rtl]
    }
    if {[catch {exec {*}$command 2>@1} message] || ![file exists $image]} {
        error "model: iverilog failed on [join $rtl {, }]: $message"
    }
    return $image
}

# The lines of a window log (benches/lcvco_trim_tester.sv) as a list of
# {window TIME WINDOW TRIAL COUNT} and {done TIME CODE MISS}, times in
# seconds. Windows must come in order from 0, each at a later time.
proc model::windows {text} {
    set rows {}
    set next 0
    set last -1.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\d+) window (\d+) trial (\d+) count (\d+)$} $line -> time window trial count]} {
            if {$window != $next || $trial > 31 || $count > 2047} {
                error "model: window log line \"$line\" is out of order or out of range"
            }
            incr next
            set row [list window [expr {$time * 1e-12}] $window $trial $count]
        } elseif {[regexp {^(\d+) done code (\d+) miss ([01])$} $line -> time code miss]} {
            if {$code > 31} {
                error "model: window log line \"$line\" is out of range"
            }
            set row [list done [expr {$time * 1e-12}] $code $miss]
        } else {
            error "model: can't read the window log line \"$line\""
        }

        # the result is logged on the clock edge that reads the last window
        if {[lindex $row 1] < $last || ([lindex $row 1] == $last && [lindex $row 0] eq "window")} {
            error "model: window log line \"$line\" is not later than the one before"
        }
        set last [lindex $row 1]
        lappend rows $row
    }
    return $rows
}

# The event table of an eprint as a list of {time {value ...}}, values 0, 1
# or U, from the log's results section.
proc model::events {text names} {
    set rows {}
    set pattern "^\\s*(\\S+)((?:\\s+\[01U\]\[srzu\]){[llength $names]})\\s*\$"
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> time values] && [measure::is_number $time]} {
            lappend rows [list $time [regexp -all -inline {[01U]} $values]]
        }
    }
    if {[llength $rows] == 0} {
        error "model: the log holds no event table of [join $names]"
    }
    return $rows
}

# The control lines of the tester's steps after the frequency window, at
# the pause that ends it: the code read from the code pins and fused, then a
# power cycle with rst_n asserted and trim low, and a run on to the end of a
# frequency window after the supply ramp. The times are on a 10 ns grid
# because the $& substitution keeps six digits.
proc model::cycle_control {vdd} {
    variable reset_release
    variable trim_rise
    variable window_start
    variable run_stop
    variable fuse_rise
    variable power_down
    variable supply_off
    variable supply_on
    variable supply_edge
    set edge 100e-12
    set lines [list \
        "  let base = ceil(until * 1e8) * 1e-8" \
        "  let fuse_on = base + [seconds $fuse_rise]" \
        "  let fuse_top = fuse_on + [seconds $edge]"]
    foreach bit {4 3 2 1 0} {
        lappend lines \
            "  let fuse$bit = $vdd * (v(cr$bit)\[last\] gt [expr {$vdd / 2}])" \
            "  alter @vfz$bit\[pwl\] = \[ 0 0 \$&fuse_on 0 \$&fuse_top \$&fuse$bit \]"
    }
    foreach {name offset} [list pins_low $power_down supply_low $supply_off \
            supply_high $supply_on] {
        lappend lines "  let $name = base + [seconds $offset]"
    }
    lappend lines \
        "  let pins_end = pins_low + [seconds $edge]" \
        "  let supply_lower = supply_low + [seconds $supply_edge]" \
        "  let supply_upper = supply_high + [seconds $supply_edge]" \
        "  let release = supply_high + [seconds $reset_release]" \
        "  let release_end = release + [seconds $edge]" \
        "  alter @vsup\[pwl\] = \[ 0 0 20n $vdd \$&supply_low $vdd \$&supply_lower 0\
            \$&supply_high 0 \$&supply_upper $vdd \]" \
        "  alter @vrst\[pwl\] = \[ 0 0 [seconds $reset_release] 0\
            [seconds [expr {$reset_release + $edge}]] $vdd \$&pins_low $vdd \$&pins_end 0\
            \$&release 0 \$&release_end $vdd \]" \
        "  alter @vtrim\[pwl\] = \[ 0 0 [seconds $trim_rise] 0\
            [seconds [expr {$trim_rise + $edge}]] $vdd \$&pins_low $vdd \$&pins_end 0 \]" \
        "  let cycle_from = supply_high + [seconds $window_start]" \
        "  let cycle_until = supply_high + [seconds $run_stop]"
    return $lines
}

# Control lines that write LP and LN from a time on to the end of the run
# into a file, in a plot of their own.
proc model::slice_control {from path} {
    list \
        "  let last = length(time) - 1" \
        "  let inside = time ge $from" \
        "  let first = length(time) - mean(inside) * length(time)" \
        "  set first = \"\$&first\"" \
        "  set last = \"\$&last\"" \
        "  setplot new" \
        "  let time = tran1.time\[\$first,\$last\]" \
        "  setscale time" \
        "  let lp = tran1.v(lp)\[\$first,\$last\]" \
        "  let ln = tran1.v(ln)\[\$first,\$last\]" \
        "  wrdata $path lp ln"
}

# The values of the last row of an event table at or before a time.
proc model::events_at {rows time} {
    set values ""
    foreach row $rows {
        if {[lindex $row 0] > $time} {
            break
        }
        set values [lindex $row 1]
    }
    if {$values eq ""} {
        error "model: the event table holds no row before $time s"
    }
    return $values
}

# Bank and fuse inputs at the end of the tester's run, from the event table
# of k4..k0 and f4..f0, as a dict of bank and fuse codes.
proc model::cycle_result {text} {
    set values [lindex [events $text {k4 k3 k2 k1 k0 f4 f3 f2 f1 f0}] end 1]
    if {"U" in $values} {
        error "model: the bank or the fuses ended unknown ([join $values])"
    }
    dict create \
        bank [expr "0b[join [lrange $values 0 4] {}]"] \
        fuse [expr "0b[join [lrange $values 5 9] {}]"]
}

# The model with the trim logic through d_cosim at the given parameters and
# supply, VTUNE 0.6 V, fuses at 0. The run pauses when DONE rises, then goes
# on for the frequency window at the chosen code. Returns a dict of code,
# done, miss, done_time (s), frequency (Hz at the chosen code) and cpu_s.
#
# With a window log file, the run goes on as a tester's: the code read is
# fused, the supply is cycled with rst_n asserted, trim stays low, and the
# dict also holds windows (model::windows), bank and fuse (at the end of the
# run) and cycled_frequency (Hz). The logic in Icarus sees rst_n but not the
# supply, so it keeps its state through the cycle.
proc model::trim {folder osdi params vdd rtl {log ""}} {
    variable step
    variable reset_amp
    variable ref_period
    variable reset_release
    variable trim_rise
    variable start_rise
    variable start_fall
    variable done_limit
    variable after_settle
    variable after_window
    variable supply_on
    variable run_stop
    check_file $osdi "model library"
    file mkdir $folder
    set tester [expr {$log ne ""}]
    if {$tester} {
        file delete $log
    }
    set image [compile_trim $folder $rtl $log]

    set deck [file join $folder trim.sp]
    set wave [file join $folder trim.txt]
    set cycled [file join $folder cycled.txt]
    set edge 100e-12
    set outputs {k4 k3 k2 k1 k0 c4 c3 c2 c1 c0 dn ms}
    set clock [lmap value [list [expr {$ref_period / 2}] $edge $edge \
        [expr {$ref_period / 2 - $edge}] $ref_period] {seconds $value}]
    set rises {}
    foreach time [list $reset_release $trim_rise $start_rise] {
        lappend rises "0 0 [seconds $time] 0 [seconds [expr {$time + $edge}]] $vdd"
    }
    set last_time [expr {$done_limit + $after_settle + $after_window + 10e-9}]
    if {$tester} {
        set last_time [expr {$last_time + 10e-9 + $supply_on + $run_stop}]
        set fuses {fz4 fz3 fz2 fz1 fz0}
        set saves "save v(lp) v(ln) v(done) v(cr4) v(cr3) v(cr2) v(cr1) v(cr0)"
    } else {
        set fuses {0 0 0 0 0}
        set saves "save v(lp) v(ln) v(done)"
    }
    set stop [seconds $last_time]

    # sources and logic
    set lines [list \
        "* lcvco model trim loop" \
        ".options reltol=1e-4" \
        [sources $vdd 0.6 "" $reset_amp] \
        [instance $params] \
        "" \
        "* reference, reset, trim and start" \
        "vclk    clk  0  pulse(0 $vdd [join $clock])" \
        "vrst    rst  0  pwl([lindex $rises 0])" \
        "vtrim   trm  0  pwl([lindex $rises 1])" \
        "vstart  stt  0  pwl([lindex $rises 2] [seconds $start_fall] $vdd\
            [seconds [expr {$start_fall + $edge}]] 0)"]
    if {$tester} {
        foreach bit {4 3 2 1 0} {
            lappend lines "vfz$bit   fz$bit  0  pwl(0 0 1 0)"
        }
    }
    lappend lines \
        "acontrol  \[clk rst trm stt [join $fuses]\] \[ref rst_n trim start f4 f3 f2 f1 f0\]  logic_in" \
        ".model logic_in adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}]\
            rise_delay=10p fall_delay=10p" \
        "" \
        "* CK4: LP sliced at the centre tap, then two toggle stages" \
        "aslice  \[%vd(lp vdd)\] \[ck1\]  slicer" \
        ".model slicer adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p" \
        "adiv1   ck1n ck1 null null ck2 ck1n  toggle" \
        "adiv2   ck2n ck2 null null ck4 ck2n  toggle" \
        ".model toggle d_dff clk_delay=10p set_delay=10p reset_delay=10p\
            rise_delay=10p fall_delay=10p" \
        "" \
        "* trim logic in Icarus, bank back to the bit pins" \
        "atrim   \[ref rst_n trim start ck4 f4 f3 f2 f1 f0\] \[$outputs\]  trim_logic" \
        ".model trim_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=10p" \
        "abank   \[k4 k3 k2 k1 k0 dn\] \[b4 b3 b2 b1 b0 done\]  bank_out" \
        ".model bank_out dac_bridge out_low=0 out_high=$vdd t_rise=10p t_fall=10p"
    if {$tester} {
        lappend lines "acode   \[c4 c3 c2 c1 c0\] \[cr4 cr3 cr2 cr1 cr0\]  bank_out"
    }

    # search, then the frequency window at the chosen code
    lappend lines \
        "" \
        [control $osdi] \
        $saves \
        "stop when v(done) > [expr {$vdd / 2}]" \
        "tran 10p $stop 0 $step" \
        "let last = length(time) - 1" \
        "let paused = time\[last\]" \
        "print paused" \
        "if paused < [seconds $done_limit]" \
        "  delete all" \
        "  let from = paused + [seconds $after_settle]" \
        "  let until = from + [seconds $after_window]" \
        "  stop when time > \$&until" \
        "  resume"
    if {$tester} {
        # code read and fused, power cycle, frequency window after it
        lappend lines "  let last = length(time) - 1" {*}[cycle_control $vdd] \
            {*}[slice_control from $wave] \
            "  setplot tran1" \
            "  delete all" \
            "  stop when time > \$&cycle_until" \
            "  resume" \
            {*}[slice_control cycle_from $cycled] \
            "end" \
            "eprint dn ms c4 c3 c2 c1 c0" \
            "eprint k4 k3 k2 k1 k0 f4 f3 f2 f1 f0"
    } else {
        lappend lines {*}[slice_control from $wave] \
            "end" \
            "eprint dn ms c4 c3 c2 c1 c0"
    }
    lappend lines ".endc" ".end"
    vco::spit $deck [join $lines \n]
    file delete $wave $cycled
    set text [vco::ngspice $deck]
    set cpu [vco::cpu_seconds $deck]

    # done, miss and code as read after done, and the time of done
    set rows [events $text {dn ms c4 c3 c2 c1 c0}]
    set done_time ""
    foreach row $rows {
        if {[lindex $row 1 0] eq "1"} {
            set done_time [lindex $row 0]
            break
        }
    }
    if {$tester && $done_time ne ""} {
        set values [events_at $rows [expr {$done_time + $after_settle}]]
    } else {
        set values [lindex $rows end 1]
    }
    if {"U" in $values} {
        error "model: the trim logic ended with an unknown output ([join $values])"
    }
    if {$done_time eq "" || $done_time > $done_limit || [lindex $values 0] ne "1"} {
        error "model: DONE was still low at [expr {$done_limit * 1e6}] us"
    }
    set code [expr "0b[join [lrange $values 2 6] {}]"]

    # frequency at the chosen code, after done
    set data [measure::read_waveform $wave {time lp ln}]
    set times [measure::column $data time]
    set frequency [measure::differential_frequency $data lp ln \
        [lindex $times 0] [lindex $times end] 100]
    file delete $wave

    set result [dict create code $code done 1 miss [lindex $values 1] \
        done_time $done_time frequency $frequency cpu_s $cpu]
    if {!$tester} {
        return $result
    }

    # bank and fuses after the power cycle, and the frequency there
    dict set result windows [windows [vco::slurp $log]]
    set result [dict merge $result [cycle_result $text]]
    set data [measure::read_waveform $cycled {time lp ln}]
    set times [measure::column $data time]
    dict set result cycled_frequency [measure::differential_frequency $data lp ln \
        [lindex $times 0] [lindex $times end] 100]
    file delete $cycled
    return $result
}

# ------------------------------------------------------------------------------
#  Amplitude loop
# ------------------------------------------------------------------------------

namespace eval model {
    # Detector thresholds (V of peak differential swing) as {low high} at
    # each corner, from the pkdet bench of signoff/lcvco_pkdet.toml on the
    # extracted detector (signoff sim at tt, ss_cold and ff_hot, commit
    # d1b385f): DL and DH rising through REF on the swing ramp.
    variable thresholds {
        tt       {0.56236 0.74082}
        ss_cold  {0.54963 0.73319}
        ff_hot   {0.56723 0.74404}
    }

    # the loop's reference, its clock periods between reads, and the run
    # past the last read that a settled code must hold through
    variable amp_period   [expr {1.0 / 24e6}]
    variable amp_reads    8
    variable amp_release  200e-9
    variable amp_held     2
}

# Model parameters of the detector at a corner: vlow and vhigh.
proc model::detector {corner} {
    variable thresholds
    if {![dict exists $thresholds $corner]} {
        error "model: no detector thresholds at corner \"$corner\"\
            (measured: [join [dict keys $thresholds]])"
    }
    lassign [dict get $thresholds $corner] low high
    dict create vlow $low vhigh $high
}

# The amplitude loop of the trim logic, compiled for d_cosim.
proc model::compile_amplitude {folder rtl} {
    variable root
    set wrapper [file join $root benches lcvco_amp_cosim.sv]
    foreach source [list $wrapper {*}$rtl] {
        check_file $source "amplitude logic"
    }
    set image [file join $folder lcvco_amp.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -s lcvco_amp_cosim -o $image $wrapper {*}$rtl 2>@1} message]
            || ![file exists $image]} {
        error "model: iverilog failed on [join $rtl {, }]: $message"
    }
    return $image
}

# The tail code as the logic steps it: a list of {time code} from the event
# table of the logic's outputs t2 t1 t0 and the flags, and the flags
# {high low} at the end.
proc model::amplitude_steps {text} {
    set history {}
    set flags {}
    foreach row [events $text {t2 t1 t0 amp_high amp_low}] {
        lassign $row time values

        # d_cosim shows its outputs low until Icarus first answers
        if {$time <= 0 || "U" in [lrange $values 0 2]} {
            continue
        }
        set code [expr "0b[join [lrange $values 0 2] {}]"]
        if {[llength $history] == 0 || [lindex $history end 1] != $code} {
            lappend history [list $time $code]
        }
        set flags [lrange $values 3 4]
    }
    if {[llength $history] == 0} {
        error "model: the amplitude logic never drove a known tail code"
    }
    if {"U" in $flags} {
        error "model: the detector flags ended unknown ([join $flags])"
    }
    list $history $flags
}

# The netlist of the amplitude loop: the model at bank code and VTUNE
# 0.6 V, the reference and reset, the comparators sampling the model's
# flags on each rising edge of the reference, and the logic's image with
# its code back to the tail pins. update is the source of the update input.
proc model::amplitude_netlist {params vdd code image update} {
    variable amp_period
    variable amp_release
    set edge 100e-12
    set clock [lmap value [list [expr {$amp_period / 2}] $edge $edge \
        [expr {$amp_period / 2 - $edge}] $amp_period] {seconds $value}]
    join [list \
        ".options reltol=1e-4" \
        [sources $vdd 0.6 $code ""] \
        [instance $params] \
        "" \
        "* reference, reset and update" \
        "vclk    clk  0  pulse(0 $vdd [join $clock])" \
        "vrst    rst  0  pwl(0 0 [seconds $amp_release] 0\
            [seconds [expr {$amp_release + $edge}]] $vdd)" \
        "vupd    upd  0  $update" \
        "acontrol  \[clk rst upd\] \[ref rst_n update\]  logic_in" \
        ".model logic_in adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}]\
            rise_delay=10p fall_delay=10p" \
        "" \
        "* comparators on the reference's rising edge" \
        "aflags  \[ahi alo\] \[high_now low_now\]  logic_in" \
        "ahigh   high_now ref null null amp_high high_n  latch" \
        "alow    low_now ref null null amp_low low_n  latch" \
        ".model latch d_dff clk_delay=10p set_delay=10p reset_delay=10p\
            rise_delay=10p fall_delay=10p" \
        "" \
        "* amplitude loop in Icarus, its code back to the tail pins" \
        "aloop   \[ref rst_n update amp_high amp_low\] \[t2 t1 t0\]  amp_logic" \
        ".model amp_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=100p" \
        "atail   \[t2 t1 t0\] \[a2 a1 a0\]  tail_out" \
        ".model tail_out dac_bridge out_low=0 out_high=$vdd t_rise=10p t_fall=10p" \
        ""] \n
}

# The model with the trim logic's amplitude loop through d_cosim, from
# reset, with the inductor's series resistance rs a half (the model's r is
# the whole), bank code and VTUNE 0.6 V. The comparators sample the model's
# flags on each rising edge of the 24 MHz reference. Returns a dict of code
# (where the loop settled), history ({time code} from reset), flags
# ({high low} at the end), settled_time (s, the last step) and cpu_s. The
# code must hold for amp_held reads before the run ends, and the flags must
# lie in the window or push against the end of the range; else the loop
# never settled and the run fails.
proc model::amplitude_code {folder osdi params vdd rs rtl {code 16} {stop 3e-6}} {
    variable step
    variable amp_period
    variable amp_reads
    variable amp_held
    check_file $osdi "model library"
    check_code $code
    if {![measure::is_number $rs] || $rs < 0} {
        error "model: rs must be a resistance in ohm, not \"$rs\""
    }
    file mkdir $folder
    set image [compile_amplitude $folder $rtl]
    set params [dict merge $params [dict create r [expr {2.0 * $rs}]]]

    set deck [file join $folder amplitude.sp]
    vco::spit $deck [join [list \
        "* lcvco model amplitude loop, rs $rs ohm, code $code" \
        [amplitude_netlist $params $vdd $code $image "dc 0"] \
        [control $osdi] \
        "save v(ahi) v(alo)" \
        "tran 10p [seconds $stop] 0 $step" \
        "eprint t2 t1 t0 amp_high amp_low" \
        ".endc" \
        ".end" \
    ] \n]
    set text [vco::ngspice $deck]
    set cpu [vco::cpu_seconds $deck]

    lassign [amplitude_steps $text] history flags
    lassign [lindex $history end] settled_time chosen
    lassign $flags high low
    set held [expr {$stop - $amp_held * $amp_reads * $amp_period}]
    set history_text [join [lmap row $history {
        format "%.3f us %d" [expr {[lindex $row 0] * 1e6}] [lindex $row 1]}] ", "]
    if {$settled_time > $held} {
        error "model: the tail code still stepped at [format %.3f [expr {$settled_time * 1e6}]] us,\
            within [expr {$amp_held * $amp_reads}] reference cycles of the end ($history_text)"
    }
    if {$high && $low} {
        error "model: both detector flags ended high ($history_text)"
    }
    if {($high && $chosen != 0) || ($low && $chosen != 7)} {
        error "model: the tail code stopped at $chosen with [expr {$high ? {amp_high} : {amp_low}}]\
            still set ($history_text)"
    }
    dict create code $chosen history $history flags $flags settled_time $settled_time cpu_s $cpu
}

# The amplitude loop on the model through a sequence of parameter sets, each
# {start params} taking effect at its start (s, the first at 0) by altermod
# in a paused run, with update pulses of 100 ns every period from delay. The
# model's state and the logic's carry through. The time step is limit (s),
# coarser than the frequency runs' since only the swing is read. Returns the
# event table of {t2 t1 t0 update amp_high amp_low} (model::events) and the
# CPU time, as a dict of rows and cpu_s.
proc model::amplitude_ramp {folder osdi points vdd rtl code period delay stop {limit 40e-12}} {
    check_file $osdi "model library"
    check_code $code
    if {[llength $points] == 0 || [lindex $points 0 0] != 0} {
        error "model: the first parameter set of a ramp must start at 0"
    }
    file mkdir $folder
    set image [compile_amplitude $folder $rtl]
    set edge 100e-12
    set update "pulse(0 $vdd [seconds $delay] [seconds $edge] [seconds $edge]\
        [seconds 100e-9] [seconds $period])"

    # Only the parameters that change are altered, one to an altermod line.
    # ngspice's altermod dropped a whole line holding l, and applied only
    # part of a line of 34 parameters.
    set steps {}
    set before [merged [lindex $points 0 1]]
    foreach point [lrange $points 1 end] {
        lassign $point start params
        if {$start >= $stop} {
            error "model: a parameter set of the ramp starts at $start s, past the end"
        }
        set now [merged $params]
        set words {}
        dict for {key value} $now {
            if {$value == [dict get $before $key]} {
                continue
            }
            if {$key eq "l"} {
                error "model: a ramp can't change the inductance l"
            }
            lappend words $key=[format %.12g $value]
        }
        set before $now
        if {[llength $words] == 0} {
            lappend words r=[format %.12g [dict get $now r]]
        }
        lappend steps "stop when time > [seconds $start]"
        if {[llength $steps] == 1} {
            lappend steps "tran 10p [seconds $stop] 0 [seconds $limit]"
        } else {
            lappend steps "resume"
        }
        lappend steps "delete all" {*}[lmap word $words {string cat "altermod lcvco_model " $word}]
    }
    if {[llength $steps] == 0} {
        lappend steps "tran 10p [seconds $stop] 0 [seconds $limit]"
    } else {
        lappend steps "resume"
    }

    set deck [file join $folder ramp.sp]
    vco::spit $deck [join [list \
        "* lcvco model amplitude loop through [llength $points] parameter sets" \
        [amplitude_netlist [lindex $points 0 1] $vdd $code $image $update] \
        [control $osdi] \
        "save v(ahi) v(alo)" \
        {*}$steps \
        "eprint t2 t1 t0 update amp_high amp_low" \
        ".endc" \
        ".end" \
    ] \n]
    set text [vco::ngspice $deck]
    dict create rows [events $text {t2 t1 t0 update amp_high amp_low}] \
        cpu_s [vco::cpu_seconds $deck]
}
