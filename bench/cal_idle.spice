* idle current of the routed duiq_cal with its clock held by the gate
* ==============================================================================
* cal_idle.spice : idle current of the routed calibration logic
* ==============================================================================

.param vdd_logic=1.8
.include duiq_cal_routed.spice

* ------------------------------------------------------------------------------
* Supplies, clock and reset
* ------------------------------------------------------------------------------
* The routed logic has a supply of its own. Its clock gate draws from another,
* because the pixel deck already holds the gate's current.
Vcal      vdd_cal     0 PWL(0 0 0.5n 0 2.5n {vdd_logic})
Vgate     vdd_gate    0 PWL(0 0 0.5n 0 2.5n {vdd_logic})
Vclock    clock_src   0 PULSE(0 {vdd_logic} 0.95n 50p 50p 1.95n 4n)
Rclock    clock_src   clock 200
Vreset    reset_src   0 PWL(0 0 6n 0 6.1n {vdd_logic})
Rreset    reset_src   rst_n 1k
Vstart    start       0 0
Vearly    early       0 0

* ------------------------------------------------------------------------------
* Clock gate and routed logic
* ------------------------------------------------------------------------------
* As in the pixel, the gate is enabled by start or busy. The outputs drive
* nothing.
Xenable   start busy 0 0 vdd_gate vdd_gate enable sky130_fd_sc_hd__or2_1
Xgate     clock enable 0 0 vdd_gate vdd_gate gclk sky130_fd_sc_hd__dlclkp_1
Xcal      busy cal gclk done early launch_en rst_n saturated start trim0 trim1
+         trim2 trim3 trim4 trim5 trim6 0 vdd_cal duiq_cal

.control
set num_threads=1
save v(vdd_cal) i(vcal) v(gclk) v(busy)
tran 0.2n 30n
let cal_current = -i(vcal)
let cal_power = -v(vdd_cal)*i(vcal)

* ------------------------------------------------------------------------------
* Idle window
* ------------------------------------------------------------------------------
* The window opens 8 ns after rst_n rises. Its two halves are printed apart,
* because the current must not rise in it. busy and the gated clock must stay
* low in it.
let cal_a = -1
let cal_early_a = -1
let cal_late_a = -1
let cal_w = -1
meas tran cal_a avg cal_current from=14n to=30n
meas tran cal_early_a avg cal_current from=14n to=22n
meas tran cal_late_a avg cal_current from=22n to=30n
meas tran cal_w avg cal_power from=14n to=30n
meas tran cal_supply find v(vdd_cal) at=14n
meas tran gclk_peak max v(gclk) from=14n to=30n
meas tran busy_peak max v(busy) from=14n to=30n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if (gclk_peak gt cal_supply/2) or (busy_peak gt cal_supply/2)
  echo "Error: the clock gate opened while the logic was idle"
end
let cal_idle_ua = cal_a*1e6
let cal_idle_early_ua = cal_early_a*1e6
let cal_idle_late_ua = cal_late_a*1e6
let cal_idle_power_uw = cal_w*1e6
print cal_idle_power_uw cal_idle_ua cal_idle_early_ua cal_idle_late_ua
.endc
