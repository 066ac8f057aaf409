* top cell with two compensation capacitors
.subckt alpbuf inp inn out vdd vss
xin inp inn dn1 dn2 dp1 dp2 sn2 sp2 vdd vss pbias alpbuf_input
XCsn sn2  out  sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ split node
XCfn out  dp2  sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8 $ folding node
.ends alpbuf
