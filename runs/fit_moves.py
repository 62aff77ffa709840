"""How far each of whole's fits moves for poles 3% off, from the run folders of a signoff sim of whole.

    PYTHONPATH=. python3 runs/fit_moves.py "COMMAND" FOLDER > runs/fit_moves_CORNER.txt
"""

import shlex
import sys
from pathlib import Path

from balf import measure, waves, whole


def main(argv):
    if len(argv) != 2:
        print("usage: fit_moves.py COMMAND FOLDER", file=sys.stderr)
        return 2
    command, folder = argv
    paths = sorted(Path(folder).glob("spec/whole/*/whole.txt"))
    if not paths:
        print(f"fit_moves: no whole.txt under {folder}/spec/whole", file=sys.stderr)
        return 1
    lines = ["Fits of `whole` on the CI schedule and how far each moves for poles 3% off", "",
             f"    PYTHONPATH=. python3 runs/fit_moves.py {shlex.join(argv)}", "",
             f"Runs made by `{command}`. The trimmed fits fail above 10 uV and the untrimmed one above 5%"
             " of its value. A run's wall time is from its deck to its wrdata file (one thread each).", "",
             "| run | window | fitted, uV | residual, uV | move for poles 3% off, uV | run wall time, minutes |",
             "|---|---|---|---|---|---|"]
    titles = {"untrimmed": "untrimmed, 150 Hz", 150: "trimmed, 150 Hz", 40: "trimmed, 40 Hz"}
    try:
        for path in paths:
            fitted = whole.fits(whole.events(waves.read(path, whole.COLUMNS)), spread=True)
            minutes = (path.stat().st_mtime - (path.parent / "run.sp").stat().st_mtime) / 60
            for name, (value, residual, moved) in fitted.items():
                lines.append(f"| {path.parent.name} | {titles[name]} | {value * 1e6:.2f} | {residual * 1e6:.3f} "
                             f"| {moved * 1e6:.2f} | {minutes:.1f} |")
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"fit_moves: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
