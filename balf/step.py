"""Step bench: the 150 Hz step on transistors through the sign-off header and netlist."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from balf import deck, measure, model, ranges, waves
from balf import filter as biquad

DECK = deck.ROOT / "benches" / "step.sp"
COLUMNS = ["clk", "range_sel", "inp0", "inn0", "outp", "outn"]

# the deck's schedule, in clock cycles, and its differential step
STEP_CYCLE = 45.3
END_CYCLE = 200
STEP_V = 0.2


def analyse(wave):
    rise, input_step, output_step = ranges.single_step(wave, 150)
    return {"rise_150_cycles": rise, "dc_gain_db": measure.dc_gain_db(output_step, input_step)}


def model_rise(vvp, parameters, folder):
    """Rise time in cycles of the model for the deck's step, measured as on the transistors."""
    cycles = int(END_CYCLE)
    falling = np.arange(1, cycles + 1) * model.PERIOD
    start = STEP_CYCLE * model.PERIOD
    vin = np.where(falling > start, STEP_V, 0.0)
    rows = model.schedule(cycles, vin, 1, request_cycle=None)
    result = model.simulate(vvp, parameters, rows, folder, "step", quiet=True)
    input_time = np.array([0.0, start, start + 100e-9, falling[-1]])
    input_v = np.array([0.0, 0.0, STEP_V, STEP_V])
    rise, _, _ = ranges.step_response(falling, result["vout"], input_time, input_v, start, falling[-1],
                                      model.PERIOD, biquad.poles(150))
    return rise


def rise_error_pct(model_cycles, transistor_cycles):
    return 100.0 * abs(model_cycles - transistor_cycles) / transistor_cycles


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

    # the model with this corner's parameters, without noise as the transient has none
    from balf import blocks
    try:
        values = blocks.parameters(header, netlist, folder)
        parameters = Path(folder) / "model_parameters.txt"
        blocks.write(parameters, values)
        blocks.read(parameters)
        figures["model_rise_150_cycles"] = model_rise(model.build(folder), parameters, folder)
    except (blocks.BlocksError, deck.DeckError, model.ModelError, measure.MeasureError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    figures["rise_error_pct"] = rise_error_pct(figures["model_rise_150_cycles"], figures["rise_150_cycles"])

    print("step: model_rise_150_cycles and rise_error_pct come from the real-number model against "
          "these transistors; the other figures from the transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
