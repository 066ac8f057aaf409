* alpbuf input offset, unity-gain loop
* ------------------------------------------------------------------------------
* offset.sp : settled out - inp at one common mode
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8
.param cm_fraction=0.5

* supply ramp and source
vdd  vdd 0 pwl(0 0 1u {vdd})
vin  src 0 {0.1 + cm_fraction*(vdd - 0.2)}
rsrc src inp 1k

* buffer and load
xdut inp out out vdd 0 alpbuf
cl   out 0 30p
rl   out 0 10k

.control
tran 10n 20u
let difference = v(out) - v(inp)
meas tran settled avg difference from=18u to=20u
let offset_mv = settled*1000
echo "offset_mv = $&offset_mv"
.endc
.end
