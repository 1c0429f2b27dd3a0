* ==============================================================================
* duiq_holdoff.spice : trimmed current-starved hold-off delay
* ==============================================================================

.subckt duiq_holdoff in out trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss

* ------------------------------------------------------------------------------
* Starved ramp
* ------------------------------------------------------------------------------
* Charging stops once out is high, so the ramp holds near the trip instead of
* swinging the trim bank to the rail. This halves the switched charge.
* Long starving device with the input on its gate, sized for 0.064 ns a unit
* at ss_hot from own runs.
XMCUT    feed  out vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTARVE ramp  in  feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=1.6 as=1.6 pd=7.4 ps=7.4
XMCLEAR  ramp  in  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* ------------------------------------------------------------------------------
* Sharpening stage
* ------------------------------------------------------------------------------
* The pull-up of the first stage is also cut by out, which ends its
* shoot-through and latches the edge.
XMSHP1   shp   out  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMSHP2   mid   ramp shp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMSHN    mid   ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

XMNORP1  norp  in   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMNORP2  out   mid  norp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMNORN1  out   in   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMNORN2  out   mid  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* ------------------------------------------------------------------------------
* Trim bank
* ------------------------------------------------------------------------------
* MIM units are used rather than MOS gates because their value follows neither
* the FET corner nor the ramp voltage, so the step keeps the spread of the
* starving current alone. Switch width scales with the bank to hold its RC.

* trim0, 1 unit
XMSW0  bank0 trim0 ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCU0_0   vss bank0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim1, 2 units
XMSW1  bank1 trim1 ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
XCU1_0   vss bank1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU1_1   vss bank1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim2, 4 units
XMSW2  bank2 trim2 ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.84 as=0.84 pd=4.36 ps=4.36
XCU2_0   vss bank2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU2_1   vss bank2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU2_2   vss bank2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU2_3   vss bank2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim3, 8 units
XMSW3  bank3 trim3 ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=1.68 as=1.68 pd=7.72 ps=7.72
XCU3_0   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU3_1   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU3_2   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU3_3   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU3_4   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU3_5   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU3_6   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU3_7   vss bank3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim4, 16 units
XMSW4  bank4 trim4 ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=6.72 l=0.5 ad=3.36 as=3.36 pd=14.44 ps=14.44
XCU4_0   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_1   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_2   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_3   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_4   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_5   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_6   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_7   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_8   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_9   vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_10  vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_11  vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_12  vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_13  vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_14  vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU4_15  vss bank4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim5, 32 units
XMSW5  bank5 trim5 ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=13.44 l=0.5 ad=6.72 as=6.72 pd=27.88 ps=27.88
XCU5_0   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_1   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_2   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_3   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_4   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_5   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_6   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_7   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_8   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_9   vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_10  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_11  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_12  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_13  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_14  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_15  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_16  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_17  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_18  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_19  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_20  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_21  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_22  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_23  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_24  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_25  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_26  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_27  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_28  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_29  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_30  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU5_31  vss bank5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim6, 64 units
XMSW6  bank6 trim6 ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=26.88 l=0.5 ad=13.44 as=13.44 pd=54.76 ps=54.76
XCU6_0   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_1   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_2   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_3   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_4   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_5   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_6   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_7   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_8   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_9   vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_10  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_11  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_12  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_13  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_14  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_15  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_16  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_17  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_18  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_19  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_20  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_21  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_22  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_23  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_24  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_25  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_26  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_27  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_28  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_29  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_30  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_31  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_32  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_33  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_34  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_35  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_36  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_37  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_38  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_39  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_40  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_41  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_42  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_43  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_44  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_45  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_46  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_47  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_48  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_49  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_50  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_51  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_52  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_53  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_54  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_55  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_56  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_57  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_58  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_59  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_60  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_61  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_62  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XCU6_63  vss bank6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* Bank wiring grows with the unit count, 0.2 fF a unit, to keep the load binary.
Cw_feed   feed   vss 0.5f
Cw_ramp   ramp   vss 3f
Cw_shp    shp    vss 0.5f
Cw_mid    mid    vss 1f
Cw_norp   norp   vss 0.5f
Cw_out    out    vss 1f
Cw_bank0  bank0  vss 0.2f
Cw_bank1  bank1  vss 0.4f
Cw_bank2  bank2  vss 0.8f
Cw_bank3  bank3  vss 1.6f
Cw_bank4  bank4  vss 3.2f
Cw_bank5  bank5  vss 6.4f
Cw_bank6  bank6  vss 12.8f

.ends duiq_holdoff
