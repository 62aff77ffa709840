import numpy as np
import pytest
from scipy import signal

from balf import filter as biquad
from balf import ranges, waves

PERIOD = 1 / 32768
POINTS = 40
VDD = 1.8
STEPS = (45.3, 245.3)
CLEAR = (200.0, 203.3)
CHANGE = 201.3
END = 660.3
NAMES = ["clk", "rst_n", "range_sel", "inp0", "inn0", "inp", "inn", "outp", "outn"]


def expected_rise(range_hz):
    """10-90% rise in cycles of the biquad's step response, by interpolation between cycles."""
    numerator, denominator = biquad.transfer(range_hz)
    response = signal.lfilter(numerator, denominator, np.ones(2000))
    index = np.arange(response.size, dtype=float)
    rising = slice(0, int(np.argmax(response)))
    return float(np.interp(0.9, response[rising], index[rising]) - np.interp(0.1, response[rising], index[rising]))


def moved(cycle, start, made_by):
    """Step response of the biquad of made_by to a step at start, updated at falling clk edges."""
    numerator, denominator = biquad.transfer(made_by)
    response = signal.lfilter(numerator, denominator, np.ones(int(END) + 1))
    # the k-th update after the step lands on the k-th falling edge after it
    updates = np.floor(cycle - 0.5 - start + 1.0)
    return np.where(updates >= 1, response[np.clip(updates.astype(int), 0, response.size - 1)], 0.0)


def synthetic(made_by=(150, 40), gain=(0.98, 0.98), ranges_high=(True, False), step=0.2, kickback=0.0,
              clear=True):
    """Both steps of the bench in one run: a 150 Hz step, a reset that clears the output, a 40 Hz step."""
    time = np.arange(int(END * POINTS) + 1) * PERIOD / POINTS
    cycle = time / PERIOD
    clk_high = (cycle % 1.0) < 0.5
    first = (cycle >= STEPS[0]) & (cycle < CHANGE)
    second = cycle >= STEPS[1]
    vin = np.where(first | second, step, 0.0)
    vout = np.where(cycle < CLEAR[0], gain[0] * step * moved(cycle, STEPS[0], made_by[0]), 0.0)
    vout = vout + np.where(second, gain[1] * step * moved(cycle, STEPS[1], made_by[1]), 0.0)

    # pins: the source with a glitch at every clk edge, one way at rising edges and the other at falling
    edge = np.diff(clk_high.astype(float), prepend=float(clk_high[0]))
    glitch = kickback * np.convolve(edge, np.ones(3), mode="same")
    levels = [VDD if high else 0.0 for high in ranges_high]
    columns = {
        "clk": np.where(clk_high, VDD, 0.0),
        "rst_n": np.where((cycle >= 3.3) & ((cycle < CLEAR[0]) | (cycle >= CLEAR[1]) | (not clear)), VDD, 0.0),
        "range_sel": np.where(cycle < CHANGE, levels[0], levels[1]),
        "inp0": VDD / 2 + vin / 2,
        "inn0": VDD / 2 - vin / 2,
        "inp": VDD / 2 + vin / 2 - glitch,
        "inn": VDD / 2 - vin / 2 + glitch,
        "outp": VDD / 2 + vout / 2,
        "outn": VDD / 2 - vout / 2,
    }
    return time, columns


def write(path, time, columns, drop=()):
    names = [name for name in NAMES if name not in drop]
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments=" ", fmt="%.9e")
    return str(path)


def analyse(path):
    return ranges.analyse(waves.read(path, ranges.COLUMNS))


def check_known(figures):
    assert figures["rise_150_cycles"] == pytest.approx(expected_rise(150), rel=0.01)
    assert figures["rise_40_cycles"] == pytest.approx(expected_rise(40), rel=0.01)
    assert figures["rise_ratio"] == pytest.approx(expected_rise(40) / expected_rise(150), rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.98), abs=0.002)


def test_known_steps(tmp_path):
    check_known(analyse(write(tmp_path / "ranges.txt", *synthetic())))


def test_kickback_on_the_pins_is_not_read(tmp_path):
    time, columns = synthetic(kickback=0.3)
    assert ranges.measure.edges(time, columns["inp"] - columns["inn"], 0.1, "both").size > 100
    check_known(analyse(write(tmp_path / "ranges.txt", time, columns)))


@pytest.mark.parametrize("levels", [(False, True), (True, True), (False, False)])
def test_step_in_the_wrong_range_fails(tmp_path, capsys, levels):
    path = write(tmp_path / "ranges.txt", *synthetic(ranges_high=levels))
    assert ranges.main([path]) != 0
    assert "range_sel" in capsys.readouterr().err


def test_steps_without_a_reset_between_fail(tmp_path, capsys):
    path = write(tmp_path / "ranges.txt", *synthetic(clear=False))
    assert ranges.main([path]) != 0
    assert "one rst_n fall" in capsys.readouterr().err


def test_step_from_the_wrong_filter_fails(tmp_path, capsys):
    path = write(tmp_path / "ranges.txt", *synthetic(made_by=(150, 150)))
    assert ranges.main([path]) != 0
    assert "free response" in capsys.readouterr().err


def test_inverted_output_fails(tmp_path, capsys):
    path = write(tmp_path / "ranges.txt", *synthetic(gain=(-0.98, 0.98)))
    assert ranges.main([path]) != 0
    assert "opposes" in capsys.readouterr().err


@pytest.mark.parametrize("name", ranges.COLUMNS)
def test_missing_column_fails(tmp_path, capsys, name):
    path = write(tmp_path / "ranges.txt", *synthetic(), drop=(name,))
    assert ranges.main([path]) != 0
    assert f"missing column(s) {name}" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ranges.main([]) != 0
    assert "ranges.txt: no such file" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path / "ranges.txt", *synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ranges.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["rise_150_cycles", "rise_40_cycles", "rise_ratio", "dc_gain_db"]
