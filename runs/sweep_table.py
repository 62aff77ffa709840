"""Table of the figures that one bench printed in every run folder of a `signoff sim` sweep.

    python3 runs/sweep_table.py build/trim_pvt/spec/ota dac_lsb_uv dac_range_mv offset_mv
"""

import re
import sys
from pathlib import Path


LOGS = ("run.log", "post.log", "command.log")


def figures(folder, names):
    text = "\n".join((folder / log).read_text(errors="replace") for log in LOGS if (folder / log).is_file())
    values = []
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise ValueError(f"{folder}: no {name}")
        values.append(f"{float(found[-1]):.5g}")
    return values


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, names = Path(argv[1]), argv[2:]
    logs = sorted([*folder.glob("*/run.log"), *folder.glob("*/command.log")]) if folder.is_dir() else []
    if not logs:
        print(f"sweep_table: no run folders with a run.log or command.log under {folder}", file=sys.stderr)
        return 1
    print("| run | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    try:
        for log in logs:
            print(f"| {log.parent.name} | " + " | ".join(figures(log.parent, names)) + " |")
    except ValueError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
