* pixel dead time and hold-off at the model's calibrated code
* ==============================================================================
* model_check.spice : pixel dead time at a fixed code
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 code=32 schmitt_upper=2.5
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

* Schmitt upper threshold from the fit, as a node for the measure
Vupper upper_level 0 {schmitt_upper}

.control
set num_threads=1
save v(anode) v(iav) v(xpixel.rst) v(vdd) v(upper_level)
tran 5p 50n
meas tran vdd_final find v(vdd) at=38n
let half = vdd_final/2
meas tran onset when v(iav)=100 rise=1 from=39n
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=39n
meas tran reset_done when v(anode)=0.25 fall=1 from=39n
meas tran upper find v(upper_level) at=1n
meas tran crossing when v(anode)=$&upper rise=1 from=39n
let dead_time_ns = (reset_done - onset)*1e9
let holdoff_ns = (reset_on - crossing)*1e9
print dead_time_ns holdoff_ns
.endc
