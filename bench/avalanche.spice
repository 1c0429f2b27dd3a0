* avalanche current at reset turn-on, shortest code

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

.control
set num_threads=1
tran 5p 50n
meas tran vdd_final find v(vdd) at=38n
let half = vdd_final/2
meas tran onset when v(iav)=100 rise=1 from=39n
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=39n
meas tran current find v(iav) at=reset_on
let current_at_reset_ua = abs(current)
print current_at_reset_ua
.endc
