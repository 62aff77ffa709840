"""The table of the DAC step over mismatch samples (runs/ota_mismatch_dac.py)."""

import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location(
    "ota_mismatch_dac", Path(__file__).resolve().parents[1] / "runs" / "ota_mismatch_dac.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def write(top, sample, text):
    folder = top / f"tt_sample_{sample}"
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_rows_in_sample_order_with_range(tmp_path, capsys):
    # sample 10 sorts after sample 2; the smaller step comes first once and last once
    write(tmp_path, 10, "offset_mv = -0.5\ndac_lsb_uv = 120.0\ndac_range_mv = 7.5\n")
    write(tmp_path, 2, "offset_mv = 0.25\ndac_lsb_uv = 100.0\ndac_range_mv = 6.5\n")
    assert table.main(["x", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.index("| 2 | 0.2500 | 100.00 | 6.500 |") < out.index("| 10 | -0.5000 | 120.00 | 7.500 |")
    assert "dac_lsb_uv: 100 to 120, mean 110" in out
    assert "offset_mv: -0.5 to 0.25" in out


def test_missing_figure_fails(tmp_path):
    write(tmp_path, 1, "offset_mv = 0.1\ndac_lsb_uv = 110\n")
    write(tmp_path, 2, "offset_mv = 0.1\ndac_lsb_uv = 110\ndac_range_mv = 7\n")
    assert table.main(["x", str(tmp_path)]) == 1


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, 1, "offset_mv = 0.1\ndac_lsb_uv = lots\ndac_range_mv = 7\n")
    write(tmp_path, 2, "offset_mv = 0.1\ndac_lsb_uv = 110\ndac_range_mv = 7\n")
    assert table.main(["x", str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert table.main(["x", str(tmp_path)]) == 1
