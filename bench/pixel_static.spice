* ==============================================================================
* pixel_static.spice : pixel fixture with a fixed trim code
* ==============================================================================

.include spad.spice
.include ../design/duiq_frontend.spice

* ------------------------------------------------------------------------------
* Supplies, logic first
* ------------------------------------------------------------------------------
Vlogic    logic_src   0 PWL(0 0 0.5n 0 2.5n {vdd_logic})
Rlogic    logic_src   vdd_logic 0.5
Vsupply   supply_src  0 PWL(0 0 3n 0 5n {vdd})
Rsupply   supply_src  vdd 0.5
Vcathode  cathode     0 PWL(0 0 5n 0 8n 18)

* ------------------------------------------------------------------------------
* SPAD and pixel
* ------------------------------------------------------------------------------
Xspad     anode cathode trig iav spad
Xpixel    anode count clk cal launch_en trim0 trim1 trim2 trim3 trim4 trim5
+         trim6 early vdd vdd_logic 0 duiq_frontend

* ------------------------------------------------------------------------------
* Static logic inputs
* ------------------------------------------------------------------------------
* Each code bit follows vdd_logic through 1 kOhm into a kit buffer, as the
* calibration logic's output drivers would hold it. The bits are plain
* parameters because ngspice pastes a braced expression into a B source
* without parentheses.
.param trim_bit0 = {code - 2*floor(code/2)}
.param trim_bit1 = {floor(code/2) - 2*floor(code/4)}
.param trim_bit2 = {floor(code/4) - 2*floor(code/8)}
.param trim_bit3 = {floor(code/8) - 2*floor(code/16)}
.param trim_bit4 = {floor(code/16) - 2*floor(code/32)}
.param trim_bit5 = {floor(code/32) - 2*floor(code/64)}
.param trim_bit6 = {floor(code/64) - 2*floor(code/128)}
Bbit0     bit0_src 0 V = v(vdd_logic) * {trim_bit0}
Bbit1     bit1_src 0 V = v(vdd_logic) * {trim_bit1}
Bbit2     bit2_src 0 V = v(vdd_logic) * {trim_bit2}
Bbit3     bit3_src 0 V = v(vdd_logic) * {trim_bit3}
Bbit4     bit4_src 0 V = v(vdd_logic) * {trim_bit4}
Bbit5     bit5_src 0 V = v(vdd_logic) * {trim_bit5}
Bbit6     bit6_src 0 V = v(vdd_logic) * {trim_bit6}
Rbit0     bit0_src bit0 1k
Rbit1     bit1_src bit1 1k
Rbit2     bit2_src bit2 1k
Rbit3     bit3_src bit3 1k
Rbit4     bit4_src bit4 1k
Rbit5     bit5_src bit5 1k
Rbit6     bit6_src bit6 1k
Xdrive0   bit0 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_2
Xdrive1   bit1 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_2
Xdrive2   bit2 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_2
Xdrive3   bit3 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_2
Xdrive4   bit4 0 0 vdd_logic vdd_logic trim4 sky130_fd_sc_hd__buf_2
Xdrive5   bit5 0 0 vdd_logic vdd_logic trim5 sky130_fd_sc_hd__buf_2
Xdrive6   bit6 0 0 vdd_logic vdd_logic trim6 sky130_fd_sc_hd__buf_2

Rclk_low  clk_in    0 1k
Rcal_low  cal_in    0 1k
Rlaunch   launch_in 0 1k
Xdrive_clk    clk_in    0 0 vdd_logic vdd_logic clk       sky130_fd_sc_hd__buf_2
Xdrive_cal    cal_in    0 0 vdd_logic vdd_logic cal       sky130_fd_sc_hd__buf_2
Xdrive_launch launch_in 0 0 vdd_logic vdd_logic launch_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
Xload_count  count 0 0 vdd_logic vdd_logic count_load sky130_fd_sc_hd__buf_1
Xload_early  early 0 0 vdd_logic vdd_logic early_load sky130_fd_sc_hd__buf_1
