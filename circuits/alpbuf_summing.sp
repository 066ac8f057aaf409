* ------------------------------------------------------------------------------
* alpbuf_summing.sp : folded-cascode summing stage with floating current source
* ------------------------------------------------------------------------------

.subckt alpbuf_summing dn1 dn2 dp1 dp2 gp gn vabp vabn vdd vss pbias nbias pcas ncas

* top mirror, low-voltage cascode
XM5  dn1  gmir vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6   $ lvt leaves room under gmir for three devices at 1.62 V
XM6  dn2  gmir vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6   $ matches XM5; saturated at 0.14 V and 55 uA
XM7  gmir pcas dn1  vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6     $ weak inversion for headroom under gp at ff_hot and for gm
XM8  gp   pcas dn2  vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6     $ matches XM7; its gm sets the compensation loop's inner pole

* floating current source, copy of the class-AB control
XMA1 nfl  vabp gmir vdd  sky130_fd_pr__pfet_01v8_lvt w=67 l=0.5 ad=19.43 as=19.43 pd=134.6 ps=134.6   $ same size as the control's PMOS
XMB1 gmir vabn nfl  vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6   $ same size as the control's NMOS

* bottom sources, degenerated and cascoded
XM11 nfl  ncas dp1  vss  sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6         $ 0.6 uA/um, lifts the folding node above the degeneration
XM12 gn   ncas dp2  vss  sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6         $ matches XM11
XM9  dp1  nsink sn9  vss sky130_fd_pr__nfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.6 ps=256.6       $ 40 uA, above the PMOS pair's 26 uA a side; L = 4 for flicker noise
XM10 dp2  nsink sn10 vss sky130_fd_pr__nfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.6 ps=256.6       $ matches XM9
XRS9  sn9  vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1                 $ about 3.5 kOhm, gm R near 2; wide for matching
XRS10 sn10 vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1                 $ matches XRS9

* sink reference, one eighth of a sink fed by one pbias unit
XMRP nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ pbias unit, 5 uA
XMRN nsink nsink snr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ one eighth of XM9
XRSR snr  vss vss sky130_fd_pr__res_high_po w=1.41 l=105                    $ eight times XRS9

* wire loads
cwire_gmir  gmir  vss 15f
cwire_nfl   nfl   vss 5f
cwire_nsink nsink vss 10f

.ends alpbuf_summing
