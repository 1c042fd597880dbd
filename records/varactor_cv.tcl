# ==============================================================================
#  varactor_cv.tcl   Swing-averaged C-V of the tuning varactor
# ==============================================================================
# Writes runs/varactor_cv.md from AC runs of one side of cells/lcvco_var.spice
# at 27 C and 1.2 V of each process corner.

source [file join [file dirname [file normalize [info script]]] .. scripts vco.tcl]

set root    $vco::root
set folder  [file join $root build varactor]
set models  "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models"
set osdi    "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi"
file mkdir $folder

# one thread, the kit's compiled models
set init [list "set num_threads=1" "set ng_nomodcheck"]
foreach file [lsort [glob $osdi/*.osdi]] {
    lappend init "osdi $file"
}
vco::spit [file join $folder .spiceinit] "[join $init \n]\n"
set ::env(SPICE_USERINIT_DIR) $folder

# node swing, peak, at the planned 0.55 V differential
set amplitude 0.275
set frequency 960e6
set points    {}
for {set index 0} {$index <= 60} {incr index} {
    lappend points [format %.3f [expr {$index * 0.025 - 0.25}]]
}

# C(Vtune) small-signal, gate at VDD, one side
proc sweep {corner} {
    global folder models points frequency root
    set loop {}
    foreach vtune $points {
        lappend loop "alterparam vt=$vtune" "reset" "ac lin 1 $frequency $frequency" \
            "let c = imag(-i(vg))/(2*pi*$frequency)" \
            "let q = imag(-i(vg))/real(-i(vg))" \
            "echo \"point $vtune \$&c \$&q\""
    }
    set deck [file join $folder cv_$corner.sp]
    vco::spit $deck [join [list \
        "* varactor C-V at $corner, 27 C, 1.2 V" \
        ".lib $models/cornerMOSlv.lib mos_$corner" \
        ".include \"$root/cells/lcvco_var.spice\"" \
        ".temp 27" \
        ".param vt=0.6" \
        "vg  g  0  dc 1.2 ac 1" \
        "vt  t  0  dc {vt}" \
        "x1  g  0  t  0  lcvco_var" \
        ".control" \
        {*}$loop \
        ".endc" \
        ".end" \
    ] \n]
    set text [vco::ngspice $deck]
    set curve {}
    foreach {- vtune capacitance quality} [regexp -all -inline -line {^point (\S+) (\S+) (\S+)} $text] {
        lappend curve $vtune $capacitance $quality
    }
    if {[llength $curve] != 3 * [llength $points]} {
        error "varactor_cv: $corner gave [expr {[llength $curve] / 3}] of [llength $points] points"
    }
    return $curve
}

proc value_at {curve x} {
    set previous {}
    foreach {vtune capacitance -} $curve {
        if {$previous ne {} && $x <= $vtune} {
            lassign $previous x0 c0
            return [expr {$c0 + ($capacitance - $c0) * ($x - $x0) / ($vtune - $x0)}]
        }
        set previous [list $vtune $capacitance]
    }
    error "varactor_cv: $x lies outside the sweep"
}

# Describing-function average over one cycle of the node swing: the gate at
# VDD + A cos(theta) looks like VTUNE - A cos(theta), weighted by sin^2.
proc averaged {curve vtune} {
    global amplitude
    set steps 64
    set sum 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set theta [expr {($index + 0.5) * acos(-1) / $steps}]
        set sum [expr {$sum + [value_at $curve [expr {$vtune - $amplitude * cos($theta)}]] * sin($theta) ** 2}]
    }
    return [expr {2.0 * $sum / $steps}]
}

# One 10 um unit in three forms at tt: as a 4-finger schematic device, as
# the extraction simulates it, and merged back into 4 fingers with the
# extraction's pre_layout. A merge must keep one-finger parameters, because
# the RF card's length offset changes with ng.
proc unit_forms {} {
    global folder models frequency
    set forms {
        "ng=4, pre_layout=1 (schematic default)"   "w=10u  l=0.13u  ng=4  m=1  rfmode=1"
        "4 devices of ng=1, pre_layout=0"           "w=2.5u l=0.13u  ng=1  m=4  rfmode=1  pre_layout=0"
        "ng=4, pre_layout=0 (merged by fingers)"    "w=10u  l=0.13u  ng=4  m=1  rfmode=1  pre_layout=0"
    }
    set lines {}
    set index 0
    foreach {- parameters} $forms {
        lappend lines "vg$index  g$index  0  dc 1.2 ac 1" "x$index  t  g$index  t  0  sg13_lv_nmos  $parameters"
        incr index
    }
    set loop {}
    foreach vtune {0.2 0.6 1.0} {
        lappend loop "alterparam vt=$vtune" "reset" "ac lin 1 $frequency $frequency"
        for {set device 0} {$device < $index} {incr device} {
            lappend loop "let c$device = imag(-i(vg$device))/(2*pi*$frequency)" \
                "echo \"unit $vtune $device \$&c$device\""
        }
    }
    set deck [file join $folder unit_forms.sp]
    vco::spit $deck [join [list \
        "* varactor unit forms at tt, 27 C, 1.2 V" \
        ".lib $models/cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        ".param vt=0.6" \
        "vt  t  0  dc {vt}" \
        {*}$lines \
        ".control" \
        {*}$loop \
        ".endc" \
        ".end" \
    ] \n]
    set text [vco::ngspice $deck]
    foreach {- vtune device capacitance} [regexp -all -inline -line {^unit (\S+) (\d+) (\S+)} $text] {
        set value($device,$vtune) $capacitance
    }
    set rows {}
    set index 0
    foreach {name -} $forms {
        foreach vtune {0.2 0.6 1.0} {
            if {![info exists value($index,$vtune)]} {
                error "varactor_cv: no unit capacitance for form $index at $vtune V"
            }
        }
        lappend rows [format "| %s | %.2f | %.2f | %.2f | %.2f |" $name \
            [expr {$value($index,0.2) * 1e15}] [expr {$value($index,0.6) * 1e15}] \
            [expr {$value($index,1.0) * 1e15}] [expr {($value($index,0.2) - $value($index,1.0)) * 1e15}]]
        incr index
    }
    return $rows
}

# table
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set lines [list \
    "# Varactor C-V, swing-averaged" \
    "" \
    "Generated by records/varactor_cv.tcl (make varactor, $date) from AC runs of one" \
    "side of cells/lcvco_var.spice at 960 MHz, 27 C and 1.2 V of each process corner," \
    "gate at VDD. The netlist is the schematic, written in the form that the" \
    "extraction simulates (one finger a device, rfmode=1, pre_layout=0). The swing" \
    "average takes a node swing of $amplitude V peak. Differential figures are half" \
    "of one side's." \
    "" \
    "| Process | C at 0.6 V (pF diff) | 0.37 to 0.6 V (pF diff) | 0.6 to 0.82 V (pF diff) | slope at 0.6 V (pF/V diff) | lowest Q, 0.5 to 0.7 V |" \
    "|---|---|---|---|---|---|" \
]
foreach corner {tt ss ff} {
    set curve [sweep $corner]
    set c37 [averaged $curve 0.37]
    set c60 [averaged $curve 0.60]
    set c82 [averaged $curve 0.82]
    set slope [expr {([averaged $curve 0.65] - [averaged $curve 0.55]) / 0.1}]
    set lowest 1e9
    foreach {vtune - quality} $curve {
        if {$vtune >= 0.5 && $vtune <= 0.7 && $quality < $lowest} {
            set lowest $quality
        }
    }
    lappend lines [format "| %s | %.3f | %.3f | %.3f | %.3f | %.0f |" $corner \
        [expr {$c60 / 2e-12}] [expr {($c37 - $c60) / 2e-12}] [expr {($c60 - $c82) / 2e-12}] \
        [expr {-$slope / 2e-12}] $lowest]
}
lappend lines "" "The window for each half is 0.19 to 0.30 pF differential, and the slope stays at or below 1.2 pF/V."

# unit forms
lappend lines "" "## One 10 um unit in three forms" "" \
    "Small-signal capacitance of one 10 um unit at L = 0.13 um, rfmode=1, at 960 MHz," \
    "tt, 27 C, gate at 1.2 V, from the same command. The middle form is the one that" \
    "the sign-off tool simulates for every extracted finger on LP or LN." \
    "" \
    "| Form | C at 0.2 V (fF) | C at 0.6 V (fF) | C at 1.0 V (fF) | 0.2 to 1.0 V (fF) |" \
    "|---|---|---|---|---|" \
    {*}[unit_forms]
vco::spit [file join $root runs varactor_cv.md] "[join $lines \n]\n"
puts [join $lines \n]
