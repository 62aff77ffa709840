"""`whole` with long windows: settled values beside the fitted ones, and the settling after done and after the range change.

    PYTHONPATH=. python3 runs/whole_long.py --corner tt --samples 3 --record runs/whole_long_tt.txt
    PYTHONPATH=. python3 runs/whole_long.py --analyse build/whole_long/tt --record ...   (no simulation)
"""

import argparse
import datetime
import re
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import signal

from balf import filter as biquad
from balf import measure, waves, whole

CONFIG = "runs/whole_long.toml"
# 250 cycles after done at 150 Hz and 700 at 40 Hz, so an 80 uV and a 40 uV transient are below
# 1 uV at the end of its window; the untrimmed window stays as in CI
SCHEDULE = {"n_150": 334, "n_40": 700, "n_full": 5}
SETTLED_CYCLES = 16
BAND = 10e-6


def settling(held_time, deviation, start, stop, period):
    """Cycles from start until |deviation| stays within BAND up to stop, and the largest |deviation|."""
    inside = (held_time > start) & (held_time < stop)
    within = measure.settling_time(held_time, [np.abs(deviation) <= BAND], start, stop)
    return (within - start) / period, float(np.max(np.abs(deviation[inside])))


def own_step(found, settled, stop):
    """The filter's own step response from zero to the settled value, on the held samples after the restart."""
    held_time = found["held_time"]
    after = held_time > found["start_2"]
    numerator, denominator = biquad.transfer(150)
    ideal = np.zeros_like(held_time)
    ideal[after] = settled * signal.lfilter(numerator, denominator, np.ones(np.count_nonzero(after)))
    # Up to the restart the held output is zero, as the output short leaves it
    return settling(held_time, ideal - settled, found["done"], stop, found["period"])


def analyse(path):
    wave = waves.read(path, whole.COLUMNS)
    found = whole.events(wave)
    fitted = whole.fits(found, spread=True)
    windows = whole.fit_windows(found)
    held_time, held, period = found["held_time"], found["held"], found["period"]
    ends = {"untrimmed": found["request"], 150: found["range_40"], 40: found["range_150"]}

    # A window no longer than its fit has no settled value of its own
    rows = {}
    for name, stop in ends.items():
        if stop - windows[name][1] < 2 * SETTLED_CYCLES * period:
            rows[name] = None
            continue
        value, residual, moved = fitted[name]
        rows[name] = {"fitted": value, "residual": residual, "moved": moved,
                      "settled": measure.offset(held_time, held, stop, SETTLED_CYCLES)}
    if rows[150] is None:
        raise measure.MeasureError("the 150 Hz window after done is no longer than its fit; this is not a long run")

    settled_150 = rows[150]["settled"]
    figures = {"rows": rows, "cal_cycles": whole.analyse(wave)["cal_cycles"],
               "done": settling(held_time, held - settled_150, found["done"], found["range_40"], period),
               "own": own_step(found, settled_150, found["range_40"]), "range": None}
    if rows[40] is not None:
        figures["range"] = settling(held_time, held - rows[40]["settled"], found["range_40"], found["range_150"],
                                    period)
    return figures


def runs_in(folder):
    """(label, whole.txt) of every run that signoff sim left in folder."""
    found = []
    for data in sorted(Path(folder).glob("spec/whole/*/whole.txt")):
        sample = re.search(r"_sample_(\d+)$", data.parent.name)
        found.append((f"sample {sample[1]}" if sample else "nominal", data))
    if not found:
        raise measure.MeasureError(f"no whole.txt under {folder}/spec/whole")
    return found


def simulate(args, out):
    command = ["signoff", "sim", CONFIG, "whole", "--corner", args.corner, "--samples", str(args.samples),
               "-j", str(args.jobs), "--out", str(out)]
    for name, value in (SCHEDULE | dict(one.split("=", 1) for one in args.at)).items():
        command += ["--at", f"{name}={value}"]
    started = time.time()
    result = subprocess.run(command)
    if result.returncode != 0:
        raise SystemExit(f"whole_long: signoff sim failed (exit {result.returncode}); see {out}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return command, time.time() - started, used.ru_utime + used.ru_stime


def table(results):
    lines = ["| run | window | fitted, uV | settled, uV | settled - fitted, uV | fit residual, uV "
             "| fit move for poles 3% off, uV |",
             "|---|---|---|---|---|---|---|"]
    titles = {"untrimmed": "untrimmed, 150 Hz", 150: "trimmed, 150 Hz", 40: "trimmed, 40 Hz"}
    for label, figures in results:
        for name, row in figures["rows"].items():
            if row is None:
                lines.append(f"| {label} | {titles[name]} | window as in CI, not settled | | | | |")
                continue
            lines.append(f"| {label} | {titles[name]} | {row['fitted'] * 1e6:.2f} | {row['settled'] * 1e6:.2f} "
                         f"| {(row['settled'] - row['fitted']) * 1e6:+.2f} | {row['residual'] * 1e6:.3f} "
                         f"| {row['moved'] * 1e6:.2f} |")
    lines += ["", "| run | cal_cycles | after done: within 10 uV, cycles | largest deviation, uV "
              "| own step from zero: cycles | deviation, uV | after the change to 40 Hz: within 10 uV, cycles "
              "| largest deviation, uV |",
              "|---|---|---|---|---|---|---|---|"]
    for label, figures in results:
        after_range = (f"{figures['range'][0]:.0f} | {figures['range'][1] * 1e6:.1f}" if figures["range"]
                       else "window as in CI | ")
        lines.append(f"| {label} | {figures['cal_cycles']} | {figures['done'][0]:.0f} | {figures['done'][1] * 1e6:.1f} "
                     f"| {figures['own'][0]:.0f} | {figures['own'][1] * 1e6:.1f} | {after_range} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="whole_long")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=3, help="0 for the nominal run, else 2 or more")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter, for example n_40=300 or vin_dc=0.3")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", help="run folder (default build/whole_long/CORNER)")
    parser.add_argument("--analyse", metavar="FOLDER", help="read an earlier run folder, simulate nothing")
    parser.add_argument("--record", help="write the record here, else print it")
    args = parser.parse_args(argv)

    if args.analyse:
        out, command = Path(args.analyse), None
    else:
        out = Path(args.out or f"build/whole_long/{args.corner}")
        command, wall, cpu = simulate(args, out)
    try:
        results = [(label, analyse(data)) for label, data in runs_in(out)]
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"whole_long: {error}", file=sys.stderr)
        return 1

    made = "PYTHONPATH=. python3 " + shlex.join(["runs/whole_long.py", *(argv if argv is not None else sys.argv[1:])])
    header = [f"`whole` with long windows, {datetime.date.today().isoformat()}, written by runs/whole_long.py", "",
              f"    {made}"]
    if command:
        header += ["", f"It ran `{shlex.join(command)}`: {wall / 60:.1f} minutes of wall time and "
                   f"{cpu / 60 / len(results):.1f} CPU minutes a run ({len(results)} runs, one thread each)."]
    header += ["", "Fitted values are whole's own fits over the windows that CI uses. Settled values are the mean "
               f"of the last {SETTLED_CYCLES} held samples of each long window. Settling counts cycles from the "
               "done rise (150 Hz) or the range_sel fall (40 Hz) until the held output stays within 10 uV of the "
               "settled value; the own step is the ideal biquad's step from zero to the settled value after the "
               "restart.", "", ""]
    text = "\n".join(header) + table(results) + "\n"
    if args.record:
        Path(args.record).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
