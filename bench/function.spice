* whole circuit from power-up, vdd ramped first, 24 photons at 150 Mcps

.param vdd=3.3 vdd_logic=1.8 logic_first=0
.include pixel_cal.spice
.include schmitt_reference.spice

Vtrig  trig 0 PULSE(0 1 114n 50p 50p 100p 6.667n 24)

.control
set num_threads=1
save v(anode) v(count) v(xpixel.rst) v(vdd) v(vdd_logic) v(done) v(saturated)
+ v(iav) v(xpixel.xcore.foot_en) v(xpixel.xcore.sns)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(reference_vdd) v(reference_anode) v(reference_sch)
tran 10p 282n
source $ROOT/bench/schmitt_reference.control
let code_time = 110e-9
source $ROOT/bench/calibration_result.control

* rising edges of count, then one window a photon
let rising = (v(count) gt logic_half)
let points = length(rising)
let edge = (rising[1,points-1] - rising[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
let total = floor(mean(edge * (edge_time ge 110e-9))*length(edge) + 0.5)
let hit = 0
let photon = 0
while photon < 24
  let window_start = 114e-9 + photon*6.667e-9
  let inside = edge * (edge_time ge window_start) * (edge_time lt window_start + 6.667e-9)
  if mean(inside)*length(inside) gt 0.5
    let hit = hit + 1
  end
  let photon = photon + 1
end
let missed = 24 - hit
let extra = total - hit
let count_errors = missed + extra

* ------------------------------------------------------------------------------
* Quench of every photon
* ------------------------------------------------------------------------------
* From each avalanche onset in a photon's period to the anode crossing the
* Schmitt upper threshold. A photon that starts no avalanche in its period is
* a count error, not a quench figure, but a train with no quench at all
* voids the figure.
let quench_max_ns = -1
let avalanches = 0
let photon = 0
while photon < 24
  let window_start = 114e-9 + photon*6.667e-9
  let window_end = window_start + 6.667e-9
  let onset = -1
  let upper = -1
  meas tran onset when v(iav)=100 rise=1 from=$&window_start
  if (onset gt window_start) and (onset lt window_end)
    meas tran upper when v(anode)=$&schmitt_upper_v rise=1 from=$&onset
    if upper gt onset
      let avalanches = avalanches + 1
      if (upper - onset)*1e9 gt quench_max_ns
        let quench_max_ns = (upper - onset)*1e9
      end
    end
  end
  let photon = photon + 1
end
if avalanches eq 0
  echo "Error: no avalanche of the train reached the Schmitt upper threshold"
  let quench_max_ns = 999
end

* ------------------------------------------------------------------------------
* Back-to-back cycle
* ------------------------------------------------------------------------------
* From each avalanche onset to the loop armed for the next photon, which is
* the last of rst falling, foot_en rising (footer on) and sns rising (sense
* node re-armed), each through half the supply.
let cycle_max = -1
let cycle_ok = 1
let photon = 0
while photon < 24
  let window_start = 114e-9 + photon*6.667e-9
  let onset = -1
  let rst_fall = -1
  let release = -1
  let rearm = -1
  meas tran onset when v(iav)=100 rise=1 from=$&window_start
  meas tran rst_fall when v(xpixel.rst)=$&half fall=1 from=$&onset
  meas tran release when v(xpixel.xcore.foot_en)=$&half rise=1 from=$&onset
  meas tran rearm when v(xpixel.xcore.sns)=$&half rise=1 from=$&onset
  if (onset lt window_start) or (onset gt window_start + 6.667e-9) or (rst_fall lt 0) or (release lt 0) or (rearm lt 0)
    let cycle_ok = 0
  end
  let armed = rst_fall
  if release gt armed
    let armed = release
  end
  if rearm gt armed
    let armed = rearm
  end
  if armed - onset gt cycle_max
    let cycle_max = armed - onset
  end
  let photon = photon + 1
end
let back_to_back_cycle_ns = cycle_max*1e9
if cycle_ok eq 0
  echo "Error: a photon gave no avalanche in its period, or its cycle did not end"
  let back_to_back_cycle_ns = 999
end

print count_errors missed extra calibrated_code calibration_ns back_to_back_cycle_ns
print quench_max_ns avalanches
set wr_vecnames
set wr_singlescale
wrdata function_waves.txt v(anode) v(xpixel.rst) v(count)
.endc
