* balf_comparator: StrongARM latch with a NAND set-reset latch

.subckt balf_comparator vdd vss inp inn strobe q

* tail switch, off while strobe is low
XMT tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 8 um2 each to keep the offset near 2 mV sigma, drawn as two
* 4/1 fingers a side in common centroid
XM1a x1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1b x1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2a x2 inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2b x2 inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, long enough to match
XM3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regeneration load
* Without it the latch resolved within one or two simulator steps, and with
* trapezoidal integration it often fell to the wrong side (-16 mV read as
* inp above inn). The decision now takes a few ns, far inside its budget.
XC1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2 o2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* precharge to vdd while strobe is low
XMR1 o1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 o2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 x1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 x2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* The latch's input capacitance depends on the state it holds, so o1 and o2
* see it only through equal inverters. Loaded directly, the old decision
* pulled the next one by more than 1 mV. Both outputs fall together before
* the latch regenerates, so these inverters switch low (near 0.5 V) to keep
* set and reset from being asserted at once.
XNI1 o1i o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI1 o1i o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI2 o2i o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2 o2i o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNJ1 setb o1i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPJ1 setb o1i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNJ2 resetb o2i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPJ2 resetb o2i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set-reset latch
* o1 falls when inp is above inn, which sets q. The capacitors keep the loop's
* time constant near a simulator step. Without them a step over the strobe
* edge could land the latch in its other state (seen with trapezoidal
* integration, q flipped while set and reset both stayed high).
XCQ q vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCQB qb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XNQ1 q setb mq1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNQ2 mq1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPQ1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPQ2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB1 qb resetb mb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB2 mb1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB1 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends balf_comparator
