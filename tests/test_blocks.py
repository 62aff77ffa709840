import math

import numpy as np
import pytest

from balf import blocks, capacitors, deck, waves
from balf import filter as biquad

CASES = deck.ROOT / "tests" / "cases" / "blocks"

SMALL = {
    "units_ca_150": 20, "units_ca_40": 40,
    "units_c1_150": 7, "units_c1_40": 4,
    "units_c5_150": 7, "units_c5_40": 5,
    "units_cb_150": 30, "units_cb_40": 30,
    "units_c4_150": 15, "units_c4_40": 6,
    "units_c6_150": 7, "units_c6_40": 7,
    "units_co": 11,
}


# capacitor units

def test_units_of_a_small_netlist():
    assert blocks.capacitor_units((CASES / "small.spice").read_text()) == SMALL


def test_swapped_bank_switches_swap_the_ranges():
    expected = dict(SMALL, units_c1_150=4, units_c1_40=7, units_ca_150=40, units_ca_40=20)
    assert blocks.capacitor_units((CASES / "swapped.spice").read_text()) == expected


def test_units_of_a_bank_switched_by_cal():
    # the CA bank's bottom plate follows cal, but its top-plate switch still names the range
    expected = dict(SMALL, units_ca_150=20, units_ca_40=75, units_c1_150=7, units_c1_40=7,
                    units_c5_150=7, units_c5_40=7)
    text = (CASES / "bank.spice").read_text()
    assert blocks.capacitor_units(text) == expected
    with pytest.raises(blocks.BlocksError, match="calb to calb, neither rng"):
        blocks.capacitor_units(text.replace("XBAt tx rngb sum", "XBAt tx calb sum"))


def test_units_of_an_extracted_core():
    # C1 at 150 Hz: (4 + 3 + 1 + 20 fF / 40 fF) on side p and 7 on side n
    text = (CASES / "small_extracted.spice").read_text()
    schematic = (CASES / "small.spice").read_text()
    units = capacitors.units(text, 40e-15, schematic)
    assert units == pytest.approx(dict(SMALL, units_c1_150=7.75, units_c1_40=4.75))


def test_extracted_core_needs_each_capacitor_and_the_unit():
    text = (CASES / "small_extracted.spice").read_text()
    schematic = (CASES / "small.spice").read_text()
    with pytest.raises(capacitors.CapacitorError, match="x2n_lx4 and x2n_rx4"):
        capacitors.units(text.replace("X17 x2n_rx4", "X17 x2n_rx9"), 40e-15, schematic)
    with pytest.raises(capacitors.CapacitorError, match="unit capacitance"):
        capacitors.units(text, None, schematic)
    with pytest.raises(capacitors.CapacitorError, match="not a number"):
        capacitors.units(text.replace("20f", "2x0f"), 40e-15, schematic)


CELLS = {
    150: {"ca": 738, "cb": 738, "c1": 15, "c4": 30, "c5": 15, "c6": 30},
    40: {"ca": 2768, "cb": 738, "c1": 15, "c4": 8, "c5": 15, "c6": 8},
}


def test_units_of_the_cells():
    text = (deck.ROOT / "cells" / "balf_sc.spice").read_text()
    units = blocks.capacitor_units(text)
    for band in (150, 40):
        assert {cap: units[f"units_{cap}_{band}"] for cap in CELLS[band]} == CELLS[band]
    assert units["units_co"] == 1000


def test_cells_keep_the_ratios_of_the_fits():
    # the fits of the held output take their poles from balf.filter
    text = (deck.ROOT / "cells" / "balf_sc.spice").read_text()
    units = blocks.capacitor_units(text)
    for band in (150, 40):
        found = {cap: units[f"units_{cap}_{band}"] for cap in CELLS[band]}
        ratios = (found["c1"] / found["ca"], found["c4"] / found["cb"],
                  found["c5"] / found["ca"], found["c6"] / found["cb"])
        assert ratios == pytest.approx(biquad.ratios(band), rel=5e-4)


def test_wrong_unit_fails():
    with pytest.raises(blocks.BlocksError, match="xc4x is not the 4.3 um"):
        blocks.capacitor_units((CASES / "wrong_unit.spice").read_text())


@pytest.mark.parametrize("old, new, message", [
    # one side's range pins crossed at the instance: the sides disagree
    ("X1n s1n v1p inp outn vcm vcmi p1 p1b p2 p2b p1e p2e rng rngb",
     "X1n s1n v1p inp outn vcm vcmi p1 p1b p2 p2b p1e p2e rngb rng", "both range levels"),
    ("m=11 mult=11\n.ends balf_sc", "m=12 mult=12\n.ends balf_sc", "differ between the sides"),
    ("m=20 mult=20\nXCAx", "m=20 mult=10\nXCAx", "not one whole count"),
    ("XB1r rx1 rng right vss", "XB1r rx1 rng rightx vss", "0 transistors"),
    ("XCB sum out", "XCBb sum out", "no capacitor xcb"),
    (".subckt balf_sc vdd", ".subckt balf_sc_top vdd", "no .subckt balf_sc"),
])
def test_netlists_that_fail(old, new, message):
    text = (CASES / "small.spice").read_text()
    assert old in text
    with pytest.raises(blocks.BlocksError, match=message):
        blocks.capacitor_units(text.replace(old, new))


# corner

def test_corner_from_the_header():
    header = "* ss_cold\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 0\n.param vdd=1.62\n"
    assert blocks.corner(header) == (0.0, 1.62)
    with pytest.raises(blocks.BlocksError):
        blocks.corner("* no temperature\n.param vdd=1.62\n")
    with pytest.raises(blocks.BlocksError):
        blocks.corner(header + ".param vdd=1.8\n")


# parameter file

def test_read_a_known_file():
    params = blocks.read(CASES / "good.txt")
    assert params["ota_lsb_v"] == 0.000111
    assert params["units_ca_40"] == 2768 and isinstance(params["units_ca_40"], int)
    assert len(params["ota_curve"]) == 12
    assert params["ota_curve"][0] == (-0.0288, -1.698)


def test_round_trip(tmp_path):
    params = blocks.read(CASES / "good.txt")
    params["ota_gm_s"] = np.float64(1 / 15054.3)
    params["ota_curve"] = [(float(vin), float(vout)) for vin, vout in
                           zip(np.linspace(-0.01, 0.01, 25), 1.5 * np.tanh(np.linspace(-3, 3, 25)))]
    path = tmp_path / "model_parameters.txt"
    blocks.write(path, params, note="corner: tt")
    again = blocks.read(path)
    assert again == params
    assert path.read_text().split("\n")[1] == "# corner: tt"


def test_write_needs_every_key(tmp_path):
    params = blocks.read(CASES / "good.txt")
    del params["ota1_sampled_v2"]
    with pytest.raises(blocks.BlocksError, match="ota1_sampled_v2"):
        blocks.write(tmp_path / "model_parameters.txt", params)


@pytest.mark.parametrize("name, where, key", [
    ("missing.txt", "missing.txt:", "ota_gm_s"),
    ("repeated.txt", "repeated.txt:11", "units_c4_150"),
    ("garbled.txt", "garbled.txt:20", "ota_lsb_v"),
    ("falling.txt", "falling.txt:37", "ota_curve"),
    ("unknown.txt", "unknown.txt:19", "ota_gain_db"),
])
def test_read_fails_clearly(name, where, key):
    with pytest.raises(blocks.BlocksError) as error:
        blocks.read(CASES / name)
    assert where in str(error.value)
    assert key in str(error.value)


def test_read_fails_on_a_short_curve_or_no_file(tmp_path):
    text = (CASES / "good.txt").read_text().split("\n")
    curve = [line for line in text if line.startswith("ota_curve")]
    short = tmp_path / "short.txt"
    short.write_text("\n".join([line for line in text if not line.startswith("ota_curve")] + curve[:9]))
    with pytest.raises(blocks.BlocksError, match="9 ota_curve lines"):
        blocks.read(short)
    with pytest.raises(blocks.BlocksError, match="can't read"):
        blocks.read(tmp_path / "none.txt")


@pytest.mark.parametrize("old, new", [("units_co 1000", "units_co 0.5"),
                                      ("ota_gain 9770.0", "ota_gain inf"),
                                      ("ota_gain 9770.0", "ota_gain 9770.0 9771.0")])
def test_read_fails_on_bad_values(tmp_path, old, new):
    path = tmp_path / "bad.txt"
    path.write_text((CASES / "good.txt").read_text().replace(old, new))
    with pytest.raises(blocks.BlocksError, match=new.split()[0]):
        blocks.read(path)


def test_read_keeps_real_unit_counts_of_an_extracted_core(tmp_path):
    path = tmp_path / "extracted.txt"
    path.write_text((CASES / "good.txt").read_text().replace("units_co 1000", "units_co 1000.5"))
    assert blocks.read(path)["units_co"] == 1000.5


# simulator output to figures

def tanh_curve(gain, offset, swing=1.5):
    """Points of vod = swing tanh(gain (vid - offset) / swing) at output levels like the bench's."""
    levels = np.array([0.0, 0.0036, 0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.35, 1.44, 1.49, 1.499])
    levels = np.concatenate((-levels[:0:-1], levels))
    return [(offset + swing / gain * math.atanh(vod / swing), vod) for vod in levels]


def test_gain_of_a_known_curve():
    assert blocks.gain(tanh_curve(9000.0, 20e-6)) == pytest.approx(9000.0, rel=5e-3)
    assert blocks.gain(tanh_curve(3000.0, -1e-3)) == pytest.approx(3000.0, rel=5e-3)


def test_static_curve_checks():
    curve = blocks.static_curve(tanh_curve(9000.0, 20e-6))
    assert curve.shape == (29, 2)
    assert np.all(np.diff(curve, axis=0) > 0)

    # the bench's staircase stops inside the swing at one end or the other
    for short in (slice(2, None), slice(None, -2)):
        with pytest.raises(blocks.BlocksError, match="stops short"):
            blocks.static_curve(tanh_curve(9000.0, 20e-6)[short])
    # an output that falls where the input rises
    points = tanh_curve(9000.0, 20e-6)
    points[10] = (points[10][0], points[9][1] - 0.01)
    with pytest.raises(blocks.BlocksError, match="does not rise"):
        blocks.static_curve(points)


def line_through(null, gain=9000.0, step=5e-6):
    return [(null - step, -gain * step), (null + step, gain * step)]


def test_null_of_two_levels():
    assert blocks.null([(1e-3, -0.2), (1.1e-3, 0.3)], "code 1") == pytest.approx(1.04e-3)
    with pytest.raises(blocks.BlocksError, match="does not cross zero"):
        blocks.null([(1e-3, 0.1), (1.1e-3, 0.3)], "code 1")


def test_trim_steps_from_known_crossings():
    # code 0 at 20 uV; +1 moves the null down 100 uV and -1 up 104 uV
    zero = 20e-6
    known = {0: zero, 1: zero - 100e-6, -1: zero + 104e-6, 63: zero - 6.4e-3, -63: zero + 6.6e-3}
    nulls = {code: blocks.null(line_through(value), f"code {code}") for code, value in known.items()}
    offset, lsb, full_scale = blocks.trim_steps(nulls)
    assert offset == pytest.approx(-20e-6, rel=1e-9)
    assert lsb == pytest.approx(102e-6, rel=1e-9)
    assert full_scale == pytest.approx(6.5e-3, rel=1e-9)

    # a DAC whose sign is swapped moves the nulls the other way
    swapped = {code: 2 * zero - value for code, value in nulls.items()}
    assert blocks.trim_steps(swapped)[1] == pytest.approx(-102e-6, rel=1e-9)
    del nulls[-63]
    with pytest.raises(blocks.BlocksError, match="-63"):
        blocks.trim_steps(nulls)


def test_transconductance_from_a_known_slope():
    # 10 kOhm a side, 0.5 V/V: 50 uS, and a little more for the OTA's own output resistance
    assert blocks.transconductance(0.5, 10e3, 1e12) == pytest.approx(50e-6, rel=1e-9)
    assert blocks.transconductance(0.5, 10e3, 1000.0) == pytest.approx(0.5 / (10e3 * 0.9995), rel=1e-9)
    assert blocks.slope([(1e-3, 0.2e-3), (-1e-3, -0.8e-3)]) == pytest.approx(0.5)
    with pytest.raises(blocks.BlocksError):
        blocks.transconductance(-0.5, 10e3, 1000.0)
    with pytest.raises(blocks.BlocksError):
        blocks.slope([(1e-3, 0.2e-3)])


def test_segments_of_a_known_wave():
    found = blocks.segments(waves.read(CASES / "segments.txt"), 1e-3)
    assert [(level, code) for level, code, _, _ in found] == [(0.1, 0), (-0.1, 0), (0.05, 63)]
    assert [vid for _, _, vid, _ in found] == pytest.approx([3e-3, -2e-3, -6.95e-3])
    assert [vod for _, _, _, vod in found] == pytest.approx([0.2, -0.4, 0.01])


def test_segments_fail_on_a_broken_code(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text((CASES / "segments.txt").read_text().replace(" 63 ", " 62.5 "))
    with pytest.raises(blocks.BlocksError, match="62.5"):
        blocks.segments(waves.read(path), 1e-3)


def test_flicker_coefficient_of_a_known_spectrum():
    freq = np.geomspace(0.05, 100e6, 200)
    assert blocks.flicker_coefficient(freq, 3.3e-12 / freq) == pytest.approx(3.3e-12, rel=1e-9)
    # a white floor ten times the flicker at 100 Hz is no 1/f spectrum
    with pytest.raises(blocks.BlocksError, match="departs"):
        blocks.flicker_coefficient(freq, 3.3e-12 / freq + 3.3e-13)
    with pytest.raises(blocks.BlocksError, match="points"):
        blocks.flicker_coefficient(np.geomspace(1e3, 1e6, 20), np.ones(20))


# command bench

class FakeRun:
    def __init__(self, log):
        self.returncode = 0
        self.stdout = log
        self.stderr = ""


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    cells = deck.ROOT / "cells"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / name).read_text() for name in
                                 ("balf_trimdac.spice", "balf_ota.spice", "balf_cmfb.spice", "balf_sc.spice")))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    return tmp_path


@pytest.mark.parametrize("log", ["Error: no such vector vid\n",
                                 "Note: Transient op started\n",
                                 "period_s = 3.05176E-05\nload_ohm = 10000\n"])
def test_main_fails_on_a_bad_run(signoff_folder, monkeypatch, log):
    # an ngspice error, a fallback operating point, and a clean log with no waves written
    monkeypatch.setattr(blocks.subprocess, "run", lambda *args, **kwargs: FakeRun(log))
    assert blocks.main() == 1
    assert (signoff_folder / "model_ota.sp").is_file()
    assert not (signoff_folder / blocks.FILE_NAME).exists()


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert blocks.main() == 2


def test_white_density_is_the_median_over_its_band():
    freq = np.geomspace(10, 1e6, 200)
    density = np.where(freq < 100, 1e-12 * 100 / freq, 4e-15)
    assert blocks.white_density(freq, density) == pytest.approx(4e-15)
    assert blocks.white_density(freq, 2 * density) == pytest.approx(8e-15)


def test_white_density_needs_points_in_its_band():
    with pytest.raises(blocks.BlocksError, match="need 3"):
        blocks.white_density(np.array([10.0, 100.0, 1e6]), np.ones(3))
