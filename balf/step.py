"""Step bench: the 150 Hz step on transistors through the sign-off header and netlist."""

import os
import subprocess
import sys
from pathlib import Path

from balf import deck, measure, ranges, waves

DECK = deck.ROOT / "benches" / "step.sp"
COLUMNS = ["clk", "range_sel", "inp0", "inn0", "outp", "outn"]


def analyse(wave):
    rise, input_step, output_step = ranges.single_step(wave, 150)
    return {"rise_150_cycles": rise, "dc_gain_db": measure.dc_gain_db(output_step, input_step)}


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"step: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    try:
        text = deck.for_signoff(DECK, header, netlist, folder)
    except deck.DeckError as error:
        print(f"step: {error}", file=sys.stderr)
        return 2
    path = Path(folder) / "step.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        print(f"step: can't start ngspice: {error}", file=sys.stderr)
        return 1
    log = done.stdout + done.stderr
    (Path(folder) / "step.log").write_text(log)
    # ngspice reports most errors on stderr
    failed = [line for line in log.split("\n") if line.startswith(("Error", "ERROR")) or "aborted" in line]
    if done.returncode != 0 or failed:
        print(f"step: ngspice failed ({done.returncode}, {failed[:1]}); see {folder}/step.log", file=sys.stderr)
        return 1
    try:
        figures = analyse(waves.read(Path(folder) / "step.txt", COLUMNS))
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
