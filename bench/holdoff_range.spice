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

let delays = vector(128)
let recoveries = vector(128)
let idles = vector(128)
let measure_failures = 0

* ------------------------------------------------------------------------------
* Every code
* ------------------------------------------------------------------------------
let code = 0
while code le 127
  alterparam code=$&code
  reset
  tran 2p 80n 0 20p

  let top = -1
  let d = -1
  let r = -1
  let ia = -1
  let ib = -1
  meas tran top find v(vdd) at=30n
  let half = top/2
  meas tran d trig v(in) val=$&half td=35n fall=1 targ v(out) val=$&half rise=1
  meas tran r trig v(in) val=$&half td=50n rise=1 targ v(out) val=$&half fall=1
  meas tran ia avg i(Vdut) from=25n to=38n
  meas tran ib avg i(Vdut) from=70n to=80n

  * no average current is exactly -1 A, so that value marks a failed average
  if (top lt 1) or (d lt 0) or (r lt 0) or (ia eq -1) or (ib eq -1)
    let measure_failures = measure_failures + 1
    echo code $&code: measure failed
  end
  let delays[code] = d
  let recoveries[code] = r
  let idles[code] = max(abs(ia), abs(ib))
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let steps = delays[1,127] - delays[0,126]
let delay0_ns = delays[0]*1e9
let delay1_ns = delays[1]*1e9
let delay64_ns = delays[64]*1e9
let delay126_ns = delays[126]*1e9
let delay127_ns = delays[127]*1e9
let step_ns = vecmax(abs(steps))*1e9
let least_step_ns = vecmin(steps)*1e9
let monotonic = vecmin(steps) gt 0
let recovery_ns = vecmax(recoveries)*1e9
let static_ua = vecmax(idles)*1e6
print measure_failures
print delay0_ns delay1_ns delay64_ns delay126_ns delay127_ns
print step_ns least_step_ns monotonic recovery_ns static_ua
.endc

.end
