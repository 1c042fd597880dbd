# ==============================================================================
#  start.tcl   Start-up of the whole circuit from a supply ramp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts vco.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set vdd     [vco::need SIGNOFF_VDD]

# "schematic": the bench's netlist with every drawn block's extraction
# swapped for its schematic in cells/, and the inverter load for the kit's
# own netlist, so that every block is a schematic
if {$argv eq "schematic"} {
    set text [vco::slurp $netlist]
    set schematics {}
    foreach cell {lcvco_core lcvco_tailsw sqbuf tspc_div2 lcvco_pkdet lcvco_cmp} {
        set text [vco::without_subckt $text $cell]
        lappend schematics [vco::inlined [file join $vco::root cells $cell.spice]]
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [vco::without_subckt $text sg13g2_inv_1]
    lappend schematics [vco::subckt_text [vco::slurp $kit] sg13g2_inv_1]
    set netlist [file join $folder schematic.spice]
    vco::spit $netlist "[join $schematics \n]\n$text"
} elseif {$argv ne ""} {
    error "start.tcl: unknown argument $argv"
}

# trim at 27 C and 1.2 V
lassign [vco::trim $folder [vco::trim_header] $netlist] code trimmed

# Whole circuit from the ramp, no initial conditions. The run ends 100 ns
# past the 200 ns limit, so the swing is averaged from 200 to 300 ns, and
# the frequencies are counted over the 180 ns before its end.
set stop 300e-9
set counted [list 120e-9 $stop]
lassign [vco::stress_lines $netlist] found stress nodes
set header [vco::point_header]
set deck [file join $folder start.sp]
set wave [file join $folder start.txt]
vco::spit $deck [join [list \
    "* lcvco start-up at code $code" \
    $header \
    ".include \"$netlist\"" \
    [vco::code_params $code] \
    [vco::harness $header 0.6 1] \
    ".options method=gear reltol=1e-4" \
    $vco::solver \
    ".save v(lp) v(ln) v(ck4) [join [lmap node $nodes {string cat v( $node )}]]" \
    ".tran 10p [format %.0fn [expr {$stop * 1e9}]] 0 $vco::step" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "run" \
    "wrdata $wave v(lp) v(ln) v(ck4)" \
    {*}$stress \
    ".endc" \
    ".end" \
] \n]
set text [vco::ngspice $deck]
set data [measure::read_waveform $wave {time v(lp) v(ln) v(ck4)}]
file delete $wave

# swing and settling over the last 100 ns
set swing [measure::swing $data v(lp) v(ln) 100e-9]
set tank [measure::differential_frequency $data v(lp) v(ln) {*}$counted 100]
set divided [measure::clock_frequency $data v(ck4) [expr {$vdd / 2.0}] {*}$counted 30]
set levels [measure::output_levels $data v(ck4) $vdd [expr {$stop - 100e-9}] $stop 20]
lassign [vco::worst_stress $text $found] stress where

puts "code = $code"
puts "f_trim_mhz = [format %.4f [expr {$trimmed / 1e6}]]"
puts "f_tank_mhz = [format %.4f [expr {$tank / 1e6}]]"
puts "swing_v = [format %.4f [dict get $swing swing_v]]"
puts "settle_ns = [format %.3f [dict get $swing settle_ns]]"
puts "ratio = [format %.5f [expr {$tank / $divided}]]"
puts "out_swing_pct = [format %.3f [dict get $levels out_swing_pct]]"
puts "stress_v = [format %.4f $stress]"
puts "worst stress at $where"
