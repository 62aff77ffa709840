"""Both range changes of a long run (runs/whole_long.py --both-ways)."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from balf import measure, waves

SPEC = importlib.util.spec_from_file_location(
    "whole_long", Path(__file__).resolve().parents[1] / "runs" / "whole_long.py")
whole_long = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(whole_long)

PERIOD = 1 / 32768


def run(level, move_40, shift_40, move_150, shift_150, cycles=(300, 1500, 300)):
    """Held samples: settled at level, then a move at each change that decays to a shifted level."""
    before, at_40, at_150 = cycles
    held = [np.full(before, level)]
    after = np.arange(at_40)
    held.append(level + shift_40 + move_40 * 0.99 ** after)
    after = np.arange(at_150)
    held.append(level + shift_40 + shift_150 + move_150 * 0.95 ** after)
    held = np.concatenate(held)
    held_time = (np.arange(held.size) + 0.5) * PERIOD
    return held_time, held, before * PERIOD, (before + at_40) * PERIOD


def cycles_to(move, rate):
    """Samples until move * rate^n stays within 10 uV."""
    return math.floor(math.log(10e-6 / abs(move)) / math.log(rate)) + 1


def test_known_moves_both_ways():
    figures = whole_long.change_figures(*run(0.3, 500e-6, 40e-6, -200e-6, -30e-6))
    assert figures["levels"]["150"] == pytest.approx(0.3)
    assert figures["levels"]["40"] == pytest.approx(0.30004, abs=1e-7)
    assert figures["levels"]["back"] == pytest.approx(0.30001, abs=1e-7)
    assert figures["to_40"][0] == cycles_to(500e-6, 0.99)
    assert figures["to_40"][1] == pytest.approx(500e-6, rel=1e-6)
    assert figures["to_150"][0] == cycles_to(200e-6, 0.95)
    assert figures["to_150"][1] == pytest.approx(200e-6, rel=1e-6)
    # the first sample after each change against the last one before it
    assert figures["step_to_40"] == pytest.approx(540e-6, rel=1e-6)
    assert figures["step_to_150"] == pytest.approx(-230e-6 - 500e-6 * 0.99 ** 1499, rel=1e-6)


def test_moves_of_the_other_sign_and_order():
    # a larger move back at 150 Hz than at the change to 40 Hz, at a negative level
    figures = whole_long.change_figures(*run(-0.3, -100e-6, 0.0, 800e-6, 0.0))
    assert figures["to_40"][0] == cycles_to(100e-6, 0.99)
    assert figures["to_150"][0] == cycles_to(800e-6, 0.95)
    assert figures["to_150"][1] > figures["to_40"][1]


def test_an_unsettled_window_is_reported_as_such():
    figures = whole_long.change_figures(*run(0.3, 50e-3, 0.0, 0.0, 0.0, cycles=(300, 200, 300)))
    assert figures["to_40"][0] is None
    assert figures["to_40"][1] > 40e-3


def test_too_short_a_window_fails():
    with pytest.raises(measure.MeasureError, match="held samples after the change to 150"):
        whole_long.change_figures(*run(0.3, 0.0, 0.0, 100e-6, 0.0, cycles=(300, 1500, 20)))


def test_own_step_of_the_two_ranges():
    # the 40 Hz step settles about 3.75 times slower, as the rise times do
    fast = whole_long.own_step_cycles(0.3, 150, 3000)
    slow = whole_long.own_step_cycles(0.3, 40, 3000)
    assert 400 < fast < 700
    assert 3.5 < slow / fast < 4.1
    # a smaller step needs fewer cycles; one inside the band needs none
    assert whole_long.own_step_cycles(-1e-3, 150, 3000) < fast
    assert whole_long.own_step_cycles(5e-6, 150, 3000) == 0
    assert whole_long.own_step_cycles(0.3, 40, 1000) is None


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        whole_long.range_changes(tmp_path / "whole.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vdd\n0 x\n")
    with pytest.raises(waves.WaveError):
        whole_long.range_changes(garbled)


def test_own_step_is_not_cut_by_the_window():
    # the window after each change is shorter than the ideal 40 Hz step from zero
    figures = whole_long.change_figures(*run(0.3, 100e-6, 0.0, 100e-6, 0.0))
    assert figures["own_to_40"] == whole_long.own_step_cycles(0.3, 40, 3000) > 1500
    assert figures["own_to_150"] == whole_long.own_step_cycles(0.3, 150, 3000) > 300
