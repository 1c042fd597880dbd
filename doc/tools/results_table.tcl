# ==============================================================================
#  results_table.tcl   README results table from a sign-off run
# ==============================================================================
# Usage: tclsh doc/tools/results_table.tcl RUN_FOLDER RUN_NAME
# Reads RUN_FOLDER/report.json and RUN_FOLDER/spec/values.csv of one
# `signoff run signoff/lcvco.toml`, and the rows of signoff/*.toml, and
# rewrites the table between the results markers of README.md.

package require json
source [file join [file dirname [file normalize [info script]]] .. .. scripts vco.tcl]
source [file join [file dirname [file normalize [info script]]] marked.tcl]

set root    $vco::root
set corners {tt ss_cold ff_hot}

if {[llength $argv] != 2} {
    error "usage: tclsh doc/tools/results_table.tcl RUN_FOLDER RUN_NAME"
}
lassign $argv folder run_name

# rows of the configuration: name -> {min max unit stretch}, in file order
set order {}
foreach file [list signoff/lcvco.limits.toml signoff/lcvco.toml] {
    set current ""
    set section ""
    foreach line [split [vco::slurp [file join $root $file]] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set current ""
            set section $line
            continue
        }
        if {$section ne {[[spec]]}} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            set current $name
            lappend order $name
            set rows($name) [dict create min "" max "" unit "" stretch 0 bench ""]
        } elseif {$current ne "" && [regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} {
            dict set rows($current) $key $value
        } elseif {$current ne "" && [regexp {^unit\s*=\s*"([^"]*)"} $line -> value]} {
            dict set rows($current) unit $value
        } elseif {$current ne "" && [regexp {^figure\s*=\s*"([^".]+)\.} $line -> bench]} {
            dict set rows($current) bench $bench
        } elseif {$current ne "" && [regexp {^stretch\s*=\s*true} $line]} {
            dict set rows($current) stretch 1
        }
    }
}

# item status from the report
set report [json::json2dict [vco::slurp [file join $folder report.json]]]
set verdict [dict get $report verdict]
# the blocks count as drawn unless a note says one ran from its SPICE netlist
set drawn 1
foreach note [dict get $report checks spec notes] {
    if {[regexp {^([^:]*): simulated from the SPICE netlist} $note -> cells]} {
        foreach cell {lcvco_core sqbuf tspc_div2} {
            if {[lsearch -exact [split [string map {" " ""} $cells] ,] $cell] >= 0} {
                set drawn 0
            }
        }
    }
}
foreach item [dict get $report checks spec items] {
    set state [dict get $item status]
    if {[dict exists $item pending]} {
        set state open
    }
    set status([dict get $item name]) $state
}

# values: row -> corner -> list
foreach line [lrange [split [string trim [vco::slurp [file join $folder spec values.csv]]] \n] 1 end] {
    lassign [split $line ,] name where value
    set corner [lindex [split $where] 0]
    lappend values($name,$corner) $value
}

# rows not simulated on the circuit alone
set kinds [dict create \
    trim_model        "model with the RTL" \
    model_start       "model" \
    model_start_en    "model" \
    model_agree       "model against extracted" \
    model_bank_weight "model from extracted" \
    trim_bank_weight  "model from extracted" \
    model_vtune       "model against extracted" \
    model_current     "model against extracted" \
    logic_bench       "RTL" \
    logic_reset       "RTL" \
    flow_violations   "routed logic" \
    flow_slack_slow   "routed logic" \
    flow_slack_fast   "routed logic"]

# the worst value at a corner: nearest to, or furthest past, a bound
proc worst {list low high} {
    set best ""
    set best_margin ""
    foreach value $list {
        set margins {}
        if {$low ne ""} {
            lappend margins [expr {$value - $low}]
        }
        if {$high ne ""} {
            lappend margins [expr {$high - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best eq "" || $margin < $best_margin} {
            set best $value
            set best_margin $margin
        }
    }
    return $best
}

proc limit_text {low high unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high$unit"
    } elseif {$low ne ""} {
        return ">= $low$unit"
    }
    return "<= $high$unit"
}

set lines [list \
    "The table below holds the worst figure of each row at each corner, from $run_name." \
    "The netlist column says what each figure was simulated on. An extracted" \
    "figure comes from the extraction of every drawn block (the core's merged)" \
    "with the macro's top tracks of benches/loaded.spice, a schematic one from" \
    "cells/ alone. The tune and span rows take the worst of the four supply" \
    "and temperature extremes at each corner. Generated by" \
    "doc/tools/results_table.tcl." \
    "" \
    "| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |" \
    "|---|---|---|---|---|---|---|" \
]
foreach name $order {
    set row $rows($name)
    set cells {}
    foreach corner $corners {
        if {[info exists values($name,$corner)]} {
            set value [worst $values($name,$corner) [dict get $row min] [dict get $row max]]
            lappend cells [format %.4g $value]
        } else {
            lappend cells "-"
        }
    }
    set state [expr {[info exists status($name)] ? $status($name) : "not run"}]
    set state [string map {pass met fail unmet open "open, in signoff/pending" error "no figure"} $state]
    if {[dict get $row stretch]} {
        set state "stretch, [expr {[info exists values($name,tt)] ? {printed} : {not run}}]"
    }
    if {[lsearch -exact -not $cells "-"] < 0} {
        set netlist "-"
    } elseif {[dict exists $kinds $name]} {
        set netlist [dict get $kinds $name]
    } elseif {!$drawn || [dict get $row bench] eq "start_schematic"} {
        set netlist "schematic"
    } else {
        set netlist "extracted"
    }
    lappend lines "| $name | [limit_text [dict get $row min] [dict get $row max] [dict get $row unit]] | [join $cells { | }] | $netlist | $state |"
}
lappend lines "" "The run ended SIGNOFF [string toupper $verdict]."

# README between the markers
set readme [file join $root README.md]
set text [vco::slurp $readme]
set text [marked::replace $text "<!-- results begin -->" "<!-- results end -->" \
    "\n[join $lines \n]\n"]
vco::spit $readme $text
puts [join $lines \n]
