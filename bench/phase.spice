* photons in every phase of the cycle, each avalanche counted once
* ==============================================================================
* phase.spice : photons placed in each phase of the pixel cycle
* ==============================================================================

* The code is fixed at 24, among the codes that calibration picks at the
* corners, because a co-simulated search would triple the run time. Photons
* are placed from measured times, so the exact hold-off does not matter.
.param vdd=3.3 vdd_logic=1.8 code=24

* Second photon of each case, from the first, and photons a and c
* (absolute). The defaults lie past the end of the timing run.
.param off_quench=20n off_early=20n off_late=20n off_pulse=20n off_fall=20n
+      off_rearm=20n photon_a=190n photon_c=300n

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
Xspad     anode cathode trig iav spad
Xpixel    anode count clk cal launch_en trim0 trim1 trim2 trim3 trim4 trim5
+         trim6 early vdd vdd_logic 0 duiq_frontend

* ------------------------------------------------------------------------------
* Photons
* ------------------------------------------------------------------------------
* One source a case, in series. Each pulse is 0.2 ns wide and centred on its
* photon time. Cases start 25 ns apart, so each starts from rest.
.param first1=40n first2=65n first3=90n first4=115n first5=140n first6=165n
.param photon_b=208n
Vphoton1  trig    trig_1  PWL(0 0 {first1-0.1n} 0 {first1-0.05n} 1 {first1+0.05n} 1 {first1+0.1n} 0
+                         {first1+off_quench-0.1n} 0 {first1+off_quench-0.05n} 1
+                         {first1+off_quench+0.05n} 1 {first1+off_quench+0.1n} 0)
Vphoton2  trig_1  trig_2  PWL(0 0 {first2-0.1n} 0 {first2-0.05n} 1 {first2+0.05n} 1 {first2+0.1n} 0
+                         {first2+off_early-0.1n} 0 {first2+off_early-0.05n} 1
+                         {first2+off_early+0.05n} 1 {first2+off_early+0.1n} 0)
Vphoton3  trig_2  trig_3  PWL(0 0 {first3-0.1n} 0 {first3-0.05n} 1 {first3+0.05n} 1 {first3+0.1n} 0
+                         {first3+off_late-0.1n} 0 {first3+off_late-0.05n} 1
+                         {first3+off_late+0.05n} 1 {first3+off_late+0.1n} 0)
Vphoton4  trig_3  trig_4  PWL(0 0 {first4-0.1n} 0 {first4-0.05n} 1 {first4+0.05n} 1 {first4+0.1n} 0
+                         {first4+off_pulse-0.1n} 0 {first4+off_pulse-0.05n} 1
+                         {first4+off_pulse+0.05n} 1 {first4+off_pulse+0.1n} 0)
Vphoton5  trig_4  trig_5  PWL(0 0 {first5-0.1n} 0 {first5-0.05n} 1 {first5+0.05n} 1 {first5+0.1n} 0
+                         {first5+off_fall-0.1n} 0 {first5+off_fall-0.05n} 1
+                         {first5+off_fall+0.05n} 1 {first5+off_fall+0.1n} 0)
Vphoton6  trig_5  trig_6  PWL(0 0 {first6-0.1n} 0 {first6-0.05n} 1 {first6+0.05n} 1 {first6+0.1n} 0
+                         {first6+off_rearm-0.1n} 0 {first6+off_rearm-0.05n} 1
+                         {first6+off_rearm+0.05n} 1 {first6+off_rearm+0.1n} 0)
Vphoton7  trig_6  trig_7  PWL(0 0 {photon_a-0.1n} 0 {photon_a-0.05n} 1 {photon_a+0.05n} 1 {photon_a+0.1n} 0
+                         {photon_b-0.1n} 0 {photon_b-0.05n} 1 {photon_b+0.05n} 1 {photon_b+0.1n} 0)
Vphoton8  trig_7  0       PWL(0 0 {photon_c-0.1n} 0 {photon_c-0.05n} 1 {photon_c+0.05n} 1 {photon_c+0.1n} 0)

* ------------------------------------------------------------------------------
* Calibration inputs
* ------------------------------------------------------------------------------
* The 250 MHz clock runs throughout and falls at 2.95 ns + k * 4 ns. cal and
* launch_en change on falling edges, as the calibration logic drives them: cal
* is high from 190.95 ns to 214.95 ns with one launch, and again from 242.95 ns
* to 254.95 ns with none.
Vclock    clock_src   0 PULSE(0 {vdd_logic} 0.95n 50p 50p 1.95n 4n)
Vcal      cal_src     0 PWL(0 0 190.95n 0 191n {vdd_logic} 214.95n {vdd_logic} 215n 0
+                           242.95n 0 243n {vdd_logic} 254.95n {vdd_logic} 255n 0)
Vlaunch   launch_src  0 PWL(0 0 194.95n 0 195n {vdd_logic} 202.95n {vdd_logic} 203n 0)
Rclock    clock_src   clk_in    1k
Rcal      cal_src     cal_in    1k
Rlaunch   launch_src  launch_in 1k
Xdrive_clk    clk_in    0 0 vdd_logic vdd_logic clk       sky130_fd_sc_hd__buf_2
Xdrive_cal    cal_in    0 0 vdd_logic vdd_logic cal       sky130_fd_sc_hd__buf_2
Xdrive_launch launch_in 0 0 vdd_logic vdd_logic launch_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
* Each bit follows the logic supply ramp through 1 kOhm into a kit buffer.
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

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Timing run, one photon at 40 ns
* ------------------------------------------------------------------------------
save v(iav) v(vdd) v(vdd_logic) v(clk) v(xpixel.sch) v(xpixel.rst)
+ v(xpixel.xcore.sns) v(xpixel.trim33_0) v(xpixel.trim33_1)
+ v(xpixel.trim33_2) v(xpixel.trim33_3) v(xpixel.trim33_4) v(xpixel.trim33_5)
+ v(xpixel.trim33_6)
* Both runs limit the step to 25 ps. With 20 ps ngspice once stopped at a
* clock edge with a time step too small.
tran 10p 56n 0 25p

let vdd_final = -1
let onset = -1
let sch_fall = -1
let rst_on = -1
let rst_off = -1
let sense_up = -1
let logic_final = -1
let clock_edge = -1
meas tran vdd_final find v(vdd) at=38n
meas tran logic_final find v(vdd_logic) at=38n
let half = vdd_final/2
let logic_half = logic_final/2
meas tran clock_edge when v(clk)=$&logic_half rise=1 from=32n
meas tran onset when v(iav)=100 rise=1 from=39n
meas tran sch_fall when v(xpixel.sch)=$&half fall=1 from=39n
meas tran rst_on when v(xpixel.rst)=$&half rise=1 from=39n
meas tran rst_off when v(xpixel.rst)=$&half fall=1 from=39n
meas tran sense_up when v(xpixel.xcore.sns)=$&half rise=1 from=$&sch_fall

* Trim code read back after the up-shifters
let code_read = 0
let weight = 1
let bit = 0
while bit < 7
  let level = -1
  meas tran level find v(xpixel.trim33_$&bit) at=38n
  if level gt half
    let code_read = code_read + weight
  end
  let weight = 2*weight
  let bit = bit + 1
end

let timing_ok = 1
if (vdd_final lt 0) or (onset lt 0) or (sch_fall lt 0) or (rst_on lt 0) or (rst_off lt 0) or (sense_up lt 0) or (logic_final lt 0) or (clock_edge lt 0)
  echo "Error: a measure of the timing run found nothing"
  let timing_ok = 0
end
if code_read ne 24
  echo "Error: trim code reads back as $&code_read, not 24"
  let timing_ok = 0
end
set half = $&half
set timing_ok = $&timing_ok

* ------------------------------------------------------------------------------
* Photon placement
* ------------------------------------------------------------------------------
* Re-arm is the later of rst falling and the sense node recovering, because
* M_Q may only return once both have happened.
let first = 40e-9
let rearm = rst_off
if sense_up gt rst_off
  let rearm = sense_up
end
let quench_ns = (sch_fall - onset)*1e9
let holdoff_ns = (rst_on - sch_fall)*1e9
let pulse_ns = (rst_off - rst_on)*1e9
let rearm_ns = (rearm - rst_off)*1e9
echo "timing at code 24: quench to sch $&quench_ns ns, hold-off $&holdoff_ns ns, reset pulse $&pulse_ns ns, re-arm $&rearm_ns ns after rst falls"

let offset = (onset + sch_fall)/2 - first
alterparam off_quench = $&offset
let offset = sch_fall + 0.25*(rst_on - sch_fall) - first
alterparam off_early = $&offset
let offset = sch_fall + 0.85*(rst_on - sch_fall) - first
alterparam off_late = $&offset
let offset = (rst_on + rst_off)/2 - first
alterparam off_pulse = $&offset
let offset = rst_off - first
alterparam off_fall = $&offset
let offset = rearm + 0.3e-9 - first
alterparam off_rearm = $&offset

* cal reaches the pixel one kit buffer after its source edge, and that delay
* is taken from the clock, which passes an equal buffer. Photon a arrives
* 0.2 ns before cal rises at the pixel, and photon c makes sch fall 0.2 ns
* before it.
let buffer_delay = clock_edge - 32.975e-9
let offset = 190.975e-9 + buffer_delay - 0.2e-9
alterparam photon_a = $&offset
set photon_a = $&offset
let offset = 242.975e-9 + buffer_delay - 0.2e-9 - (sch_fall - first)
alterparam photon_c = $&offset

* ------------------------------------------------------------------------------
* Placed photons
* ------------------------------------------------------------------------------
reset
save v(iav) v(count) v(vdd_logic) v(cal) v(anode) v(xpixel.sch) v(xpixel.cal33)
+ v(xpixel.rst)
tran 10p 268n 0 25p

let logic_final = -1
meas tran logic_final find v(vdd_logic) at=38n
let logic_half = logic_final/2

* Case windows: rest, six placed second photons, then the two calibration
* entries. Each case's first photon sits 3 ns after its window opens.
compose window_start values 30e-9 37e-9 62e-9 87e-9 112e-9 137e-9 162e-9 187e-9 235e-9
compose window_end   values 37e-9 62e-9 87e-9 112e-9 137e-9 162e-9 187e-9 235e-9 268e-9
let cases = 9
let avalanches = vector(9)*0
let counts = vector(9)*0
let runts = vector(9)*0
let run_ok = $timing_ok
if logic_final lt 0
  let run_ok = 0
end

* Every case must start from rest, with the anode within 0.25 V of ground
compose first_photon values 40e-9 65e-9 90e-9 115e-9 140e-9 165e-9 190e-9 240e-9
let not_at_rest = 0
let w = 0
while w < 8
  let resting = 10
  let probe = first_photon[w] - 1e-9
  meas tran resting find v(anode) at=$&probe
  if abs(resting) gt 0.25
    let case = w + 1
    echo "Error: case $&case did not start from rest, anode $&resting V"
    let not_at_rest = not_at_rest + 1
  end
  let w = w + 1
end

* Avalanche onsets
let above = v(iav) gt 100
let points = length(above)
let edge = (above[1,points-1] - above[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
let onset_total = floor(mean(edge*(edge_time ge 30e-9))*length(edge) + 0.5)
let k = 1
while k le onset_total
  let when_onset = -1
  meas tran when_onset when v(iav)=100 rise=$&k from=30n
  if when_onset lt 0
    let run_ok = 0
  end
  let w = 0
  while w < cases
    if (when_onset ge window_start[w]) and (when_onset lt window_end[w])
      let avalanches[w] = avalanches[w] + 1
    end
    let w = w + 1
  end
  let k = k + 1
end

* The reset-pulse case tests nothing unless its second avalanche starts
* while rst is still high.
let misplaced = 0
let pulse_onset = -1
let rst_level = -1
meas tran pulse_onset when v(iav)=100 rise=2 from=112n
meas tran rst_level find v(xpixel.rst) at=$&pulse_onset
if (pulse_onset lt 112e-9) or (pulse_onset ge 137e-9) or (rst_level lt $half)
  echo "Error: the photon of case 4 started no avalanche inside the reset pulse"
  let misplaced = 1
end
echo "case 4: second avalanche at $&pulse_onset s, rst at $&rst_level V"

* Count pulses and their widths
let above = v(count) gt logic_half
let edge = (above[1,points-1] - above[0,points-2]) gt 0.5
let pulse_total = floor(mean(edge*(edge_time ge 30e-9))*length(edge) + 0.5)
let k = 1
while k le pulse_total
  let count_rise = -1
  let count_fall = -1
  meas tran count_rise when v(count)=$&logic_half rise=$&k from=30n
  meas tran count_fall when v(count)=$&logic_half fall=1 from=$&count_rise
  if (count_rise lt 0) or (count_fall lt 0)
    let run_ok = 0
  end
  let width = count_fall - count_rise
  let w = 0
  while w < cases
    if (count_rise ge window_start[w]) and (count_rise lt window_end[w])
      let counts[w] = counts[w] + 1
      if width lt 1e-9
        let runts[w] = runts[w] + 1
      end
    end
    let w = w + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Expected counts
* ------------------------------------------------------------------------------
* Rest: none. Quench, early and late hold-off: the second photon finds the
* SPAD still latched or below breakdown, so one avalanche and one count.
* Reset pulse: M_R holds the second avalanche near ground and it is counted
* once rst falls, so two of each. rst falling and re-armed: the second photon
* either starts an avalanche of its own, counted once, or none. In every one
* of these cases the counts must equal the avalanches seen on the SPAD.
let expected = avalanches

* Calibration windows: the pixel settles a count when sch falls, so the
* photon before cal rises is counted only if sch fell before cal33 rose.
* Photon a arrives 0.2 ns before cal, so its sch falls long after cal33 rose
* and it gives no count. Photon b, inside calibration, gives none even after
* cal falls. Photon c gives exactly one full pulse.
let entry = 0
let expected[7] = 0
let expected[8] = 0
while entry < 2
  let cal_edge = 190.95e-9
  if entry eq 1
    let cal_edge = 242.95e-9
  end
  let t_sch = -1
  let t_cal33 = -1
  let t_cal = -1
  let from_time = cal_edge - 4e-9
  meas tran t_sch when v(xpixel.sch)=$half fall=1 from=$&from_time
  meas tran t_cal33 when v(xpixel.cal33)=$half rise=1 from=$&from_time
  meas tran t_cal when v(cal)=$&logic_half rise=1 from=$&from_time
  if (t_sch lt 0) or (t_cal33 lt 0) or (t_cal lt 0)
    let run_ok = 0
  end
  let window = 7 + entry
  if t_sch lt t_cal33
    let expected[window] = 1
  end
  let lead = (t_cal - t_sch)*1e9
  let lead33 = (t_cal33 - t_sch)*1e9
  echo "calibration entry $&entry: sch falls $&lead ns before cal and $&lead33 ns before cal33 at the pixel"
  if entry eq 0
    let lead = (t_cal - $photon_a)*1e9
    echo "photon a arrives $&lead ns before cal rises at the pixel"
  end
  let entry = entry + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A case whose first photon gave no avalanche tests nothing, so it counts as
* an error.
let missed_total = 0
let extra_total = 0
let runt_total = 0
let empty_total = 0
let w = 0
while w < cases
  if (w gt 0) and (avalanches[w] lt 1)
    echo "Error: case $&w saw no avalanche"
    let empty_total = empty_total + 1
  end
  let missed = expected[w] - counts[w]
  let extra = counts[w] - expected[w]
  if missed lt 0
    let missed = 0
  end
  if extra lt 0
    let extra = 0
  end
  let missed_total = missed_total + missed
  let extra_total = extra_total + extra
  let runt_total = runt_total + runts[w]
  let seen = avalanches[w]
  let pulses = counts[w]
  let short = runts[w]
  echo "case $&w: avalanches $&seen, count pulses $&pulses, missed $&missed, extra $&extra, runts $&short"
  let w = w + 1
end
echo "cases: 0 rest, 1 quench, 2 early hold-off, 3 late hold-off, 4 reset pulse, 5 rst falling, 6 re-armed, 7 cal entry and photon in calibration, 8 sch 0.2 ns ahead of cal"

let phase_errors = missed_total + extra_total + runt_total + not_at_rest + empty_total + misplaced
if run_ok eq 0
  echo "Error: a measure of the phase bench found nothing"
  let phase_errors = 999
end
let phase_missed = missed_total
let phase_extra = extra_total
let phase_runts = runt_total
print phase_errors phase_missed phase_extra phase_runts
.endc
