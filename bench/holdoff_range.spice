* duiq_holdoff delay against trim code, recovery and idle current
* ==============================================================================
* holdoff_range.spice : hold-off delay against trim code
* ==============================================================================

.include ../design/duiq_holdoff.spice

.param vdd=3.3 vdd_logic=1.8
.param code=0
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* ==============================================================================
* Supplies
* ==============================================================================
Vvdd   vdd    0 pwl(0 0 10n {vdd})
Vdut   vdd    vdd_dut 0

* ==============================================================================
* Trim code at shifter levels
* ==============================================================================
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

* ==============================================================================
* Input driver, as the mux output
* ==============================================================================
Vsrc src 0 pwl(0 0 40n 0 40.08n {vdd} 60n {vdd} 60.08n 0)
Rsrc src drive 1k
XMDP in drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDN in drive 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* reset gate input of the core
XMLP inb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3 ps=3
XMLN inb in 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* ==============================================================================
* Device under test
* ==============================================================================
XDUT in out trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd_dut 0 duiq_holdoff

* ==============================================================================
* Load, as the NAND input of the reset gate
* ==============================================================================
XMGP gate  out vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMGN gate  out nand 0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMGS nand  vdd 0    0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

.control
set num_threads=1

* Each code is a fresh run from power-up, so the code never changes mid-event.
save v(in) v(out) v(vdd) i(Vdut)

* code 0
alterparam code=0
reset
tran 2p 80n 0 20p
let d = -1
let r = -1
let ia = -1
let ib = -1
meas tran vtop find v(vdd) at=30n
let half = vtop/2
meas tran d trig v(in) val=$&half td=35n fall=1 targ v(out) val=$&half rise=1
meas tran r trig v(in) val=$&half td=50n rise=1 targ v(out) val=$&half fall=1
meas tran ia avg i(Vdut) from=25n to=38n
meas tran ib avg i(Vdut) from=70n to=80n
set delay0 = $&d
set recovery0 = $&r
set idle0a = $&ia
set idle0b = $&ib

* code 1
alterparam code=1
reset
tran 2p 80n 0 20p
let d = -1
let r = -1
let ia = -1
let ib = -1
meas tran vtop find v(vdd) at=30n
let half = vtop/2
meas tran d trig v(in) val=$&half td=35n fall=1 targ v(out) val=$&half rise=1
meas tran r trig v(in) val=$&half td=50n rise=1 targ v(out) val=$&half fall=1
meas tran ia avg i(Vdut) from=25n to=38n
meas tran ib avg i(Vdut) from=70n to=80n
set delay1 = $&d
set recovery1 = $&r
set idle1a = $&ia
set idle1b = $&ib

* code 63
alterparam code=63
reset
tran 2p 80n 0 20p
let d = -1
let r = -1
let ia = -1
let ib = -1
meas tran vtop find v(vdd) at=30n
let half = vtop/2
meas tran d trig v(in) val=$&half td=35n fall=1 targ v(out) val=$&half rise=1
meas tran r trig v(in) val=$&half td=50n rise=1 targ v(out) val=$&half fall=1
meas tran ia avg i(Vdut) from=25n to=38n
meas tran ib avg i(Vdut) from=70n to=80n
set delay63 = $&d
set recovery63 = $&r
set idle63a = $&ia
set idle63b = $&ib

* code 64
alterparam code=64
reset
tran 2p 80n 0 20p
let d = -1
let r = -1
let ia = -1
let ib = -1
meas tran vtop find v(vdd) at=30n
let half = vtop/2
meas tran d trig v(in) val=$&half td=35n fall=1 targ v(out) val=$&half rise=1
meas tran r trig v(in) val=$&half td=50n rise=1 targ v(out) val=$&half fall=1
meas tran ia avg i(Vdut) from=25n to=38n
meas tran ib avg i(Vdut) from=70n to=80n
set delay64 = $&d
set recovery64 = $&r
set idle64a = $&ia
set idle64b = $&ib

* code 126
alterparam code=126
reset
tran 2p 80n 0 20p
let d = -1
let r = -1
let ia = -1
let ib = -1
meas tran vtop find v(vdd) at=30n
let half = vtop/2
meas tran d trig v(in) val=$&half td=35n fall=1 targ v(out) val=$&half rise=1
meas tran r trig v(in) val=$&half td=50n rise=1 targ v(out) val=$&half fall=1
meas tran ia avg i(Vdut) from=25n to=38n
meas tran ib avg i(Vdut) from=70n to=80n
set delay126 = $&d
set recovery126 = $&r
set idle126a = $&ia
set idle126b = $&ib

* code 127
alterparam code=127
reset
tran 2p 80n 0 20p
let d = -1
let r = -1
let ia = -1
let ib = -1
meas tran vtop find v(vdd) at=30n
let half = vtop/2
meas tran d trig v(in) val=$&half td=35n fall=1 targ v(out) val=$&half rise=1
meas tran r trig v(in) val=$&half td=50n rise=1 targ v(out) val=$&half fall=1
meas tran ia avg i(Vdut) from=25n to=38n
meas tran ib avg i(Vdut) from=70n to=80n
set delay127 = $&d
set recovery127 = $&r
set idle127a = $&ia
set idle127b = $&ib

* figures
let delay0_ns = $delay0*1e9
let delay1_ns = $delay1*1e9
let delay64_ns = $delay64*1e9
let delay126_ns = $delay126*1e9
let delay127_ns = $delay127*1e9
let steps = vector(3)
let steps[0] = $delay1 - $delay0
let steps[1] = $delay64 - $delay63
let steps[2] = $delay127 - $delay126
let step_ns = vecmax(abs(steps))*1e9
let worst_step = vecmin(steps)
let monotonic = worst_step gt 0
let recoveries = vector(6)
let recoveries[0] = $recovery0
let recoveries[1] = $recovery1
let recoveries[2] = $recovery63
let recoveries[3] = $recovery64
let recoveries[4] = $recovery126
let recoveries[5] = $recovery127
let recovery_ns = vecmax(recoveries)*1e9
let idles = vector(12)
let idles[0] = abs($idle0a)
let idles[1] = abs($idle0b)
let idles[2] = abs($idle1a)
let idles[3] = abs($idle1b)
let idles[4] = abs($idle63a)
let idles[5] = abs($idle63b)
let idles[6] = abs($idle64a)
let idles[7] = abs($idle64b)
let idles[8] = abs($idle126a)
let idles[9] = abs($idle126b)
let idles[10] = abs($idle127a)
let idles[11] = abs($idle127b)
let static_ua = vecmax(idles)*1e6
let failed = (vecmin(recoveries) lt 0) or ($delay0 lt 0) or ($delay1 lt 0) or ($delay63 lt 0) or ($delay64 lt 0) or ($delay126 lt 0) or ($delay127 lt 0)
if failed
  echo measure failed
endif
print delay0_ns delay1_ns delay64_ns delay126_ns delay127_ns step_ns recovery_ns static_ua monotonic
.endc

.end
