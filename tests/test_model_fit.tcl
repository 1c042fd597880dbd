# ==============================================================================
#  test_model_fit.tcl   Tests of the model's parameter fits
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_params.tcl]

# ------------------------------------------------------------------------------
#  Mean
# ------------------------------------------------------------------------------

# 2 mA with a 1 mA ripple at 960 MHz, sampled every 10 ps
proc ripple {stop} {
    set times {}
    set values {}
    for {set i 0} {$i * 10e-12 <= $stop} {incr i} {
        set time [expr {$i * 10e-12}]
        lappend times $time
        lappend values [expr {2e-3 + 1e-3 * sin(2 * acos(-1) * 960e6 * $time)}]
    }
    list $times $values
}

test mean-1.1 {the mean over whole cycles is the level under the ripple} -body {
    lassign [ripple 130e-9] times values
    set start 20e-9
    set stop [expr {$start + 100 / 960e6}]
    expr {abs([model::mean $times $values $start $stop] / 2e-3 - 1) < 1e-4}
} -result 1

test mean-1.2 {a ramp gives its value at the middle, with ends between samples} -body {
    set mean [model::mean {0 1 2 3 4} {0 2 4 6 8} 0.5 3.5]
    expr {abs($mean - 4.0) < 1e-12}
} -result 1

test mean-1.3 {a window past the samples is an error} -body {
    model::mean {0 1 2} {1 1 1} 0.5 2.5
} -returnCodes error -match glob -result {model: mean from * lies outside the samples}

test mean-1.4 {an empty or reversed window is an error} -body {
    model::mean {0 1 2} {1 1 1} 1.5 0.5
} -returnCodes error -match glob -result {model: mean from * lies outside the samples}

test mean-1.5 {a value that is not a number is an error} -body {
    model::mean {0 1 2} {1 nan 1} 0 2
} -returnCodes error -match glob -result {model: mean over a sample that is not a number*}

test mean-1.6 {lists of unequal length are an error} -body {
    model::mean {0 1 2} {1 1} 0 2
} -returnCodes error -match glob -result {model: mean needs two or more samples*}

test mean-1.7 {times that fall are an error} -body {
    model::mean {0 2 1 3} {1 1 1 1} 0 3
} -returnCodes error -match glob -result {model: mean over times that do not rise*}

# ------------------------------------------------------------------------------
#  Buffer current
# ------------------------------------------------------------------------------

# supply = tap + iref + 300 uA + 1e-13 A/Hz f
proc current_run {frequency {tap 1.6e-3}} {
    dict create frequency $frequency tap $tap \
        supply [expr {$tap + 100e-6 + 300e-6 + 1e-13 * $frequency}]
}

test buffer-1.1 {a line through two runs gives its offset and slope} -body {
    set fit [fit::buffer_current [list [current_run 900e6] [current_run 1040e6]] 100e-6]
    list [expr {abs([dict get $fit ibuf] / 300e-6 - 1) < 1e-9}] \
        [expr {abs([dict get $fit kdiv] / 1e-13 - 1) < 1e-9}]
} -result {1 1}

test buffer-1.2 {the runs in the other order give the same fit} -body {
    set fit [fit::buffer_current [list [current_run 1040e6] [current_run 900e6]] 100e-6]
    list [expr {abs([dict get $fit ibuf] / 300e-6 - 1) < 1e-9}] \
        [expr {abs([dict get $fit kdiv] / 1e-13 - 1) < 1e-9}]
} -result {1 1}

test buffer-1.3 {the tap current is taken off, not added} -body {
    set fit [fit::buffer_current [list [current_run 900e6 2.0e-3] \
        [current_run 1040e6 2.0e-3]] 100e-6]
    expr {abs([dict get $fit ibuf] / 300e-6 - 1) < 1e-9}
} -result 1

test buffer-1.4 {a current that falls with frequency gives kdiv 0 at the mean} -body {
    set low [dict create frequency 900e6 tap 1.6e-3 supply 2.1e-3]
    set high [dict create frequency 1040e6 tap 1.6e-3 supply 2.0e-3]
    set fit [fit::buffer_current [list $low $high] 100e-6]
    list [dict get $fit kdiv] [expr {abs([dict get $fit ibuf] - 350e-6) < 1e-12}]
} -result {0.0 1}

test buffer-1.5 {two runs at one frequency are an error} -body {
    fit::buffer_current [list [current_run 960e6] [current_run 961e6]] 100e-6
} -returnCodes error -match glob -result {fit: the runs for the buffer current lie at one frequency*}

test buffer-1.6 {a run with no tap current is an error} -body {
    fit::buffer_current [list [dict create frequency 900e6 supply 2e-3] \
        [current_run 1040e6]] 100e-6
} -returnCodes error -match glob -result {fit: a run for the buffer current has no number for tap}

test buffer-1.7 {one run is an error} -body {
    fit::buffer_current [list [current_run 900e6]] 100e-6
} -returnCodes error -match glob -result {fit: the buffer current needs exactly two runs*}

test buffer-1.8 {a slope that puts the current below zero at DC is an error} -body {
    set low [dict create frequency 900e6 tap 1.6e-3 supply 1.8e-3]
    set high [dict create frequency 1000e6 tap 1.6e-3 supply 2.1e-3]
    fit::buffer_current [list $low $high] 100e-6
} -returnCodes error -match glob -result {fit: the buffer current runs below zero at DC*}

test buffer-1.9 {a line below zero at DC near a proportional current goes through zero} -body {
    set low [dict create frequency 900e6 tap 1.6e-3 supply [expr {1.7e-3 + 2.5e-13 * 900e6 - 20e-6}]]
    set high [dict create frequency 1050e6 tap 1.6e-3 supply [expr {1.7e-3 + 2.6e-13 * 1050e6 - 20e-6}]]
    set fit [fit::buffer_current [list $low $high] 100e-6]
    set i1 [expr {2.5e-13 * 900e6 - 20e-6}]
    set i2 [expr {2.6e-13 * 1050e6 - 20e-6}]
    list [dict get $fit ibuf] [expr {abs([dict get $fit kdiv] - ($i1 + $i2) / 1950e6) < 1e-18}]
} -result {0.0 1}

# ------------------------------------------------------------------------------
#  Loss slope
# ------------------------------------------------------------------------------

# tail on: -1.9 mS of the pair under 5e8 S/F of series loss
set loss_c {2.1e-12 2.3e-12 2.5e-12 2.7e-12}
set loss_g [lmap c $loss_c {expr {-1.9e-3 + 5e8 * $c}}]

test loss-1.1 {a line of conductance against capacitance gives its slope} -body {
    expr {abs([fit::loss_slope $loss_c $loss_g] / 5e8 - 1) < 1e-9}
} -result 1

test loss-1.2 {a loss that falls as the capacitance rises is an error} -body {
    fit::loss_slope $loss_c [lreverse $loss_g]
} -returnCodes error -match glob -result {fit: the tank loss falls as its capacitance rises*}

test loss-1.3 {a conductance that is not a number is an error} -body {
    fit::loss_slope $loss_c [lreplace $loss_g 2 2 nan]
} -returnCodes error -match glob -result {fit: a resonance for the loss slope is not a number*}

test loss-1.4 {lists of unequal length are an error} -body {
    fit::loss_slope $loss_c [lrange $loss_g 0 2]
} -returnCodes error -match glob -result {fit: the loss slope needs two or more resonances*}

test loss-1.5 {resonances at one capacitance are an error} -body {
    fit::loss_slope {2.5e-12 2.5e-12} {-1.6e-3 -1.5e-3}
} -returnCodes error -match glob -result {fit: the resonances for the loss slope lie at one capacitance}

# ------------------------------------------------------------------------------
#  Large-signal parameters
# ------------------------------------------------------------------------------

set small {gtank 1.2e-3 gbit3 40e-6}

test large-1.1 {two current runs set itail, ibuf and kdiv} -body {
    set large [dict create frequency 995e6 swing 0.7 tap 1.6e-3 supply 2.3e-3]
    set params [fit::large_signal $small $large \
        [list [current_run 900e6 1.5e-3] [current_run 1040e6 1.7e-3]]]
    list [format %.4g [dict get $params itail5]] [format %.4g [dict get $params kdiv]] \
        [format %.4g [dict get $params iref]]
} -result {0.0016 1e-13 0.0001}

test large-1.2 {kswing scales (2/pi) itail rp to the swing at code 8} -body {
    set large [dict create frequency 995e6 swing 0.7 tap 1.6e-3 supply 2.3e-3]
    set params [fit::large_signal $small $large]
    set swing [expr {[dict get $params kswing] * 2 / acos(-1) * 1.6e-3 / 1.24e-3}]
    expr {abs($swing / 0.7 - 1) < 1e-9}
} -result 1

test large-1.3 {with no current runs, code 8 alone gives a constant current} -body {
    set large [dict create frequency 995e6 swing 0.7 tap 1.6e-3 supply 2.3e-3]
    set params [fit::large_signal $small $large]
    list [format %.4g [dict get $params itail5]] [format %.4g [dict get $params ibuf]] \
        [dict get $params kdiv]
} -result {0.0016 0.0006 0.0}

test large-1.4 {with a loss slope the model swings as the run at code 8} -body {
    set large [dict create frequency 995e6 swing 0.7 tap 1.6e-3 supply 2.3e-3]
    set vloss [expr {1.2 - 2.3e-3 - 0.6}]
    set params [fit::large_signal [dict create gtank 1.2e-3 gbit3 40e-6 \
        kloss 5e8 vloss $vloss] $large]
    set swing [dict get [model::predicted $params 1.2 8 0.6] swing]
    set plain [fit::large_signal $small $large]
    list [expr {abs($swing / 0.7 - 1) < 1e-4}] \
        [expr {abs([dict get $params kswing] / [dict get $plain kswing] - 1) > 1e-3}]
} -result {1 1}

# operating points rising by 0.1 mA a code, the bench at code 5
set tail_ac [dict create amp 5]
foreach code {0 1 2 3 4 5 6 7} {
    dict set tail_ac tap$code [expr {1.1e-3 + 0.1e-3 * $code}]
}

test tail-1.1 {each code takes the bench's current scaled by its operating point} -body {
    set currents [fit::tail_currents $tail_ac 1.56e-3]
    lmap code {0 5 7} {format %.4g [dict get $currents itail$code]}
} -result {0.001073 0.00156 0.001755}

test tail-1.2 {a tap current that does not rise with the code is an error} -body {
    fit::tail_currents [dict replace $tail_ac tap4 1.35e-3] 1.56e-3
} -returnCodes error -match glob -result {fit: the tap current does not rise with the tail code at code 4*}

test tail-1.3 {large_signal scales the codes from the current runs' tail current} -body {
    set large [dict create frequency 995e6 swing 0.7 tap 1.6e-3 supply 2.3e-3]
    set params [fit::large_signal $small $large \
        [list [current_run 900e6 1.5e-3] [current_run 1040e6 1.7e-3]] $tail_ac]
    list [format %.4g [dict get $params itail5]] [format %.4g [dict get $params itail0]]
} -result {0.0016 0.0011}

test tail-1.4 {the model's swing scales with the tail current of its code} -body {
    set large [dict create frequency 995e6 swing 0.7 tap 1.6e-3 supply 2.3e-3]
    set params [fit::large_signal $small $large {} $tail_ac]
    set at5 [dict get [model::predicted $params 1.2 8 0.6 5] swing]
    set at0 [dict get [model::predicted $params 1.2 8 0.6 0] swing]
    list [expr {abs($at5 / 0.7 - 1) < 1e-3}] [expr {abs($at0 / $at5 / (1.1 / 1.6) - 1) < 1e-3}]
} -result {1 1}

# ------------------------------------------------------------------------------
#  Large-signal correction
# ------------------------------------------------------------------------------

test correction-1.1 {the correction gives back a known capacitance} -body {
    set params {kloss 5e8 vloss 0.6}
    set plain [dict get [model::predicted $params 1.2 8 0.6] frequency]
    set moved [dict get [model::predicted [dict merge $params {clarge -24e-15}] 1.2 8 0.6] frequency]
    set clarge [fit::large_correction $params 1.2 [expr {$moved / $plain}]]
    expr {abs($clarge + 24e-15) < 0.01e-15}
} -result 1

test correction-1.2 {a higher transistor frequency takes capacitance off} -body {
    list [expr {[fit::large_correction {} 1.2 1.005] < -10e-15}] \
        [expr {[fit::large_correction {} 1.2 0.995] > 10e-15}]
} -result {1 1}

test correction-1.3 {a ratio that is not a number is an error} -body {
    fit::large_correction {} 1.2 nan
} -returnCodes error -match glob -result {fit: the frequency ratio at code 8 must lie within 10% of 1*}

test correction-1.4 {a ratio far from 1 is an error} -body {
    fit::large_correction {} 1.2 2.0
} -returnCodes error -match glob -result {fit: the frequency ratio at code 8 must lie within 10% of 1*}

# ------------------------------------------------------------------------------
#  Bank weights and the tap probe
# ------------------------------------------------------------------------------

proc bank {scale3} {
    set params {}
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set params cbit$bit [expr {25e-15 * (1 << $bit) * ($bit == 3 ? $scale3 : 1)}]
    }
    return $params
}

test weight-1.1 {an exact binary bank has no weight error} -body {
    expr {abs([fit::weight_error [bank 1.0]]) < 1e-9}
} -result 1

test weight-1.2 {bit 3 at 85% reads about 1.1 LSB low} -body {
    # unit = (31 - 1.2) / 31 of 25 fF, bit 3 = 6.8 units of 25 fF
    set error [fit::weight_error [bank 0.85]]
    expr {abs($error - (6.8 * 31 / 29.8 - 8)) < 1e-9}
} -result 1

test weight-1.3 {bit 3 too large gives a positive error} -body {
    set error [fit::weight_error [bank 1.15]]
    expr {abs($error - (9.2 * 31 / 32.2 - 8)) < 1e-9}
} -result 1

test weight-1.4 {a missing bit is an error} -body {
    fit::weight_error {cbit0 25e-15 cbit1 50e-15}
} -returnCodes error -match glob -result {*cbit2*}

test probe-1.1 {the inductor's centre tap is fed through vtap} -body {
    set text [fit::probe_tap "* deck\nxind   lp  ln  vdd  ind_ct10n\nr1 a b 1"]
    list [regexp -line {^xind\s+lp\s+ln\s+tap\s+ind_ct10n$} $text] \
        [regexp -line {^vtap\s+vdd\s+tap\s+dc 0$} $text]
} -result {1 1}

test probe-1.3 {the tank harness's center-tap inductance is fed through vtap} -body {
    set text [vco::harness ".temp 27\n.param vdd=1.2" 0.6 0 tank]
    set text [fit::probe_tap $text]
    list [regexp -line {^lct\s+ct\s+tap\s+\{lct\}$} $text] \
        [regexp -line {^vtap\s+vdd\s+tap\s+dc 0$} $text] \
        [regexp -line {^xind\s+lp\s+ln\s+ct\s+ind_ct10n\s+rs=\{rs\}$} $text]
} -result {1 1 1}

test probe-1.4 {the whole-circuit harness keeps the inductor's series resistance} -body {
    set text [vco::harness ".temp 27\n.param vdd=1.2" 0.6 0 harness]
    set text [fit::probe_tap $text]
    list [regexp -line {^xind\s+lp\s+ln\s+tap\s+ind_ct10n\s+rs=\{rs\}$} $text] \
        [regexp -line {^vtap\s+vdd\s+tap\s+dc 0$} $text]
} -result {1 1}

test probe-1.2 {a deck with no inductor line is an error} -body {
    fit::probe_tap "* deck\nr1 a b 1"
} -returnCodes error -result {fit: the deck has no inductor line to probe}

cleanupTests
