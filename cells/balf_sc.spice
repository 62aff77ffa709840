* balf_sc: Fleischer-Laker biquad capacitors and switches, range banks, calibration switches

* Unit capacitor is cap_mim_m3_1 4.3 um x 4.3 um (about 40 fF). Top plate (first pin) faces the
* OTA side. Sampling in p1, charge transfer in p2 for both integrators. OTA-side plates switch on
* the early phases so they open before the input side.

* transmission gate, signal-side switches
.subckt balf_sc_tg a b en enb vdd vss
XN a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um pair settles 0.6 pF well inside a half period at ss_cold
XP a enb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends balf_sc_tg

* wide transmission gate, output shorts
.subckt balf_sc_tgw a b en enb vdd vss
XN a en b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output short, low resistance across CA and CB while they are cleared
XP a enb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends balf_sc_tgw

* bank transmission gate, CA's bank to OTA1's output
.subckt balf_sc_tgb a b en enb vdd vss
XN a en b vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ in series with the 81 pF bank, keeps its zero above 1 MHz
XP a enb b vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends balf_sc_tgb

* one side of integrator 1 (OTA1 summing node sum, output out on the far plate of CA)
* sig: input sampled by C1; fb: filter output sampled by C5
.subckt balf_sc_int1 sum out sig fb vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb cal calb vdd vss

* shared OTA-side switches of C1 and C5
XR1 right p1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, injects least
XR2 right p2e sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its charge is an input offset (R4)

* C1, 15 units in both ranges
XC1 right l1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=15 mult=15
XS1a l1 sig p1 p1b vdd vss balf_sc_tg
XS1b l1 vcm p2 p2b vdd vss balf_sc_tg

* C5, 15 units in both ranges
XC5 right l5 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=15 mult=15
XS5a l5 fb p1 p1b vdd vss balf_sc_tg
XS5b l5 vcm p2 p2b vdd vss balf_sc_tg

* CA, 738 units fixed + 2030 units in the 40 Hz range
* The bank's bottom plate stays on out whenever cal is low, and in the 150 Hz range its
* top plate waits on vcmi, so it carries V1's charge and joins at a change to 40 Hz
* without moving the loop. In calibration it is parked between vcm and vcmi, off OTA1.
XCA sum out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=738 mult=738
XCAx tx bx sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2030 mult=2030
XBAt tx rngb sum vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ near 0.2 V, low resistance in the feedback path
XBAh tx rng vcmi vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ the bank's return to vcmi in the 150 Hz range
XBAb bx out calb cal vdd vss balf_sc_tgb
XBAv bx vcm cal calb vdd vss balf_sc_tg

.ends balf_sc_int1

* one side of integrator 2 (OTA2 summing node sum, output out on the far plate of CB)
* v1: OTA1 output sampled by C4 in p2 (no delay); fb: filter output sampled by C6 in p1
.subckt balf_sc_int2 sum out v1 fb vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss

* shared OTA-side switches of C4 and C6
XR1 right p1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2 right p2e sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C4, 8 units fixed + 22 units in the 150 Hz range
XC4 right l4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8
XS4a l4 vcm p1 p1b vdd vss balf_sc_tg
XS4b l4 v1 p2 p2b vdd vss balf_sc_tg
XC4x rx4 lx4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=22 mult=22
XB4r rx4 rng right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4h rx4 rngb vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4l lx4 l4 rng rngb vdd vss balf_sc_tg
XB4v lx4 vcm rngb rng vdd vss balf_sc_tg

* C6, 8 units fixed + 22 units in the 150 Hz range
XC6 right l6 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8
XS6a l6 fb p1 p1b vdd vss balf_sc_tg
XS6b l6 vcm p2 p2b vdd vss balf_sc_tg
XC6x rx6 lx6 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=22 mult=22
XB6r rx6 rng right vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB6h rx6 rngb vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB6l lx6 l6 rng rngb vdd vss balf_sc_tg
XB6v lx6 vcm rngb rng vdd vss balf_sc_tg

* CB, 738 units
XCB sum out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=738 mult=738

.ends balf_sc_int2

.subckt balf_sc vdd vss vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e rng cal orst

* local complements
Xirng rng vss vss vdd vdd rngb sky130_fd_sc_hd__inv_1
Xiorst orst vss vss vdd vdd orstb sky130_fd_sc_hd__inv_1
Xical cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_1

* integrator 1: caps on s1p move v1n, so they sample inn and outp (V1 += K1 Vin - K5 Vout)
X1p s1p v1n inn outp vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb cal calb vdd vss balf_sc_int1
X1n s1n v1p inp outn vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb cal calb vdd vss balf_sc_int1

* integrator 2: caps on s2p move outn; C4 is inverting, so it takes v1p (Vout += K4 V1 - K6 Vout)
X2p s2p outn v1p outp vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int2
X2n s2n outp v1n outn vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb vdd vss balf_sc_int2

* calibration configuration: summing nodes on vcmi, outputs shorted by orst
XK1p s1p cal vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: opens once, at the end of calibration
XK1n s1n cal vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2p s2p cal vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2n s2n cal vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO1 v1p v1n orst orstb vdd vss balf_sc_tgw
XO2 outp outn orst orstb vdd vss balf_sc_tgw

* output load Co, 1000 units a side: it sets the held output noise that the ADC samples (R5)
XCop outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=1000 mult=1000
XCon outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=1000 mult=1000
.ends balf_sc
