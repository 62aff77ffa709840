from pathlib import Path

import pytest

from balf import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Slack

def test_known_slack():
    slacks = flow.corner_slacks(case("corners.rpt"))
    assert slacks["slow", "max"] == pytest.approx(4.2169)
    assert slacks["fast", "min"] == pytest.approx(0.1331)
    assert flow.worst_slacks(slacks) == pytest.approx((4.2169, 0.1331))


def test_worst_corner_in_either_order():
    # fast listed first, with the worse setup; slow has the worse, negative, hold
    setup, hold = flow.worst_slacks(flow.corner_slacks(case("corners_swapped.rpt")))
    assert setup == pytest.approx(3.9012)
    assert hold == pytest.approx(-0.0520)


def test_missing_report():
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.read(CASES / "no_such.rpt")


def test_garbled_slack_line():
    with pytest.raises(flow.FlowError, match="line 30"):
        flow.corner_slacks(case("corners_garbled.rpt"))


def test_section_without_paths():
    with pytest.raises(flow.FlowError, match="No paths found"):
        flow.corner_slacks(case("corners_no_paths.rpt"))


def test_missing_corner():
    slacks = flow.corner_slacks(case("corners_slow_only.rpt"))
    with pytest.raises(flow.FlowError, match="fast max, fast min"):
        flow.worst_slacks(slacks)


# Detailed routing

def test_known_violations():
    assert flow.route_violations(case("route_drc_3.rpt"), case("route_3.log")) == 3


def test_clean_route():
    assert flow.route_violations(case("route_drc_empty.rpt"), case("route_0.log")) == 0


def test_report_and_log_disagree():
    with pytest.raises(flow.FlowError, match="lists 0 violations, the router's log 3"):
        flow.route_violations(case("route_drc_empty.rpt"), case("route_3.log"))


def test_log_without_count():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(case("route_drc_empty.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_line():
    with pytest.raises(flow.FlowError, match="line 4"):
        flow.route_violations(case("route_drc_garbled.rpt"), case("route_3.log"))


def test_design_size():
    metrics = {"finish__design__instance__count": 340, "finish__design__instance__area": 2972.85}
    assert flow.design_size(metrics) == (340, pytest.approx(2972.85))
    with pytest.raises(flow.FlowError, match="no instance count"):
        flow.design_size({"finish__design__instance__count": 340})


# Whole bench, around a stand-in for the flow script

def stand_in(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text("set -e\nwork=$1\nmkdir -p \"$work\"\n" + body)
    monkeypatch.setattr(flow, "SCRIPT", script)
    return tmp_path / "work"


def finished(corners="corners.rpt", route="route_drc_empty.rpt", log="route_0.log"):
    reports = "$work/reports/sky130hd/balf_cal/base"
    logs = "$work/logs/sky130hd/balf_cal/base"
    return (f"mkdir -p {reports} {logs}\n"
            f"cp {CASES / corners} {reports}/6_finish_corners.rpt\n"
            f"cp {CASES / route} {reports}/5_route_drc.rpt\n"
            f"cp {CASES / log} {logs}/5_2_route.log\n")


def test_bench_prints_three_figures(tmp_path, monkeypatch, capsys):
    work = stand_in(tmp_path, monkeypatch, finished())
    assert flow.main(["--work", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 4.2169", "hold_slack_ns = 0.1331", "route_violations = 0"]


def test_bench_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    work = stand_in(tmp_path, monkeypatch, finished("corners_swapped.rpt", "route_drc_3.rpt", "route_3.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    assert flow.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3.9012", "hold_slack_ns = -0.0520", "route_violations = 3"]


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    work = stand_in(tmp_path, monkeypatch, finished() + "echo 'make: *** [Makefile:520: do-5_2_route] Error 1'\nexit 2\n")
    assert flow.main(["--work", str(work)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "failed with exit 2" in printed.err and "do-5_2_route" in printed.err
    assert (work / "flow.log").is_file()


def test_missing_corner_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    work = stand_in(tmp_path, monkeypatch, finished() + "rm $work/reports/sky130hd/balf_cal/base/6_finish_corners.rpt\n")
    assert flow.main(["--work", str(work)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "6_finish_corners.rpt" in printed.err


def test_no_work_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
