* reset time and reset pulse

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

.control
set num_threads=1
tran 5p 50n

let vdd_final = -1
let resting = 10
let reset_on = -1
let reset_off = -1
let anode_low = -1
meas tran vdd_final find v(vdd) at=38n
meas tran resting find v(anode) at=39.9n
let half = vdd_final/2
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=40n
meas tran reset_off when v(xpixel.rst)=$&half fall=1 from=$&reset_on
meas tran anode_low when v(anode)=0.25 fall=1 from=$&reset_on

let reset_ns = (anode_low - reset_on)*1e9
let reset_pulse_ns = (reset_off - reset_on)*1e9
let reset_margin_ns = (reset_off - anode_low)*1e9

* A pixel that free-runs from power-up gives edges of its own cycle, so every
* figure is voided unless the anode rests before the photon.
if (vdd_final lt 0) or (reset_on lt 40e-9) or (reset_off lt 0) or (anode_low lt 0)
  echo "Error: a measure of the reset bench found nothing"
  let reset_ns = 999
  let reset_pulse_ns = 999
  let reset_margin_ns = -999
end
if abs(resting) gt 0.25
  echo "Error: anode at $&resting V before the photon, the pixel is not at rest"
  let reset_ns = 999
  let reset_pulse_ns = 999
  let reset_margin_ns = -999
end
print reset_ns reset_pulse_ns reset_margin_ns
.endc
