* ==============================================================================
* duiq_lsup.spice : 1.8 V to 3.3 V level shifter, low while unpowered
* ==============================================================================

.subckt duiq_lsup in out vdd_logic vdd vss

* input inverter
XMPI inb in vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives XMN2, sets the falling delay
XMNI inb in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* pull-downs
* The foot device cuts XMN1 while vdd_logic is absent, because in then floats
* up to a junction drop and its leakage would set the pair to out high.
XMN1 xb in foot vss sky130_fd_pr__nfet_g5v0d10v5 w=12.0 l=0.5 ad=6.0 as=6.0 pd=25.0 ps=25.0           $ stack 440 uA at 1.62 V ss_cold, 2.7x XMP1
XMN3 foot vdd_logic vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.0 l=0.5 ad=6.0 as=6.0 pd=25.0 ps=25.0
XMN2 x inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=3.0 as=3.0 pd=13.0 ps=13.0             $ 440 uA against 46 uA of XMP2

* cross-coupled pair
XMP1 xb x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4.0 ps=4.0              $ xb rise, falling delay 0.52 ns ss_cold
XMP2 x xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84           $ minimum, only restores x

* power-up bias
* Both pull-downs are off while vdd_logic is absent, so these gate capacitors
* hold x low and lift xb as vdd ramps, and the pair settles with out low.
XMCX vss x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=1.0 ad=1.0 as=1.0 pd=5.0 ps=5.0               $ about 6 fF to vss
XMCB vdd xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1.0 ad=0.3 as=0.3 pd=2.2 ps=2.2              $ about 2 fF to vdd

* output inverter
XMPO out xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.6 as=0.6 pd=3.4 ps=3.4              $ 15 fF in about 0.2 ns at ss_cold, inverter table
XMNO out xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.6 as=0.6 pd=3.4 ps=3.4              $ low trip point, balances the duty cycle

* wire estimates
Cw_inb   inb   vss 1f
Cw_x     x     vss 1f
Cw_xb    xb    vss 1f
Cw_foot  foot  vss 0.5f

.ends duiq_lsup
