* ==============================================================================
* duiq_core.spice : sense, quench, Schmitt and reset core
* ==============================================================================

.subckt duiq_core anode sch sch_int dly rst vdd vss

* ------------------------------------------------------------------------------
* Sense stage
* ------------------------------------------------------------------------------
XMSENSE sns    anode vss vss sky130_fd_pr__nfet_05v0_nvt  w=12   l=0.9 ad=6    as=6    pd=25   ps=25
XMLOAD  sns    vss   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=6   ad=1.26 as=1.26 pd=6.04 ps=6.04
XMS     anode  sns   rest vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMT     rest   rest  vss vss sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=0.9 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMREARM sns    drv2  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.5  as=0.5  pd=3    ps=3

XMSP    senseh sns   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=2   as=2   pd=9   ps=9
XMSN    senseh sns   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1   as=1   pd=5   ps=5

* ------------------------------------------------------------------------------
* Quench pull-up
* ------------------------------------------------------------------------------
XMQP1   mq_g   senseh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=1 as=1 pd=5 ps=5
XMQP2   mq_g   rg_b   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XMQN1   mq_g   senseh mq_x vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=7   as=7   pd=29  ps=29
XMQN2   mq_x   rg_b   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=7   as=7   pd=29  ps=29
XMQ     anode  mq_g   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 ad=35  as=35  pd=141 ps=141

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------
XMTP1   sch_p  anode  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4       l=0.5 ad=2 as=2 pd=9 ps=9
XMTP2   sch    anode  sch_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=4       l=0.5 ad=2 as=2 pd=9 ps=9
XMTP3   sch_p  sch    vss   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMTN1   sch    anode  sch_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.75 as=0.75 pd=4    ps=4
XMTN2   sch_n  anode  sch_m vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.75 as=0.75 pd=4    ps=4
XMTN4   sch_m  anode  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.75 as=0.75 pd=4    ps=4
XMTN3   sch_n  sch    vdd   vss sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=2    as=2    pd=9    ps=9

* ------------------------------------------------------------------------------
* Reset gate
* ------------------------------------------------------------------------------
XMGP0   sch_intb sch_int vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4         l=0.5 ad=2 as=2 pd=9 ps=9
XMGN0   sch_intb sch_int vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2       l=0.5 ad=1 as=1 pd=5 ps=5
XMGP1   rg_b   sch_intb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10        l=0.5 ad=5 as=5 pd=21 ps=21
XMGP2   rg_b   dly      vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10        l=0.5 ad=5 as=5 pd=21 ps=21
XMGN1   rg_b   sch_intb rg_x vss sky130_fd_pr__nfet_g5v0d10v5 w=5        l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMGN2   rg_x   dly      vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5         l=0.5 ad=2.5 as=2.5 pd=11 ps=11

* ------------------------------------------------------------------------------
* Reset driver
* ------------------------------------------------------------------------------
XMD1P   drv1   rg_b   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4      l=0.5 ad=2 as=2 pd=9 ps=9
XMD1N   drv1   rg_b   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2      l=0.5 ad=1 as=1 pd=5 ps=5
XMD2P   drv2   drv1   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12     l=0.5 ad=6 as=6 pd=25 ps=25
XMD2N   drv2   drv1   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6      l=0.5 ad=3 as=3 pd=13 ps=13
XMD3P   rst    drv2   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24    l=0.5 ad=12 as=12 pd=49 ps=49
XMD3N   rst    drv2   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12     l=0.5 ad=6 as=6 pd=25 ps=25
XMR     anode  rst    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40    l=0.5 ad=20 as=20 pd=81 ps=81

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
