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
} -result {1 1e-08 2.02e-12 1 33}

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
    set params {itail 1.6e-3 iref 100e-6 ibuf 300e-6 kdiv 2e-13}
    set result [model::frequencies [file join $work run4] $osdi $params 1.2 \
        {{mid 16 0.6}} {} currents]
    set expected [expr {2.0e-3 + 2e-13 * [dict get $result mid]}]
    expr {abs([dict get $currents mid] / $expected - 1) < 1e-4}
} -result 1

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

file delete -force $work
cleanupTests
