* alpbuf quiescent supply power over the input range
* ------------------------------------------------------------------------------
* power.sp : supply power less the load current, three setpoints
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8
.param edge=20n

* supply ramp and setpoints 0.1 V, VDD/2, VDD - 0.1 V
vdd  vdd 0 pwl(0 0 1u {vdd})
vin  src 0 pwl(0 0.1 10u 0.1 {10u+edge} {vdd/2} 20u {vdd/2} {20u+edge} {vdd-0.1})
rsrc src inp 1k

* buffer and load
xdut inp out out vdd 0 alpbuf
cl   out 0 30p
rl   out 0 10k

.control
tran 10n 30u
meas tran supply_low avg i(vdd) from=5u to=9u
meas tran out_low avg v(out) from=5u to=9u
meas tran supply_mid avg i(vdd) from=15u to=19u
meas tran out_mid avg v(out) from=15u to=19u
meas tran supply_high avg i(vdd) from=25u to=29u
meas tran out_high avg v(out) from=25u to=29u
meas tran level avg v(vdd) from=5u to=29u

* load current leaves through rl alone
let power_low = level*(-supply_low - out_low/10k)*1000
let power_mid = level*(-supply_mid - out_mid/10k)*1000
let power_high = level*(-supply_high - out_high/10k)*1000
echo "power_mw = $&power_low"
echo "power_mw = $&power_mid"
echo "power_mw = $&power_high"

* class-AB stack headroom
let foot_p = v(xdut.vabp)
let foot_n = v(vdd) - v(xdut.vabn)
meas tran foot_p_low min foot_p from=5u to=9u
meas tran foot_p_mid min foot_p from=15u to=19u
meas tran foot_p_high min foot_p from=25u to=29u
meas tran foot_n_low min foot_n from=5u to=9u
meas tran foot_n_mid min foot_n from=15u to=19u
meas tran foot_n_high min foot_n from=25u to=29u
let stack_p_mv = min(foot_p_low, min(foot_p_mid, foot_p_high))*1000
let stack_n_mv = min(foot_n_low, min(foot_n_mid, foot_n_high))*1000
echo "stack_p_mv = $&stack_p_mv"
echo "stack_n_mv = $&stack_n_mv"
.endc
.end
