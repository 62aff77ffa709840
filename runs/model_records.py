"""Long model records outside CI: repeated calibration (S1), a tone near fs (R9) and THD over amplitude.

Usage: python3 runs/model_records.py --parameters CORNER=FILE [...] --out FOLDER --record FILE [--jobs N]
"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from balf import model

# S1: one part calibrated again and again, the noise drawn anew each time
CALIBRATIONS = 200
PART_OFFSETS = (1.23e-3, -0.57e-3)  # added OTA input offsets of the part, V
OFFSET_START = 1024
OFFSET_CYCLES = 2048

# R9: a tone 50 Hz above fs folds to 50 Hz; one at fs itself becomes an offset
ALIAS_AMPLITUDE = 0.1
ALIAS_TONES = (32818.0, 32768.0 + 150.0, 2 * 32768.0 + 50.0)

# THD over amplitude (V differential, peak), 50 Hz at 150 Hz and 10 Hz at 40 Hz
AMPLITUDES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8)
TONE = {150: 50.0, 40: 10.0}


def trimmed_offset(task):
    """Input-referred offset (V) of one calibration with noise, 150 Hz range."""
    parameters, folder, seed = task
    vvp = Path(folder) / "balf_model.vvp"
    cycles = model.REQUEST_CYCLE + 200 + OFFSET_START + OFFSET_CYCLES
    rows = model.schedule(cycles)
    result = model.simulate(vvp, parameters, rows, folder, f"s1_{seed}", seed=seed,
                            offsets=PART_OFFSETS)
    model.calibrated_at(result, 200)
    window = result["vout"][200 + OFFSET_START:]
    return float(np.mean(window)), int(result["code1_half_lsb"][-1]), int(result["code2_half_lsb"][-1])


def alias_gain(parameters, folder, tone, range_hz=150):
    """Output at the folded frequency per volt of input at the tone."""
    vvp = Path(folder) / "balf_model.vvp"
    cycles = model.THD_START + model.THD_CYCLES
    time = np.arange(1, cycles + 1) * model.PERIOD
    vin = ALIAS_AMPLITUDE * np.sin(2 * np.pi * tone * time)
    rows = model.schedule(cycles, vin, 1 if range_hz == 150 else 0)
    result = model.simulate(vvp, parameters, rows, folder, f"alias_{range_hz}_{tone:.0f}", quiet=True)
    model.calibrated_at(result, 200)
    return folded_gain(result["vout"][model.THD_START:], result["vout"][150:200], tone, ALIAS_AMPLITUDE)


def folded_gain(record, before, tone, amplitude):
    """Output amplitude at the tone's folded frequency per volt of tone; at a multiple of fs,
    the DC shift against the output before the tone."""
    folded = abs(tone - round(tone / model.FS) * model.FS)
    if folded == 0:
        return float(np.mean(record) - np.mean(before)) / amplitude
    cycles = folded * record.size / model.FS
    if abs(cycles - round(cycles)) > 1e-6:
        raise model.ModelError(f"{folded:g} Hz is not a whole number of periods in {record.size} cycles")
    steps = np.arange(record.size)
    phasor = np.mean(record * np.exp(-2j * np.pi * folded * steps / model.FS)) * 2
    return float(abs(phasor)) / amplitude


def corner_records(corner, parameters, folder, jobs):
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    model.build(folder)
    lines = []

    tasks = [(parameters, folder, seed) for seed in range(1, CALIBRATIONS + 1)]
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(trimmed_offset, tasks))
    offsets = np.array([result[0] for result in results]) * 1e6
    codes1 = sorted({result[1] for result in results})
    codes2 = sorted({result[2] for result in results})
    lines.append(f"| {corner} | {CALIBRATIONS} | {np.mean(offsets):.1f} | {np.std(offsets):.1f} | "
                 f"{np.min(offsets):.1f} | {np.max(offsets):.1f} | {' '.join(map(str, codes1))} | "
                 f"{' '.join(map(str, codes2))} |")

    aliases = [f"{alias_gain(parameters, folder, tone):.4f}" for tone in ALIAS_TONES]
    alias_line = f"| {corner} | " + " | ".join(aliases) + " |"

    thd_lines = []
    for range_hz in (150, 40):
        for quiet in (False, True):
            values = [model.sine_run(folder / "balf_model.vvp", parameters, folder, amplitude, TONE[range_hz],
                                     range_hz, quiet=quiet) for amplitude in AMPLITUDES]
            thd_lines.append(f"| {corner} | {range_hz} | {'off' if quiet else 'on'} | "
                             + " | ".join(f"{value:.1f}" for value in values) + " |")
    return lines, alias_line, thd_lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", action="append", required=True, help="CORNER=FILE")
    parser.add_argument("--out", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args()

    corners = []
    for item in options.parameters:
        corner, _, path = item.partition("=")
        if not path or not Path(path).is_file():
            print(f"model_records: no parameter file for {item!r}", file=sys.stderr)
            return 1
        corners.append((corner, path))

    s1, r9, thd, failures = [], [], [], []
    for corner, path in corners:
        try:
            lines, alias_line, thd_lines = corner_records(corner, path, options.out, options.jobs)
        except model.ModelError as error:
            print(f"model_records: {corner}: {error}", file=sys.stderr)
            failures.append(f"- {corner}: failed: {error}")
            continue
        s1 += lines
        r9.append(alias_line)
        thd += thd_lines

    text = [
        "Model records: repeated calibration, tones near fs and THD over amplitude (make model-records)",
        "",
        f"Made by runs/model_records.py on {date.today():%d %B %Y} with the real-number model",
        "(model/balf_model.sv) and the parameter files of a `model` bench run at each corner:",
        *[f"- {corner}: {path}" for corner, path in corners],
        "",
        f"Repeated calibration (second review, case S1): one part with added OTA offsets of "
        f"{PART_OFFSETS[0] * 1e3:+.2f} mV and {PART_OFFSETS[1] * 1e3:+.2f} mV, calibrated {CALIBRATIONS} times with",
        "noise on and seeds 1 to 200, 150 Hz range. The offset is the mean output over "
        f"{OFFSET_CYCLES} cycles from {OFFSET_START} cycles after done, with zero input, in uV at the filter input.",
        "The codes are signed numbers of half LSBs, negative with the sign bit set.",
        "",
        "| corner | runs | mean | sigma | min | max | OTA1 codes | OTA2 codes |",
        "|---|---|---|---|---|---|---|---|",
        *s1,
        "",
        f"Tones near multiples of fs (review R9), {ALIAS_AMPLITUDE} V differential, 150 Hz range, noise off:",
        "gain from the input tone to the output at the folded frequency (for the tone at fs, the",
        "output's DC shift per volt, which depends on the tone's phase at the sampling instants).",
        "",
        "| corner | " + " | ".join(f"{tone:.0f} Hz" for tone in ALIAS_TONES) + " |",
        "|---" * (len(ALIAS_TONES) + 1) + "|",
        *r9,
        "",
        "THD over amplitude (dB, harmonics to fs/2), 50 Hz in the 150 Hz range and 10 Hz in the 40 Hz",
        "range, with noise on (seed 1) and off; the amplitude is the differential peak in V (0.4 V is",
        "0.8 Vpp). With noise on, the harmonic bins hold mostly noise at these levels.",
        "",
        "| corner | range | noise | " + " | ".join(f"{amplitude:g}" for amplitude in AMPLITUDES) + " |",
        "|---" * (len(AMPLITUDES) + 3) + "|",
        *thd,
    ]
    if failures:
        text += ["", "Failed runs:", *failures]
    Path(options.record).write_text("\n".join(text) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
