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

RESULTS_TABLE

## Commands

The whole circuit at the typical corner, with its figures printed (five mismatch samples, about
RUNTIME minutes on five cores):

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

CI_TIME
