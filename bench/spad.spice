* ==============================================================================
* spad.spice : SPAD bench model with bistable avalanche latch
* ==============================================================================

* Device figures from "A Compact High-Speed Active Quenching and Recharging
* Circuit for SPAD Detectors", sections 3 and 4.

.subckt spad anode cathode trig iav vbd=15.5 rd=3.07k ilatch=100u tau=50p

* ------------------------------------------------------------------------------
* Capacitances
* ------------------------------------------------------------------------------
Cstray  anode    0       0.783p
Cjunc   cathode  anode   10f

* ------------------------------------------------------------------------------
* Avalanche latch
* ------------------------------------------------------------------------------
* The state s grows toward 1 while the trigger is high or the avalanche current
* is above the latch current, and decays toward 0 otherwise. The comparison is
* only 2 uA wide, so any state between the two ends is unstable and a trigger
* on the latch-off edge ends either fully latched or with no current. It is
* centred 5 uA low because the latched state then ends at 100.6 uA.
.param rate     = {1p/tau}
.param width_ua = {0.02e6*ilatch}
.param centre_ua = {0.95e6*ilatch}
Bover   over   0  V = max(v(cathode)-v(anode)-vbd, 0)
Bfull   full   0  V = 1e6*v(over)/rd
Bgate   gate   0  V = 0.5*(1+tanh((v(trig)-0.5)/0.05)) * 0.5*(1+tanh((v(cathode)-v(anode)-vbd)/0.01))
Babove  above  0  V = 0.5*(1+tanh((v(s)*v(full)-centre_ua)/width_ua))
Cstate  s      0  1p
Bstate  0      s  I = rate * ( (1-v(s)) * (v(gate) + v(above) - v(gate)*v(above))
+                              - v(s) * (1-v(above)) * (1-v(gate)) )
Rstate  s      0  1e12

* ------------------------------------------------------------------------------
* Avalanche current
* ------------------------------------------------------------------------------
Bavalanche  cathode  anode  I = 1e-6 * v(s) * v(full)

* Current readout in uA, as a voltage on iav
Breadout    iav      0      V = v(s) * v(full)

.ends spad
