# ==============================================================================
#  model_fit.tcl   Bank weights of the model at one corner
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set vdd     [vco::need SIGNOFF_VDD]

vco::ngspice [fit::ac_deck $folder [vco::point_header] $netlist $vdd 1]
lassign [fit::small_signal [fit::ac_read $folder 1] $vdd] params
for {set bit 0} {$bit < 5} {incr bit} {
    puts [format "# cbit%d  %.3f fF" $bit [expr {[dict get $params cbit$bit] * 1e15}]]
}
puts "weight_err_lsb = [format %.4f [expr {abs([fit::weight_error $params])}]]"
