* ==============================================================================
* duiq_core.spice : sense, quench, Schmitt and reset core
* ==============================================================================

.subckt duiq_core anode sch sch_int dly rst vdd vss

* ------------------------------------------------------------------------------
* Sense stage
* ------------------------------------------------------------------------------
XMSENSE sns    anode vss vss sky130_fd_pr__nfet_05v0_nvt  w=12   l=0.9 ad=6    as=6    pd=25   ps=25  $ 7 uA/um at 0.3 V, gm/ID table; 82 uA trips the loop
XMLOAD  sns    vss   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=6   ad=1.26 as=1.26 pd=6.04 ps=6.04  $ weak load, DC trip 0.2 to 0.3 V over corners
XMS     anode  sns   rest vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ minimum, off once sns falls
XMT     rest   rest  vss vss sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=0.9 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ native diode, holds the rest level near 0 V
XMREARM sns    drv2  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.5  as=0.5  pd=3    ps=3  $ restores sns during reset

XMSP    senseh sns   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=2   as=2   pd=9   ps=9  $ drives the NAND of M_Q
XMSN    senseh sns   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1   as=1   pd=5   ps=5  $ drives the NAND of M_Q

* ------------------------------------------------------------------------------
* Quench pull-up
* ------------------------------------------------------------------------------
XMQP1   mq_g   senseh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=1 as=1 pd=5 ps=5  $ releases M_Q after the event
XMQP2   mq_g   rg_b   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33  $ turns M_Q off ahead of M_R, 16 um against 100 fF
XMQN1   mq_g   senseh mq_x vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=7   as=7   pd=29  ps=29  $ pulls mq_g in 0.2 ns
XMQN2   mq_x   rg_b   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=7   as=7   pd=29  ps=29  $ series pair with XMQN1
XMQ     anode  mq_g   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 ad=35  as=35  pd=141 ps=141  $ 7.6 mA at ss_cold (109 uA/um), quench under 1.5 ns

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------
XMTP1   sch_p  anode  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4       l=0.5 ad=2 as=2 pd=9 ps=9  $ sets the lower threshold and the rise
XMTP2   sch    anode  sch_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=4       l=0.5 ad=2 as=2 pd=9 ps=9  $ sets the lower threshold and the rise
XMTP3   sch_p  sch    vss   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ weak feedback, higher lower threshold
XMTN1   sch    anode  sch_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.75 as=0.75 pd=4    ps=4  $ three-stack, upper threshold 0.8 vdd
XMTN2   sch_n  anode  sch_m vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.75 as=0.75 pd=4    ps=4  $ three-stack, upper threshold 0.8 vdd
XMTN4   sch_m  anode  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.75 as=0.75 pd=4    ps=4  $ three-stack, upper threshold 0.8 vdd
XMTN3   sch_n  sch    vdd   vss sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=2    as=2    pd=9    ps=9  $ feedback, ratio 2.7 to the stack

* ------------------------------------------------------------------------------
* Reset gate
* ------------------------------------------------------------------------------
XMGP0   sch_intb sch_int vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4         l=0.5 ad=2 as=2 pd=9 ps=9  $ sch_int inverter
XMGN0   sch_intb sch_int vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2       l=0.5 ad=1 as=1 pd=5 ps=5  $ sch_int inverter
XMGP1   rg_b   sch_intb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10        l=0.5 ad=5 as=5 pd=21 ps=21  $ fast rg_b rise ends the reset pulse
XMGP2   rg_b   dly      vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10        l=0.5 ad=5 as=5 pd=21 ps=21  $ fast rg_b rise ends the reset pulse
XMGN1   rg_b   sch_intb rg_x vss sky130_fd_pr__nfet_g5v0d10v5 w=5        l=0.5 ad=2.5 as=2.5 pd=11 ps=11  $ series pair, rg_b fall starts reset
XMGN2   rg_x   dly      vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5         l=0.5 ad=2.5 as=2.5 pd=11 ps=11  $ series pair, rg_b fall starts reset

* ------------------------------------------------------------------------------
* Reset driver
* ------------------------------------------------------------------------------
XMD1P   drv1   rg_b   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4      l=0.5 ad=2 as=2 pd=9 ps=9  $ taper 1
XMD1N   drv1   rg_b   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2      l=0.5 ad=1 as=1 pd=5 ps=5  $ taper 1
XMD2P   drv2   drv1   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12     l=0.5 ad=6 as=6 pd=25 ps=25  $ taper 3
XMD2N   drv2   drv1   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6      l=0.5 ad=3 as=3 pd=13 ps=13  $ taper 3
XMD3P   rst    drv2   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24    l=0.5 ad=12 as=12 pd=49 ps=49  $ taper 6 into the M_R gate
XMD3N   rst    drv2   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12     l=0.5 ad=6 as=6 pd=25 ps=25  $ ends the reset pulse
XMR     anode  rst    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40    l=0.5 ad=20 as=20 pd=81 ps=81  $ 11 mA at ss_cold (279 uA/um), reset under 0.5 ns

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_anode    anode    vss 5f
Cw_sns      sns      vss 1f
Cw_rest     rest     vss 0.5f
Cw_senseh   senseh   vss 1f
Cw_mq_g     mq_g     vss 3f
Cw_mq_x     mq_x     vss 0.5f
Cw_sch_p    sch_p    vss 0.5f
Cw_sch_n    sch_n    vss 0.5f
Cw_sch_m    sch_m    vss 0.5f
Cw_sch_intb sch_intb vss 1f
Cw_rg_b     rg_b     vss 2f
Cw_rg_x     rg_x     vss 0.5f
Cw_drv1     drv1     vss 1f
Cw_drv2     drv2     vss 2f
Cw_rst      rst      vss 3f

.ends duiq_core
