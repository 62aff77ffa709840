"""The NVM word, the figures read back and the deck of runs/load_mode.py."""

import importlib.util
from pathlib import Path

import pytest

from balf.deck import DeckError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("load_mode", ROOT / "runs" / "load_mode.py")
load_mode = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(load_mode)

POST_LOG = """offset_untrimmed_uv = 1960.000
offset_uv = 67.192
offset_150_uv = 55.141
offset_40_uv = -67.192
fit_rms_uv = 0.141
cal_cycles = 94
code_changes = 0
startup_us = 395.325
supply_ua = 39.569
code1 = -9
code2 = 19
"""


def test_word_of_zero_codes_sets_only_the_odd_parity():
    assert load_mode.word(0, 0) == 1 << 17


def test_word_places_sign_magnitude_and_both_parities():
    # code1 -5: sign and 0b101, three ones, so even parity adds a fourth in bit 8
    # code2 +3: 0b11, two ones, so odd parity sets bit 17
    assert load_mode.word(-5, 3) == 0x85 | 1 << 8 | 0x03 << 9 | 1 << 17
    # swapped, the parities follow their own codes
    assert load_mode.word(3, -5) == 0x03 | 0 << 8 | 0x85 << 9 | 0 << 17


def test_each_half_of_a_word_checks_with_its_own_sense():
    for code1, code2 in ((0, 0), (127, -127), (-1, 64), (42, -42)):
        value = load_mode.word(code1, code2)
        assert bin(value & 0x1FF).count("1") % 2 == 0
        assert bin(value >> 9).count("1") % 2 == 1


def test_codes_out_of_range_fail():
    for code in (128, -128, 1.5):
        with pytest.raises(ValueError):
            load_mode.code_byte(code)


def test_figures_read_back(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(POST_LOG)
    figures = load_mode.read_figures(log)
    assert figures["code1"] == -9 and figures["code2"] == 19
    assert figures["offset_40_uv"] == pytest.approx(-67.192)
    assert figures["cal_cycles"] == 94


def test_missing_or_garbled_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(POST_LOG.replace("code2 = 19\n", ""))
    with pytest.raises(ValueError):
        load_mode.read_figures(log)
    log.write_text(POST_LOG.replace("offset_150_uv = 55.141", "offset_150_uv = nan"))
    with pytest.raises(ValueError):
        load_mode.read_figures(log)
    log.write_text(POST_LOG + "code1 = 3\n")
    with pytest.raises(ValueError):
        load_mode.read_figures(log)


def test_deck_wires_the_request_to_load_req_and_picks_each_word():
    text = load_mode.deck({1: load_mode.word(0, 0), 2: load_mode.word(-5, 3)})
    assert "Xdut vdd vss inp inn outp outn clk ibias range_sel vss rst_n done" in text
    assert "+ cal_req word_17 word_16" in text
    blocks = text.split("if $rndseed = ")[1:]
    assert len(blocks) == 2
    first = blocks[0].partition("end")[0]
    assert first.split()[0] == "1" and first.count("alter") == 1 and "eword_17 gain = 1" in first
    second = blocks[1].partition("end")[0]
    high = {line.split()[1] for line in second.splitlines() if "alter" in line}
    expected = load_mode.word(-5, 3)
    assert high == {f"eword_{bit}" for bit in range(18) if expected >> bit & 1}
    assert text.index("if $rndseed = 2") < text.index("\nrun\n")


def test_deck_from_a_bench_without_the_tied_word_fails(tmp_path):
    source = tmp_path / "whole.sp"
    source.write_text((ROOT / "benches" / "whole.sp").read_text().replace("load_error balf_chip", "balf_chip"))
    with pytest.raises(DeckError):
        load_mode.deck({1: 0}, source)



CALIBRATED = {1: {"code1": -23, "code2": -8, "cal_cycles": 94}, 2: {"code1": 4, "code2": -9, "cal_cycles": 94}}


def loads(temp=None, sample=None, name=None, value=None):
    """Load runs of CALIBRATED's codes in 4 cycles at both temperatures, with one figure changed."""
    runs = {t: {n: dict(figures, cal_cycles=4) for n, figures in CALIBRATED.items()} for t in load_mode.TEMPERATURES}
    if temp is not None:
        runs[temp][sample][name] = value
    return runs


def test_loads_of_the_calibrations_codes_pass():
    load_mode.check_loaded(CALIBRATED, loads())


def test_a_calibration_in_place_of_a_load_fails_even_with_the_same_codes():
    with pytest.raises(ValueError, match="more than a load"):
        load_mode.check_loaded(CALIBRATED, loads(70, 2, "cal_cycles", 94))
    load_mode.check_loaded(CALIBRATED, loads(70, 2, "cal_cycles", load_mode.LOAD_FRAME_CYCLES))


def test_other_codes_or_a_missing_sample_fail():
    with pytest.raises(ValueError, match="not the calibration's codes"):
        load_mode.check_loaded(CALIBRATED, loads(0, 1, "code2", 8))
    runs = loads()
    del runs[0][2]
    with pytest.raises(ValueError, match="samples"):
        load_mode.check_loaded(CALIBRATED, runs)
