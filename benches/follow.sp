* alpbuf setpoint steps across the input range
* ------------------------------------------------------------------------------
* follow.sp : steps between setpoints, error 4 us after each edge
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
set wr_vecnames
set wr_singlescale
save v(src) v(inp) v(out)
tran 5n 50u
let src = v(src)
let inp = v(inp)
let out = v(out)
wrdata follow.dat src inp out
.endc
.end
