# ==============================================================================
#  constraint.sdc   Clocks and ports of the trim logic
# ==============================================================================

current_design lcvco_trim

# ------------------------------------------------------------------------------
#  Clocks
# ------------------------------------------------------------------------------
set ref_period 41.667
set ck4_period 3.704

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name ck4     -period $ck4_period [get_ports ck4]

# The count is read in clk_ref four cycles after its window closes, when it is
# quiescent. The enable reaches ck4 through a two-flop synchroniser, and the
# counter's clear, a clk_ref register, is released while that synchroniser's
# output is low. The two clocks are therefore not timed against each other.
set_clock_groups -asynchronous -group {clk_ref} -group {ck4}

# ------------------------------------------------------------------------------
#  Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------
# The swing comparators are clocked by clk_ref and change shortly after its
# rising edge. They and the update pulse still enter through two-flop
# synchronisers, and are timed here like trim and start so that no
# synchroniser input is left unconstrained.
set ref_inputs  [get_ports {rst_n trim start update amp_high amp_low}]
set ref_outputs [get_ports {bank[*] code[*] done miss amp[*]}]

set_input_delay  -clock clk_ref -max [expr {0.25 * $ref_period}] $ref_inputs
set_input_delay  -clock clk_ref -min 0.0                         $ref_inputs
set_output_delay -clock clk_ref -max [expr {0.25 * $ref_period}] $ref_outputs
set_output_delay -clock clk_ref -min 0.0                         $ref_outputs

# The fuses are static once the part is powered and go unregistered into the
# bank multiplexer, so no path from them is timed. The input delay only marks
# the ports as constrained.
set_input_delay -clock clk_ref 0.0 [get_ports {fuse[*]}]
set_false_path -from [get_ports {fuse[*]}]

# EN comes from the power controller with no relation to clk_ref. It clears
# the awake flop asynchronously, and a two-flop synchroniser follows it.
set_input_delay -clock clk_ref 0.0 [get_ports en]
set_false_path -from [get_ports en]

# ------------------------------------------------------------------------------
#  Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
