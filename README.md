# BALF

BALF is a self-trimming switched-capacitor anti-alias low-pass filter for the ECG channel of a
wearable patch chip on SKY130. It sits between the instrumentation amplifier and a DC-coupled
ADC, passes a 1 Vpp differential signal at unity gain, and gives a second-order Butterworth
response with its -3 dB point at 150 Hz or 40 Hz, chosen by the `range_sel` pin. The filter is a
fully differential Fleischer-Laker biquad on cap_mim_m3_1 arrays, clocked at 32.768 kHz, with
two folded-cascode OTAs and switched-capacitor common-mode feedback. On a calibration request
each OTA runs open loop with its inputs shorted at its operating common mode, and a
successive-approximation search followed by one sign-sign LMS step sets its signed 7-bit trim
current DAC. The residual input offset after calibration is the headline figure.

```
            range_sel  cal_req  rst_n      clk (32.768 kHz)
                |         |       |          |
        +--------------------------+   +-------------+
        | balf_cal (SystemVerilog) |<--| balf_clkgen | p1 p2 p1e p2e (stopped in calibration)
        | SAR + LMS, code registers|   +-------------+ q1 q2 (CMFB, always running)
        +--------------------------+
          | code1/2, half1/2, cal, orst, strobe1/2, done, rng
          v
 inp --+--[C1]--> OTA1 --V1--[C4]--> OTA2 --+----------> outp, outn
 inn --+    CA (+bank) | DAC1    CB  | DAC2  +--[Co]      (ADC, 2 pF each)
              +-[C5]<--+-------------+-[C6]-+
               CMFB1  cmp1          CMFB2  cmp2
        balf_bias: cascode mirrors off ibias (1 uA), vcm = VDD/2, vcmi near 0.2 V
```

## Results

All figures are from transistor netlists (schematic, no layout yet) with the kit's models, in
the sign-off run that CI made on a clean clone on 24 December 2026. Offsets are input-referred,
the larger of the two ranges, over five fixed-seed mismatch samples at each corner (tt 27 C
1.8 V, ss_cold 0 C 1.62 V, ff_hot 70 C 1.98 V).

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Offset after calibration | at most 200 uV | 13.9 to 109.1 uV | tt sample 3 |
| Offset before calibration | printed | 338 to 2560 uV | tt |
| Calibration time, request to `done` | at most 128 cycles | 84 cycles | every sample |
| Start-up, supply ramp to common modes within 20 mV | at most 1000 us | 303 to 456 us | ff_hot sample 1 |
| Supply current while filtering | at most 60 uA | 37.4 to 39.6 uA | tt sample 5 |
| Trim code changes outside calibration | 0 | 0 | |
| OTA1 / OTA2 phase margin, both phases and ranges | at least 55 deg | 69.6 / 88.5 deg | ff_hot |
| OTA1 / OTA2 common-mode loop margin | at least 45 deg | 77.9 / 89.7 deg | ff_hot |
| OTA offset at code 0, sigma of 30 samples | at most 1.5 mV | 0.82 mV | tt |
| Trim DAC step, input-referred | 80 to 125 uV | 96.3 to 111.9 uV | ff_hot |
| Trim DAC range | at least 6.3 mV | 6.42 mV | tt |
| Rise time ratio, 40 Hz over 150 Hz | 3.64 to 3.86 | 3.749 | tt |
| Passband gain from the 150 Hz step | -0.2 to 0.2 dB | -0.0003 to 0.0000 dB | tt |
| Calibration requested at reset release | at most 162 cycles, 200 uV | 118 cycles, 90.8 uV | tt sample 3 |
| Non-overlap gap | at least 10 ns | 12.3 ns | ff_hot |
| Comparator offset sigma / decision time | 4 mV / 1 us | 1.74 mV / 14.2 ns | tt / ss_cold |

The behavioural model, the noise estimate, the drift run, the logic flow and the layout are not
built yet. Their rows are listed in `signoff/pending` with the reason, so sign-off ends in
`SIGNOFF OPEN`.

## Commands

The whole circuit at the typical corner, with its figures printed (five mismatch samples, about
10 minutes on five cores):

    make whole

The tests (Python measurement code and the calibration logic's Icarus testbench):

    make test

Sign-off over every corner, the way CI runs it:

    make signoff

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (it is not
part of this repository). It runs the benches of `signoff/balf.toml` at the typical, slow and
fast corners of process, supply and temperature, with fixed-seed mismatch samples where a row
asks for them, and holds each figure to the locked limits in `signoff/balf.limits.toml`. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While an item is listed in
`signoff/pending` with its reason, the run ends in `SIGNOFF OPEN`, and CI prints that list.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | Hand-written SPICE subcircuits, one block a file, and the analog top `balf_top` |
| `rtl/` | The calibration logic `balf_cal` and its ngspice co-simulation view |
| `benches/` | ngspice decks of the sign-off benches and the whole chip with its logic |
| `balf/` | Python measurement scripts used by the benches |
| `tests/` | pytest tests, the logic testbench, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `runs/` | Recorded runs for the design review, each with the command that made it |
| `doc/` | Design review table and design failure notes |

## Requirements

ngspice 45 with d_cosim and Icarus Verilog 13 (as installed on the design machines), the
SKY130 kit in `$PDK_ROOT`, and Python 3.11 with numpy, scipy, pytest and matplotlib from PyPI
(`requirements.txt`; CI installs them into `.venv`).

## Continuous integration

`.ci/run` installs what it uses, builds the logic, runs `make test` and the whole sign-off,
then prints `signoff/pending`. On 8 cores it took 33 minutes of wall time (1966 s, clean clone,
24 December 2026), above the 30-minute aim; `whole` at three corners and five samples is most
of it.
