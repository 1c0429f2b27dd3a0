* ==============================================================================
* spad.spice : SPAD bench model with smooth avalanche latch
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
* The state node s runs from 0 to 1. A trigger sets it only while the current
* would exceed the latch current, and it clears once the current falls below it.
.param vlatch = {ilatch*rd}
Cstate  s  0  1p
Bstate  0  s  I = {1p/tau} * ( 0.5*(1+tanh((v(trig)-0.5)/0.05)) * 0.5*(1+tanh((v(cathode)-v(anode)-vbd-vlatch)/0.01)) * (1-v(s))
+                              - 0.5*(1+tanh((vlatch-(v(cathode)-v(anode)-vbd))/0.01)) * v(s) )
Rstate  s  0  1e12

* ------------------------------------------------------------------------------
* Avalanche current
* ------------------------------------------------------------------------------
Bavalanche  cathode  anode  I = v(s) * max(v(cathode)-v(anode)-vbd, 0) / rd

* Current readout in uA, as a voltage on iav
Breadout  iav  0  V = 1e6 * v(s) * max(v(cathode)-v(anode)-vbd, 0) / rd

.ends spad
