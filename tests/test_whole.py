import re
from pathlib import Path

import numpy as np
import pytest

from balf import measure, waves, whole

PERIOD = 1 / 32768
POINTS = 100
CYCLES = 480
VDD = 1.8


def level(condition):
    return np.where(condition, VDD, 0.0)


def synthetic(offset_150=-40e-6, offset_40=70e-6, with_done=True, restart=0.0):
    """A whole-bench record with known figures (see test_known_figures)."""
    time = np.arange(CYCLES * POINTS + 1) * PERIOD / POINTS
    cycle = time / PERIOD
    clk_high = (cycle % 1.0) < 0.5
    columns = {}

    columns["vdd"] = VDD * np.clip(cycle / 10, 0, 1)               # 10% at 1 cycle
    columns["clk"] = level(clk_high)
    columns["rst_n"] = level(cycle >= 12.5)
    columns["cal_req"] = level((cycle >= 159.75) & (cycle < 163.75))
    columns["done"] = level((cycle >= 244.001) & with_done)
    columns["cal"] = level((cycle < 46.5) | (cycle >= 162.5) & (cycle < 244.5))
    columns["range_sel"] = level((cycle < 360.25) | (cycle >= 440.25))

    # Held values while clk is high, something else while it is low
    held = np.select([cycle < 159.75, cycle < 244.5, cycle < 360.25],
                     [1.0e-3, 0.0, offset_150], offset_40)
    # a restart step in the untrimmed window's first 60 cycles, which its fit leaves out
    held = held + np.where((cycle > 46.5) & (cycle < 106.5), restart, 0.0)
    differential = np.where(clk_high, held, 5e-3)
    vcm = columns["vdd"] / 2
    columns["outp"] = vcm + differential / 2
    columns["outn"] = vcm - differential / 2
    columns["vcm"] = vcm
    columns["vcmi"] = np.full_like(time, 0.2)
    columns["inp"] = vcm
    columns["inn"] = vcm

    # Common modes settle at 20, 25, 30 and 35 cycles; the last one sets start-up
    columns["s1p"] = columns["s1n"] = 0.2 + np.where(cycle < 20, 0.05, 0.005)
    columns["s2p"] = columns["s2n"] = 0.2 + np.where(cycle < 25, -0.05, -0.005)
    columns["v1p"] = columns["v1n"] = vcm + np.where(cycle < 30, 0.05, 0.01)
    columns["outp"] = columns["outp"] + np.where(cycle < 35, 0.05, 0.0)
    columns["outn"] = columns["outn"] + np.where(cycle < 35, 0.05, 0.0)

    # 20 uA, plus 10 uA while clk is high
    columns["idd"] = 20e-6 + np.where(clk_high, 10e-6, 0.0)

    # Codes in half-LSB steps: code1 ends at -5, code2 at +12; changes in calibration, one before
    # reset release and one planted outside calibration at cycle 310
    for ota in (1, 2):
        for bit in range(8):
            columns[f"code{ota}_{bit}"] = np.zeros_like(time)
    columns["code1_0"] = level(cycle >= 170)
    columns["code1_2"] = level(cycle >= 180)
    columns["code1_7"] = level(cycle >= 175)
    columns["code2_2"] = level((cycle >= 5) & (cycle < 8) | (cycle >= 190))
    columns["code2_3"] = level(cycle >= 310)
    return time, columns


def write(path, time, columns, drop=()):
    names = [name for name in whole.COLUMNS if name not in drop]
    data = np.column_stack([time] + [columns[name] for name in names])
    header = " ".join(["time"] + names)
    np.savetxt(path, data, header=header, comments=" ", fmt="%.9e")
    return path


def test_known_figures(tmp_path):
    path = write(tmp_path / "whole.txt", *synthetic())
    figures = whole.analyse(waves.read(path, whole.COLUMNS))
    assert figures["offset_untrimmed_uv"] == pytest.approx(1000.0, abs=0.01)
    assert figures["offset_150_uv"] == pytest.approx(-40.0, abs=0.01)
    assert figures["offset_40_uv"] == pytest.approx(70.0, abs=0.01)
    assert figures["offset_uv"] == pytest.approx(70.0, abs=0.01)
    assert figures["cal_cycles"] == 84
    assert figures["code_changes"] == 1
    assert figures["startup_us"] == pytest.approx(34 * PERIOD * 1e6, abs=0.1)
    assert figures["supply_ua"] == pytest.approx(25.0, abs=0.05)
    assert figures["code1"] == -5
    assert figures["code2"] == 12


def test_untrimmed_fit_leaves_out_the_restart(tmp_path):
    # a 5 mV step that ends 60 cycles after cal falls is not in the fit; one that ends later is
    path = write(tmp_path / "whole.txt", *synthetic(restart=5e-3))
    figures = whole.analyse(waves.read(path, whole.COLUMNS))
    assert figures["offset_untrimmed_uv"] == pytest.approx(1000.0, abs=0.01)
    time, columns = synthetic()
    cycle = time / PERIOD
    step = np.where((cycle > 46.5) & (cycle < 120.5) & ((cycle % 1.0) < 0.5), 5e-3, 0.0)
    columns["outp"] = columns["outp"] + step / 2
    columns["outn"] = columns["outn"] - step / 2
    path = write(tmp_path / "whole.txt", time, columns)
    with pytest.raises(measure.MeasureError, match="free response"):
        whole.analyse(waves.read(path, whole.COLUMNS))


def test_offset_picks_worse_range_either_way(tmp_path):
    path = write(tmp_path / "whole.txt", *synthetic(offset_150=90e-6, offset_40=-30e-6))
    figures = whole.analyse(waves.read(path, whole.COLUMNS))
    assert figures["offset_uv"] == pytest.approx(90.0, abs=0.01)
    path = write(tmp_path / "whole.txt", *synthetic(offset_150=30e-6, offset_40=-90e-6))
    figures = whole.analyse(waves.read(path, whole.COLUMNS))
    assert figures["offset_uv"] == pytest.approx(90.0, abs=0.01)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path / "whole.txt", *synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert whole.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "cal_cycles = 84" in lines
    assert "code1 = -5" in lines
    assert any(line.startswith("offset_uv = 70.0") for line in lines)


def test_missing_done_fails(tmp_path, capsys):
    path = write(tmp_path / "whole.txt", *synthetic(with_done=False))
    assert whole.main([str(path)]) != 0
    assert "no done rise" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = write(tmp_path / "whole.txt", *synthetic(), drop=("s2n",))
    assert whole.main([str(path)]) != 0
    assert "s2n" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert whole.main([str(tmp_path / "whole.txt")]) != 0
    assert "no such file" in capsys.readouterr().err


def test_fit_cycles_are_the_deck_schedule():
    deck = (Path(__file__).parent.parent / "benches" / "whole.sp").read_text()
    schedule = dict(re.findall(r"\b(n_\w+)=([\d.]+)", re.search(r"(?m)^\.param n_rst=.*$", deck)[0]))
    assert float(schedule["n_untrimmed"]) == whole.FIT_CYCLES["untrimmed"]
    assert float(schedule["n_150"]) == whole.FIT_CYCLES[150]
    assert float(schedule["n_40"]) == whole.FIT_CYCLES[40]


def test_longer_window_keeps_the_fit(tmp_path):
    # The 150 Hz fit ends 146 cycles after the request (cycle 305.75); what follows is ignored
    time, columns = synthetic()
    cycle = time / PERIOD
    late = (cycle >= 320) & (cycle < 360.25)
    columns["outp"] = columns["outp"] + np.where(late, 250e-6, 0.0)
    columns["outn"] = columns["outn"] - np.where(late, 250e-6, 0.0)
    path = write(tmp_path / "whole.txt", time, columns)
    figures = whole.analyse(waves.read(path, whole.COLUMNS))
    assert figures["offset_150_uv"] == pytest.approx(-40.0, abs=0.01)
    found = whole.events(waves.read(path, whole.COLUMNS))
    assert measure.offset(found["held_time"], found["held"], found["range_40"]) == pytest.approx(460e-6, abs=1e-9)


def stepped(tmp_path, size, at_cycle):
    """The synthetic record with the held output stepping by size at at_cycle (40 Hz window from 360.25)."""
    time, columns = synthetic()
    cycle = time / PERIOD
    late = cycle >= at_cycle
    columns["outp"] = columns["outp"] + np.where(late, size / 2, 0.0)
    columns["outn"] = columns["outn"] - np.where(late, size / 2, 0.0)
    return write(tmp_path / "whole.txt", time, columns)


def test_step_in_40_hz_window_fails(tmp_path):
    # A 5 uV jump 40 cycles into the 40 Hz window (it ends at the range change, cycle 440.25)
    with pytest.raises(measure.MeasureError, match="free response"):
        whole.analyse(waves.read(stepped(tmp_path, -5e-6, 400.5), whole.COLUMNS))


def test_step_in_150_hz_window_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="free response"):
        whole.analyse(waves.read(stepped(tmp_path, 5e-6, 290.5), whole.COLUMNS))


@pytest.mark.xfail(strict=True, reason="listed miss: a 3 uV step in the 40 Hz window leaves under 1 uV rms, "
                                       "inside the tolerance, and moves the fit by tens of uV")
def test_small_step_in_40_hz_window_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        whole.analyse(waves.read(stepped(tmp_path, -3e-6, 400.5), whole.COLUMNS))
