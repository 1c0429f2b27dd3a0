* energy of M_Q's gate and of the reset driver, schematic core
* ==============================================================================
* budget_gates.spice : gate driver energy a count from device currents
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 code=0
.include budget_pixel.spice

.control
set num_threads=1
* Device currents need the core's schematic, because the extracted core's
* devices are renumbered.
save v(vdd) v(anode) v(iav) v(rst) v(code_value) i(vcore33)
+ @m.xcore.xmqp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcore.xmqp2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcore.xmd1k.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcore.xmd2p.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcore.xmd3p.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10p 176n

* ------------------------------------------------------------------------------
* Pull-up currents
* ------------------------------------------------------------------------------
* Only the pull-ups draw from vdd, so their channel currents carry the gates'
* charge and the stages' crowbar current. The kit's pfet gives [id] positive
* from source to drain.
let gate_current = @m.xcore.xmqp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcore.xmqp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let driver_current = @m.xcore.xmd1k.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcore.xmd2p.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcore.xmd3p.msky130_fd_pr__pfet_g5v0d10v5[id]
let gate_power = v(vdd)*gate_current
let driver_power = v(vdd)*driver_current
let core_power = v(vdd)*i(vcore33)

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* The same windows as the block deck.
meas tran code_set find v(code_value) at=1n
meas tran onset when v(iav)=100 rise=1 from=80n
meas tran resting_anode_v find v(anode) at=80n
meas tran idle_avalanche_ua max v(iav) from=120n to=176n
foreach block gate driver core
  meas tran {$block}_event integ {$block}_power from=80n to=120n
  meas tran {$block}_idle avg {$block}_power from=136n to=176n
  let {$block}_pj = ({$block}_event - 40e-9*{$block}_idle)*1e12
end
let mq_gate_pj = gate_pj
let reset_driver_pj = driver_pj
let schematic_core_pj = core_pj

print code_set resting_anode_v idle_avalanche_ua
print mq_gate_pj reset_driver_pj schematic_core_pj
.endc
