* ------------------------------------------------------------------------------
* model_step.sp : the model following one setpoint step
* ------------------------------------------------------------------------------
* Body of the settling record's deck. The settling command puts the corner's
* supply, the two setpoints and the model card ahead of it.

* supply and source, 20 ns edge at 1 us
vdd  vdd 0 {vdd}
vin  src 0 pwl(0 {start} 1u {start} 1.02u {end})
rsrc src inp 1k

* model and load, unity gain
nmodel inp out out vdd 0 gp alpbuf_card
cl   out 0 30p
rl   out 0 10k

.control
set wr_vecnames
set wr_singlescale
tran 2n 11u
wrdata model_step.dat v(inp) v(out)
.endc
.end
