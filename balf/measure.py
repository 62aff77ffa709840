"""Waveform measurements shared by the BALF bench scripts."""

import numpy as np


class MeasureError(Exception):
    """A measurement whose event or window is not in the waveform."""


def edges(time, signal, threshold, direction="rise"):
    """Times where signal crosses threshold, linearly interpolated.

    direction is "rise", "fall" or "both".
    """
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) >= threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]

    signal = np.asarray(signal, dtype=float)
    v0, v1 = signal[change], signal[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def first_edge(time, signal, threshold, direction="rise", after=-np.inf, what="edge"):
    """The first crossing after a given time, or MeasureError naming what."""
    found = edges(time, signal, threshold, direction)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {what} after t = {after:.6g} s")
    return found[0]


def clock_period(time, clk, threshold):
    """Median period between rising clock edges."""
    rising = edges(time, clk, threshold, "rise")
    if rising.size < 2:
        raise MeasureError("fewer than two rising clock edges")
    return float(np.median(np.diff(rising)))


def held_samples(time, clk, value, threshold, guard=100e-9):
    """Samples of value taken guard seconds before each falling clock edge.

    The filter output is held while clk is high, so these are the values the
    ADC would convert.
    """
    time = np.asarray(time, dtype=float)
    falling = edges(time, clk, threshold, "fall")
    falling = falling[falling - guard >= time[0]]
    # Last stored point at or before the sampling instant, not an
    # interpolation that could reach across the edge into p2
    index = np.searchsorted(time, falling - guard, side="right") - 1
    return falling, np.asarray(value, dtype=float)[index]


def last_samples(times, values, before, count):
    """The last count samples taken before a given time."""
    chosen = np.nonzero(times < before)[0]
    if chosen.size < count:
        raise MeasureError(f"only {chosen.size} held samples before t = {before:.6g} s, need {count}")
    chosen = chosen[-count:]
    return times[chosen], values[chosen]


def offset(times, values, before, count=16):
    """Mean of the last count held samples before a given time."""
    return float(np.mean(last_samples(times, values, before, count)[1]))


def mean_over(time, values, start, stop):
    """Time-weighted mean of values between two times."""
    if stop <= start:
        raise MeasureError(f"empty window from t = {start:.6g} s to {stop:.6g} s")
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window t = {start:.6g} s to {stop:.6g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def rise_time(time, values, start, final=None, low=0.1, high=0.9):
    """10-90% rise time of a step that starts at the given time.

    The initial level is the last sample at or before start, the final level
    is given or else the last sample. Falling steps are measured the same way.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = np.nonzero(time <= start)[0]
    if before.size == 0:
        raise MeasureError(f"no sample at or before the step at t = {start:.6g} s")
    initial = values[before[-1]]
    if final is None:
        final = values[-1]
    if final == initial:
        raise MeasureError("no step: the final level equals the initial level")

    after = slice(before[-1], None)
    progress = (values[after] - initial) / (final - initial)
    t_low = first_edge(time[after], progress, low, "rise", what=f"{low:.0%} crossing")
    t_high = first_edge(time[after], progress, high, "rise", what=f"{high:.0%} crossing")
    return float(t_high - t_low)


def dc_gain_db(output_step, input_step):
    """DC gain in dB of a non-inverting stage from its settled steps."""
    if input_step == 0:
        raise MeasureError("input step is zero")
    ratio = output_step / input_step
    if ratio <= 0:
        raise MeasureError(f"output step {output_step:.6g} opposes input step {input_step:.6g}")
    return float(20 * np.log10(ratio))


def cycles_between(time, clk, threshold, start, stop):
    """Clock periods from the first rising edge at or after start to the last
    rising edge at or before stop.

    A digital output that a rising edge launches comes a little after that
    edge, so this counts the edges of the logic's own latency.
    """
    if stop <= start:
        raise MeasureError(f"stop t = {stop:.6g} s is not after start t = {start:.6g} s")
    rising = edges(time, clk, threshold, "rise")
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size == 0:
        raise MeasureError(f"no rising clock edge between t = {start:.6g} s and {stop:.6g} s")
    return int(inside.size - 1)


def count_changes(time, bits, gate, threshold, after=-np.inf):
    """Changes of any bit after a given time at which the gate is low.

    bits is a sequence of digital waveforms on the same time base as gate.
    Each bit's own transitions are counted, so a word moving from 0 to 3 at
    once counts two.
    """
    time = np.asarray(time, dtype=float)
    gate_high = np.asarray(gate, dtype=float) >= threshold
    total = 0
    for bit in bits:
        level = np.asarray(bit, dtype=float) >= threshold
        change = np.nonzero(level[1:] != level[:-1])[0] + 1
        change = change[time[change] > after]
        # Judge the gate on both samples around the change, so a change in
        # the same time step as a gate edge is not blamed on the low side.
        low = ~gate_high[change] & ~gate_high[change - 1]
        total += int(np.count_nonzero(low))
    return total


def settling_time(time, conditions, start, stop):
    """Earliest time in [start, stop] after which every condition holds up to stop.

    conditions is a boolean array (or a sequence of them) on the time base.
    """
    time = np.asarray(time, dtype=float)
    holds = np.all(np.atleast_2d(np.asarray(conditions, dtype=bool)), axis=0)
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size == 0:
        raise MeasureError(f"no samples between t = {start:.6g} s and {stop:.6g} s")
    inside = holds[window]
    if not inside[-1]:
        raise MeasureError(f"conditions do not hold at the end of the window, t = {stop:.6g} s")
    failing = np.nonzero(~inside)[0]
    if failing.size == 0:
        return float(time[window[0]])
    return float(time[window[failing[-1] + 1]])


def settled_value(times, values, start, stop, poles, skip=3, tolerance=3e-6, pole_error=0.03, accuracy=None,
                  relative=0.0, spread=False):
    """Final value of a held output that settles with the given poles, from the window (start, stop).

    Fits a constant plus the filter's own free response to one sample a cycle, so the
    window need not wait for the transient to end. Returns (value, rms residual);
    a residual above tolerance means the output did not follow the filter's dynamics.

    The circuit's poles are known only to a few percent, and a pole that is off leaves a
    residual far below tolerance while it moves the value. So the fit is repeated with the
    poles pole_error off (on the real and on the imaginary part of their logarithms), and a
    value that moves by more than accuracy (default tolerance), or relative of itself, fails.
    With spread, the largest move is returned as a third item.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    chosen = np.nonzero((times > start) & (times < stop))[0][skip:]
    if chosen.size < 12:
        raise MeasureError(f"only {chosen.size} held samples from t = {start:.6g} s to {stop:.6g} s, need 12")
    step = np.arange(chosen.size, dtype=float)
    samples = values[chosen]
    pole = complex(max(poles, key=lambda p: (p.imag, abs(p))))
    oscillating = abs(pole.imag) > 1e-12
    logarithms = [np.log(pole)] if oscillating else [np.log(complex(p).real) for p in poles]

    def fit(shift):
        if oscillating:
            free = np.exp(complex(logarithms[0].real * (1 + shift[0]), logarithms[0].imag * (1 + shift[1])) * step)
            basis = [np.ones_like(step), free.real, free.imag]
        else:
            basis = [np.ones_like(step)] + [np.exp(log * (1 + part) * step) for log, part in zip(logarithms, shift)]
        matrix = np.column_stack(basis)
        coefficients, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        return float(coefficients[0]), float(np.sqrt(np.mean((matrix @ coefficients - samples) ** 2)))

    count = 2 if oscillating else len(logarithms)
    value, residual = fit(np.zeros(count))
    if residual > tolerance:
        raise MeasureError(f"the output from t = {start:.6g} s to {stop:.6g} s does not follow the filter's "
                           f"free response (rms residual {residual * 1e6:.3g} uV)")

    shifts = [sign * pole_error * np.eye(count)[part] for part in range(count) for sign in (1, -1)]
    moved = max(abs(fit(shift)[0] - value) for shift in shifts) if pole_error else 0.0
    allowed = max(tolerance if accuracy is None else accuracy, relative * abs(value))
    if moved > allowed:
        raise MeasureError(f"the fit from t = {start:.6g} s to {stop:.6g} s moves by {moved * 1e6:.3g} uV for poles "
                           f"{pole_error:.0%} off, more than {allowed * 1e6:.3g} uV: the window is too short for "
                           f"its transient")
    return (value, residual, moved) if spread else (value, residual)


def supply_level(time, vdd):
    """Supply voltage over the last tenth of a run; it must have come up."""
    time = np.asarray(time, dtype=float)
    supply = float(np.median(np.asarray(vdd, dtype=float)[time >= time[0] + 0.9 * (time[-1] - time[0])]))
    if supply <= 0:
        raise MeasureError(f"supply settles at {supply:.3g} V")
    return supply
