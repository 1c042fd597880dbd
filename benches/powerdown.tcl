# ==============================================================================
#  powerdown.tcl   Sleep and start from EN of the whole circuit
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set vdd     [vco::need SIGNOFF_VDD]
set corner  [vco::need SIGNOFF_CORNER]

# Code 0: its 31 off units put the most charge on VB, which the sleep
# leaves at VSS, so it is the slowest restart of every code.
set code 0

# The circuit starts from the supply ramp and oscillates for 120 ns. EN
# falls with IREF, the shutdown current is the mean over the last 100 ns
# before IREF returns, 50 ns ahead of EN, and the kick fires as EN rises.
# The run ends 300 ns after EN rises, so that the swing that the start
# settles to is the mean over its last 100 ns.
set sleep_from 120e-9
set sleep_to   400e-9
set ahead      50e-9
set stop       [expr {$sleep_to + 300e-9}]
set measured   [list [expr {$sleep_to - $ahead - 100e-9}] [expr {$sleep_to - $ahead}]]

lassign [vco::stress_lines $netlist] found stress nodes
set header [vco::point_header]

# The bench's kick, the header's value over the conditions' one, in amperes.
set conditions [vco::params "[vco::slurp [file join $vco::root benches conditions.spice]]\n$header"]
set kick [measure::si [dict get $conditions kick]]

# one deck with the bench's kick, and at tt one with a kick 100 times smaller
set runs [list main 1.0]
if {$corner eq "tt"} {
    lappend runs small 0.01
}
set decks {}
foreach {name scale} $runs {
    set deck [file join $folder powerdown_$name.sp]
    set wave [file join $folder powerdown_$name.txt]
    vco::spit $deck [join [list \
        "* lcvco sleep and start from EN at code $code, kick scaled by $scale" \
        $header \
        ".include \"$netlist\"" \
        [vco::code_params $code] \
        [vco::harness $header 0.6 1] \
        ".param sleep_from=[model::seconds $sleep_from] sleep_to=[model::seconds $sleep_to]\
            ahead=[model::seconds $ahead]" \
        ".param kick=[format %.6g [expr {$scale * $kick}]]" \
        ".options method=gear reltol=1e-4" \
        $vco::solver \
        ".save v(lp) v(ln) v(ck4) v(en) i(vsup) i(ven) [join [lmap node $nodes {string cat v( $node )}]]" \
        ".tran 10p [format %.0fn [expr {$stop * 1e9}]] 0 $vco::step" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata $wave v(lp) v(ln) v(ck4) i(vsup) i(ven)" \
        {*}$stress \
        ".endc" \
        ".end" \
    ] \n]
    lappend decks $deck
}
set logs [vco::ngspice_all $decks]

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

foreach {name scale} $runs deck $decks text $logs {
    set wave [measure::read_waveform [file rootname $deck].txt {time v(lp) v(ln) v(ck4) i(vsup) i(ven)}]
    file delete [file rootname $deck].txt
    set restart [measure::restart $wave v(lp) v(ln) $sleep_to]
    set swing [dict get $restart swing_v]
    set settle [dict get $restart settle_ns]
    if {$name eq "small"} {
        puts "small_kick_start_en_ns = [format %.3f $settle]"
        puts "small_kick_swing_v = [format %.4f $swing]"
        continue
    }

    # supply current asleep, the reference counted, in two halves to show
    # how far the nodes have settled
    set times [measure::column $wave time]
    lassign $measured from to
    set middle [expr {($from + $to) / 2}]
    set supply [lmap value [measure::column $wave i(vsup)] {expr {-$value}}]
    # EN's driver counts only where it delivers current. The restart
    # helper's delay capacitor discharges into EN for some 100 ns after it
    # falls, which the driver sinks to VSS and no supply provides.
    set enable [lmap value [measure::column $wave i(ven)] {expr {max(0.0, -$value)}}]
    set halves {}
    foreach {start end} [list $from $middle $middle $to] {
        lappend halves [expr {[model::mean $times $supply $start $end] \
            + [model::mean $times $enable $start $end]}]
    }
    set shutdown [expr {([lindex $halves 0] + [lindex $halves 1]) / 2}]

    # clock output asleep
    set parked [measure::largest_within $times [measure::column $wave v(ck4)] $from $to]

    lassign [vco::worst_stress $text $found] worst where
    puts "code = $code"
    puts "shutdown_ua = [format %.5f [expr {$shutdown * 1e6}]]"
    puts "shutdown_first_half_ua = [format %.5f [expr {[lindex $halves 0] * 1e6}]]"
    puts "shutdown_second_half_ua = [format %.5f [expr {[lindex $halves 1] * 1e6}]]"
    puts "ck4_asleep_v = [format %.4f $parked]"
    puts "swing_v = [format %.4f $swing]"
    puts "start_en_ns = [format %.3f $settle]"
    puts "stress_v = [format %.4f $worst]"
    puts "worst stress at $where"
}
