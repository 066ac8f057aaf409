*------------------------------------------------------------------------------
* alpbuf_output.sp : floating class-AB control and output pair
*------------------------------------------------------------------------------
.subckt alpbuf_output gp gn out vabp vabn vdd vss pbias nbias

* output pair
XMP out gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96   l=0.5  ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 150 uA at gm/Id near 10; L = 0.5 keeps VSG and ro up at ff_hot
XMN out gn  vss vss sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  ad=11.6  as=11.6  pd=80.58 ps=80.58 $ lvt to match XMB and the stack, 2.2 mS at 150 uA

* floating class-AB control
XMA gn vabp gp  vdd sky130_fd_pr__pfet_01v8_lvt w=67   l=0.5  ad=19.43 as=19.43 pd=134.6 ps=134.6 $ same L as XMP and stack, sized for the 35 uA mid-range control current
XMB gp vabn gn  vss sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  ad=23.2  as=23.2  pd=160.58 ps=160.58 $ same L as XMN and stack, 150 uA at 17.5 uA

* vabp reference stack
XP1 p1   p1   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.7  l=0.5  ad=1.653 as=1.653 pd=11.98 ps=11.98 $ loop L; narrow enough to balance XMA and XMB at mid-supply
XP2 vabp vabp p1  vdd sky130_fd_pr__pfet_01v8_lvt w=5.7  l=0.5  ad=1.653 as=1.653 pd=11.98 ps=11.98 $ matches XP1, body at vdd like XMA
XNS vabp nbias vss vss sky130_fd_pr__nfet_01v8   w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ unit copy of nbias, 5 uA

* vabn reference stack
XN1 n1   n1   vss vss sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58 $ loop L, two V(GS) stay under 1.3 V at ss cold
XN2 vabn vabn n1  vss sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58 $ matches XN1, body at vss like XMB
XPS vabn pbias vdd vdd sky130_fd_pr__pfet_01v8   w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ unit copy of pbias, 5 uA

* wire loads
cwire_gp gp vss 10f
cwire_gn gn vss 10f

.ends alpbuf_output
