"""Figures of the whole-circuit bench from its wrdata file (whole.txt)."""

import sys

import numpy as np

from balf import filter as biquad
from balf import measure, post

CODE_BITS = [f"code{ota}_{bit}" for ota in (1, 2) for bit in range(7)]
COLUMNS = ["vdd", "idd", "clk", "rst_n", "cal_req", "range_sel", "inp", "inn", "outp", "outn",
           "v1p", "v1n", "s1p", "s1n", "s2p", "s2n", "vcmi", "vcm", "done", "cal"] + CODE_BITS

WINDOW_CYCLES = 16
# range_sel is synchronised, so rng moves a few cycles after the pin
RANGE_SKIP = 5
COMMON_MODE_TOLERANCE = 20e-3


def final_code(wave, ota, threshold):
    """Sign-magnitude code at the end of the run (bit 6 set reads negative)."""
    bits = [wave[f"code{ota}_{bit}"][-1] >= threshold for bit in range(7)]
    magnitude = sum(1 << bit for bit in range(6) if bits[bit])
    return -magnitude if bits[6] else magnitude


def analyse(wave):
    time = wave.time
    supply = measure.supply_level(time, wave["vdd"])
    logic = supply / 2
    clk = wave["clk"]
    period = measure.clock_period(time, clk, logic)

    # Events of the schedule
    supply_start = measure.first_edge(time, wave["vdd"], 0.1 * supply, what="supply ramp through 10%")
    reset_release = measure.first_edge(time, wave["rst_n"], logic, what="rst_n rise")
    request = measure.first_edge(time, wave["cal_req"], logic, after=reset_release, what="cal_req rise")
    done = measure.first_edge(time, wave["done"], logic, after=request, what="done rise after cal_req")
    range_40 = measure.first_edge(time, wave["range_sel"], logic, "fall", after=done,
                                  what="range_sel fall after done")
    range_150 = measure.first_edge(time, wave["range_sel"], logic, "rise", after=range_40,
                                   what="range_sel rise after the 40 Hz window")

    # The filter runs from each fall of cal (end of the reset hold, end of calibration)
    start_1 = measure.first_edge(time, wave["cal"], logic, "fall", after=reset_release, what="cal fall after reset")
    start_2 = measure.first_edge(time, wave["cal"], logic, "fall", after=done, what="cal fall after done")

    # Held output, input-referred at unity DC gain, settled value from the filter's own transient
    held_time, held = measure.held_samples(time, clk, wave["outp"] - wave["outn"], logic)
    untrimmed, fit_1 = measure.settled_value(held_time, held, start_1, request, biquad.poles(150))
    trimmed_150, fit_2 = measure.settled_value(held_time, held, start_2, range_40, biquad.poles(150))
    trimmed_40, fit_3 = measure.settled_value(held_time, held, range_40, range_150, biquad.poles(40),
                                              skip=RANGE_SKIP)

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
