import numpy as np
import pytest
from scipy.optimize import brentq

from balf import measure

PERIOD = 1 / 32768


def clock(cycles, points=40, delay=0.0, high=1.8):
    """Square clock rising at delay + k T and falling half a period later."""
    time = np.arange(cycles * points + 1) * PERIOD / points
    phase = ((time - delay) / PERIOD) % 1.0
    return time, np.where(phase < 0.5, high, 0.0)


def test_edges_known_clock():
    time, clk = clock(10, delay=PERIOD / 4)
    rising = measure.edges(time, clk, 0.9, "rise")
    falling = measure.edges(time, clk, 0.9, "fall")
    step = PERIOD / 40
    # sampled square wave: each crossing sits half a sample before the edge
    assert np.allclose(rising[:3], PERIOD / 4 + np.arange(3) * PERIOD - step / 2, atol=1e-12)
    assert np.allclose(falling[:3], 3 * PERIOD / 4 + np.arange(3) * PERIOD - step / 2, atol=1e-12)
    assert measure.clock_period(time, clk, 0.9) == pytest.approx(PERIOD)
    assert measure.edges(time, clk, 0.9, "both").size == rising.size + falling.size


def test_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.edges(time, signal, 0.25, "rise") == pytest.approx([0.25])
    assert measure.edges(time, signal, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        measure.edges(time, signal, 0.25, "up")


def test_held_samples_take_clock_high_value():
    time, clk = clock(20, points=400)
    # the output is correct while clk is high and wrong while it is low
    value = np.where(clk > 0.9, 1e-3, 5e-3)
    held_time, held = measure.held_samples(time, clk, value, 0.9)
    assert held.size == 20
    assert np.allclose(held, 1e-3)
    assert np.allclose(np.diff(held_time), PERIOD)


def test_offset_uses_last_samples_before_event():
    times = np.arange(40) * PERIOD
    values = np.where(np.arange(40) < 20, -1.0, 2.0)
    assert measure.offset(times, values, times[36] + 1e-9, 16) == pytest.approx(2.0)
    assert measure.offset(times, values, times[28] + 1e-9, 16) == pytest.approx((7 * -1 + 9 * 2) / 16)
    with pytest.raises(measure.MeasureError, match="only 5 held samples"):
        measure.offset(times, values, times[4] + 1e-9, 16)


def test_rise_time_first_order():
    tau = 1e-3
    time = np.linspace(0, 20e-3, 20001)
    start = 2e-3
    response = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    assert measure.rise_time(time, response, start) == pytest.approx(tau * np.log(9), rel=1e-3)
    # a falling step from 2 V to 1 V has the same rise time
    falling = 2.0 - response
    assert measure.rise_time(time, falling, start, final=1.0) == pytest.approx(tau * np.log(9), rel=1e-3)


def test_rise_time_second_order():
    tau = 0.5e-3
    gain = 0.98

    def step(t):
        return gain * (1 - (1 + t / tau) * np.exp(-t / tau))

    t10 = brentq(lambda t: step(t) - 0.1 * gain, 0, 20 * tau)
    t90 = brentq(lambda t: step(t) - 0.9 * gain, 0, 20 * tau)
    time = np.linspace(0, 30 * tau, 30001)
    response = step(time)
    assert measure.rise_time(time, response, 0.0, final=gain) == pytest.approx(t90 - t10, rel=1e-3)
    assert t90 - t10 == pytest.approx(3.3579 * tau, rel=1e-3)


def test_rise_time_needs_a_step():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.rise_time(time, np.ones(11), 0.2)
    with pytest.raises(measure.MeasureError, match="90% crossing"):
        measure.rise_time(time, np.minimum(time, 0.5), 0.0, final=1.0)


def test_dc_gain_db():
    assert measure.dc_gain_db(0.5, 0.5) == pytest.approx(0.0)
    assert measure.dc_gain_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)
    assert measure.dc_gain_db(-0.49, -0.5) == pytest.approx(-0.1755, abs=1e-4)
    with pytest.raises(measure.MeasureError, match="opposes"):
        measure.dc_gain_db(-0.5, 0.5)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.dc_gain_db(0.5, 0.0)


def test_mean_over_weights_by_time():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.mean_over(time, values, 0.0, 4.0) == pytest.approx((0 + 2 + 2) / 4)
    assert measure.mean_over(time, values, 3.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.mean_over(time, values, 3.0, 5.0)


def test_cycles_between_counts_latency():
    time, clk = clock(200, points=20)
    rising = measure.edges(time, clk, 0.9, "rise")
    request = rising[10] - PERIOD / 2
    done = rising[94] + 5e-9
    assert measure.cycles_between(time, clk, 0.9, request, done) == 84
    # a request just after edge 10 is seen at edge 11
    assert measure.cycles_between(time, clk, 0.9, rising[10] + 1e-9, done) == 83
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(time, clk, 0.9, done, request)


def test_count_changes_only_with_gate_low():
    time = np.arange(100.0)
    gate = np.where((time >= 20) & (time < 40), 1.8, 0.0)
    bit_a = np.where(time >= 25, 1.8, 0.0)                      # inside the gate
    bit_b = np.where((time >= 50) & (time < 60), 1.8, 0.0)      # two changes outside
    bit_c = np.where(time >= 5, 1.8, 0.0)                       # before the start
    assert measure.count_changes(time, [bit_a, bit_b, bit_c], gate, 0.9, after=10) == 2
    assert measure.count_changes(time, [bit_a, bit_b, bit_c], gate, 0.9) == 3
    assert measure.count_changes(time, [bit_a], np.zeros(100), 0.9) == 1


def test_settling_time():
    time = np.arange(100.0)
    first = np.abs(time - 30) > 5          # fails from 25 to 35
    second = time >= 40                    # holds from 40
    assert measure.settling_time(time, [first, second], 0, 99) == 40.0
    assert measure.settling_time(time, first, 0, 99) == 36.0
    assert measure.settling_time(time, first, 50, 99) == 50.0
    with pytest.raises(measure.MeasureError, match="do not hold"):
        measure.settling_time(time, first, 0, 30)


def _settling(range_hz, start, final, cycles):
    """Held output of the biquad moving from start to final with its own dynamics."""
    from scipy import signal

    from balf import filter as biquad
    numerator, denominator = biquad.transfer(range_hz)
    response = signal.lfilter(numerator, denominator, np.ones(cycles))
    return start + (final - start) * response


def test_settled_value_from_transient():
    from balf import filter as biquad
    for range_hz in (150, 40):
        held = _settling(range_hz, 150e-6, -60e-6, 140)
        times = np.arange(held.size, dtype=float)
        # poles known exactly, so the pole check is off
        value, residual = measure.settled_value(times, held, -1, held.size, biquad.poles(range_hz), pole_error=0)
        assert value == pytest.approx(-60e-6, abs=0.05e-6)
        assert residual < 1e-9
        # the 210 uV step moves the 40 Hz fit by 5.6 uV for poles 3% off
        if range_hz == 40:
            with pytest.raises(measure.MeasureError, match="too short"):
                measure.settled_value(times, held, -1, held.size, biquad.poles(range_hz))


def test_settled_value_catches_wrong_range():
    from balf import filter as biquad
    held = _settling(40, 150e-6, -60e-6, 140)
    times = np.arange(held.size, dtype=float)
    with pytest.raises(measure.MeasureError, match="free response"):
        measure.settled_value(times, held, -1, held.size, biquad.poles(150))


def _free_response(range_hz, final, amplitude, phase, cycles, pole_error):
    """Constant plus a free response whose poles are pole_error off the design's, both log parts."""
    from balf import filter as biquad
    pole = complex(max(biquad.poles(range_hz), key=lambda p: (p.imag, abs(p))))
    shifted = np.exp(np.log(pole) * (1 + pole_error))
    return final + amplitude * np.real(np.exp(1j * phase) * shifted ** np.arange(cycles))


@pytest.mark.parametrize("range_hz, cycles", [(150, 65), (40, 135)])
@pytest.mark.parametrize("pole_error", [0.03, -0.03])
def test_settled_value_with_poles_off(range_hz, cycles, pole_error):
    # With the design poles held, a pole 3% off moves the value by about 2% of the transient
    # (6 to 9 uV for 300 uV) and leaves a residual below 0.1 uV, so no residual check sees it,
    # and a fit of the poles themselves wanders on the circuit's 62-cycle windows. So the fit
    # must raise where a 3% pole error could move it by more than 3 uV, and otherwise come
    # within that of the right value. The windows are as long as the whole bench's.
    from balf import filter as biquad
    times = np.arange(cycles, dtype=float)
    for phase in np.linspace(0, 2 * np.pi, 7, endpoint=False):
        held = _free_response(range_hz, -60e-6, 60e-6, phase, cycles, pole_error)
        value, residual = measure.settled_value(times, held, -1, cycles, biquad.poles(range_hz))
        assert value == pytest.approx(-60e-6, abs=3e-6)
        assert residual < 0.1e-6

        held = _free_response(range_hz, -60e-6, 300e-6, phase, cycles, pole_error)
        with pytest.raises(measure.MeasureError, match="too short for its transient"):
            measure.settled_value(times, held, -1, cycles, biquad.poles(range_hz))


def test_settled_value_pole_check_scales_with_the_value():
    # 5% of a 2 mV value allows what 3 uV does not
    from balf import filter as biquad
    held = _free_response(150, 2e-3, 300e-6, 1.0, 65, 0.03)
    value, _ = measure.settled_value(np.arange(65.0), held, -1, 65, biquad.poles(150), relative=0.05)
    assert value == pytest.approx(2e-3, abs=10e-6)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.settled_value(np.arange(65.0), held, -1, 65, biquad.poles(150), relative=0.001)


def test_settled_value_needs_a_window():
    from balf import filter as biquad
    times = np.arange(20, dtype=float)
    with pytest.raises(measure.MeasureError, match="held samples"):
        measure.settled_value(times, np.zeros(20), 10, 14, biquad.poles(150))


def test_supply_level_is_the_settled_supply():
    time = np.linspace(0, 1e-3, 1001)
    vdd = np.clip(time / 1e-4, 0, 1) * 1.62
    assert measure.supply_level(time, vdd) == pytest.approx(1.62)


def test_supply_that_never_rises_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError, match="supply settles"):
        measure.supply_level(time, np.zeros_like(time))
