* balf_clkgen: non-overlapping filter and CMFB phases from the 32.768 kHz clock

* inverter
.subckt balf_clkgen_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends balf_clkgen_inv

* two-input NOR
.subckt balf_clkgen_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends balf_clkgen_nor2

* two-input NAND
.subckt balf_clkgen_nand2 a b y vdd vss wn=1 wp=1
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends balf_clkgen_nand2

* three-input NAND
.subckt balf_clkgen_nand3 a b c y vdd vss
XMNA y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNC mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends balf_clkgen_nand3

* Falling-edge delay: one RC stage. The output follows a rising input at once
* and falls about 0.7 RC after the input falls (C 0.1 pF, R about 160 k for
* the lead and 200 k for the gap). The RC node drives one small inverter,
* so its slow ramp meets a single gate and every later edge is sharp.
.subckt balf_clkgen_fall_delay a y vdd vss rlen=160
XMP top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR top x vss sky130_fd_pr__res_high_po w=0.35 l={rlen}
XMN x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC x vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XI x y vdd vss balf_clkgen_inv wn=1 wp=2
.ends balf_clkgen_fall_delay

* phase driver with complement, for about 1 pF of switch gates a side
.subckt balf_clkgen_drive an p pb vdd vss
XIP an p vdd vss balf_clkgen_inv wn=2 wp=4
XIM an anb vdd vss balf_clkgen_inv wn=0.5 wp=1
XIB anb pb vdd vss balf_clkgen_inv wn=2 wp=4
.ends balf_clkgen_drive

* Early-phase driver for the OTA-side switches. Its fall is a slow ramp, so
* those switches turn off with little channel charge left to split and their
* threshold mismatch moves less charge onto the summing nodes.
.subckt balf_clkgen_ramp an p pb vdd vss
XMP p an vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN p an vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 ns to 0.5 V at tt with the core's 0.17 pF of wiring, half the lead
XC p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ with the wiring it sets the ramp
XIM an anb vdd vss balf_clkgen_inv wn=0.5 wp=1
XIB anb pb vdd vss balf_clkgen_inv wn=1 wp=2
.ends balf_clkgen_ramp

.subckt balf_clkgen vdd vss clk cal p1 p1b p2 p2b p1e p1eb p2e p2eb q1 q1b q2 q2b

* non-overlap loop
* e1/e2 are the early phases, m1/m2 follow them with the lead delay, and the
* other side waits for m1/m2 plus the gap delay.
XICK clk clkb vdd vss balf_clkgen_inv wn=0.42 wp=0.84
XNOR1 clkb d2 e1 vdd vss balf_clkgen_nor2
XNOR2 clk d1 e2 vdd vss balf_clkgen_nor2
XLEAD1 e1 m1 vdd vss balf_clkgen_fall_delay
XLEAD2 e2 m2 vdd vss balf_clkgen_fall_delay
XGAP1 m1 d1 vdd vss balf_clkgen_fall_delay rlen=200
XGAP2 m2 d2 vdd vss balf_clkgen_fall_delay rlen=200

* calibration gating
* cal moves a few ns after the falling clk edge, while m1 is still high. p1
* takes it through a latch open only in m2 and is held high while the latch
* holds cal, so every sampling capacitor stays on vcm, vcmi or its input.
* Left floating through the 34-cycle hold, the OTA-side plates drifted to
* 0.38 V at ff_hot and threw vcmi up by 20 mV when p1 restarted. p2 takes
* cal at once on the way in, since p2 rises a lead plus a gap after that
* edge. On the way out it waits for a second latch open only in m1, so the
* first full filter phase after calibration is p1. Both latches are static
* NAND set-reset latches on non-overlapping enables, so no edge can race
* through both. Each latch node carries a small capacitor, so the loop's time
* constant stays near a simulator step and a long step cannot land a latch in
* its other state.
XICAL cal calb vdd vss balf_clkgen_inv wn=0.42 wp=0.84
XLS1 cal m2 set1 vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XLR1 calb m2 reset1 vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XLQ1 set1 run1 gate1 vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XLB1 reset1 gate1 run1 vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XLS2 gate1 m1 set2 vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XLR2 run1 m1 reset2 vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XLQ2 set2 hold2b gate2 vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XLB2 reset2 gate2 hold2b vdd vss balf_clkgen_nand2 wn=0.42 wp=0.42
XCG1 gate1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR1 run1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCG2 gate2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCH2 hold2b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* filter phases
XNP1 m1 gate1 p1n vdd vss balf_clkgen_nor2
XNP1E e1 gate1 p1en vdd vss balf_clkgen_nor2
XNP2 m2 calb hold2b p2n vdd vss balf_clkgen_nand3
XNP2E e2 calb hold2b p2en vdd vss balf_clkgen_nand3
XDP1 p1n p1 p1b vdd vss balf_clkgen_drive
XDP1E p1en p1e p1eb vdd vss balf_clkgen_ramp
XDP2 p2n p2 p2b vdd vss balf_clkgen_drive
XDP2E p2en p2e p2eb vdd vss balf_clkgen_ramp

* CMFB phases, never gated
XIQ1N m1 q1n vdd vss balf_clkgen_inv wn=0.42 wp=0.84
XIQ1 q1n q1 vdd vss balf_clkgen_inv wn=1 wp=2
XIQ1B m1 q1b vdd vss balf_clkgen_inv wn=1 wp=2
XIQ2N m2 q2n vdd vss balf_clkgen_inv wn=0.42 wp=0.84
XIQ2 q2n q2 vdd vss balf_clkgen_inv wn=1 wp=2
XIQ2B m2 q2b vdd vss balf_clkgen_inv wn=1 wp=2
.ends balf_clkgen
