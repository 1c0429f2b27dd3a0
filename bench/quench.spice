* quench time, resting anode and Schmitt upper threshold

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

* ------------------------------------------------------------------------------
* Photons
* ------------------------------------------------------------------------------
* The second photon follows the first one's dead time. Once the anode has
* been above 2 V after 39 ns, a state node is set as it falls through 0.25 V,
* and two matched delay lines turn that edge into a trigger pulse with the
* first photon's edges and width, starting 0.05 ns after the dead time ends.
Vfirst    first       0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)
Vwindow   window      0 PWL(0 0 39n 0 39.01n 1)
Bhigh     0 high      I = 0.2 * v(window) * 0.5*(1+tanh((v(anode)-2)/0.05)) * (1-v(high))
Chigh     high        0 1p
Rhigh     high        0 1e12
Bended    0 ended     I = 0.2 * v(high) * 0.5*(1+tanh((0.25-v(anode))/0.005)) * (1-v(ended))
Cended    ended       0 1p
Rended    ended       0 1e12
Bstart    start_src   0 V = v(ended)
Rstart    start_src   start_line 50
Tstart    start_line  0 start 0 Z0=50 TD=75p
Rstart_l  start       0 50
Bstop     stop_src    0 V = v(ended)
Rstop     stop_src    stop_line 50
Tstop     stop_line   0 stop 0 Z0=50 TD=225p
Rstop_l   stop        0 50
Btrig     trig        0 V = v(first) + 2*v(start)*(1 - 2*v(stop))

* ------------------------------------------------------------------------------
* Schmitt threshold reference
* ------------------------------------------------------------------------------
.include schmitt_reference.spice

* ------------------------------------------------------------------------------
* Sense inverter switching point
* ------------------------------------------------------------------------------
* A replica of XMSP and XMSN with its input tied to its output sits at the
* inverter's switching point, on the stiff reference supply.
XMSP_replica  switch_point switch_point reference_vdd reference_vdd sky130_fd_pr__pfet_g5v0d10v5
+             w=5    l=0.5 ad=1.550 as=1.550 pd=10.62 ps=10.62
XMSN_replica  switch_point switch_point 0 0 sky130_fd_pr__nfet_g5v0d10v5
+             w=0.42 l=0.5 ad=0.130 as=0.130 pd=1.46 ps=1.46

.control
set num_threads=1

tran 5p 52n
source $ROOT/bench/schmitt_reference.control
meas tran vdd_final find v(vdd) at=38n
meas tran resting find v(anode) at=39.9n
meas tran onset when v(iav)=100 rise=1 from=39n
meas tran crossing when v(anode)=$&schmitt_upper_v rise=1 from=39n
let quench_ns = (crossing - onset)*1e9
let resting_anode_v = abs(resting)

* Quench breakdown
* The sense trip is the anode at the instant sns crosses the switching point,
* so the anode reaches it at that same instant on a monotonic rise.
let half = vdd_final/2
meas tran switch_point_v find v(switch_point) at=39.9n
meas tran sense_time when v(xpixel.xcore.sns)=$&switch_point_v fall=1 from=39n
meas tran sense_trip_v find v(anode) at=sense_time
meas tran trip_time when v(anode)=$&sense_trip_v rise=1 from=39n
meas tran senseh_time when v(xpixel.xcore.senseh)=$&half rise=1 from=39n
meas tran gate_time when v(xpixel.xcore.mq_g)=$&half fall=1 from=39n
let quench_trip_ns = (trip_time - onset)*1e9
let quench_sense_ns = (sense_time - onset)*1e9
let quench_senseh_ns = (senseh_time - onset)*1e9
let quench_gate_ns = (gate_time - onset)*1e9
let trip_distance_v = sense_trip_v - resting

* Second photon
* Its onset is taken from the end of the first dead time, so that the figure
* cannot come from the first photon or from a later free-running cycle.
let dead_end = -1
let second_onset = -1
let second_crossing = -1
meas tran dead_end when v(anode)=0.25 fall=1 from=$&crossing
meas tran second_onset when v(iav)=100 rise=1 from=$&dead_end
meas tran second_crossing when v(anode)=$&schmitt_upper_v rise=1 from=$&second_onset
let second_gap_ns = (second_onset - dead_end)*1e9
let second_quench_ns = (second_crossing - second_onset)*1e9
if (dead_end lt 0) or (second_onset lt dead_end) or (second_crossing lt second_onset)
  echo "Error: no second avalanche after the first dead time, or no quench of it"
  let second_gap_ns = 999
  let second_quench_ns = 999
end

print quench_ns resting_anode_v schmitt_upper_v
print second_quench_ns second_gap_ns
print quench_trip_ns quench_sense_ns quench_senseh_ns quench_gate_ns
print switch_point_v sense_trip_v trip_distance_v
.endc
