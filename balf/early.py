"""Figures of the early-request bench (early.txt): calibration requested at reset release."""

import sys


from balf import filter as biquad
from balf import measure, post, whole
from balf.whole import CODE_BITS, final_code, report

COLUMNS = ["vdd", "clk", "rst_n", "cal_req", "outp", "outn", "done", "cal"] + CODE_BITS


def analyse(wave):
    time = wave.time
    logic = measure.supply_level(time, wave["vdd"]) / 2
    clk = wave["clk"]

    reset_release = measure.first_edge(time, wave["rst_n"], logic, what="rst_n rise")
    request = measure.first_edge(time, wave["cal_req"], logic, what="cal_req rise")
    if request > reset_release + measure.clock_period(time, clk, logic):
        raise measure.MeasureError("cal_req rises more than a cycle after rst_n; this bench requests at reset release")
    done = measure.first_edge(time, wave["done"], logic, after=request, what="done rise after cal_req")
    start = measure.first_edge(time, wave["cal"], logic, "fall", after=done, what="cal fall after done")

    # Held output after calibration, input-referred at unity DC gain
    held_time, held = measure.held_samples(time, clk, wave["outp"] - wave["outn"], logic)
    trimmed, fit = measure.settled_value(held_time, held, start, time[-1], biquad.poles(150),
                                         accuracy=whole.OFFSET_ACCURACY)

    return {
        "done_cycles": measure.cycles_between(time, clk, logic, request, done),
        "offset_uv": abs(trimmed) * 1e6,
        "offset_150_uv": trimmed * 1e6,
        "fit_rms_uv": fit * 1e6,
        "code1": final_code(wave, 1, logic),
        "code2": final_code(wave, 2, logic),
    }


def main(argv=None):
    return post.main("early", "early.txt", COLUMNS, analyse, report, argv)


if __name__ == "__main__":
    sys.exit(main())
