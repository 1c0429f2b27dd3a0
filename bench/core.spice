* quench time of duiq_core alone, from avalanche onset

.param vdd=3.3 vdd_logic=1.8
.include spad.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vsupply   supply_src  0 PWL(0 0 3n 0 5n {vdd})
Rsupply   supply_src  vdd 0.5
Vcathode  cathode     0 PWL(0 0 5n 0 8n 18)

* ------------------------------------------------------------------------------
* SPAD and core
* ------------------------------------------------------------------------------
Vtrig     trig 0 PWL(0 0 20n 0 20.05n 1 20.15n 1 20.2n 0)
Xspad     anode cathode trig iav spad
Xcore     anode sch sch_int dly rst cal33 vdd 0 duiq_core

* ------------------------------------------------------------------------------
* Stand-ins for the calibration mux and the hold-off
* ------------------------------------------------------------------------------
* sch_int follows sch through two gates, as through the mux. The hold-off is
* three gates whose middle stage is slow to fall and quick to rise, so dly
* rises 1.4 to 3.3 ns after sch_int falls over the corners and drops soon
* after it rises. dly acts only after the quench figure is taken. cal33 is
* held low by a gate, as outside calibration.
Xmux1     sch      sch_b    vdd 0 bench_inverter
Xmux2     sch_b    sch_int  vdd 0 bench_inverter
Xhold1    sch_int  hold1    vdd 0 bench_inverter
Xhold2    hold1    hold2    vdd 0 bench_slow_inverter
Xhold3    hold2    dly      vdd 0 bench_inverter
Xoutput   sch      sch_out  vdd 0 bench_inverter
Xcal      vdd      cal33    vdd 0 bench_inverter

.subckt bench_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.62 as=0.62 pd=4.62 ps=4.62
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.31 as=0.31 pd=2.62 ps=2.62
.ends bench_inverter

.subckt bench_slow_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.62 as=0.62 pd=4.62 ps=4.62
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends bench_slow_inverter

* ------------------------------------------------------------------------------
* Schmitt threshold reference
* ------------------------------------------------------------------------------
.include schmitt_reference.spice

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* The anode is timed to the Schmitt upper threshold that two ramped copies of
* the same core give at this corner, not to a fixed share of the supply.
.control
set num_threads=1

tran 5p 37n
source $ROOT/bench/schmitt_reference.control
meas tran vdd_final find v(vdd) at=19n
let half_supply = 0.5*vdd_final
meas tran onset when v(iav)=100 rise=1 from=19n
meas tran anode_up when v(anode)=$&schmitt_upper_v rise=1 from=19n
meas tran sch_fall when v(sch)=$&half_supply fall=1 from=19n
meas tran int_fall when v(sch_int)=$&half_supply fall=1 from=19n
meas tran dly_rise when v(dly)=$&half_supply rise=1 from=19n
let core_quench_ns = (anode_up - onset)*1e9
let core_sch_ns = (sch_fall - onset)*1e9
let core_dly_ns = (dly_rise - int_fall)*1e9
let upper_share = schmitt_upper_v/vdd_final
print core_quench_ns core_sch_ns core_dly_ns schmitt_upper_v upper_share
.endc
