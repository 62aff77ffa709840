Bias divider noise: kit poly resistors against ideal ones in .noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/balf_bias.spice

.param vdd=1.8 runit=333k

Vdd vdd 0 {vdd} AC 1
Ibias 0 ibias 1u
Xbias vdd 0 ibias vcm vcmi ibp1 ibn1 ibp2 ibn2 balf_bias

* mirror loads as in the OTA
XBP1 ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN1 ibn1 ibn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ibn2 ibn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one kit unit on its own, for its resistance
XRu vdd ru 0 sky130_fd_pr__res_high_po w=0.35 l=334
Vru ru 0 0

* .noise input: the supply (AC 1); onoise does not depend on it

* the same divider from ideal resistors of the unit's value, same decoupling
Rt vdd icm {9*runit}
Rm icm icmi {7*runit}
Rb icmi 0 {2*runit}
XCicm icm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 mult=16

.control
set num_threads=1
op
let runit = v(vdd)/i(vru)
echo "unit_resistance_ohm = $&runit"
alterparam runit = $&runit
reset
op
echo "vcm_v = $&v(vcm)"
echo "vcmi_v = $&v(vcmi)"
echo "ideal_vcm_v = $&v(icm)"

destroy all
noise v(vcm) vdd dec 10 0.05 10meg 1
setplot noise1
let kit_vcm_at_1hz = onoise_spectrum[3]
echo "kit_vcm_density_at_1hz = $&kit_vcm_at_1hz"
let rt1 = onoise_r.xbias.xrt1.rbody[3]
echo "xrt1_rbody_density_at_1hz = $&rt1"
setplot noise2
echo "kit_vcm_total_vrms = $&onoise_total"
echo "xrt1_rbody_total_vrms = $&onoise_total_r.xbias.xrt1.rbody"
echo "xrt1_rbody_flicker_total_vrms = $&onoise_total_r.xbias.xrt1.rbody_1overf"

destroy all
noise v(icm) vdd dec 10 0.05 10meg 1
setplot noise1
let ideal_vcm_at_1hz = onoise_spectrum[3]
echo "ideal_vcm_density_at_1hz = $&ideal_vcm_at_1hz"
setplot noise2
echo "ideal_vcm_total_vrms = $&onoise_total"

destroy all
noise v(vcmi) vdd dec 10 0.05 10meg 1
setplot noise1
let kit_vcmi_at_1hz = onoise_spectrum[3]
echo "kit_vcmi_density_at_1hz = $&kit_vcmi_at_1hz"
setplot noise2
echo "kit_vcmi_total_vrms = $&onoise_total"
.endc
.end
