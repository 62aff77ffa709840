"""Datasheet plots from a sign-off run's folders (make datasheet)."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from balf import measure, model, ranges, waves, whole
from balf import filter as biquad

CORNERS = ("tt", "ss_cold", "ff_hot")
STEP_COLUMNS = ["clk", "range_sel", "inp0", "inn0", "outp", "outn"]
POINTS = {150: (20.0, 50.0, 100.0, 150.0, 200.0, 300.0, 450.0),
          40: (5.0, 13.0, 27.0, 40.0, 53.0, 80.0, 120.0)}


LEAD = 6


class PlotError(Exception):
    """A run folder or wave that a plot can't use."""


# Transistor points

def two_pole_fit(held, step_index, input_step):
    """Coefficients (b, a1, a2) of b z^-1 / (1 + a1 z^-1 + a2 z^-2) fitted to held samples of a step.

    The held sample at step_index is the last one before the step. Each sample obeys
    y[n] + a1 y[n-1] + a2 y[n-2] = b u[n-1] + d, with u the step and d the offset's share,
    which least squares solves exactly for a two-pole response. The few samples before the
    step keep b apart from d; earlier ones may still carry the start-up.
    """
    held = np.asarray(held, dtype=float)
    if held.size - step_index - 2 < 20:
        raise PlotError(f"only {max(held.size - step_index - 2, 0)} held samples after the step, need 20")
    rows = np.arange(max(2, step_index - LEAD), held.size)
    drive = np.where(rows - 1 > step_index, input_step, 0.0)
    matrix = np.column_stack([-held[rows - 1], -held[rows - 2], drive, np.ones(rows.size)])
    (a1, a2, b, _), _, rank, _ = np.linalg.lstsq(matrix, held[rows], rcond=None)
    if rank < 4:
        raise PlotError("the step response does not determine two poles")
    if np.any(np.abs(np.roots([1.0, a1, a2])) >= 1.0):
        raise PlotError("the fitted poles are not inside the unit circle")
    return b, a1, a2


def fitted_magnitude(coefficients, freq):
    """|H| over |H(0)| of a fitted two-pole response."""
    b, a1, a2 = coefficients
    z = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) / model.FS)
    return np.abs(b * z / (1 + a1 * z + a2 * z * z)) / abs(b / (1 + a1 + a2))


def fitted_f3db(coefficients):
    """Frequency where a fitted two-pole response is 3 dB below its DC gain."""
    grid = np.geomspace(1.0, model.FS / 4, 2000)
    below = np.nonzero(fitted_magnitude(coefficients, grid) < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise PlotError("the fitted response has no -3 dB point between 1 Hz and fs/4")
    return optimize.brentq(lambda freq: fitted_magnitude(coefficients, freq) - 1 / np.sqrt(2),
                           grid[below[0] - 1], grid[below[0]], xtol=1e-6)


def transistor_step(wave, range_hz, start, stop):
    """Held samples of the output, the index of the last one before the step, and the step size."""
    logic = ranges.logic_level(wave)
    held_time, held = measure.held_samples(wave.time, wave["clk"], wave["outp"] - wave["outn"], logic)
    vin = ranges.source_input(wave)
    inside = held_time <= stop
    before = np.nonzero(held_time[inside] <= start)[0]
    if before.size == 0:
        raise PlotError(f"no held sample before the {range_hz} Hz step")
    step_index = before[-1]
    input_step = np.interp(stop, wave.time, vin) - np.interp(start, wave.time, vin)
    return held_time[inside], held[inside], step_index, input_step


def step_edges(wave):
    vin = ranges.source_input(wave)
    middle = (np.max(vin) + np.min(vin)) / 2
    return measure.edges(wave.time, vin, middle, "rise")


# Run folders

def folder(runs, bench, corner, sample=False):
    """The nominal run of a bench at a corner, or its first mismatch sample."""
    matches = sorted(path for path in (Path(runs) / bench).glob(f"{corner}*")
                     if ("sample" in path.name) == sample and (not sample or path.name.endswith("sample_1")))
    if not matches:
        raise PlotError(f"no {bench} run at {corner}{' sample 1' if sample else ''} under {runs}")
    return matches[0]


def model_response(run, range_hz):
    result = model.read_output(run / f"pulse_{range_hz}.out",
                               model.PULSE_CYCLE[range_hz] + model.RESPONSE_CYCLES)
    return model.response_from(result["vout"], model.PULSE_CYCLE[range_hz])


# Plots

def response_plot(runs, path, pyplot):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=110)
    freq = np.geomspace(1.0, 3000.0, 400)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for range_hz, colour in ((150, "tab:blue"), (40, "tab:orange")):
        for corner in CORNERS:
            response = model_response(folder(runs, "model", corner), range_hz)
            gain = magnitude_db(response, freq)
            axes.semilogx(freq, gain, styles[corner], color=colour, linewidth=1.0,
                          label=f"{range_hz} Hz range, model, {corner}")

    # the step bench's one step at 150 Hz, the ranges bench's last step at 40 Hz
    step = waves.read(folder(runs, "step", "tt") / "step.txt", STEP_COLUMNS)
    transistor_points(axes, step, 150, step_edges(step)[0], "o", "tab:blue")
    wave = waves.read(folder(runs, "ranges", "tt") / "ranges.txt", ranges.COLUMNS)
    transistor_points(axes, wave, 40, step_edges(wave)[-1], "s", "tab:orange")

    axes.axhline(-3.0, color="grey", linewidth=0.6)
    axes.set_xlim(1.0, 3000.0)
    axes.set_ylim(-60.0, 3.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def transistor_points(axes, wave, range_hz, start, marker, colour):
    _, held, index, size = transistor_step(wave, range_hz, start, wave.time[-1])
    fit = two_pole_fit(held, index, size)
    print(f"plots: f-3dB of the two-pole fit to the transistors' {range_hz} Hz step at tt: {fitted_f3db(fit):.2f} Hz")
    points = POINTS[range_hz]
    axes.semilogx(points, 20 * np.log10(fitted_magnitude(fit, points)), marker, color=colour,
                  label=f"{range_hz} Hz range, transistors (tt, fit to step)")


def magnitude_db(response, freq):
    return 20 * np.log10(model.magnitude(response, freq) / model.magnitude(response, 0.0)[0])


def step_plot(runs, path, pyplot):
    run = folder(runs, "step", "tt")
    wave = waves.read(run / "step.txt", STEP_COLUMNS)
    logic = ranges.logic_level(wave)
    held_time, held = measure.held_samples(wave.time, wave["clk"], wave["outp"] - wave["outn"], logic)
    result = model.read_output(run / "step.out", 200)
    cycles = np.arange(1, 201)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=110)
    axes.plot(held_time * model.FS, held * 1e3, ".", markersize=3, label="transistors (tt)")
    axes.plot(cycles, result["vout"] * 1e3, "-", linewidth=1.0, label="model (tt parameters)")
    axes.set_xlabel("clock cycle")
    axes.set_ylabel("differential output (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def calibration_plot(runs, path, pyplot):
    # a mismatch sample, so that the codes move
    run = folder(runs, "whole", "tt", sample=True)
    wave = waves.read(run / "whole.txt", whole.COLUMNS)
    found = whole.events(wave)
    logic = found["logic"]
    time = wave.time
    window = (time >= found["request"] - 20 * found["period"]) & (time <= found["done"] + 40 * found["period"])
    cycles = (time[window] - found["request"]) / found["period"]

    # codes as the logic holds them, read at each falling clock edge
    codes = []
    for ota in (1, 2):
        bits = []
        for bit in range(8):
            held_time, level = measure.held_samples(time, wave["clk"], wave[f"code{ota}_{bit}"], logic)
            bits.append(level >= logic)
        magnitude = sum((1 << bit) * bits[bit] for bit in range(7))
        codes.append(np.where(bits[7], -magnitude, magnitude))
    inside = (held_time >= time[window][0]) & (held_time <= time[window][-1])
    code_cycles = (held_time[inside] - found["request"]) / found["period"]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.6), dpi=110, sharex=True)
    top.plot(cycles, (wave["v1p"] - wave["v1n"])[window] * 1e3, linewidth=0.6, label="OTA1 output")
    top.plot(cycles, (wave["outp"] - wave["outn"])[window] * 1e3, linewidth=0.6, label="OTA2 output")
    top.set_ylim(-100, 100)
    top.set_ylabel("differential (mV)")
    top.legend(fontsize=7, loc="upper right")
    top.grid(True, linewidth=0.3)
    bottom.step(code_cycles, codes[0][inside], where="post", label="code1")
    bottom.step(code_cycles, codes[1][inside], where="post", label="code2")
    bottom.plot(cycles, (wave["done"][window] >= logic) * 40 - 20, color="grey", linewidth=0.8, label="done (high at 20)")
    bottom.set_xlabel("clock cycles after cal_req")
    bottom.set_ylabel("trim code (half LSB)")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="a sign-off run's spec folder")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(options.out)
    try:
        response_plot(options.runs, out / "datasheet_response.png", pyplot)
        step_plot(options.runs, out / "datasheet_step.png", pyplot)
        calibration_plot(options.runs, out / "datasheet_calibration.png", pyplot)
    except (PlotError, model.ModelError, measure.MeasureError, waves.WaveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
