* ==============================================================================
* duiq_core.spice : sense, quench, Schmitt and reset core
* ==============================================================================

.subckt duiq_core anode sch sch_int dly rst cal33 vdd vss

* ------------------------------------------------------------------------------
* Sense stage
* ------------------------------------------------------------------------------
* foot_en = not(schb or rst) turns the footer off once the Schmitt sees the
* anode high, so sns is re-armed during the hold-off, and on again once the
* Schmitt has seen the anode low and rst has fallen.
XMSENSE  sns      anode    foot     vss sky130_fd_pr__nfet_05v0_nvt  w=20   l=0.9 ad=3.100  as=4.650  pd=21.24  ps=31.86    $ 7 uA/um at 0.3 V, gm/ID table; trips the loop near 0.3 V
XMFOOT   foot     foot_en  vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5 ad=2.480  as=1.860  pd=17.24  ps=12.93    $ three fingers, 25 ps less quench at ss_hot extracted than 8 um
XMLOAD   sns      vss      load     vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2   ad=0.260  as=0.260  pd=2.30   ps=2.30     $ DC trip 0.2 to 0.3 V over corners
XMLG     load     senseh   vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62     $ cuts the load current while the loop is tripped
XMS      anode    sns      s_x      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46
XMS2     s_x      foot_en  rest     vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46     $ rest path open while sns is re-armed under a high anode
XMT      rest     rest     vss      vss sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=0.9 ad=0.130  as=0.130  pd=1.46   ps=1.46     $ native diode, holds the rest level near 0 V
XMREARM  sns      foot_en  vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62     $ re-arms sns while the anode is high

XMSP     senseh   sns      vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=5    l=0.5 ad=1.550  as=1.550  pd=10.62  ps=10.62    $ skewed 12:1, senseh rises early on a falling sns
XMSN     senseh   sns      vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46     $ minimum, keeps the trip high
XMSR     senseh   schb     sr_x     vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62     $ clears senseh under a high anode, once sns is re-armed
XMSR2    sr_x     sns      vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.155  pd=2.62   ps=1.31     $ in series, so XMSP never fights XMSR

* foot_en = nor(schb, rst)
XMFP1    fp_x     rst      vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5 ad=1.240  as=2.480  pd=8.62   ps=17.24
XMFP2    foot_en  schb     fp_x     vdd sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5 ad=1.240  as=2.480  pd=8.62   ps=17.24    $ schb falls last after a reset, so it sits at the output
XMFN1    foot_en  rst      vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.155  pd=2.62   ps=1.31
XMFN2    foot_en  schb     vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.620  as=0.620  pd=4.62   ps=4.62     $ footer and M_Q off well inside the shortest hold-off

* ------------------------------------------------------------------------------
* Quench pull-up
* ------------------------------------------------------------------------------
* mq_g = nand(senseh, foot_en). M_Q is released with the footer, soon after the
* Schmitt sees the anode high, and enabled again with it when the reset ends.
XMQP1    mq_g     senseh   vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.620  pd=2.31   ps=4.62
XMQP2    mq_g     foot_en  vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.620  pd=2.31   ps=4.62     $ releases M_Q early in the hold-off
XMQN1    mq_g     senseh   mq_x     vss sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5 ad=2.480  as=2.480  pd=17.24  ps=17.24    $ senseh nearest the output, mq_x already low
XMQN2    mq_x     foot_en  vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=16   l=0.5 ad=2.480  as=3.100  pd=17.24  ps=21.55    $ wide, so the two-stack costs little quench time
XMQ      anode    mq_g     vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=50   l=0.5 ad=7.750  as=9.300  pd=53.10  ps=63.72    $ 50 um: 0.5 pJ a count less than 56 um for 20 ps more quench at ss_hot

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------
XMTP1    sch_p    anode    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62     $ sets the lower threshold and the rise
XMTP2    sch      anode    sch_p    vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62     $ sets the lower threshold and the rise
XMTP3    sch_p    sch      vss      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46     $ weak feedback, higher lower threshold
XMTN1    sch      anode    sch_n    vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.465  as=0.233  pd=3.62   ps=1.81     $ three-stack against XMTN3
XMTN2    sch_n    anode    sch_m    vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.233  as=0.233  pd=1.81   ps=1.81     $ three-stack against XMTN3
XMTN4    sch_m    anode    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.233  as=0.465  pd=1.81   ps=3.62     $ three-stack against XMTN3
XMTN3    sch_n    sch      vdd      vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4  l=0.5 ad=0.744  as=0.744  pd=5.42   ps=5.42     $ ratio 1.6 to the stack, upper threshold 2.3 V at ss_hot

XMSBP    schb     sch      vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62     $ skewed low, schb falls early once the anode is low
XMSBN    schb     sch      vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.465  as=0.465  pd=3.62   ps=3.62     $ small, the Schmitt's falling edge starts the hold-off

* ------------------------------------------------------------------------------
* Reset gate
* ------------------------------------------------------------------------------
XMGP0    sch_intb sch_int  vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62
XMGN0    sch_intb sch_int  vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.620  as=0.310  pd=4.62   ps=2.31
XMGP1    rg_b     sch_intb vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.620  pd=2.31   ps=4.62     $ drives drv1 alone
XMGP2    rg_b     dly      vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.620  pd=2.31   ps=4.62
XMGN1    rg_x     sch_intb vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.310  pd=2.31   ps=2.31     $ series pair, dly arrives last
XMGN2    rg_b     dly      rg_x     vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.620  as=0.310  pd=4.62   ps=2.31     $ dly nearest rg_b, so rg_x is already low

* ------------------------------------------------------------------------------
* Kill latch
* ------------------------------------------------------------------------------
* killb = not(dly and cal_b and (rst or kill)). Set by rst, so the pulse runs
* once round the last two driver stages and tracks M_R's speed. Cleared by dly
* falling, and held clear in calibration, where rst must last until launch
* returns.
XMKCP    cal_b    cal33    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.260  as=0.260  pd=2.30   ps=2.30
XMKCN    cal_b    cal33    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46

XMKN1    kn_x     dly      kn_y     vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.465  pd=6.62   ps=3.31     $ three-stack, killb falls 0.1 ns after rst
XMKN2    kn_y     cal_b    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.465  as=0.930  pd=3.31   ps=6.62     $ three-stack, killb falls 0.1 ns after rst
XMKN3    killb    rst      kn_x     vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62     $ rst nearest killb, so kn_x is already low
XMKN4    killb    kill     kn_x     vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46     $ keeper
XMKP1    killb    dly      vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.155  as=0.310  pd=1.31   ps=2.62
XMKP2    killb    cal_b    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.155  as=0.310  pd=1.31   ps=2.62
XMKP3    killb    rst      kp_x     vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.065  pd=1.46   ps=0.73     $ keeper
XMKP4    kp_x     kill     vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.065  as=0.130  pd=0.73   ps=1.46     $ keeper
XMKIP    kill     killb    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.6 ad=0.930  as=1.860  pd=6.62   ps=13.24    $ l = 0.6 sets the pulse: anode under 0.25 V 51 ps before rst falls at ff_cold and ff_hot on the schematic
XMKIN    kill     killb    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62

* ------------------------------------------------------------------------------
* Reset driver
* ------------------------------------------------------------------------------
* drv1 = nor(rg_b, kill)
XMD1P    drv1     rg_b     drv1_p   vdd sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5 ad=0.930  as=1.395  pd=6.62   ps=9.93     $ series pair
XMD1K    drv1_p   kill     vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5 ad=1.395  as=0.930  pd=9.93   ps=6.62     $ series pair
XMD1N    drv1     rg_b     vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.465  as=0.465  pd=3.62   ps=3.62
XMD1L    drv1     kill     vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 ad=1.860  as=1.860  pd=12.62  ps=12.62    $ ends the reset pulse
XMD2P    drv2     drv1     vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=7    l=0.5 ad=1.085  as=1.627  pd=7.62   ps=11.43    $ skewed for the end of the pulse
XMD2N    drv2     drv1     vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62     $ skewed for the end of the pulse
XMD3P    rst      drv2     vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=14   l=0.5 ad=2.170  as=2.712  pd=15.24  ps=19.05    $ last taper stage into the M_R gate
XMD3N    rst      drv2     vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5 ad=1.860  as=3.720  pd=12.62  ps=25.24    $ ends the reset pulse, holds rst low in quench
XMR      anode    rst      vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=36   l=0.5 ad=5.580  as=6.975  pd=38.48  ps=48.10    $ reset 0.45 ns at ss_hot; wider costs quench through the anode junction

.ends duiq_core
