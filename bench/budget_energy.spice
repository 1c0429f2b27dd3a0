* energy of one count and static current by block
* ==============================================================================
* budget_energy.spice : block energy a count and static current
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 code=0
.include budget_pixel.spice

.control
set num_threads=1
save v(vdd) v(vdd_logic) v(anode) v(iav) v(rst) v(code_value)
+ i(vcore33) i(vholdoff33) i(vcalfront33) i(vshift33) i(voutput33)
+ i(vshift18) i(voutput18) i(vlogic18) i(vanode) i(vsupply) i(vlogic)
tran 10p 176n

* ------------------------------------------------------------------------------
* Block power
* ------------------------------------------------------------------------------
* The recharge is the current leaving the anode pin while it is positive, so
* the reset current that M_R sinks through the pin does not offset it.
let anode_out = -i(vanode)
let recharge_current = (anode_out + abs(anode_out))/2
let recharge_power = v(vdd)*recharge_current
let core_power = v(vdd)*i(vcore33)
let holdoff_power = v(vdd)*i(vholdoff33)
let calfront_power = v(vdd)*i(vcalfront33)
let shift_power = v(vdd)*i(vshift33) + v(vdd_logic)*i(vshift18)
let output_power = v(vdd)*i(voutput33) + v(vdd_logic)*i(voutput18)
let logic_power = v(vdd_logic)*i(vlogic18)
let supply_current = -i(vsupply)
let logic_supply_current = -i(vlogic)

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------
* Static after power-up from 40 to 80 ns, the count from 80 to 120 ns (photon
* at 82 ns), and the settled idle from 136 to 176 ns. Each is ten clock
* periods long, and the count's energy is taken over the settled idle.
meas tran vdd_final find v(vdd) at=78n
meas tran vdd_logic_final find v(vdd_logic) at=78n
meas tran code_set find v(code_value) at=1n
meas tran onset when v(iav)=100 rise=1 from=80n
let half = vdd_final/2
meas tran reset_on when v(rst)=$&half rise=1 from=80n
meas tran reset_off when v(rst)=$&half fall=1 from=80n
meas tran resting_anode_v find v(anode) at=80n
meas tran final_anode_v find v(anode) at=176n
meas tran static_avalanche_ua max v(iav) from=40n to=80n
meas tran idle_avalanche_ua max v(iav) from=120n to=176n

foreach block recharge core holdoff calfront shift output logic
  meas tran {$block}_event integ {$block}_power from=80n to=120n
  meas tran {$block}_idle avg {$block}_power from=136n to=176n
  let {$block}_pj = ({$block}_event - 40e-9*{$block}_idle)*1e12
end
let core_rest_pj = core_pj - recharge_pj

foreach block core33 holdoff33 calfront33 shift33 output33 shift18 output18 logic18
  meas tran static_{$block} avg i(v{$block}) from=40n to=80n
  meas tran idle_{$block} avg i(v{$block}) from=136n to=176n
  let {$block}_static_ua = static_{$block}*1e6
  let {$block}_idle_ua = idle_{$block}*1e6
end

meas tran supply_static avg supply_current from=40n to=80n
meas tran logic_static avg logic_supply_current from=40n to=80n
let supply_static_ua = supply_static*1e6
let logic_static_ua = logic_static*1e6

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
print code_set vdd_final vdd_logic_final resting_anode_v final_anode_v static_avalanche_ua idle_avalanche_ua
print recharge_pj core_rest_pj core_pj holdoff_pj calfront_pj shift_pj output_pj logic_pj
print core33_static_ua holdoff33_static_ua calfront33_static_ua shift33_static_ua output33_static_ua
print shift18_static_ua output18_static_ua logic18_static_ua supply_static_ua logic_static_ua
print core33_idle_ua holdoff33_idle_ua calfront33_idle_ua shift33_idle_ua output33_idle_ua
print shift18_idle_ua output18_idle_ua logic18_idle_ua
.endc
