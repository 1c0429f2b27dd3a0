* reset time and reset pulse

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

.control
set num_threads=1
tran 5p 50n
meas tran vdd_final find v(vdd) at=38n
let half = vdd_final/2
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=39n
meas tran reset_off when v(xpixel.rst)=$&half fall=1 from=39n
meas tran anode_low when v(anode)=0.25 fall=1 from=39n
let reset_ns = (anode_low - reset_on)*1e9
let reset_pulse_ns = (reset_off - reset_on)*1e9
let reset_margin_ns = (reset_off - anode_low)*1e9
print reset_ns reset_pulse_ns reset_margin_ns
.endc
