# BALF

BALF is a self-trimming switched-capacitor anti-alias low-pass filter for the ECG channel of a
wearable patch chip on SKY130. It sits between the instrumentation amplifier and a DC-coupled
ADC, passes a 1 Vpp differential signal at unity gain, and gives a second-order Butterworth
response with its -3 dB point at 150 Hz or 40 Hz, chosen by the `range_sel` pin. The filter is a
fully differential Fleischer-Laker biquad on cap_mim_m3_1 arrays, clocked at 32.768 kHz, with
two folded-cascode OTAs and switched-capacitor common-mode feedback. On a calibration request
each OTA runs open loop with its inputs shorted at its operating common mode, and a
successive-approximation search followed by one sign-sign LMS step sets its signed 8-bit trim
current DAC (sign, six magnitude bits and a half-LSB bit), with the last decision made against a
quarter-LSB cell. The codes can also be loaded from the chip's NVM instead of calibrating. The
residual input offset after calibration is the headline figure.

```
            range_sel  cal_req  rst_n      clk (32.768 kHz)
                |         |       |          |
        +--------------------------+   +-------------+
        | balf_cal (SystemVerilog) |<--| balf_clkgen | p1 p2 p1e p2e (stopped in calibration)
        | SAR + LMS, code registers|   +-------------+ q1 q2 (CMFB, always running)
        +--------------------------+
          | code1/2, quarter1/2, cal, orst, strobe1/2, done, rng
          v
 inp --+--[C1]--> OTA1 --V1--[C4]--> OTA2 --+----------> outp, outn
 inn --+    CA (+bank) | DAC1    CB  | DAC2  +--[Co]      (ADC, 2 pF each)
              +-[C5]<--+-------------+-[C6]-+
               CMFB1  cmp1          CMFB2  cmp2
        balf_bias: cascode mirrors off ibias (1 uA), vcm = VDD/2, vcmi near 0.2 V
```

## Results

Every figure in the table is from one run: the sign-off that `.ci/run` made on a clean clone of
commit 37907f3 with an empty HOME, 25 December 2026, 8 cores; the run of commit 26650cd
(fault replaced) gave the same figure in every row and ended in `SIGNOFF PASS` for
`signoff/balf.toml`. Every bench of
`signoff/balf.toml` simulates the drawn OTA with its trim DAC, the drawn comparator and the
drawn switched-capacitor core from the netlists that Magic extracts from their layouts
(capacitance only; the core's MIM arrays with each array's units as one device, `make` and
`balf.merge_units`); the bias, the CMFBs and the clock generator are schematics. All 38 rows of
`signoff/balf.toml` were met; the run ended in `SIGNOFF FAIL` for that configuration only because
the planted fault `c4_bank_short` (a slip in the core's schematic) no longer moved a figure once
the core was extracted, and it is replaced by `c4_bank_swapped`, a slip in both views (Continuous
integration, below). Offsets are input-referred, the larger of the two ranges, over five
fixed-seed mismatch samples at each corner (tt 27 C 1.8 V, ss_cold 0 C 1.62 V, ff_hot 70 C
1.98 V). The stretch rows are printed and gate nothing; the offset stretch row is missed.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Offset after calibration | at most 200 uV | 13.0 to 152.7 uV | ff_hot sample 5 |
| Offset after calibration, stretch row | at most 120 uV | 152.7 uV, 2 of 15 outside (missed) | ff_hot sample 5, ss_cold sample 2 |
| Offset before calibration | printed | 602 to 1096 uV | |
| Calibration time, request to `done` | at most 128 cycles | 94 cycles | every sample |
| Start-up, supply ramp to common modes within 20 mV, input common mode at VDD/2 before the ramp | at most 1000 us | 281 to 398 us | tt sample 4 |
| Supply current while filtering | at most 60 uA | 43.9 to 45.6 uA | tt sample 5 |
| Trim code changes outside calibration | 0 | 0 | |
| Noise estimate, 0.05 Hz to fs/2 | at most 60 uVrms | 38.1 to 48.2 uVrms | ff_hot |
| OTA1 / OTA2 phase margin, both phases and ranges | at least 55 deg | 74.9 / 88.3 deg | ff_hot |
| OTA1 / OTA2 common-mode loop margin | at least 45 deg | 89.5 / 90.0 deg | tt |
| OTA offset at code 0, sigma of 30 samples | at most 1.5 mV | 0.51 mV | tt |
| Trim DAC step (mag0), input-referred | 80 to 125 uV | 93.9 to 114.6 uV | ss_cold |
| Trim DAC range | at least 6.3 mV | 6.45 mV | tt |
| Half-LSB / quarter-LSB cell over the mag0 step (project rows) | 0.4 to 0.6 / 0.2 to 0.3 | 0.515 to 0.516 / 0.266 to 0.277 | |
| DNL of the 8-bit code at its carries (project row) | at most 0.5 half-LSB | 0.272 to 0.353 half-LSB | ss_cold |
| Drift of the trimmed offset, 0 to 70 C (stretch row) | at most 2 uV/C | 0.21 to 0.61 uV/C, 0 of 4 outside | tt sample 3 |
| Rise time ratio, 40 Hz over 150 Hz | 3.64 to 3.86 | 3.748 | tt |
| Passband gain from the 150 Hz step | -0.2 to 0.2 dB | -0.0097 to -0.0075 dB | ff_hot |
| Calibration requested at reset release | at most 162 cycles, 200 uV | 128 cycles, 11.8 to 46.8 uV | tt sample 1 |
| Non-overlap gap / early-phase lead | at least 10 ns / 2 ns | 12.3 ns / 5.2 ns | ff_hot |
| Comparator offset sigma / decision time | 4 mV / 1 us | 1.84 mV / 20.6 ns | tt / ss_cold |
| -3 dB frequency, 150 Hz range (model) | 142.5 to 157.5 Hz | 148.97 to 149.20 Hz | ff_hot |
| -3 dB frequency, 40 Hz range (model) | 38 to 42 Hz | 39.73 to 39.79 Hz | ff_hot |
| Shape difference of the two ranges, 0.1 to 3 f-3dB (model) | at most 0.2 dB | 0.123 to 0.124 dB | ff_hot |
| THD at 0.8 Vpp and 50 Hz, 150 Hz range (model) | at most -60 dB | -96.4 to -94.0 dB | ff_hot |
| Rise time of the model against the transistors, 150 Hz step | at most 3% | 0.37 to 0.49% | ff_hot |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | |
| Setup / hold slack of the routed logic, slow and fast, 5% derate | at least 0 ns | 4.276 / 0.132 ns | |
| Detailed-route violations of the logic | 0 | 0 | |

The `whole` bench holds its input at VDD/2 from before the supply ramps. With an input common
mode that ramps with the supply, as an IA on the same supply gives it, the start-up figure does
not hold and the common modes settle later (datasheet, host sequence).

The model reads the core's capacitor ratios from its extracted netlist: each capacitor is its
MIM units plus the capacitance that Magic finds between its two plates (a fringe of 2.2 to
2.4 fF a unit), as real unit counts (`balf/capacitors.py`). The drawn comparator's and core's
own configurations (`signoff/balf_comparator.toml`, `signoff/balf_sc.toml`) add DRC in both
decks, LVS and their rows; the core's row stays open (below).

The trim step over the whole space that the specification allows (0 to 70 C, 1.62 to 1.98 V,
the three process corners and the crossed resistor corners, `runs/f3_trim_pvt.txt`) is 89.1 to
120.3 uV, with the DNL of the code's carries at most 0.42 half-LSB at the sign-off corners'
processes; the range is 6.45 mV at tt
and follows the resistor's corner elsewhere (down to 5.43 mV); the `ota` bench holds neither the
comparator nor the core, so these runs stand. The crossed corners of every block are in
`runs/crossings/crossings.txt`, made before the comparator and the core were drawn (every
block's figures inside their rows; the range row is judged at tt). On the netlist before the
8-bit codes, the
fitted offsets agreed with settled long runs within 4.0 uV at all three corners
(`runs/whole_long_tt.txt`, `..._ss_cold.txt`, `..._ff_hot.txt`).

The noise figure is an estimate from `.noise` plus sampled kT/C (the `noise` bench says so in
its output); ngspice has no periodic noise analysis. Its method and terms are in
`doc/design_review.rst`.

Not met, or not built yet:

- After `done` the held output settles like a step from zero to its level (design review,
  F2): at 0 V input, on the netlist before the 8-bit codes, it stayed within 10 uV of its final
  value after 69 to 129 conversions at 150 Hz (`runs/whole_long_tt.txt`, `..._ss_cold.txt`,
  `..._ff_hot.txt`), and with 0.3 V at the input the 150 Hz step takes about 514 conversions.
  A host should wait that long after `done` before it reads offset-grade data. A range change
  no longer moves the output: with 0.3 V of DC input, either sign, the first sample after a
  change in either direction moves by at most 4.5 uV and the output stays within 123 uV of the
  new range's level, settling inside 10 uV well before the range's own step would
  (`runs/whole_long_{tt,ss_cold,ff_hot}_both_p03.txt`, `runs/whole_long_tt_both_m03.txt`).
- The offset stretch row (120 uV) is missed with the drawn core: 152.7 uV at ff_hot sample 5 and
  148.5 uV at ss_cold sample 2. The part of the offset that OTA1's code does not explain grew
  from -35 to +22 uV with the schematic core to -125 to +119 uV, and it follows OTA2's code
  (`runs/offset_parts_ci.txt`). With the core's couplings between distinct nets taken out of
  its netlist and the same mismatch draws, tt sample 2's part falls from 77.7 to 9.1 uV
  (`runs/drawn_core_rest.txt`), so some coupling of the drawn core is the cause; which one is
  not found yet. Sizing the early-phase ramp for the core's wiring was the first attempt
  (failure notes).
- The core's own row (`shape_drawn` in `signoff/balf_sc.toml`, 0.123 to 0.124 dB against
  0.2 dB) stays open: its model bench also simulates the CMFB, bias and clock generator, which
  are not drawn, and signoff judges a row of a drawn block only on drawn blocks.
- The long records with mismatch samples were not made again on the drawn core, since the
  coupling above means the circuit is not final. Records made before the drawn core say so in
  their first line.
- CI's wall time is over its 30-minute aim: 2850 and 3156 s with 19,807 and 21,789
  CPU-seconds in the clean-clone runs of commits 37907f3 and 26650cd, the first with the drawn comparator and core, against 2008 and 2107 s
  with 14,500 and 15,156 CPU-seconds before them (commits ccf28c0 and 765f694) and a budget of
  14,400 (Continuous integration, below). On a machine about 2.3 times slower a run, the
  clean-clone run of commit 90acdf9 took 7702 s and failed, because five `whole` runs passed
  signoff's 40-minute time-out; with the filter's sign-off started first and longer time-outs,
  that of commit 5804d59 passed in 6303 s with 48,706 CPU-seconds, about 900 s inside the
  7200 s that the project's CI allows.
- No bench covers a start-up with an input common mode that ramps with the supply (design
  review, F7), so the start-up figure holds only for an input present before the ramp.

## The drawn OTA

`layout/balf_ota.tcl` draws `balf_ota` with its trim DAC from the kit's Magic device
generators: a common-centroid input pair with dummies, interdigitated folding sinks and
cascodes, the DAC's ladder units (down to the quarter-LSB cell and its Iref/256 termination)
in one matched row with dummies, the DAC's reference (a replica of the input pair in its own
well, its mirror beside the ladder and a row of poly resistors), the compensation MIM units,
guard rings and well ties, every port labelled on metal. It is 144.4 um by 188.0 um (27,147
um², from the GDS's bounding box). `signoff/balf_ota.toml` checks it with the kit's KLayout DRC
deck and Magic's full rules, LVS with Netgen and the `ota` bench on the extracted netlist, and
a planted fault (a ladder unit's gate on the wrong net) must fail LVS.

![balf_ota layout](doc/balf_ota_layout.png)

## The drawn comparator

`layout/balf_comparator.tcl` draws `balf_comparator` in the same way, mirrored about its middle:
o1, x1 and their loads on the left, o2 and x2 on the right. From the top, the rows hold the
precharge switches with the cross-coupled pfets, the cross-coupled nfets, the input pair with
the tail switch, then the pfets and the nfets of the buffers and the NAND latch. XC1 and XC2
stand under the latch, with XCQ and XCQB under them. Each side of the input pair is two 4/1
fingers in common centroid (ABBA) between dummies, so the schematic lists it as two parallel
devices (XM1a and XM1b, XM2a and XM2b). Every dummy has its gate, drain and source on its rail,
and LVS drops it.

The offset follows any difference of wiring capacitance between x1 and x2, because that decides
which side of the latch starts to regenerate. Our first layout had a systematic offset of
-2.95 mV (failure notes). Now every x1 diffusion faces an x2 one, x1 and x2 take the tracks
either side of tail with a vss shield, and the tracks of both halves are mirror images, which
leaves 12.46 and 12.42 fF of wiring on x1 and x2. The block is 25.4 um by 74.0 um (1,879 um²).
`signoff/balf_comparator.toml` checks it with both DRC decks, LVS and the row
`cmp_offset_drawn`, and `signoff/balf.toml` simulates the extracted comparator in every bench
that uses it. The `comparator` bench at tt gives:

| Figure at tt | Schematic (one 8/1 device a side) | Drawn, extracted |
|---|---|---|
| Offset, nominal | -0.0002 mV | -0.0003 mV |
| Offset sigma, 20 samples | 1.74 mV | 1.84 mV |
| Decision time at 1 mV, nominal | 5.80 ns | 9.31 ns |

The decision takes longer because o1 and o2 carry about 25 fF of wiring each.

![balf_comparator layout](doc/balf_comparator_layout.png)

## The drawn switched-capacitor core

`layout/balf_sc.tcl` draws `balf_sc` from the kit's MIM and device generators. Every capacitor
is made of cap_mim_m3_1 units of 4.3 by 4.3 um at the generator's array pitch of 7.36 by 5.9 um,
and every array has a ring of dummy units with both plates on vss. In each column of an array
the top plates are joined by one metal4 strip and the bottom plates by another, and each strip
leaves the array between two dummies to its own metal3 bus. Top plates face the summing nodes
as in the schematic, so the bottom plates' metal3, with its capacitance to the substrate, sits
on the driven nets.

The block is mirrored about its horizontal centre line, with the p integrators' arrays to the
north and the n ones to the south. Next to the line are CA and CB (18 by 41 units each), beyond
them CAx (35 by 58) and the Co of the other output (25 by 40). C1, C5, C4, C6 and the range
banks C4x and C6x of both sides share one array of 48 columns of four units on the centre line.
A column belongs to one capacitor, the right half repeats the left half's order mirrored, and
p and n columns alternate, so every capacitor's centroid is the array's centre and every
capacitor uses all four rows. C1 and C5 fill 16 places and C4x and C6x 24, the spare places
being dummies. The ratio array's buses of top plates and of bottom plates are parted by a vss
bus, because a bottom plate's bus beside a top plate's bus would feed that capacitor's signal
into the wrong summing node.

The OTA-side switches of each side stand in one row under CA and CB, right below the summing
node's bus, and each side's signal-side transmission gates face the ratio array from the other
half, next to the outputs that they sample. Devices have one orientation in both halves, so
XR2 of integrator 1 has the same neighbours and the same drop to its summing node on both
sides. CA's bank switches are at the west end of the switch row (XBAt, XBAh) and beyond CAx
(XBAb, XBAv). The output shorts and the kit's three inverters stand east of the ratio array.

The control lines keep their distance from the analog nets. On the west side cal and calb rise
outermost, beyond the vss riser. Where a track of cal, rng, orst, their complements or a clock
phase runs beside an analog net, a vss track is placed between them, as next to the ratio
array's outer bus, beside CA's bank tracks, in the bank switches' channel and at the output
shorts. Turned rows of the south half take their gates from the other end, and the output
shorts carry a gate stub southward, so each p net meets the control lines as its n net does.

| Ports | Place |
|---|---|
| s1p, s2p, v1n, outn | west edge, north half, metal3 |
| s1n, s2n, v1p, outp | west edge, south half, metal3 |
| vcmi | west side, on the centre line, metal4 riser at x = 9 um |
| inp, inn | east edge, north and south half, metal3 |
| p1, p1b, p2, p2b, p1e, p2e, rng, cal, orst, vcm, vdd, vss | east edge, metal4 risers at x = 683 to 698 um |

The block is 700.4 um by 894.4 um (626,438 um2). `signoff/balf_sc.toml` checks it with the
kit's KLayout DRC deck and Magic's full rules, LVS with Netgen and the extraction. Run one
check at a time, DRC takes about 75 s and LVS and extraction about 20 s each. Magic finds
10,448 MIM units (1,256 of them dummies) and 90 transistors. The extracted netlist carries
33.6 pF of wiring capacitance. About 13 pF of it is a fringe of 2.2 to 2.4 fF a unit between
the two plates of a unit, beside the MIM devices, and about 13.5 pF is to vss, mostly from the
bottom plates and Co's output plates. Between one side's top plates and the other side's
bottom plates in the ratio array it has at most 3.5 fF. No analog net has more than 1.3 fF to
a control line or clock phase (1.26 fF, vcm to cal), and a
p net's coupling to any one of them differs from its n net's by at most 0.15 fF. The planted fault
`sc_dummy_connected` (a spare place of C6x left off the dummy list) must fail LVS.

![balf_sc layout](doc/balf_sc_layout.png)

## The trim step

The DAC's ladder divides a reference current that a replica of the OTA's input pair makes.
The replica has a quarter of the pair's W/L, a quarter of its tail current from the same
mirror, and so the pair's current density and a quarter of its gm. Its gates sit about 30 mV
apart, the drop of the 1 uA bias current across a 29.5 kOhm res_high_po resistor, and the
difference of its two drain currents feeds the ladder's diode. The input-referred step of the
mag0 bit is then about that drop over 256 (the ladder's 1/64 times the gm ratio of 4; 115 uV
small-signal against the 104.7 uV measured at tt, a difference not split into its causes),
whatever the pair's gm does with temperature, so a trim code keeps its correction from 0 to
70 C. What is left moves with the resistor, +0.5e-3/C and its process corners, and with the
bias current: the step is proportional to `ibias`, so the drift figures hold for a bias current
that is flat over temperature, as the benches drive it (datasheet, pins). The resistor is 1 um wide,
because at 0.35 um the kit's models move it by about 3% with the transistor corner (failure
notes). The step at tt is 104.7 uV (6.45 mV of range), 89.1 to 120.3 uV over 0 to 70 C, 1.62 to
1.98 V and the sign-off and crossed resistor corners (`make trim-pvt`, `runs/f3_trim_pvt.txt`),
and 98.5 to 110.1 uV over 30 tt mismatch samples, 2.8 uV sigma (`make ota-mismatch-dac`,
`runs/ota_mismatch_dac.txt`). The reference adds 3 uA to each OTA. The trimmed offset now
drifts by 0.21 to 0.61 uV/C over four tt samples (the `drift` bench in the clean-clone CI run of
commit ccf28c0), against 0.49 to 3.75 uV/C with the fixed reference before, and codes loaded at
another temperature keep their correction (Loading stored trim codes, below).

## The model

`model/balf_model.sv` is a real-number model of the filter with its OTAs, trim DACs and
comparators, and `model/balf_bench.sv` runs it in Icarus together with `balf_cal`, so the model
calibrates itself as the transistors do. Each integrator keeps the differential charge on its
summing node. At the end of p1 the sampling capacitors hold the input and the fed-back output,
each with its sampled kT/C, and in p2 their charge joins the summing node while the OTA output
moves to the value that the OTA's static transfer curve and that charge allow. The curve
carries the OTA's DC gain (its slope at zero), offset, swing and compression. Added to the
OTA's input are the trim DAC's correction for the code and the OTA's seeded noise: flicker as
a sum of first-order processes a factor of four apart, and thermal noise, as one charge
transfer samples it while filtering and averaged over each phase while calibrating. In calibration each OTA integrates its residual onto its load with its gm until the
comparator is strobed; OTA1's load there is CA alone, since the circuit parks CA's bank on vcm
while `cal` is high. A bank of CA that joins at a range change carries V1's charge, as in the
circuit, where its bottom plate follows OTA1's output whenever `cal` is low, so the output
holds.

The `model` bench (`balf/model.py`) takes every parameter from block simulations that it makes
at the same corner (`balf/blocks.py`): the capacitor units of both ranges from the netlist that
signoff passes, the OTA's transfer curve, trim step, full scale and gm from
`benches/model_ota.sp` on the extracted OTA, and each OTA's input-referred flicker, sampled
thermal noise and thermal density from the `noise` bench's `.noise` run. It prints f-3dB of both ranges from the noiseless
response to a one-cycle pulse, the largest difference of the two normalised responses, and THD
at 0.8 Vpp and 50 Hz with noise on. The `step` bench runs the model for the same 150 Hz step as
its transistors and prints the difference in rise time. With the block runs' gm (59.6 to
71.9 uS) an OTA reaches a decision gain of about 490 to 570 in eight cycles on CA, not the 790
of the plan (design review, F6). `make model-records` keeps the runs that are too long for CI
in `runs/model_records.txt`: 200 calibrations of one part with noise at each corner (case S1),
tones near multiples of fs (R9) and THD over amplitude in both ranges.

## Loading stored trim codes

The chip's NVM controller can keep the codes that a calibration found and give them back at
power-up, so a part can skip its calibration or use codes found in production test under
better conditions than in the field. After a calibration the codes stay on `code1` and `code2`,
and the host stores them as one 18-bit word with a parity bit for each OTA. `balf_cal` has
three ports for this:

| Port | Direction | Description |
|---|---|---|
| `load_req` | in | asynchronous, a rising edge asks for a load (two-flop synchroniser and edge detect, like `cal_req`) |
| `nvm_word[17:0]` | in | `code1` in bits 7 to 0 with its parity in bit 8, `code2` in bits 16 to 9 with its parity in bit 17 |
| `load_error` | out | set when a word fails its check, cleared by reset and by a load whose word passes |

OTA1's nine bits take even parity (`^nvm_word[8:0]` is 0) and OTA2's take odd parity
(`^nvm_word[17:9]` is 1), so neither blank word passes. All zeros fail OTA2's check and all ones
fail OTA1's. For example, `code1` = 10010101 and `code2` = 01101010 have four ones each, so their
parity bits are 0 and 1 and the word is 1_01101010_0_10010101.

The host loads a word as follows:

1. Put the word on `nvm_word` and hold it there until `done` rises. It has no synchroniser,
   because it is taken only when the synchronised edge of `load_req` is seen.
2. Raise `load_req`. Only its rising edge counts, so it can stay high.
3. Wait for `done` to rise, four cycles after `load_req` for a good word.
4. Read `load_error`. If it is high, the word was refused and the codes are those of the
   calibration that ran in its place.

A load runs inside a calibration frame, because the codes may never change while `cal` is low.
The cases below are all covered by the logic testbench:

| Case | Behaviour |
|---|---|
| Good word, filter idle | `done` falls and `cal` rises as for a calibration, with `rng` held at 1. The codes are written at the next rising edge, with `cal` already high, and the outputs are shorted (`orst`) for two cycles from that edge, as at the end of a calibration. `done` rises two cycles after the synchronised edge and `cal` falls half a cycle later. The quarter cells stay off. |
| Word fails a check | The codes stay as they were until a calibration clears them, `load_error` is set, and the calibration runs straight on in the same frame with `cal` kept high. `done` rises when it ends, 94 cycles after `load_req` as for `cal_req`. |
| `load_req` during a calibration | Ignored, as a second `cal_req` is. |
| `cal_req` during a load | Ignored. |
| `cal_req` and `load_req` seen in the same idle cycle | The calibration is served and the load ignored. |
| `load_req` in the 34-cycle start-up hold | Remembered and served when the hold ends, so `done` rises 38 cycles after reset release. If `cal_req` also came during the hold, the calibration is served. |
| Reset during a load | The reset state: codes 0, `load_error` 0, the hold. |
| Calibration requested with `load_error` high | `load_error` stays high. |

Note that the synchronisers only leave reset two clock edges after `rst_n` rises, as for
`cal_req`. A `load_req` raised together with the reset release must therefore still be high at
the third rising edge, which an NVM controller that holds it until `done` does anyway.

The logic testbench (`tests/logic/balf_cal_tb.sv`) also loads words made of a calibration's own
codes and checks that the model is then left with exactly that calibration's residual offset.
The planted fault `tests/faults/load_parity_sense.patch` makes OTA2's check even, so the all-zeros
blank word loads code 0 without a flag, and it must fail the testbench:

| Logic testbench run (`bash tests/logic/run.sh`) | bench_failures | reset_unknowns |
|---|---|---|
| With the load mode | 0 | 0 |
| With `load_parity_sense.patch` applied | 262 | 0 |

Every deck that instantiates `balf_chip` ties `load_req` and the word to vss, and a `whole` run
at tt gave the same output file in every sample as before the load mode (`runs/load_whole_tt.txt`).

On transistors, `make load-mode` (`runs/load_mode.py`, `runs/load_mode.toml`) runs `whole` at tt
on mismatch samples 1 to 4 with the drawn OTA extracted: a calibration at 27 C, then the same
bench at 0 C and at 70 C with its request on `load_req` and that calibration's codes in the word.
In the record of 25 December 2026 (`runs/load_mode.txt`) the calibrated offsets were 15.9 to
32.0 uV, the loaded ones 4.3 to 46.2 uV at 0 C and 16.8 to 20.3 uV at 70 C, at most 0.94 uV/C
away from 27 C in either range; every load ended 4 cycles after its request and no code bit
moved while `cal` was low. The 8 load runs and the 4 calibrations took 6451 CPU-seconds.

## The calibration logic's flow

`flow/run.sh` takes `balf_cal` through the stock OpenROAD flow of `$FLOW_HOME` on sky130hd
(`flow/config.mk`, `flow/balf_cal.sdc`) with the kit's ss 1.60 V and ff 1.95 V Liberty files
at -40 C, a 5% derate and a 0.1 ns hold margin. The `flow` bench (`balf/flow.py`) reads the worst
setup and hold slack of each corner and the detailed router's violation count from the flow's
own reports. `make flow` records the run in `runs/flow.txt` (the 8-bit logic with the load
mode, 25 December 2026): 4.276 ns of setup slack (the 5 ns bound on the synchronised inputs'
routes), 0.132 ns of hold slack, no violation, 587 cells and 5084.9 um2 of cell area, 187
CPU-seconds on one thread. The load mode's word register, synchroniser and checks took the
logic from 396 cells and 3256.9 um2 in the record before it.

## Datasheet

`doc/datasheet.md` is written for the chip's integrators: pins, host sequence, output sampling,
both ranges over the corners and the aliasing requirement. `make datasheet RUNS=<a sign-off
run's spec folder>` makes its plots from a run's folders.

## Commands

Both commands below make the Python environment `.venv` first if it is missing (see
Requirements). The whole circuit at the typical corner, with its figures printed (five mismatch
samples):

    make whole

The tests (Python measurement code and the calibration logic's Icarus testbench):

    make test

Sign-off over every corner, the way CI runs it (the drawn blocks first, then the filter):

    make all                     # logic, the three layouts and the core's merged netlist
    signoff run signoff/balf_ota.toml
    signoff run signoff/balf_comparator.toml
    signoff run signoff/balf_sc.toml
    make signoff

Long records outside CI, each written under `runs/`:

    make layout                  # GDS of the drawn OTA, comparator and core into build/layout (also part of make all)
    make layout-picture          # doc/balf_*_layout.png from those GDS
    make trim-pvt                # trim step and range over 0/27/70 C and 1.62/1.8/1.98 V (F3)
    make crossings               # each block's shortest bench at the crossed corners
    make whole-long CORNER=tt    # whole with long windows: settled beside fitted, settling (F1, F2)
    make whole-long CORNER=tt SAMPLES=0 JOBS=1 AT=vin_dc=0.3 NAME=tt_dc_p03 LONG_FLAGS=--settling-only
    make whole-long CORNER=tt SAMPLES=0 JOBS=1 AT=vin_dc=0.3 NAME=tt_both_p03 LONG_FLAGS=--both-ways
    make model-records           # the model: repeated calibration, tones near fs, THD over amplitude
    make flow                    # the calibration logic through the OpenROAD flow (runs/flow.txt)
    make datasheet RUNS=build/signoff/balf/spec   # the datasheet's plots from a sign-off run

A `whole-long` run takes about 30 CPU-minutes, and one with `--both-ways` 36 to 46 (one thread
each; `runs/whole_long_*.txt` give each run's time).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (it is not
part of this repository). It runs the benches of `signoff/balf.toml` at the typical, slow and
fast corners of process, supply and temperature, with fixed-seed mismatch samples where a row
asks for them, and holds each figure to the locked limits in `signoff/balf.limits.toml`. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. A failing sign-off item that is
listed in `signoff/pending` with its reason makes the run end in `SIGNOFF OPEN` instead of
`SIGNOFF FAIL`. The list also holds the project's own open items (the unmet stretch rows, which
signoff prints as notes, and CI's wall time), which gate nothing, and CI prints it.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | Hand-written SPICE subcircuits, one block a file, and the analog top `balf_top` |
| `rtl/` | The calibration logic `balf_cal` and its ngspice co-simulation view |
| `model/` | The real-number model of the filter and its Icarus bench |
| `flow/` | The calibration logic's OpenROAD flow: configuration, constraints and script |
| `benches/` | ngspice decks of the sign-off benches and the whole chip with its logic |
| `balf/` | Python measurement scripts used by the benches |
| `tests/` | pytest tests, the logic testbench, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `runs/` | Recorded runs for the design review, each with the command that made it |
| `doc/` | Datasheet with its plots, design review table and design failure notes |

## Requirements

ngspice 45 with d_cosim and Icarus Verilog 13, Magic and Netgen (extraction and LVS of the
drawn OTA), KLayout (the kit's DRC deck and the layout picture), Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (the logic's flow), all as installed on the design machines, the SKY130 kit in `$PDK_ROOT`, and Python 3 with its venv module (Debian's
python3-venv). The Python packages (numpy, scipy, pytest and matplotlib, `requirements.txt`) come
from PyPI into `.venv`: `make venv` makes it when it is missing or older than `requirements.txt`,
and every target that runs Python depends on it, so `make test` and `make whole` set it up on a
fresh clone, and signoff's post scripts and command benches run `.venv/bin/python`.

## Continuous integration

`.ci/run` installs what it uses, runs `make all` in the fresh clone (which makes `.venv` first,
as on a new machine, then the logic, the three layouts and the merged netlist of the core),
starts the filter's sign-off, runs `make test` and the sign-offs of the drawn OTA, comparator
and core beside it on two cores, waits for the filter's, prints the four sign-off logs, the CPU
time of every bench (`runs/cpu_table.py`, which lists apart any deck run that ngspice did not
close, such as one killed at its time-out) and `signoff/pending`. Before commit 1216a0a the tests
and the three drawn blocks' sign-offs ran first, one after another, and the filter's started
about 600 s later.
In the clean-clone run of commit 37907f3 (25 December 2026, empty HOME, nothing else on the
machine) it took 2850 s of wall time on 8 cores with 19,807 CPU-seconds, far over the 30-minute
aim and the 14,400 CPU-seconds it gives. `signoff/balf_ota.toml` and
`signoff/balf_comparator.toml` ended in `SIGNOFF PASS`, `signoff/balf_sc.toml` in `SIGNOFF OPEN`
(its row pending, above) and `signoff/balf.toml` in `SIGNOFF FAIL` with 38 of 38 rows met: the
planted fault `c4_bank_short`, a slip in the core's schematic alone, made the merged netlist
fail its match with the schematic, so no row went from pass to fail. Its successor
`c4_bank_swapped` puts the slip (C4's bank switches on the wrong range level) in both the
schematic and the layout script, which still match, and the model reads the bank in the wrong
range. The other faults were caught: `ladder_gate_on_vss` and `sc_dummy_connected` fail LVS of
the drawn OTA and core, `dac_sign_swapped` leaves the `ota` runs without a DAC step at every
corner, and `lms_no_saturation` and `load_parity_sense` fail the logic bench. In the clean-clone run of
commit 26650cd `c4_bank_swapped` was caught at every corner (4 of 4 faults), all four
configurations ended as above but with `SIGNOFF PASS` for the filter, exit code 0, in 3156 s
with 21,789 CPU-seconds (`whole` 14,919). The runs before
the drawn comparator and core took 2008 and 2107 s with 14,500 and 15,156 CPU-seconds (commits
ccf28c0 and 765f694). A `whole` run now takes about 40% more CPU time than before (917 to 1020 s
the longest run at each corner, against 752), although one nominal run at tt with the merged
core took what the schematic core did (`runs/g8_extraction_cost.txt`); the cause is not found.
The seconds are each run's time from its folder, which moves from run to run on the same
machine. On a machine 2.3 to 4 times slower a thread, the clean-clone run of commit 90acdf9
(26 December 2026, a change to documents alone) took 7702 s with 40,534 CPU-seconds in the runs
that finished. Five of the 15 `whole` runs passed signoff's 40-minute time-out (about 12,000
CPU-seconds more; the table of that run counted them as a few seconds each), so five of the
filter's rows got no value from them and `signoff/balf.toml` ended in `SIGNOFF FAIL`. Every row that got a value was met with the
figures of the results table, and the other three configurations ended as before. On a machine
as slow (the longest `whole` run at a corner 2122 to 2655 s), the clean-clone run of commit
5804d59 (26 December 2026, empty HOME; two ngspice runs of the simulator-settings tests shared
the machine at the lowest priority for its first 21 minutes, and two short ones later), the first with the
filter's sign-off started first and the `whole` and `ranges` time-outs at 60 and 90 minutes,
passed in 6303 s with 48,706 CPU-seconds and no unfinished run: `SIGNOFF PASS` for the filter
(38 of 38 rows, 4 of 4 faults), the OTA and the comparator, `SIGNOFF OPEN` for the core, exit
code 0, every figure of the results table and every `whole` sample's codes and offsets as in
the runs of commits 37907f3 and 26650cd. That leaves about 900 s of the 7200 s that the
project's CI allows on such a machine. `whole` took 31,652 of the CPU-seconds, and the project's
`early` rows, which start after every locked row, were the last rows to end, at 5821 s from the
first run's start, 44 s after the last `whole` run, and the faults ran until 6160 s. One looser simulator setting (xtrtol=14 with chgtol=1e-13) was run in full on the drawn core
and wrecked the calibration; milder ones were run only on a 45-cycle cut without calibration
(`runs/f4_options_drawn.txt`).

CPU time of each bench and corner in the run of commit 37907f3 (from the run folders,
`runs/cpu_table.py`; seconds, one thread a run; "ends at" is seconds from the first start of the
filter's configuration, the three drawn blocks' configurations having run before it):

| bench | corner | runs | seconds | longest run | ends at |
|---|---|---|---|---|---|
| whole | tt / ss_cold / ff_hot | 5 each | 4508 / 4323 / 4643 | 1020 | 2645 |
| ranges | tt | 1 | 1288 | 1288 | 1519 |
| early | tt | 4 | 1140 | 295 | 2700 |
| step (transistors, block runs and model) | tt / ss_cold / ff_hot | 1 each | 523 / 491 / 497 | 523 | 754 |
| ota | tt (30 samples and nominal) / ss_cold / ff_hot | 32 / 2 / 2 | 233 / 61 / 59 | 34 | 2318 |
| comparator, both configurations | tt (2 x 20 samples and nominal) / ss_cold / ff_hot | 41 / 1 / 1 | 574 / 10 / 11 | 21 | 2592 |
| model (block runs and model), both configurations | tt / ss_cold / ff_hot | 2 each | 176 / 158 / 150 | 88 | 2095 |
| drift | tt | 4 | 144 | 40 | 2269 |
| flow | none | 1 | 159 | 159 | 2458 |
| loop | tt / ss_cold / ff_hot | 1 each | 151 / 138 / 118 | 151 | 2244 |
| noise | tt / ss_cold / ff_hot | 1 each | 45 / 48 / 45 | 48 | 2124 |
| clkgen | tt / ss_cold / ff_hot | 1 each | 5 / 5 / 4 | 5 | 2473 |
| logic | none | 1 | 8 | 8 | 2299 |
| faults (dac_sign_swapped, ota) | tt / ss_cold / ff_hot | 1 each | 28 / 26 / 23 | 28 | 2755 |
| faults (lms_no_saturation and load_parity_sense, logic) | none | 2 | 15 | 8 | 2711 |

`whole`, `ranges`, `early` and `step` use the KLU solver (`runs/f4_klu.txt`,
`runs/f4_step_klu.txt`). The `ota` bench's mismatch samples measure the offset alone, which its
sigma row needs; the DAC rows are judged at nominal, and the step over the 30 samples with the
present DAC is in `runs/ota_mismatch_dac.txt` (98.5 to 110.1 uV, `make ota-mismatch-dac`).
Looser simulator settings that were tried moved trim codes or broke the fits
(`runs/f4_options.txt`). signoff starts the runs in the order of the rows: the locked rows
start with `ranges` and `step`, so `ranges` runs from the start; the 15 `whole` runs fill the
cores until 2645 s, and the project's own rows, `early` among them, start after every locked
row, so `early` and then the faults end the run. The CPU time alone needs more than 30 minutes
on 8 cores, so the wall time comes under 30 minutes only with less CPU time; it stays open in
`signoff/pending` (design review, F4 and G8).

The project's tests keep one listed miss, which does not fail CI: a 3 uV jump in the held
output inside `whole`'s 40 Hz window stays under the fit's 1 uV rms tolerance and can move the
fitted offset by tens of uV (`tests/test_whole.py`, marked xfail).
