* alpbuf start-up on a supply ramp
* ------------------------------------------------------------------------------
* startup.sp : VDD ramped from 0 in ramp_us, input at mid-supply
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8
.param ramp_us=1

* supply ramp and source
vdd  vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vin  src 0 {vdd/2}
rsrc src inp 1k

* buffer and load
xdut inp out out vdd 0 alpbuf
cl   out 0 30p
rl   out 0 10k

.tran 10n {ramp_us*1u + 30u}

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(inp) v(out)
run
let vsup = v(vdd)
let inp = v(inp)
let out = v(out)
wrdata startup.dat vsup inp out
.endc
.end
