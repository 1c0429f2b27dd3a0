* transistor pixel calibrated by the co-simulated logic, no photons
* ==============================================================================
* calibrated_code.spice : calibrated code of the transistor pixel
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 logic_first=0
.include pixel_cal.spice
.include schmitt_reference.spice

Vtrig  trig 0 0

.control
set num_threads=1
save v(vdd) v(vdd_logic) v(done) v(saturated)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(reference_vdd) v(reference_anode) v(reference_sch)
tran 10p 112n
source $ROOT/bench/schmitt_reference.control
let code_time = 110e-9
source $ROOT/bench/calibration_result.control
print calibrated_code calibration_ns saturated_flag schmitt_upper_v
.endc
