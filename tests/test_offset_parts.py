"""OTA1's trim residual from V1 at the strobes (runs/offset_parts.py)."""

import importlib.util
from pathlib import Path

import pytest

from balf import measure

SPEC = importlib.util.spec_from_file_location(
    "offset_parts", Path(__file__).resolve().parents[1] / "runs" / "offset_parts.py")
offset_parts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_parts)


def test_signed_code():
    # half bit and mag0 set: 1 + 2 half-LSB steps
    assert offset_parts.signed_code([1, 1, 0, 0, 0, 0, 0, 0]) == 3
    assert offset_parts.signed_code([1, 1, 0, 0, 0, 0, 0, 1]) == -3
    # mag5 alone is 64 half-LSB steps; the quarter cell adds half a step in the code's direction
    assert offset_parts.signed_code([0, 0, 0, 0, 0, 0, 1, 1], quarter=True) == -64.5
    assert offset_parts.signed_code([0] * 8, quarter=True) == 0.5


def search(null, per_code=0.03, start_codes=(0, -64, -32, -16, -8, -4, -6, -7)):
    """Strobes of a search whose V1 is per_code (V) times the distance to null, clipped at 1 V."""
    codes = list(start_codes) + [start_codes[-1] - 0.5]
    return [(0.0, max(-1.0, min(1.0, per_code * (code - null))), code) for code in codes]


def test_null_code_of_a_known_line():
    null, slope = offset_parts.null_code(search(-6.6))
    assert null == pytest.approx(-6.6, abs=1e-9)
    assert slope == pytest.approx(0.03, rel=1e-9)
    # the clipped strobes are left out, so a steeper line gives the same null
    assert offset_parts.null_code(search(-6.6, per_code=0.1))[0] == pytest.approx(-6.6, abs=1e-9)


def test_null_code_from_the_pair_around_zero():
    # a compressed far strobe would bend a line through all of them
    points = [(0.0, 0.018, -3.0), (0.0, -0.012, -3.5), (0.0, -0.2, -6.0)]
    null, slope = offset_parts.null_code(points)
    assert null == pytest.approx(-3.3, abs=1e-9)
    assert slope == pytest.approx(0.06, rel=1e-9)
    # no pair around zero: the two nearest are extrapolated
    null, _ = offset_parts.null_code([(0.0, 0.03, -2.0), (0.0, 0.06, -1.5), (0.0, 0.25, 2.0)])
    assert null == pytest.approx(-2.5, abs=1e-9)


def test_null_code_fails_on_too_few_points_or_a_falling_line():
    with pytest.raises(measure.MeasureError, match="need 2"):
        offset_parts.null_code(search(-6.6, per_code=5.0))
    falling = [(time, -value, code) for time, value, code in search(-6.6)]
    with pytest.raises(measure.MeasureError, match="falls"):
        offset_parts.null_code(falling)


def test_parts_of_known_offsets():
    # final code one third of a half-LSB step above the null: OTA1 gives 2 x 18.5 uV at a 111 uV LSB
    trim, rest = offset_parts.parts({150: 100e-6, 40: -20e-6}, -6, -19 / 3, 111e-6)
    assert trim == pytest.approx(37e-6, rel=1e-9)
    assert rest == {150: pytest.approx(63e-6, rel=1e-9), 40: pytest.approx(-57e-6, rel=1e-9)}
    trim, _ = offset_parts.parts({150: 0.0, 40: 0.0}, -7, -19 / 3, 111e-6)
    assert trim == pytest.approx(-74e-6, rel=1e-9)


def test_step_for_each_corner():
    steps = offset_parts.parse_steps(["tt=111", "ss_cold=104"])
    assert offset_parts.lsb_for("ss_cold_sample_2", steps) == pytest.approx(104e-6)
    assert offset_parts.lsb_for("tt_sample_10", steps) == pytest.approx(111e-6)
    assert offset_parts.lsb_for("tt", steps) == pytest.approx(111e-6)
    with pytest.raises(measure.MeasureError, match="ff_hot_sample_1"):
        offset_parts.lsb_for("ff_hot_sample_1", steps)
    # one step for every run
    assert offset_parts.lsb_for("ff_hot_sample_1", offset_parts.parse_steps(["121"])) == pytest.approx(121e-6)


def test_garbled_or_mixed_steps_fail():
    with pytest.raises(measure.MeasureError, match="not a number"):
        offset_parts.parse_steps(["tt=abc"])
    with pytest.raises(measure.MeasureError, match="not both"):
        offset_parts.parse_steps(["111", "tt=111"])
