import numpy as np
import pytest
from scipy import signal

from balf import filter as biquad
from balf import ranges

PERIOD = 1 / 32768
POINTS = 40
VDD = 1.8


def expected_rise(range_hz):
    """10-90% rise in cycles of the biquad's step response, by interpolation between cycles."""
    numerator, denominator = biquad.transfer(range_hz)
    response = signal.lfilter(numerator, denominator, np.ones(2000))
    index = np.arange(response.size, dtype=float)
    rising = slice(0, int(np.argmax(response)))
    return float(np.interp(0.9, response[rising], index[rising]) - np.interp(0.1, response[rising], index[rising]))


def synthetic(range_hz=150, made_by=None, gain=0.98, step=0.2, cycles=None, range_level=None):
    """One input step at cycle 45.3; the output, made by the filter of made_by, moves at falling edges."""
    made_by = made_by or range_hz
    cycles = cycles or (200 if range_hz == 150 else 460)
    numerator, denominator = biquad.transfer(made_by)
    response = signal.lfilter(numerator, denominator, np.ones(cycles))
    time = np.arange(cycles * POINTS + 1) * PERIOD / POINTS
    cycle = time / PERIOD
    clk_high = (cycle % 1.0) < 0.5
    start = 45.3
    vin = np.where(cycle >= start, step, 0.0)
    # the k-th update after the step lands on the k-th falling edge after it
    updates = np.floor(cycle - 0.5 - start + 1.0)
    moved = np.where(updates >= 1, response[np.clip(updates.astype(int), 0, cycles - 1)], 0.0)
    vout = gain * step * moved
    if range_level is None:
        range_level = VDD if range_hz == 150 else 0.0
    columns = {
        "clk": np.where(clk_high, VDD, 0.0),
        "range_sel": np.full_like(time, range_level),
        "inp": 0.9 + vin / 2,
        "inn": 0.9 - vin / 2,
        "outp": 0.9 + vout / 2,
        "outn": 0.9 - vout / 2,
    }
    return time, columns


def write(path, time, columns, drop=()):
    names = [name for name in ranges.COLUMNS if name not in drop]
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments=" ", fmt="%.9e")
    return path


def both(tmp_path, **changes):
    first = write(tmp_path / "ranges150.txt", *synthetic(150, **changes.get("150", {})))
    second = write(tmp_path / "ranges40.txt", *synthetic(40, **changes.get("40", {})))
    return str(first), str(second)


def test_known_steps(tmp_path):
    paths = both(tmp_path)
    figures = ranges.analyse(*(ranges.waves.read(path, ranges.COLUMNS) for path in paths))
    assert figures["rise_150_cycles"] == pytest.approx(expected_rise(150), rel=0.01)
    assert figures["rise_40_cycles"] == pytest.approx(expected_rise(40), rel=0.01)
    assert figures["rise_ratio"] == pytest.approx(expected_rise(40) / expected_rise(150), rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.98), abs=0.002)


def test_runs_given_in_the_wrong_order_fail(tmp_path, capsys):
    first, second = both(tmp_path)
    assert ranges.main([second, first]) != 0
    assert "range_sel" in capsys.readouterr().err


def test_step_from_the_wrong_filter_fails(tmp_path, capsys):
    paths = both(tmp_path, **{"40": {"made_by": 150}})
    assert ranges.main(list(paths)) != 0
    assert "free response" in capsys.readouterr().err


def test_inverted_output_fails(tmp_path, capsys):
    paths = both(tmp_path, **{"150": {"gain": -0.98}})
    assert ranges.main(list(paths)) != 0
    assert "opposes" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    first = write(tmp_path / "ranges150.txt", *synthetic(150), drop=("outn",))
    second = write(tmp_path / "ranges40.txt", *synthetic(40))
    assert ranges.main([str(first), str(second)]) != 0
    assert "outn" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys, monkeypatch):
    write(tmp_path / "ranges150.txt", *synthetic(150))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ranges.main([]) != 0
    assert "ranges40.txt" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    both(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ranges.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["rise_150_cycles", "rise_40_cycles", "rise_ratio", "dc_gain_db"]
