# BALF datasheet

BALF is a self-trimming switched-capacitor low-pass filter for the ECG channel of a wearable
patch chip on SKY130. It sits between the instrumentation amplifier (IA) and a DC-coupled ADC,
passes a 1 Vpp differential signal at unity gain and gives a second-order Butterworth response
with its -3 dB point at 150 Hz (diagnostic capture) or 40 Hz (monitoring). The filter is a
fully differential Fleischer-Laker biquad on MIM capacitor arrays, clocked at 32.768 kHz, with
two folded-cascode OTAs. On request each OTA trims its own offset with a signed 8-bit current
DAC (sign, six magnitude bits and a half-LSB bit), so the filter adds little offset to the ADC's
code range.

Every figure below names the run that made it (the list is at the end) and says whether it
comes from the transistors or from the real-number model. In the transistor runs of [CI] the
OTAs with their trim DACs, the comparators and the switched-capacitor core are the netlists that
Magic extracts from their layouts (capacitance only, the core's MIM arrays with each array's
units as one device), and the bias, the CMFBs and the clock generator are schematics with
junction areas and estimated wire loads. The other runs were made before the comparator and the
core were drawn, with only the OTA extracted.

## Block diagram

```
            range_sel  cal_req  rst_n      clk (32.768 kHz)
                |         |       |          |
        +--------------------------+   +-------------+
        | balf_cal (SystemVerilog) |<--| balf_clkgen | p1 p2 (stopped in calibration)
        | SAR + LMS, code registers|   +-------------+ q1 q2 (CMFB, always running)
        +--------------------------+
          | code1/2, quarter1/2, cal, orst, strobe1/2, done, rng
          v
 inp --+--[C1]--> OTA1 --V1--[C4]--> OTA2 --+----------> outp, outn
 inn --+    CA (+bank) | DAC1    CB  | DAC2  +--[Co]      (to the ADC)
              +-[C5]<--+-------------+-[C6]-+
               CMFB1  cmp1          CMFB2  cmp2
        balf_bias: cascode mirrors off ibias (1 uA), vcm = VDD/2, vcmi near 0.2 V
```

Integrator 1 (OTA1, CA) takes the input through C1 and the output through C5; integrator 2
(OTA2, CB) takes V1 through C4 and is damped by C6. C1 and C5 are 15 units in both ranges. The
range pin switches banks of C4 and C6 (30 units at 150 Hz, 8 at 40 Hz) and adds a bank of 2030
units to CA's 738 at 40 Hz (3.75 times), so both ranges have the same Q and unity DC gain, and
the charge that integrator 1's summing-node switches leave is the same input offset in both.
While `cal` is low the bank's bottom plate follows OTA1's output in both ranges, so it carries
V1's charge and joins the loop at a range change without moving it; during calibration it is
parked on vcm, off OTA1's output.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | analog in | differential input, 1 Vpp, common mode VDD/2 |
| `outp`, `outn` | analog out | differential output, common mode VDD/2, held while `clk` is high |
| `clk` | digital in | 32.768 kHz clock; the filter's sampling rate |
| `ibias` | analog in | 1 uA bias current, sunk by BALF. The trim step is proportional to it, so it should be flat over temperature: a code that corrects 1.5 mV at OTA1's input (three sigma of its offset) moves the filter's input offset by up to 3 uV/C for each 1000 ppm/C of `ibias` (OTA1's error counts twice at the filter input). The drift figures are with a constant 1 uA |
| `range_sel` | digital in | 1 selects 150 Hz, 0 selects 40 Hz (synchronised inside) |
| `cal_req` | digital in | a rising edge requests a calibration (synchronised inside) |
| `rst_n` | digital in | active-low reset, asynchronous assertion |
| `done` | digital out | high once a calibration or a load has finished, low from an accepted request |
| `code1_7..0`, `code2_7..0` | digital out | trim codes of OTA1 and OTA2, sign-magnitude in half-LSB steps: bit 7 is the sign, bits 6 to 1 the LSB count, bit 0 the half LSB (so -63.5 to +63.5 LSB) |
| `load_req` | digital in | a rising edge requests a load of stored codes (synchronised inside) |
| `nvm_word_17..0` | digital in | stored codes: `code1` in bits 7 to 0, even parity over bits 8 to 0, `code2` in bits 16 to 9, odd parity over bits 17 to 9 |
| `load_error` | digital out | high after a word that failed its parity check, until reset or a good load |

## Host sequence

1. Ramp the supply with `rst_n` low, and start `ibias` and `clk`. With the input common mode
   at VDD/2 before the supply ramps, the OTAs' common modes settle within 281 to 398 us of the
   supply ramp (transistors, [CI]). This figure does not hold for an input common mode that
   ramps with the supply, as an IA on the same supply gives it, and the common modes then
   settle later. In the testbench the input already sits at VDD/2 when the supply starts, so at
   t = 0 vcm and CA's banks (which the reset hold parks between vcm and vcmi) already hold most
   of their charge from the input. With a ramping input, vcm's divider must charge its
   decoupling capacitor and the banks after the ramp.
2. Release `rst_n`. For 34 cycles after the release BALF holds its calibration configuration
   (summing nodes on vcmi, outputs shorted) while the bias and the common-mode loops settle.
3. Raise `cal_req`. A request during the 34-cycle hold, including one at the release itself, is
   served when the hold ends. A request while a calibration runs is ignored.
4. `done` rises 94 cycles after the request is accepted, or 128 cycles after reset release for a
   request made during the hold (transistors and the logic testbench, [CI]). The calibration is
   nine 10-cycle decisions per OTA: the sign at code 0, six magnitude bits and the half-LSB bit
   by successive approximation, then one sign-sign LMS step of half an LSB decided against a
   quarter-LSB cell. The codes are then held and never change until the next accepted request,
   whatever the input and the range do.
5. The filter restarts from zero, so its output settles like a step from zero to the input
   level: at 0 V input, with the netlist before the 8-bit codes, it stayed within 10 uV of its
   final value after 69 to 129 conversions at 150 Hz ([LONG]), and with 0.3 V at the input the
   150 Hz step takes about 514 conversions to come within 10 uV ([RANGE]). Read offset-grade data
   only after that.

### Loading stored codes

Instead of calibrating, the host can load codes kept in the chip's NVM, for example codes found
in production test. It builds the word from `code1` and `code2` with the two parity bits, holds
it on `nvm_word` from before `load_req` rises until `done` rises, raises `load_req`, waits for
`done` and reads `load_error`. A good word is written within a short calibration frame and
`done` rises 4 cycles after `load_req`. A word that fails its check leaves the codes alone,
sets `load_error` and starts a calibration instead, so `done` rises after 94 cycles as for
`cal_req`. A load requested during the 34-cycle hold is served when the hold ends (`done` 38
cycles after reset release), and `cal_req` wins when both are requested together. Both
requests are ignored while the other one runs. These figures are from the logic testbench
([LOGIC]).

Codes keep their correction over temperature, because the trim step follows the input pair's
gm. On transistors at tt, four mismatch samples calibrated at 27 C and loaded at 0 C and at
70 C ([LOAD]):

| Offset, larger of the two ranges | Min | Max | Unit |
|---|---|---|---|
| Calibrated at 27 C | 15.9 | 32.0 | uV |
| Loaded at 0 C | 4.3 | 46.2 | uV |
| Loaded at 70 C | 16.8 | 20.3 | uV |
| Change from 27 C, either range | | 0.94 | uV/C |

`range_sel` may change at any time outside calibration; the range moves about three cycles
after the pin. A range change leaves the output where it was: with 0.3 V of DC input, either
sign, the first sample after a change in either direction moves by at most 4.5 uV, the output
stays within 123 uV of the new range's level, and it is within 10 uV of that level after at
most 505 conversions at 40 Hz and 276 at 150 Hz, against 1946 and 513 for each range's own step
from zero to the same level (transistors, nominal part at every corner and two mismatch samples
at tt, [RANGE]). The two ranges' trimmed levels differ by up to about 28 uV, so the output moves
by that much after a change. During calibration the filter is held in the 150 Hz configuration.

### Output sampling

The output changes while `clk` is low (phase p2) and is held while `clk` is high (p1). The ADC
must sample it in the high phase, ending before the falling edge of `clk`; the benches take
their samples 100 ns before that edge. The output is specified with 2 pF of ADC load a side.

## Characteristics

Corners: tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V, high R and C), ff_hot (70 C, 1.98 V, low R and
C). Minimum and maximum are over the corners and, where the row says so, over five fixed-seed
mismatch samples at each corner. Offsets are referred to the input.

### Both ranges

| Parameter | Range | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|---|
| -3 dB frequency | 150 Hz | 148.97 | 149.10 | 149.20 | Hz, model, [CI] |
| -3 dB frequency | 40 Hz | 39.73 | 39.76 | 39.79 | Hz, model, [CI] |
| Largest difference of the normalised responses, 0.1 to 3 f-3dB | both | 0.123 | 0.124 | 0.124 | dB, model, [CI] |
| 10 to 90% step rise time | 150 Hz | 75.27 | 75.34 | 75.44 | cycles, transistors, [CI] |
| 10 to 90% step rise time, model against transistors | 150 Hz | 0.37 | 0.42 | 0.49 | %, model, [CI] |
| 10 to 90% step rise time | 40 Hz | | 280.9 | | cycles, transistors, tt, [CI] |
| Rise time ratio, 40 Hz over 150 Hz | | | 3.748 | | transistors, [CI] |
| Passband gain from the 150 Hz step | 150 Hz | -0.0097 | | -0.0075 | dB, transistors, [CI] |
| THD at 0.8 Vpp differential, 50 Hz, noise on | 150 Hz | | -95.3 | -94.0 | dB, model, [CI] |
| THD at 0.8 Vpp differential, 50 Hz, noise off | 150 Hz | | -127.5 | -123.0 | dB, model, [REC] |
| THD at 0.8 Vpp differential, 10 Hz, noise on | 40 Hz | | -87.4 | -86.2 | dB, model, [REC] |
| Offset after calibration, larger of the two ranges | both | 13.0 | | 152.7 | uV, transistors, 15 samples, [CI] |
| Offset before calibration | 150 Hz | 602 | | 1096 | uV, transistors, 15 samples, [CI] |
| Integrated output noise, 0.05 Hz to fs/2 (estimate) | 150 Hz | 38.1 | | 48.2 | uVrms, [CI] |

With noise on, the harmonic bins of the THD record hold mostly the filter's own noise at these
levels; the model's distortion alone is the noise-off figure.

The noise figure is an estimate from `.noise` of both OTAs at the static levels of each clock
phase plus the sampled kT/C of every switched capacitor, shaped by the biquad; ngspice has no
periodic noise analysis.

### Calibration and trim

| Parameter | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|
| Calibration time, request to `done` | | 94 | 94 | cycles, transistors, [CI] |
| Request at reset release, release to `done` | | 128 | | cycles, transistors, [CI] |
| Trim DAC step (one LSB, bit 1 of the code), input-referred | 93.9 | 104.7 | 114.6 | uV, transistors, [CI] |
| Half-LSB cell (bit 0) over the LSB step | 0.515 | 0.516 | 0.516 | transistors, [CI] |
| Quarter-LSB cell (last decision only) over the LSB step | 0.266 | | 0.277 | transistors, [CI] |
| DNL at the code's carries | | 0.272 | 0.353 | half-LSB, transistors, [CI] |
| Trim DAC range | 5.54 | 6.45 | 7.31 | mV, transistors, Typ from [CI], Min and Max from [PVT] |
| Trimmed offset spread over 200 repeated calibrations of one part, sigma (two code levels where the part's null lies near the final threshold) | 7.4 | 44.3 | 44.3 | uV, model, [REC] |
| Drift of the trimmed offset, 0 to 70 C, calibrated at 27 C | 0.21 | | 0.61 | uV/C, transistors, 4 tt samples, [CI] |

### Supply and area

| Parameter | Min | Typ | Max | Source |
|---|---|---|---|---|
| Supply current while filtering | 43.9 | | 45.6 | uA at tt, transistors, 5 samples, [CI] |
| Drawn OTA with its trim DAC (one of two) | | 144.4 x 188.0 | | um, GDS bounding box, 27,147 um2 |
| Drawn comparator (one of two) | | 25.4 x 74.0 | | um, GDS bounding box, 1,879 um2 |
| Drawn switched-capacitor core | | 700.4 x 894.4 | | um, GDS bounding box, 626,438 um2 |
| Calibration logic, routed | | 5084.9 | | um2 of cells (587 cells), [FLOW] |

## Aliasing

BALF samples its input at 32.768 kHz, so a tone near a multiple of fs folds into the
passband with the filter's gain at the folded frequency. A tone at 32.818 kHz comes out at 50 Hz
with a gain of 0.99, and pickup at exactly 32.768 kHz becomes an offset that depends on its phase
and that calibration never sees (model, [REC]). On the transistors at tt, 100 uV at 32.768 kHz
moved the trimmed offset by 99.8 uV with its peak at the sampling instant and by 0.3 uV with
its zero crossing there, and left the codes as they were ([R9], on the netlist before the 8-bit
codes). The IA must therefore attenuate its output
within the passband of every multiple of 32.768 kHz by whatever the channel needs below its
in-band level. For example, to keep a 10 mVrms tone at the IA output below the filter's own
noise of about 50 uVrms, the IA must give 46 dB at 32.768 kHz plus or minus 150 Hz and at its
multiples. A continuous-time pre-filter would do the same job and is not part of BALF.

## Plots

Magnitude response of both ranges from the model at each corner, with points from a two-pole
fit to the transistors' step at tt. The fits put f-3dB at 149.30 Hz and 39.99 Hz, 0.13% and
0.6% above the model's 149.10 Hz and 39.76 Hz at tt (`make datasheet` on the [CI] run prints
them):

![magnitude response](datasheet_response.png)

The 150 Hz step (0.2 V differential) of the model against the transistors at tt:

![150 Hz step](datasheet_step.png)

A calibration in the `whole` transistor bench at tt: both OTAs' outputs and their codes from the
request to `done`:

![calibration](datasheet_calibration.png)

The drawn OTA with its trim DAC:

![balf_ota layout](balf_ota_layout.png)

The drawn switched-capacitor core, the p side's arrays north of the ratio array and the n
side's south of it:

![balf_sc layout](balf_sc_layout.png)

## Not met yet

- After `done` the output settles like a step from zero to its level (host sequence, step 5).
- The offset after calibration is within its 200 uV limit but misses the 120 uV stretch aim in
  two of 15 samples with the drawn core (152.7 uV at ff_hot, 148.5 uV at ss_cold), from a
  coupling in the drawn core that is not found yet.

## Runs

- [CI]: the sign-off in the clean-clone CI run of commit 37907f3 (25 December 2026), all 38
  rows of the filter met (its verdict failed on a planted fault that no longer moved a figure,
  since replaced). The plots come from the same run's folders (`make datasheet`).
- [LONG]: `make whole-long` at each corner, `runs/whole_long_tt.txt`, `runs/whole_long_ss_cold.txt`
  and `runs/whole_long_ff_hot.txt`, made on the netlist before the 8-bit codes.
- [RANGE]: `make whole-long ... LONG_FLAGS=--both-ways`, both range changes with a DC input on the
  netlist of commit b82fb49: `runs/whole_long_tt_both_p03.txt`, `runs/whole_long_ss_cold_both_p03.txt`
  and `runs/whole_long_ff_hot_both_p03.txt` (nominal part, +0.3 V), and
  `runs/whole_long_tt_both_m03.txt` (two mismatch samples, -0.3 V).
- [REC]: `make model-records`, `runs/model_records.txt`, with the capacitor ratios of the schematic core.
- [LOAD]: `make load-mode`, `runs/load_mode.txt` (whole at tt, drawn OTA extracted, the comparator and
  core schematics, 25 December 2026).
- [PVT]: `make trim-pvt`, `runs/f3_trim_pvt.txt`, the `ota` bench without mismatch on the drawn
  OTA's extracted netlist at the sign-off corners' processes, 0 to 70 C and 1.62 to 1.98 V
  (25 December 2026).
- [FLOW]: `make flow`, `runs/flow.txt`.
- [LOGIC]: the logic testbench around the real-number model, `bash tests/logic/run.sh`.
- [R9]: the one-off `whole` run with a tone at fs, `runs/r9/r9_tone.txt`.
