* pixel calibration offset from the sample edge against the photon-mode hold-off
* ==============================================================================
* pixel_offset.spice : calibration offset of the pixel on its own rst net
* ==============================================================================

* A photon first gives the photon-mode hold-off at the deck's code. Eight
* calibration trials follow with cal high, one launch each, and the sample edge
* one period after the launch edge. The model bench runs the deck at periods
* from 3.7 to 4.3 ns and again inside the step where early turns high, and the
* offset is the midpoint of the last step less the photon-mode hold-off.
.param vdd=3.3 vdd_logic=1.8 code=27 schmitt_upper=2.5
.param period0=3.70n period1=3.786n period2=3.871n period3=3.957n
+      period4=4.043n period5=4.129n period6=4.214n period7=4.30n

.include spad.spice
.include ../design/duiq_frontend.spice

* ------------------------------------------------------------------------------
* Supplies, logic first
* ------------------------------------------------------------------------------
Vlogic    logic_src   0 PWL(0 0 0.5n 0 2.5n {vdd_logic})
Rlogic    logic_src   vdd_logic 0.5
Vsupply   supply_src  0 PWL(0 0 3n 0 5n {vdd})
Rsupply   supply_src  vdd 0.5
Vcathode  cathode     0 PWL(0 0 5n 0 8n 18)

* ------------------------------------------------------------------------------
* SPAD and pixel
* ------------------------------------------------------------------------------
Vtrig     trig        0 PWL(0 0 20n 0 20.05n 1 20.15n 1 20.2n 0)
Xspad     anode cathode trig iav spad
Xpixel    anode count clk cal launch_en trim0 trim1 trim2 trim3 trim4 trim5
+         trim6 early vdd vdd_logic 0 duiq_frontend

* ------------------------------------------------------------------------------
* Trials
* ------------------------------------------------------------------------------
* The clock and launch_en follow the calibration logic's cycle: launch_en
* rises on the falling edge before the launch edge and falls on the one after
* it, and each trial takes three cycles from its launch edge. Only the sample
* edge moves. cal rises at 30 ns, and two clock cycles precede the first
* launch, as the last cycles of a trial precede the next one.
Vclock    clock_src   0 PWL(0 0
+     32n 0  32.05n {vdd_logic}  33.95n {vdd_logic}     34n 0
+     36n 0  36.05n {vdd_logic}  37.95n {vdd_logic}     38n 0
+     40n 0  40.05n {vdd_logic}  41.95n {vdd_logic}     42n 0
+ {40n+period0} 0 {40.05n+period0} {vdd_logic} {41.95n+period0} {vdd_logic} {42n+period0} 0
+     48n 0  48.05n {vdd_logic}  49.95n {vdd_logic}     50n 0
+     52n 0  52.05n {vdd_logic}  53.95n {vdd_logic}     54n 0
+ {52n+period1} 0 {52.05n+period1} {vdd_logic} {53.95n+period1} {vdd_logic} {54n+period1} 0
+     60n 0  60.05n {vdd_logic}  61.95n {vdd_logic}     62n 0
+     64n 0  64.05n {vdd_logic}  65.95n {vdd_logic}     66n 0
+ {64n+period2} 0 {64.05n+period2} {vdd_logic} {65.95n+period2} {vdd_logic} {66n+period2} 0
+     72n 0  72.05n {vdd_logic}  73.95n {vdd_logic}     74n 0
+     76n 0  76.05n {vdd_logic}  77.95n {vdd_logic}     78n 0
+ {76n+period3} 0 {76.05n+period3} {vdd_logic} {77.95n+period3} {vdd_logic} {78n+period3} 0
+     84n 0  84.05n {vdd_logic}  85.95n {vdd_logic}     86n 0
+     88n 0  88.05n {vdd_logic}  89.95n {vdd_logic}     90n 0
+ {88n+period4} 0 {88.05n+period4} {vdd_logic} {89.95n+period4} {vdd_logic} {90n+period4} 0
+     96n 0  96.05n {vdd_logic}  97.95n {vdd_logic}     98n 0
+    100n 0 100.05n {vdd_logic} 101.95n {vdd_logic}    102n 0
+ {100n+period5} 0 {100.05n+period5} {vdd_logic} {101.95n+period5} {vdd_logic} {102n+period5} 0
+    108n 0 108.05n {vdd_logic} 109.95n {vdd_logic}    110n 0
+    112n 0 112.05n {vdd_logic} 113.95n {vdd_logic}    114n 0
+ {112n+period6} 0 {112.05n+period6} {vdd_logic} {113.95n+period6} {vdd_logic} {114n+period6} 0
+    120n 0 120.05n {vdd_logic} 121.95n {vdd_logic}    122n 0
+    124n 0 124.05n {vdd_logic} 125.95n {vdd_logic}    126n 0
+ {124n+period7} 0 {124.05n+period7} {vdd_logic} {125.95n+period7} {vdd_logic} {126n+period7} 0
+ )
Vlaunch   launch_src  0 PWL(0 0
+  37.95n 0     38n {vdd_logic}  41.95n {vdd_logic}     42n 0
+  49.95n 0     50n {vdd_logic}  53.95n {vdd_logic}     54n 0
+  61.95n 0     62n {vdd_logic}  65.95n {vdd_logic}     66n 0
+  73.95n 0     74n {vdd_logic}  77.95n {vdd_logic}     78n 0
+  85.95n 0     86n {vdd_logic}  89.95n {vdd_logic}     90n 0
+  97.95n 0     98n {vdd_logic} 101.95n {vdd_logic}    102n 0
+ 109.95n 0    110n {vdd_logic} 113.95n {vdd_logic}    114n 0
+ 121.95n 0    122n {vdd_logic} 125.95n {vdd_logic}    126n 0
+ )
Vcal      cal_src     0 PWL(0 0 29.95n 0 30n {vdd_logic})
Rclock    clock_src   clk_in    1k
Rlaunch   launch_src  launch_in 1k
Rcal      cal_src     cal_in    1k
Xdrive_clk    clk_in    0 0 vdd_logic vdd_logic clk       sky130_fd_sc_hd__buf_2
Xdrive_launch launch_in 0 0 vdd_logic vdd_logic launch_en sky130_fd_sc_hd__buf_2
Xdrive_cal    cal_in    0 0 vdd_logic vdd_logic cal       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit6={floor(code/64) - 2*floor(code/128)}
Vbit0     bit0_src 0 PWL(0 0 0.5n 0 2.5n {vdd_logic*bit0})
Vbit1     bit1_src 0 PWL(0 0 0.5n 0 2.5n {vdd_logic*bit1})
Vbit2     bit2_src 0 PWL(0 0 0.5n 0 2.5n {vdd_logic*bit2})
Vbit3     bit3_src 0 PWL(0 0 0.5n 0 2.5n {vdd_logic*bit3})
Vbit4     bit4_src 0 PWL(0 0 0.5n 0 2.5n {vdd_logic*bit4})
Vbit5     bit5_src 0 PWL(0 0 0.5n 0 2.5n {vdd_logic*bit5})
Vbit6     bit6_src 0 PWL(0 0 0.5n 0 2.5n {vdd_logic*bit6})
Rbit0     bit0_src bit0 1k
Rbit1     bit1_src bit1 1k
Rbit2     bit2_src bit2 1k
Rbit3     bit3_src bit3 1k
Rbit4     bit4_src bit4 1k
Rbit5     bit5_src bit5 1k
Rbit6     bit6_src bit6 1k
Xdrive0   bit0 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_2
Xdrive1   bit1 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_2
Xdrive2   bit2 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_2
Xdrive3   bit3 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_2
Xdrive4   bit4 0 0 vdd_logic vdd_logic trim4 sky130_fd_sc_hd__buf_2
Xdrive5   bit5 0 0 vdd_logic vdd_logic trim5 sky130_fd_sc_hd__buf_2
Xdrive6   bit6 0 0 vdd_logic vdd_logic trim6 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
Xload_count  count 0 0 vdd_logic vdd_logic count_load sky130_fd_sc_hd__buf_1
Xload_early  early 0 0 vdd_logic vdd_logic early_load sky130_fd_sc_hd__buf_1

* Schmitt upper threshold, as a node for the measure
Vupper       upper_level 0 {schmitt_upper}

.control
set num_threads=1
save v(anode) v(vdd) v(vdd_logic) v(clk) v(early) v(xpixel.rst) v(upper_level)
+ v(xpixel.trim33_0) v(xpixel.trim33_1) v(xpixel.trim33_2) v(xpixel.trim33_3)
+ v(xpixel.trim33_4) v(xpixel.trim33_5) v(xpixel.trim33_6)
tran 10p 133n 0 25p

let vdd_final = -1
let logic_final = -1
meas tran vdd_final find v(vdd) at=18n
meas tran logic_final find v(vdd_logic) at=18n
let half = vdd_final/2
let logic_half = logic_final/2
let schmitt_level = -1
meas tran schmitt_level find v(upper_level) at=1n

* Trim code read back after the up-shifters
let code_read = 0
let weight = 1
let bit = 0
while bit < 7
  let level = -1
  meas tran level find v(xpixel.trim33_$&bit) at=18n
  if level gt half
    let code_read = code_read + weight
  end
  let weight = 2*weight
  let bit = bit + 1
end

* Photon-mode hold-off
let crossing = -1
let reset_on = -1
meas tran crossing when v(anode)=$&schmitt_level rise=1 from=19n
meas tran reset_on when v(xpixel.rst)=$&half rise=1 from=19n
let holdoff_ns = (reset_on - crossing)*1e9
if (vdd_final lt 0) or (logic_final lt 0) or (crossing lt 0) or (reset_on lt 0)
  echo "Error: a measure of the photon event found nothing"
end

* Trials, launch and sample edges at the pixel's clk pin. early is read 8 ns
* after the launch edge, where the calibration logic's capture flop reads it.
let k = 0
while k < 8
  let launch_edge = -1
  let sample_edge = -1
  let early_level = -10
  let launch_count = 3*k + 3
  let sample_count = 3*k + 4
  meas tran launch_edge when v(clk)=$&logic_half rise=$&launch_count from=30n
  meas tran sample_edge when v(clk)=$&logic_half rise=$&sample_count from=30n
  let read_time = 48e-9 + 12e-9*k
  meas tran early_level find v(early) at=$&read_time
  if (launch_edge lt 0) or (sample_edge lt 0) or (early_level lt -1)
    echo "Error: a measure of trial $&k found nothing"
  end
  let period_ns = (sample_edge - launch_edge)*1e9
  echo "period_ns_$&k = $&period_ns"
  echo "early_v_$&k = $&early_level"
  let k = k + 1
end

print code_read holdoff_ns logic_final
.endc

.end
