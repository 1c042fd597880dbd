# ==============================================================================
#  model_params.tcl   Model parameters from transistor block runs
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] vco.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval fit {
    # differential inductance and series loss of models/ind_ct10n.spice
    variable inductance [expr {2 * 2.941e-9 * (1 + 0.7)}]
    variable resistance [expr {2 * 2.513}]

    variable codes {0 1 2 4 8 16}

    # tail codes, at each of which the operating point gives the tap current
    variable tail_codes {0 1 2 3 4 5 6 7}

    # VDD - VTUNE across each varactor half, past both ends of the tuning
    # range by the half swing
    variable bias_points {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.25 0.3 0.35 0.4 0.45
        0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
}

# Differential tank capacitance at a resonance, from Im(Y) = 0 with the
# inductor's series loss.
proc fit::capacitance {frequency} {
    variable inductance
    variable resistance
    set omega [expr {2 * acos(-1) * $frequency}]
    expr {$inductance / ($resistance ** 2 + ($omega * $inductance) ** 2)}
}

# ------------------------------------------------------------------------------
#  AC block run
# ------------------------------------------------------------------------------

# The inductor's centre tap fed through a probe (vtap), so that the tail
# current is read directly. The tank harness returns the tap through its
# center-tap inductance, the whole-circuit harness straight to VDD.
proc fit::probe_tap {text} {
    set count [regsub -line {^xind\s+lp\s+ln\s+vdd\s+ind_ct10n((?:\s+\w+=\S+)*)\s*$} $text \
        "xind   lp  ln  tap  ind_ct10n\\1\nvtap   vdd  tap  dc 0" text]
    incr count [regsub -line {^lct\s+ct\s+vdd\s+\{lct\}\s*$} $text \
        "lct    ct  tap  {lct}\nvtap   vdd  tap  dc 0" text]
    if {$count != 1} {
        error "fit: the deck has no inductor line to probe"
    }
    return $text
}

# The AC runs take the core, buffer and inductor alone: each sweep's
# operating point of the whole circuit cost about 17 times as much, and
# the dividers load only CK1.
proc fit::probed_harness {header vtune} {
    probe_tap [vco::harness $header $vtune 0 tank]
}

proc fit::code_alters {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter vb$bit dc=[expr {($code >> $bit) & 1 ? {$supply} : 0}]"
    }
    return $lines
}

# The tail code's pins at a code, each following the supply.
proc fit::tail_alters {amp} {
    set lines {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "alter va$bit dc=[expr {($amp >> $bit) & 1 ? {$supply} : 0}]"
    }
    return $lines
}

# One deck: the tap current at the operating point at each tail code, the
# resonance and conductance at each code of fit::codes at VTUNE 0.6 V, the
# same at code 0 over fit::bias_points, and the tank conductance with the
# tail off. The sweeps run at the bench's own tail code, which the levels
# on its pins (tail0 to tail2) give.
proc fit::ac_deck {folder header netlist vdd} {
    variable codes
    variable bias_points
    variable tail_codes
    set sweep "ac lin 81 650meg 1350meg"
    set steps [list "op" "let supply = v(sup)" {set supply = "$&supply"}]

    for {set bit 0} {$bit < 3} {incr bit} {
        lappend steps "let tail$bit = v(as$bit)" "print tail$bit" \
            "set tail$bit = \"\$&tail$bit\""
    }
    lappend steps "print supply"
    foreach amp $tail_codes {
        lappend steps {*}[tail_alters $amp] "op" "let tap$amp = i(vtap)" "print tap$amp"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend steps "alter va$bit dc=\$tail$bit"
    }

    foreach code $codes {
        lappend steps {*}[code_alters $code] $sweep \
            "let yim$code = imag(1/(v(lp)-v(ln)))" \
            "let yre$code = real(1/(v(lp)-v(ln)))" \
            "meas ac fcode$code when yim$code=0 cross=1" \
            "meas ac gcode$code find yre$code at=fcode$code"
    }

    lappend steps {*}[code_alters 0]
    set index 0
    foreach bias $bias_points {
        incr index
        lappend steps "alter vtn dc=[format %.4f [expr {$vdd - $bias}]]" $sweep \
            "let ybias$index = imag(1/(v(lp)-v(ln)))" \
            "let gbias$index = real(1/(v(lp)-v(ln)))" \
            "meas ac fbias$index when ybias$index=0 cross=1" \
            "meas ac rbias$index find gbias$index at=fbias$index"
    }

    # tail off: the tank's own loss at each code
    lappend steps "alter vtn dc=0.6" "alter irf dc=0"
    foreach code $codes {
        lappend steps {*}[code_alters $code] $sweep \
            "let yimoff$code = imag(1/(v(lp)-v(ln)))" \
            "let yreoff$code = real(1/(v(lp)-v(ln)))" \
            "meas ac foff$code when yimoff$code=0 cross=1" \
            "meas ac goff$code find yreoff$code at=foff$code"
    }

    set deck [file join $folder model_ac.sp]
    vco::spit $deck [join [list \
        "* lcvco model parameters from AC at the operating point" \
        $header \
        ".include \"$netlist\"" \
        [vco::code_params 0] \
        [probed_harness $header 0.6] \
        "iac  ln  lp  dc 0 ac 1" \
        ".control" \
        {*}$steps \
        ".endc" \
        ".end" \
    ] \n]
    return $deck
}

proc fit::ac_read {folder} {
    variable codes
    variable bias_points
    variable tail_codes
    set text [vco::checked_log [file join $folder model_ac.sp]]

    # bench's tail code, from its pins against half the supply
    set supply [vco::logged $text supply]
    set amp 0
    for {set bit 0} {$bit < 3} {incr bit} {
        if {[vco::logged $text tail$bit] > $supply / 2} {
            incr amp [expr {1 << $bit}]
        }
    }
    set result [dict create amp $amp]
    foreach code $tail_codes {
        dict set result tap$code [vco::logged $text tap$code]
    }
    foreach code $codes {
        dict set result f$code [vco::logged $text fcode$code]
        dict set result g$code [vco::logged $text gcode$code]
        dict set result goff$code [vco::logged $text goff$code]
    }
    set bias_frequencies {}
    set bias_conductances {}
    for {set index 1} {$index <= [llength $bias_points]} {incr index} {
        lappend bias_frequencies [vco::logged $text fbias$index]
        lappend bias_conductances [vco::logged $text rbias$index]
    }
    dict set result bias $bias_frequencies
    dict set result bias_conductance $bias_conductances
    return $result
}

# ------------------------------------------------------------------------------
#  Varactor curve
# ------------------------------------------------------------------------------

# Solves the normal equations of a small least-squares problem by Gaussian
# elimination; returns {} when they are singular.
proc fit::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set row [expr {$i + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        if {abs([lindex $matrix $i $i]) < 1e-12} {
            return {}
        }
        for {set row [expr {$i + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $i] / double([lindex $matrix $i $i])}]
            for {set column $i} {$column <= $n} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $i $column]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set column [expr {$i + 1}]} {$column < $n} {incr column} {
            set sum [expr {$sum - [lindex $matrix $i $column] * [lindex $result $column]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# The curve's terms at bias v: a constant, the depletion slope, and a sharp
# and a broad step of inversion.
proc fit::terms {v shape} {
    lassign $shape centre1 width1 centre2 width2
    list 1.0 $v [expr {0.5 * (1 + tanh(($v - $centre1) / $width1))}] \
        [expr {0.5 * (1 + tanh(($v - $centre2) / $width2))}]
}

# Linear least squares of the four weights for one shape; returns
# {weights squared_error worst_error}, in pF.
proc fit::weights {biases values shape} {
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach v $biases c $values {
        set row [terms $v $shape]
        for {set i 0} {$i < 4} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $c}]
            for {set j 0} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set weights [solve $matrix $vector]
    if {$weights eq ""} {
        return {{} Inf Inf}
    }
    set squared 0.0
    set worst 0.0
    foreach v $biases c $values {
        set model 0.0
        foreach weight $weights term [terms $v $shape] {
            set model [expr {$model + $weight * $term}]
        }
        set squared [expr {$squared + ($model - $c) ** 2}]
        set worst [expr {max($worst, abs($model - $c))}]
    }
    list $weights $squared $worst
}

# Fit of the small-signal tank capacitance against VDD - VTUNE. The step
# centres and widths are searched on a grid refined around the best point
# seven times; the weights are solved exactly for each. The broad step must
# be the wider and lie at or above the sharp one, and both steps must add
# capacitance: two free steps at one centre can cancel each other with
# picofarads of opposite sign.
proc fit::varactor {biases capacitances} {
    set values {}
    foreach c $capacitances {
        lappend values [expr {$c * 1e12}]
    }
    set shape {0.55 0.08 0.8 0.3}
    set steps {0.05 0.03 0.15 0.1}
    for {set round 0} {$round < 7} {incr round} {
        set best {}
        foreach i {-3 -2 -1 0 1 2 3} {
            foreach j {-2 -1 0 1 2} {
                foreach k {-3 -2 -1 0 1 2 3} {
                    foreach l {-2 -1 0 1 2} {
                        set trial {}
                        foreach value $shape step $steps index [list $i $j $k $l] {
                            lappend trial [expr {$value + $index * $step}]
                        }
                        lassign $trial centre1 width1 centre2 width2
                        if {$width1 < 0.01 || $width2 < $width1 || $centre2 < $centre1} {
                            continue
                        }
                        set result [weights $biases $values $trial]
                        if {[llength [lindex $result 0]] == 0
                                || [lindex $result 0 2] < 0 || [lindex $result 0 3] < 0} {
                            continue
                        }
                        if {$best eq "" || [lindex $result 1] < [lindex $best 2]} {
                            set best [list $trial {*}$result]
                        }
                    }
                }
            }
        }
        set shape [lindex $best 0]
        set halved {}
        foreach step $steps {
            lappend halved [expr {$step / 2.0}]
        }
        set steps $halved
    }
    lassign $best shape weights squared worst
    lassign $weights base slope sharp broad
    lassign $shape centre1 width1 centre2 width2
    dict create base [expr {$base * 1e-12}] cdep [expr {$slope * 1e-12}] \
        cinv1 [expr {$sharp * 1e-12}] vinv1 $centre1 winv1 $width1 \
        cinv2 [expr {$broad * 1e-12}] vinv2 $centre2 winv2 $width2 \
        worst [expr {$worst * 1e-12}]
}

# Slope of the tank's loss conductance against its capacitance by least
# squares, over the resonances of the bias sweep (S/F). The inductor's
# series loss alone gives r / l.
proc fit::loss_slope {capacitances conductances} {
    if {[llength $capacitances] != [llength $conductances] || [llength $capacitances] < 2} {
        error "fit: the loss slope needs two or more resonances with one conductance each"
    }
    foreach c $capacitances g $conductances {
        if {![measure::is_number $c] || ![measure::is_number $g]} {
            error "fit: a resonance for the loss slope is not a number ($c, $g)"
        }
    }
    set count [llength $capacitances]
    set mean_c [expr {[tcl::mathop::+ {*}$capacitances] / double($count)}]
    set mean_g [expr {[tcl::mathop::+ {*}$conductances] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach c $capacitances g $conductances {
        set sxx [expr {$sxx + ($c - $mean_c) ** 2}]
        set sxy [expr {$sxy + ($c - $mean_c) * ($g - $mean_g)}]
    }
    if {$sxx <= 0} {
        error "fit: the resonances for the loss slope lie at one capacitance"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope < 0} {
        error "fit: the tank loss falls as its capacitance rises ($slope S/F)"
    }
    return $slope
}

# ------------------------------------------------------------------------------
#  Oscillating runs
# ------------------------------------------------------------------------------

# A frequency deck of vco::tran_deck with the centre tap probed and the
# supply and tap currents kept.
proc fit::tran_deck {folder header netlist name code vtune} {
    set deck [vco::tran_deck $folder $header $netlist $name $code $vtune {i(vsup) i(vtap)}]
    vco::spit $deck [probe_tap [vco::slurp $deck]]
    return $deck
}

# Frequency and swing over the frequency window, and the mean supply and
# tap currents over the last 48 cycles, which are 12 whole CK4 cycles.
proc fit::tran_read {folder name} {
    vco::checked_log [file join $folder $name.sp]
    set data [vco::tran_wave $folder $name {i(vsup) i(vtap)}]
    file delete [file join $folder $name.txt]
    lassign $vco::window from to
    set frequency [measure::differential_frequency $data v(lp) v(ln) $from $to $vco::cycles]
    set swing [dict get [measure::swing $data v(lp) v(ln) [expr {$to - $from}]] swing_v]

    set times [measure::column $data time]
    set stop [lindex $times end]
    set start [expr {$stop - 48 / $frequency}]
    set supply [expr {-[model::mean $times [measure::column $data i(vsup)] $start $stop]}]
    set tap [model::mean $times [measure::column $data i(vtap)] $start $stop]
    dict create frequency $frequency swing $swing supply $supply tap $tap
}

# The large-signal run at code 8 and VTUNE 0.6 V.
proc fit::large_deck {folder header netlist} {
    tran_deck $folder $header $netlist model_code8 8 0.6
}

proc fit::large_read {folder} {
    tran_read $folder model_code8
}

# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

# Small-signal parameters of the model from the AC block run. The flat
# extraction holds the varactors' depletion floor together with the fixed
# capacitance, so cfix carries it.
proc fit::small_signal {ac vdd} {
    variable codes
    variable bias_points
    variable inductance
    variable resistance

    set c0 [capacitance [dict get $ac f0]]
    set params [dict create l $inductance r $resistance rfit $resistance]
    foreach code [lrange $codes 1 end] bit {0 1 2 3 4} {
        dict set params cbit$bit [expr {[capacitance [dict get $ac f$code]] - $c0}]
    }

    set worst 0.0
    if {[llength [dict get $ac bias]]} {
        set values {}
        foreach frequency [dict get $ac bias] {
            lappend values [capacitance $frequency]
        }
        set curve [varactor $bias_points $values]
        dict set params cfix [dict get $curve base]
        foreach key {cdep cinv1 vinv1 winv1 cinv2 vinv2 winv2} {
            dict set params $key [dict get $curve $key]
        }
        set worst [dict get $curve worst]

        # the loss against the capacitance over the same sweep, tail on,
        # referred to the bias of the tail-off runs
        dict set params kloss [loss_slope $values [dict get $ac bias_conductance]]
        dict set params vloss [expr {$vdd - 0.6}]
    }

    # tank loss with the tail off at each bit, growth rate with it on at
    # code 8
    dict set params gtank [dict get $ac goff0]
    foreach code [lrange $codes 1 end] bit {0 1 2 3 4} {
        dict set params gbit$bit [expr {[dict get $ac goff$code] - [dict get $ac goff0]}]
    }
    set c8 [capacitance [dict get $ac f8]]
    dict set params grow [expr {-[dict get $ac g8] / (2 * $c8)}]
    return [list $params $worst]
}

# Bank weights in units of the mean LSB, bit 0 first.
proc fit::bit_weights {params} {
    set total 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        set total [expr {$total + [dict get $params cbit$bit]}]
    }
    set unit [expr {$total / 31.0}]
    set weights {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend weights [expr {[dict get $params cbit$bit] / $unit}]
    }
    return $weights
}

# The largest error among the bank weights, in LSB.
proc fit::weight_error {params} {
    set worst 0.0
    set bit 0
    foreach weight [bit_weights $params] {
        set error [expr {$weight - (1 << $bit)}]
        if {abs($error) >= abs($worst)} {
            set worst $error
        }
        incr bit
    }
    return $worst
}

proc fit::report {params} {
    set lines {}
    foreach key [lsort [dict keys $params]] {
        lappend lines [format "#   %-7s %.6g" $key [dict get $params $key]]
    }
    join $lines \n
}

# The buffer's, dividers' and bias current (all but the tap and IREF) as
# ibuf + kdiv f through two oscillating runs at frequencies far apart. A
# switching current never falls with frequency, so a fall is taken as a
# constant current at the mean of the two. Where the line crosses zero above
# DC (the extracted buffer at ss_cold) the current is taken as kdiv f through
# the mean of the two, if each run's current over its frequency lies within
# 10% of the other's; else the fit fails.
proc fit::buffer_current {runs iref} {
    if {[llength $runs] != 2} {
        error "fit: the buffer current needs exactly two runs, not [llength $runs]"
    }
    set points {}
    foreach run $runs {
        foreach key {frequency supply tap} {
            if {![dict exists $run $key] || ![measure::is_number [dict get $run $key]]} {
                error "fit: a run for the buffer current has no number for $key"
            }
        }
        lappend points [dict get $run frequency] \
            [expr {[dict get $run supply] - [dict get $run tap] - $iref}]
    }
    lassign $points f1 i1 f2 i2
    if {abs($f2 - $f1) < 0.01 * max(abs($f1), abs($f2))} {
        error "fit: the runs for the buffer current lie at one frequency ($f1, $f2 Hz)"
    }
    set kdiv [expr {max(0.0, ($i2 - $i1) / ($f2 - $f1))}]
    set ibuf [expr {0.5 * ($i1 + $i2 - $kdiv * ($f1 + $f2))}]
    if {$ibuf < 0} {
        set r1 [expr {$i1 / $f1}]
        set r2 [expr {$i2 / $f2}]
        if {$r1 <= 0 || $r2 <= 0 || abs($r2 - $r1) > 0.1 * min($r1, $r2)} {
            error "fit: the buffer current runs below zero at DC ($ibuf A) and is not proportional to frequency"
        }
        set ibuf 0.0
        set kdiv [expr {($i1 + $i2) / ($f1 + $f2)}]
    }
    dict create ibuf $ibuf kdiv $kdiv
}

# Tail current at each tail code: the oscillating current at the bench's
# own code, scaled by the operating point's tap current at each code over
# that at the bench's code. ac holds amp and tap0 to tap7 (fit::ac_read).
proc fit::tail_currents {ac current} {
    variable tail_codes
    set amp [dict get $ac amp]
    set reference [dict get $ac tap$amp]
    if {![measure::is_number $reference] || $reference <= 0} {
        error "fit: the tap current at the bench's tail code $amp is not above zero"
    }
    set result {}
    set last 0.0
    foreach code $tail_codes {
        set tap [dict get $ac tap$code]
        if {![measure::is_number $tap] || $tap <= $last} {
            error "fit: the tap current does not rise with the tail code at code $code ($tap A)"
        }
        set last $tap
        dict set result itail$code [expr {$current * $tap / $reference}]
    }
    return $result
}

# Swing and currents from the oscillating runs at the bench's tail code
# amp. Its tail current is the mean tap current of the current runs, and
# ibuf and kdiv come from two of them (see fit::buffer_current); with none,
# the run at code 8 alone gives the tail current and ibuf, and kdiv is 0.
# The other tail codes follow from the operating points in ac
# (fit::tail_currents); with no ac, every code takes the bench's current.
# The swing is the current-limited (2/pi) itail / G of each code, scaled by
# kswing to the swing of the run at code 8; the limit alim is the supply,
# which the swing never reaches in this circuit.
proc fit::large_signal {params large {currents {}} {ac {}}} {
    variable tail_codes
    set pi [expr {acos(-1)}]
    dict set params iref 100e-6
    if {[llength $currents] == 0} {
        set tail [dict get $large tap]
        dict set params ibuf [expr {[dict get $large supply] - [dict get $large tap] - 100e-6}]
        dict set params kdiv 0.0
    } else {
        set taps [lmap run $currents {dict get $run tap}]
        set tail [expr {[tcl::mathop::+ {*}$taps] / [llength $taps]}]
        set params [dict merge $params [buffer_current $currents [dict get $params iref]]]
    }
    if {[dict size $ac]} {
        set params [dict merge $params [tail_currents $ac $tail]]
    } else {
        foreach code $tail_codes {
            dict set params itail$code $tail
        }
    }

    # loss at code 8 with the varactor averaged over the run's own swing
    set conductance [expr {[dict get $params gtank] + [dict get $params gbit3]}]
    if {[dict exists $params kloss]} {
        set full [model::merged $params]
        set vloss [dict get $full vloss]
        set conductance [expr {$conductance + [dict get $full kloss]
            * ([model::varactor_average $full $vloss [dict get $large swing]]
            - [model::varactor $full $vloss])}]
    }
    dict set params kswing [expr {[dict get $large swing]
        / (2 / $pi * $tail / $conductance)}]
    dict set params alim0 1.2
    dict set params alim1 1.0
    return $params
}

# The large-signal correction from the run at code 8: a capacitance clarge
# added to the tank, so that the model's frequency there moves by the ratio
# of the transistors' to the model's own. The pair's devices swing between
# cut-off and triode, so the core's capacitance under oscillation is not
# the small-signal one of the operating point. Solved by the secant method
# on the model's equations.
proc fit::large_correction {params vdd ratio} {
    if {![measure::is_number $ratio] || !($ratio > 0.9 && $ratio < 1.1)} {
        error "fit: the frequency ratio at code 8 must lie within 10% of 1, not \"$ratio\""
    }
    set params [dict merge $params {clarge 0.0}]
    set base [dict get [model::predicted $params $vdd 8 0.6] frequency]
    set target [expr {$base * $ratio}]
    set x0 0.0
    set e0 [expr {$base - $target}]
    set x1 -10e-15
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        dict set params clarge $x1
        set e1 [expr {[dict get [model::predicted $params $vdd 8 0.6] frequency] - $target}]
        if {abs($e1) < 1e-8 * $target} {
            return $x1
        }
        if {$e1 == $e0} {
            break
        }
        set next [expr {$x1 - $e1 * ($x1 - $x0) / ($e1 - $e0)}]
        set x0 $x1
        set e0 $e1
        set x1 $next
    }
    error "fit: the capacitance correction at code 8 did not converge"
}

# clarge from the transistors' frequency MEASURED at code 8 and VTUNE
# 0.6 V: the model is run there once as deck NAME in FOLDER, and the
# equations are moved by the ratio of the two (fit::large_correction).
proc fit::code8_correction {folder osdi params vdd name measured} {
    set modelled [dict get [model::frequencies $folder $osdi $params $vdd \
        [list [list $name 8 0.6]]] $name]
    return [large_correction $params $vdd [expr {$measured / $modelled}]]
}

# The model's parameters at 27 C and 1.2 V from the runs of fit::ac_deck
# and fit::large_deck in FOLDER, which the caller has run; the model's own
# run at code 8 is model8 there.
proc fit::trim_parameters {folder osdi} {
    set ac [ac_read $folder]
    set params [lindex [small_signal $ac 1.2] 0]
    set large [large_read $folder]
    set params [large_signal $params $large {} $ac]
    dict set params clarge [code8_correction $folder $osdi $params 1.2 model8 \
        [dict get $large frequency]]
    return $params
}
