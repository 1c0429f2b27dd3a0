* ==============================================================================
* duiq_lsdown.spice : 3.3 V to 1.8 V level shifter
* ==============================================================================

.subckt duiq_lsdown in out vdd_logic vss

* thick-oxide input inverter
XMPI inb in vdd_logic vdd_logic sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5 ad=1.5 as=1.5 pd=7.0 ps=7.0  $ 50 uA at 1.62 V ss_cold
XMNI inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84         $ full 3.3 V gate drive

* output inverter
XMPO out inb vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO out inb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ low trip point for the slow inb rise

* wire estimates
Cw_inb inb vss 1f

.ends duiq_lsdown
