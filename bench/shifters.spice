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

* Events start at 115, 140, 175 and 195 ns. cal33 is high from 135 to 160 ns
* (second event blocked), rises 0.2 ns after sch falls at 175 ns (full pulse
* expected) and falls while sch is low at 197 ns (no pulse expected).
Vsch  sch_src  0 pwl(0 0 10n {vdd} 115n {vdd} 115.08n 0 119.5n 0 119.58n {vdd}
+                    140n {vdd} 140.08n 0 144.5n 0 144.58n {vdd}
+                    175n {vdd} 175.08n 0 179.5n 0 179.58n {vdd}
+                    195n {vdd} 195.08n 0 199.5n 0 199.58n {vdd})
Rsch  sch_src  sch 1k
Vcal  cal_src  0 pwl(0 0 135n 0 135.08n {vdd} 160n {vdd} 160.08n 0
+                    175.2n 0 175.28n {vdd} 185n {vdd} 185.08n 0
+                    190n 0 190.08n {vdd} 197n {vdd} 197.08n 0)
Rcal  cal_src  cal33 1k
Xout  sch cal33 count vdd_lgc vdd vss duiq_output
Xcnld count vss vss vdd_lgc vdd_lgc count_ld sky130_fd_sc_hd__buf_1

* ==============================================================================
* Count output driven as in the front end
* ==============================================================================

* The same events reach sch through an inverter sized as the Schmitt output
* stage, and cal through a kit buffer and duiq_lsup. Each cal edge leaves its
* source about 0.3 ns ahead of the cal33 edge that it stands for, the delay of
* the buffer and shifter.
Vevt  evt_src  0 pwl(0 0 115n 0 115.08n {vdd} 119.5n {vdd} 119.58n 0
+                    140n 0 140.08n {vdd} 144.5n {vdd} 144.58n 0
+                    175n 0 175.08n {vdd} 179.5n {vdd} 179.58n 0
+                    195n 0 195.08n {vdd} 199.5n {vdd} 199.58n 0)
Revt  evt_src  evt 1k
XFSP  sch_fe   evt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=2    as=2    pd=9 ps=9
XFSN  sch_fe   evt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
Cw_sch_fe   sch_fe   vss 3f

Vcfe  cfe_src  0 pwl(0 0 134.7n 0 134.78n {vdd_logic} 159.7n {vdd_logic} 159.78n 0
+                    174.9n 0 174.98n {vdd_logic} 184.7n {vdd_logic} 184.78n 0
+                    189.7n 0 189.78n {vdd_logic} 196.7n {vdd_logic} 196.78n 0)
Rcfe  cfe_src  cfe 500
Xcfbf cfe vss vss vdd_lgc vdd_lgc cal_fe sky130_fd_sc_hd__buf_2
Xcfup cal_fe cal33_fe vdd_lgc vdd vss duiq_lsup
Cw_cal33_fe cal33_fe vss 3f

Xout_fe  sch_fe cal33_fe count_fe vdd_lgc vdd vss duiq_output
Xcnld_fe count_fe vss vss vdd_lgc vdd_lgc count_fe_ld sky130_fd_sc_hd__buf_1

* ==============================================================================
* Pulse probes
* ==============================================================================

* Time spent above half of vdd_logic, so a swallowed, cut or added pulse shows
* in its window instead of moving a trigger to the next edge.
Bcount_high    count_high    0 V = 0.5*(1+tanh((v(count)-({vdd_logic}/2))/0.01))
Bcount_fe_high count_fe_high 0 V = 0.5*(1+tanh((v(count_fe)-({vdd_logic}/2))/0.01))

* ==============================================================================
* Measures
* ==============================================================================

.tran 10p 215n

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
.meas tran t_skew trig v(sch) val='vdd/2' td=170n fall=1 targ v(cal33) val='vdd/2' td=170n rise=1
.meas tran t_start integ v(count_high) from=174n to=188n
.meas tran t_end integ v(count_high) from=188n to=212n
.meas tran t_fe_count trig v(count_fe) val='vdd_logic/2' td=50n rise=1 targ v(count_fe) val='vdd_logic/2' td=50n fall=1
.meas tran fe_count_cal_v max v(count_fe) from=135n to=165n
.meas tran t_fe_skew trig v(sch_fe) val='vdd/2' td=170n fall=1 targ v(cal33_fe) val='vdd/2' td=170n rise=1
.meas tran t_fe_start integ v(count_fe_high) from=174n to=188n
.meas tran t_fe_end integ v(count_fe_high) from=188n to=212n

.meas tran lsup_rise_ns          param='t_up_rise*1e9'
.meas tran lsup_fall_ns          param='t_up_fall*1e9'
.meas tran lsup_duty_pct         param='t_up_high/4n*100'
.meas tran lsup_static_ua        param='max(abs(i_up_low), abs(i_up_high))*1e6'
.meas tran lsdown_rise_ns        param='t_dn_rise*1e9'
.meas tran lsdown_fall_ns        param='t_dn_fall*1e9'
.meas tran count_width_ns        param='t_count*1e9'
.meas tran cal_skew_ns           param='t_skew*1e9'
.meas tran cal_start_width_ns    param='t_start*1e9'
.meas tran cal_end_high_ns       param='t_end*1e9'
.meas tran fe_count_width_ns     param='t_fe_count*1e9'
.meas tran fe_cal_skew_ns        param='t_fe_skew*1e9'
.meas tran fe_cal_start_width_ns param='t_fe_start*1e9'
.meas tran fe_cal_end_high_ns    param='t_fe_end*1e9'

.save v(up_in) v(up_out) v(dn_in) v(dn_out) v(count) i(Vup) v(sch) v(cal33)
+ v(count_fe) v(sch_fe) v(cal33_fe) v(count_high) v(count_fe_high)

.control
set num_threads=1
.endc

.end
