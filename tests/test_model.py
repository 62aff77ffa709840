import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from balf import model
from balf import filter as biquad

CASES = Path(__file__).parent / "cases" / "model"
PARAMETERS = CASES / "parameters.txt"

# model against the difference equations: the typed-in OTA has a gain of 4000, which
# moves the response by 0.08% of its peak
TOLERANCE = 5e-3


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def ideal(range_hz, length):
    numerator, denominator = biquad.transfer(range_hz)
    pulse = np.zeros(length)
    pulse[0] = 1.0
    return signal.lfilter(numerator, denominator, pulse)


def error_against_ideal(response, range_hz):
    expected = ideal(range_hz, response.size)
    return np.max(np.abs(response - expected)) / np.max(np.abs(expected))


def with_value(tmp_path, key, value):
    lines = [f"{key} {value}" if line.split()[:1] == [key] else line
             for line in PARAMETERS.read_text().split("\n")]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines))
    return path


# difference equations

@pytest.mark.parametrize("range_hz", [150, 40])
def test_model_follows_difference_equations(vvp, tmp_path, range_hz):
    response = model.pulse_response(vvp, PARAMETERS, tmp_path, range_hz)
    assert error_against_ideal(response, range_hz) < TOLERANCE


def test_doubled_c1_is_seen(vvp, tmp_path):
    parameters = with_value(tmp_path, "units_c1_150", 30)
    response = model.pulse_response(vvp, parameters, tmp_path, 150)
    assert error_against_ideal(response, 150) > 10 * TOLERANCE


def test_swapped_phase_is_seen(tmp_path):
    # C4 taking V1 before integrator 1 has moved, as if it sampled in p1
    source = (Path(model.SOURCES[1])).read_text()
    line = "    taken = -out[1] + ktc(c4);\n"
    assert line in source
    swapped = source.replace(line, "").replace("    // integrator 1: V1 += K1 Vin - K5 Vout\n",
                                               line + "    // integrator 1: V1 += K1 Vin - K5 Vout\n")
    copy = tmp_path / "balf_model.sv"
    copy.write_text(swapped)
    vvp = model.build(tmp_path, [model.SOURCES[0], copy, model.SOURCES[2]])
    response = model.pulse_response(vvp, PARAMETERS, tmp_path, 150)
    assert error_against_ideal(response, 150) > 10 * TOLERANCE


def test_figures_of_the_typed_in_corner(vvp, tmp_path):
    results = model.figures(vvp, PARAMETERS, tmp_path)
    assert results["f3db_150_hz"] == pytest.approx(149.9, abs=0.5)
    assert results["f3db_40_hz"] == pytest.approx(39.97, abs=0.2)
    assert results["shape_db"] < 0.2
    assert -120 < results["thd_db"] < -60


def test_range_change_keeps_the_output(vvp, tmp_path):
    # the CA bank joins carrying V1's charge, so a DC level stays within the finite gain's
    # error; a bank that joined empty would halve V1 and move 0.3 V by about 0.1 V
    rows = model.schedule(4000, 0.3, 1)
    rows[1500:2800, 1] = 0
    result = model.simulate(vvp, PARAMETERS, rows, tmp_path, "range", quiet=True)
    vout = result["vout"]
    assert vout[1490] == pytest.approx(0.3, abs=1e-3)
    assert np.max(np.abs(vout[1490:] - vout[1490])) < 1e-4


def test_codes_are_printed_in_half_lsbs(vvp, tmp_path):
    # 1.23 mV is 22.3 half LSBs of the typed-in DAC and cancelled with the sign bit set;
    # -0.57 mV is 10.3 half LSBs
    result = model.simulate(vvp, PARAMETERS, model.schedule(150), tmp_path, "codes", quiet=True,
                            offsets=(1.23e-3, -0.57e-3))
    model.calibrated_at(result, 149)
    assert result["code1_half_lsb"][-1] == -22
    assert result["code2_half_lsb"][-1] == 10
    assert np.all(result["code1_half_lsb"][:model.REQUEST_CYCLE] == 0)


# parameter file

def test_missing_parameter_fails(vvp, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("".join(line + "\n" for line in PARAMETERS.read_text().split("\n")
                            if not line.startswith("units_c4_40")))
    with pytest.raises(model.ModelError, match="no units_c4_40"):
        model.simulate(vvp, path, model.schedule(2), tmp_path, "missing")


def test_garbled_parameter_fails(vvp, tmp_path):
    path = with_value(tmp_path, "ota_gm_s", "4.0e-5x")
    with pytest.raises(model.ModelError, match="garbled value for ota_gm_s"):
        model.simulate(vvp, path, model.schedule(2), tmp_path, "garbled")


def test_missing_parameter_file_fails(vvp, tmp_path):
    with pytest.raises(model.ModelError, match="can't open"):
        model.simulate(vvp, tmp_path / "none.txt", model.schedule(2), tmp_path, "none")


def test_curve_against_gain_fails(vvp, tmp_path):
    path = with_value(tmp_path, "ota_gain", 2 * 9770)
    with pytest.raises(model.ModelError, match="slope at zero"):
        model.simulate(vvp, path, model.schedule(2), tmp_path, "gain")


# measurements

def first_order(pole, length=4000):
    response = np.zeros(length)
    response[1:] = (1 - pole) * pole ** np.arange(length - 1)
    return response


def test_f3db_of_a_first_order_section():
    pole = 0.98
    expected = np.arccos(1 - (1 - pole) ** 2 / (2 * pole)) * model.FS / (2 * np.pi)
    assert model.f3db(first_order(pole)) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(105.36, abs=0.05)


def test_shape_is_symmetric_and_sees_a_q_change():
    flat = first_order(0.98)
    other = ideal(150, 4000)
    same = model.shape_db(other, model.f3db(other), other, model.f3db(other))
    assert same == pytest.approx(0.0, abs=1e-9)
    one_way = model.shape_db(flat, model.f3db(flat), other, model.f3db(other))
    other_way = model.shape_db(other, model.f3db(other), flat, model.f3db(flat))
    assert one_way == pytest.approx(other_way)
    # first order against Butterworth second order at 3 f-3dB: 10 dB against 19.1 dB
    assert 5.0 < one_way < 12.0


def test_thd_of_known_harmonics():
    steps = np.arange(32768)
    phase = 2 * np.pi * 50 * steps / 32768
    samples = np.sin(phase) + 1e-3 * np.sin(2 * phase) + 10 ** (-70 / 20) * np.sin(3 * phase + 0.3)
    assert model.thd_db(samples, 50) == pytest.approx(10 * np.log10(1e-6 + 1e-7), abs=0.01)


def test_thd_needs_a_fundamental():
    with pytest.raises(model.ModelError, match="no fundamental"):
        model.thd_db(np.zeros(1024), 10)


def test_response_must_be_settled_before_the_pulse():
    vout = np.concatenate([np.linspace(0, 1e-3, 100), first_order(0.9, 400) * model.PULSE_V])
    with pytest.raises(model.ModelError, match="still moving"):
        model.response_from(vout, 100)


def test_response_must_die_away():
    vout = np.concatenate([np.zeros(100), first_order(0.999, 400) * model.PULSE_V])
    with pytest.raises(model.ModelError, match="died away"):
        model.response_from(vout, 100)


def test_output_with_a_short_row_fails(tmp_path):
    path = tmp_path / "short.out"
    path.write_text("cycle vout v1 done cal code1_half_lsb code2_half_lsb\n1 0 0 0 1 0 0\n2 0 0 0\n")
    with pytest.raises(model.ModelError):
        model.read_output(path, 2)


def test_output_with_codes_in_whole_lsbs_fails(tmp_path):
    path = tmp_path / "old.out"
    path.write_text("cycle vout v1 done cal code1 code2\n1 0 0 0 1 0 0\n")
    with pytest.raises(model.ModelError, match="unexpected header"):
        model.read_output(path, 1)


def test_output_with_missing_rows_fails(tmp_path):
    path = tmp_path / "few.out"
    path.write_text("cycle vout v1 done cal code1_half_lsb code2_half_lsb\n1 0 0 0 1 0 0\n")
    with pytest.raises(model.ModelError, match="1 rows for 2 cycles"):
        model.read_output(path, 2)


def test_bench_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "balf.model"], cwd=Path(model.SOURCES[0]).parents[1],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
    assert done.stdout == ""
