*------------------------------------------------------------------------------
* alpbuf_bias.sp : beta-multiplier bias with start-up and cascode generators
*------------------------------------------------------------------------------

.subckt alpbuf_bias vdd vss pbias nbias pcas ncas

*------------------------------------------------------------------------------
* Beta-multiplier core
*------------------------------------------------------------------------------
* PMOS mirror
XMP1   nb1   pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as pbias unit, so I_U tracks the core
XMP2   pbias pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as pbias unit

* NMOS pair, K = 8
XMN1   nb1   nb1   vss   vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10 keeps the pair near weak inversion
XMN2A  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight, K = 8
XMN2B  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight
XMN2C  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight
XMN2D  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight
XMN2E  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight
XMN2F  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight
XMN2G  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight
XMN2H  pbias nb1   rs    vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight

* Core resistor
XR1    rs    vss   vss sky130_fd_pr__res_generic_nd w=0.5 l=55.5 $ about 12.9 kOhm, sets I_U = 6.1 uA at tt; n+ diffusion, so I_U rises with temperature and holds the input Gm

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* The pull-up is four long devices in series, so the branch stays near
* 0.2 to 0.6 uA over corners. XMS3 pulls pbias to vss, not into nb1, because
* a path into nb1 latched a wrong state at ss, 1.62 V, -40 C.
XMS0   st1   vss   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS1   st2   vss   st1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS2   st3   vss   st2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS3   st    vss   st3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS4   st    nb1   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the pull-up once nb1 rises
XMS5   pbias st    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick device

*------------------------------------------------------------------------------
* nbias generator
*------------------------------------------------------------------------------
* Cascoded replica of the consumer stacks, so both unit devices see VDS near 0.25 V
XMG1   xg    pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pbias unit copy
XMG2   nbias pcas  xg    vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pcas unit copy
XMG3   nbias ncas  yg    vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=5.58 ps=5.58 $ ncas unit copy
XMG4   yg    nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit copy, full width to stay in its model bin

*------------------------------------------------------------------------------
* ncas generator
*------------------------------------------------------------------------------
XMG5   ncas  pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ I_U / 2
XMG6   ncas  ncas  zn    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2x the unit density, trims the PTAT slope
XR2    zn    vss   vss sky130_fd_pr__res_generic_nd w=0.5 l=237.5 $ sets the ncas unit source near 0.25 V

*------------------------------------------------------------------------------
* pcas generator
*------------------------------------------------------------------------------
XR3    vdd   zp    vss sky130_fd_pr__res_generic_nd w=0.5 l=205 $ 0.10 V at -40 C to 0.19 V at 125 C; a larger drop lowers the top folding nodes and the NMOS pair's gm near VDD - 0.1 V
XMG7   pcas  pcas  zp    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5x the unit density, trims the PTAT slope
XMG8   pcas  nb1   vss   vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ I_U / 2 from nb1, because an nbias sink locks with nbias

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
cwire_pbias pbias vss 20f
cwire_nb1   nb1   vss 10f
cwire_nbias nbias vss 10f

.ends alpbuf_bias
