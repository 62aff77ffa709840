* small array, extracted by Magic
.subckt arr top bot out vss
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X1 top bot sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X2 out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 bot top sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X4 top bot sky130_fd_pr__cap_mim_m3_1
+ l=4.3 w=4.3
X5 top bot sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3 m=2
C0 top vss 1.5e-15
X7 top bot sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
.ends
