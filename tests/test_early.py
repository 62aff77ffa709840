import numpy as np
import pytest

from balf import early, waves
from balf import filter as biquad

PERIOD = 1 / 32768
POINTS = 100
CYCLES = 190
VDD = 1.8


def level(condition):
    return np.where(condition, VDD, 0.0)


def synthetic(offset=-150e-6, request_cycle=3.9, with_done=True, transient=100e-6):
    """An early-request record: done 118 cycles after the request, then a known settling offset."""
    time = np.arange(CYCLES * POINTS + 1) * PERIOD / POINTS
    cycle = time / PERIOD
    clk_high = (cycle % 1.0) < 0.5
    columns = {"vdd": VDD * np.clip(cycle / 0.6, 0, 1), "clk": level(clk_high)}
    columns["rst_n"] = level(cycle >= 3.9)
    columns["cal_req"] = level(cycle >= request_cycle)
    columns["done"] = level((cycle >= 122.001) & with_done)
    columns["cal"] = level(cycle < 122.5)

    # After cal falls: the offset plus the 150 Hz biquad's own free response, sampled a cycle apart
    pole = max(biquad.poles(150), key=lambda p: p.imag)
    steps = np.floor(cycle - 122.5)
    free = np.where(steps >= 0, transient * np.real(pole ** np.maximum(steps, 0)), 0.0)
    held = np.where(cycle < 122.5, 0.0, offset + free)
    differential = np.where(clk_high, held, 5e-3)
    columns["outp"] = 0.9 + differential / 2
    columns["outn"] = 0.9 - differential / 2
    for ota in (1, 2):
        for bit in range(8):
            columns[f"code{ota}_{bit}"] = np.zeros_like(time)
    columns["code1_1"] = level(cycle >= 60)
    columns["code2_7"] = level(cycle >= 50)
    columns["code2_0"] = level(cycle >= 70)
    return time, columns


def write(path, time, columns, drop=()):
    names = [name for name in early.COLUMNS if name not in drop]
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments=" ", fmt="%.12e")
    return path


def test_known_figures(tmp_path):
    path = write(tmp_path / "early.txt", *synthetic())
    figures = early.analyse(waves.read(path, early.COLUMNS))
    assert figures["done_cycles"] == 118
    assert figures["offset_150_uv"] == pytest.approx(-150.0, abs=0.5)
    assert figures["offset_uv"] == pytest.approx(150.0, abs=0.5)
    assert figures["code1"] == 2
    assert figures["code2"] == -1


def test_large_transient_fails(tmp_path, capsys):
    # 2 mV of transient over the 64 cycles after done leaves the offset 40 uV uncertain
    path = write(tmp_path / "early.txt", *synthetic(transient=2e-3))
    assert early.main([str(path)]) != 0
    assert "too short for its transient" in capsys.readouterr().err


def test_late_request_is_refused(tmp_path, capsys):
    path = write(tmp_path / "early.txt", *synthetic(request_cycle=10.2))
    assert early.main([str(path)]) != 0
    assert "reset release" in capsys.readouterr().err


def test_missing_done_fails(tmp_path, capsys):
    path = write(tmp_path / "early.txt", *synthetic(with_done=False))
    assert early.main([str(path)]) != 0
    assert "no done rise" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = write(tmp_path / "early.txt", *synthetic(), drop=("cal",))
    assert early.main([str(path)]) != 0
    assert "cal" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "early.txt"
    path.write_text("time vdd clk\n0 1.8 x\n")
    assert early.main([str(path)]) != 0
