* duiq_calfront launch, sample and Schmitt timing offset
* ==============================================================================
* calfront.spice : calibration offset of the launch and sample flops
* ==============================================================================

.include ../design/duiq_calfront.spice
.include ../design/duiq_holdoff.spice
.include ../design/duiq_core.spice
.include spad.spice

.param vdd=3.3 vdd_logic=1.8
.param cal=1
.param trst=30n
.param setup_search=1

* ==============================================================================
* Supplies
* ==============================================================================
Vvss   vss      0 0
Vvdd   vdd      0 pwl(0 0 10n {vdd})
Vcath  cathode  0 pwl(0 0 10n 18)

* ==============================================================================
* Inputs at shifter levels
* ==============================================================================

* cal33 and launch_en33 rise after power-up in calibration runs, and stay low
* in the run that times the Schmitt path
Vcal   cal_src  0 pwl(0 0 12n 0 12.08n {vdd*cal})
Vlen   len_src  0 pwl(0 0 14n 0 14.08n {vdd*cal})
Vclk   clk_src  0 pulse(0 {vdd*cal} 16n 80p 80p 1.92n 4n 3)
Rcal   cal_src  cal33       1k
Rlen   len_src  launch_en33 1k
Rclk   clk_src  clk33       500

* trim code 64
Vtrim6 trim_hi  0 pwl(0 0 10n {vdd})
Rtrim6 trim_hi  trim6 2k
Rtrim  trim_lo  vss   2k
Vtrimo trim_lo  0 0

* ==============================================================================
* Avalanche
* ==============================================================================
Vtrig  trig     0 pwl(0 0 20n 0 20.05n {1-cal} 21n {1-cal} 21.05n 0)
XSPAD  anode cathode trig iav spad

* ==============================================================================
* Front end
* ==============================================================================
XCORE  anode sch sch_int dly rst cal33 vdd vss duiq_core
XDUT   sch clk33 launch_en33 cal33 rst_sample sch_int early33 vdd vss duiq_calfront
XHOLD  sch_int dly trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim6 vdd vss duiq_holdoff

* early33 load, the thick-oxide input of the down shifter
XMEP   early_b early33 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3 ps=3
XMEN   early_b early33 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* ==============================================================================
* Replica of the reset driver for the setup search
* ==============================================================================

* The sample input is driven from its own copy of the last driver stage and the
* reset transistor gate, so that the edge time can be swept.
Vrst   rst_src  0 pwl(0 0 {trst} 0 {trst+80p} {vdd})
Rrst   rst_src  rst_in 1k
XMRP1  rst_pre  rst_in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6  l=0.5 ad=3   as=3   pd=13 ps=13
XMRN1  rst_pre  rst_in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3  l=0.5 ad=1.5 as=1.5 pd=7  ps=7
XMRP2  rst_sample rst_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8   as=8   pd=33 ps=33
XMRN2  rst_sample rst_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6  l=0.5 ad=3   as=3   pd=13 ps=13
XMRG   vss rst_sample vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=15  as=15  pd=61 ps=61

* ==============================================================================
* Schmitt threshold reference
* ==============================================================================
.include schmitt_reference.spice

* setup_search=0 leaves out the setup search, for the model bench, which takes
* only the launch and Schmitt paths from this deck
Vsearch  search_level  0 {setup_search}

.control
set num_threads=1

* Schmitt upper threshold
save v(reference_vdd) v(reference_anode) v(reference_sch)
+ v(search_level)
tran 20p 42n
meas tran search_flag find v(search_level) at=1n
set search = $&search_flag
* Inline, because sourcing a file would replace the circuit that alterparam acts on
meas tran reference_supply find v(reference_vdd) at=1n
let reference_half = reference_supply/2
meas tran time_slow when v(reference_sch)=$&reference_half fall=1
meas tran time_fast when v(reference_sch)=$&reference_half fall=2
meas tran level_slow find v(reference_anode) at=time_slow
meas tran level_fast find v(reference_anode) at=time_fast
let schmitt_upper_v = 2*level_slow - level_fast
set threshold = $&schmitt_upper_v

* Schmitt path, from the anode crossing to sch_int falling
save v(anode) v(sch_int) v(vdd) v(early33) v(clk33) v(rst_sample) v(reference_vdd)
alterparam cal=0
reset
tran 5p 24n 0 20p
meas tran vtop find v(vdd) at=15n
let half = vtop/2
set halfway = $&half
let t_anode = -1
let t_fall = -1
meas tran t_anode when v(anode)=$threshold td=19n rise=1
meas tran t_fall when v(sch_int)=$halfway td=15n fall=1
let tsch = t_fall - t_anode
set t_schmitt = $&tsch
set ok_schmitt = $&t_anode

* Launch path, from clk33 rising to sch_int falling
alterparam cal=1
alterparam trst=30n
reset
tran 5p 24n 0 20p
let tcq = -1
meas tran tcq trig v(clk33) val=$halfway rise=1 targ v(sch_int) val=$halfway td=15n fall=1
set t_cq = $&tcq

if ($threshold lt 0) or ($ok_schmitt lt 0) or ($t_cq lt 0)
  echo "Error: a calibration offset measure found nothing"
end

if $search gt 0.5
  * Setup of the sample flop for rst rising, by bisection of the rst edge
  * around the second clock edge
  set lo = 18.5e-9
  set hi = 21.5e-9
  set driver = -1
  set t_clock = -1
  repeat 12
    let mid = ($lo + $hi)/2
    set trial = $&mid
    alterparam trst = $trial
    reset
    tran 5p 23.6n 0 20p
    let early = -1
    let t_edge = -1
    let t_rst = -1
    meas tran early find v(early33) at=23.5n
    meas tran t_edge when v(clk33)=$halfway rise=2
    meas tran t_rst when v(rst_sample)=$halfway rise=1
    let drv = t_rst - $trial
    set driver = $&drv
    set t_clock = $&t_edge
    if early > $halfway
      set lo = $trial
    else
      set hi = $trial
    end
  end
  let boundary = ($lo + $hi)/2 + $driver
  let t_setup = $t_clock - boundary

  * Figures
  let t_cq_ns = $t_cq*1e9
  let t_setup_ns = t_setup*1e9
  let t_schmitt_ns = $t_schmitt*1e9
  let offset_ns = t_cq_ns + t_setup_ns - t_schmitt_ns
  let schmitt_threshold_v = $threshold
  if ($driver lt 0) or ($t_clock lt 0)
    echo "Error: a setup measure found nothing"
  end
  if ($hi - $lo) gt 1e-9
    echo "Error: the setup search did not converge"
  end
  print offset_ns t_cq_ns t_setup_ns t_schmitt_ns schmitt_threshold_v
else
  let t_cq_ns = $t_cq*1e9
  let t_schmitt_ns = $t_schmitt*1e9
  let schmitt_threshold_v = $threshold
  print t_cq_ns t_schmitt_ns schmitt_threshold_v
end
.endc

.end
