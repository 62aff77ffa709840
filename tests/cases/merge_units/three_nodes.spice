.subckt arr top bot vss
X0 top bot vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
.ends
