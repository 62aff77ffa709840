"""Figures of the whole-circuit bench from its wrdata file (whole.txt)."""

import sys

import numpy as np

from balf import filter as biquad
from balf import measure, post

CODE_BITS = [f"code{ota}_{bit}" for ota in (1, 2) for bit in range(8)]
COLUMNS = ["vdd", "idd", "clk", "rst_n", "cal_req", "range_sel", "inp", "inn", "outp", "outn",
           "v1p", "v1n", "s1p", "s1n", "s2p", "s2n", "vcmi", "vcm", "done", "cal"] + CODE_BITS

WINDOW_CYCLES = 16
# The deck's own schedule (n_untrimmed, n_150, n_40). Each fit ends this many cycles after the
# event before its window, so a run with longer windows is fitted exactly where CI fits it.
FIT_CYCLES = {"untrimmed": 147, 150: 146, 40: 100}
# range_sel is synchronised, so rng moves a few cycles after the pin
RANGE_SKIP = 5
COMMON_MODE_TOLERANCE = 20e-3
UNTRIMMED_ACCURACY = 0.05
# The untrimmed fit leaves out the first 63 held samples after cal falls (it starts about 100
# cycles after reset release): the restart from the reset hold carries a transient of the size
# of the untrimmed OTA offsets, and where the settled value is much smaller (268 uV against
# about 900 uV at tt sample 4) a fit from the first samples moved by 14 uV for poles 3% off,
# over its 5%. From the 64th sample the same fit moves by 7.6 uV.
UNTRIMMED_SKIP = 63
# 5% of the offset row's 200 uV, for poles 3% off
OFFSET_ACCURACY = 10e-6
# rms residual allowed in the trimmed fits: four times the largest in the long runs (0.25 uV).
# The 40 Hz fit turns a step in its window into an error ten times larger, and a 5 uV step
# leaves about 1 uV rms; a 3 uV step (0.6 uV rms) still passes.
OFFSET_RESIDUAL = 1e-6


def final_code(wave, ota, threshold):
    """Code at the end of the run in half-LSB steps: bit 7 is the sign, bit 0 the half LSB."""
    bits = [wave[f"code{ota}_{bit}"][-1] >= threshold for bit in range(8)]
    magnitude = sum(1 << bit for bit in range(7) if bits[bit])
    return -magnitude if bits[7] else magnitude


def events(wave):
    """Clock, schedule events and held output of one run."""
    time = wave.time
    supply = measure.supply_level(time, wave["vdd"])
    logic = supply / 2
    clk = wave["clk"]
    found = {"supply": supply, "logic": logic, "period": measure.clock_period(time, clk, logic)}

    # Events of the schedule
    found["supply_start"] = measure.first_edge(time, wave["vdd"], 0.1 * supply, what="supply ramp through 10%")
    found["reset_release"] = reset_release = measure.first_edge(time, wave["rst_n"], logic, what="rst_n rise")
    found["request"] = request = measure.first_edge(time, wave["cal_req"], logic, after=reset_release,
                                                    what="cal_req rise")
    found["done"] = done = measure.first_edge(time, wave["done"], logic, after=request, what="done rise after cal_req")
    # after the request, so that a long run may restart straight into the 40 Hz range
    found["range_40"] = range_40 = measure.first_edge(time, wave["range_sel"], logic, "fall", after=request,
                                                      what="range_sel fall after cal_req")
    found["range_150"] = measure.first_edge(time, wave["range_sel"], logic, "rise", after=range_40,
                                            what="range_sel rise after the 40 Hz window")

    # The filter runs from each fall of cal (end of the reset hold, end of calibration)
    found["start_1"] = measure.first_edge(time, wave["cal"], logic, "fall", after=reset_release,
                                          what="cal fall after reset")
    found["start_2"] = measure.first_edge(time, wave["cal"], logic, "fall", after=done, what="cal fall after done")

    # Held output, input-referred at unity DC gain
    found["held_time"], found["held"] = measure.held_samples(time, clk, wave["outp"] - wave["outn"], logic)
    return found


def fit_windows(found):
    """(start, stop) of the three fits: untrimmed, trimmed at 150 Hz, trimmed at 40 Hz."""
    period = found["period"]
    return {
        "untrimmed": (found["start_1"], min(found["request"],
                                            found["reset_release"] + FIT_CYCLES["untrimmed"] * period)),
        150: (found["start_2"], min(found["range_40"], found["request"] + FIT_CYCLES[150] * period)),
        40: (found["range_40"], min(found["range_150"], found["range_40"] + FIT_CYCLES[40] * period)),
    }


def fits(found, spread=False):
    """Settled value and rms residual (and with spread, the move for poles 3% off) of each window."""
    windows = fit_windows(found)
    held_time, held = found["held_time"], found["held"]
    return {
        # the untrimmed offset is printed only, and its mV transient leaves it a few percent uncertain
        "untrimmed": measure.settled_value(held_time, held, *windows["untrimmed"], biquad.poles(150),
                                           skip=UNTRIMMED_SKIP, relative=UNTRIMMED_ACCURACY, spread=spread),
        150: measure.settled_value(held_time, held, *windows[150], biquad.poles(150), tolerance=OFFSET_RESIDUAL,
                                   accuracy=OFFSET_ACCURACY, spread=spread),
        40: measure.settled_value(held_time, held, *windows[40], biquad.poles(40), skip=RANGE_SKIP,
                                  tolerance=OFFSET_RESIDUAL, accuracy=OFFSET_ACCURACY, spread=spread),
    }


def analyse(wave):
    time = wave.time
    found = events(wave)
    logic, period = found["logic"], found["period"]
    clk = wave["clk"]
    supply_start, reset_release, request, done, range_40 = (
        found[name] for name in ("supply_start", "reset_release", "request", "done", "range_40"))
    held_time, held = found["held_time"], found["held"]
    if range_40 < done:
        raise measure.MeasureError("range_sel fell during calibration; the bench changes range only after done")

    fitted = fits(found)
    (untrimmed, fit_1), (trimmed_150, fit_2), (trimmed_40, fit_3) = fitted["untrimmed"], fitted[150], fitted[40]

    # Supply current over the same 16 cycles as the 150 Hz offset
    window_time, _ = measure.last_samples(held_time, held, range_40, WINDOW_CYCLES)
    supply_current = measure.mean_over(time, wave["idd"], window_time[0] - period, window_time[-1])

    # Start-up: summing nodes at vcmi, outputs at vcm, until the request
    vcmi, vcm = wave["vcmi"], wave["vcm"]
    conditions = [
        np.abs((wave["s1p"] + wave["s1n"]) / 2 - vcmi) <= COMMON_MODE_TOLERANCE,
        np.abs((wave["s2p"] + wave["s2n"]) / 2 - vcmi) <= COMMON_MODE_TOLERANCE,
        np.abs((wave["v1p"] + wave["v1n"]) / 2 - vcm) <= COMMON_MODE_TOLERANCE,
        np.abs((wave["outp"] + wave["outn"]) / 2 - vcm) <= COMMON_MODE_TOLERANCE,
    ]
    settled = measure.settling_time(time, conditions, supply_start, request)

    code_bits = [wave[name] for name in CODE_BITS]
    return {
        "offset_untrimmed_uv": abs(untrimmed) * 1e6,
        "offset_uv": max(abs(trimmed_150), abs(trimmed_40)) * 1e6,
        "offset_150_uv": trimmed_150 * 1e6,
        "offset_40_uv": trimmed_40 * 1e6,
        "fit_rms_uv": max(fit_1, fit_2, fit_3) * 1e6,
        "cal_cycles": measure.cycles_between(time, clk, logic, request, done),
        "code_changes": measure.count_changes(time, code_bits, wave["cal"], logic, after=reset_release),
        "startup_us": (settled - supply_start) * 1e6,
        "supply_ua": supply_current * 1e6,
        "code1": final_code(wave, 1, logic),
        "code2": final_code(wave, 2, logic),
    }


def report(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {value:.3f}")
    return "\n".join(lines)


def main(argv=None):
    return post.main("whole", "whole.txt", COLUMNS, analyse, report, argv)


if __name__ == "__main__":
    sys.exit(main())
