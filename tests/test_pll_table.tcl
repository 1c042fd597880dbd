# ==============================================================================
#  test_pll_table.tcl   Tests of the Kvco and pushing tables
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc tools pll_table.tcl]

# ------------------------------------------------------------------------------
#  Fixture
# ------------------------------------------------------------------------------

set work [file join [tcltest::temporaryDirectory] pll_table]
file delete -force $work
file mkdir $work

# A varactor linear in VDD - VTUNE and no series loss, so that
# f = 1 / (2 pi sqrt(l C)) and Kvco = f cdep / (2 C).
set linear [dict merge [dict remove $model::defaults kick] {
    r 0 clarge 0 cfix 2e-12 cdep 0.5e-12 cinv1 0 cinv2 0
    cbit0 0 cbit1 0 cbit2 0 cbit3 0 cbit4 0.4e-12
    itail5 1e-3 iref 1e-4 ibuf 1e-4 kdiv 0
}]

proc linear_mhz {vdd vtune code} {
    set p $::linear
    set supply [expr {$vdd - $model::rsupply * ([dict get $p itail5] + [dict get $p iref] + [dict get $p ibuf])}]
    set tank [expr {[dict get $p cfix] + [dict get $p cdep] * ($supply - $vtune)
        + (($code >> 4) & 1) * [dict get $p cbit4]}]
    expr {1 / (2 * acos(-1) * sqrt([dict get $p l] * $tank)) / 1e6}
}

proc linear_kvco {vdd vtune code} {
    set p $::linear
    set supply [expr {$vdd - $model::rsupply * ([dict get $p itail5] + [dict get $p iref] + [dict get $p ibuf])}]
    set tank [expr {[dict get $p cfix] + [dict get $p cdep] * ($supply - $vtune)
        + (($code >> 4) & 1) * [dict get $p cbit4]}]
    expr {[linear_mhz $vdd $vtune $code] * [dict get $p cdep] / (2 * $tank)}
}

proc model_log {params extra} {
    set lines [list "# code  0  transistors 1040.000 MHz  model 1040.100 MHz  +0.0100 %" \
        "# code 16  transistors 960.000 MHz  model 960.200 MHz  +0.0200 %" "# parameters"]
    foreach key [lsort [dict keys $params]] {
        lappend lines [format "#   %-7s %.6g" $key [dict get $params $key]]
    }
    lappend lines "# varactor curve fit, worst error 0.50 fF" {*}$extra "agree_pct = 0.0300"
    join $lines \n
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    vco::spit $path "$text\n"
}

set transistor_lines {"vtune_code = 16" "tran_vtune0p2_mhz = 920.0" "tran_vtune1p0_mhz = 1000.0"}

# A run folder. model_extra replaces the transistor lines, push the four
# pushing figures in the order vss 0, vss 31, vdd 0, vdd 31.
proc run_folder {name {model_extra ""} {push {-200 -162 22 17}} {drop ""}} {
    set folder [file join $::work $name]
    file delete -force $folder
    if {$model_extra eq ""} {
        set model_extra $::transistor_lines
    }
    foreach corner {tt ss_cold ff_hot} vdd {1.2 1.08 1.32} code {16 13 19} {
        write_file [file join $folder spec model $corner command.log] \
            [model_log [dict remove $::linear $drop] $model_extra]
        write_file [file join $folder spec model $corner header.spice] \
            ".lib cornerMOSlv.lib mos_tt\n.param vdd=$vdd\n.temp 27"
        write_file [file join $folder spec trim $corner command.log] \
            "# search done at 30.000 us\ncode = $code\nmodel_err_pct = 0.0100"
    }
    lassign $push vss0 vss31 vdd0 vdd31
    write_file [file join $folder spec pushing tt run.log] [join [list \
        "vss_held_code0_mhz_per_v = $vss0" "vss_held_code31_mhz_per_v = $vss31" \
        "vdd_held_code0_mhz_per_v = $vdd0" "vdd_held_code31_mhz_per_v = $vdd31" \
        "vtune_ua_vss0 = -0.12" "vtune_ua_vss31 = -0.11" \
        "vtune_ua_vdd0 = -0.25" "vtune_ua_vdd31 = -0.22"] \n]
    return $folder
}

proc close_to {value expected percent} {
    expr {abs($value - $expected) <= abs($expected) * $percent / 100.0}
}

# ------------------------------------------------------------------------------
#  Logs
# ------------------------------------------------------------------------------

test logs-1.1 {a corner's parameters, supply, trimmed code and transistor points} -body {
    set data [pll::corner_data [run_folder good] ss_cold]
    list [dict get $data vdd] [dict get $data code] \
        [dict get $data params cdep] [dict get $data transistors]
} -result {1.08 13 5e-13 {code 16 frequencies {0.2 920.0 0.6 960.000 1.0 1000.0}}}

test logs-1.2 {a missing VTUNE point fails and names it} -body {
    pll::corner_data [run_folder no_point {"vtune_code = 16" "tran_vtune1p0_mhz = 1000.0"}] tt
} -returnCodes error -result {pll_table: the model bench at tt prints no tran_vtune0p2_mhz}

test logs-1.3 {a point that is not a number fails} -body {
    pll::corner_data [run_folder garbled_point \
        {"vtune_code = 16" "tran_vtune0p2_mhz = nan" "tran_vtune1p0_mhz = 1000.0"}] tt
} -returnCodes error -match glob -result {*tran_vtune0p2_mhz as "nan", not a number}

test logs-1.4 {a missing VTUNE code fails} -body {
    pll::corner_data [run_folder no_code {"tran_vtune0p2_mhz = 920" "tran_vtune1p0_mhz = 1000"}] tt
} -returnCodes error -result {pll_table: the model bench at tt prints no vtune_code}

test logs-1.5 {a missing parameter fails} -body {
    pll::corner_data [run_folder no_grow "" {-200 -162 22 17} grow] tt
} -returnCodes error -result {pll_table: the model bench at tt gives no parameter grow}

test logs-1.6 {a missing trim log fails} -body {
    set folder [run_folder no_trim]
    file delete [file join $folder spec trim ff_hot command.log]
    pll::corner_data $folder ff_hot
} -returnCodes error -match glob -result {pll_table: the run has no trim bench log at ff_hot*}

test logs-1.7 {pushing figures by reference and code} -body {
    pll::pushing [run_folder good]
} -result {vss {0 -200 31 -162} vdd {0 22 31 17} vss_ua {0 -0.12 31 -0.11} vdd_ua {0 -0.25 31 -0.22}}

test logs-1.9 {a missing VTUNE current fails} -body {
    set folder [run_folder no_current]
    set path [file join $folder spec pushing tt run.log]
    write_file $path [string map {"vtune_ua_vdd31 = -0.22" ""} [vco::slurp $path]]
    pll::pushing $folder
} -returnCodes error -result {pll_table: the pushing bench at tt prints no vtune_ua_vdd31}

test logs-1.8 {a missing pushing figure fails} -body {
    set folder [run_folder no_push]
    write_file [file join $folder spec pushing tt run.log] "vss_held_code0_mhz_per_v = -200"
    pll::pushing $folder
} -returnCodes error -result {pll_table: the pushing bench at tt prints no vss_held_code31_mhz_per_v}

# ------------------------------------------------------------------------------
#  Kvco
# ------------------------------------------------------------------------------

test kvco-1.1 {Kvco of a linear varactor, positive and of the right size} -body {
    set found [pll::kvco $linear 1.2 16 0.6]
    list [expr {$found > 0}] [close_to $found [linear_kvco 1.2 0.6 16] 0.01]
} -result {1 1}

test kvco-1.2 {the bank and the supply reach Kvco} -body {
    list [close_to [pll::kvco $linear 1.08 0 0.2] [linear_kvco 1.08 0.2 0] 0.01] \
        [close_to [pll::kvco $linear 1.32 16 1.0] [linear_kvco 1.32 1.0 16] 0.01]
} -result {1 1}

test kvco-1.3 {the spread runs from 0.2 to 1.0 V with the smallest first} -body {
    lassign [pll::kvco_range $linear 1.2 16] smallest largest
    list [close_to $smallest [linear_kvco 1.2 0.2 16] 0.01] \
        [close_to $largest [linear_kvco 1.2 1.0 16] 0.01]
} -result {1 1}

test kvco-1.4 {mean slopes of the transistors and of the model} -body {
    lassign [pll::chords [pll::corner_data [run_folder good] tt]] \
        low_transistors low_model high_transistors high_model
    list [close_to $low_transistors 100.0 1e-6] [close_to $high_transistors 100.0 1e-6] \
        [close_to $low_model [expr {([linear_mhz 1.2 0.6 16] - [linear_mhz 1.2 0.2 16]) / 0.4}] 1e-6] \
        [close_to $high_model [expr {([linear_mhz 1.2 1.0 16] - [linear_mhz 1.2 0.6 16]) / 0.4}] 1e-6]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
#  Datasheet text
# ------------------------------------------------------------------------------

test text-1.1 {the ripple example takes the larger magnitude in either order} -body {
    set first [join [pll::body [run_folder order_a "" {-200 -162 22 17}] "run A"] \n]
    set second [join [pll::body [run_folder order_b "" {-162 -200 17 -22}] "run B"] \n]
    list [regexp {up to\s+2.00 MHz with the loop filter returned to VSS} $first] \
        [regexp {up to\s+0.22 MHz with it returned to VDD} $first] \
        [regexp {up to\s+2.00 MHz with the loop filter returned to VSS} $second] \
        [regexp {up to\s+0.22 MHz with it returned to VDD} $second]
} -result {1 1 1 1}

test text-1.2 {the Kvco table holds each corner's code and names the run} -body {
    set text [join [pll::body [run_folder good] "run C"] \n]
    list [string match "*that corner of run C.*" $text] \
        [regexp {\* - ss_cold\n     - 13\n} $text] \
        [regexp {\* - 0\n     - -200\n     - 22\n} $text]
} -result {1 1 1}

test text-1.3 {a run of tt alone gives one Kvco row} -body {
    set text [join [pll::body [run_folder tt_only] "run F" {tt}] \n]
    list [regexp {\* - tt\n     - 16\n} $text] [regexp {\* - ss_cold} $text]
} -result {1 0}

test text-1.4 {corners without tt fail} -body {
    pll::body [run_folder good] "run G" {ss_cold ff_hot}
} -returnCodes error -result {pll_table: the corners must include tt, where the pushing bench runs}

test text-1.5 {the tables go between the markers and the rest is kept} -body {
    set path [file join $work datasheet.rst]
    vco::spit $path "before\n\n.. pll begin\n\nstale table\n\n.. pll end\n\nafter\n"
    pll::write [run_folder good] "run D" $path
    set text [vco::slurp $path]
    list [string match "before\n\n.. pll begin\n\nKvco below*" $text] \
        [string match "*.. pll end\n\nafter\n" $text] [string match "*stale table*" $text]
} -result {1 1 0}

test text-1.6 {a datasheet without the markers fails} -body {
    set path [file join $work bare.rst]
    vco::spit $path "no markers\n"
    pll::write [run_folder good] "run E" $path
} -returnCodes error -match glob -result {marked: no*}

file delete -force $work
cleanupTests
