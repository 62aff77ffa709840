"""Settled values and settling of the held output in long runs of the whole-circuit bench."""

import numpy as np
from scipy import signal

from balf import filter as biquad
from balf import measure, waves, whole

SETTLED_CYCLES = 16
BAND = 10e-6


def settling(held_time, deviation, start, stop, band=BAND):
    """Held samples in (start, stop) up to the last one more than band from settled, and the largest |deviation|.

    So the next sample is the first of those that all stay within band.
    """
    inside = np.nonzero((held_time > start) & (held_time < stop))[0]
    if inside.size == 0:
        raise measure.MeasureError(f"no held samples from t = {start:.6g} s to {stop:.6g} s")
    outside = np.abs(deviation[inside]) > band
    if outside[-1]:
        raise measure.MeasureError(f"the output is not within {band * 1e6:.3g} uV of its settled value at "
                                   f"t = {held_time[inside[-1]]:.6g} s, the end of its window")
    count = int(np.nonzero(outside)[0][-1] + 1) if outside.any() else 0
    return count, float(np.max(np.abs(deviation[inside])))


def settling_in_window(held_time, deviation, start, stop, band=BAND):
    """As settling, but an output still outside band at the end of its window gives (None, largest, moving).

    For settling runs with an input level, where the filter's own step may outlast the window;
    moving is how far the output moved between the window's last two held samples.
    """
    inside = np.nonzero((held_time > start) & (held_time < stop))[0]
    if inside.size > 1 and abs(deviation[inside[-1]]) > band:
        return (None, float(np.max(np.abs(deviation[inside]))),
                float(abs(deviation[inside[-1]] - deviation[inside[-2]])))
    return settling(held_time, deviation, start, stop, band)


def own_step(found, settled, stop, bandwidth=150):
    """The filter's own step response from zero to the settled value, on the held samples after the restart."""
    held_time = found["held_time"]
    after = held_time > found["start_2"]
    numerator, denominator = biquad.transfer(bandwidth)
    ideal = np.zeros_like(held_time)
    ideal[after] = settled * signal.lfilter(numerator, denominator, np.ones(np.count_nonzero(after)))
    # Up to the restart the held output is zero, as the output short leaves it
    return settling_in_window(held_time, ideal - settled, found["done"], stop)


def restart_at_40(wave, found):
    """Settling after done when range_sel was already low during calibration, so the filter restarts at 40 Hz."""
    held_time, held, period = found["held_time"], found["held"], found["period"]
    stop = found["range_150"]
    if stop - found["done"] < 4 * SETTLED_CYCLES * period:
        raise measure.MeasureError("the 40 Hz window after done is too short for a settled value")
    settled = measure.offset(held_time, held, stop, SETTLED_CYCLES)
    return {"rows": {"untrimmed": None, 150: None, 40: {"settled": settled}}, "restart_range": 40,
            "cal_cycles": measure.cycles_between(wave.time, wave["clk"], found["logic"], found["request"],
                                                 found["done"]),
            "done": settling_in_window(held_time, held - settled, found["done"], stop),
            "own": own_step(found, settled, stop, bandwidth=40), "range": None}


def analyse(path, settling_only=False):
    wave = waves.read(path, whole.COLUMNS)
    found = whole.events(wave)
    if found["range_40"] < found["done"]:
        if not settling_only:
            raise measure.MeasureError("range_sel fell before done, so only a settling run can be analysed")
        return restart_at_40(wave, found)
    fitted = None if settling_only else whole.fits(found, spread=True)
    windows = whole.fit_windows(found)
    held_time, held, period = found["held_time"], found["held"], found["period"]
    ends = {"untrimmed": found["request"], 150: found["range_40"], 40: found["range_150"]}

    # A window no longer than its fit has no settled value of its own
    rows = {}
    for name, stop in ends.items():
        if stop - windows[name][1] < 2 * SETTLED_CYCLES * period:
            rows[name] = None
            continue
        rows[name] = {"settled": measure.offset(held_time, held, stop, SETTLED_CYCLES)}
        if fitted:
            rows[name] |= dict(zip(("fitted", "residual", "moved"), fitted[name]))
    if rows[150] is None:
        raise measure.MeasureError("the 150 Hz window after done is no longer than its fit; this is not a long run")

    settled_150 = rows[150]["settled"]
    cal_cycles = measure.cycles_between(wave.time, wave["clk"], found["logic"], found["request"], found["done"])
    # A run with fits must settle inside its windows; a settling run may end still outside the band
    count = settling_in_window if settling_only else settling
    figures = {"rows": rows, "restart_range": 150, "cal_cycles": cal_cycles,
               "done": count(held_time, held - settled_150, found["done"], found["range_40"]),
               "own": own_step(found, settled_150, found["range_40"]), "range": None}
    if rows[40] is not None:
        figures["range"] = count(held_time, held - rows[40]["settled"], found["range_40"], found["range_150"])
    return figures
