* whole-path hold-off at a fixed trim code, for drift over temperature and supply
* ==============================================================================
* drift.spice : hold-off of one pixel at a set code
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 code=64
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

* ------------------------------------------------------------------------------
* Schmitt threshold reference
* ------------------------------------------------------------------------------
.include schmitt_reference.spice

.control
set num_threads=1
save v(anode) v(xpixel.rst) v(vdd) v(vdd_logic)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(reference_vdd) v(reference_anode) v(reference_sch)
tran 5p 54n
source $ROOT/bench/schmitt_reference.control

* supplies and hold-off
meas tran vdd_final find v(vdd) at=38n
meas tran logic_final find v(vdd_logic) at=38n
let half = vdd_final/2
let logic_half = logic_final/2
meas tran holdoff_start when v(anode)=$&schmitt_upper_v rise=1 from=39n
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=39n
let holdoff_ns = (reset_on - holdoff_start)*1e9

* code read back at the pixel
* The code is read from the trim inputs so that a parameter that did not
* reach the deck shows up as a wrong code, not as a plausible hold-off.
let static_code = 0
let weight = 1
let bit = 0
while bit < 7
  meas tran level find v(trim$&bit) at=38n
  if level gt logic_half
    let static_code = static_code + weight
  end
  let weight = 2*weight
  let bit = bit + 1
end

print holdoff_ns static_code schmitt_upper_v vdd_final logic_final
.endc
