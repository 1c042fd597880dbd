# ==============================================================================
#  tune.tcl   Coverage of the varactor at the trimmed code
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts vco.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]

# trim at 27 C and 1.2 V
lassign [vco::trim $folder [vco::trim_header] $netlist] code trimmed

# code held at the point's supply and temperature
lassign [vco::tran_frequencies $folder [vco::point_header] $netlist \
    [list [list tune_low $code 0.2] [list tune_high $code 1.0]]] low high

puts "code = $code"
puts "f_trim_mhz = [format %.4f [expr {$trimmed / 1e6}]]"
puts "f_low_mhz = [format %.4f [expr {$low / 1e6}]]"
puts "f_high_mhz = [format %.4f [expr {$high / 1e6}]]"
puts "low_pct = [format %.4f [expr {($low / $vco::target - 1) * 100}]]"
puts "high_pct = [format %.4f [expr {($high / $vco::target - 1) * 100}]]"
