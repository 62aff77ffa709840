"""Model bench: the real-number model in Icarus, with parameters from this corner's block runs."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from balf import deck
from balf import filter as biquad

FS = biquad.FS
PERIOD = 1.0 / FS
SOURCES = [deck.ROOT / "rtl" / "balf_cal.sv", deck.ROOT / "model" / "balf_model.sv",
           deck.ROOT / "model" / "balf_bench.sv"]

# schedule in clock cycles, as in the transistor benches
RESET_CYCLES = 3.3
REQUEST_CYCLE = 10

# small-signal response: a one-cycle input pulse once the calibrated filter has settled
PULSE_V = 0.5
PULSE_CYCLE = {150: 1000, 40: 4000}
RESPONSE_CYCLES = 4096

# THD: 0.8 Vpp differential at 50 Hz, 150 Hz range, 50 whole periods in 32768 cycles
THD_AMPLITUDE = 0.4
THD_HZ = 50.0
THD_START = 4096
THD_CYCLES = 32768

SHAPE_SPAN = (0.1, 3.0)
SEED = 1

# the bench's output columns, with each trim code as a signed number of half LSBs
COLUMNS = ["cycle", "vout", "v1", "done", "cal", "code1_half_lsb", "code2_half_lsb"]


class ModelError(Exception):
    """The model can't be built or run, or its output can't give a figure."""


# Icarus

def build(folder, sources=SOURCES):
    """Compile the model bench into folder; returns the vvp file."""
    target = Path(folder) / "balf_model.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)],
                              capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"can't start iverilog: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def schedule(cycles, vin=0.0, range_sel=1, request_cycle=REQUEST_CYCLE):
    """Rows of (vin, range_sel, cal_req), one a clock cycle; vin may be an array."""
    rows = np.zeros((cycles, 3))
    rows[:, 0] = vin
    rows[:, 1] = range_sel
    if request_cycle is not None:
        rows[request_cycle:, 2] = 1
    return rows


def simulate(vvp, parameters, rows, folder, name, seed=SEED, quiet=False, reset_cycles=RESET_CYCLES,
             offsets=(0.0, 0.0)):
    """One model run; returns its output columns by name, one row a cycle.

    offsets are input offsets (V) added to OTA1's and OTA2's own, as a mismatch draw would.
    """
    folder = Path(folder)
    schedule_path = folder / f"{name}.schedule"
    out_path = folder / f"{name}.out"
    np.savetxt(schedule_path, rows, fmt="%.12g %d %d")
    command = ["vvp", "-n", str(vvp), f"+parameters={parameters}", f"+schedule={schedule_path}",
               f"+out={out_path}", f"+reset_ns={reset_cycles * PERIOD * 1e9:.3f}", f"+seed={seed}",
               f"+offset1={offsets[0]:.9g}", f"+offset2={offsets[1]:.9g}"]
    if quiet:
        command.append("+quiet")
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"can't start vvp: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    messages = [line for line in log.split("\n") if line.startswith(("balf_model:", "balf_bench:"))]
    if done.returncode != 0 or messages or "FATAL" in log:
        raise ModelError(f"model run {name} failed: {(messages or [log.strip()[-300:]])[0]}")
    return read_output(out_path, len(rows))


def read_output(path, cycles):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    names = lines[0].split()
    if names != COLUMNS:
        raise ModelError(f"{path}: unexpected header {lines[0]!r}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path}: a row is not numeric") from None
    if table.shape != (cycles, len(names)):
        raise ModelError(f"{path}: {table.shape[0] if table.ndim else 0} rows for {cycles} cycles")
    return {name: table[:, index] for index, name in enumerate(names)}


def calibrated_at(result, cycle):
    """Fail unless calibration has finished, and the filter runs, by a given cycle."""
    if not (result["done"][cycle] == 1 and result["cal"][cycle] == 0):
        raise ModelError(f"calibration had not finished by cycle {cycle}")


# Small-signal response

def pulse_response(vvp, parameters, folder, range_hz):
    """Output per volt of a one-cycle input pulse, from the cycle before it shows."""
    start = PULSE_CYCLE[range_hz]
    vin = np.zeros(start + RESPONSE_CYCLES)
    vin[start] = PULSE_V
    rows = schedule(vin.size, vin, 1 if range_hz == 150 else 0)
    result = simulate(vvp, parameters, rows, folder, f"pulse_{range_hz}", quiet=True)
    calibrated_at(result, start - 64)
    return response_from(result["vout"], start)


def response_from(vout, start, pulse=PULSE_V):
    # row k holds the output just before the falling edge that samples input k
    before = vout[start - 64:start + 1]
    base = vout[start]
    response = (vout[start:] - base) / pulse
    scale = np.max(np.abs(response))
    if scale == 0:
        raise ModelError("the output did not move after the input pulse")
    if np.max(np.abs(before - base)) / pulse > 1e-6 * scale:
        raise ModelError("the output was still moving before the input pulse")
    if np.max(np.abs(response[-64:])) > 1e-5 * scale:
        raise ModelError("the pulse response had not died away at the end of the run")
    return response


def magnitude(response, freq):
    """|H| at the given frequencies from a sampled pulse response."""
    steps = np.arange(response.size)
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    return np.abs(np.exp(-2j * np.pi * np.outer(freq, steps) / FS) @ response)


def f3db(response):
    """Frequency where |H| falls 3 dB below its DC value."""
    target = magnitude(response, 0.0)[0] / np.sqrt(2.0)
    grid = np.geomspace(0.5, FS / 4, 2000)
    below = np.nonzero(magnitude(response, grid) < target)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point between 0.5 Hz and fs/4")
    low, high = grid[below[0] - 1], grid[below[0]]
    return optimize.brentq(lambda freq: magnitude(response, freq)[0] - target, low, high, xtol=1e-6)


def normalised_db(response, corner, ratios):
    return 20.0 * np.log10(magnitude(response, ratios * corner) / magnitude(response, 0.0)[0])


def shape_db(response_150, f150, response_40, f40, points=400):
    """Largest difference of the two magnitude responses on frequency over own f-3dB."""
    ratios = np.geomspace(*SHAPE_SPAN, points)
    return float(np.max(np.abs(normalised_db(response_150, f150, ratios)
                               - normalised_db(response_40, f40, ratios))))


# Distortion

def thd_db(samples, fundamental_bin):
    """Harmonics up to fs/2 against the fundamental, on a record of whole periods."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    if fundamental_bin < 1 or fundamental_bin * 2 >= spectrum.size:
        raise ModelError(f"fundamental bin {fundamental_bin} outside the record's spectrum")
    harmonics = np.arange(2 * fundamental_bin, spectrum.size, fundamental_bin)
    fundamental = spectrum[fundamental_bin]
    if fundamental == 0:
        raise ModelError("no fundamental in the record")
    return 10.0 * np.log10(np.sum(spectrum[harmonics]) / fundamental)


def sine_run(vvp, parameters, folder, amplitude=THD_AMPLITUDE, freq=THD_HZ, range_hz=150, seed=SEED, quiet=False):
    """THD of the output for a sine."""
    cycles = THD_START + THD_CYCLES
    periods = freq * THD_CYCLES / FS
    if abs(periods - round(periods)) > 1e-9:
        raise ModelError(f"{freq} Hz is not a whole number of periods in {THD_CYCLES} cycles")
    time = np.arange(1, cycles + 1) * PERIOD
    vin = amplitude * np.sin(2 * np.pi * freq * time)
    vin[:THD_START // 2] = 0.0
    rows = schedule(cycles, vin, 1 if range_hz == 150 else 0)
    result = simulate(vvp, parameters, rows, folder, f"sine_{range_hz}_{amplitude:g}", seed=seed, quiet=quiet)
    calibrated_at(result, THD_START // 2)
    return thd_db(result["vout"][THD_START:], int(round(periods)))


# Bench

def figures(vvp, parameters, folder):
    response_150 = pulse_response(vvp, parameters, folder, 150)
    response_40 = pulse_response(vvp, parameters, folder, 40)
    f150 = f3db(response_150)
    f40 = f3db(response_40)
    return {
        "f3db_150_hz": f150,
        "f3db_40_hz": f40,
        "shape_db": shape_db(response_150, f150, response_40, f40),
        "thd_db": sine_run(vvp, parameters, folder),
    }


def main():
    from balf import blocks

    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"model: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        values = blocks.parameters(header, netlist, folder)
        parameters = folder / "model_parameters.txt"
        blocks.write(parameters, values)
        blocks.read(parameters)
        vvp = build(folder)
        results = figures(vvp, parameters, folder)
    except (blocks.BlocksError, deck.DeckError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("model: every figure below comes from the real-number model (model/balf_model.sv) with "
          "parameters from this corner's block simulations; the responses are noiseless, the THD run has noise")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    used = os.times()
    print(f"model_cpu_s = {used.children_user + used.children_system + used.user + used.system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
