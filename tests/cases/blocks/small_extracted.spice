* small.spice's core as a flat extracted netlist: side p of integrator 1 has one
* unit more of C1 drawn and 20 fF between C1's plates; side n has none of these

.subckt balf_sc vdd vss vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e rng cal orst
X0 x1p_right x1p_l1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=5 mf=5
X1 x1p_rx1 x1p_lx1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=3 mf=3
X2 x1p_right x1p_l5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=5 mf=5
X3 x1p_rx5 x1p_lx5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2 mf=2
X4 s1p v1n sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=20 mf=20
X5 x1p_tx x1p_bx sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=20 mf=20
X6 x1n_right x1n_l1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=4 mf=4
X7 x1n_rx1 x1n_lx1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=3 mf=3
X8 x1n_right x1n_l5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=5 mf=5
X9 x1n_rx5 x1n_lx5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2 mf=2
X10 s1n v1p sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=20 mf=20
X11 x1n_tx x1n_bx sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=20 mf=20
X12 x2p_right x2p_l4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6 mf=6
X13 x2p_rx4 x2p_lx4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=9 mf=9
X14 x2p_right x2p_l6 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=7 mf=7
X15 s2p outn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mf=30
X16 x2n_right x2n_l4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6 mf=6
X17 x2n_rx4 x2n_lx4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=9 mf=9
X18 x2n_right x2n_l6 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=7 mf=7
X19 s2n outp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mf=30
X20 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=11 mf=11
X21 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=11 mf=11
X22 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=40 mf=40
X23 x1p_right x1p_rx1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
Cw0 x1p_l1 x1p_right 20f
Cw1 x1p_right vss 5e-15
Cw2 x1n_right s1n 7e-15
.ends
