# ==============================================================================
#  model_agree.tcl   Model parameters and agreement at one corner
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set vdd     [vco::need SIGNOFF_VDD]
set header  [vco::point_header]
set osdi    [file join $vco::root build models lcvco.osdi]

# Each run is {name code vtune}: the transistor deck is tranNAME (the one
# at code 8 is the large-signal run) and the model run modelNAME. Codes 0
# and 31 give the buffer current its two frequencies, and the other runs
# check the supply current.
set compared     {0 15 16 31}
set vtune_code   16
set vtune_ends   {0.2 1.0}
set current_fit  {0 31}

set runs [list [list 8 8 0.6]]
foreach code $compared {
    lappend runs [list $code $code 0.6]
}
foreach vtune $vtune_ends {
    lappend runs [list _vtune[string map {. p} [format %.1f $vtune]] $vtune_code $vtune]
}

# block runs side by side
set decks [list [fit::ac_deck $folder $header $netlist $vdd] \
    [fit::large_deck $folder $header $netlist]]
foreach run [lrange $runs 1 end] {
    lassign $run name code vtune
    lappend decks [fit::tran_deck $folder $header $netlist tran$name $code $vtune]
}
vco::ngspice_all $decks

set transistor [dict create 8 [fit::large_read $folder]]
foreach run [lrange $runs 1 end] {
    set name [lindex $run 0]
    dict set transistor $name [fit::tran_read $folder tran$name]
}

# parameters at this corner
set ac [fit::ac_read $folder]
lassign [fit::small_signal $ac $vdd] params curve_error
set params [fit::large_signal $params [dict get $transistor 8] \
    [lmap name $current_fit {dict get $transistor $name}] $ac]
dict set params clarge [fit::code8_correction $folder $osdi $params $vdd scale8 \
    [dict get $transistor 8 frequency]]

# model runs
set modelled {}
set model_swings {}
set model_currents {}
foreach {name value} [model::frequencies $folder $osdi $params $vdd \
        [lmap run $runs {list model[lindex $run 0] {*}[lrange $run 1 2]}] swings currents] {
    dict set modelled [string range $name 5 end] $value
    dict set model_swings [string range $name 5 end] [dict get $swings $name]
    dict set model_currents [string range $name 5 end] [dict get $currents $name]
}

# frequency against transistors at VTUNE 0.6 V
set worst 0.0
foreach code $compared {
    set measured [dict get $transistor $code frequency]
    set model [dict get $modelled $code]
    set error [expr {($model / $measured - 1) * 100}]
    puts [format "# code %2d  transistors %.3f MHz  model %.3f MHz  %+.4f %%" \
        $code [expr {$measured / 1e6}] [expr {$model / 1e6}] $error]
    set worst [expr {max($worst, abs($error))}]
}

# frequency at the VTUNE ends
set worst_vtune 0.0
foreach vtune $vtune_ends {
    set name _vtune[string map {. p} [format %.1f $vtune]]
    set measured [dict get $transistor $name frequency]
    set model [dict get $modelled $name]
    set error [expr {($model / $measured - 1) * 100}]
    puts [format "# vtune %.1f V  code %d  transistors %.3f MHz %.4f V  model %.3f MHz %.4f V  %+.4f %%" \
        $vtune $vtune_code [expr {$measured / 1e6}] [dict get $transistor $name swing] \
        [expr {$model / 1e6}] [dict get $model_swings $name] $error]
    set worst_vtune [expr {max($worst_vtune, abs($error))}]
}

# supply current, at the runs that the current fit did not use
set worst_current 0.0
foreach name [dict keys $modelled] {
    if {$name in $current_fit} {
        continue
    }
    set measured [dict get $transistor $name supply]
    set model [dict get $model_currents $name]
    set error [expr {($model / $measured - 1) * 100}]
    puts [format "# supply tran%-13s transistors %.4f mA  model %.4f mA  %+.3f %%" \
        $name [expr {$measured * 1e3}] [expr {$model * 1e3}] $error]
    set worst_current [expr {max($worst_current, abs($error))}]
}

# start from a bare supply ramp, and from EN after a long sleep
set start [model::start $folder $osdi $params $vdd]
set start_en [model::start_en $folder $osdi $params $vdd]

puts "# parameters\n[fit::report $params]"
foreach bias $fit::bias_points frequency [dict get $ac bias] \
        conductance [dict get $ac bias_conductance] {
    puts [format "# bias %5.2f V  %.4f MHz  %.4f pF  %.3f uS" $bias [expr {$frequency / 1e6}] \
        [expr {[fit::capacitance $frequency] * 1e12}] [expr {$conductance * 1e6}]]
}
foreach code $fit::codes {
    puts [format "# ac code %2d  %.4f MHz  on %.3f uS  off %.3f uS" $code \
        [expr {[dict get $ac f$code] / 1e6}] [expr {[dict get $ac g$code] * 1e6}] \
        [expr {[dict get $ac goff$code] * 1e6}]]
}
puts "# varactor curve fit, worst error [format %.2f [expr {$curve_error * 1e15}]] fF"
for {set bit 0} {$bit < 5} {incr bit} {
    puts [format "# cbit%d  %.3f fF" $bit [expr {[dict get $params cbit$bit] * 1e15}]]
}
puts "f_code8_mhz = [format %.4f [expr {[dict get $transistor 8 frequency] / 1e6}]]"
puts "clarge_ff = [format %.3f [expr {[dict get $params clarge] * 1e15}]]"
puts "vtune_code = $vtune_code"
foreach vtune $vtune_ends {
    set name _vtune[string map {. p} [format %.1f $vtune]]
    puts "tran${name}_mhz = [format %.4f [expr {[dict get $transistor $name frequency] / 1e6}]]"
    puts "model${name}_mhz = [format %.4f [expr {[dict get $modelled $name] / 1e6}]]"
}
puts "agree_pct = [format %.4f $worst]"
puts "vtune_agree_pct = [format %.4f $worst_vtune]"
puts "current_err_pct = [format %.3f $worst_current]"
puts "weight_err_lsb = [format %.4f [expr {abs([fit::weight_error $params])}]]"
puts "start_ns = [format %.2f $start]"
puts "start_en_ns = [format %.2f [dict get $start_en start_ns]]"
puts "sleep_swing_mv = [format %.4f [dict get $start_en sleep_mv]]"
puts "sleep_current_ua = [format %.4f [dict get $start_en sleep_ua]]"
