* count rate at the shortest code, six photons every 6.67 ns

.param vdd=3.3 vdd_logic=1.8 code=0
.include pixel_static.spice

Vtrig  trig 0 PULSE(0 1 40n 50p 50p 100p 6.67n 6)

.control
set num_threads=1
tran 10p 85n
let dead_max = 0
let k = 2
while k le 6
  meas tran onset when v(iav)=100 rise=$&k from=39n
  meas tran back when v(anode)=0.25 fall=$&k from=39n
  let dead = back - onset
  if dead gt dead_max
    let dead_max = dead
  end
  let k = k + 1
end
let count_rate_mcps = 1e-6/dead_max
let dead_time_ns = dead_max*1e9
print count_rate_mcps dead_time_ns
.endc
