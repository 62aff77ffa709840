* balf_top: analog top of the filter, without the calibration logic

.include balf_ota.spice
.include balf_trimdac.spice
.include balf_cmfb.spice
.include balf_sc.spice
.include balf_comparator.spice
.include balf_bias.spice
.include balf_clkgen.spice

.subckt balf_top vdd vss inp inn outp outn clk ibias rng cal orst strobe1 strobe2 cmp1 cmp2
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 quarter1
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 quarter2

* bias and references
Xbias vdd vss ibias vcm vcmi ibp1 ibn1 ibp2 ibn2 balf_bias

* phases
Xclk vdd vss clk cal p1 p1b p2 p2b p1e p1eb p2e p2eb q1 q1b q2 q2b balf_clkgen

* capacitors and switches
Xsc vdd vss vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e rng cal orst balf_sc

* integrator 1
Xota1 vdd vss s1p s1n v1p v1n cmc1 cmref1 ibp1 ibn1
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 quarter1 balf_ota
Xcmfb1 vdd vss v1p v1n vcm cmref1 cmc1 q1 q1b q2 q2b balf_cmfb
Xcmp1 vdd vss v1p v1n strobe1 cmp1 balf_comparator

* integrator 2
Xota2 vdd vss s2p s2n outp outn cmc2 cmref2 ibp2 ibn2
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 quarter2 balf_ota
Xcmfb2 vdd vss outp outn vcm cmref2 cmc2 q1 q1b q2 q2b balf_cmfb
Xcmp2 vdd vss outp outn strobe2 cmp2 balf_comparator
.ends balf_top
