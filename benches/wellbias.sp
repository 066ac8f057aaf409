* alpbuf PMOS-pair well forward bias over setpoint steps and the supply ramp
* ------------------------------------------------------------------------------
* wellbias.sp : peak source-to-well and split-node-to-well forward voltage
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8
.param edge=20n

* supply ramp, then 0.1, 0.45, 0.6, VDD/2, VDD - 0.1 V and back, 5 us each
vdd  vdd 0 pwl(0 0 1u {vdd})
vin  src 0 pwl(0 0.1
+ 10u 0.1      {10u+edge} 0.45
+ 15u 0.45     {15u+edge} 0.6
+ 20u 0.6      {20u+edge} {vdd/2}
+ 25u {vdd/2}  {25u+edge} {vdd-0.1}
+ 30u {vdd-0.1} {30u+edge} {vdd/2}
+ 35u {vdd/2}  {35u+edge} 0.6
+ 40u 0.6      {40u+edge} 0.45
+ 45u 0.45     {45u+edge} 0.1)
rsrc src inp 1k

* buffer and load
xdut inp out out vdd 0 alpbuf
cl   out 0 30p
rl   out 0 10k

.control
save v(xdut.xin.tail) v(xdut.xin.wellp) v(xdut.xin.sp1) v(xdut.sp2)
tran 5n 50u
let tail_fwd = v(xdut.xin.tail) - v(xdut.xin.wellp)
let split1_fwd = v(xdut.xin.sp1) - v(xdut.xin.wellp)
let split2_fwd = v(xdut.sp2) - v(xdut.xin.wellp)
meas tran tail_peak max tail_fwd
meas tran split1_peak max split1_fwd
meas tran split2_peak max split2_fwd
meas tran tail_settled avg tail_fwd from=46u to=50u
let tail_fwd_mv = tail_peak*1000
let split_fwd_mv = max(split1_peak, split2_peak)*1000
let tail_dc_mv = tail_settled*1000
echo "tail_fwd_mv = $&tail_fwd_mv"
echo "split_fwd_mv = $&split_fwd_mv"
echo "tail_dc_mv = $&tail_dc_mv"
.endc
.end
