* pixel power at 10 Mcps after calibration, bench clock running
* ==============================================================================
* power.spice : pixel supply power, idle current and energy a count
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 logic_first=1
.include pixel_cal.spice

Vtrig  trig 0 PULSE(0 1 115n 50p 50p 100p 100n 2)

.control
set num_threads=1
save v(vdd) v(vdd_logic) v(supply_src) v(logic_src) i(vsupply) i(vlogic) v(done) v(saturated)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 10p 310n
let code_time = 110e-9
source $ROOT/bench/calibration_result.control
let supply_power = -v(supply_src)*i(vsupply)
let logic_power = -v(logic_src)*i(vlogic)
let supply_current = -i(vsupply)
let logic_current = -i(vlogic)

* ------------------------------------------------------------------------------
* Mean power over two whole periods
* ------------------------------------------------------------------------------
let supply_uw = -1
let logic_uw = -1
meas tran supply_uw avg supply_power from=110n to=310n
meas tran logic_uw avg logic_power from=110n to=310n

* ------------------------------------------------------------------------------
* Idle and event windows
* ------------------------------------------------------------------------------
* The idle window lies between the two photons, 55 ns after the first, when
* the hold-off line and the output have settled, and its two halves are
* printed apart as a check of that. Each event window is as long and opens
* 2 ns before its photon.
let idle_supply_a = -1
let idle_early_a = -1
let idle_late_a = -1
let idle_logic_a = -1
let idle_supply_w = -1
let idle_logic_w = -1
let event1_supply_j = -1
let event1_logic_j = -1
let event2_supply_j = -1
let event2_logic_j = -1
meas tran idle_supply_a avg supply_current from=170n to=210n
meas tran idle_early_a avg supply_current from=170n to=190n
meas tran idle_late_a avg supply_current from=190n to=210n
meas tran idle_logic_a avg logic_current from=170n to=210n
meas tran idle_supply_w avg supply_power from=170n to=210n
meas tran idle_logic_w avg logic_power from=170n to=210n
meas tran event1_supply_j integ supply_power from=113n to=153n
meas tran event1_logic_j integ logic_power from=113n to=153n
meas tran event2_supply_j integ supply_power from=213n to=253n
meas tran event2_logic_j integ logic_power from=213n to=253n

let idle_j = (idle_supply_w + idle_logic_w)*40e-9
let event1_pj = (event1_supply_j + event1_logic_j - idle_j)*1e12
let event2_pj = (event2_supply_j + event2_logic_j - idle_j)*1e12
let energy_pj = (event1_pj + event2_pj)/2
let idle_ua = idle_supply_a*1e6
let idle_drift_ua = (idle_late_a - idle_early_a)*1e6
let idle_logic_uw = idle_logic_w*1e6
let idle_logic_ua = idle_logic_a*1e6

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A measure that found nothing keeps its -1, and a negative energy cannot
* pass, so either one voids the figures. The co-simulated duiq_cal draws no
* current of its own, so tools/power_bench.py adds that of the routed netlist
* from bench/cal_idle.spice.
let pixel_power_uw = (supply_uw + logic_uw)*1e6
let supply_power_uw = supply_uw*1e6
let logic_power_uw = logic_uw*1e6
if (supply_uw lt 0) or (logic_uw lt 0) or (idle_supply_w lt 0) or (idle_early_a lt 0) or (idle_late_a lt 0) or (idle_logic_a lt 0) or (event1_supply_j lt 0) or (event2_supply_j lt 0)
  echo "Error: a power measure found nothing"
  let pixel_power_uw = 1e6
  let energy_pj = 1e6
  let idle_ua = 1e6
  let idle_logic_ua = 1e6
end
if (event1_pj le 0) or (event2_pj le 0)
  echo "Error: an event used less energy than the idle circuit"
  let energy_pj = 1e6
end
print pixel_power_uw supply_power_uw logic_power_uw idle_ua idle_drift_ua idle_logic_uw idle_logic_ua energy_pj event1_pj event2_pj calibrated_code
.endc
