"""R2: summing-node and output common modes of `whole`, from the supply ramp and through calibration.

    python3 runs/r2_startup.py CORNER=PATH/whole.txt ... > runs/r2_startup.txt
"""

import sys

import numpy as np

from balf import measure, waves, whole

TOLERANCE = 20e-3


def worst(time, deviation, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(deviation[inside]))) * 1e3


def row(name, path):
    wave = waves.read(path, whole.COLUMNS)
    time = wave.time
    logic = 0.9 if wave["vdd"][-1] < 1.7 else wave["vdd"][-1] / 2
    period = measure.clock_period(time, wave["clk"], logic)
    supply_start = measure.first_edge(time, wave["vdd"], 0.1 * wave["vdd"][-1])
    request = measure.first_edge(time, wave["cal_req"], logic)
    done = measure.first_edge(time, wave["done"], logic, after=request)
    restart = measure.first_edge(time, wave["cal"], logic, "fall", after=done)
    vcmi, vcm = wave["vcmi"], wave["vcm"]
    deviations = {
        "s1": (wave["s1p"] + wave["s1n"]) / 2 - vcmi,
        "s2": (wave["s2p"] + wave["s2n"]) / 2 - vcmi,
        "v1": (wave["v1p"] + wave["v1n"]) / 2 - vcm,
        "out": (wave["outp"] + wave["outn"]) / 2 - vcm,
    }
    cells = [name]
    for deviation in deviations.values():
        settled = measure.settling_time(time, [np.abs(deviation) <= TOLERANCE], supply_start, request)
        cells.append(f"{(settled - supply_start) * 1e6:.0f}")
    for deviation in deviations.values():
        cells.append(f"{worst(time, deviation, request, restart):.1f}")
    for deviation in deviations.values():
        cells.append(f"{worst(time, deviation, restart, restart + 20 * period):.1f}")
    return "| " + " | ".join(cells) + " |"


def main(argv):
    print("| run | s1 within 20 mV, us | s2, us | v1, us | out, us "
          "| calibrating: s1, mV | s2, mV | v1, mV | out, mV "
          "| 20 cycles after: s1, mV | s2, mV | v1, mV | out, mV |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for argument in argv:
        name, path = argument.split("=", 1)
        print(row(name, path))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
