"""F2: the swing after done, taken apart with the biquad's difference equations.

    PYTHONPATH=. python3 runs/f2_restart.py LABEL=PATH/whole.txt ... > runs/f2_restart.txt
"""

import sys

import numpy as np

from balf import filter as biquad
from balf import measure, settle, waves, whole

MODEL_CYCLES = 200


def model(v1, out, error_1, error_2, cycles):
    """Held output of the 150 Hz biquad with a charge error per cycle on each integrator (in volts)."""
    k1, k4, k5, k6 = biquad.ratios(150)
    held = []
    for _ in range(cycles):
        v1 = v1 - k5 * out + error_1
        out = (1 - k6) * out + k4 * v1 + error_2
        held.append(out)
    return np.array(held)


def swing(held, settled):
    """Samples up to the last one more than 10 uV from settled, and the largest deviation, in uV."""
    count, largest = settle.settling(np.arange(held.size, dtype=float), held - settled, -1, held.size)
    return count, largest * 1e6


def row(label, path):
    wave = waves.read(path, whole.COLUMNS)
    found = whole.events(wave)
    held_time, held = found["held_time"], found["held"]
    _, held_v1 = measure.held_samples(wave.time, wave["clk"], wave["v1p"] - wave["v1n"], found["logic"])

    # Equilibrium from the end of the 150 Hz window; the errors follow from the equations at rest
    _, k4, k5, k6 = biquad.ratios(150)
    end = np.nonzero(held_time < found["range_40"])[0][-settle.SETTLED_CYCLES:]
    out_settled, v1_settled = float(np.mean(held[end])), float(np.mean(held_v1[end]))
    error_1 = k5 * out_settled
    error_2 = k6 * out_settled - k4 * v1_settled

    # First held sample of the running filter, and the model from there
    first = np.nonzero(held_time > found["start_2"])[0][1]
    cycles = end[-1] - first
    simulated = model(held_v1[first], held[first], error_1, error_2, cycles)
    mismatch = np.max(np.abs(simulated[:MODEL_CYCLES] - held[first + 1:first + 1 + MODEL_CYCLES])) * 1e6

    cases = [swing(np.concatenate(([held[first]], simulated)), out_settled),
             swing(np.concatenate(([0.0], model(0.0, 0.0, error_1, error_2, cycles))), out_settled),
             swing(np.concatenate(([0.0], model(0.0, 0.0, error_1, k6 * out_settled - k4 * out_settled, cycles))),
                   out_settled)]
    error_2_input = error_2 * biquad.UNITS[150]["cb"] / (biquad.UNITS[150]["c4"] + biquad.UNITS[150]["c6"])
    cells = [label, f"{out_settled * 1e6:.1f}", f"{v1_settled * 1e6:.1f}", f"{error_2 * 1e6:.2f}",
             f"{error_2_input * 1e6:.0f}", f"{held[first] * 1e6:.1f}", f"{held_v1[first] * 1e6:.1f}", f"{mismatch:.1f}"]
    cells += [f"{count} / {largest:.1f}" for count, largest in cases]
    return "| " + " | ".join(cells) + " |"


def main(argv):
    if not argv or any("=" not in one for one in argv):
        print("usage: f2_restart.py LABEL=PATH/whole.txt ...", file=sys.stderr)
        return 2
    lines = ["F2: the held output after done, taken apart with the 150 Hz biquad's difference equations", "",
             "    PYTHONPATH=. python3 runs/f2_restart.py " + " ".join(argv), "",
             "The settled output and V1 are the means of the last 16 held samples before the range change.",
             "They fix the charge error per cycle of each integrator (in volts of its output), and the",
             "model runs the difference equations from the first held sample of the running filter. Counts",
             "are samples up to the last one more than 10 uV from the settled output, then the largest",
             "deviation in uV, for the model as simulated, for the model started from the output short's",
             "zero, and for the same start without the integrator-2 error (the filter's own step from zero).",
             "",
             "| run | settled out, uV | settled V1, uV | integrator-2 error, uV a cycle "
             "| as an OTA2 input error, uV | out after restart, uV | V1 after restart, uV "
             f"| model against simulation, {MODEL_CYCLES} cycles, largest uV | model as simulated "
             "| from zero | from zero, no integrator-2 error |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    try:
        lines += [row(*one.split("=", 1)) for one in argv]
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"f2_restart: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
