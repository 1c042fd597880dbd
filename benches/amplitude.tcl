# ==============================================================================
#  amplitude.tcl   Tail code from the loop, then the whole circuit
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set vdd     [vco::need SIGNOFF_VDD]
set corner  [vco::need SIGNOFF_CORNER]
set header  [vco::point_header]
set osdi    [file join $vco::root build models lcvco.osdi]
set rtl     [list [file join $vco::root rtl lcvco_trim.sv] [file join $vco::root rtl lcvco_amp.sv]]

# inductor's series resistance a half at each Q
set inductors {q9 3.351 q16 1.885}

# The swing is averaged over the last 100 ns and must have settled before
# them, which the slowest start of the start bench (81 ns) leaves room for.
set stop   250e-9
set window 100e-9

# Bank code as the trim's AC prediction at 27 C and 1.2 V gives it. The
# transients that confirm it would cost two whole-circuit runs, and a bank
# step moves the swing by well under 1%.
set code [expr {max(0, [vco::ac_prediction $folder [vco::trim_header] $netlist 0.6])}]

# model parameters from this corner's block runs, and the detector's
# thresholds at this corner
vco::ngspice_all [list [fit::ac_deck $folder $header $netlist $vdd] \
    [fit::large_deck $folder $header $netlist]]
set ac [fit::ac_read $folder]
set params [lindex [fit::small_signal $ac $vdd] 0]
set large [fit::large_read $folder]
set params [fit::large_signal $params $large {} $ac]
set params [dict merge $params [model::detector $corner]]

# the loop on the model from its reset code
set chosen {}
set modelled {}
dict for {name rs} $inductors {
    set loop [model::amplitude_code [file join $folder $name] $osdi $params $vdd $rs $rtl $code]
    dict set chosen $name [dict get $loop code]
    set steps [join [lmap row [dict get $loop history] {lindex $row 1}] " "]
    dict set modelled $name [dict get [model::predicted \
        [dict merge $params [list r [expr {2.0 * $rs}]]] $vdd $code 0.6 [dict get $loop code]] swing]
    puts "# $name rs $rs ohm: tail code $steps, settled at\
        [format %.3f [expr {[dict get $loop settled_time] * 1e6}]] us, flags [dict get $loop flags]"
}

# Whole circuit from the ramp at each chosen code, no initial conditions,
# and at the reset code with the mode off, for the datasheet
lassign [vco::stress_lines $netlist] found stress nodes
set runs {}
dict for {name rs} $inductors {
    lappend runs $name $rs [dict get $chosen $name] off_$name $rs 5
}
set decks {}
foreach {name rs tail} $runs {
    set deck [file join $folder whole_$name.sp]
    vco::spit $deck [join [list \
        "* lcvco at code $code, tail code $tail, rs $rs ohm" \
        $header \
        ".include \"$netlist\"" \
        [vco::code_params $code] \
        [vco::harness $header 0.6 1] \
        ".param rs=$rs amp=$tail" \
        ".options method=gear reltol=1e-4" \
        $vco::solver \
        ".save v(lp) v(ln) v(sup) i(vsup) [join [lmap node $nodes {string cat v( $node )}]]" \
        ".tran 10p [format %.0fn [expr {$stop * 1e9}]] 0 $vco::step" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "let supply_power = -v(sup)*i(vsup)" \
        "wrdata [file join $folder whole_$name.txt] v(lp) v(ln) supply_power" \
        {*}$stress \
        ".endc" \
        ".end" \
    ] \n]
    lappend decks $deck
}
set logs [vco::ngspice_all $decks]

set worst 0.0
foreach {name rs tail} $runs text $logs {
    set wave [file join $folder whole_$name.txt]
    set data [measure::read_waveform $wave {time v(lp) v(ln) supply_power}]
    file delete $wave
    set power [model::mean [measure::column $data time] [measure::column $data supply_power] \
        [expr {$stop - $window}] $stop]
    set swing [measure::swing $data v(lp) v(ln) $window]
    if {[dict get $swing settle_ns] * 1e-9 > $stop - $window} {
        error "amplitude: the swing at $name had not settled by\
            [format %.0f [expr {($stop - $window) * 1e9}]] ns\
            (last peak off by 2% at [format %.1f [dict get $swing settle_ns]] ns)"
    }
    lassign [vco::worst_stress $text $found] peak where
    if {![string match off_* $name]} {
        set worst [expr {max($worst, $peak)}]
    }
    puts "# $name worst stress at $where"
    puts "code_$name = $tail"
    puts "swing_${name}_v = [format %.4f [dict get $swing swing_v]]"
    puts "power_${name}_mw = [format %.4f [expr {$power * 1e3}]]"
    if {[dict exists $modelled $name]} {
        puts "model_swing_${name}_v = [format %.4f [dict get $modelled $name]]"
        puts "model_swing_err_${name}_pct = [format %.3f \
            [expr {([dict get $modelled $name] / [dict get $swing swing_v] - 1) * 100}]]"
    }
    puts "settle_${name}_ns = [format %.3f [dict get $swing settle_ns]]"
    puts "stress_${name}_v = [format %.4f $peak]"
}
puts "# parameters\n[fit::report $params]"
puts "bank_code = $code"
# worst of the runs with the mode on
puts "stress_v = [format %.4f $worst]"
