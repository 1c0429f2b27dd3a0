* ==============================================================================
* schmitt_reference.spice : Schmitt threshold from one twice-ramped core
* ==============================================================================

* A DC sweep hops between the two states of the Schmitt trigger, so the
* threshold comes from two ramps instead, the second twice as steep. The
* Schmitt delay adds slope times delay to each reading, and 2*v_slow - v_fast
* takes it out. One core takes both ramps, with its anode returned to 0 V
* between them, so both readings come from the same devices. A stiff source
* drives its anode because the quench pull-up would win over a real source
* impedance. The reference has a steady supply of its own and no reset, and
* its readings are over by 36 ns.
Vreference_supply reference_vdd    0 {vdd}
Vreference_anode  reference_anode  0 PWL(0 0 1n {0.4*vdd} 21n {vdd} 22n {vdd} 23n 0
+                                      24n {0.4*vdd} 34n {vdd} 35n {vdd} 36n 0)

Xreference        reference_anode reference_sch reference_vdd 0 reference_rst
+                 0 reference_vdd 0 duiq_core
Xreference_load   reference_sch reference_out reference_vdd 0 reference_inverter

.subckt reference_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3 ps=3
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
.ends reference_inverter
