* ------------------------------------------------------------------------------
* alpbuf_summing.sp : folded-cascode summing stage with floating current source
* ------------------------------------------------------------------------------

.subckt alpbuf_summing dn1 dn2 dp1 dp2 gp gn vabp vabn vdd vss pbias nbias pcas ncas

* top mirror, low-voltage cascode
XM5  dn1  gmir vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=226 l=1.41 ad=65.54 as=65.54 pd=452.58 ps=452.58 $ lvt leaves room under gmir for three devices at 1.62 V; half the offset sizing, for the gmir pole at the low MIM corner
XM6  dn2  gmir vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=226 l=1.41 ad=65.54 as=65.54 pd=452.58 ps=452.58 $ matches XM5
XM7  gmir pcas dn1  vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6     $ weak inversion for headroom under gp at ff_hot and for gm
XM8  gp   pcas dn2  vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6     $ matches XM7; its gm sets the compensation loop's inner pole

* floating current source, copy of the class-AB control
XMA1 nfl  vabp gmir vdd  sky130_fd_pr__pfet_01v8_lvt w=268 l=0.5 ad=77.72 as=77.72 pd=536.58 ps=536.58 $ same size as the control's PMOS
XMB1 gmir vabn nfl  vss  sky130_fd_pr__nfet_01v8_lvt w=53.4 l=0.5 ad=15.486 as=15.486 pd=107.38 ps=107.38 $ same size as the control's NMOS

* bottom sources, degenerated and cascoded
XM11 nfl  ncas dp1  vss  sky130_fd_pr__nfet_01v8 w=56 l=0.7 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 1.7 uA/um at tt, lifts the folding node above the degeneration
XM12 gn   ncas dp2  vss  sky130_fd_pr__nfet_01v8 w=56 l=0.7 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ matches XM11; short for the damping of the bottom compensation loop
XM9  dp1  nsink sn9  vss sky130_fd_pr__nfet_01v8 w=272 l=4 ad=78.88 as=78.88 pd=544.58 ps=544.58 $ 95 uA at tt, the former sink current plus the bleed; L = 4 for flicker noise
XM10 dp2  nsink sn10 vss sky130_fd_pr__nfet_01v8 w=272 l=4 ad=78.88 as=78.88 pd=544.58 ps=544.58 $ matches XM9
XRS9  sn9  vss vss sky130_fd_pr__res_high_po w=5.64 l=25.7 $ about 1.6 kOhm, gm R near 4; 145 um2 because their mismatch sets most of the offset spread
XRS10 sn10 vss vss sky130_fd_pr__res_high_po w=5.64 l=25.7 $ matches XRS9

* sink reference fed by one pbias unit, each sink 17 times its size
XMRP nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ pbias unit, 6 uA at tt
XMRN nsink nsink snr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ reference unit of the sinks
XRSR snr  vss vss sky130_fd_pr__res_high_po w=1.41 l=105                    $ about 17 times XRS9

* bleed sources at the top folding nodes
* The bleed raises the cascode current, and with it the conductance that takes
* each compensation capacitor's current, without passing through XM5 and XM6.
* It returns through the floating sources and the bottom cascodes, so XM9 and
* XM10 carry it too. Only about 0.1 V is left above dn1 and dn2 at 1.62 V and
* -40 C, so the bleed devices are wide and lightly degenerated.
XM13 dn1  pbleed sb13 vdd sky130_fd_pr__pfet_01v8 w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 45 uA at tt, 8 bleed units; 640 um2 for offset
XM14 dn2  pbleed sb14 vdd sky130_fd_pr__pfet_01v8 w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ matches XM13
XRS13 vdd sb13 vss sky130_fd_pr__res_high_po w=5.64 l=23.4 $ about 1.5 kOhm, 55 mV, gm R near 2; wide for matching
XRS14 vdd sb14 vss sky130_fd_pr__res_high_po w=5.64 l=23.4 $ matches XRS13

* bleed reference, one sink unit through a degenerated PMOS unit
XMRQ pbleed nsink snq vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ copy of XMRN, 6 uA at tt
XRSQ snq  vss vss sky130_fd_pr__res_high_po w=1.41 l=105                    $ matches XRSR
XMRB pbleed pbleed sbr vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58     $ bleed unit, an eighth of XM13
XRSB vdd  sbr vss sky130_fd_pr__res_high_po w=1.41 l=45                     $ about eight times XRS13

* power-up hold of gp
* XMH keeps the output PMOS off until nsink is up. Without it the input pair
* pulls gp down through XM8 while the top sources still carry nothing, and out
* rises toward vdd during the supply ramp. Once nsink is up, hold sits at vdd
* and idle near vss, so XMH and the second inverter pass only leakage. The lvt
* pull-up and inverter NMOS bring hold low from VDD of about 0.6 V at ff_hot.
XMH  gp   hold  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ gp clamp, on while hold is low
XMHP hold idle  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ second inverter
XMHN hold idle  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ second inverter
XMWQ wq   nsink vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two in series
XMWP idle nsink wq   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMWN idle nsink vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58   as=0.58   pd=4.58 ps=4.58 $ sink sense

* wire loads
cwire_gmir  gmir  vss 15f
cwire_nfl   nfl   vss 5f
cwire_nsink nsink vss 10f
cwire_pbleed pbleed vss 10f

.ends alpbuf_summing
