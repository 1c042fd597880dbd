# ==============================================================================
#  window_bench.tcl   Frequency of one tank run over three windows
# ==============================================================================
# One 210 ns transient of the frequency benches (tank harness, started on the
# supply ramp) at the point's process, supply and temperature, with the code
# and VTUNE of the point's wcode and wvtune, read over 100 cycles from 90 ns
# (the window to 210 ns), over the benches' own window (vco::window and
# vco::cycles), and over 40 cycles from 60 ns.

source [file join [file dirname [file normalize [info script]]] .. scripts vco.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set code    [vco::need SIGNOFF_WCODE]
set vtune   [vco::need SIGNOFF_WVTUNE]
if {![string is double -strict $code] || $code != round($code)} {
    error "window: wcode must be a whole code, not $code"
}
set code [expr {int(round($code))}]

# the point's own settings leave the header, whose parameters must all be
# the bench sources'
set header {}
foreach line [split [vco::point_header] \n] {
    if {[regexp -nocase {^\.param\s} $line]} {
        regsub -all -nocase {\s(wcode|wvtune)\s*=\s*\S+} $line {} line
        if {[regexp -nocase {^\.param\s*$} $line]} {
            continue
        }
    }
    lappend header $line
}
set deck [vco::tran_deck $folder [join $header \n] $netlist window $code $vtune {} tank 210e-9]
vco::ngspice $deck
set data [vco::tran_wave $folder window]
file delete [file join $folder window.txt]

set full  [measure::differential_frequency $data v(lp) v(ln) 90e-9 210e-9 100]
set short [measure::differential_frequency $data v(lp) v(ln) {*}$vco::window $vco::cycles]
set early [measure::differential_frequency $data v(lp) v(ln) 60e-9 110e-9 40]

puts "f_full_mhz = [format %.4f [expr {$full / 1e6}]]"
puts "f_short_mhz = [format %.4f [expr {$short / 1e6}]]"
puts "f_early_mhz = [format %.4f [expr {$early / 1e6}]]"
puts "short_pct = [format %.5f [expr {($short / $full - 1) * 100}]]"
puts "early_pct = [format %.5f [expr {($early / $full - 1) * 100}]]"
puts "cpu_s = [format %.1f [vco::cpu_seconds $deck]]"
