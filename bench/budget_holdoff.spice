* hold-off path breakdown at one trim code
* ==============================================================================
* budget_holdoff.spice : hold-off path crossings node by node
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)
Vcode  code_value 0 {code}

* ------------------------------------------------------------------------------
* Schmitt threshold reference
* ------------------------------------------------------------------------------
.include schmitt_reference.spice

.control
set num_threads=1
save v(anode) v(iav) v(code_value) v(vdd) v(xpixel.sch) v(xpixel.sch_int) v(xpixel.dly) v(xpixel.rst)
+ v(xpixel.xholdoff.mid) v(xpixel.xcore.rg_b) v(xpixel.xcore.drv1) v(xpixel.xcore.drv2)
+ v(reference_vdd) v(reference_anode) v(reference_sch)
+ v(xpixel.trim33_0) v(xpixel.trim33_1) v(xpixel.trim33_2) v(xpixel.trim33_3)
+ v(xpixel.trim33_4) v(xpixel.trim33_5) v(xpixel.trim33_6)
tran 5p 52n
source $ROOT/bench/schmitt_reference.control
meas tran vdd_final find v(vdd) at=38n
let half = vdd_final/2

* ------------------------------------------------------------------------------
* Trim code read back
* ------------------------------------------------------------------------------
* Each up-shifted bit counts when it is above half the supply, and the code
* must read back as the one set.
let code_read = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran trim_level find v(xpixel.trim33_$bit) at=38n
  if trim_level gt half
    let code_read = code_read + weight
  end
  let weight = 2*weight
end

* ------------------------------------------------------------------------------
* Crossings along the path
* ------------------------------------------------------------------------------
meas tran start_time when v(anode)=$&schmitt_upper_v rise=1 from=39n
meas tran sch_time when v(xpixel.sch)=$&half fall=1 from=39n
meas tran sch_int_time when v(xpixel.sch_int)=$&half fall=1 from=39n
meas tran ramp_time when v(xpixel.xholdoff.mid)=$&half fall=1 from=39n
meas tran dly_time when v(xpixel.dly)=$&half rise=1 from=39n
meas tran rg_b_time when v(xpixel.xcore.rg_b)=$&half fall=1 from=39n
meas tran drv1_time when v(xpixel.xcore.drv1)=$&half rise=1 from=39n
meas tran drv2_time when v(xpixel.xcore.drv2)=$&half fall=1 from=39n
meas tran rst_time when v(xpixel.rst)=$&half rise=1 from=39n

* Quench before the path, and reset and dead time after it
meas tran onset when v(iav)=100 rise=1 from=39n
meas tran anode_low when v(anode)=0.25 fall=1 from=39n
let quench_ns = (start_time - onset)*1e9
let reset_ns = (anode_low - rst_time)*1e9
let dead_time_ns = (anode_low - onset)*1e9

let path_sch_ns = (sch_time - start_time)*1e9
let path_sch_int_ns = (sch_int_time - start_time)*1e9
let path_ramp_ns = (ramp_time - start_time)*1e9
let path_dly_ns = (dly_time - start_time)*1e9
let path_rg_b_ns = (rg_b_time - start_time)*1e9
let path_drv1_ns = (drv1_time - start_time)*1e9
let path_drv2_ns = (drv2_time - start_time)*1e9
let path_rst_ns = (rst_time - start_time)*1e9
meas tran code_set find v(code_value) at=1n

print code_set code_read schmitt_upper_v
print path_sch_ns path_sch_int_ns path_ramp_ns path_dly_ns
print path_rg_b_ns path_drv1_ns path_drv2_ns path_rst_ns
print quench_ns reset_ns dead_time_ns
.endc
