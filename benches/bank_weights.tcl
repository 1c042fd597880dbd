# ==============================================================================
#  bank_weights.tcl   Bank bit weights of the model that the trim logic searches
# ==============================================================================
# The trim bench's model takes its bank weights from this same AC block run
# of the extracted core at 27 C and 1.2 V (fit::trim_parameters); the
# weights need none of its transients, so a slip in the bank is read here
# in one AC run.

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]

vco::ngspice [fit::ac_deck $folder [vco::trim_header] $netlist 1.2]
set params [lindex [fit::small_signal [fit::ac_read $folder] 1.2] 0]

set bit 0
foreach weight [fit::bit_weights $params] {
    puts "weight$bit = [format %.4f $weight]"
    incr bit
}
puts "weight_err_lsb = [format %.4f [expr {abs([fit::weight_error $params])}]]"
