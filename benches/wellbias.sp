* alpbuf PMOS-pair well forward bias and the kit PNP at it over setpoint steps and the supply ramp
* ------------------------------------------------------------------------------
* wellbias.sp : well forward bias, and the kit's vertical PNP at the forward
* bias that the MOS junction diodes set
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8
.param edge=20n

* p+ area in wellp, um2
* Sums of ad and as over the devices of alpbuf_input with their body on
* wellp, drains left out. test_wellbias_areas checks them against the circuit.
.param area_tail  = 1044
.param area_sp1   = 348
.param area_sp2   = 348
.param area_sc    = 1392
.param area_unit  = 11.56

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

* vertical PNP under the well
* Emitters are the p+ nets of the well (the clamp's split node sc too), the
* base is the well and the collector is the substrate. The MOS models' source
* junction diodes stay in parallel with these emitters, and they return
* nearly all of the fixed sink's current to the well at their own forward
* bias, where the kit PNP conducts little. So the PNP's collector current
* here (pnp_ic_ua, pnp_ic_peak_ua) is the kit PNP at the forward bias of the
* MOS junctions, not the substrate current on silicon: there the sink's
* current is the PNP's base current, and the substrate current is about the
* PNP's beta times it, which no bench of the project gives.
* Each unit also puts its well-to-substrate capacitance (about 14 fF) on
* wellp, which the circuit leaves out, so the forward-bias peaks include it.
* m and mult are set as the kit's own schematic symbol sets them.
xq_tail sub_tail xdut.xin.wellp xdut.xin.tail sky130_fd_pr__pnp_05v5_W3p40L3p40
+ m={area_tail/area_unit} mult={area_tail/area_unit}
xq_sp1  sub_sp1  xdut.xin.wellp xdut.xin.sp1  sky130_fd_pr__pnp_05v5_W3p40L3p40
+ m={area_sp1/area_unit}  mult={area_sp1/area_unit}
xq_sp2  sub_sp2  xdut.xin.wellp xdut.sp2      sky130_fd_pr__pnp_05v5_W3p40L3p40
+ m={area_sp2/area_unit}  mult={area_sp2/area_unit}
xq_sc   sub_sc   xdut.xin.wellp xdut.xin.sc   sky130_fd_pr__pnp_05v5_W3p40L3p40
+ m={area_sc/area_unit}   mult={area_sc/area_unit}
vsub_tail sub_tail 0 0
vsub_sp1  sub_sp1  0 0
vsub_sp2  sub_sp2  0 0
vsub_sc   sub_sc   0 0

.control
save v(xdut.xin.tail) v(xdut.xin.wellp) v(xdut.xin.sp1) v(xdut.sp2)
+ i(vsub_tail) i(vsub_sp1) i(vsub_sp2) i(vsub_sc)
+ @q.xq_tail.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xq_tail.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
+ @q.xq_sp1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]  @q.xq_sp1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
+ @q.xq_sp2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]  @q.xq_sp2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
+ @q.xq_sc.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]   @q.xq_sc.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
tran 5n 50u

* forward bias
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

* PNP collector current at the MOS junctions' forward bias
* The collector terminal also carries the displacement current of the
* model's well-to-substrate capacitance (cqbc), which every well draws on a
* supply ramp, so the transport current is taken apart from it.
let inject_tail = @q.xq_tail.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc] - @q.xq_tail.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let inject_sp1 = @q.xq_sp1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc] - @q.xq_sp1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let inject_sp2 = @q.xq_sp2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc] - @q.xq_sp2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let inject_sc = @q.xq_sc.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc] - @q.xq_sc.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let collector = inject_tail + inject_sp1 + inject_sp2 + inject_sc
let terminal = i(vsub_tail) + i(vsub_sp1) + i(vsub_sp2) + i(vsub_sc)
meas tran pnp_peak max collector
meas tran sub_tail_peak max inject_tail
meas tran sub_sp1_peak max inject_sp1
meas tran sub_sp2_peak max inject_sp2
meas tran sub_sc_peak max inject_sc
meas tran terminal_peak max terminal

* Steady value: the worst of the last microsecond of every hold, because the
* well recharges slowly through its sink after a step.
let steady = 0
let hold = 0
while hold le 8
  let hold_end = 10u + hold*5u
  let hold_start = hold_end - 1u
  meas tran hold_avg avg collector from=$&hold_start to=$&hold_end
  let steady = max(steady, hold_avg)
  let hold = hold + 1
end
let pnp_ic_ua = steady*1e6
let pnp_ic_peak_ua = pnp_peak*1e6
let terminal_peak_ua = terminal_peak*1e6
echo "pnp_ic_ua = $&pnp_ic_ua"
echo "pnp_ic_peak_ua = $&pnp_ic_peak_ua"
echo "pnp_terminal_peak_ua = $&terminal_peak_ua"
.endc
.end
