# ==============================================================================
#  trim.tcl   Trim logic with the model, then on transistors
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set header  [vco::trim_header]
set osdi    [file join $vco::root build models lcvco.osdi]
set rtl     [list [file join $vco::root rtl lcvco_trim.sv] [file join $vco::root rtl lcvco_amp.sv]]

# parameters at 27 C and 1.2 V
vco::ngspice_all [list [fit::ac_deck $folder $header $netlist 1.2] \
    [fit::large_deck $folder $header $netlist]]
set params [fit::trim_parameters $folder $osdi]

# the logic's search on the model
set result [model::trim $folder $osdi $params 1.2 $rtl]
foreach key {done miss} {
    if {[dict get $result $key] != ($key eq "done")} {
        error "trim: the search ended with $key = [dict get $result $key]"
    }
}
set code [dict get $result code]
set modelled [dict get $result frequency]
puts "# parameters\n[fit::report $params]"
puts "# search done at [format %.3f [expr {[dict get $result done_time] * 1e6}]] us"
puts "code = $code"
puts "f_model_mhz = [format %.4f [expr {$modelled / 1e6}]]"
puts "model_err_pct = [format %.4f [expr {($modelled / $vco::target - 1) * 100}]]"

# The transistors are held to the logic's code at the typical corner only,
# where the divider output is counted as the logic counts it.
if {[vco::need SIGNOFF_CORNER] eq "tt"} {
    set deck [vco::tran_deck $folder $header $netlist chosen $code 0.6 v(ck4)]
    vco::ngspice $deck
    set data [vco::tran_wave $folder chosen v(ck4)]
    set ck4 [measure::clock_frequency $data v(ck4) 0.6 {*}$vco::window 12]
    puts "f_ck4_mhz = [format %.4f [expr {$ck4 / 1e6}]]"
    puts "transistor_err_pct = [format %.4f [expr {(4 * $ck4 / $vco::target - 1) * 100}]]"
}
