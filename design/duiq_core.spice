* ==============================================================================
* duiq_core.spice : sense, quench, Schmitt and reset core
* ==============================================================================

.subckt duiq_core anode sch sch_int dly rst cal33 vdd vss

* ------------------------------------------------------------------------------
* Sense stage
* ------------------------------------------------------------------------------
XMSENSE  sns      anode    foot   vss sky130_fd_pr__nfet_05v0_nvt  w=20   l=0.9 ad=3.100  as=4.650  pd=21.24  ps=31.86     $ 7 uA/um at 0.3 V, gm/ID table; trips the loop near 0.3 V
XMFOOT   foot     rst_n    vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5 ad=2.480  as=2.480  pd=17.24  ps=17.24      $ three fingers, 25 ps less quench at ss_hot extracted than 8 um; off in reset
XMLOAD   sns      vss      load   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2   ad=0.260  as=0.260  pd=2.30   ps=2.30       $ same current as 2.52/6 within 3 %, a ninth of its channel on sns; DC trip 0.2 to 0.3 V over corners
XMLG     load     senseh   vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62            $ cuts the load current while the loop is tripped
XMS      anode    sns      rest   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46       $ minimum, off once sns falls
XMT      rest     rest     vss    vss sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=0.9 ad=0.130  as=0.130  pd=1.46   ps=1.46       $ native diode, holds the rest level near 0 V
XMREARM  sns      rst_n    vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62          $ sns above the inverter trip before rst_n rises

XMSP     senseh   sns      vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=5    l=0.5 ad=1.550  as=1.550  pd=10.62  ps=10.62         $ skewed 12:1, senseh rises early on a falling sns
XMSN     senseh   sns      vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46       $ minimum, keeps the trip high
XMSR     senseh   rst      sr_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.155  pd=2.62   ps=1.31            $ clears senseh in reset, once sns is re-armed
XMSR2    sr_x     sns      vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.155  as=0.310  pd=1.31   ps=2.62            $ in series, so XMSP never fights XMSR

* ------------------------------------------------------------------------------
* Quench pull-up
* ------------------------------------------------------------------------------
* mq_g = nand(senseh, arm). arm carries the reset gate and the reset pulse, so
* only two devices stand between senseh and M_Q's gate.
XMQP1    mq_g     senseh   vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5  l=0.5 ad=0.465  as=0.465  pd=3.62   ps=3.62          $ holds M_Q off between events
XMQP2    mq_g     arm      vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=5    l=0.5 ad=0.775  as=1.550  pd=5.62   ps=11.24     $ M_Q off two stages before M_R turns on
XMQN1    mq_g     senseh   mq_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5 ad=2.480  as=2.480  pd=17.24  ps=17.24   $ senseh nearest the output, mq_x already low
XMQN2    mq_x     arm      vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 ad=1.550  as=3.100  pd=10.62  ps=21.24     $ two-stack, mq_g falls 40 ps sooner at ss_hot than through three
XMQ      anode    mq_g     vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=50   l=0.5 ad=7.750  as=9.300  pd=53.10  ps=63.72       $ 50 um: 0.5 pJ a count less than 56 um for 20 ps more quench at ss_hot

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------
XMTP1    sch_p    anode    vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.465  as=0.930  pd=3.31   ps=6.62          $ sets the lower threshold and the rise
XMTP2    sch      anode    sch_p  vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.465  pd=6.62   ps=3.31          $ sets the lower threshold and the rise
XMTP3    sch_p    sch      vss    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46       $ weak feedback, higher lower threshold
XMTN1    sch      anode    sch_n  vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.465  as=0.233  pd=3.62   ps=1.81          $ three-stack against XMTN3
XMTN2    sch_n    anode    sch_m  vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.233  as=0.233  pd=1.81   ps=1.81          $ three-stack against XMTN3
XMTN4    sch_m    anode    vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.233  as=0.465  pd=1.81   ps=3.62          $ three-stack against XMTN3
XMTN3    sch_n    sch      vdd    vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4  l=0.5 ad=0.744  as=0.744  pd=5.42   ps=5.42        $ ratio 1.6 to the stack, upper threshold 2.3 V at ss_hot

* ------------------------------------------------------------------------------
* Reset gate
* ------------------------------------------------------------------------------
XMGP0    sch_intb sch_int  vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62      
XMGN0    sch_intb sch_int  vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.620  as=0.310  pd=4.62   ps=2.31   $ sch_intb falls fast, since it releases M_Q
XMGP1    rg_b     sch_intb vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.620  pd=2.31   ps=4.62       $ drives drv1 alone
XMGP2    rg_b     dly      vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.620  pd=2.31   ps=4.62
XMGN1    rg_x     sch_intb vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.310  as=0.310  pd=2.31   ps=2.31       $ series pair, dly arrives last
XMGN2    rg_b     dly      rg_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.620  as=0.310  pd=4.62   ps=2.31       $ dly nearest rg_b, so rg_x is already low

* arm = not((sch_intb and dly) or rst_d) falls on the same edge as rg_b, and
* rises only after rst_n, once sns has been re-armed, as M_Q would otherwise
* relatch the loop.
XMAN1    arm_x    sch_intb vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.465  as=0.930  pd=3.31   ps=6.62       $ series pair as for rg_b
XMAN2    arm      dly      arm_x  vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.465  pd=6.62   ps=3.31
XMAN3    arm      rst_d    vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.155  pd=2.62   ps=1.31
XMAP1    arm      rst_d    arm_p  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.240  as=0.620  pd=8.62   ps=4.31       $ with XMAP2, releases M_Q soon after rst_n rises
XMAP2    arm_p    sch_intb vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=0.620  as=1.240  pd=4.31   ps=8.62
XMAP3    arm_p    dly      vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62

* ------------------------------------------------------------------------------
* Kill latch
* ------------------------------------------------------------------------------
* killb = not(dly and cal_b and (rst or kill)). Set by rst, so the pulse runs
* once round the last two driver stages and tracks M_R's speed. Cleared by dly
* falling, and held clear in calibration, where rst must last until launch
* returns.
XMKCP    cal_b    cal33    vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.260  as=0.260  pd=2.30   ps=2.30    
XMKCN    cal_b    cal33    vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46    

XMKN1    kn_x     dly      kn_y     vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.465  as=0.465  pd=3.31   ps=3.31   $ three-stack, killb falls 0.1 ns after rst
XMKN2    kn_y     cal_b    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.465  as=0.930  pd=3.31   ps=6.62   $ three-stack, killb falls 0.1 ns after rst
XMKN3    killb    rst      kn_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.465  pd=6.62   ps=3.31   $ rst nearest killb, so kn_x is already low
XMKN4    killb    kill     kn_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46   $ keeper
XMKP1    killb    dly      vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.155  as=0.310  pd=1.31   ps=2.62    
XMKP2    killb    cal_b    vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.155  as=0.310  pd=1.31   ps=2.62    
XMKP3    killb    rst      kp_x   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.130  as=0.065  pd=1.46   ps=0.73       $ keeper
XMKP4    kp_x     kill     vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.065  as=0.130  pd=0.73   ps=1.46       $ keeper
XMKIP    kill     killb    vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.8  ad=0.930  as=1.860  pd=6.62   ps=13.24    $ l = 0.8 sets the pulse: anode under 0.25 V 65 ps before rst falls at ff_cold on the schematic
XMKIN    kill     killb    vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.155  pd=2.62   ps=1.31    

* ------------------------------------------------------------------------------
* Reset driver
* ------------------------------------------------------------------------------
* drv1 = nor(rg_b, kill)
XMD1P    drv1     rg_b     drv1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5 ad=0.930  as=1.395  pd=6.62   ps=9.93   $ series pair
XMD1K    drv1_p   kill     vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5 ad=1.395  as=0.930  pd=9.93   ps=6.62   $ series pair
XMD1N    drv1     rg_b     vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.465  as=0.465  pd=3.62   ps=3.62    
XMD1L    drv1     kill     vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 ad=1.860  as=1.860  pd=12.62  ps=12.62   $ ends the reset pulse
XMD2P    drv2     drv1     vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=7    l=0.5 ad=1.085  as=1.627  pd=7.62   ps=11.43   $ skewed for the end of the pulse
XMD2N    drv2     drv1     vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.930  as=0.930  pd=6.62   ps=6.62   $ skewed for the end of the pulse
XMD3P    rst      drv2     vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=14   l=0.5 ad=2.170  as=2.712  pd=15.24  ps=19.05   $ last taper stage into the M_R gate
XMD3N    rst      drv2     vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5 ad=1.860  as=3.720  pd=12.62  ps=25.24   $ ends the reset pulse, holds rst low in quench
XMR      anode    rst      vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=36   l=0.5 ad=5.580  as=6.975  pd=38.48  ps=48.10     $ reset 0.45 ns at ss_hot; wider costs quench through the anode junction

XMHP     rst_n    rst      vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62        $ rst_n 0.83 ns after rst at ss_hot, so sns is re-armed before M_Q is released
XMHN     rst_n    rst      vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.465  as=0.465  pd=3.62   ps=3.62            $ rst_n to ground early in the pulse, so the footer is off and re-arm starts
XMRDP    rst_d    rst_n    vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42    l=0.5 ad=0.130  as=0.130  pd=1.46   ps=1.46
XMRDN    rst_d    rst_n    vss    vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.310  as=0.310  pd=2.62   ps=2.62        $ rst_d falls fast, since it releases M_Q

.ends duiq_core
