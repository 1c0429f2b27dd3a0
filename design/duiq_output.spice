* ==============================================================================
* duiq_output.spice : count pulse gate and down shifter
* ==============================================================================

.subckt duiq_output sch cal33 count vdd_logic vdd vss

* ------------------------------------------------------------------------------
* Latch enable
* ------------------------------------------------------------------------------
* open = sch and its delayed copy, so the latch closes two gates after sch falls
* but opens only four gates after sch rises. The NOR has then seen sch high
* before a held cal can change, and a cal that fell during an event adds no pulse.
XMPD1 sch_b  sch    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ minimum, sch feeds the hold-off path
XMND1 sch_b  sch    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ minimum, sch feeds the hold-off path
XMPD2 sch_d  sch_b  vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.21 as=0.21 pd=1.84 ps=1.84  $ long channel delays the opening
XMND2 sch_d  sch_b  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.21 as=0.21 pd=1.84 ps=1.84  $ long channel delays the opening
XMPE1 open_b sch    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5 ad=0.5  as=0.5  pd=3.0  ps=3.0   $ fast close once sch falls
XMPE2 open_b sch_d  vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNE1 open_b sch    en_x vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ minimum, sch feeds the hold-off path
XMNE2 en_x   sch_d  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPE3 open   open_b vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ drives two gates at balanced edges
XMNE3 open   open_b vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ------------------------------------------------------------------------------
* cal latch
* ------------------------------------------------------------------------------
XMNT  held   open   cal33 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ minimum load on cal33
XMPT  held   open_b cal33 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ minimum load on cal33
XMPK1 held_b held   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNK1 held_b held   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPK2 keep   held_b vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.21 as=0.21 pd=1.84 ps=1.84  $ weak keeper
XMNK2 keep   held_b vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.21 as=0.21 pd=1.84 ps=1.84  $ weak keeper
XMNK3 held   open_b keep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ keeper on only while closed
XMPK3 held   open   keep vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ keeper on only while closed

* ------------------------------------------------------------------------------
* NOR of sch and the held cal
* ------------------------------------------------------------------------------
XMPS  mid    sch    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6  l=0.5 ad=0.3  as=0.3  pd=2.2  ps=2.2   $ sch sees about 1 um of gate
XMPC  nor    held   mid  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5 ad=0.5  as=0.5  pd=3.0  ps=3.0
XMNS  nor    sch    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNC  nor    held   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------
XMP1  norb   nor    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
XMN1  norb   nor    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMP2  pulse  norb   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5 ad=0.5  as=0.5  pd=3.0  ps=3.0
XMN2  pulse  norb   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.25 as=0.25 pd=2.0  ps=2.0

* ------------------------------------------------------------------------------
* Down shifter
* ------------------------------------------------------------------------------
Xdown pulse count vdd_logic vss duiq_lsdown

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_sch_b  sch_b  vss 0.5f
Cw_sch_d  sch_d  vss 0.5f
Cw_open_b open_b vss 1f
Cw_open   open   vss 1f
Cw_en_x   en_x   vss 0.5f
Cw_held   held   vss 1f
Cw_held_b held_b vss 0.5f
Cw_keep   keep   vss 0.5f
Cw_mid    mid    vss 0.5f
Cw_nor    nor    vss 1f
Cw_norb   norb   vss 1f
Cw_pulse  pulse  vss 2f

.ends duiq_output
