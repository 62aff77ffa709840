"""Run times read from sign-off run folders (runs/cpu_table.py)."""

import importlib.util
import os
from pathlib import Path

SPEC = importlib.util.spec_from_file_location(
    "cpu_table", Path(__file__).resolve().parents[1] / "runs" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)

CLOSED = "No. of Data Rows : 10\nNote: Simulation executed from .control section\n"
CUT = "Initial Transient Solution\nvdd 0\n"


def folder(top, bench, run, start, end, log="run.log", text=CLOSED, post=None):
    """A run folder whose command line was written at start and whose log (or post.log) at end."""
    path = top / "spec" / bench / run
    path.mkdir(parents=True)
    command = path / f"{log}.cmd"
    command.write_text("cd . && ngspice -b run.sp\n")
    os.utime(command, (start, start))
    (path / log).write_text(text)
    os.utime(path / log, (end if post is None else start + 1,) * 2)
    if post is not None:
        (path / "post.log").write_text("offset_uv = 1\n")
        os.utime(path / "post.log", (post, post))
    return path


def test_known_times_from_the_command_line_to_the_last_log(tmp_path):
    folder(tmp_path, "whole", "tt_sample_1", 1000, 1300, post=1500)
    folder(tmp_path, "whole", "tt_sample_2", 1100, 1200)
    folder(tmp_path, "ota", "ss_cold", 1200, 1260)
    folder(tmp_path, "ota", "ss_cold_sample_1", 1260, 1280)
    found = sorted(cpu_table.runs(tmp_path))
    assert found == [("ota", "ss_cold", 1200, 1260), ("ota", "ss_cold", 1260, 1280),
                     ("whole", "tt", 1000, 1500), ("whole", "tt", 1100, 1200)]


def test_the_table_adds_runs_and_ends_from_the_first_start(tmp_path, capsys):
    # the longest run first in one bench and last in the other
    folder(tmp_path, "whole", "tt_sample_1", 1000, 1400)
    folder(tmp_path, "whole", "tt_sample_2", 1100, 1200)
    folder(tmp_path, "ota", "ss_cold_sample_1", 1000, 1020)
    folder(tmp_path, "ota", "ss_cold_sample_2", 1020, 1080)
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| whole | tt | 2 | 500 | 400 | 400 |" in out
    assert "| ota | ss_cold | 2 | 80 | 60 | 80 |" in out
    assert "All runs: 580 s in 4 runs, first start to last end 400 s" in out
    assert "did not finish" not in out


def test_a_run_killed_at_its_time_out_is_listed_apart(tmp_path, capsys):
    folder(tmp_path, "whole", "tt_sample_1", 1000, 1400)
    killed = folder(tmp_path, "whole", "tt_sample_2", 1100, 1105, text=CUT)
    unfinished = []
    assert cpu_table.runs(tmp_path, unfinished) == [("whole", "tt", 1000, 1400)]
    assert unfinished == [("whole", "tt", 1100, killed)]
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| whole | tt | 1 | 400 | 400 | 400 |" in out
    assert "1 deck runs did not finish" in out
    assert f"- whole tt, started at 100 s: {killed}" in out


def test_a_command_bench_has_no_closing_line_and_counts(tmp_path):
    folder(tmp_path, "step", "tt", 1000, 1600, log="command.log", text="rise_error_pct = 0.42\n")
    assert cpu_table.runs(tmp_path) == [("step", "tt", 1000, 1600)]


def test_a_log_without_its_command_line_is_not_a_run(tmp_path):
    path = folder(tmp_path, "whole", "tt_sample_1", 1000, 1400)
    (path / "run.log.cmd").unlink()
    assert cpu_table.runs(tmp_path) == []


def test_no_run_folders_fails(tmp_path, capsys):
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 1
    assert cpu_table.main(["cpu_table", str(tmp_path / "missing")]) == 1
    assert cpu_table.main(["cpu_table"]) == 2


def test_only_unfinished_runs_fail(tmp_path):
    folder(tmp_path, "whole", "tt_sample_1", 1000, 1005, text=CUT)
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 1
