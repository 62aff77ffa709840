* balf_bias: cascode mirrors off the bench current, vcm and vcmi divider

.subckt balf_bias vdd vss ibias vcm vcmi ibp1 ibn1 ibp2 ibn2

* input branch
* The bench current enters through the cascode, and the pin is the gate of
* every NMOS mirror device (low-voltage cascode, so the mirror devices see
* the same Vds as the outputs).
XMNC0 ibias vcn na0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0 na0 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias voltages
* Both come from simple mirrors of the pin voltage, never from a cascoded
* branch, so no loop can rest at zero current.
XMN4 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPV vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMNB vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* NMOS outputs, 1 uA sunk from each OTA's PMOS diode
XMNC1 ibp1 vcn na1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 na1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 ibp2 vcn na2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 na2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference, fed by a cascoded NMOS copy
XMNC3 vgp vcn na3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 na3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC0 vgp vcp pb0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 pb0 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS outputs, 1 uA sourced into each OTA's NMOS diode
XMPC1 ibn1 vcp pb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 pb1 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 ibn2 vcp pb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pb2 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference divider
* 18 equal units of about 333 k (300 nA at 1.8 V): 9 above vcm, 7 between
* vcm and vcmi, 2 below vcmi, so vcmi is vdd/9.
XRT1 vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRT9 rt8 vcm vss sky130_fd_pr__res_high_po w=0.35 l=334
XRM1 vcm rm1 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRM2 rm1 rm2 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRM3 rm2 rm3 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRM4 rm3 rm4 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRM5 rm4 rm5 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRM6 rm5 rm6 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRM7 rm6 vcmi vss sky130_fd_pr__res_high_po w=0.35 l=334
XRB1 vcmi rb1 vss sky130_fd_pr__res_high_po w=0.35 l=334
XRB2 rb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=334

* decoupling, 29 pF each
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 mult=16
XCVCMI vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 mult=16
.ends balf_bias
