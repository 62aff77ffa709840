* noise test case: a small OTA with a nested cell, and an integrator's capacitors
.subckt inner a b
XN1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends inner
.subckt balf_ota vdd vss inp inn outp
XPA outp inp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 $ pair
+ ad=1 as=1 pd=1 ps=1
XK outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=12 mult=12
XSUB outp inn inner
.ends balf_ota
