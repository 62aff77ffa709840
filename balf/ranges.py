"""Step rise times of both ranges from the ranges bench (ranges.txt)."""

import sys

import numpy as np

from balf import filter as biquad
from balf import measure, post

# The input is read on the source side of the 10 kOhm resistors: the DUT pins carry
# the switched-capacitor sampling kickback, which crosses the mid level at ff_hot.
COLUMNS = ["clk", "rst_n", "range_sel", "inp0", "inn0", "outp", "outn"]

# the settled level is fitted to the filter's own free response; the fit must hold to
# this share of the step (the OTAs' finite gain and swing bend a large step slightly)
FIT_TOLERANCE = 2e-3
# A final value that moves by more than this share of the step for poles 3% off fails
# (0.17 dB of gain; a 0.2 V step moves by 0.75% at 150 Hz and 1% at 40 Hz)
FIT_ACCURACY = 2e-2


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
                                     tolerance=FIT_TOLERANCE * abs(input_step),
                                     accuracy=FIT_ACCURACY * abs(input_step))
    output_step = final - initial
    rise = measure.rise_time(np.append(held_time[before][-1], held_time[inside]),
                             np.append(initial, held[inside]), held_time[before][-1], final)
    return rise / period, input_step, output_step


def source_input(wave):
    return wave["inp0"] - wave["inn0"]


def logic_level(wave):
    return float(np.max(wave["clk"])) / 2


def measured_step(wave, range_hz, start, stop):
    """Rise time in cycles, input step and output step of the step at start, up to stop."""
    time = wave.time
    logic = logic_level(wave)
    selected = np.interp(start, time, wave["range_sel"]) >= logic
    if selected != (range_hz == 150):
        raise measure.MeasureError(f"the {range_hz} Hz step at t = {start:.6g} s was taken with range_sel "
                                   f"{'high' if selected else 'low'}")

    period = measure.clock_period(time, wave["clk"], logic)
    held_time, held = measure.held_samples(time, wave["clk"], wave["outp"] - wave["outn"], logic)
    return step_response(held_time, held, time, source_input(wave), start, stop, period,
                         biquad.poles(range_hz))


def single_step(wave, range_hz):
    """Rise time in cycles, input step and output step of the one input step of a run in one range."""
    vin = source_input(wave)
    steps = measure.edges(wave.time, vin, (np.max(vin) + np.min(vin)) / 2, "both")
    if steps.size != 1:
        raise measure.MeasureError(f"expected one input step, found {steps.size}")
    return measured_step(wave, range_hz, steps[0], wave.time[-1])


def analyse(wave):
    time = wave.time
    logic = logic_level(wave)

    # input edges: rise, fall during the reset, rise
    vin = source_input(wave)
    middle = (np.max(vin) + np.min(vin)) / 2
    rises = measure.edges(time, vin, middle, "rise")
    falls = measure.edges(time, vin, middle, "fall")
    if rises.size != 2 or falls.size != 1:
        raise measure.MeasureError(f"expected two input rises and one fall, found {rises.size} and {falls.size}")

    # reset between the steps
    clears = measure.edges(time, wave["rst_n"], logic, "fall")
    clears = clears[(clears > rises[0]) & (clears < rises[-1])]
    if clears.size != 1:
        raise measure.MeasureError(f"expected one rst_n fall between the input steps at t = {rises[0]:.6g} s "
                                   f"and {rises[-1]:.6g} s, found {clears.size}")
    for start in rises:
        if np.interp(start, time, wave["rst_n"]) < logic:
            raise measure.MeasureError(f"rst_n is low at the input step at t = {start:.6g} s")

    rise_150, input_step, output_step = measured_step(wave, 150, rises[0], clears[0])
    rise_40 = measured_step(wave, 40, rises[-1], time[-1])[0]
    return {
        "rise_150_cycles": rise_150,
        "rise_40_cycles": rise_40,
        "rise_ratio": rise_40 / rise_150,
        "dc_gain_db": measure.dc_gain_db(output_step, input_step),
    }


def report(figures):
    return "\n".join(f"{name} = {value:.4f}" for name, value in figures.items())


def main(argv=None):
    return post.main("ranges", "ranges.txt", COLUMNS, analyse, report, argv)


if __name__ == "__main__":
    sys.exit(main())
