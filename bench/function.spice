* whole circuit from power-up, vdd ramped first, eight photons at 150 Mcps

.param vdd=3.3 vdd_logic=1.8 logic_first=0
.include pixel_cal.spice

Vtrig  trig 0 PULSE(0 1 150n 50p 50p 100p 6.667n 8)

.control
set num_threads=1
save v(anode) v(count) v(xpixel.rst) v(vdd) v(vdd_logic) v(done) v(saturated)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 10p 212n
source $ROOT/bench/calibration_result.control

* rising edges of count, then one window a photon
let rising = (v(count) gt logic_half)
let points = length(rising)
let edge = (rising[1,points-1] - rising[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
let total = floor(mean(edge * (edge_time ge 140e-9))*length(edge) + 0.5)
let hit = 0
let photon = 0
while photon < 8
  let window_start = 150e-9 + photon*6.667e-9
  let inside = edge * (edge_time ge window_start) * (edge_time lt window_start + 6.667e-9)
  if mean(inside)*length(inside) gt 0.5
    let hit = hit + 1
  end
  let photon = photon + 1
end
let missed = 8 - hit
let extra = total - hit
let count_errors = missed + extra
print count_errors missed extra calibrated_code calibration_ns
set wr_vecnames
set wr_singlescale
wrdata function_waves.txt v(anode) v(xpixel.rst) v(count)
.endc
