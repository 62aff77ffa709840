"""Table of the trim DAC's step and range over the tt mismatch samples of an ota run folder.

    python3 runs/ota_mismatch_dac.py build/ota_mismatch_dac/spec/ota_steps   (make ota-mismatch-dac)

Reads offset_mv, dac_lsb_uv and dac_range_mv from tt_sample_N/run.log (N = 1, 2, ...) and
fails when a log or a figure is missing. The sign-off's ota bench measures the DAC at nominal
only, so the samples come from runs/ota_mismatch_dac/ota_steps.sp, which measures it in each.
"""

import re
import statistics
import sys
from pathlib import Path

NAMES = ("offset_mv", "dac_lsb_uv", "dac_range_mv")


def read(log):
    text = log.read_text()
    values = []
    for name in NAMES:
        found = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not found:
            raise ValueError(f"{log}: no line '{name} = number'")
        values.append(float(found.group(1)))
    return values


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    top = Path(argv[1])
    logs = sorted(top.glob("tt_sample_*/run.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    if not logs:
        print(f"ota_mismatch_dac: no tt_sample_*/run.log under {top}", file=sys.stderr)
        return 1
    try:
        rows = [(log.parent.name.rsplit("_", 1)[1], read(log)) for log in logs]
    except ValueError as error:
        print(f"ota_mismatch_dac: {error}", file=sys.stderr)
        return 1
    print("| sample | offset_mv | dac_lsb_uv | dac_range_mv |")
    print("|---|---|---|---|")
    for sample, (offset, lsb, span) in rows:
        print(f"| {sample} | {offset:.4f} | {lsb:.2f} | {span:.3f} |")
    print()
    for index, name in enumerate(NAMES):
        values = [row[1][index] for row in rows]
        print(f"{name}: {min(values):.4g} to {max(values):.4g}, mean {statistics.mean(values):.4g}, "
              f"sigma {statistics.stdev(values):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
