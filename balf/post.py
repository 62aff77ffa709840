"""Entry point shared by the benches' post scripts."""

import os
import sys

from balf import measure, waves


def main(name, filename, columns, analyse, report, argv=None):
    """Read the bench's wrdata file (argument or $SIGNOFF_DIR), print its figures; 0, 1 or 2."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 1:
        path = argv[0]
    elif not argv and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], filename)
    else:
        print(f"{name}: give the path of {filename}, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = analyse(waves.read(path, columns))
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0
