* ------------------------------------------------------------------------------
* model_blocks.sp : block parameters of the model over common mode
* ------------------------------------------------------------------------------
* Body of the model bench's block deck. The model command puts the corner's
* header, the leaf netlist and the top cell's compensation capacitors ahead of
* it, so this file holds no title line.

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

* wire loads as in the top cell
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

* load, series injection and output hold
* The loop stays closed at DC through vac, so every operating point is the
* follower's own. chold grounds out for AC.
vac   inn out dc 0 ac 0
vhold out hold 0
chold hold 0 1
cl    out 0 30p
rl    out 0 10k

* gate holds, switched to 1 F where the first stage's currents are measured
* With gp and gn grounded for AC, the current into the holds is the first
* stage's output current, and the folding nodes see the cascodes' 1/gm.
vhgp  gp hgp 0
vhgn  gn hgn 0
chgp  hgp 0 1e-18
chgn  hgn 0 1e-18

* injections
igp  0 gp  dc 0 ac 0
ign  0 gn  dc 0 ac 0
isn2 0 sn2 dc 0 ac 0
isp2 0 sp2 dc 0 ac 0
idn2 0 dn2 dc 0 ac 0
idp2 0 dp2 dc 0 ac 0

* output stage alone, gates held at the buffer's operating point
xbiaso vdd 0 pbiaso nbiaso pcaso ncaso alpbuf_bias
xouto  gpo gno outo vabpo vabno vdd 0 pbiaso nbiaso alpbuf_output
vgpo  gpo  0 1
vgno  gno  0 0.5
vouto outo 0 0.9 ac 1
cwire_outo outo 0 60f

.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f blocks_*.dat

* started operating point
op
if -i(vdd) < 50u
  echo "error: supply current below 50 uA, the bias is in its zero-current state"
  quit 1
end
set home = $curplot

* mid-supply first, then 0.1 V to VDD - 0.1 V in 0.1 V steps, as in openloop
let vsup = v(vdd)
let cms = vector(100)*0.1 + 0.1
let count = ceil((vsup - 0.2)/0.1 - 1e-6)
let cms[count] = vsup - 0.1
let cm = vsup/2
let k = -1
while k le count
  alter vin dc = cm
  op
  if -i(vdd) < 50u
    echo "error: supply current below 50 uA at a common-mode step"
    quit 1
  end
  set opplot = $curplot
  let in = -(i(vpdn1) + i(vpdn2))
  let ip = i(vpdp1) + i(vpdp2)
  let offset = v(out) - v(inp)
  alter vgpo dc = v(gp)
  alter vgno dc = v(gn)
  alter vouto dc = v(out)

  * gate pair and output stage, gates free, current into each gate in turn
  alter igp acmag = 1
  ac dec 10 10 100meg
  let zpp = v(gp)
  let znp = v(gn)
  let iop = -i(vhold)
  let yo = -i(vouto)
  let ygp = -i(vgpo)
  let ygn = -i(vgno)
  let cm = {$home}.cm
  let in = {$opplot}.in
  let ip = {$opplot}.ip
  let offset = {$opplot}.offset
  wrdata blocks_stage.dat zpp znp iop yo ygp ygn cm in ip offset
  alter igp acmag = 0
  alter vouto acmag = 0
  setplot $home
  alter ign acmag = 1
  ac dec 10 10 100meg
  let zpn = v(gp)
  let znn = v(gn)
  let ion = -i(vhold)
  wrdata blocks_gn.dat zpn znn ion
  alter ign acmag = 0
  setplot $home

  * input pairs into the held gates
  alter chgp = 1
  alter chgn = 1
  alter vac acmag = 1
  ac dec 10 10 100meg
  let vid = v(inp) - v(inn)
  let dn = (i(vpdn1) - i(vpdn2))/vid
  let dp = (i(vpdp2) - i(vpdp1))/vid
  let tp = i(vhgp)/vid
  let tn = i(vhgn)/vid
  let vsn = v(sn2)/vid
  let vsp = v(sp2)/vid
  * inp's swing over inn's through the 1k source, for the input capacitances
  let rho = v(inp)/v(inn)
  wrdata blocks_pairs.dat dn dp tp tn vsn vsp rho
  alter vac acmag = 0
  setplot $home

  * compensation nodes into the held gates
  alter isn2 acmag = 1
  ac dec 10 10 100meg
  let z = v(sn2)
  let tp = i(vhgp)
  let tn = i(vhgn)
  wrdata blocks_sn2.dat z tp tn
  alter isn2 acmag = 0
  setplot $home
  alter isp2 acmag = 1
  ac dec 10 10 100meg
  let z = v(sp2)
  let tp = i(vhgp)
  let tn = i(vhgn)
  wrdata blocks_sp2.dat z tp tn
  alter isp2 acmag = 0
  setplot $home
  alter idn2 acmag = 1
  ac dec 10 10 100meg
  let z = v(dn2)
  let tp = i(vhgp)
  let tn = i(vhgn)
  wrdata blocks_dn2.dat z tp tn
  alter idn2 acmag = 0
  setplot $home
  alter idp2 acmag = 1
  ac dec 10 10 100meg
  let z = v(dp2)
  let tp = i(vhgp)
  let tn = i(vhgn)
  wrdata blocks_dp2.dat z tp tn
  alter idp2 acmag = 0
  setplot $home
  alter chgp = 1e-18
  alter chgn = 1e-18
  alter vouto acmag = 1
  let k = k + 1
  let cm = cms[k]
end
.endc
.end
