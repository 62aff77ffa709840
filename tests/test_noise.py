import math

import numpy as np
import pytest
from scipy import signal

from balf import deck, noise
from balf import filter as biquad

CASES = deck.ROOT / "tests" / "cases" / "noise"
K150 = biquad.ratios(150)


def test_signal_path_is_the_biquad():
    freq = np.geomspace(1, noise.FS / 2, 50)
    numerator, denominator = biquad.transfer(150)
    _, expected = signal.freqz(numerator, denominator, worN=freq, fs=noise.FS)
    got = noise.responses(freq, K150)["vin"]
    assert np.allclose(got, expected, rtol=1e-9)


def test_gains_at_dc():
    shape = noise.responses(np.array([1e-6]), K150, kp1=0.001, kp2=0.04)
    dc = {name: abs(value[0]) for name, value in shape.items()}

    # OTA1's error counts twice (offset budget), its flicker too
    assert dc["ota1"] == pytest.approx(2.0, rel=1e-3)
    assert dc["ota1_flicker"] == pytest.approx(2.0, rel=1e-3)
    # input and feedback capacitors refer to the input with unity gain
    assert dc["c1"] == pytest.approx(1.0, rel=1e-3)
    assert dc["c5"] == pytest.approx(1.0, rel=1e-3)
    # the ADC takes the held error as it is; the loop removes a slow OTA2 error
    assert dc["held_adc"] == pytest.approx(1.0, rel=1e-9)
    assert dc["ota2_flicker"] < 1e-3
    assert dc["c4"] < 1e-3


def test_ota1_path_at_nyquist():
    # at fs/2 (z = -1) the direct V1 term and the charge term add:
    # H = K4 (K1 + K5 + 2 Kp + 2) / (2 (2 - K6) - K4 K5)
    k1, k4, k5, k6 = K150
    kp = 0.001
    expected = k4 * (k1 + k5 + 2 * kp + 2) / (2 * (2 - k6) - k4 * k5)
    got = noise.responses(np.array([noise.FS / 2]), K150, kp1=kp)["ota1"][0]
    assert got.real == pytest.approx(expected, rel=1e-9)
    assert abs(got.imag) < 1e-9


def test_white_through_one_pole():
    # a sampled one-pole y[n] = a y[n-1] + e[n] has variance 1 / (1 - a^2)
    pole = 0.5
    freq = noise.band_grid(20000)
    response = 1 / (1 - pole * np.exp(-2j * np.pi * freq / noise.FS))
    got = noise.white_in_band(response, freq, 1e-9)
    assert got == pytest.approx(1e-9 / (1 - pole ** 2), rel=2e-3)


def test_white_through_the_biquad_is_its_impulse_energy():
    numerator, denominator = biquad.transfer(150)
    impulse = np.zeros(40000)
    impulse[0] = 1.0
    energy = float(np.sum(signal.lfilter(numerator, denominator, impulse) ** 2))
    freq = noise.band_grid()
    got = noise.white_in_band(noise.responses(freq, K150)["vin"], freq, 1.0)
    assert got == pytest.approx(energy, rel=1e-2)


def test_slow_error_through_flat_gain():
    freq = noise.band_grid()
    density = np.full_like(freq, 1e-14)
    got = noise.colored_in_band(np.full(freq.shape, 2.0), freq, density)
    assert got == pytest.approx(4e-14 * (noise.BAND[1] - noise.BAND[0]), rel=1e-3)


def test_ktc_of_one_picofarad():
    # two sides and two phases of kT/C at 27 C
    assert noise.ktc_variance(1e-12, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 / 1e-12, rel=1e-9)
    assert noise.ktc_variance(1e-12, 27.0) == pytest.approx(1.6576e-8, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.ktc_variance(0.0, 27.0)


def test_decision_average_of_white_noise():
    # the mean over T of white noise has variance S / (2 T)
    window = 8 / noise.FS
    got = noise.decision_variance(lambda freq: np.full_like(freq, 1e-15), window)
    assert got == pytest.approx(1e-15 / (2 * window), rel=1e-2)


def test_decision_leaves_out_slow_error():
    # an error only below 0.05 Hz is offset that calibration removes
    got = noise.decision_variance(lambda freq: np.where(freq < 0.05, 1e-9, 0.0))
    assert got == 0.0


def test_read_raw_known_case():
    raw = noise.read_raw(CASES / "spectrum.txt")
    assert list(raw["frequency"]) == [1.0, 10.0, 100.0]
    assert raw["onoise_spectrum"][1] == pytest.approx(4e-7)


@pytest.mark.parametrize("name", ["garbled.txt", "short.txt", "missing.txt"])
def test_read_raw_bad_files(name):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / name)


def test_spectrum_gain_and_missing_vector():
    raw = noise.read_raw(CASES / "spectrum.txt")
    raw["onoise.m.xp1.x1.xpa.msky130_fd_pr__pfet_01v8.1overf"] = raw["onoise.m.xp1.x1.xpa.msky130_fd_pr__pfet_01v8"] / 2
    devices = [("xpa", "sky130_fd_pr__pfet_01v8")]
    spectrum = noise.Spectrum(raw, 1, 1, devices)
    assert np.allclose(spectrum.gain, 2.0)
    assert np.allclose(spectrum.thermal, 0.75 * spectrum.ota)

    # the same run named as OTA2 has none of its vectors
    with pytest.raises(noise.NoiseError):
        noise.Spectrum(raw, 2, 1, devices)
    del raw["onoise.m.xp1.x1.xpa.msky130_fd_pr__pfet_01v8.1overf"]
    with pytest.raises(noise.NoiseError):
        noise.Spectrum(raw, 1, 1, devices)


def test_sampled_variance_of_a_one_pole_spectrum():
    # S0 / (1 + (f/fc)^2) integrates to S0 pi fc / 2
    freq = np.geomspace(0.05, 1e10, 4000)
    density = 1e-15 / (1 + (freq / 1e6) ** 2)
    raw = {"frequency": freq, "onoise_spectrum": np.sqrt(density), "inoise_spectrum": np.sqrt(density),
           "onoise.m.xp2.x1.xpa.msky130_fd_pr__pfet_01v8": np.sqrt(density),
           "onoise.m.xp2.x1.xpa.msky130_fd_pr__pfet_01v8.1overf": np.zeros_like(freq)}
    spectrum = noise.Spectrum(raw, 1, 2, [("xpa", "sky130_fd_pr__pfet_01v8")])
    assert spectrum.sampled() == pytest.approx(1e-15 * math.pi * 1e6 / 2, rel=1e-2)
    assert spectrum.closed_loop_gain() == pytest.approx(1.0)


def test_ota_devices_walk_nested_cells():
    text = (CASES / "netlist.spice").read_text()
    assert noise.ota_devices(text) == [("xpa", "sky130_fd_pr__pfet_01v8"),
                                       ("xsub.xn1", "sky130_fd_pr__nfet_01v8")]


def test_ota_with_a_resistor_fails():
    with pytest.raises(noise.NoiseError):
        noise.ota_devices((CASES / "resistor_ota.spice").read_text())
    with pytest.raises(noise.NoiseError):
        noise.ota_devices("* empty\n")


def test_poly_resistors_are_collected_by_element():
    devices = noise.ota_devices((CASES / "poly_ota.spice").read_text())
    assert devices == [("xpa", "sky130_fd_pr__pfet_01v8"), ("xr1", "sky130_fd_pr__res_high_po"),
                       ("xr2", "sky130_fd_pr__res_high_po_0p35")]
    names = noise.wanted(1, 2, devices)
    assert "onoise_r.xp2.x1.xr1.rbody_1overf" in names
    assert "onoise_r.xp2.x1.xr2.x0.rhead" in names

    # each element's total and flicker add to the OTA's own noise
    freq = np.array([1.0, 10.0])
    raw = {"frequency": freq, "onoise_spectrum": np.full(2, 3.0), "inoise_spectrum": np.full(2, 1.5)}
    for name in names[2:]:
        raw[name] = np.zeros(2)
    raw["onoise.m.xp2.x1.xpa.msky130_fd_pr__pfet_01v8"] = np.full(2, 1.0)
    raw["onoise_r.xp2.x1.xr1.rbody"] = np.full(2, 2.0)
    raw["onoise_r.xp2.x1.xr2.x0.rhead"] = np.full(2, 1.0)
    raw["onoise_r.xp2.x1.xr2.x0.rhead_1overf"] = np.full(2, 1.0)
    spectrum = noise.Spectrum(raw, 1, 2, devices)
    assert np.allclose(spectrum.ota, 6.0)
    assert np.allclose(spectrum.flicker, 1.0)
    del raw["onoise_r.xp2.x1.xr1.rbody_1overf"]
    with pytest.raises(noise.NoiseError):
        noise.Spectrum(raw, 1, 2, devices)


def test_unit_counts_of_the_cells():
    text = (deck.ROOT / "cells" / "balf_sc.spice").read_text()
    assert noise.unit_counts(text) == biquad.UNITS[150]
    with pytest.raises(noise.NoiseError, match="no capacitor xc5"):
        noise.unit_counts(text.replace("XC5 ", "XC5y "))


def test_unit_capacitance_from_the_log():
    assert noise.unit_cap_from("x\nunit_cap_f = 3.9605E-14\n") == pytest.approx(39.605e-15)
    for log in ("no line\n", "unit_cap_f = 3.96E-13\n", "unit_cap_f = 4E-14\nunit_cap_f = 4E-14\n"):
        with pytest.raises(noise.NoiseError):
            noise.unit_cap_from(log)


def test_bench_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.62\n")
    text = noise.bench_deck(header, tmp_path / "cells.spice", [("xpa", "sky130_fd_pr__pfet_01v8")])
    lines = text.split("\n")

    assert lines[0].startswith("BALF noise")
    assert lines[1] == f".include {header}"
    assert not [line for line in lines if "../cells/" in line or line.startswith(".lib")]
    # the corner's vdd comes after the deck's own default
    assert text.rindex(".param vdd=1.62") > text.rindex(".param vdd=1.8")
    writes = [line for line in lines if line.startswith("write ")]
    assert len(writes) == 4
    assert "onoise.m.xp2.x1.xpa.msky130_fd_pr__pfet_01v8.1overf" in writes[1]
    assert "onoise.m.xp1.x2.xpa.msky130_fd_pr__pfet_01v8 " in writes[2]


class FakeRun:
    def __init__(self, log):
        self.returncode = 0
        self.stdout = log
        self.stderr = ""


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    cells = deck.ROOT / "cells"
    netlist = tmp_path / "cells.spice"
    # signoff's netlist carries the kit cells that the blocks use
    inverter = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    netlist.write_text(inverter + "\n".join((cells / name).read_text()
                                             for name in ("balf_trimdac.spice", "balf_ota.spice", "balf_sc.spice")))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


@pytest.mark.parametrize("log", ["Note: Transient op started\nunit_cap_f = 4E-14\n",
                                 "Error: no such plot named noise1\nunit_cap_f = 4E-14\n",
                                 "unit_cap_f = 4E-14\n"])
def test_main_fails_on_a_bad_run(signoff_folder, monkeypatch, log):
    # a fallback operating point, an ngspice error, and a clean log with no spectra written
    monkeypatch.setattr(noise.subprocess, "run", lambda *args, **kwargs: FakeRun(log))
    assert noise.main() == 1
    assert (signoff_folder / "noise.sp").is_file()


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noise.main() == 2
