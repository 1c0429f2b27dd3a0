# ==============================================================================
# constraint.sdc : 250 MHz timing of duiq_cal
# ==============================================================================

current_design duiq_cal

set period       4.0
set inputs_sync  [get_ports early]
set inputs_async [get_ports {start rst_n}]
set outputs      [get_ports {cal launch_en trim[*] done saturated}]
set gate_enable  [get_ports busy]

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
set_load 0.010 [all_outputs]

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

# The outputs are read by the front end on the next rising edge, after a
# duiq_lsup, launch_en from a falling-edge register and the others from
# rising-edge ones. The budget covers the front end's setup time, the
# shifter's rising and falling delays and the difference between the two clock
# paths. cal and trim change on the edge at which the front end's flops sample,
# but those flops then read the level that cal33 forces, so there is no race.
set_output_delay {*}$outside -max 0.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Clock gate enable
# ------------------------------------------------------------------------------
# busy passes an or2_1 with start to the GATE of the dlclkp_1 ahead of clk,
# whose setup counts from the ungated rising edge, so the budget counts from
# the port's own edge: 0.51 ns OR, 0.39 ns setup and 0.30 ns CLK to GCLK at
# the slow view. The gate's delay alone exceeds its hold time.
set_output_delay -clock clk -max 1.2 $gate_enable
set_output_delay -clock clk -min 0.0 $gate_enable

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# start reaches only the first synchroniser flop, and rst_n is released while
# the clock gate is closed. Both keep a bound on their delay and have no hold
# or removal check.
set_input_delay {*}$outside 0.0 $inputs_async
set_max_delay 2.0 -ignore_clock_latency -from $inputs_async
set_false_path -hold -from $inputs_async
