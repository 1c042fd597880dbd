# ==============================================================================
#  model_agree.tcl   Model parameters and agreement at one corner
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set vdd     [vco::need SIGNOFF_VDD]
set header  [vco::point_header]
set osdi    [file join $vco::root build models lcvco.osdi]
set compared {0 15 16 31}

# block runs side by side
set decks [list [fit::ac_deck $folder $header $netlist $vdd] \
    [fit::large_deck $folder $header $netlist]]
foreach code $compared {
    lappend decks [vco::tran_deck $folder $header $netlist tran$code $code 0.6]
}
vco::ngspice_all $decks

# parameters at this corner
lassign [fit::small_signal [fit::ac_read $folder] $vdd] params curve_error
set large [fit::large_read $folder]
set params [fit::large_signal $params $large $vdd]
set frequency8 [dict get [model::frequencies $folder $osdi $params $vdd \
    [list [list model8 8 0.6]]] model8]
dict set params fscale [expr {[dict get $large frequency] / $frequency8}]

# model against transistors
set runs {}
foreach code $compared {
    lappend runs [list model$code $code 0.6]
}
set modelled [model::frequencies $folder $osdi $params $vdd $runs]
set worst 0.0
foreach code $compared {
    set transistor [vco::tran_frequency $folder tran$code]
    set model [dict get $modelled model$code]
    set error [expr {($model / $transistor - 1) * 100}]
    puts [format "# code %2d  transistors %.3f MHz  model %.3f MHz  %+.4f %%" \
        $code [expr {$transistor / 1e6}] [expr {$model / 1e6}] $error]
    set worst [expr {max($worst, abs($error))}]
}

# start from a bare supply ramp
set start [model::start $folder $osdi $params $vdd]

puts "# parameters\n[fit::report $params]"
puts "# varactor curve fit, worst error [format %.2f [expr {$curve_error * 1e15}]] fF"
puts "f_code8_mhz = [format %.4f [expr {[dict get $large frequency] / 1e6}]]"
puts "fscale = [format %.5f [dict get $params fscale]]"
puts "agree_pct = [format %.4f $worst]"
puts "start_ns = [format %.2f $start]"
