# ==============================================================================
#  pll_table.tcl   Kvco and supply pushing for the datasheet
# ==============================================================================
# Usage: tclsh doc/tools/pll_table.tcl RUN_FOLDER RUN_NAME ?CORNER ...?
# RUN_FOLDER is build/signoff/lcvco after `signoff run`, or the folder of a
# `signoff sim ... --out` that ran the model, trim and pushing benches. The
# corners default to tt, ss_cold and ff_hot.

source [file join [file dirname [file normalize [info script]]] .. .. scripts model.tcl]
source [file join [file dirname [file normalize [info script]]] marked.tcl]

namespace eval pll {
    variable corners {tt ss_cold ff_hot}

    # Kvco: points of the table, the sweep for its spread, and the central
    # difference (V)
    variable shown    {0.2 0.4 0.6 0.8 1.0}
    variable low      0.2
    variable high     1.0
    variable sweep    0.01
    variable delta    0.005

    # model bench points on the transistors
    variable vtune_mid 0.6

    # supply ripple of the worked example (V)
    variable ripple 0.01
}

# ------------------------------------------------------------------------------
#  Run logs
# ------------------------------------------------------------------------------

proc pll::fail {message} {
    error "pll_table: $message"
}

proc pll::log_text {folder bench corner name} {
    set path [file join $folder spec $bench $corner $name]
    if {![file readable $path]} {
        fail "the run has no $bench bench log at $corner ($path)"
    }
    vco::slurp $path
}

proc pll::figure {text name where} {
    if {![regexp -line -nocase "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        fail "$where prints no $name"
    }
    if {![measure::is_number $value]} {
        fail "$where prints $name as \"$value\", not a number"
    }
    return $value
}

# The model bench's parameters (model::logged_parameters).
proc pll::parameters {text where} {
    if {[catch {model::logged_parameters $text $where} params]} {
        fail $params
    }
    return $params
}

# Transistor frequencies of the model bench (MHz) at its VTUNE code,
# keyed by VTUNE.
proc pll::transistors {text where} {
    variable vtune_mid
    set code [figure $text vtune_code $where]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        fail "$where gives vtune_code as $code, not a code"
    }
    set pattern [format {^#\s+code\s+0*%d\s+transistors\s+(\S+)\s+MHz} $code]
    if {![regexp -line $pattern $text -> middle] || ![measure::is_number $middle]} {
        fail "$where gives no transistor frequency at code $code"
    }
    dict create code $code frequencies [dict create \
        0.2 [figure $text tran_vtune0p2_mhz $where] \
        $vtune_mid $middle \
        1.0 [figure $text tran_vtune1p0_mhz $where]]
}

# Supply of the corner, from the header that the model bench ran with.
proc pll::supply {folder corner} {
    set text [log_text $folder model $corner header.spice]
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]
            || ![measure::is_number $vdd]} {
        fail "the model bench's header at $corner sets no vdd"
    }
    return $vdd
}

proc pll::corner_data {folder corner} {
    set where "the model bench at $corner"
    set text [log_text $folder model $corner command.log]
    set trim [log_text $folder trim $corner command.log]
    set code [figure $trim code "the trim bench at $corner"]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        fail "the trim bench at $corner gives code $code"
    }
    dict create params [parameters $text $where] vdd [supply $folder $corner] \
        code $code transistors [transistors $text $where]
}

# Both pushing figures at codes 0 and 31 (MHz/V), at tt, and the VTUNE
# pin's current into the pin (uA) in each run.
proc pll::pushing {folder} {
    set text [log_text $folder pushing tt run.log]
    set where "the pushing bench at tt"
    set result {}
    foreach held {vss vdd} {
        foreach code {0 31} {
            dict set result $held $code [figure $text ${held}_held_code${code}_mhz_per_v $where]
        }
    }
    foreach held {vss vdd} {
        foreach code {0 31} {
            dict set result ${held}_ua $code [figure $text vtune_ua_${held}$code $where]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Kvco from the model
# ------------------------------------------------------------------------------

proc pll::mhz {params vdd code vtune} {
    expr {[dict get [model::predicted $params $vdd $code $vtune] frequency] / 1e6}
}

proc pll::kvco {params vdd code vtune} {
    variable delta
    expr {([mhz $params $vdd $code [expr {$vtune + $delta}]]
        - [mhz $params $vdd $code [expr {$vtune - $delta}]]) / (2 * $delta)}
}

# Smallest and largest Kvco from low to high.
proc pll::kvco_range {params vdd code} {
    variable low
    variable high
    variable sweep
    set values {}
    set steps [expr {round(($high - $low) / $sweep)}]
    for {set index 0} {$index <= $steps} {incr index} {
        lappend values [kvco $params $vdd $code [expr {$low + $index * $sweep}]]
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Mean slopes from 0.2 to 0.6 V and from 0.6 to 1.0 V, transistors and
# model, at the model bench's code.
proc pll::chords {data} {
    variable vtune_mid
    set params [dict get $data params]
    set vdd [dict get $data vdd]
    set code [dict get [dict get $data transistors] code]
    set measured [dict get [dict get $data transistors] frequencies]
    set result {}
    foreach {from to} [list 0.2 $vtune_mid $vtune_mid 1.0] {
        set span [expr {$to - $from}]
        lappend result \
            [expr {([dict get $measured $to] - [dict get $measured $from]) / $span}] \
            [expr {([mhz $params $vdd $code $to] - [mhz $params $vdd $code $from]) / $span}]
    }
    return $result
}

proc pll::number {value} {
    format %.4g $value
}

# ------------------------------------------------------------------------------
#  Datasheet text
# ------------------------------------------------------------------------------

proc pll::table_lines {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

proc pll::body {folder run_name {corners ""}} {
    variable shown
    variable ripple
    if {$corners eq ""} {
        set corners $::pll::corners
    }
    if {"tt" ni $corners} {
        fail "the corners must include tt, where the pushing bench runs"
    }
    foreach corner $corners {
        set data($corner) [corner_data $folder $corner]
    }
    set push [pushing $folder]

    # Kvco at the trimmed code
    set rows {}
    foreach corner $corners {
        dict with data($corner) {}
        set row [list $corner $code]
        foreach vtune $shown {
            lappend row [format %.0f [kvco $params $vdd $code $vtune]]
        }
        lassign [kvco_range $params $vdd $code] smallest largest
        lappend row [format %.2f [expr {$largest / $smallest}]]
        lappend rows $row
    }
    set header [list Corner Code]
    foreach vtune $shown {
        lappend header "$vtune V"
    }
    lappend header "Largest over smallest"
    set kvco_table [table_lines "Kvco (MHz/V) at the trimmed code against VTUNE" $header $rows]

    # model against transistors
    set rows {}
    foreach corner $corners {
        set chords [lmap value [chords $data($corner)] {format %.0f $value}]
        lappend rows [list $corner {*}$chords]
    }
    set check_code [dict get [dict get $data(tt) transistors] code]
    set check_table [table_lines "Mean Kvco (MHz/V) at code $check_code" \
        {Corner "0.2 to 0.6 V, transistors" "0.2 to 0.6 V, model"
            "0.6 to 1.0 V, transistors" "0.6 to 1.0 V, model"} $rows]

    # pushing
    set rows {}
    foreach code {0 31} {
        lappend rows [list $code [number [dict get $push vss $code]] [number [dict get $push vdd $code]] \
            [format %.2f [dict get $push vss_ua $code]] [format %.2f [dict get $push vdd_ua $code]]]
    }
    set push_table [table_lines "Supply pushing (MHz/V) and VTUNE current (uA) at tt, VTUNE 0.6 V, VDD 1.14 to 1.26 V" \
        {Code "VTUNE held to VSS" "VDD - VTUNE held" "VTUNE current, held to VSS" "VTUNE current, VDD - VTUNE held"} $rows]

    # worked example
    set to_vss 0.0
    set to_vdd 0.0
    foreach code {0 31} {
        set to_vss [expr {max($to_vss, abs([dict get $push vss $code]))}]
        set to_vdd [expr {max($to_vdd, abs([dict get $push vdd $code]))}]
    }
    set millivolts [format %.0f [expr {$ripple * 1e3}]]

    set lines [list \
        "Kvco below is the slope of the model's frequency against VTUNE at the" \
        "code that the trim bench chose for each process, at the corner's own" \
        "supply and temperature, with the parameters that the model bench took at" \
        "that corner of $run_name. Generated by doc/tools/pll_table.tcl." \
        "" {*}$kvco_table "" \
        "The model bench ran the extracted transistors at code $check_code and VTUNE 0.2," \
        "0.6 and 1.0 V. The table below compares their mean slopes with the model's." \
        "" {*}$check_table "" \
        "The pushing bench ran the whole circuit at tt at 1.14 and 1.26 V, once with" \
        "VTUNE held to VSS and once with VDD - VTUNE held at 0.6 V. Its figures are" \
        "listed below, with the VTUNE pin's mean current into the pin over the" \
        "first window of each run, 50 cycles from 80 ns after the supply ramp." \
        "The varactors draw no current at the operating point, and the small" \
        "current seen while the tank swings is what a charge pump must supply at" \
        "lock; it still falls in that window, so its magnitude there bounds the" \
        "settled one from above." \
        "" {*}$push_table "" \
        "A supply ripple of $millivolts mV therefore moves the frequency by up to" \
        "[format %.2f [expr {$to_vss * $ripple}]] MHz with the loop filter returned to VSS, and by up to" \
        "[format %.2f [expr {$to_vdd * $ripple}]] MHz with it returned to VDD."]
    return $lines
}

proc pll::write {folder run_name path {corners ""}} {
    set lines [body $folder $run_name $corners]
    set text [marked::replace [vco::slurp $path] ".. pll begin" ".. pll end" \
        "\n\n[join $lines \n]\n\n"]
    vco::spit $path $text
}

# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh doc/tools/pll_table.tcl RUN_FOLDER RUN_NAME ?CORNER ...?"
        exit 2
    }
    set corners [lassign $argv folder run_name]
    set path [file join $vco::root doc datasheet.rst]
    if {[catch {pll::write $folder $run_name $path $corners} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote doc/datasheet.rst from $folder"
}
