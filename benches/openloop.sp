* alpbuf open-loop gain, unity-gain bandwidth and phase margin over common mode
* ------------------------------------------------------------------------------
* openloop.sp : loop gain at every common mode, series voltage injection
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8

* supply and source
vdd  vdd 0 {vdd}
vin  src 0 {vdd/2}
rsrc src inp 1k

* buffer, load and series injection
* The loop stays closed at DC, so every operating point is the follower's own.
xdut inp inn out vdd 0 alpbuf
vac  inn out dc 0 ac 1
cl   out 0 30p
rl   out 0 10k

.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f openloop.dat

* started operating point
op
let vsup = v(vdd)
let idd = -i(vdd)
if idd < 50u
  echo "error: supply current below 50 uA, the bias is in its zero-current state"
  quit 1
end
set home = $curplot

* mid-supply first, then 0.1 V to VDD - 0.1 V in 0.1 V steps
let cms = vector(100)*0.1 + 0.1
let count = ceil((vsup - 0.2)/0.1 - 1e-6)
let cms[count] = vsup - 0.1
let cm = vsup/2
let k = -1
while k le count
  alter vin dc = cm
  ac dec 40 1 1g
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let inn_re = real(v(inn))
  let inn_im = imag(v(inn))
  * output gate, for the pole-pair fit
  let gp_re = real(v(xdut.gp))
  let gp_im = imag(v(xdut.gp))
  let cm = real(frequency)*0 + {$home}.cm
  let vsup = real(frequency)*0 + {$home}.vsup
  wrdata openloop.dat out_re out_im inn_re inn_im gp_re gp_im cm vsup
  setplot $home
  let k = k + 1
  let cm = cms[k]
end
.endc
.end
