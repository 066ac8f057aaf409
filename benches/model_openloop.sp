* ------------------------------------------------------------------------------
* model_openloop.sp : the model's loop gain at one common mode
* ------------------------------------------------------------------------------
* Body of the model bench's loop deck, the openloop bench with the model in
* place of the transistors. The model command puts the corner's supply, the
* common mode and the model card ahead of it.

* supply and source
vdd  vdd 0 {vdd}
vin  src 0 {cm}
rsrc src inp 1k

* model, load and series injection
nmodel inp inn out vdd 0 gp alpbuf_card
vac  inn out dc 0 ac 1
cl   out 0 30p
rl   out 0 10k

.control
set wr_vecnames
set wr_singlescale
op
ac dec 40 1 1g
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata model_openloop.dat out_re out_im inn_re inn_im
.endc
.end
