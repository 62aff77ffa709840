# BALF datasheet

BALF is a self-trimming switched-capacitor low-pass filter for the ECG channel of a wearable
patch chip on SKY130. It sits between the instrumentation amplifier (IA) and a DC-coupled ADC,
passes a 1 Vpp differential signal at unity gain and gives a second-order Butterworth response
with its -3 dB point at 150 Hz (diagnostic capture) or 40 Hz (monitoring). The filter is a
fully differential Fleischer-Laker biquad on MIM capacitor arrays, clocked at 32.768 kHz, with
two folded-cascode OTAs. On request each OTA trims its own offset with a signed 7-bit current
DAC, so the filter adds little offset to the ADC's code range.

Every figure below names the run that made it (the list is at the end) and says whether it
comes from the transistors or from the real-number model. In the transistor runs the OTAs are
the drawn OTA's extracted netlist (capacitance only) and every other block is a schematic with
junction areas and estimated wire loads.

## Block diagram

```
            range_sel  cal_req  rst_n      clk (32.768 kHz)
                |         |       |          |
        +--------------------------+   +-------------+
        | balf_cal (SystemVerilog) |<--| balf_clkgen | p1 p2 (stopped in calibration)
        | SAR + LMS, code registers|   +-------------+ q1 q2 (CMFB, always running)
        +--------------------------+
          | code1/2, cal, orst, strobe1/2, done, rng
          v
 inp --+--[C1]--> OTA1 --V1--[C4]--> OTA2 --+----------> outp, outn
 inn --+    CA (+bank) | DAC1    CB  | DAC2  +--[Co]      (to the ADC)
              +-[C5]<--+-------------+-[C6]-+
               CMFB1  cmp1          CMFB2  cmp2
        balf_bias: cascode mirrors off ibias (1 uA), vcm = VDD/2, vcmi near 0.2 V
```

Integrator 1 (OTA1, CA) takes the input through C1 and the output through C5; integrator 2
(OTA2, CB) takes V1 through C4 and is damped by C6. The range pin switches banks of C1, C4, C5
and C6 (150 Hz) and doubles CA (40 Hz), so both ranges have the same Q and unity DC gain.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | analog in | differential input, 1 Vpp, common mode VDD/2 |
| `outp`, `outn` | analog out | differential output, common mode VDD/2, held while `clk` is high |
| `clk` | digital in | 32.768 kHz clock; the filter's sampling rate |
| `ibias` | analog in | 1 uA bias current, sunk by BALF |
| `range_sel` | digital in | 1 selects 150 Hz, 0 selects 40 Hz (synchronised inside) |
| `cal_req` | digital in | a rising edge requests a calibration (synchronised inside) |
| `rst_n` | digital in | active-low reset, asynchronous assertion |
| `done` | digital out | high once a calibration has finished, low from an accepted request |
| `code1_6..0`, `code2_6..0` | digital out | trim codes of OTA1 and OTA2, sign-magnitude (bit 6 is the sign) |

## Host sequence

1. Ramp the supply with `rst_n` low, and start `ibias` and `clk`. The OTAs' common modes settle
   within 303 to 404 us of the supply ramp (transistors, [CI]).
2. Release `rst_n`. For 34 cycles after the release BALF holds its calibration configuration
   (summing nodes on vcmi, outputs shorted) while the bias and the common-mode loops settle.
3. Raise `cal_req`. A request during the 34-cycle hold, including one at the release itself, is
   served when the hold ends. A request while a calibration runs is ignored.
4. `done` rises 84 cycles after the request is accepted, or 118 cycles after reset release for a
   request made during the hold (transistors and the logic testbench, [CI]). The codes are then
   held and never change until the next accepted request, whatever the input and the range do.
5. The filter restarts from zero, so its output settles like a step: at 0 V input it stays
   within 10 uV of its final value after 69 to 129 conversions at 150 Hz, and 113 to 488
   conversions after a change to 40 Hz (transistors, [LONG]). Read offset-grade data only after
   that. With a DC input the restart is a step to that level, and a range change with 0.3 V at
   the input moves the output by about 100 mV for hundreds of cycles (see "Not met yet").

`range_sel` may change at any time outside calibration; the range moves about three cycles
after the pin. During calibration the filter is held in the 150 Hz configuration.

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
| -3 dB frequency | 150 Hz | 149.88 | 149.88 | 149.88 | Hz, model, [CI] |
| -3 dB frequency | 40 Hz | 39.966 | 39.967 | 39.967 | Hz, model, [CI] |
| Largest difference of the normalised responses, 0.1 to 3 f-3dB | both | | 0.121 | 0.121 | dB, model, [CI] |
| 10 to 90% step rise time | 150 Hz | 74.757 | 74.759 | 74.764 | cycles, transistors, [CI] |
| 10 to 90% step rise time, model against transistors | 150 Hz | 0.014 | 0.017 | 0.023 | %, model, [CI] |
| 10 to 90% step rise time | 40 Hz | | 280.3 | | cycles, transistors, tt, [CI] |
| Rise time ratio, 40 Hz over 150 Hz | | | 3.750 | | transistors, [CI] |
| Passband gain from the 150 Hz step | 150 Hz | -0.0023 | -0.0023 | -0.0004 | dB, transistors, [CI] |
| THD at 0.8 Vpp differential, 50 Hz, noise on | 150 Hz | | -94.3 | -93.1 | dB, model, [CI] |
| THD at 0.8 Vpp differential, 50 Hz, noise off | 150 Hz | | -127.5 | -123.0 | dB, model, [REC] |
| THD at 0.8 Vpp differential, 10 Hz, noise on | 40 Hz | | -87.5 | -86.3 | dB, model, [REC] |
| Offset after calibration, larger of the two ranges | both | 30.4 | | 164.8 | uV, transistors, 15 samples, [CI] |
| Offset before calibration | 150 Hz | 399 | | 1571 | uV, transistors, 15 samples, [CI] |
| Integrated output noise, 0.05 Hz to fs/2 (estimate) | 150 Hz | 43.0 | | 53.6 | uVrms, [CI] |

With noise on, the harmonic bins of the THD record hold mostly the filter's own noise at these
levels; the model's distortion alone is the noise-off figure.

The noise figure is an estimate from `.noise` of both OTAs at the static levels of each clock
phase plus the sampled kT/C of every switched capacitor, shaped by the biquad; ngspice has no
periodic noise analysis.

### Calibration and trim

| Parameter | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|
| Calibration time, request to `done` | | 84 | 84 | cycles, transistors, [CI] |
| Request at reset release, release to `done` | | 118 | | cycles, transistors, [CI] |
| Trim DAC step, input-referred | 104.5 | | 121.9 | uV, transistors, [CI] |
| Trim DAC range | 6.96 | | | mV, transistors, tt, [CI] |
| Trimmed offset spread over 200 repeated calibrations of one part, sigma | 8.6 | 9.0 | 10.0 | uV, model, [REC] |
| Drift of the trimmed offset, 0 to 70 C, calibrated at 27 C | 0.41 | | 4.21 | uV/C, transistors, 4 tt samples, [CI] |

### Supply and area

| Parameter | Min | Typ | Max | Source |
|---|---|---|---|---|
| Supply current while filtering | 38.4 | | 39.9 | uA at tt, transistors, 5 samples, [CI] |
| Drawn OTA with its trim DAC (one of two) | | 142.4 x 157.9 | | um, GDS bounding box, 22,485 um2 |
| Calibration logic, routed | | 2965 | | um2 of cells (339 cells), [FLOW] |

## Aliasing

BALF samples its input at 32.768 kHz, so a tone near a multiple of fs folds into the
passband with the filter's gain at the folded frequency. A tone at 32.818 kHz comes out at 50 Hz
with a gain of 0.99, and pickup at exactly 32.768 kHz becomes an offset that depends on its phase
and that calibration never sees (model, [REC]). On the transistors at tt, 100 uV at 32.768 kHz
moved the trimmed offset by 99.8 uV with its peak at the sampling instant and by 0.3 uV with
its zero crossing there, and left the codes as they were ([R9]). The IA must therefore attenuate its output
within the passband of every multiple of 32.768 kHz by whatever the channel needs below its
in-band level. For example, to keep a 10 mVrms tone at the IA output below the filter's own
noise of about 54 uVrms, the IA must give 45 dB at 32.768 kHz plus or minus 150 Hz and at its
multiples. A continuous-time pre-filter would do the same job and is not part of BALF.

## Plots

Magnitude response of both ranges from the model at each corner, with points from a two-pole
fit to the transistors' step at tt. The fits put f-3dB at 149.90 Hz and 39.99 Hz, within 0.06%
of the model (`make datasheet` on the [CI] run prints them):

![magnitude response](datasheet_response.png)

The 150 Hz step (0.2 V differential) of the model against the transistors at tt:

![150 Hz step](datasheet_step.png)

A calibration in the `whole` transistor bench at tt: both OTAs' outputs and their codes from the
request to `done`:

![calibration](datasheet_calibration.png)

The drawn OTA with its trim DAC:

![balf_ota layout](balf_ota_layout.png)

## Not met yet

- The drift of the trimmed offset (stretch row of 2 uV/C) is 0.41 to 4.21 uV/C over four tt
  samples, two of them outside, because the trim step follows the input pair's gm over
  temperature.
- The 120 uV stretch row of the trimmed offset is missed by one sample in 15 (164.8 uV at
  ss_cold); the 200 uV row holds everywhere.
- After `done` and after a range change the output needs the settling times above, and a range
  change with a DC input moves the output by about 100 mV for hundreds of cycles, because the
  added half of CA joins at its zero-signal charge. A fix was tried and not kept.

## Runs

- [CI]: the sign-off in the clean-clone CI run of commit fdd17fc (25 December 2026), which
  ended in `SIGNOFF PASS`. The plots come from the same run's folders (`make datasheet`).
- [LONG]: `make whole-long` at each corner, `runs/whole_long_tt.txt`, `runs/whole_long_ss_cold.txt`
  and `runs/whole_long_ff_hot.txt`.
- [REC]: `make model-records`, `runs/model_records.txt`.
- [FLOW]: `make flow`, `runs/flow.txt`.
- [R9]: the one-off `whole` run with a tone at fs, `runs/r9/r9_tone.txt`.
