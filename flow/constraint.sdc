# ==============================================================================
# constraint.sdc : 250 MHz timing of duiq_cal
# ==============================================================================

current_design duiq_cal

set period       4.0
set inputs_sync  [get_ports early]
set inputs_async [get_ports {start rst_n}]
set outputs      [all_outputs]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# clk comes from the kit clock gate that duiq_cal enables.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1    -pin X    [concat $inputs_sync $inputs_async]
set_load 0.010 $outputs

# ------------------------------------------------------------------------------
# Front end ports
# ------------------------------------------------------------------------------
# The front end clocks its flops through its own clock gate and a duiq_lsup,
# about as late as this block's tree, so port delays count from the tree's
# mean arrival.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# early leaves the front end's sample flop on a rising edge and passes
# duiq_lsdown. The capture flop reads it on the next rising edge.
set_input_delay {*}$outside -max 2.0 $inputs_sync
set_input_delay {*}$outside -min 0.3 $inputs_sync

# The outputs leave falling-edge registers and are read by the front end on the
# next rising edge, after a duiq_lsup. The budget covers the front end's setup
# time, the shifter's rising and falling delays and the difference between the
# two clock paths.
set_output_delay {*}$outside -max 0.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# start passes the synchroniser, which it also clears, and rst_n is released
# while the clock gate is closed. Both keep a bound on their delay and have no
# hold or removal check.
set_input_delay {*}$outside 0.0 $inputs_async
set_max_delay 2.0 -ignore_clock_latency -from $inputs_async
set_false_path -hold -from $inputs_async
