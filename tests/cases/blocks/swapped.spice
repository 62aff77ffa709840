* small.spice with the C1 and CA bank switches on the other range level

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt balf_sc_int1 sum out sig fb vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss
XR2 right p2e sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C1: 4 fixed, 3 more at 150 Hz
XC1 right l1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=4 mult=4
XC1x rx1 lx1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=3 mult=3
XB1r rx1 rngb right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1h rx1 rngb vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C5: 5 fixed, 2 more at 150 Hz through a PMOS on the inverse
XC5 right l5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
+ m=5 mult=5
XC5x rx5 lx5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2 mult=2
XB5r right rngb rx5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CA: 20 fixed, 20 more at 40 Hz
XCA sum out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=20 mult=20
XCAx tx bx sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=20 mult=20
XBAt tx rng sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XBAh tx rng vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends balf_sc_int1

.subckt balf_sc_int2 sum out v1 fb vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss
* C4: 6 fixed, 9 more at 150 Hz
XC4 right l4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6 mult=6
XC4x rx4 lx4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=9 mult=9
XB4r rx4 rng right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C6: 7 fixed, no bank
XC6 right l6 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=7 mult=7
* CB: 30, no bank
XCB sum out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mult=30
.ends balf_sc_int2

.subckt balf_sc vdd vss vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e rng cal orst
Xirng rng vss vss vdd vdd rngb sky130_fd_sc_hd__inv_1
X1p s1p v1n inn outp vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int1
X1n s1n v1p inp outn vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int1
X2p s2p outn v1p outp vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int2
X2n s2n outp v1n outn vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int2
XCop outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=11 mult=11
XCon outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=11 mult=11
.ends balf_sc
