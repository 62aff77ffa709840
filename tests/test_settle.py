import numpy as np
import pytest
from scipy import signal

from balf import filter as biquad
from balf import measure, settle, waves, whole

PERIOD = 1 / 32768
POINTS = 20
CYCLES = 965
VDD = 1.8


def level(condition):
    return np.where(condition, VDD, 0.0)


def long_record(path, range_40=480.25, filter_step=False, restart_40=False):
    """A whole-bench record with long windows and known settling (see test_known_settling)."""
    time = np.arange(CYCLES * POINTS + 1) * PERIOD / POINTS
    cycle = time / PERIOD
    clk_high = (cycle % 1.0) < 0.5
    columns = {name: np.zeros_like(time) for name in whole.COLUMNS}
    columns["vdd"] = VDD * np.clip(cycle, 0, 1)
    columns["clk"] = level(clk_high)
    columns["rst_n"] = level(cycle >= 3.5)
    # the untrimmed window runs 90 cycles, so whole's fit from its 64th held sample has enough
    columns["cal_req"] = level(cycle >= 130.25)
    columns["done"] = level(cycle >= 215.001)
    columns["cal"] = level((cycle < 40.5) | (cycle >= 132.5) & (cycle < 215.5))
    columns["range_sel"] = level((cycle < range_40) | (cycle >= 960.25))

    # After the restart -40 uV plus 30 uV * 0.95^m, after the range change 55 uV plus 20 uV * 0.98^m
    after_done = np.floor(cycle - 215.5)
    after_range = np.floor(cycle - range_40)
    held = np.select([cycle < 130.25, cycle < 215.5, cycle < range_40],
                     [1e-3, 0.0, -40e-6 + 30e-6 * 0.95 ** np.maximum(after_done, 0)],
                     55e-6 + 20e-6 * 0.98 ** np.maximum(after_range, 0))
    if restart_40:
        # range_sel falls during calibration: 55 uV minus 30 uV * 0.95^m from the restart
        held = np.where(cycle >= 215.5, 55e-6 - 30e-6 * 0.95 ** np.maximum(after_done, 0), held)
    if filter_step:
        # the biquad's own step from zero to -40 uV after the restart, and 55 uV flat at 40 Hz
        numerator, denominator = biquad.transfer(150)
        response = signal.lfilter(numerator, denominator, np.ones(CYCLES))
        restarted = (cycle >= 215.5) & (cycle < range_40)
        held = np.where(restarted, -40e-6 * response[np.maximum(after_done, 0).astype(int)], held)
        held = np.where(cycle >= range_40, 55e-6, held)
    differential = np.where(clk_high, held, 5e-3)
    columns["vcm"] = columns["vdd"] / 2
    columns["outp"] = columns["vcm"] + differential / 2
    columns["outn"] = columns["vcm"] - differential / 2
    data = np.column_stack([time] + [columns[name] for name in whole.COLUMNS])
    np.savetxt(path, data, header=" ".join(["time"] + whole.COLUMNS), comments=" ", fmt="%.12e")
    return path


def test_settling_counts_to_the_last_sample_outside():
    times = np.arange(40.0)
    deviation = 50e-6 * 0.8 ** times
    deviation[12] = -11e-6
    count, largest = settle.settling(times, deviation, -0.5, 40)
    assert count == 13
    assert largest == pytest.approx(50e-6)
    # counted from a later start, in held samples after it
    assert settle.settling(times, deviation, 9.5, 40)[0] == 3
    assert settle.settling(times, np.zeros(40), -0.5, 40) == (0, 0.0)


def test_settling_that_never_ends_fails():
    times = np.arange(40.0)
    with pytest.raises(measure.MeasureError, match="end of its window"):
        settle.settling(times, np.full(40, 12e-6), -0.5, 40)
    with pytest.raises(measure.MeasureError, match="no held samples"):
        settle.settling(times, np.zeros(40), 50, 60)


def test_known_settling(tmp_path):
    figures = settle.analyse(long_record(tmp_path / "whole.txt"), settling_only=True)
    rows = figures["rows"]
    assert rows["untrimmed"] is None
    assert rows[150]["settled"] == pytest.approx(-40e-6, abs=1e-9)
    assert rows[40]["settled"] == pytest.approx(55e-6, abs=0.01e-6)
    # the held sample at 215.5 is still the short's zero, then 30 uV * 0.95^m is above 10 uV up to m = 21
    assert figures["done"] == (23, pytest.approx(40e-6, abs=0.01e-6))
    # 20 uV * 0.98^m is above 10 uV up to m = 34
    assert figures["range"] == (35, pytest.approx(20e-6, abs=0.01e-6))
    assert figures["cal_cycles"] == 84
    # the ideal step starts from zero, so its largest deviation is the settled value
    assert figures["own"][1] == pytest.approx(40e-6, abs=0.01e-6)


def test_fitted_beside_settled(tmp_path):
    figures = settle.analyse(long_record(tmp_path / "whole.txt", filter_step=True))
    for name, value in ((150, -40e-6), (40, 55e-6)):
        row = figures["rows"][name]
        assert row["fitted"] == pytest.approx(value, abs=0.01e-6)
        assert row["settled"] == pytest.approx(value, abs=0.2e-6)
        assert row["residual"] < 0.01e-6
    # a 40 uV step moves the 48-cycle fit by a few percent of itself for poles 3% off
    assert 0.2e-6 < figures["rows"][150]["moved"] < 2e-6
    # the record is the own step itself
    assert figures["done"][0] == figures["own"][0]


def test_restart_into_40_hz(tmp_path):
    path = long_record(tmp_path / "whole.txt", range_40=180.25, restart_40=True)
    figures = settle.analyse(path, settling_only=True)
    assert figures["restart_range"] == 40
    assert figures["rows"][150] is None and figures["range"] is None
    assert figures["rows"][40]["settled"] == pytest.approx(55e-6, abs=0.01e-6)
    # the short's zero is 55 uV off, then 30 uV * 0.95^m is above 10 uV up to m = 21
    assert figures["done"] == (23, pytest.approx(55e-6, abs=0.01e-6))
    # the 40 Hz step from zero is slower than the 150 Hz one
    assert figures["own"][1] == pytest.approx(55e-6, abs=0.01e-6)
    assert figures["own"][0] > settle.analyse(long_record(tmp_path / "at150.txt", filter_step=True))["own"][0]
    # the fits of CI's windows have no meaning here
    with pytest.raises(measure.MeasureError, match="settling run"):
        settle.analyse(path)
    # a 150 Hz restart is labelled as such
    assert settle.analyse(long_record(tmp_path / "long.txt"), settling_only=True)["restart_range"] == 150


def test_short_run_is_refused(tmp_path):
    # the range changes 136 cycles after the request, before CI's 150 Hz window ends
    path = long_record(tmp_path / "whole.txt", range_40=266.25)
    with pytest.raises(measure.MeasureError, match="not a long run"):
        settle.analyse(path, settling_only=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        settle.analyse(tmp_path / "whole.txt")


def test_whole_refuses_a_range_change_during_calibration(tmp_path):
    path = long_record(tmp_path / "whole.txt", range_40=180.25, restart_40=True)
    with pytest.raises(measure.MeasureError, match="during calibration"):
        whole.analyse(waves.read(path, whole.COLUMNS))


def test_settling_run_may_end_outside_the_band():
    times = np.arange(40.0)
    deviation = np.where(times < 10, 50e-6, 0.0)
    deviation[-2:] = 4e-6, 12e-6
    assert settle.settling_in_window(times, deviation, -0.5, 40) == (None, 50e-6, pytest.approx(8e-6))
    # inside the band at the end it counts as settling does
    deviation[-2:] = 0.0
    assert settle.settling_in_window(times, deviation, -0.5, 40) == (10, 50e-6)

