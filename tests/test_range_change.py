"""The F2 record's range-change response (runs/f2_range_change.py)."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "f2_range_change", Path(__file__).resolve().parents[1] / "runs" / "f2_range_change.py")
range_change = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(range_change)


def test_kept_state_does_not_move():
    move, _, settled, _ = range_change.summary(0.3, 1.0)
    assert abs(move) < 1e-12 and settled == 0


def test_halved_state_dips_by_a_third():
    # V1 halved: the 40 Hz biquad dips to about two thirds of its level before it recovers
    move, cycle, settled, _ = range_change.summary(0.3, 0.5)
    assert -0.34 * 0.3 < move < -0.30 * 0.3
    assert 100 < cycle < 200 and settled > cycle


def test_move_follows_level_and_sign():
    small = range_change.summary(0.1, 0.5)[0]
    large = range_change.summary(0.2, 0.5)[0]
    assert large == pytest.approx(2 * small, rel=1e-9)
    assert range_change.summary(0.1, 1.5)[0] > 0


def test_unsettled_response_fails():
    with pytest.raises(ValueError):
        range_change.summary(30.0, 0.5)
