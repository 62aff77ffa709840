"""The trimmed offset split into OTA1's trim residual and the rest, from whole runs.

    PYTHONPATH=. python3 runs/offset_parts.py --lsb-uv LSB RUN_FOLDER... > runs/offset_parts_CORNER.txt
    PYTHONPATH=. python3 runs/offset_parts.py --lsb-uv tt=111.02 --lsb-uv ff_hot=121.29 ... RUN_FOLDER

OTA1 integrates its residual onto CA for eight cycles before each strobe, so V1 at the strobes
against the code under test crosses zero at the code that would null OTA1 exactly. With
C1 = C5 an input error e of OTA1 moves the held output by 2e, so the rest of each range's offset
is what the switches and OTA2 leave. LSB is the trim step of the code's mag0 bit at the run's
corner (the ota or model bench prints it), one for all runs or one for each corner, which is taken
from the run's folder name; codes are counted in half-LSB steps, as whole prints them.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from balf import measure, waves, whole

DECISIONS = 9
DECISION_CYCLES = 10
# the last decision's strobe comes two clock edges before done
STROBE_TO_DONE = 2
GUARD = 100e-9
# V1 beyond this is off the straight part of OTA1's transfer
LINEAR_V = 0.3
OTA1_GAIN = 2.0


def signed_code(bits, quarter=False):
    """Code of bits [b0..b7] in half-LSB steps (b0 the half bit, b7 the sign), with the quarter cell
    in the code's direction."""
    magnitude = sum(1 << bit for bit in range(7) if bits[bit]) + (0.5 if quarter else 0.0)
    return -magnitude if bits[7] else magnitude


def strobes(wave, found):
    """(time, V1, code under test) at each of the nine strobes before done."""
    logic = found["logic"]
    rising = measure.edges(wave.time, wave["clk"], logic, "rise")
    at_done = np.nonzero(rising <= found["done"])[0]
    if at_done.size == 0:
        raise measure.MeasureError("no rising clock edge before done")
    last = at_done[-1] - STROBE_TO_DONE
    first = last - DECISION_CYCLES * (DECISIONS - 1)
    if first < 0 or rising[first] < found["request"]:
        raise measure.MeasureError("the nine strobes do not all fall between the request and done")

    v1 = wave["v1p"] - wave["v1n"]
    found_strobes = []
    for decision in range(DECISIONS):
        instant = rising[first + DECISION_CYCLES * decision] - GUARD
        index = np.searchsorted(wave.time, instant, side="right") - 1
        bits = [wave[f"code1_{bit}"][index] >= logic for bit in range(8)]
        found_strobes.append((instant, float(v1[index]), signed_code(bits, quarter=decision == DECISIONS - 1)))
    return found_strobes


def null_code(points, linear=LINEAR_V):
    """Code at which V1 would be zero, and V1 per code, from the two strobes nearest to zero.

    A pair on both sides of zero is interpolated, otherwise the two nearest are extrapolated;
    OTA1's compression and the DAC's step errors make a line through more strobes worse.
    """
    inside = sorted(((abs(value), code, value) for _, value, code in points if abs(value) <= linear))
    if len({code for _, code, _ in inside}) < 2:
        raise measure.MeasureError(f"{len({code for _, code, _ in inside})} codes with |V1| within {linear} V "
                                   "at the strobes, need 2")
    below = [(code, value) for _, code, value in inside if value < 0]
    above = [(code, value) for _, code, value in inside if value >= 0]
    if below and above:
        pair = [below[0], above[0]]
    else:
        first = inside[0][1:]
        pair = [first, next((code, value) for _, code, value in inside if code != first[0])]
    (code0, value0), (code1, value1) = pair
    slope = (value1 - value0) / (code1 - code0)
    # a positive code moves OTA1's output up; a falling line means the points were misread
    if slope <= 0:
        raise measure.MeasureError(f"V1 falls by {-slope:.4g} V a code at the strobes")
    return code0 - value0 / slope, slope


def parts(offsets, final_code, null, lsb):
    """OTA1's part (2e) and the rest of each range's offset, in volts; codes in half-LSB steps."""
    trim = OTA1_GAIN * lsb / 2 * (final_code - null)
    return trim, {band: value - trim for band, value in offsets.items()}


def lsb_for(run_name, steps):
    """The mag0 step (V) for a run folder such as ss_cold_sample_2, from {corner or None: step}."""
    if None in steps:
        return steps[None]
    corner = run_name.split("_sample_")[0]
    if corner not in steps:
        raise measure.MeasureError(f"no --lsb-uv for the corner of {run_name}")
    return steps[corner]


def parse_steps(values):
    """{corner or None: step in V} from --lsb-uv values, each 'UV' or 'CORNER=UV'."""
    steps = {}
    for value in values:
        corner, _, number = value.rpartition("=")
        try:
            steps[corner or None] = float(number) * 1e-6
        except ValueError:
            raise measure.MeasureError(f"--lsb-uv {value!r} is not a number of uV") from None
    if None in steps and len(steps) > 1:
        raise measure.MeasureError("--lsb-uv takes one step for all runs or one for each corner, not both")
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="offset_parts")
    parser.add_argument("--lsb-uv", action="append", required=True, metavar="[CORNER=]UV",
                        help="mag0 trim step (uV), for all runs or for one corner; repeat for each corner")
    parser.add_argument("folders", nargs="+", help="signoff sim run folders of the whole bench")
    args = parser.parse_args(argv)
    try:
        steps = parse_steps(args.lsb_uv)
    except measure.MeasureError as error:
        print(f"offset_parts: {error}", file=sys.stderr)
        return 1

    print("| run | code1 | code2 | offset_150_uv | offset_40_uv | OTA1 null code | V1 a code, mV "
          "| OTA1 part 2e, uV | rest at 150 Hz, uV | rest at 40 Hz, uV |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for folder in args.folders:
        runs = sorted(Path(folder).glob("spec/whole/*/whole.txt"))
        if not runs:
            print(f"offset_parts: no whole.txt under {folder}/spec/whole", file=sys.stderr)
            return 1
        for path in runs:
            try:
                wave = waves.read(path, whole.COLUMNS)
                figures = whole.analyse(wave)
                null, slope = null_code(strobes(wave, whole.events(wave)))
                lsb = lsb_for(path.parent.name, steps)
            except (waves.WaveError, measure.MeasureError) as error:
                print(f"offset_parts: {path}: {error}", file=sys.stderr)
                return 1
            offsets = {150: figures["offset_150_uv"] * 1e-6, 40: figures["offset_40_uv"] * 1e-6}
            trim, rest = parts(offsets, figures["code1"], null, lsb)
            print(f"| {path.parent.name} | {figures['code1']} | {figures['code2']} "
                  f"| {offsets[150] * 1e6:.1f} | {offsets[40] * 1e6:.1f} | {null:.2f} | {slope * 1e3:.1f} "
                  f"| {trim * 1e6:.1f} | {rest[150] * 1e6:.1f} | {rest[40] * 1e6:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
