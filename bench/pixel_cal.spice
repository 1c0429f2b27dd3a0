* ==============================================================================
* pixel_cal.spice : pixel fixture with co-simulated calibration
* ==============================================================================

.include spad.spice
.include ../design/duiq_frontend.spice
.include duiq_cal_cosim.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* logic_first = 1 ramps vdd_logic before vdd, 0 the other way round.
Vlogic    logic_src   0 PWL(0 0 {0.5n + 3n*(1-logic_first)} 0 {2.5n + 3n*(1-logic_first)} {vdd_logic})
Rlogic    logic_src   vdd_logic 0.5
Vsupply   supply_src  0 PWL(0 0 {0.5n + 3n*logic_first} 0 {2.5n + 3n*logic_first} {vdd})
Rsupply   supply_src  vdd 0.5
Vcathode  cathode     0 PWL(0 0 6n 0 9n 18)

* ------------------------------------------------------------------------------
* Clock, reset and start
* ------------------------------------------------------------------------------
Vclock    clock_src   0 PULSE(0 {vdd_logic} 0.95n 50p 50p 1.95n 4n)
Rclock    clock_src   clk 200
Vreset    reset_src   0 PWL(0 0 8n 0 8.1n {vdd_logic})
Rreset    reset_src   rst_n 1k
Vstart    start_src   0 PWL(0 0 10n 0 10.1n {vdd_logic} 34n {vdd_logic} 34.1n 0)
Rstart    start_src   start 1k

* ------------------------------------------------------------------------------
* SPAD, pixel and calibration logic
* ------------------------------------------------------------------------------
Xspad     anode cathode trig iav spad
* The pixel's clock gate takes the logic's gated clock, so that only the
* logic's gate sees the free-running clock once calibration is idle.
Xpixel    anode count gclk cal launch_en trim0 trim1 trim2 trim3 trim4 trim5
+         trim6 early vdd vdd_logic 0 duiq_frontend
Xcal      clk rst_n start early cal launch_en trim0 trim1 trim2 trim3 trim4
+         trim5 trim6 done saturated gclk vdd_logic 0 duiq_cal_cosim

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
Xload_count  count     0 0 vdd_logic vdd_logic count_load     sky130_fd_sc_hd__buf_1
Xload_done   done      0 0 vdd_logic vdd_logic done_load      sky130_fd_sc_hd__buf_1
Xload_sat    saturated 0 0 vdd_logic vdd_logic saturated_load sky130_fd_sc_hd__buf_1
