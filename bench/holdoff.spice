* hold-off after calibration, vdd_logic ramped first

.param vdd=3.3 vdd_logic=1.8 logic_first=1
.include pixel_cal.spice
.include schmitt_reference.spice

Vtrig  trig 0 PWL(0 0 114n 0 114.05n 1 114.15n 1 114.2n 0)

.control
set num_threads=1
save v(anode) v(iav) v(xpixel.rst) v(vdd) v(vdd_logic) v(done) v(saturated)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(reference_vdd) v(reference_anode) v(reference_sch)
tran 10p 126n
source $ROOT/bench/schmitt_reference.control
let code_time = 110e-9
source $ROOT/bench/calibration_result.control
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=113n
meas tran holdoff_start when v(anode)=$&schmitt_upper_v rise=1 from=113n
let holdoff_ns = (reset_on - holdoff_start)*1e9
print holdoff_ns calibrated_code calibration_ns saturated_flag
.endc
