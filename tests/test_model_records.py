import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))

import model_records  # noqa: E402
from balf import model  # noqa: E402


def test_folded_gain_of_a_known_tone():
    steps = np.arange(32768)
    record = 0.099 * np.sin(2 * np.pi * 50 * steps / model.FS + 0.4)
    assert model_records.folded_gain(record, np.zeros(10), 32818.0, 0.1) == pytest.approx(0.99, abs=1e-6)
    assert model_records.folded_gain(record, np.zeros(10), 32768.0 - 50, 0.1) == pytest.approx(0.99, abs=1e-6)
    assert model_records.folded_gain(record / 2, np.zeros(10), 32818.0, 0.1) == pytest.approx(0.495, abs=1e-6)


def test_folded_gain_at_fs_is_the_dc_shift():
    assert model_records.folded_gain(np.full(100, 3e-3), np.full(10, 1e-3), 32768.0, 0.1) == pytest.approx(0.02)
    assert model_records.folded_gain(np.full(100, 1e-3), np.full(10, 3e-3), 32768.0, 0.1) == pytest.approx(-0.02)


def test_folded_gain_needs_whole_periods():
    with pytest.raises(model.ModelError, match="whole number of periods"):
        model_records.folded_gain(np.zeros(1000), np.zeros(10), 32818.0, 0.1)
