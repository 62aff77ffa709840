* balf_ota: folded-cascode OTA, PMOS pair at vcmi, with its trim DAC
.subckt balf_ota vdd vss inp inn outp outn cmc cmref ibp ibn sign mag5 mag4 mag3 mag2 mag1 mag0 half quarter

* bias diodes, 1 uA each from balf_bias
XBP ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 8 uA, eight units of the ibp diode
* One instance with m=8 costs one device in the whole-circuit transient. Its
* mismatch only scales the pair current, so the shared draw does no harm.
XT cs ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8

* input pair in its own well, body on the common source
* W/L 120/3 puts 4 uA near weak inversion (gm about 68 uS at tt) and keeps
* the pair's share of the offset under 0.7 mV sigma. The gate area is there
* for flicker noise, which a calibration decision freezes into the trim code.
XPA fa inp cs cs sky130_fd_pr__pfet_01v8 w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58
XPB fb inn cs cs sky130_fd_pr__pfet_01v8 w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58

* folding sinks, 5 uA, ten 2/16 units a side on the 2/8 ibn diode. The
* length sets their flicker noise, the larger part of what a calibration
* decision sees. Units keep the diode's width because the threshold
* depends on it: a 4/16 unit carries 7 to 12% more than two 2/16 units.
XNA1 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA3 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA4 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA5 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA6 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA7 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA8 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA9 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA10 fa ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB4 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB5 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB6 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB7 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB8 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB9 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB10 fb ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascodes, 1 uA
XCA outn vcasn fa vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB outp vcasn fb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascodes, wide so that their Vsg leaves vcasp above the XBD1 sink's
* Vdsat at ss (about 1.2 V at 8/2)
XQA outn vcasp pa vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XQB outp vcasp pb vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output sources, the ibp diode's size, driven by the CMFB
XSA pa cmc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB pb cmc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascode bias, 0.5 uA. The triode device under the diode sets the
* folding-node level (0.29 to 0.33 V), which keeps the sinks and the DAC
* saturated and leaves the NMOS cascode room for 0.4 V of swing a side.
XBC1 vcasn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBC2 vcasn vcasn xn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC3 xn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode bias, 0.5 uA, same scheme from vdd. XBD3 puts the output
* sources about 0.1 V above Vdsat, the rest of the headroom going to vcasp.
XBD1 vcasp ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD2 vcasp vcasp xp vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBD3 xp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMFB reference: a replica of one output branch's current sum. Four tail
* units source and five pairs of sink units draw, so the twin of the output source
* carries 5 In - 4 Ip, as XSA does, and the bias diodes' own errors, which
* that difference multiplies by four and five, move cmref with the need.
XBR1a cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR1b cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR3a cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR3b cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR4a cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR4b cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR5a cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR5b cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR6a cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR6b cmref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR7 cmref ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XBR2 cmref cmref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output compensation, 12 units a side. In hold, integrator 1's summing node
* floats, so without it the common-mode loop runs near 12 MHz with 47 deg.
XKP outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=12 mult=12
XKN outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=12 mult=12

* trim DAC on the folding nodes (fb feeds outp)
XDAC vdd vss ibp vcasn fb fa sign mag5 mag4 mag3 mag2 mag1 mag0 half quarter balf_trimdac
.ends balf_ota
