*------------------------------------------------------------------------------
* alpbuf_output.sp : floating class-AB control and output pair
*------------------------------------------------------------------------------
.subckt alpbuf_output gp gn out vabp vabn vdd vss pbias nbias

* output pair
XMP out gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96   l=0.5  ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 230 uA at mid-supply (tt), gm/Id near 8; L = 0.5 keeps VSG and ro up at ff_hot
XMN out gn  vss vss sky130_fd_pr__nfet_01v8_lvt w=85   l=0.5  ad=24.65  as=24.65  pd=170.58 ps=170.58 $ lvt to match XMB and the stack; wide for sinking at 0.1 V

* floating class-AB control
XMA gn vabp gp  vdd sky130_fd_pr__pfet_01v8_lvt w=268   l=0.5  ad=77.72 as=77.72 pd=536.58 ps=536.58 $ same L as XMP and stack; wide so the vabp stack keeps 0.15 V at 1.62 V, -40 C
XMB gp vabn gn  vss sky130_fd_pr__nfet_01v8_lvt w=53.4   l=0.5  ad=15.486  as=15.486  pd=107.38 ps=107.38 $ same L as XMN and stack

* vabp reference stack
XP1 p1   p1   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.7  l=0.5  ad=1.653 as=1.653 pd=11.98 ps=11.98 $ replica of XMP at the stack current, loop L
XP2 vabp vabp p1  vdd sky130_fd_pr__pfet_01v8_lvt w=22.8  l=0.5  ad=6.612 as=6.612 pd=46.18 ps=46.18 $ replica of XMA at the stack current, body at vdd like XMA
XNS vabp nbias vss vss sky130_fd_pr__nfet_01v8   w=4.8    l=1    ad=1.392  as=1.392  pd=10.18  ps=10.18 $ 1.2 nbias units, 7 uA at tt

* vabn reference stack
XN1 n1   n1   vss vss sky130_fd_pr__nfet_01v8_lvt w=10.6    l=0.5  ad=3.074  as=3.074  pd=21.78 ps=21.78 $ replica of XMN at the stack current
XN2 vabn vabn n1  vss sky130_fd_pr__nfet_01v8_lvt w=3.33    l=0.5  ad=0.9657  as=0.9657  pd=7.24 ps=7.24 $ replica of XMB, body at vss like XMB
XPS vabn pbias vdd vdd sky130_fd_pr__pfet_01v8   w=12   l=1    ad=3.48   as=3.48   pd=24.58 ps=24.58 $ 1.2 pbias units, 7 uA at tt

* wire loads
cwire_gp gp vss 10f
cwire_gn gn vss 10f

.ends alpbuf_output
