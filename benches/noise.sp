* alpbuf input-referred noise at mid-supply
* ------------------------------------------------------------------------------
* noise.sp : input-referred noise density, unity-gain loop
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8

* supply and source
vdd  vdd 0 {vdd}
vin  src 0 dc {vdd/2} ac 1
rsrc src inp 1k

* buffer and load
xdut inp out out vdd 0 alpbuf
cl   out 0 30p
rl   out 0 10k

.control
set wr_vecnames
set wr_singlescale

* started operating point
op
let idd = -i(vdd)
if idd < 50u
  echo "error: supply current below 50 uA, the bias is in its zero-current state"
  quit 1
end

noise v(out) vin dec 20 10 100k
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
