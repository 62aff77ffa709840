"""Flow bench: the calibration logic through the kit's stock OpenROAD flow, judged on the flow's own reports."""

import argparse
import datetime
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "balf_cal" / "base"

SECTION = re.compile(r"(\S+) report_checks -path_delay (max|min)$")
GROUP_ROW = re.compile(r"(\S.*?)\s+(-?\d+\.\d+)$")
RULE = re.compile(r"[=-]+$")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)


class FlowError(Exception):
    """A flow step, report or line that the bench can't use."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


# Slack

def corner_slacks(text, source="corner report"):
    """Worst slack over the path groups of each (corner, "max" or "min") section."""
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or RULE.match(line) or line.split() == ["Group", "Slack"]:
            continue
        section = SECTION.match(line)
        row = GROUP_ROW.match(line)
        if section:
            key = section.groups()
            if key in slacks:
                raise FlowError(f"{source}, line {number}: a second section for {' '.join(key)}")
            slacks[key] = None
        elif row and key is not None:
            slack = float(row.group(2))
            slacks[key] = slack if slacks[key] is None else min(slacks[key], slack)
        else:
            raise FlowError(f"{source}, line {number}: can't read {line!r}")
    empty = [" ".join(key) for key, slack in slacks.items() if slack is None]
    if empty:
        raise FlowError(f"{source}: no path group under {', '.join(empty)}")
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must have both."""
    missing = [f"{corner} {delay}" for corner in corners for delay in ("max", "min")
               if (corner, delay) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    setup = min(slacks[corner, "max"] for corner in corners)
    hold = min(slacks[corner, "min"] for corner in corners)
    return setup, hold


# Detailed routing

def route_violations(report, log, source="route report"):
    """Violations in the detailed router's DRC report, checked against its last count in the route log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        line = line.strip()
        if line.startswith("violation type:"):
            count += 1
        elif not line or (count and line.startswith(("srcs:", "bbox = "))):
            continue
        else:
            raise FlowError(f"{source}, line {number}: can't read {line!r}")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("route log: no violation count from the detailed router")
    if int(counts[-1]) != count:
        raise FlowError(f"{source} lists {count} violations, the router's log {counts[-1]}")
    return count


def design_size(metrics):
    """Cell count (fill aside) and cell area in um2 from the final report's metrics."""
    try:
        return int(metrics["finish__design__instance__count"]), float(metrics["finish__design__instance__area"])
    except (KeyError, TypeError, ValueError):
        raise FlowError("final metrics: no instance count or area") from None


# Run

def run_flow(work):
    """Runs the flow script into work, keeps its output in work/flow.log and returns its wall and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise FlowError(f"can't start {SCRIPT}: {error.strerror}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # The script refuses some folders before making them, so the log may have nowhere to go.
    log_path = work / "flow.log"
    if work.is_dir():
        log_path.write_text(done.stdout)
    if done.returncode != 0:
        output = [line for line in done.stdout.splitlines() if line.strip()]
        last = output[-1].strip() if output else "no output"
        where = f"; see {log_path}" if work.is_dir() else ""
        raise FlowError(f"the flow failed with exit {done.returncode} ({last}){where}")
    return wall, cpu


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    slack_path = reports / "6_finish_corners.rpt"
    setup, hold = worst_slacks(corner_slacks(read(slack_path), str(slack_path)))
    route_path = reports / "5_route_drc.rpt"
    violations = route_violations(read(route_path), read(logs / "5_2_route.log"), str(route_path))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def lines(values):
    return [f"setup_slack_ns = {values['setup_slack_ns']:.4f}",
            f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
            f"route_violations = {values['route_violations']}"]


def write_record(path, work, values, wall, cpu):
    try:
        metrics = json.loads(read(work / "logs" / DESIGN / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: {error}") from None
    cells, area = design_size(metrics)
    try:
        work_name = work.relative_to(ROOT)
    except ValueError:
        work_name = work
    text = [
        "Calibration logic through the stock ORFS flow on sky130hd (made by `make flow`)",
        f"Made on {datetime.date.today():%d %B %Y} by flow/run.sh into {work_name}; balf.flow read the figures",
        "from the flow's reports: the worst slack over the slow and fast corners of flow/config.mk with",
        "the SDC's 5% derate on the extracted block, and the detailed router's violations.",
        "",
        *lines(values),
        "",
        f"The routed block has {cells} cells, taps included and fill aside, with {area:.1f} um2 of cell area.",
        f"The flow took {wall:.0f} s of wall time and {cpu:.0f} CPU-seconds on one thread.",
    ]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m balf.flow", description=__doc__)
    parser.add_argument("--work", help="folder for the flow's work (default: $SIGNOFF_DIR)")
    parser.add_argument("--record", help="also write a record of the run to this file")
    options = parser.parse_args(argv)

    work = options.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow: SIGNOFF_DIR is not set and no --work was given", file=sys.stderr)
        return 2
    work = Path(work).resolve()
    try:
        wall, cpu = run_flow(work)
        print(f"flow: {wall:.0f} s wall, {cpu:.0f} CPU-seconds", file=sys.stderr)
        values = figures(work)
        if options.record:
            write_record(options.record, work, values, wall, cpu)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
