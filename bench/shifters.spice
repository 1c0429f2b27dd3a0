* shifters : duiq_lsup, duiq_lsdown and duiq_output from power-up
* ==============================================================================
* shifters.spice : level shifter and count output testbench
* ==============================================================================

.include ../design/duiq_lsup.spice
.include ../design/duiq_lsdown.spice
.include ../design/duiq_output.spice

.param vdd=3.3 vdd_logic=1.8

* ==============================================================================
* Supplies
* ==============================================================================

* vdd comes up first, so the up shifter is seen with vdd_logic absent
Vvss  vss      0 0
Vvdd  vdd      0 pwl(0 0 10n {vdd})
Vup   vdd_up   0 pwl(0 0 10n {vdd})
Vlgc  vdd_lgc  0 pwl(0 0 30n 0 40n {vdd_logic})

* ==============================================================================
* Up shifter
* ==============================================================================

* 250 MHz from 60 ns to 100 ns, low until 130 ns, then high
Vclk  clk_a    0     pulse(0 {vdd_logic} 60n 80p 80p 1.92n 4n 10)
Vhold clk_src  clk_a pwl(0 0 130n 0 130.08n {vdd_logic})
Rclk  clk_src  clk   500
Xbuf  clk vss vss vdd_lgc vdd_lgc up_in sky130_fd_sc_hd__buf_2

Xup   up_in up_out vdd_lgc vdd_up vss duiq_lsup

* thick-oxide clock loads
XLP1  up_ld1 up_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=1.0 as=1.0 pd=5.0 ps=5.0
XLN1  up_ld1 up_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3.0 ps=3.0
XLP2  up_ld2 up_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=1.0 as=1.0 pd=5.0 ps=5.0
XLN2  up_ld2 up_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3.0 ps=3.0

* ==============================================================================
* Down shifter
* ==============================================================================

Vdn   dn_src   0 pwl(0 0 80n 0 80.08n {vdd} 90n {vdd} 90.08n 0)
Rdn   dn_src   dn_in 1k
Xdn   dn_in dn_out vdd_lgc vss duiq_lsdown
Xdnld dn_out vss vss vdd_lgc vdd_lgc dn_ld sky130_fd_sc_hd__buf_1

* ==============================================================================
* Count output
* ==============================================================================

* one event at 115 ns, a second one at 140 ns while cal33 is high
Vsch  sch_src  0 pwl(0 0 10n {vdd} 115n {vdd} 115.08n 0 119.5n 0 119.58n {vdd}
+                    140n {vdd} 140.08n 0 144.5n 0 144.58n {vdd})
Rsch  sch_src  sch 1k
Vcal  cal_src  0 pwl(0 0 135n 0 135.08n {vdd} 160n {vdd} 160.08n 0)
Rcal  cal_src  cal33 1k
Xout  sch cal33 count vdd_lgc vdd vss duiq_output
Xcnld count vss vss vdd_lgc vdd_lgc count_ld sky130_fd_sc_hd__buf_1

* ==============================================================================
* Measures
* ==============================================================================

.tran 10p 170n

.meas tran lsup_unpowered_v find v(up_out) at=28n
.meas tran t_up_rise trig v(up_in) val='vdd_logic/2' td=55n rise=5 targ v(up_out) val='vdd/2' td=55n rise=5
.meas tran t_up_fall trig v(up_in) val='vdd_logic/2' td=55n fall=5 targ v(up_out) val='vdd/2' td=55n fall=5
.meas tran t_up_high trig v(up_out) val='vdd/2' td=55n rise=5 targ v(up_out) val='vdd/2' td=55n fall=5
.meas tran i_up_low  avg i(Vup) from=110n to=128n
.meas tran i_up_high avg i(Vup) from=150n to=168n
.meas tran t_dn_rise trig v(dn_in) val='vdd/2' td=50n rise=1 targ v(dn_out) val='vdd_logic/2' td=50n rise=1
.meas tran t_dn_fall trig v(dn_in) val='vdd/2' td=50n fall=1 targ v(dn_out) val='vdd_logic/2' td=50n fall=1
.meas tran t_count trig v(count) val='vdd_logic/2' td=50n rise=1 targ v(count) val='vdd_logic/2' td=50n fall=1
.meas tran count_cal_v max v(count) from=135n to=165n

.meas tran lsup_rise_ns   param='t_up_rise*1e9'
.meas tran lsup_fall_ns   param='t_up_fall*1e9'
.meas tran lsup_duty_pct  param='t_up_high/4n*100'
.meas tran lsup_static_ua param='max(abs(i_up_low), abs(i_up_high))*1e6'
.meas tran lsdown_rise_ns param='t_dn_rise*1e9'
.meas tran lsdown_fall_ns param='t_dn_fall*1e9'
.meas tran count_width_ns param='t_count*1e9'

.save v(up_in) v(up_out) v(dn_in) v(dn_out) v(count) i(Vup)

.control
set num_threads=1
.endc

.end
