* whole-path hold-off at codes 0 and 127

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

* ------------------------------------------------------------------------------
* Second pixel at code 127
* ------------------------------------------------------------------------------
Xspad_long   anode_long cathode trig iav_long spad
Xpixel_long  anode_long count_long clk cal launch_en vdd_logic vdd_logic
+            vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic early_long vdd
+            vdd_logic 0 duiq_frontend
Xload_long   count_long 0 0 vdd_logic vdd_logic count_long_load sky130_fd_sc_hd__buf_1
Xload_early_long early_long 0 0 vdd_logic vdd_logic early_long_load sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Schmitt threshold reference
* ------------------------------------------------------------------------------
.include schmitt_reference.spice

.control
set num_threads=1
tran 10p 60n
source $ROOT/bench/schmitt_reference.control
meas tran vdd_final find v(vdd) at=38n
let half = vdd_final/2
meas tran start_short when v(anode)=$&schmitt_upper_v rise=1 from=39n
meas tran reset_short when v(xpixel.rst)=$&half rise=1 from=39n
meas tran start_long when v(anode_long)=$&schmitt_upper_v rise=1 from=39n
meas tran reset_long when v(xpixel_long.rst)=$&half rise=1 from=39n
let holdoff_code0_ns = (reset_short - start_short)*1e9
let holdoff_code127_ns = (reset_long - start_long)*1e9
print holdoff_code0_ns holdoff_code127_ns
.endc
