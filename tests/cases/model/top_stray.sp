* top cell with a capacitor on a node the model does not have
.subckt alpbuf inp inn out vdd vss
XCx gp out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends alpbuf
