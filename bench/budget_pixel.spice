* ==============================================================================
* budget_pixel.spice : pixel fixture with a sensed supply a block
* ==============================================================================

.include spad.spice
.include ../design/duiq_core.spice
.include ../design/duiq_holdoff.spice
.include ../design/duiq_calfront.spice
.include ../design/duiq_lsup.spice
.include ../design/duiq_lsdown.spice
.include ../design/duiq_output.spice

* ------------------------------------------------------------------------------
* Supplies, logic first
* ------------------------------------------------------------------------------
Vlogic    logic_src   0 PWL(0 0 0.5n 0 2.5n {vdd_logic})
Rlogic    logic_src   vdd_logic 0.5
Vsupply   supply_src  0 PWL(0 0 3n 0 5n {vdd})
Rsupply   supply_src  vdd 0.5
Vcathode  cathode     0 PWL(0 0 5n 0 8n 18)

* The input drivers and output loads stand for the calibration logic and the
* next stage, so they draw from a supply of their own that no block row reads.
Vbench    bench_logic 0 PWL(0 0 0.5n 0 2.5n {vdd_logic})

* ------------------------------------------------------------------------------
* Block supply sensors
* ------------------------------------------------------------------------------
Vcore33      vdd       core33      0
Vholdoff33   vdd       holdoff33   0
Vcalfront33  vdd       calfront33  0
Vshift33     vdd       shift33     0
Voutput33    vdd       output33    0
Vshift18     vdd_logic shift18     0
Voutput18    vdd_logic output18    0
Vlogic18     vdd_logic logic18     0

* Current leaving the core's anode pin, so the positive part is M_Q's
Vanode       anode     anode_core  0

* ------------------------------------------------------------------------------
* SPAD
* ------------------------------------------------------------------------------
Xspad     anode cathode trig iav spad

* ------------------------------------------------------------------------------
* Clock gates
* ------------------------------------------------------------------------------
* The calibration logic's own gate sees the free-running clock and stays
* closed, and the pixel's gate takes its output, as after calibration.
Vclock       clock_src 0 PULSE(0 {vdd_logic} 0.95n 50p 50p 1.95n 4n)
Rclock       clock_src clk 200
Xlogic_gate  clk gate_enable 0 0 logic18 logic18 logic_gclk sky130_fd_sc_hd__dlclkp_1
Xclock_gate  logic_gclk cal 0 0 logic18 logic18 gclk sky130_fd_sc_hd__dlclkp_1

* ------------------------------------------------------------------------------
* Up-shifters
* ------------------------------------------------------------------------------
Xup_clk      gclk      clk33       shift18 shift33 0 duiq_lsup
Xup_cal      cal       cal33       shift18 shift33 0 duiq_lsup
Xup_launch   launch_en launch_en33 shift18 shift33 0 duiq_lsup
Xup_trim0    trim0     trim33_0    shift18 shift33 0 duiq_lsup
Xup_trim1    trim1     trim33_1    shift18 shift33 0 duiq_lsup
Xup_trim2    trim2     trim33_2    shift18 shift33 0 duiq_lsup
Xup_trim3    trim3     trim33_3    shift18 shift33 0 duiq_lsup
Xup_trim4    trim4     trim33_4    shift18 shift33 0 duiq_lsup
Xup_trim5    trim5     trim33_5    shift18 shift33 0 duiq_lsup
Xup_trim6    trim6     trim33_6    shift18 shift33 0 duiq_lsup

* ------------------------------------------------------------------------------
* Timing path
* ------------------------------------------------------------------------------
Xcore        anode_core sch sch_int dly rst cal33 core33 0 duiq_core
Xcalfront    sch clk33 launch_en33 cal33 rst sch_int early33 calfront33 0 duiq_calfront
Xholdoff     sch_int dly trim33_0 trim33_1 trim33_2 trim33_3 trim33_4 trim33_5
+            trim33_6 holdoff33 0 duiq_holdoff

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Xoutput      sch cal33 count output18 output33 0 duiq_output
Xdown_early  early33 early shift18 0 duiq_lsdown

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* As in the front end. The anode's lies on the SPAD side of the sensor, so
* that its charge counts as recharge.
Cw_anode       anode       0 5f
Cw_gclk        gclk        0 1f
Cw_clk33       clk33       0 3f
Cw_cal33       cal33       0 3f
Cw_launch_en33 launch_en33 0 2f
Cw_trim33_0    trim33_0    0 1f
Cw_trim33_1    trim33_1    0 1f
Cw_trim33_2    trim33_2    0 1f
Cw_trim33_3    trim33_3    0 1f
Cw_trim33_4    trim33_4    0 1f
Cw_trim33_5    trim33_5    0 1f
Cw_trim33_6    trim33_6    0 1f
Cw_sch         sch         0 3f
Cw_sch_int     sch_int     0 3f
Cw_dly         dly         0 2f
Cw_rst         rst         0 2f
Cw_early33     early33     0 2f

* ------------------------------------------------------------------------------
* Static logic inputs
* ------------------------------------------------------------------------------
* Bits are plain parameters because ngspice pastes a braced expression into a
* B source without parentheses.
.param trim_bit0 = {code - 2*floor(code/2)}
.param trim_bit1 = {floor(code/2) - 2*floor(code/4)}
.param trim_bit2 = {floor(code/4) - 2*floor(code/8)}
.param trim_bit3 = {floor(code/8) - 2*floor(code/16)}
.param trim_bit4 = {floor(code/16) - 2*floor(code/32)}
.param trim_bit5 = {floor(code/32) - 2*floor(code/64)}
.param trim_bit6 = {floor(code/64) - 2*floor(code/128)}
Bbit0     bit0_src 0 V = v(bench_logic) * {trim_bit0}
Bbit1     bit1_src 0 V = v(bench_logic) * {trim_bit1}
Bbit2     bit2_src 0 V = v(bench_logic) * {trim_bit2}
Bbit3     bit3_src 0 V = v(bench_logic) * {trim_bit3}
Bbit4     bit4_src 0 V = v(bench_logic) * {trim_bit4}
Bbit5     bit5_src 0 V = v(bench_logic) * {trim_bit5}
Bbit6     bit6_src 0 V = v(bench_logic) * {trim_bit6}
Rbit0     bit0_src bit0 1k
Rbit1     bit1_src bit1 1k
Rbit2     bit2_src bit2 1k
Rbit3     bit3_src bit3 1k
Rbit4     bit4_src bit4 1k
Rbit5     bit5_src bit5 1k
Rbit6     bit6_src bit6 1k
Xdrive0   bit0 0 0 bench_logic bench_logic trim0 sky130_fd_sc_hd__buf_2
Xdrive1   bit1 0 0 bench_logic bench_logic trim1 sky130_fd_sc_hd__buf_2
Xdrive2   bit2 0 0 bench_logic bench_logic trim2 sky130_fd_sc_hd__buf_2
Xdrive3   bit3 0 0 bench_logic bench_logic trim3 sky130_fd_sc_hd__buf_2
Xdrive4   bit4 0 0 bench_logic bench_logic trim4 sky130_fd_sc_hd__buf_2
Xdrive5   bit5 0 0 bench_logic bench_logic trim5 sky130_fd_sc_hd__buf_2
Xdrive6   bit6 0 0 bench_logic bench_logic trim6 sky130_fd_sc_hd__buf_2

Rcal_low     cal_in    0 1k
Rlaunch      launch_in 0 1k
Renable      enable_in 0 1k
Xdrive_cal    cal_in    0 0 bench_logic bench_logic cal         sky130_fd_sc_hd__buf_2
Xdrive_launch launch_in 0 0 bench_logic bench_logic launch_en   sky130_fd_sc_hd__buf_2
Xdrive_enable enable_in 0 0 bench_logic bench_logic gate_enable sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
Xload_count  count 0 0 bench_logic bench_logic count_load sky130_fd_sc_hd__buf_1
Xload_early  early 0 0 bench_logic bench_logic early_load sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Photon and code readout
* ------------------------------------------------------------------------------
Vtrig     trig       0 PWL(0 0 82n 0 82.05n 1 82.15n 1 82.2n 0)
Vcode     code_value 0 {code}
