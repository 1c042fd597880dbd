# ==============================================================================
#  span_attempts.tcl   Bank span at every extreme for sized variants
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] records.tcl]

# name, unit MIM side (um), fixed MIM side (um), varactor fingers a side,
# tail code, change against the drawn core
set variants {
    {drawn          6.48  18.14  1160  5  "none"}
    {fixed_cut      6.48  17.14  1160  5  "fixed MIMs 1 um smaller a side"}
    {varactor_cut   6.48  18.14   986  5  "varactor 15% smaller"}
    {wide_bank      7.01  18.02  1160  5  "unit MIMs 7.01 um, fixed MIMs 18.02 um"}
    {small_varactor 7.10  19.08   986  5  "varactor 15% smaller, unit MIMs 7.10 um, fixed MIMs 19.08 um"}
    {wide_bank_tail 7.01  18.02  1160  7  "as wide_bank at tail code 7 (1.8 mA)"}
}

# extra runs: variant, bench, corner, settings
set extras {
    {small_varactor tune  ff_hot {vdd=1.08 temp=105}}
    {small_varactor tune  ss_cold {vdd=1.32 temp=105}}
    {wide_bank_tail start ff_hot {}}
}

# macro outlines drawn with the bank's sizes changed: name, unit MIM width
# and length, fixed MIM side (um)
set outlines {
    {drawn          6.48   6.48   18.14}
    {wide_bank      7.01   7.01   18.02}
    {wide_bank_tall 6.655  7.385  18.02}
}

set corners {tt ss_cold ff_hot}
set root $vco::root
set records::workers 2

# ------------------------------------------------------------------------------
#  Variant trees
# ------------------------------------------------------------------------------

# Sizes are changed alike in cells/ and in the merged extraction, so every
# device keeps its drawn wiring.
proc resize {path pairs} {
    set text [vco::slurp $path]
    foreach {from to count} $pairs {
        set found [regsub -all -- $from $text $to text]
        if {$found != $count} {
            error "span_attempts: $path holds $found of '$from', not $count"
        }
    }
    vco::spit $path $text
}

proc tree {variant} {
    global root
    lassign $variant name unit fixed fingers
    set dir [file join $root build span_attempts $name]
    file delete -force $dir
    file mkdir [file join $dir build]
    foreach folder {benches cells models scripts signoff} {
        file copy [file join $root $folder] [file join $dir $folder]
    }
    foreach folder {gds extracted models} {
        file copy [file join $root build $folder] [file join $dir build $folder]
    }
    resize [file join $dir cells lcvco_bank.spice] [list \
        {w=6\.48u   l=6\.48u} "w=${unit}u   l=${unit}u" 2 \
        {w=18\.14u  l=18\.14u} "w=${fixed}u  l=${fixed}u" 2]
    resize [file join $dir cells lcvco_var.spice] [list {m=1160} "m=$fingers" 2]
    resize [file join $dir build extracted lcvco_core_merged.spice] [list \
        {l=6\.48u w=6\.48u} "l=${unit}u w=${unit}u" 64 \
        {l=18\.14u w=18\.14u} "l=${fixed}u w=${fixed}u" 2 \
        {m=1160 } "m=$fingers " 2]
    return $dir
}

proc records::command {run} {
    lassign $run key bench corner at dir jobs
    set words "cd $dir && exec signoff sim signoff/lcvco.toml $bench --corner $corner"
    append words " --out $::root/build/records/$key -j $jobs"
    foreach setting $at {
        append words " --at $setting"
    }
    if {$bench eq "steps"} {
        append words " --samples 0"
    }
    return [list sh -c $words]
}

set runs {}
if {[lindex $argv 0] ne "report"} {
    foreach variant $variants {
        lassign $variant name unit fixed fingers code
        set dir [tree $variant]
        set tail [expr {$code == 5 ? {} : [list amp=$code]}]
        foreach corner $corners {
            lappend runs [list span_${name}_$corner span $corner $tail $dir 4]
        }
        lappend runs [list steps_$name steps [join $corners ,] $tail $dir 3]
    }
    foreach extra $extras {
        lassign $extra name bench corner at
        set variant [lsearch -inline -index 0 $variants $name]
        set code [lindex $variant 4]
        if {$code != 5} {
            lappend at amp=$code
        }
        lappend runs [list ${bench}_${name}_$corner $bench $corner $at \
            [file join $root build span_attempts $name] 4]
    }
}
set commit [records::run_unless_report span_attempts $runs]

# Each outline is drawn by the project's layout scripts in a copy of its
# own, also on a report, where it takes seconds.
proc outline {entry} {
    global root
    lassign $entry name width length fixed
    set dir [file join $root build span_attempts outline_$name]
    file delete -force $dir
    file mkdir $dir
    foreach folder {cells layout} {
        file copy [file join $root $folder] [file join $dir $folder]
    }
    resize [file join $dir layout lcvco_bank.tcl] [list \
        {unit_cap_w      6\.48} "unit_cap_w      $width" 1 \
        {unit_cap_l      6\.48} "unit_cap_l      $length" 1 \
        {fixed_cap_w     18\.14} "fixed_cap_w     $fixed" 1 \
        {fixed_cap_l     18\.14} "fixed_cap_l     $fixed" 1]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    foreach script {lcvco_core lcvco_tailsw sqbuf tspc_div2 lcvco_pkdet lcvco_cmp lcvco} {
        exec sh -c "cd $dir && magic -dnull -noconsole -rcfile $rc layout/$script.tcl </dev/null >>magic.log 2>&1"
    }
    set lef [vco::slurp [file join $dir build lef lcvco.lef]]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> x y]} {
        error "span_attempts: no SIZE in the LEF of outline $name"
    }
    return [list $x $y]
}

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

# row -> list of {where value} from a run's values.csv
proc figures {key} {
    set path [file join $::root build records $key spec values.csv]
    set found {}
    if {![file exists $path]} {
        return $found
    }
    foreach line [lrange [split [string trim [vco::slurp $path]] \n] 1 end] {
        lassign [split $line ,] row where value
        if {[measure::is_number $value]} {
            dict lappend found $row [list $where $value]
        }
    }
    return $found
}

# span figures of a variant: {code point} -> MHz, point as "tt temp=-40 vdd=1.08",
# from each point's own log, so that a point missing one code keeps the other
proc span_points {name} {
    set points {}
    foreach corner $::corners {
        foreach log [glob -nocomplain [file join $::root build records span_${name}_$corner spec span * run.log]] {
            set folder [file tail [file dirname $log]]
            if {![regexp {^(.+?)(?:_amp_[^_]+)?_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $folder -> where_corner temp vdd]} {
                error "span_attempts: unexpected run folder $folder"
            }
            set where "$where_corner temp=$temp vdd=$vdd"
            set text [vco::slurp $log]
            foreach {code figure} {0 f_code0_mhz 31 f_code31_mhz} {
                if {[regexp -line "^$figure\\s*=\\s*(\\S+)" $text -> value] && [measure::is_number $value]} {
                    dict set points [list $code $where] $value
                }
            }
        }
    }
    return $points
}

# AC resonance of every code at each corner, MHz: corner -> list of 32
proc ac_codes {name} {
    set codes {}
    foreach corner $::corners {
        set log [file join $::root build records steps_$name spec steps $corner run.log]
        if {![file exists $log]} {
            continue
        }
        set text [vco::slurp $log]
        set list {}
        for {set code 0} {$code < 32} {incr code} {
            if {![regexp -line "^fac$code\\s+=\\s+(\\S+)" $text -> value]} {
                error "span_attempts: $log has no resonance at code $code"
            }
            lappend list [expr {$value / 1e6}]
        }
        dict set codes $corner $list
    }
    return $codes
}

proc largest_step {frequencies} {
    set largest -1e9
    for {set code 0} {$code < 31} {incr code} {
        set step [expr {([lindex $frequencies $code] / [lindex $frequencies $code+1] - 1) * 100}]
        set largest [expr {max($largest, $step)}]
    }
    return $largest
}

proc point_name {point} {
    lassign $point code where
    lassign $where corner temp vdd
    set process [lindex [split $corner _] 0]
    return "code $code, $process, [string map {vdd= {}} $vdd] V, [string map {temp= {}} $temp] C"
}

# worst code-0 and code-31 points of a variant: {f0 point0 f31 point31}
proc worst {points} {
    set low 1e9
    set high -1e9
    dict for {point value} $points {
        if {[lindex $point 0] == 0 && $value < $low} {
            lassign [list $value $point] low low_point
        }
        if {[lindex $point 0] == 31 && $value > $high} {
            lassign [list $value $point] high high_point
        }
    }
    if {$low == 1e9 || $high == -1e9} {
        return {}
    }
    return [list $low $low_point $high $high_point]
}

# ------------------------------------------------------------------------------
#  Linear fit in 1/f^2
# ------------------------------------------------------------------------------

# Every frequency is taken as 1/sqrt of a tank capacitance that is linear in
# the unit MIM area, the fixed MIM area and the varactor's fingers. Four
# runs fix the four coefficients of each point.
set fitted {drawn fixed_cut varactor_cut wide_bank}

proc inputs {variant} {
    lassign $variant name unit fixed fingers
    list 1.0 [expr {$unit * $unit}] [expr {$fixed * $fixed}] [expr {double($fingers)}]
}

proc solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row $col} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $row $col] / double([lindex $matrix $col $col])}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    lmap i [lsearch -all $vector *] {expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}}
}

proc fit {samples} {
    global variants fitted
    set matrix [lmap name $fitted {inputs [lsearch -inline -index 0 $variants $name]}]
    set vector [lmap value $samples {expr {1.0 / ($value * $value)}}]
    solve $matrix $vector
}

proc predict {coefficients unit fixed fingers} {
    set c 0.0
    foreach a $coefficients x [list 1.0 [expr {$unit * $unit}] [expr {$fixed * $fixed}] $fingers] {
        set c [expr {$c + $a * $x}]
    }
    return [expr {1.0 / sqrt($c)}]
}

set complete 1
foreach name $fitted {
    set points($name) [span_points $name]
    set ac($name) [ac_codes $name]
    if {[dict size $points($name)] != 24 || [dict size $ac($name)] != 3} {
        set complete 0
    }
}
if {$complete} {
    dict for {point value} $points(drawn) {
        dict set span_fit $point [fit [lmap name $fitted {dict get $points($name) $point}]]
    }
    foreach corner $corners {
        for {set code 0} {$code < 32} {incr code} {
            dict set ac_fit $corner $code [fit [lmap name $fitted {lindex [dict get $ac($name) $corner] $code}]]
        }
    }
}

# Best balanced margin of the two span rows over unit and fixed MIM sides,
# with the largest step at or under LIMIT at every corner:
# {margin unit fixed f0 f31 step}
proc best_sizing {limit fingers} {
    global span_fit ac_fit corners
    set best {}
    for {set unit 6.40} {$unit <= 7.80} {set unit [expr {$unit + 0.02}]} {
        for {set fixed 15.0} {$fixed <= 20.0} {set fixed [expr {$fixed + 0.04}]} {
            set step -1e9
            foreach corner $corners {
                set list {}
                for {set code 0} {$code < 32} {incr code} {
                    lappend list [predict [dict get $ac_fit $corner $code] $unit $fixed $fingers]
                }
                set step [expr {max($step, [largest_step $list])}]
            }
            if {$step > $limit} {
                continue
            }
            set f0 1e9
            set f31 -1e9
            dict for {point coefficients} $span_fit {
                set f [predict $coefficients $unit $fixed $fingers]
                if {[lindex $point 0] == 0} {
                    set f0 [expr {min($f0, $f)}]
                } else {
                    set f31 [expr {max($f31, $f)}]
                }
            }
            set margin [expr {min($f0 / 1010.0 - 1, 1 - $f31 / 910.0) * 100}]
            if {![llength $best] || $margin > [lindex $best 0]} {
                set best [list $margin $unit $fixed $f0 $f31 $step]
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------

set lines [list \
    "# Bank span at every supply and temperature extreme" \
    "" \
    "Generated by records/span_attempts.tcl (make span-attempts) at commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." \
    "Each variant is the drawn core with the sizes below changed alike in" \
    "cells/ and in the merged extraction, so every device keeps its drawn" \
    "wiring. A larger MIM would also lengthen its straps, which this leaves" \
    "out. The span bench ran at the four supply and temperature extremes of" \
    "tt, ss_cold and ff_hot (`signoff sim signoff/lcvco.toml span`), and the" \
    "steps bench at the three corners without mismatch samples. The span rows" \
    "need at least 1010 MHz at code 0 and at most 910 MHz at code 31 at every" \
    "point, and step_max at most 0.8%." \
    "" \
    "The following table gives each variant's worst points." \
    "" \
    "| Variant | Change | Tail code | Lowest f at code 0 (MHz) | Highest f at code 31 (MHz) | Largest step, tt / ss_cold / ff_hot (%) | Status |" \
    "|---|---|---|---|---|---|---|" \
]
foreach variant $variants {
    lassign $variant name unit fixed fingers code change
    set found [worst [span_points $name]]
    set steps [figures steps_$name]
    set stepcells {}
    foreach corner $corners {
        set value "-"
        if {[dict exists $steps step_max]} {
            foreach pair [dict get $steps step_max] {
                if {[lindex [split [lindex $pair 0]] 0] eq $corner} {
                    set value [format %.3f [lindex $pair 1]]
                }
            }
        }
        lappend stepcells $value
    }
    if {![llength $found] || "-" in $stepcells} {
        lappend lines "| $name | $change | $code | - | - | [join $stepcells { / }] | failed |"
        continue
    }
    lassign $found f0 point0 f31 point31
    lappend lines [format "| %s | %s | %d | %.1f (%s) | %.1f (%s) | %s | completed |" \
        $name $change $code $f0 [point_name $point0] $f31 [point_name $point31] [join $stepcells { / }]]
}

lappend lines "" "The following table gives every point of every variant (MHz)." "" \
    "| Point | [join [lmap variant $variants {lindex $variant 0}] { | }] |" \
    "|---|[join [lmap variant $variants {string cat ---}] |]|"
set all {}
foreach variant $variants {
    set all [dict merge $all [span_points [lindex $variant 0]]]
}
foreach point [lsort [dict keys $all]] {
    set cells [lmap variant $variants {
        set values [span_points [lindex $variant 0]]
        expr {[dict exists $values $point] ? [format %.1f [dict get $values $point]] : "-"}
    }]
    lappend lines "| [point_name $point] | [join $cells { | }] |"
}

foreach extra $extras {
    lassign $extra name bench corner at
    set found [figures ${bench}_${name}_$corner]
    set cells {}
    dict for {row pairs} $found {
        foreach pair $pairs {
            lappend cells "$row [format %.4g [lindex $pair 1]]"
        }
    }
    if {![llength $cells]} {
        lappend cells "no figure"
    }
    set place $corner
    set code [lindex [lsearch -inline -index 0 $variants $name] 4]
    if {$code != 5} {
        append place " (tail code $code)"
    }
    foreach setting $at {
        lassign [split $setting =] key value
        append place ", $value [dict get {vdd V temp C} $key]"
    }
    lappend extra_lines "- $name, $bench bench at $place: [join $cells {, }]"
}
lappend lines "" "The tune and start benches ran on two variants at the points below." "" {*}$extra_lines

lappend lines "" "The following table gives the macro that the layout scripts drew with" \
    "the bank's sizes changed (make gds in a copy), against the 60,000 um2 of" \
    "the project's row macro_area." "" \
    "| Outline | Unit MIM (um) | Fixed MIM (um) | Macro (um) | Area (um2) | Status |" \
    "|---|---|---|---|---|---|"
foreach entry $outlines {
    lassign $entry name width length fixed
    if {[catch {outline $entry} size]} {
        lappend lines "| $name | $width x $length | $fixed | - | - | failed |"
        continue
    }
    lassign $size x y
    lappend lines [format "| %s | %s x %s | %s | %s x %s | %.0f | completed |" \
        $name $width $length $fixed $x $y [expr {$x * $y}]]
}

lappend lines "" "## Sizing limit" ""
if {!$complete} {
    lappend lines "The fit needs every run of [join $fitted {, }], and one is missing."
} else {
    set check [lsearch -inline -index 0 $variants small_varactor]
    lassign $check - unit fixed fingers
    set measured [worst [span_points small_varactor]]
    set predicted_f0 1e9
    set predicted_f31 -1e9
    dict for {point coefficients} $span_fit {
        set f [predict $coefficients $unit $fixed $fingers]
        if {[lindex $point 0] == 0} {
            set predicted_f0 [expr {min($predicted_f0, $f)}]
        } else {
            set predicted_f31 [expr {max($predicted_f31, $f)}]
        }
    }
    lappend lines \
        "Each point's 1/f^2, and each code's AC resonance, was fitted as a linear" \
        "function of the unit MIM area, the fixed MIM area and the varactor's" \
        "fingers from the runs [join $fitted {, }]. The fit gives" \
        [format "%.1f and %.1f MHz for small_varactor, which ran at %s." $predicted_f0 $predicted_f31 \
            [expr {[llength $measured] ? [format "%.1f and %.1f MHz" [lindex $measured 0] [lindex $measured 2]] : "no figure"}]] \
        "" \
        "The following table gives the best sizing of the unit and fixed MIMs" \
        "that the fit finds for each limit of the largest step: the margin is" \
        "the smaller of the two span rows' margins at their worst points." \
        "" \
        "| Varactor fingers | Largest step allowed (%) | Unit MIM (um) | Fixed MIM (um) | Lowest f at code 0 (MHz) | Highest f at code 31 (MHz) | Margin (%) |" \
        "|---|---|---|---|---|---|---|"
    set reached {}
    foreach fingers {1160 986} {
        foreach limit {0.78 0.80 0.82 0.84 0.86} {
            set best [best_sizing $limit $fingers]
            if {![llength $best]} {
                lappend lines "| $fingers | $limit | - | - | - | - | - |"
                continue
            }
            lassign $best margin unit fixed f0 f31 step
            lappend lines [format "| %d | %.2f | %.2f | %.2f | %.1f | %.1f | %+.2f |" \
                $fingers $limit $unit $fixed $f0 $f31 $margin]
            if {$margin >= 0 && ![dict exists $reached $fingers]} {
                dict set reached $fingers $limit
            }
        }
    }
    lappend lines ""
    foreach fingers {1160 986} {
        if {[dict exists $reached $fingers]} {
            lappend lines "With $fingers varactor fingers a side both rows hold at every extreme from a largest step of [dict get $reached $fingers]% of the table, against the 0.8% of step_max."
        } else {
            lappend lines "With $fingers varactor fingers a side no step limit of the table lets both rows hold at every extreme."
        }
    }
}
records::write_table runs/span_attempts.md $lines
