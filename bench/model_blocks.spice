* hold-off line bit weights and shifter delays for the model's fit
* ==============================================================================
* model_blocks.spice : line bit weights and shifter delays
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8

* ==============================================================================
* Supplies
* ==============================================================================
Vvdd    vdd    0 pwl(0 0 10n {vdd})
Vlogic  vdd_logic 0 pwl(0 0 10n {vdd_logic})

* ==============================================================================
* Hold-off line at one code, driven as by the mux and loaded as by the reset gate
* ==============================================================================
.subckt line_case src out vdd b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
Vt0 t0 0 pwl(0 0 10n {vdd*b0})
Vt1 t1 0 pwl(0 0 10n {vdd*b1})
Vt2 t2 0 pwl(0 0 10n {vdd*b2})
Vt3 t3 0 pwl(0 0 10n {vdd*b3})
Vt4 t4 0 pwl(0 0 10n {vdd*b4})
Vt5 t5 0 pwl(0 0 10n {vdd*b5})
Vt6 t6 0 pwl(0 0 10n {vdd*b6})
Rt0 t0 trim0 2k
Rt1 t1 trim1 2k
Rt2 t2 trim2 2k
Rt3 t3 trim3 2k
Rt4 t4 trim4 2k
Rt5 t5 trim5 2k
Rt6 t6 trim6 2k
Rsrc src drive 1k
XMDP in   drive vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDN in   drive 0    0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMLP inb  in    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3 ps=3
XMLN inb  in    0    0   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XDUT in   out   trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 duiq_holdoff
XMGP gate out   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMGN gate out   nand 0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMGS nand vdd   0    0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends line_case

Vsrc src 0 pwl(0 0 40n 0 40.08n {vdd} 60n {vdd} 60.08n 0)
Xline0    src line_out0    vdd line_case
Xline1    src line_out1    vdd line_case b0=1
Xline2    src line_out2    vdd line_case b1=1
Xline4    src line_out4    vdd line_case b2=1
Xline8    src line_out8    vdd line_case b3=1
Xline16   src line_out16   vdd line_case b4=1
Xline32   src line_out32   vdd line_case b5=1
Xline64   src line_out64   vdd line_case b6=1
Xline127  src line_out127  vdd line_case b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1

* ==============================================================================
* Level shifters, loaded as in the front end
* ==============================================================================
Vup_src   up_src   0 pwl(0 0 30n 0 30.08n {vdd_logic} 50n {vdd_logic} 50.08n 0)
Rup       up_src   up_in 500
Xup       up_in    up_out vdd_logic vdd 0 duiq_lsup
XMUP      up_outb  up_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUN      up_outb  up_out 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
Cup       up_out   0 3f

Vdown_src down_src 0 pwl(0 0 30n 0 30.08n {vdd} 50n {vdd} 50.08n 0)
Rdown     down_src down_in 500
Xdown     down_in  down_out vdd_logic 0 duiq_lsdown
Xdown_load down_out 0 0 vdd_logic vdd_logic down_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(src) v(line_out0) v(line_out1) v(line_out2) v(line_out4) v(line_out8) v(line_out16)
+ v(line_out32) v(line_out64) v(line_out127) v(xline0.in) v(xline1.in) v(xline2.in) v(xline4.in)
+ v(xline8.in) v(xline16.in) v(xline32.in) v(xline64.in) v(xline127.in) v(vdd) v(vdd_logic)
+ v(up_in) v(up_out) v(down_in) v(down_out)
tran 5p 70n
meas tran vdd_final find v(vdd) at=25n
meas tran logic_final find v(vdd_logic) at=25n
let half = vdd_final/2
let logic_half = logic_final/2
meas tran line0 trig v(xline0.in) val=$&half td=35n fall=1 targ v(line_out0) val=$&half rise=1
meas tran line1 trig v(xline1.in) val=$&half td=35n fall=1 targ v(line_out1) val=$&half rise=1
meas tran line2 trig v(xline2.in) val=$&half td=35n fall=1 targ v(line_out2) val=$&half rise=1
meas tran line4 trig v(xline4.in) val=$&half td=35n fall=1 targ v(line_out4) val=$&half rise=1
meas tran line8 trig v(xline8.in) val=$&half td=35n fall=1 targ v(line_out8) val=$&half rise=1
meas tran line16 trig v(xline16.in) val=$&half td=35n fall=1 targ v(line_out16) val=$&half rise=1
meas tran line32 trig v(xline32.in) val=$&half td=35n fall=1 targ v(line_out32) val=$&half rise=1
meas tran line64 trig v(xline64.in) val=$&half td=35n fall=1 targ v(line_out64) val=$&half rise=1
meas tran line127 trig v(xline127.in) val=$&half td=35n fall=1 targ v(line_out127) val=$&half rise=1
meas tran shift_up trig v(up_in) val=$&logic_half td=25n rise=1 targ v(up_out) val=$&half rise=1
meas tran shift_down trig v(down_in) val=$&half td=25n rise=1 targ v(down_out) val=$&logic_half rise=1
let line0_ns = line0*1e9
let line1_ns = line1*1e9
let line2_ns = line2*1e9
let line4_ns = line4*1e9
let line8_ns = line8*1e9
let line16_ns = line16*1e9
let line32_ns = line32*1e9
let line64_ns = line64*1e9
let line127_ns = line127*1e9
let shift_up_ns = shift_up*1e9
let shift_down_ns = shift_down*1e9
print line0_ns line1_ns line2_ns line4_ns line8_ns line16_ns line32_ns line64_ns line127_ns
print shift_up_ns shift_down_ns
.endc
