* alpbuf split-node share of the input pairs
* ------------------------------------------------------------------------------
* share.sp : split-node current reaching the pair's differential output
* ------------------------------------------------------------------------------

.include circuits/alpbuf.sp
.param vdd=1.8
.param cm_fraction=0.5

* whole buffer for the folding-node voltages
vdd_buf  vdd_buf 0 {vdd}
vin_buf  src_buf 0 {0.1 + cm_fraction*(vdd - 0.2)}
rsrc_buf src_buf inp_buf 1k
xbuf inp_buf out_buf out_buf vdd_buf 0 alpbuf
cl_buf   out_buf 0 30p
rl_buf   out_buf 0 10k

* input stage with its bias
vdd  vdd 0 {vdd}
vin  src 0 {0.1 + cm_fraction*(vdd - 0.2)}
rinp src inp 1k
rinn src inn 1k
xbias vdd 0 pbias nbias pcas ncas alpbuf_bias
xin   inp inn dn1 dn2 dp1 dp2 sn2 sp2 vdd 0 pbias alpbuf_input

* folding nodes held through 0 V probes
* Starting values only: each is set from the whole buffer before the AC run.
vfn1 fn1 0 {vdd - 0.25}
vfn2 fn2 0 {vdd - 0.25}
vfp1 fp1 0 0.3
vfp2 fp2 0 0.3
vdn1 dn1 fn1 0
vdn2 dn2 fn2 0
vdp1 dp1 fp1 0
vdp2 dp2 fp2 0

* injection at the output-side split nodes
isn 0 sn2 dc 0 ac 1
isp 0 sp2 dc 0 ac 0

.control

* started operating point of both circuits
op
if -i(vdd_buf) < 50u
  echo "error: buffer supply current below 50 uA, its bias is in the zero-current state"
  quit 1
end
if -i(vdd) < 20u
  echo "error: input stage supply current below 20 uA, its bias is in the zero-current state"
  quit 1
end
let fold_n1 = v(xbuf.dn1)
let fold_n2 = v(xbuf.dn2)
let fold_p1 = v(xbuf.dp1)
let fold_p2 = v(xbuf.dp2)
echo "# folding nodes from the buffer: dn1 $&fold_n1 dn2 $&fold_n2 dp1 $&fold_p1 dp2 $&fold_p2 V"
alter vfn1 dc = fold_n1
alter vfn2 dc = fold_n2
alter vfp1 dc = fold_p1
alter vfp2 dc = fold_p2

* pair currents at the held drains
op
if -i(vdd) < 20u
  echo "error: input stage supply current below 20 uA at the held drains"
  quit 1
end
let nmos_ua = -(i(vdn1) + i(vdn2))*1e6
let pmos_ua = (i(vdp1) + i(vdp2))*1e6
echo "nmos_ua = $&nmos_ua"
echo "pmos_ua = $&pmos_ua"

* share at 1 kHz, 1 A injected
* Every probe points from its drain to the held node, so either pair's share
* comes out positive, k/(k + 1).
ac lin 1 1k 1k
let nmos_share = real(i(vdn2) - i(vdn1))
echo "nmos_share = $&nmos_share"

alter isn acmag = 0
alter isp acmag = 1
ac lin 1 1k 1k
let pmos_share = real(i(vdp2) - i(vdp1))
echo "pmos_share = $&pmos_share"
.endc
.end
