* ------------------------------------------------------------------------------
* alpbuf.sp : unity-gain reference buffer, top cell
* ------------------------------------------------------------------------------

.subckt alpbuf inp inn out vdd vss

* blocks
xbias vdd vss pbias nbias pcas ncas alpbuf_bias
xin   inp inn dn1 dn2 dp1 dp2 sn2 sp2 vdd vss pbias alpbuf_input
xsum  dn1 dn2 dp1 dp2 gp gn vabp vabn vdd vss pbias nbias pcas ncas alpbuf_summing
xout  gp gn out vabp vabn vdd vss pbias nbias alpbuf_output

* compensation, bottom plates toward out
XCsn sn2  out  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ NMOS split node, 2 pF; acts only in the NMOS pair's range
XCsp sp2  out  sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ PMOS split node, 0.5 pF, kept small: with the PMOS pair off it drives the well's PNP
XCfp dn2  out  sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8 $ top folding node, 3.5 pF; the NMOS pair's current enters here
XCfn dp2  out  sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4 $ bottom folding node, 5.5 pF, the larger share so the NMOS range keeps its lead

* wire loads
cwire_out  out  vss 60f
cwire_inp  inp  vss 20f
cwire_inn  inn  vss 20f
cwire_dn1  dn1  vss 20f
cwire_dn2  dn2  vss 20f
cwire_dp1  dp1  vss 20f
cwire_dp2  dp2  vss 20f
cwire_sn2  sn2  vss 10f
cwire_sp2  sp2  vss 10f
cwire_gp   gp   vss 20f
cwire_gn   gn   vss 20f
cwire_vabp vabp vss 10f
cwire_vabn vabn vss 10f

.ends alpbuf
