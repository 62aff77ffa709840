* balf_cmfb: switched-capacitor common-mode feedback
.subckt balf_cmfb vdd vss outp outn vcm cmref cmc q1 q1b q2 q2b

* sensing caps, 12 units (0.48 pF) a side, also the output's compensation load
XCCP outp cmc sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=12 mult=12
XCCN outn cmc sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=12 mult=12

* switched caps, 3 units a side, so the loop settles in a few clocks
XCSP sp tp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=3 mult=3
XCSN sn tn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=3 mult=3

* q1: reference onto the switched caps
XA1 sp q1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA2 sp q1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA3 tp q1 cmref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA4 tp q1b cmref vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA5 sn q1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA6 sn q1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA7 tn q1 cmref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA8 tn q1b cmref vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* q2: switched caps across outputs and cmc
XB1 sp q2 outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB2 sp q2b outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB3 tp q2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB4 tp q2b cmc vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB5 sn q2 outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB6 sn q2b outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB7 tn q2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XB8 tn q2b cmc vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends balf_cmfb
