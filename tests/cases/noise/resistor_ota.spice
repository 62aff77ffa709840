* noise test case: an OTA with a resistor whose noise the bench would not collect
.subckt balf_ota vdd vss inp outp
XPA outp inp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XR outp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends balf_ota
