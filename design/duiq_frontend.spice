* ==============================================================================
* duiq_frontend.spice : pixel front end, blocks and crossings
* ==============================================================================

.include duiq_core.spice
.include duiq_holdoff.spice
.include duiq_calfront.spice
.include duiq_lsup.spice
.include duiq_lsdown.spice
.include duiq_output.spice

.subckt duiq_frontend anode count clk cal launch_en trim0 trim1 trim2 trim3
+ trim4 trim5 trim6 early vdd vdd_logic vss

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------
Xclock_gate  clk cal vss vss vdd_logic vdd_logic gclk sky130_fd_sc_hd__dlclkp_1

* ------------------------------------------------------------------------------
* Up-shifters
* ------------------------------------------------------------------------------
Xup_clk      gclk      clk33       vdd_logic vdd vss duiq_lsup
Xup_cal      cal       cal33       vdd_logic vdd vss duiq_lsup
Xup_launch   launch_en launch_en33 vdd_logic vdd vss duiq_lsup
Xup_trim0    trim0     trim33_0    vdd_logic vdd vss duiq_lsup
Xup_trim1    trim1     trim33_1    vdd_logic vdd vss duiq_lsup
Xup_trim2    trim2     trim33_2    vdd_logic vdd vss duiq_lsup
Xup_trim3    trim3     trim33_3    vdd_logic vdd vss duiq_lsup
Xup_trim4    trim4     trim33_4    vdd_logic vdd vss duiq_lsup
Xup_trim5    trim5     trim33_5    vdd_logic vdd vss duiq_lsup
Xup_trim6    trim6     trim33_6    vdd_logic vdd vss duiq_lsup

* ------------------------------------------------------------------------------
* Timing path
* ------------------------------------------------------------------------------
Xcore        anode sch sch_int dly rst cal33 vdd vss duiq_core
Xcalfront    sch clk33 launch_en33 cal33 rst sch_int early33 vdd vss duiq_calfront
Xholdoff     sch_int dly trim33_0 trim33_1 trim33_2 trim33_3 trim33_4 trim33_5
+            trim33_6 vdd vss duiq_holdoff

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Xoutput      sch cal33 count vdd_logic vdd vss duiq_output
Xdown_early  early33 early vdd_logic vss duiq_lsdown

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* The 3.3 V nets run about 20 um across the pixel, the trim bus about 10 um.
Cw_anode       anode       vss 5f
Cw_gclk        gclk        vss 1f
Cw_clk33       clk33       vss 3f
Cw_cal33       cal33       vss 3f
Cw_launch_en33 launch_en33 vss 2f
Cw_trim33_0    trim33_0    vss 1f
Cw_trim33_1    trim33_1    vss 1f
Cw_trim33_2    trim33_2    vss 1f
Cw_trim33_3    trim33_3    vss 1f
Cw_trim33_4    trim33_4    vss 1f
Cw_trim33_5    trim33_5    vss 1f
Cw_trim33_6    trim33_6    vss 1f
Cw_sch         sch         vss 3f
Cw_sch_int     sch_int     vss 3f
Cw_dly         dly         vss 2f
Cw_rst         rst         vss 2f
Cw_early33     early33     vss 2f

.ends duiq_frontend
