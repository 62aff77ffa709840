* noise test case: an OTA with the kit's poly resistors, whose element vectors the bench collects
.subckt balf_ota vdd vss inp outp
XPA outp inp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XR1 outp mid vss sky130_fd_pr__res_high_po w=1 l=44.1
XR2 mid vss vss sky130_fd_pr__res_high_po_0p35 l=68
.ends balf_ota
