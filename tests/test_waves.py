from pathlib import Path

import numpy as np
import pytest

from balf import waves

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    wave = waves.read(CASES / "clock.txt", ["clk", "outp"])
    assert wave.names == ["time", "clk", "outp", "outn"]
    # the repeated time point is kept once
    assert np.allclose(wave.time, [0, 1e-6, 2e-6, 4e-6, 5e-6])
    assert np.allclose(wave["outp"], [1.0, 1.0, 1.1, 1.2, 1.2])
    assert np.allclose(wave["CLK"], [0, 0, 1.8, 1.8, 0])


@pytest.mark.parametrize("name, message", [
    ("nothing_here.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("no_header.txt", "expected 'time'"),
    ("garbled.txt", "non-numeric"),
    ("short_row.txt", "3 fields, header has 4"),
    ("backwards.txt", "time goes backwards"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.read(CASES / name)


def test_missing_column_named():
    with pytest.raises(waves.WaveError, match="missing column.*vdd"):
        waves.read(CASES / "clock.txt", ["clk", "vdd"])
    wave = waves.read(CASES / "clock.txt")
    with pytest.raises(waves.WaveError, match="no column 'idd'"):
        wave["idd"]
