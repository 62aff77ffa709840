* balf_trimdac: sign-magnitude offset trim, M-2M current divider
.subckt balf_trimdac vdd vss ibp vcasn foldp foldn sign mag5 mag4 mag3 mag2 mag1 mag0 half quarter

* The ladder's reference is the differential current of a replica of the
* input pair, driven by dV = 1 uA x (XGR1 + XGR2). The replica has a quarter
* of the pair's W/L and, from two units of the tail mirror, a quarter of its
* current, so it runs at the pair's current density and gm_pair = 4 gm_replica.
* The input-referred mag0 step is about dV/256 (Iref/64 through the ladder) at
* every temperature, up to the resistor's own coefficient, and the resistor's
* corners spread it over process. At a quarter of the current dV is four
* times a full replica's, and the 60/6 device has four times the gate area
* of a 30/3 one, so the replica's own offset moves the step less.

* replica tail, 2 uA, and the gate levels
XGT gs ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XGI gh ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGR1 gh gr vss sky130_fd_pr__res_high_po w=1 l=44.1 $ dV, 29.5 mV at tt for a 105 uV step
XGR2 gr gl vss sky130_fd_pr__res_high_po w=1 l=44.1 $ 1 um wide, since the poly's CD moves a 0.35 um resistor 3% with the transistor corner
XGL1 gl gl1 vss sky130_fd_pr__res_high_po w=0.35 l=68 $ gates near 0.3 V, where the tail keeps its headroom at ss, 0 C, 1.62 V
XGL2 gl1 gl2 vss sky130_fd_pr__res_high_po w=0.35 l=68
XGL3 gl2 gl3 vss sky130_fd_pr__res_high_po w=0.35 l=68
XGL4 gl3 vss vss sky130_fd_pr__res_high_po w=0.35 l=68

* replica pair, body on the common source as in the OTA
XGA da gh gs gs sky130_fd_pr__pfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XGB vbt gl gs gs sky130_fd_pr__pfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

* difference of the two halves into the ladder's diode
* Its error is a share of half the replica's tail, more than the difference, so it is long.
XGM1 da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGM2 vbt da vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The ladder divides the reference, it does not copy it. Every unit sits on
* vbt, so the whole ladder is one 2/15.5 unit against the XGD diode. It splits
* into Iref/2 ... Iref/64 for mag5..mag0, Iref/128 for half, Iref/256 for
* quarter and Iref/256 of termination. The 25 units are equal but for XU5b,
* so the ratios hold to their own matching. The lower unit of each stage runs
* in triode, and the split still holds because every gate and bulk is shared.

* The kit's models do not divide an equal ladder exactly: the first split
* gives mag5 about 1.3% more than half, a step of 2.5 to 3 half-LSB at the
* major carry (63 to 64 half-LSB). XU5b is narrowed to take that out. In the
* ladder alone at nominal the carries then step by 0.65 to 1.35 half-LSB
* over tt, ss 0 C and ff 70 C.

* ladder, stage 5 (Iref/2)
XU5a b5 vbt m5 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5b m5 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.91 l=15.5 ad=0.554 as=0.554 pd=4.40 ps=4.40 $ 4.5% narrow: first-split error of the models
XR1 n1 vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 4
XU4a b4 vbt m4 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4b m4 vbt n1 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 n2 vbt n1 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 3
XU3a b3 vbt m3 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3b m3 vbt n2 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3 n3 vbt n2 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2
XU2a b2 vbt m2 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2b m2 vbt n3 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 n4 vbt n3 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1
XU1a b1 vbt m1 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1b m1 vbt n4 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5 n5 vbt n4 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 0 (LSB)
XU0a b0 vbt m0 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0b m0 vbt n5 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6 n6 vbt n5 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half LSB
XUha bh vbt mh vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUhb mh vbt n6 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7 n7 vbt n6 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quarter LSB and termination
XUqa bq vbt mq vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUqb mq vbt n7 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUta dump vbt mt vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUtb mt vbt n7 vss sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump held near the folding-node level, so on and off branches see the same drain
XD vdd vcasn dump vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit complements
XI5 mag5 vss vss vdd vdd mag5b sky130_fd_sc_hd__inv_1
XI4 mag4 vss vss vdd vdd mag4b sky130_fd_sc_hd__inv_1
XI3 mag3 vss vss vdd vdd mag3b sky130_fd_sc_hd__inv_1
XI2 mag2 vss vss vdd vdd mag2b sky130_fd_sc_hd__inv_1
XI1 mag1 vss vss vdd vdd mag1b sky130_fd_sc_hd__inv_1
XI0 mag0 vss vss vdd vdd mag0b sky130_fd_sc_hd__inv_1
XIh half vss vss vdd vdd halfb sky130_fd_sc_hd__inv_1
XIq quarter vss vss vdd vdd quarterb sky130_fd_sc_hd__inv_1
XIs sign vss vss vdd vdd signb sky130_fd_sc_hd__inv_1

* branch steering, long switches for low leakage against the 2 nA quarter cell
XS5 b5 mag5 dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS5b b5 mag5b dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS4 b4 mag4 dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS4b b4 mag4b dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS3 b3 mag3 dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS3b b3 mag3b dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS2 b2 mag2 dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS2b b2 mag2b dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1 b1 mag1 dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1b b1 mag1b dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS0 b0 mag0 dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS0b b0 mag0b dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSh bh half dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XShb bh halfb dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSq bq quarter dacout vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSqb bq quarterb dump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sign: sink from the folding node that feeds outp (sign 1) or outn (sign 0)
XSP foldp sign dacout vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN foldn signb dacout vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends balf_trimdac
