"""`whole` with long windows: settled values beside the fitted ones, and the settling after done and after the range change.

    PYTHONPATH=. python3 runs/whole_long.py --corner tt --samples 3 --record runs/whole_long_tt.txt
    PYTHONPATH=. python3 runs/whole_long.py --analyse build/whole_long/tt --record ...   (no simulation)
    PYTHONPATH=. python3 runs/whole_long.py --corner tt --samples 0 --both-ways --at vin_dc=0.3 ...

With --both-ways the run is runs/range_change/whole_range.sp, which keeps the DC input to its end
and goes back to 150 Hz for its last window, so both range changes are measured.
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
from balf.settle import BAND, SETTLED_CYCLES, analyse, settling_in_window
from balf.whole import FIT_CYCLES

CONFIG = "runs/whole_long.toml"
RAN = "whole_long_command.txt"
# 250 cycles after done at 150 Hz and 700 at 40 Hz, so an 80 uV and a 40 uV transient are below
# 1 uV at the end of its window; the untrimmed window stays as in CI
SCHEDULE = {"n_150": 334, "n_40": 700, "n_full": 5}
# 150 Hz long enough for a 0.3 V step to settle well inside 10 uV before the change, then room for a
# 1 mV move to settle at 40 Hz and back at 150 Hz; the untrimmed window only has to outlast start-up
BOTH_WAYS = {"n_untrimmed": 40, "n_150": 700, "n_40": 900, "n_back": 300}
# the ideal step is not bound to a window; a 0.3 V step at 40 Hz needs about 1950 cycles
OWN_STEP_CYCLES = 10000


def runs_in(folder):
    """(label, whole.txt) of every run that signoff sim left in folder."""
    found = []
    for data in sorted(Path(folder).glob("spec/whole*/*/whole.txt")):
        sample = re.search(r"_sample_(\d+)$", data.parent.name)
        found.append((f"sample {sample[1]}" if sample else "nominal", data))
    if not found:
        raise measure.MeasureError(f"no whole.txt under {folder}/spec/whole")
    return found


def simulate(args, out):
    bench = "whole_range" if args.both_ways else "whole_settling" if args.settling_only else "whole"
    command = ["signoff", "sim", CONFIG, bench, "--corner", args.corner, "--samples", str(args.samples),
               "-j", str(args.jobs), "--out", str(out)]
    schedule = BOTH_WAYS if args.both_ways else SCHEDULE
    for name, value in (schedule | dict(one.split("=", 1) for one in args.at)).items():
        command += ["--at", f"{name}={value}"]
    started = time.time()
    result = subprocess.run(command)
    if result.returncode != 0:
        raise SystemExit(f"whole_long: signoff sim failed (exit {result.returncode}); see {out}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return command, time.time() - started, used.ru_utime + used.ru_stime


def count(settled):
    """Two cells: the settling count and the largest deviation, or the deviation left at the window's end."""
    if settled[0] is None:
        return f"not settled, still moving {settled[2] * 1e6:.1f} uV a cycle at the window's end | {settled[1] * 1e6:.1f}"
    return f"{settled[0]:.0f} | {settled[1] * 1e6:.1f}"


def own_step_cycles(level, bandwidth, count, band=BAND):
    """Held samples that the ideal biquad's step from zero to level takes to stay within band."""
    numerator, denominator = biquad.transfer(bandwidth)
    deviation = level * signal.lfilter(numerator, denominator, np.ones(count)) - level
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size and outside[-1] == count - 1:
        return None
    return int(outside[-1] + 1) if outside.size else 0


def range_changes(path):
    """Settled values around both range changes of a --both-ways run, and the settling after each."""
    wave = waves.read(path, whole.COLUMNS)
    found = whole.events(wave)
    if found["range_40"] < found["done"]:
        raise measure.MeasureError("range_sel fell before done, so there is no change from a settled 150 Hz output")
    return change_figures(found["held_time"], found["held"], found["range_40"], found["range_150"])


def change_figures(held_time, held, to_40, to_150):
    """Settled value before each change and at the end, and the settling after the change to 40 Hz and back."""
    end = held_time[-1] + 1e-9
    levels = {"150": measure.offset(held_time, held, to_40, SETTLED_CYCLES),
              "40": measure.offset(held_time, held, to_150, SETTLED_CYCLES),
              "back": measure.offset(held_time, held, end, SETTLED_CYCLES)}
    figures = {"levels": levels}
    for name, start, stop, level, bandwidth in (("to_40", to_40, to_150, levels["40"], 40),
                                                ("to_150", to_150, end, levels["back"], 150)):
        inside = np.count_nonzero((held_time > start) & (held_time < stop))
        if inside < 2 * SETTLED_CYCLES:
            raise measure.MeasureError(f"{inside} held samples after the change {name.replace('_', ' ')} Hz, "
                                       f"need {2 * SETTLED_CYCLES}")
        figures[name] = settling_in_window(held_time, held - level, start, stop)
        after = np.searchsorted(held_time, start, side="right")
        figures[f"step_{name}"] = float(held[after] - held[after - 1])
        figures[f"own_{name}"] = own_step_cycles(level, bandwidth, OWN_STEP_CYCLES)
    return figures


def settled_or_not(cycles):
    return "not within 10 uV in its window" if cycles is None else str(cycles)


def range_table(results):
    lines = ["| run | settled at 150 Hz, uV | to 40 Hz: step, uV | within 10 uV, cycles | largest deviation, uV "
             "| own 40 Hz step: cycles | settled at 40 Hz, uV | back to 150 Hz: step, uV | within 10 uV, cycles "
             "| largest deviation, uV | own 150 Hz step: cycles | settled back at 150 Hz, uV |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for label, figures in results:
        levels = figures["levels"]
        lines.append(f"| {label} | {levels['150'] * 1e6:.2f} | {figures['step_to_40'] * 1e6:+.1f} "
                     f"| {count(figures['to_40'])} | {settled_or_not(figures['own_to_40'])} "
                     f"| {levels['40'] * 1e6:.2f} | {figures['step_to_150'] * 1e6:+.1f} "
                     f"| {count(figures['to_150'])} | {settled_or_not(figures['own_to_150'])} "
                     f"| {levels['back'] * 1e6:.2f} |")
    return "\n".join(lines)


def table(results):
    lines = ["| run | window | fitted, uV | settled, uV | settled - fitted, uV | fit residual, uV "
             "| fit move for poles 3% off, uV |",
             "|---|---|---|---|---|---|---|"]
    titles = {"untrimmed": "untrimmed, 150 Hz", 150: "trimmed, 150 Hz", 40: "trimmed, 40 Hz"}
    for label, figures in results:
        for name, row in figures["rows"].items():
            if row is None:
                missing = ("no window, restarted at 40 Hz" if figures["restart_range"] == 40
                           else "window as in CI, not settled")
                lines.append(f"| {label} | {titles[name]} | {missing} | | | | |")
                continue
            if "fitted" not in row:
                lines.append(f"| {label} | {titles[name]} | not fitted | {row['settled'] * 1e6:.2f} | | | |")
                continue
            lines.append(f"| {label} | {titles[name]} | {row['fitted'] * 1e6:.2f} | {row['settled'] * 1e6:.2f} "
                         f"| {(row['settled'] - row['fitted']) * 1e6:+.2f} | {row['residual'] * 1e6:.3f} "
                         f"| {row['moved'] * 1e6:.2f} |")
    lines += ["", "| run | cal_cycles | range after done | after done: within 10 uV, cycles | largest deviation, uV "
              "| own step from zero: cycles | deviation, uV | after the change to 40 Hz: within 10 uV, cycles "
              "| largest deviation, uV |",
              "|---|---|---|---|---|---|---|---|---|"]
    for label, figures in results:
        after_range = (count(figures["range"]) if figures["range"]
                       else "no change | " if figures["restart_range"] == 40 else "window as in CI | ")
        lines.append(f"| {label} | {figures['cal_cycles']} | {figures['restart_range']} Hz | {count(figures['done'])} "
                     f"| {count(figures['own'])} | {after_range} |")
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
    parser.add_argument("--settling-only", action="store_true",
                        help="run whole without its post script and fit nothing, for an input level")
    parser.add_argument("--note", help="a line for the record's header, such as the cells that were simulated")
    parser.add_argument("--both-ways", action="store_true",
                        help="run the range bench (DC input to the end, back to 150 Hz) and measure both changes")
    args = parser.parse_args(argv)
    args.settling_only = args.settling_only or args.both_ways

    if args.analyse:
        out = Path(args.analyse)
    else:
        out = Path(args.out or f"build/whole_long/{args.corner}")
        command, wall, cpu = simulate(args, out)
        # kept beside the runs, so a later --analyse can name the simulation
        (out / RAN).write_text(f"It ran `{shlex.join(command)}`: {wall / 60:.1f} minutes of wall time and "
                               f"{cpu / 60 / max(1, len(list(out.glob('spec/whole*/*/whole.txt')))):.1f} "
                               f"CPU minutes a run (one thread each).\n")
    try:
        results = [(label, analyse(data, args.settling_only)) for label, data in runs_in(out)]
        changes = [(label, range_changes(data)) for label, data in runs_in(out)] if args.both_ways else []
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"whole_long: {error}", file=sys.stderr)
        return 1

    made = "PYTHONPATH=. python3 " + shlex.join(["runs/whole_long.py", *(argv if argv is not None else sys.argv[1:])])
    header = [f"`whole` with long windows, {datetime.date.today().isoformat()}, written by runs/whole_long.py", "",
              f"    {made}"]
    if args.note:
        header += ["", args.note]
    if (out / RAN).exists():
        header += ["", (out / RAN).read_text().strip()]
    else:
        header += ["", f"No record of the simulation was found in {out}."]
    header += ["", "Fitted values are whole's own fits over the windows that CI uses (the 40 Hz window starts from "
               f"a settled 150 Hz output here, while CI changes range {FIT_CYCLES[150]} cycles after the request). "
               "Settled values "
               f"are the mean of the last {SETTLED_CYCLES} held samples of each long window. Settling is the number "
               "of held samples (one a cycle, as the ADC converts) after the done rise, or after the range_sel "
               "fall, up to the last one more than 10 uV from the settled value. The own step is the same count "
               "for the ideal biquad's step from zero to the settled value, starting when cal falls.", "", ""]
    text = "\n".join(header) + table(results) + "\n"
    if changes:
        text += ("\nBoth range changes. Settled values are the mean of the last held samples before each change "
                 "and at the run's end. The step is the first held sample after the range_sel edge less the last "
                 "one before it. Settling counts the held samples after the edge up to the last "
                 "one more than 10 uV from the next settled value, and the own step is the ideal biquad's step "
                 "from zero to that value in the new range.\n\n" + range_table(changes) + "\n")
    if args.record:
        Path(args.record).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
