# ==============================================================================
#  test_model_deck.tcl   Tests of the model cards, decks and runs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]

# ------------------------------------------------------------------------------
#  Fixture
# ------------------------------------------------------------------------------

set work [file join [tcltest::temporaryDirectory] model_deck]
file delete -force $work
file mkdir $work

# the model compiled for these tests alone
set osdi [file join $work lcvco.osdi]
exec openvaf [file join $here .. models lcvco.va] -o $osdi 2>@1

proc card_value {card key} {
    if {![regexp "\\m$key=(\\S+)" $card -> value]} {
        return ""
    }
    return $value
}

# ------------------------------------------------------------------------------
#  Card
# ------------------------------------------------------------------------------

test card-1.1 {an empty dict gives every default} -body {
    set card [model::card {}]
    list [string match {.model lcvco_model lcvco*} $card] \
        [card_value $card l] [card_value $card cfix] [card_value $card kick] \
        [llength [regexp -all -inline {\m[a-z0-9]+=} $card]]
} -result {1 1e-08 2.02e-12 1 43}

test card-1.2 {a given key replaces its default and the others are kept} -body {
    set card [model::card {cfix 1.5e-12 grow 2e8}]
    list [card_value $card cfix] [card_value $card grow] \
        [card_value $card cbit4] [card_value $card r]
} -result {1.5e-12 200000000 3.94e-13 5.026}

test card-1.3 {an unknown key is an error} -body {
    model::card {cfix 1.5e-12 cvar 1e-12}
} -returnCodes error -match glob -result {model: unknown parameter cvar*}

test card-1.4 {a value that is not a number is an error} -body {
    model::card {cfix 1.5p}
} -returnCodes error -match glob -result {model: parameter cfix must be a number*}

test card-1.5 {a list of odd length is an error} -body {
    model::card {cfix}
} -returnCodes error -match glob -result {model: parameters must be a dict*}

# ------------------------------------------------------------------------------
#  Equations
# ------------------------------------------------------------------------------

# Supply behind 1 ohm with the default currents and kdiv 0
set supply [expr {1.2 - (1.59e-3 + 1.0e-4 + 0.23e-3)}]

test equations-1.1 {the swing is (2/pi) itail over the loss at its own varactor average} -body {
    set params [dict create kloss 5e8 vloss 0.6]
    set merged [model::merged $params]
    set swings {}
    set errors {}
    foreach vtune {0.2 1.0} {
        set swing [dict get [model::predicted $params 1.2 16 $vtune] swing]
        set average [model::varactor_average $merged [expr {$supply - $vtune}] $swing]
        set conductance [expr {1.25e-3 + 80e-6
            + 5e8 * ($average - [model::varactor $merged 0.6])}]
        lappend swings $swing
        lappend errors [expr {abs($swing / (2 / acos(-1) * 1.59e-3 / $conductance) - 1) < 1e-3}]
    }
    list {*}$errors [expr {[lindex $swings 0] < 0.9 * [lindex $swings 1]}]
} -result {1 1 1}

test equations-1.2 {with no loss slope the swing ignores VTUNE} -body {
    set low [dict get [model::predicted {} 1.2 16 0.2] swing]
    set high [dict get [model::predicted {} 1.2 16 1.0] swing]
    set expected [expr {2 / acos(-1) * 1.59e-3 / (1.25e-3 + 80e-6)}]
    list [expr {$low == $high}] [expr {abs($low / $expected - 1) < 1e-3}]
} -result {1 1}

test equations-1.3 {clarge adds to the tank as cfix does} -body {
    set added [dict get [model::predicted {clarge -20e-15} 1.2 8 0.6] frequency]
    set fixed [dict get [model::predicted {cfix 2.0e-12} 1.2 8 0.6] frequency]
    set plain [dict get [model::predicted {} 1.2 8 0.6] frequency]
    list [expr {abs($added / $fixed - 1) < 1e-12}] [expr {$added > 1.003 * $plain}]
} -result {1 1}

# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

test run-1.1 {the model runs at the frequency and swing of its equations} -body {
    set result [model::frequencies [file join $work run1] $osdi {} 1.2 \
        {{low 0 0.6} {high 31 0.6}} swings]
    set low [model::predicted {} 1.2 0 0.6]
    set high [model::predicted {} 1.2 31 0.6]

    # the trapezoidal rule at 8 ps reads 0.02% low at 960 MHz
    list \
        [expr {abs([dict get $result low] / [dict get $low frequency] - 1) < 3e-4}] \
        [expr {abs([dict get $result high] / [dict get $high frequency] - 1) < 3e-4}] \
        [expr {abs([dict get $swings low] / [dict get $low swing] - 1) < 3e-3}]
} -result {1 1 1}

test run-1.3 {the model draws itail + iref + ibuf + kdiv f from its supply} -body {
    set params {itail5 1.6e-3 iref 100e-6 ibuf 300e-6 kdiv 2e-13}
    set result [model::frequencies [file join $work run4] $osdi $params 1.2 \
        {{mid 16 0.6}} {} currents]
    set expected [expr {2.0e-3 + 2e-13 * [dict get $result mid]}]
    expr {abs([dict get $currents mid] / $expected - 1) < 1e-4}
} -result 1

test run-2.1 {the tail pins choose the tail current and its swing} -body {
    set params {itail0 1.1e-3 itail7 1.8e-3 iref 100e-6 ibuf 300e-6 kdiv 0}
    set result [model::frequencies [file join $work run6] $osdi $params 1.2 \
        {{weak 16 0.6 0} {strong 16 0.6 7}} swings currents]
    set weak [model::predicted $params 1.2 16 0.6 0]
    set strong [model::predicted $params 1.2 16 0.6 7]
    list \
        [expr {abs([dict get $currents weak] / 1.5e-3 - 1) < 1e-4}] \
        [expr {abs([dict get $currents strong] / 2.2e-3 - 1) < 1e-4}] \
        [expr {abs([dict get $swings weak] / [dict get $weak swing] - 1) < 3e-3}] \
        [expr {abs([dict get $swings strong] / [dict get $strong swing] - 1) < 3e-3}]
} -result {1 1 1 1}

test run-2.2 {a larger series resistance lowers the swing by its loss} -body {
    set fitted [dict get [model::predicted {} 1.2 16 0.6] swing]
    set lossy [dict get [model::predicted {r 6.702} 1.2 16 0.6] swing]
    set result [model::frequencies [file join $work run7] $osdi {r 6.702} 1.2 \
        {{lossy 16 0.6}} swings]
    list [expr {$lossy < 0.85 * $fitted}] \
        [expr {abs([dict get $swings lossy] / $lossy - 1) < 3e-3}]
} -result {1 1}

test run-2.3 {a tail code out of range is an error} -body {
    model::predicted {} 1.2 16 0.6 8
} -returnCodes error -match glob -result {model: tail code must be an integer from 0 to 7*}

test run-1.2 {a missing model library is an error} -body {
    model::frequencies [file join $work run2] [file join $work nothing.osdi] {} 1.2 \
        {{tt 16 0.6}}
} -returnCodes error -match glob -result {model: model library * not found}

test run-1.3 {a library that ngspice can't load fails the run} -body {
    set fake [file join $work fake.osdi]
    vco::spit $fake "not a shared library\n"
    model::frequencies [file join $work run3] $fake {} 1.2 {{tt 16 0.6}}
} -returnCodes error -match glob -result {vco: ngspice failed on tt.sp: *}

test run-1.4 {a parameter out of the model's bounds fails the run} -body {
    model::start [file join $work run4] $osdi {l -1e-9} 1.2
} -returnCodes error -match glob -result {vco: ngspice failed on start.sp: *}

test run-1.5 {a missing trim logic file is an error} -body {
    model::trim [file join $work run5] $osdi {} 1.2 [file join $work nothing.sv]
} -returnCodes error -match glob -result {model: trim logic * not found}

# ------------------------------------------------------------------------------
#  Amplitude loop
# ------------------------------------------------------------------------------

set amp_rtl [list [file join $here .. rtl lcvco_trim.sv] [file join $here .. rtl lcvco_amp.sv]]

proc amp_table {rows} {
    set lines {"time t2 t1 t0 amp_high amp_low"}
    foreach row $rows {
        lappend lines "[lindex $row 0] [join [lmap value [lrange $row 1 end] {string cat $value s}]]"
    }
    join $lines \n
}

test amp-1.1 {the steps list each new code once, after time zero} -body {
    model::amplitude_steps [amp_table {
        {0.0 0 0 0 U U} {1e-11 1 0 1 U U} {2e-7 1 0 1 0 1}
        {6e-7 1 1 0 0 1} {9e-7 1 1 0 0 0}}]
} -result {{{1e-11 5} {6e-7 6}} {0 0}}

test amp-1.2 {flags that end unknown are an error} -body {
    model::amplitude_steps [amp_table {{1e-11 1 0 1 U U}}]
} -returnCodes error -match glob -result {model: the detector flags ended unknown*}

test amp-1.3 {a corner with no measured thresholds is an error} -body {
    model::detector ss_bcs
} -returnCodes error -match glob -result {model: no detector thresholds at corner "ss_bcs"*}

test amp-2.1 {at Q 16 the loop steps down from the reset code into the window} -body {
    set params [dict merge [model::detector tt] {itail0 1.1e-3}]
    set result [model::amplitude_code [file join $work amp1] $osdi $params 1.2 1.885 $amp_rtl]
    set swing [dict get [model::predicted [dict merge $params {r 3.77}] 1.2 16 0.6 \
        [dict get $result code]] swing]
    list [lmap row [dict get $result history] {lindex $row 1}] [dict get $result flags] \
        [expr {$swing > 0.56236 && $swing < 0.74082}]
} -result {{5 4 3 2 1 0} {0 0} 1}

file delete -force $work
cleanupTests
