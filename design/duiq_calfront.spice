* ==============================================================================
* duiq_calfront.spice : calibration mux, launch and sample flops
* ==============================================================================

.subckt duiq_calfront sch clk33 launch_en33 cal33 rst sch_int early33 vdd vss

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
XMPCALB      cal_b    cal33    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNCALB      cal_b    cal33    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2

* ------------------------------------------------------------------------------
* Launch flop
* ------------------------------------------------------------------------------
XMPLAUNCHCK1 launch_ckb clk33 vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNLAUNCHCK1 launch_ckb clk33 vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPLAUNCHCK2 launch_ckd launch_ckb vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNLAUNCHCK2 launch_ckd launch_ckb vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2

XMNLAUNCHT1  launch_ma launch_ckb launch_en33 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPLAUNCHT1  launch_ma launch_ckd launch_en33 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPLAUNCHMA  launch_mb launch_ma vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPLAUNCHMB  launch_mb cal33    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNLAUNCHMA  launch_mb launch_ma launchm_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNLAUNCHMB  launchm_x cal33    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPLAUNCHMF  launch_mf launch_mb vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNLAUNCHMF  launch_mf launch_mb vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNLAUNCHT2  launch_ma launch_ckd launch_mf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPLAUNCHT2  launch_ma launch_ckb launch_mf vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84

XMNLAUNCHT3  launch_sa launch_ckd launch_mb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPLAUNCHT3  launch_sa launch_ckb launch_mb vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPLAUNCHSA  launchs_x cal_b    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=1 as=1 pd=5 ps=5
XMPLAUNCHSB  launch_q launch_sa launchs_x vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=1 as=1 pd=5 ps=5
XMNLAUNCHSA  launch_q cal_b    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMNLAUNCHSB  launch_q launch_sa vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPLAUNCHSF  launch_sf launch_q vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNLAUNCHSF  launch_sf launch_q vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNLAUNCHT4  launch_sa launch_ckb launch_sf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPLAUNCHT4  launch_sa launch_ckd launch_sf vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84

XMPLOUT      launch   launch_q vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNLOUT      launch   launch_q vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=0.5  ad=0.225 as=0.225 pd=1.9 ps=1.9   $ 0.45 um: the launch edge follows the Schmitt path within 0.05 ns at every corner
* The Schmitt output drives the core's schb inverter, so launch drives an
* inverter of about that gate load; its nfet at 0.95 um centres the calibration
* offset over the corners.
XMPLLOAD     launch_load launch vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5  as=0.5  pd=3 ps=3
XMNLLOAD     launch_load launch vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.95 l=0.5  ad=0.475 as=0.475 pd=2.9 ps=2.9

* ------------------------------------------------------------------------------
* Sample flop
* ------------------------------------------------------------------------------
* Two more stages delay the sample edge, which centres the offset because
* they scale over corners as the launch flop does. The clock inverters are at
* l = 0.5: with the extracted core the Schmitt path is 0.09 to 0.13 ns slower,
* and a longer first inverter left the offset at -0.14 ns at ss_hot.
XMPSDELAY1   sample_db  clk33        vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNSDELAY1   sample_db  clk33        vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPSDELAY2   sample_d   sample_db    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNSDELAY2   sample_d   sample_db    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPSAMPLECK1 sample_ckb sample_d     vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNSAMPLECK1 sample_ckb sample_d     vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPSAMPLECK2 sample_ckd sample_ckb vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNSAMPLECK2 sample_ckd sample_ckb vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2

XMNSAMPLET1  sample_ma sample_ckb rst      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPSAMPLET1  sample_ma sample_ckd rst      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPSAMPLEMA  sample_mb sample_ma vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPSAMPLEMB  sample_mb cal33    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNSAMPLEMA  sample_mb sample_ma samplem_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNSAMPLEMB  samplem_x cal33    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPSAMPLEMF  sample_mf sample_mb vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNSAMPLEMF  sample_mf sample_mb vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNSAMPLET2  sample_ma sample_ckd sample_mf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPSAMPLET2  sample_ma sample_ckb sample_mf vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84

XMNSAMPLET3  sample_sa sample_ckd sample_mb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPSAMPLET3  sample_sa sample_ckb sample_mb vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMPSAMPLESA  samples_x cal_b    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=1 as=1 pd=5 ps=5
XMPSAMPLESB  sample_q sample_sa samples_x vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=1 as=1 pd=5 ps=5
XMNSAMPLESA  sample_q cal_b    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMNSAMPLESB  sample_q sample_sa vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPSAMPLESF  sample_sf sample_q vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNSAMPLESF  sample_sf sample_q vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNSAMPLET4  sample_sa sample_ckb sample_sf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMPSAMPLET4  sample_sa sample_ckd sample_sf vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84

XMPEOUT1     sample_qb sample_q vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNEOUT1     sample_qb sample_q vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2
XMPEOUT2     early33  sample_qb vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.5 as=0.5 pd=3 ps=3
XMNEOUT2     early33  sample_qb vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.25 as=0.25 pd=2 ps=2

* ------------------------------------------------------------------------------
* Mux
* ------------------------------------------------------------------------------
XMPMUXSA     mux_s    sch      vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5                 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMPMUXSB     mux_s    cal_b    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5                 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMNMUXSA     mux_s    sch      muxs_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5                 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMNMUXSB     muxs_x   cal_b    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5                 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMPMUXLA     mux_l    launch   vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=4          l=0.5 ad=2 as=2 pd=9 ps=9
XMPMUXLB     mux_l    cal33    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=4          l=0.5 ad=2 as=2 pd=9 ps=9
XMNMUXLA     mux_l    launch   muxl_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=4          l=0.5 ad=2 as=2 pd=9 ps=9
XMNMUXLB     muxl_x   cal33    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=4          l=0.5 ad=2 as=2 pd=9 ps=9
XMPMUXOA     sch_int  mux_s    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=5                   l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMPMUXOB     sch_int  mux_l    vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=5                   l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMNMUXOA     sch_int  mux_s    muxo_x   vss sky130_fd_pr__nfet_g5v0d10v5 w=5                   l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMNMUXOB     muxo_x   mux_l    vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=5                   l=0.5 ad=2.5 as=2.5 pd=11 ps=11

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_cal_b       cal_b       vss 2f
Cw_launch_ma   launch_ma   vss 0.5f
Cw_launch_mf   launch_mf   vss 0.5f
Cw_launch_sa   launch_sa   vss 0.5f
Cw_launch_sf   launch_sf   vss 0.5f
Cw_launchm_x   launchm_x   vss 0.5f
Cw_launchs_x   launchs_x   vss 0.5f
Cw_launch_ckb  launch_ckb  vss 1f
Cw_launch_ckd  launch_ckd  vss 1f
Cw_launch_mb   launch_mb   vss 1f
Cw_launch_q    launch_q    vss 1f
Cw_launch      launch      vss 1f
Cw_sample_ma   sample_ma   vss 0.5f
Cw_sample_mf   sample_mf   vss 0.5f
Cw_sample_sa   sample_sa   vss 0.5f
Cw_sample_sf   sample_sf   vss 0.5f
Cw_samplem_x   samplem_x   vss 0.5f
Cw_samples_x   samples_x   vss 0.5f
Cw_sample_db   sample_db   vss 0.5f
Cw_sample_d    sample_d    vss 0.5f
Cw_sample_ckb  sample_ckb  vss 1f
Cw_sample_ckd  sample_ckd  vss 1f
Cw_sample_mb   sample_mb   vss 1f
Cw_sample_q    sample_q    vss 1f
Cw_sample_qb   sample_qb   vss 0.5f
Cw_muxs_x      muxs_x      vss 0.5f
Cw_muxl_x      muxl_x      vss 0.5f
Cw_muxo_x      muxo_x      vss 0.5f
Cw_mux_s       mux_s       vss 1f
Cw_mux_l       mux_l       vss 1f

.ends duiq_calfront
