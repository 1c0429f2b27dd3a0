* duiq_core alone: two photons, Schmitt margin, sense trip and idle current
* ==============================================================================
* core_mismatch.spice : short core bench for mismatch draws
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8
.include spad.spice

* ------------------------------------------------------------------------------
* Event times
* ------------------------------------------------------------------------------
* The loop fires once during power-up, and the weak sense load then takes
* about 20 ns to bring sns back to its rest level, so the idle window and the
* first photon wait until 28 ns.
.param idle_start = 28n
.param idle_end   = 36n
.param photon1    = 37n
.param photon2    = 47n
.param stop_time  = 57n
.csparam idle_start = {idle_start}
.csparam idle_end   = {idle_end}
.csparam photon1    = {photon1}
.csparam photon2    = {photon2}
.csparam stop_time  = {stop_time}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The core has a supply of its own, so that its idle current leaves out the
* stand-in gates. Both ramp together.
Vsupply   supply_src  0 PWL(0 0 3n 0 5n {vdd})
Rsupply   supply_src  vdd 0.5
Vbench    bench_src   0 PWL(0 0 3n 0 5n {vdd})
Rbench    bench_src   bench_vdd 0.5
Vcathode  cathode     0 PWL(0 0 5n 0 8n 18)

* ------------------------------------------------------------------------------
* SPAD and core
* ------------------------------------------------------------------------------
Vtrig     trig 0 PWL(0 0 {photon1} 0 {photon1+50p} 1 {photon1+150p} 1 {photon1+200p} 0
+                    {photon2} 0 {photon2+50p} 1 {photon2+150p} 1 {photon2+200p} 0)
Xspad     anode cathode trig iav spad
Xcore     anode sch sch_int dly rst cal33 vdd 0 duiq_core

* ------------------------------------------------------------------------------
* Stand-ins for the calibration mux, the hold-off and the loads
* ------------------------------------------------------------------------------
* sch_int follows sch through two gates, as through the mux. The hold-off is
* three gates whose middle stage falls slowly through a long device, so dly
* rises 1.7 (ff_cold) to 4.0 ns (ss_hot) after sch_int falls and drops soon
* after it rises. rst and sch each drive one gate, as the sample flop and the
* output do in the pixel.
Xmux1     sch      sch_b    bench_vdd 0 bench_inverter
Xmux2     sch_b    sch_int  bench_vdd 0 bench_inverter
Xhold1    sch_int  hold1    bench_vdd 0 bench_inverter
Xhold2    hold1    hold2    bench_vdd 0 bench_slow_inverter
Xhold3    hold2    dly      bench_vdd 0 bench_inverter
Xoutput   sch      sch_out  bench_vdd 0 bench_inverter
Xsample   rst      rst_out  bench_vdd 0 bench_inverter
Xcal      bench_vdd cal33   bench_vdd 0 bench_inverter

.subckt bench_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.62 as=0.62 pd=4.62 ps=4.62
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.31 as=0.31 pd=2.62 ps=2.62
.ends bench_inverter

.subckt bench_slow_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.62 as=0.62 pd=4.62 ps=4.62
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10  ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends bench_slow_inverter

* ------------------------------------------------------------------------------
* Schmitt reference
* ------------------------------------------------------------------------------
* A second core takes two ramps on a stiff anode, the second twice as steep.
* The Schmitt delay adds slope times delay to each reading, and 2*v_slow -
* v_fast takes it out. Both readings come from the same devices, so the
* result carries one mismatch draw, where two ramped cores would carry two.
Vreference_supply  reference_vdd    0 {vdd}
Vreference_anode   reference_anode  0 PWL(0 0 1n {0.4*vdd} 21n {vdd} 22n {vdd} 23n 0
+                                       24n {0.4*vdd} 34n {vdd} 35n {vdd} 36n 0)
Xreference         reference_anode reference_sch reference_vdd 0 reference_rst
+                  0 reference_vdd 0 duiq_core
Xreference_load    reference_sch reference_out reference_vdd 0 bench_inverter

* ------------------------------------------------------------------------------
* Sense inverter replica
* ------------------------------------------------------------------------------
* XMSP and XMSN of duiq_core, with the same sizes, driven from a stiff ramp
* that falls and then rises. The switching point is the input at which the
* output equals the input, and the mean of the falling and the rising reading
* takes out the delay. The replica draws its own mismatch, which has the
* spread of the core's pair. Its sizes must follow the core's schematic, and
* tools/mismatch_record.py and its test fail when they differ.
Vreplica_in        replica_in  0 PWL(0 {vdd} 4n {vdd} 24n {0.2*vdd} 44n {vdd})
Xreplica           replica_in replica_out reference_vdd 0 sense_inverter_replica

.subckt sense_inverter_replica in out vdd vss
XMSP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5    l=0.5 ad=1.550 as=1.550 pd=10.62 ps=10.62
XMSN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130 as=0.130 pd=1.46 ps=1.46
.ends sense_inverter_replica

.control
set num_threads=1
save v(vdd) v(anode) v(iav) v(sch) v(sch_int) v(dly) v(rst) v(xcore.sns) i(vsupply)
+ v(reference_anode) v(reference_sch) v(replica_in) v(replica_out)
* A 10 ps largest step keeps the run near 10 s, and moved quench by 1.5 ps and
* the reset margin by 0.7 ps from 5 ps at tt.
tran 10p $&stop_time

* ------------------------------------------------------------------------------
* Supply and Schmitt reference
* ------------------------------------------------------------------------------
meas tran vdd_final find v(vdd) at=$&idle_end
let half = vdd_final/2
meas tran time_slow when v(reference_sch)=$&half fall=1
meas tran time_fast when v(reference_sch)=$&half fall=2
meas tran level_slow find v(reference_anode) at=time_slow
meas tran level_fast find v(reference_anode) at=time_fast
let schmitt_upper_v = 2*level_slow - level_fast
let latch_off_margin_v = schmitt_upper_v - 2.19

* ------------------------------------------------------------------------------
* Rest and idle current
* ------------------------------------------------------------------------------
* The idle window is printed in halves as well, because a current still
* falling in it would overstate the settled figure.
let idle_half = (idle_start + idle_end)/2
let supply_current = -i(vsupply)
meas tran idle_a avg supply_current from=$&idle_start to=$&idle_end
meas tran idle_early_a avg supply_current from=$&idle_start to=$&idle_half
meas tran idle_late_a avg supply_current from=$&idle_half to=$&idle_end
let rest1_time = photon1 - 0.1n
let rest2_time = photon2 - 0.1n
meas tran rest1 find v(anode) at=$&rest1_time
meas tran rest2 find v(anode) at=$&rest2_time
meas tran sns_rest find v(xcore.sns) at=$&rest1_time

* ------------------------------------------------------------------------------
* Sense trip
* ------------------------------------------------------------------------------
meas tran trip_falling when v(replica_out)=v(replica_in) rise=1
meas tran trip_rising when v(replica_out)=v(replica_in) fall=1
meas tran trip_falling_v find v(replica_in) at=trip_falling
meas tran trip_rising_v find v(replica_in) at=trip_rising
let sense_trip_v = (trip_falling_v + trip_rising_v)/2
let sns_trip_distance_v = sns_rest - sense_trip_v

* ------------------------------------------------------------------------------
* Both cycles
* ------------------------------------------------------------------------------
let from1 = photon1 - 1n
let from2 = photon2 - 1n
meas tran onset1 when v(iav)=100 rise=1 from=$&from1 to=$&photon2
meas tran onset2 when v(iav)=100 rise=1 from=$&from2
meas tran upper1 when v(anode)=$&schmitt_upper_v rise=1 from=$&from1 to=$&photon2
meas tran upper2 when v(anode)=$&schmitt_upper_v rise=1 from=$&from2
meas tran reset_on1 when v(rst)=$&half rise=1 from=$&from1 to=$&photon2
meas tran reset_on2 when v(rst)=$&half rise=1 from=$&from2
meas tran reset_off1 when v(rst)=$&half fall=1 from=$&from1 to=$&photon2
meas tran reset_off2 when v(rst)=$&half fall=1 from=$&from2
meas tran anode_low1 when v(anode)=0.25 fall=1 from=$&from1 to=$&photon2
meas tran anode_low2 when v(anode)=0.25 fall=1 from=$&from2
meas tran dly_low1 when v(dly)=$&half fall=1 from=$&from1 to=$&photon2
meas tran dly_low2 when v(dly)=$&half fall=1 from=$&from2
meas tran sch_high1 find v(sch) at=$&rest2_time

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each figure is the worse of the two cycles. The second photon must find the
* first cycle over (dly low, sch high, the anode back under 0.25 V); else no
* figure is printed.
let quench1_ns = (upper1 - onset1)*1e9
let quench2_ns = (upper2 - onset2)*1e9
let margin1_ns = (reset_off1 - anode_low1)*1e9
let margin2_ns = (reset_off2 - anode_low2)*1e9
let pulse1_ns = (reset_off1 - reset_on1)*1e9
let pulse2_ns = (reset_off2 - reset_on2)*1e9
let quench_ns = quench1_ns
let reset_margin_ns = margin1_ns
let reset_pulse_ns = pulse1_ns
let resting_anode_v = abs(rest1)
if quench2_ns gt quench_ns
  let quench_ns = quench2_ns
end
if margin2_ns lt reset_margin_ns
  let reset_margin_ns = margin2_ns
end
if pulse2_ns gt reset_pulse_ns
  let reset_pulse_ns = pulse2_ns
end
if abs(rest2) gt resting_anode_v
  let resting_anode_v = abs(rest2)
end
let idle_vdd_ua = idle_a*1e6
let idle_drift_ua = (idle_late_a - idle_early_a)*1e6

if (dly_low1 ge photon2) or (sch_high1 lt half) or (anode_low1 ge photon2)
  echo "Error: the second photon came before the first cycle had ended"
else
  print quench_ns reset_margin_ns reset_pulse_ns schmitt_upper_v latch_off_margin_v
  + resting_anode_v sns_trip_distance_v idle_vdd_ua idle_drift_ua sense_trip_v
end
.endc
