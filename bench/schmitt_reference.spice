* ==============================================================================
* schmitt_reference.spice : Schmitt threshold from two ramped cores
* ==============================================================================

* A DC sweep hops between the two states of the Schmitt trigger, so the
* threshold comes from two ramps instead. The Schmitt delay adds slope times
* delay to each reading, and 2*v_slow - v_fast takes it out. Stiff sources drive
* both anodes because the quench pull-up would win over a real source impedance.
* The references have a steady supply of their own and no reset.
Vreference_supply reference_vdd  0 {vdd}
Vreference_slow   reference_slow 0 PWL(0 0 40n 4)
Vreference_fast   reference_fast 0 PWL(0 0 20n 4)

Xreference_slow   reference_slow reference_sch_slow reference_vdd 0 reference_rst_slow
+                 0 reference_vdd 0 duiq_core
Xreference_fast   reference_fast reference_sch_fast reference_vdd 0 reference_rst_fast
+                 0 reference_vdd 0 duiq_core
Xload_slow        reference_sch_slow reference_out_slow reference_vdd 0 reference_inverter
Xload_fast        reference_sch_fast reference_out_fast reference_vdd 0 reference_inverter

.subckt reference_inverter in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3 ps=3
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
.ends reference_inverter
