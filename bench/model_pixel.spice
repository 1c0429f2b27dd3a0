* pixel waveform points and core thresholds for the model's fit
* ==============================================================================
* model_pixel.spice : pixel waveform points for the model's fit
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 code=32
.include pixel_static.spice

Vtrig  trig 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

.include schmitt_reference.spice

* ------------------------------------------------------------------------------
* Sense trip and Schmitt lower threshold references
* ------------------------------------------------------------------------------
* Two cores are first reset through sch_int and dly, which arms their sense
* stage. Stiff ramps then drive their anodes up, and the quench pull-up turning
* on shows as current into the ramp source. The ramps then fall from the rail
* for the Schmitt lower threshold. 2*v_slow - v_fast removes the delays.
Varm_int     sense_int  0 PWL(0 0 1n 0 1.1n {vdd})
Varm_dly     sense_dly  0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Vsense_slow  sense_slow 0 PWL(0 0 2n 0 22n 0.8 24n {vdd} 26n {vdd} 46n 0)
Vsense_fast  sense_fast 0 PWL(0 0 2n 0 12n 0.8 14n {vdd} 26n {vdd} 36n 0)
Xsense_slow  sense_slow sense_sch_slow sense_int sense_dly sense_rst_slow
+            reference_vdd reference_vdd 0 duiq_core
Xsense_fast  sense_fast sense_sch_fast sense_int sense_dly sense_rst_fast
+            reference_vdd reference_vdd 0 duiq_core

.control
set num_threads=1
save v(anode) v(iav) v(xpixel.rst) v(xpixel.sch) v(count) v(vdd) v(vdd_logic)
+ v(reference_vdd) v(reference_anode) v(reference_sch)
+ i(Vsense_slow) i(Vsense_fast) v(sense_slow) v(sense_fast) v(sense_sch_slow) v(sense_sch_fast)
tran 5p 52n
source $ROOT/bench/schmitt_reference.control

* Sense trip
meas tran sense_time_slow when i(Vsense_slow)=300u rise=1
meas tran sense_time_fast when i(Vsense_fast)=300u rise=1
meas tran sense_level_slow find v(sense_slow) at=sense_time_slow
meas tran sense_level_fast find v(sense_fast) at=sense_time_fast
let sense_trip_v = 2*sense_level_slow - sense_level_fast

* Schmitt lower threshold
meas tran lower_time_slow when v(sense_sch_slow)=$&reference_half rise=1 from=26n
meas tran lower_time_fast when v(sense_sch_fast)=$&reference_half rise=1 from=26n
meas tran lower_level_slow find v(sense_slow) at=lower_time_slow
meas tran lower_level_fast find v(sense_fast) at=lower_time_fast
let schmitt_lower_v = 2*lower_level_slow - lower_level_fast

* Pixel event
meas tran vdd_final find v(vdd) at=38n
meas tran logic_final find v(vdd_logic) at=38n
let half = vdd_final/2
let logic_half = logic_final/2
meas tran resting find v(anode) at=39.9n
meas tran onset when v(iav)=100 rise=1 from=39n
meas tran anode_low_time when v(anode)=0.1 rise=1 from=39n
meas tran anode_high_time when v(anode)=0.2 rise=1 from=39n
meas tran anode_mid_time when v(anode)=1.2 rise=1 from=39n
meas tran crossing when v(anode)=$&schmitt_upper_v rise=1 from=39n
meas tran count_on when v(count)=$&logic_half rise=1 from=39n
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=39n
meas tran anode_top find v(anode) at=reset_on
meas tran reset_done when v(anode)=0.25 fall=1 from=39n
meas tran reset_off when v(xpixel.rst)=$&half fall=1 from=39n
meas tran anode_lower when v(anode)=$&schmitt_lower_v fall=1 from=39n
meas tran sch_high when v(xpixel.sch)=$&half rise=1 from=39n
meas tran count_off when v(count)=$&logic_half fall=1 from=39n
meas tran anode_release find v(anode) at=reset_off
let settle_time = reset_off + 2e-9
meas tran anode_settled find v(anode) at=$&settle_time

* Figures, times in ns from the avalanche onset
let anode_low_ns = (anode_low_time - onset)*1e9
let anode_high_ns = (anode_high_time - onset)*1e9
let anode_mid_ns = (anode_mid_time - onset)*1e9
let crossing_ns = (crossing - onset)*1e9
let count_on_ns = (count_on - crossing)*1e9
let holdoff_ns = (reset_on - crossing)*1e9
let reset_ns = (reset_done - reset_on)*1e9
let pulse_ns = (reset_off - reset_on)*1e9
let schmitt_rise_ns = (sch_high - anode_lower)*1e9
let count_off_ns = (count_off - sch_high)*1e9
let dead_time_ns = (reset_done - onset)*1e9
print vdd_final resting sense_trip_v schmitt_upper_v schmitt_lower_v anode_top
print anode_low_ns anode_high_ns anode_mid_ns crossing_ns count_on_ns
print holdoff_ns reset_ns pulse_ns schmitt_rise_ns count_off_ns dead_time_ns
print anode_release anode_settled
.endc
