* ==============================================================================
* duiq_output.spice : count pulse gate and down shifter
* ==============================================================================

.subckt duiq_output sch cal33 count vdd_logic vdd vss

* nor of sch and cal33
XMPS mid sch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ sch sees about 1 um of gate
XMPC nor cal33 mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3.0 ps=3.0
XMNS nor sch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNC nor cal33 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* buffer
XMP1 norb nor vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
XMN1 norb nor vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMP2 pulse norb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3.0 ps=3.0
XMN2 pulse norb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0

* down shifter
Xdown pulse count vdd_logic vss duiq_lsdown

* wire estimates
Cw_mid   mid   vss 0.5f
Cw_nor   nor   vss 1f
Cw_norb  norb  vss 1f
Cw_pulse pulse vss 2f

.ends duiq_output
