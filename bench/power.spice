* power at 10 Mcps after calibration, bench clock running

.param vdd=3.3 vdd_logic=1.8 logic_first=1
.include pixel_cal.spice

Vtrig  trig 0 PULSE(0 1 150n 50p 50p 100p 100n 2)

.control
set num_threads=1
save v(vdd) v(vdd_logic) v(supply_src) v(logic_src) i(vsupply) i(vlogic) v(done) v(saturated)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(count)
tran 10p 345n
source $ROOT/bench/calibration_result.control
let supply_power = -v(supply_src)*i(vsupply)
let logic_power = -v(logic_src)*i(vlogic)
meas tran supply_uw avg supply_power from=145n to=345n
meas tran logic_uw avg logic_power from=145n to=345n
let power_uw = (supply_uw + logic_uw)*1e6
let supply_power_uw = supply_uw*1e6
let logic_power_uw = logic_uw*1e6
print power_uw supply_power_uw logic_power_uw calibrated_code
.endc
