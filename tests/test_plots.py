import numpy as np
import pytest
from scipy import signal

from balf import plots
from balf import filter as biquad


def step_samples(range_hz, size=0.2, before=40, after=300, offset=1e-3):
    numerator, denominator = biquad.transfer(range_hz)
    drive = np.zeros(before + after)
    drive[before + 1:] = size
    return signal.lfilter(numerator, denominator, drive) + offset, before


@pytest.mark.parametrize("range_hz", [150, 40])
def test_fit_recovers_the_difference_equations(range_hz):
    held, index = step_samples(range_hz)
    b, a1, a2 = plots.two_pole_fit(held, index, 0.2)
    numerator, denominator = biquad.transfer(range_hz)
    assert (b, a1, a2) == pytest.approx((numerator[1], denominator[1], denominator[2]), rel=1e-6)


def test_fitted_magnitude_is_3_db_down_near_150_hz():
    held, index = step_samples(150)
    fit = plots.two_pole_fit(held, index, 0.2)
    assert 20 * np.log10(plots.fitted_magnitude(fit, 149.9)) == pytest.approx(-3.01, abs=0.02)
    assert plots.fitted_magnitude(fit, 0.0) == pytest.approx(1.0)


def test_fit_sees_a_step_half_the_size():
    held, index = step_samples(150, size=0.1)
    b, _, _ = plots.two_pole_fit(held, index, 0.2)
    assert b == pytest.approx(biquad.transfer(150)[0][1] / 2, rel=1e-6)


def test_fit_needs_samples_after_the_step():
    held, index = step_samples(150, after=10)
    with pytest.raises(plots.PlotError, match="held samples after the step"):
        plots.two_pole_fit(held, index, 0.2)


def test_fit_of_a_flat_record_fails():
    with pytest.raises(plots.PlotError):
        plots.two_pole_fit(np.zeros(200), 40, 0.2)


def test_fitted_f3db_of_the_difference_equations():
    for range_hz, expected in ((150, 149.91), (40, 39.975)):
        held, index = step_samples(range_hz, after=1500)
        assert plots.fitted_f3db(plots.two_pole_fit(held, index, 0.2)) == pytest.approx(expected, abs=0.01)


def test_fitted_f3db_ignores_the_gain_and_follows_the_poles():
    numerator, denominator = biquad.transfer(150)
    slower = (numerator[1] / 4, denominator[1], denominator[2])
    assert plots.fitted_f3db(slower) == pytest.approx(149.91, abs=0.01)
    assert plots.fitted_f3db((1.0, -1.5, 0.5625)) != pytest.approx(149.91, abs=1.0)
