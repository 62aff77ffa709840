* small.spice laid out as the cells are: C1 and C5 without banks, and the CA bank's bottom plate
* on the output or vcm by cal, its top plate on the summing node or vcmi by the range

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt tg a b en enb vdd vss
XN a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP a enb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends tg

.subckt balf_sc_int1 sum out sig fb vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb cal calb vdd vss
XR2 right p2e sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1 right l1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=7 mult=7
XC5 right l5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=7 mult=7
* CA: 20 fixed, 55 more at 40 Hz
XCA sum out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=20 mult=20
XCAx tx bx sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=55 mult=55
XBAt tx rngb sum vss sky130_fd_pr__nfet_01v8 w=11 l=0.15
XBAh tx rng vcmi vss sky130_fd_pr__nfet_01v8 w=11 l=0.15
XBAb bx out calb cal vdd vss tg
XBAv bx vcm cal calb vdd vss tg
.ends balf_sc_int1

.subckt balf_sc_int2 sum out v1 fb vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss
* C4: 6 fixed, 9 more at 150 Hz
XC4 right l4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6 mult=6
XC4x rx4 lx4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=9 mult=9
XB4r rx4 rng right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC6 right l6 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=7 mult=7
XCB sum out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mult=30
.ends balf_sc_int2

.subckt balf_sc vdd vss vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e rng cal orst
Xirng rng vss vss vdd vdd rngb sky130_fd_sc_hd__inv_1
Xical cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_1
X1p s1p v1n inn outp vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb cal calb vdd vss balf_sc_int1
X1n s1n v1p inp outn vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb cal calb vdd vss balf_sc_int1
X2p s2p outn v1p outp vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int2
X2n s2n outp v1n outn vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int2
XCop outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=11 mult=11
XCon outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=11 mult=11
.ends balf_sc
