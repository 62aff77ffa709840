"""Run time of every bench and corner from the run folders of a sign-off run.

    python3 runs/cpu_table.py build/signoff/balf [build/signoff/balf_ota ...]

A run starts when signoff writes the command line beside its log (run.log.cmd for a deck,
command.log.cmd for a command bench) and ends with the last write of that log or of the
post script's post.log.
Every run is one ngspice thread, so on a machine with a core for each run the time of a
run is its CPU time.

A deck's run has finished when ngspice has closed its log with "Simulation executed" (every
deck of the project has a .control section). A run that signoff killed at its time-out, or one
that crashed, leaves no such line, and its log was last written a few seconds after the start,
so its time can't be read from the folder: it is listed apart and left out of the totals.
A command bench's log has no such mark, so its runs are all taken as finished.
"""

import sys
from collections import defaultdict
from pathlib import Path


FINISHED = "Simulation executed"


def finished(log):
    """False for a deck's log that ngspice did not close (a command bench's log is taken as closed)."""
    return log.name != "run.log" or FINISHED in log.read_text(errors="replace")


def runs(top, unfinished=None):
    """(bench, corner, start, end) of every finished run folder under top/spec and top/faults.

    The (bench, corner, start, folder) of each deck run that did not finish go into unfinished.
    """
    found = []
    logs = sorted([*top.glob("**/run.log"), *top.glob("**/command.log")])
    for log in logs:
        command = log.with_name(log.name + ".cmd")
        if not command.is_file():
            continue
        parts = log.parent.relative_to(top).parts
        if len(parts) < 3:
            continue
        bench = parts[-2] if parts[0] == "spec" else f"{parts[0]}/{parts[-2]}"
        corner = parts[-1].split("_sample_")[0]
        if not finished(log):
            if unfinished is not None:
                unfinished.append((bench, corner, command.stat().st_mtime, log.parent))
            continue
        post = log.with_name("post.log")
        end = max(log.stat().st_mtime, post.stat().st_mtime if post.is_file() else 0.0)
        found.append((bench, corner, command.stat().st_mtime, end))
    return found


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    every, unfinished = [], []
    for name in argv[1:]:
        top = Path(name)
        found = runs(top, unfinished) if top.is_dir() else []
        if not found:
            print(f"cpu_table: no run folders under {top}", file=sys.stderr)
            return 1
        every += found

    start = min(run[2] for run in every)
    total = defaultdict(float)
    count = defaultdict(int)
    longest = defaultdict(float)
    last = defaultdict(float)
    for bench, corner, begin, end in every:
        key = (bench, corner)
        total[key] += end - begin
        count[key] += 1
        longest[key] = max(longest[key], end - begin)
        last[key] = max(last[key], end - start)

    print("| bench | corner | runs | seconds | longest run | ends at |")
    print("|---|---|---|---|---|---|")
    for key in sorted(total):
        print(f"| {key[0]} | {key[1]} | {count[key]} | {total[key]:.0f} | {longest[key]:.0f} | {last[key]:.0f} |")
    span = max(run[3] for run in every) - start
    print(f"\nAll runs: {sum(total.values()):.0f} s in {sum(count.values())} runs, "
          f"first start to last end {span:.0f} s")
    if unfinished:
        print(f"\n{len(unfinished)} deck runs did not finish (killed at their time-out, or crashed); "
              "their time is not in the table:")
        for bench, corner, begin, folder in sorted(unfinished, key=lambda run: run[2]):
            print(f"- {bench} {corner}, started at {begin - start:.0f} s: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
