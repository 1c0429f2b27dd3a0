* quench time, resting anode and Schmitt upper threshold

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

* ------------------------------------------------------------------------------
* Photon
* ------------------------------------------------------------------------------
Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

* ------------------------------------------------------------------------------
* Schmitt threshold reference
* ------------------------------------------------------------------------------
.include schmitt_reference.spice

.control
set num_threads=1

tran 5p 52n
source $ROOT/bench/schmitt_reference.control
meas tran vdd_final find v(vdd) at=38n
meas tran resting find v(anode) at=39.9n
meas tran onset when v(iav)=100 rise=1 from=39n
meas tran crossing when v(anode)=$&schmitt_upper_v rise=1 from=39n
let quench_ns = (crossing - onset)*1e9
let resting_anode_v = abs(resting)
print quench_ns resting_anode_v schmitt_upper_v
.endc
