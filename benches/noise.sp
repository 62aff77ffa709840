BALF noise: .noise of both OTAs in the switched-capacitor network at static phase levels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/balf_trimdac.spice
.include ../cells/balf_ota.spice
.include ../cells/balf_cmfb.spice
.include ../cells/balf_sc.spice
.include ../cells/balf_comparator.spice
.include ../cells/balf_bias.spice

.param vdd=1.8

* The switches sit at static levels, one network per phase, in the 150 Hz
* range. A 0 V source in series with each OTA's p input is the .noise input,
* so inoise is referred to the OTA's own input and onoise/inoise is its
* closed-loop gain.
*
* DC point as in the loop bench: huge inductors hold the floating summing
* nodes on vcmi and servo cmc to the CMFB's steady-state relation. They are
* 1e15 H here, so that even at 0.05 Hz they stand 1000 times above CA and
* leave the loop closed.

* supplies, the bias current and the input common mode
Vdd vdd 0 {vdd}
Vcmin cmin 0 {vdd/2}
Vhi hs 0 {vdd}
Vlo ls 0 0

* filter core at static phase levels (ph1 high: p1 hold, ph2 high: p2 transfer)
.subckt filtnet vdd cmin ph1 ph2 ls
Ibias 0 ibias 1u
Xbias vdd 0 ibias vcm vcmi ibp1 ibn1 ibp2 ibn2 balf_bias

* static controls through kit cells
Xb1 ph1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xi1 p1 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_1
Xb1e ph1 0 0 vdd vdd p1e sky130_fd_sc_hd__buf_2
Xb2 ph2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xi2 p2 0 0 vdd vdd p2b sky130_fd_sc_hd__inv_1
Xb2e ph2 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_2
Xbr vdd 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2
Xbl ls 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2

* filter inputs at the common mode through the source impedance
Rip cmin inp 10k
Rin cmin inn 10k

* capacitors and switches (q1 follows p1 and q2 follows p2)
Xsc vdd 0 vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e
+ rng lo lo balf_sc

* OTA1 with its CMFB and comparator, noise input in series with its p input
Vt1 g1p s1p 0 AC 1
X1 vdd 0 g1p s1n v1p v1n cmc1 cmref1 ibp1 ibn1 lo lo lo lo lo lo lo lo lo balf_ota
XF1 vdd 0 v1p v1n vcm cmref1 cmc1 p1 p1b p2 p2b balf_cmfb
XK1 vdd 0 v1p v1n lo k1 balf_comparator

* OTA2, the same, on the filter outputs
Vt2 g2p s2p 0 AC 1
X2 vdd 0 g2p s2n outp outn cmc2 cmref2 ibp2 ibn2 lo lo lo lo lo lo lo lo lo balf_ota
XF2 vdd 0 outp outn vcm cmref2 cmc2 p1 p1b p2 p2b balf_cmfb
XK2 vdd 0 outp outn lo k2 balf_comparator

* ADC sampling caps, 2 pF a side
XAP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XAN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* DC holds, see the top of the deck
L1p vcmi s1p 1e15
L1n vcmi s1n 1e15
L2p vcmi s2p 1e15
L2n vcmi s2n 1e15
E1c c1x 0 vol='v(cmref1) + (v(v1p) + v(v1n))/2 - v(vcm)'
L1c c1x cmc1 1e15
E2c c2x 0 vol='v(cmref2) + (v(outp) + v(outn))/2 - v(vcm)'
L2c c2x cmc2 1e15
.ends filtnet

* Under signoff's HSPICE-compatible settings the operating point at ff_hot
* fails every gmin and source step without a starting guess for the
* divider's outputs, and ngspice then falls back to a transient one.
.nodeset v(xp1.vcm)={vdd/2} v(xp1.vcmi)={vdd/9} v(xp2.vcm)={vdd/2} v(xp2.vcmi)={vdd/9}

Xp1 vdd cmin hs ls ls filtnet
Xp2 vdd cmin ls hs ls filtnet

* one capacitor unit, for its value at the corner
Vunit unit 0 {vdd/2} AC 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

.control
set num_threads=1
set filetype=ascii

ac lin 1 1k 1k
let unit_cap = imag(i(vunit))/(-2*pi*1k)
echo "unit_cap_f = $&unit_cap"

* Plots are dropped after each write to keep memory down, so every
* spectrum is plot noise1. The noise bench adds the OTA's own device vectors
* to each write line.
destroy all
noise v(xp1.v1p, xp1.v1n) v.xp1.vt1 dec 20 0.05 100meg 1
setplot noise1
write noise_ota1_p1.raw onoise_spectrum inoise_spectrum
destroy all
noise v(xp2.v1p, xp2.v1n) v.xp2.vt1 dec 20 0.05 100meg 1
setplot noise1
write noise_ota1_p2.raw onoise_spectrum inoise_spectrum
destroy all
noise v(xp1.outp, xp1.outn) v.xp1.vt2 dec 20 0.05 100meg 1
setplot noise1
write noise_ota2_p1.raw onoise_spectrum inoise_spectrum
destroy all
noise v(xp2.outp, xp2.outn) v.xp2.vt2 dec 20 0.05 100meg 1
setplot noise1
write noise_ota2_p2.raw onoise_spectrum inoise_spectrum
.endc

.end
