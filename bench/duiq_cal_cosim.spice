* ==============================================================================
* duiq_cal_cosim.spice : calibration logic co-simulated in ngspice
* ==============================================================================

.subckt duiq_cal_cosim clk rst_n start early cal launch_en trim0 trim1 trim2
+ trim3 trim4 trim5 trim6 done saturated gclk vdd_logic vss

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------
Xgate_enable  start busy vss vss vdd_logic vdd_logic gate_enable
+             sky130_fd_sc_hd__or2_1
Xgate         clk gate_enable vss vss vdd_logic vdd_logic gclk
+             sky130_fd_sc_hd__dlclkp_1

* ------------------------------------------------------------------------------
* Input buffers and bridges
* ------------------------------------------------------------------------------
Xin_clk       gclk   vss vss vdd_logic vdd_logic clk_in    sky130_fd_sc_hd__buf_1
Xin_rst_n     rst_n  vss vss vdd_logic vdd_logic rst_n_in  sky130_fd_sc_hd__buf_1
Xin_start     start  vss vss vdd_logic vdd_logic start_in  sky130_fd_sc_hd__buf_1
Xin_early     early  vss vss vdd_logic vdd_logic early_in  sky130_fd_sc_hd__buf_1

Ain_bridge    [early_in start_in rst_n_in clk_in]
+             [early_d start_d rst_n_d clk_d] bridge_in

.model bridge_in adc_bridge (in_low={vdd_logic/2} in_high={vdd_logic/2}
+                            rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Both node lists run from the most significant bit of the Verilog vector.
Alogic        [early_d start_d rst_n_d clk_d]
+             [busy_d saturated_d done_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d
+              trim0_d launch_en_d cal_d] duiq_cal_logic

.model duiq_cal_logic d_cosim (simulation="ivlng"
+                              sim_args=["$ROOT/build/duiq_cal.vvp"]
+                              delay=10p)

* ------------------------------------------------------------------------------
* Output bridges and drivers
* ------------------------------------------------------------------------------
Aout_bridge   [cal_d launch_en_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+              trim6_d done_d saturated_d busy_d]
+             [cal_out launch_en_out trim0_out trim1_out trim2_out trim3_out
+              trim4_out trim5_out trim6_out done_out saturated_out busy_out] bridge_out

.model bridge_out dac_bridge (out_low=0 out_high={vdd_logic}
+                             out_undef={vdd_logic/2} t_rise=10p t_fall=10p)

Xout_cal       cal_out       vss vss vdd_logic vdd_logic cal       sky130_fd_sc_hd__buf_2
Xout_launch_en launch_en_out vss vss vdd_logic vdd_logic launch_en sky130_fd_sc_hd__buf_2
Xout_trim0     trim0_out     vss vss vdd_logic vdd_logic trim0     sky130_fd_sc_hd__buf_2
Xout_trim1     trim1_out     vss vss vdd_logic vdd_logic trim1     sky130_fd_sc_hd__buf_2
Xout_trim2     trim2_out     vss vss vdd_logic vdd_logic trim2     sky130_fd_sc_hd__buf_2
Xout_trim3     trim3_out     vss vss vdd_logic vdd_logic trim3     sky130_fd_sc_hd__buf_2
Xout_trim4     trim4_out     vss vss vdd_logic vdd_logic trim4     sky130_fd_sc_hd__buf_2
Xout_trim5     trim5_out     vss vss vdd_logic vdd_logic trim5     sky130_fd_sc_hd__buf_2
Xout_trim6     trim6_out     vss vss vdd_logic vdd_logic trim6     sky130_fd_sc_hd__buf_2
Xout_done      done_out      vss vss vdd_logic vdd_logic done      sky130_fd_sc_hd__buf_2
Xout_saturated saturated_out vss vss vdd_logic vdd_logic saturated sky130_fd_sc_hd__buf_2
Xout_busy      busy_out      vss vss vdd_logic vdd_logic busy      sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_gate_enable    gate_enable    vss 0.5f
Cw_gclk           gclk           vss 2f
Cw_clk_in         clk_in         vss 1f
Cw_rst_n_in       rst_n_in       vss 1f
Cw_start_in       start_in       vss 1f
Cw_early_in       early_in       vss 1f
Cw_cal_out        cal_out        vss 1f
Cw_launch_en_out  launch_en_out  vss 1f
Cw_trim0_out      trim0_out      vss 1f
Cw_trim1_out      trim1_out      vss 1f
Cw_trim2_out      trim2_out      vss 1f
Cw_trim3_out      trim3_out      vss 1f
Cw_trim4_out      trim4_out      vss 1f
Cw_trim5_out      trim5_out      vss 1f
Cw_trim6_out      trim6_out      vss 1f
Cw_done_out       done_out       vss 1f
Cw_saturated_out  saturated_out  vss 1f
Cw_busy_out       busy_out       vss 1f

.ends duiq_cal_cosim
