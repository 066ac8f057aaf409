* alpbuf small steps across the input range
* ------------------------------------------------------------------------------
* step.sp : 20 mV steps at 0.1 V, 0.5 V, VDD/2 and VDD - 0.1 V
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8
.param edge=20n

* supply ramp, then up and down 20 mV at each level, 4 us each
vdd  vdd 0 pwl(0 0 1u {vdd})
vin  src 0 pwl(0 0.1
+ 8u  0.1           {8u+edge}  0.12
+ 12u 0.12          {12u+edge} 0.1
+ 16u 0.1           {16u+edge} 0.5
+ 24u 0.5           {24u+edge} 0.52
+ 28u 0.52          {28u+edge} 0.5
+ 32u 0.5           {32u+edge} {vdd/2}
+ 40u {vdd/2}       {40u+edge} {vdd/2+0.02}
+ 44u {vdd/2+0.02}  {44u+edge} {vdd/2}
+ 48u {vdd/2}       {48u+edge} {vdd-0.12}
+ 56u {vdd-0.12}    {56u+edge} {vdd-0.1}
+ 60u {vdd-0.1}     {60u+edge} {vdd-0.12})
rsrc src inp 1k

* buffer and load
xdut inp out out vdd 0 alpbuf
cl   out 0 30p
rl   out 0 10k

.control
set wr_vecnames
set wr_singlescale
save v(src) v(inp) v(out)
tran 2n 64u
let src = v(src)
let inp = v(inp)
let out = v(out)
wrdata step.dat src inp out
.endc
.end
