"""Step rise times of both ranges from the ranges bench's two runs (ranges150.txt, ranges40.txt)."""

import os
import sys

import numpy as np

from balf import filter as biquad
from balf import measure, waves

COLUMNS = ["clk", "range_sel", "inp", "inn", "outp", "outn"]

# the settled level is fitted to the filter's own free response; the fit must hold to
# this share of the step (the OTAs' finite gain and swing bend a large step slightly)
FIT_TOLERANCE = 2e-3


def step_response(held_time, held, input_time, vin, start, stop, period, poles):
    """Rise time (cycles) and input and output steps of one step between start and stop."""
    before = held_time <= start
    if not np.any(before):
        raise measure.MeasureError(f"no held sample before the step at t = {start:.6g} s")
    inside = (held_time > start) & (held_time < stop)
    if np.count_nonzero(inside) == 0:
        raise measure.MeasureError(f"no held sample after the step at t = {start:.6g} s")
    initial = held[before][-1]
    input_step = (np.interp(held_time[inside][-1], input_time, vin)
                  - np.interp(held_time[before][-1], input_time, vin))
    final, _ = measure.settled_value(held_time, held, start, stop, poles,
                                     tolerance=FIT_TOLERANCE * abs(input_step))
    output_step = final - initial
    rise = measure.rise_time(np.append(held_time[before][-1], held_time[inside]),
                             np.append(initial, held[inside]), held_time[before][-1], final)
    return rise / period, input_step, output_step


def single_step(wave, range_hz):
    """Rise time in cycles, input step and output step of the one input step of a run in one range."""
    time = wave.time
    clk = wave["clk"]
    logic = float(np.max(clk)) / 2
    period = measure.clock_period(time, clk, logic)
    vin = wave["inp"] - wave["inn"]
    held_time, held = measure.held_samples(time, clk, wave["outp"] - wave["outn"], logic)
    steps = measure.edges(time, vin, (np.max(vin) + np.min(vin)) / 2, "both")
    if steps.size != 1:
        raise measure.MeasureError(f"expected one input step, found {steps.size}")
    selected = np.interp(steps[0], time, wave["range_sel"]) >= logic
    if selected != (range_hz == 150):
        raise measure.MeasureError(f"the step of the {range_hz} Hz run was taken with range_sel "
                                   f"{'high' if selected else 'low'}")
    return step_response(held_time, held, time, vin, steps[0], time[-1], period, biquad.poles(range_hz))


def analyse(wave_150, wave_40):
    rise_150, input_step, output_step = single_step(wave_150, 150)
    rise_40 = single_step(wave_40, 40)[0]
    return {
        "rise_150_cycles": rise_150,
        "rise_40_cycles": rise_40,
        "rise_ratio": rise_40 / rise_150,
        "dc_gain_db": measure.dc_gain_db(output_step, input_step),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2:
        paths = argv
    elif not argv and os.environ.get("SIGNOFF_DIR"):
        paths = [os.path.join(os.environ["SIGNOFF_DIR"], name) for name in ("ranges150.txt", "ranges40.txt")]
    else:
        print("ranges: give the paths of ranges150.txt and ranges40.txt, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = analyse(*(waves.read(path, COLUMNS) for path in paths))
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"ranges: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
