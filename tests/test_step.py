import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scipy import signal

from balf import blocks, deck, measure, step, waves
from balf import filter as biquad

PERIOD = 1 / 32768
POINTS = 40
VDD = 1.8
CASES = deck.ROOT / "tests" / "cases" / "deck"


def synthetic(gain=0.9, step_volts=0.2, start=45.3, cycles=200, swap=False, second_step=None, made_by=150,
              kickback=0.0):
    """A held step through the biquad of made_by, the output moving only at falling clk edges."""
    numerator, denominator = biquad.transfer(made_by)
    response = signal.lfilter(numerator, denominator, np.ones(cycles))
    time = np.arange(cycles * POINTS + 1) * PERIOD / POINTS
    cycle = time / PERIOD
    updates = np.floor(cycle - 0.5 - start + 1.0)
    moved = np.where(updates >= 1, response[np.clip(updates.astype(int), 0, cycles - 1)], 0.0)
    vin = np.where(cycle >= start, step_volts, 0.0)
    vout = gain * step_volts * moved
    if second_step is not None:
        vin = np.where(cycle >= second_step, 0.0, vin)
    sign = -1 if swap else 1
    clk_high = cycle % 1.0 < 0.5

    # pins: the source with a glitch at every clk edge, one way at rising edges and the other at falling
    edge = np.diff(clk_high.astype(float), prepend=float(clk_high[0]))
    glitch = kickback * np.convolve(edge, np.ones(3), mode="same")
    return time, {
        "clk": np.where(clk_high, VDD, 0.0),
        "range_sel": np.full_like(time, VDD),
        "inp0": VDD / 2 + vin / 2,
        "inn0": VDD / 2 - vin / 2,
        "inp": VDD / 2 + vin / 2 - glitch,
        "inn": VDD / 2 - vin / 2 + glitch,
        "outp": VDD / 2 + sign * vout / 2,
        "outn": VDD / 2 - sign * vout / 2,
    }


def rise_150():
    """10-90% rise of the 150 Hz biquad in cycles, by interpolation between cycles."""
    numerator, denominator = biquad.transfer(150)
    response = signal.lfilter(numerator, denominator, np.ones(400))
    index = np.arange(response.size, dtype=float)
    rising = slice(0, int(np.argmax(response)))
    return float(np.interp(0.9, response[rising], index[rising]) - np.interp(0.1, response[rising], index[rising]))


def write(path, time, columns):
    names = step.COLUMNS + ["inp", "inn"]
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments=" ", fmt="%.9e")
    return path


def analyse(path):
    return step.analyse(waves.read(path, step.COLUMNS))


def test_known_rise_and_gain(tmp_path):
    figures = analyse(write(tmp_path / "step.txt", *synthetic()))
    assert figures["rise_150_cycles"] == pytest.approx(rise_150(), rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.002)


def test_kickback_on_the_pins_is_not_read(tmp_path):
    time, columns = synthetic(kickback=0.3)
    assert measure.edges(time, columns["inp"] - columns["inn"], 0.1, "both").size > 100
    figures = analyse(write(tmp_path / "step.txt", time, columns))
    assert figures["rise_150_cycles"] == pytest.approx(rise_150(), rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.002)


def test_missing_source_column_fails(tmp_path):
    time, columns = synthetic()
    names = [name for name in step.COLUMNS if name != "inn0"] + ["inp", "inn"]
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header=" ".join(["time"] + names), comments=" ", fmt="%.9e")
    with pytest.raises(waves.WaveError, match="inn0"):
        analyse(path)


def test_unity_gain(tmp_path):
    figures = analyse(write(tmp_path / "step.txt", *synthetic(gain=1.0)))
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=0.002)


def test_step_of_the_40_hz_filter_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="free response"):
        analyse(write(tmp_path / "step.txt", *synthetic(made_by=40, cycles=460)))


def test_inverted_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="opposes"):
        analyse(write(tmp_path / "step.txt", *synthetic(swap=True)))


def test_two_steps_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="one input step, found 2"):
        analyse(write(tmp_path / "step.txt", *synthetic(second_step=150.3)))


def fake_ngspice(folder, script):
    tools = folder / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    return f"{tools}{os.pathsep}{os.environ['PATH']}"


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setattr(step, "DECK", CASES / "top.sp")
    return run


MODEL_PARAMETERS = Path(__file__).parent / "cases" / "model" / "parameters.txt"


def test_main_prints_figures(tmp_path, signoff, monkeypatch, capsys):
    wave = write(tmp_path / "wave.txt", *synthetic())
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"cp {wave} step.txt"))
    # the model's block runs need the kit; the typed-in parameters stand in for them
    monkeypatch.setattr(blocks, "parameters", lambda *arguments, **options: blocks.read(MODEL_PARAMETERS))
    assert step.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["rise_150_cycles", "dc_gain_db", "model_rise_150_cycles", "rise_error_pct"]
    assert float(figures["rise_error_pct"]) == pytest.approx(
        100 * abs(float(figures["model_rise_150_cycles"]) / float(figures["rise_150_cycles"]) - 1), abs=1e-3)
    assert (signoff / "step.sp").read_text().startswith("deck test: top\n")
    assert (signoff / "cosim.vvp").is_symlink()


def test_rise_error_is_a_magnitude():
    assert step.rise_error_pct(77.0, 74.0) == pytest.approx(4.054, abs=1e-3)
    assert step.rise_error_pct(71.0, 74.0) == pytest.approx(4.054, abs=1e-3)
    assert step.rise_error_pct(74.0, 74.0) == 0.0


def test_model_rise_of_the_typed_in_corner(tmp_path):
    from balf import model
    rise = step.model_rise(model.build(tmp_path), MODEL_PARAMETERS, tmp_path)
    # the difference equations give 74.7 cycles; a gain of 4000 hardly moves it
    assert rise == pytest.approx(74.75, abs=0.1)


def test_main_fails_on_ngspice_error(tmp_path, signoff, monkeypatch, capsys):
    wave = write(tmp_path / "wave.txt", *synthetic())
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"cp {wave} step.txt\necho 'Error: unknown subckt' >&2"))
    assert step.main() != 0
    assert "ngspice failed" in capsys.readouterr().err
    assert "unknown subckt" in (signoff / "step.log").read_text()


def test_main_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "balf.step"], cwd=deck.ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
    assert done.stdout == ""
