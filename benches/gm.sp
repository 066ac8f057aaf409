* alpbuf input transconductance over common mode
* ------------------------------------------------------------------------------
* gm.sp : input-stage gm, pair currents and overlap window
* ------------------------------------------------------------------------------

* leaves other than the input stage, for the input stage's own configuration
.include circuits/alpbuf_bias.sp
.include circuits/alpbuf_summing.sp
.include circuits/alpbuf_output.sp

.param vdd=1.8

* supply and source
vdd  vdd 0 {vdd}
vin  src 0 {vdd/2}
rsrc src inp 1k

* the top cell's blocks, probed between input stage and summing stage
xbias vdd 0 pbias nbias pcas ncas alpbuf_bias
xin   inp inn dn1 dn2 dp1 dp2 sn2 sp2 vdd 0 pbias alpbuf_input
xsum  dn1s dn2s dp1s dp2s gp gn vabp vabn vdd 0 pbias nbias pcas ncas alpbuf_summing
xout  gp gn out vabp vabn vdd 0 pbias nbias alpbuf_output
vpdn1 dn1s dn1 0
vpdn2 dn2s dn2 0
vpdp1 dp1 dp1s 0
vpdp2 dp2 dp2s 0

* compensation and wire loads as in the top cell
XCsn sn2 out sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCsp sp2 out sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCfp dn2 out sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8
XCfn dp2 out sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4
cwire_out  out  0 60f
cwire_inp  inp  0 20f
cwire_inn  inn  0 20f
cwire_dn1  dn1  0 20f
cwire_dn2  dn2  0 20f
cwire_dp1  dp1  0 20f
cwire_dp2  dp2  0 20f
cwire_sn2  sn2  0 10f
cwire_sp2  sp2  0 10f
cwire_gp   gp   0 20f
cwire_gn   gn   0 20f
cwire_vabp vabp 0 10f
cwire_vabn vabn 0 10f

* load and series injection
* chold grounds out for AC, so only inn moves and the drains stay put.
vac   inn out dc 0 ac 1
chold out 0 1
cl   out 0 30p
rl   out 0 10k

.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f gm.dat

* started operating point
op
let vsup = v(vdd)
let idd = -i(vdd)
if idd < 50u
  echo "error: supply current below 50 uA, the bias is in its zero-current state"
  quit 1
end
set home = $curplot

* 0.1 V to VDD - 0.1 V in 25 mV steps, and mid-supply
let count = ceil((vsup - 0.2)/0.025 - 1e-6)
let cms = vector(count + 2)*0.025 + 0.1
let cms[count] = vsup - 0.1
let cms[count + 1] = vsup/2
let k = 0
while k le count + 1
  alter vin dc = cms[k]
  op
  if -i(vdd) < 50u
    echo "error: supply current below 50 uA at a common-mode step"
    quit 1
  end
  let i_n = i(vpdn1) + i(vpdn2)
  let i_p = i(vpdp1) + i(vpdp2)
  set opplot = $curplot
  ac lin 1 10 10
  let gm = abs((i(vpdn1) - i(vpdn2) + i(vpdp2) - i(vpdp1))/(v(inp) - v(inn)))
  let i_n = {$opplot}.i_n
  let i_p = {$opplot}.i_p
  let cm = {$home}.cms[{$home}.k]
  let vsup = {$home}.vsup
  wrdata gm.dat cm gm i_n i_p vsup
  setplot $home
  let k = k + 1
end
.endc
.end
