"""Block runs at one corner that give the biquad's real-number model its parameters."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from balf import capacitors, deck, measure, noise, waves

DECK = deck.ROOT / "benches" / "model_ota.sp"
FILE_NAME = "model_parameters.txt"

UNIT_KEYS = [f"units_{cap}_{band}" for band in (150, 40) for cap in ("ca", "cb", "c1", "c4", "c5", "c6")] + ["units_co"]
SCALARS = (["temp_c", "vdd", "unit_cap_f"] + UNIT_KEYS
           + ["ota_gain", "ota_offset_v", "ota_lsb_v", "ota_full_scale_v", "ota_gm_s",
              "ota1_flicker_v2", "ota1_sampled_v2", "ota1_white_v2_hz",
              "ota2_flicker_v2", "ota2_sampled_v2", "ota2_white_v2_hz"])
CURVE = "ota_curve"
CURVE_LINES = 10

# static transfer: the gain is fitted within 0.3 of the swing, and the end
# segments must fall below 1% of it
TRIM_CODES = (1, -1, 63, -63)
CENTRE = 0.3
SWING_END = 0.01

FLICKER_BAND = (0.05, 100.0)
WHITE_BAND = (2e3, 10e3)
FLICKER_SPREAD = 3.0
NOISE_PHASE = 2

FAILED = re.compile(r"^\s*(error|warning from checkvalid)|aborted|transient op|singular matrix", re.I | re.M)


class BlocksError(Exception):
    """A netlist, run or parameter file that the model can't take its parameters from."""


# corner

def corner(header_text):
    """Temperature (C) and supply (V) that the sign-off header sets."""
    temps = re.findall(r"^\s*\.temp\s+(\S+)", header_text, re.I | re.M)
    supplies = re.findall(r"^\s*\.param\b.*?\bvdd\s*=\s*([^\s{}]+)", header_text, re.I | re.M)
    if len(temps) != 1 or len(supplies) != 1:
        raise BlocksError(f"the header sets .temp {len(temps)} times and vdd {len(supplies)} times, expected once each")
    try:
        return float(temps[0]), float(supplies[0])
    except ValueError:
        raise BlocksError(f"the header's .temp {temps[0]} or vdd={supplies[0]} is not a number") from None


# capacitor units

def capacitor_units(netlist_text, unit_cap_f=None):
    """Units of each ratio capacitor in each range, and of the output load Co, one side."""
    try:
        return capacitors.units(netlist_text, unit_cap_f)
    except capacitors.CapacitorError as error:
        raise BlocksError(str(error)) from None


# OTA runs

def segments(wave, period):
    """(level, code, vid, vod) of each held input level, vid and vod averaged over its last clock period."""
    wave.require(["vs", "trim", "vid", "vod"])
    time = wave.time
    key = np.stack([wave["vs"], wave["trim"]], axis=1)
    change = np.nonzero(np.any(key[1:] != key[:-1], axis=1))[0] + 1
    bounds = np.concatenate(([0], change, [time.size]))
    found = []
    for first, last in zip(bounds[:-1], bounds[1:] - 1):
        # the 5 ns edges between levels make runs of a point or two
        if time[last] - time[first] < 1.5 * period:
            continue
        window = (time[last] - period, time[last])
        code = key[first, 1]
        if abs(code - round(code)) > 1e-3:
            raise BlocksError(f"{wave.path}: trim code {code:g} at t = {time[first]:.6g} s is not a whole number")
        found.append((float(key[first, 0]), int(round(code)),
                      measure.mean_over(time, wave["vid"], *window), measure.mean_over(time, wave["vod"], *window)))
    return found


def null(points, what):
    """Input at zero output, interpolated between the two levels that bracket it."""
    points = sorted(points, key=lambda point: point[1])
    for (vid0, vod0), (vid1, vod1) in zip(points[:-1], points[1:]):
        if vod0 <= 0 <= vod1 and vod1 > vod0:
            return vid0 + (vid1 - vid0) * (0 - vod0) / (vod1 - vod0)
    raise BlocksError(f"{what}: the output does not cross zero between the levels "
                      f"({', '.join(f'{vod:.4g}' for _, vod in points)} V)")


def trim_steps(nulls):
    """Offset (as the ota bench prints it), mean LSB and full scale from the null inputs of each code."""
    missing = [code for code in (0, *TRIM_CODES) if code not in nulls]
    if missing:
        raise BlocksError(f"no null for trim code {missing[0]}")
    zero = nulls[0]
    # a positive code moves outp - outn up, so its null lies below code 0's
    lsb = ((zero - nulls[1]) + (nulls[-1] - zero)) / 2
    full_scale = ((zero - nulls[63]) + (nulls[-63] - zero)) / 2
    return -zero, lsb, full_scale


def static_curve(points):
    """Input against output at code 0, both rising, checked to reach both ends of the swing."""
    curve = np.array(sorted(points))
    if curve.shape[0] < 20:
        raise BlocksError(f"{curve.shape[0]} levels at code 0, expected at least 20")
    if np.any(np.diff(curve[:, 0]) <= 0) or np.any(np.diff(curve[:, 1]) <= 0):
        index = int(np.argmax((np.diff(curve[:, 0]) <= 0) | (np.diff(curve[:, 1]) <= 0)))
        raise BlocksError(f"the static transfer does not rise at {curve[index, 0]:.6g} V in, "
                          f"{curve[index, 1]:.6g} V out")
    centre = gain(curve)
    ends = np.diff(curve[[0, 1, -2, -1], 1])[[0, 2]] / np.diff(curve[[0, 1, -2, -1], 0])[[0, 2]]
    if np.any(ends > SWING_END * centre):
        raise BlocksError(f"the static transfer ends with a gain of {ends.max():.4g}, over "
                          f"{SWING_END:.0%} of {centre:.4g} at the centre, so it stops short of the swing's end")
    return curve


def gain(curve):
    """Slope at zero output of a cubic through the central part of the curve."""
    curve = np.asarray(curve, dtype=float)
    reach = CENTRE * min(abs(curve[0, 1]), abs(curve[-1, 1]))
    inside = curve[np.abs(curve[:, 1]) <= reach]
    if inside.shape[0] < 5:
        raise BlocksError(f"{inside.shape[0]} points within {reach:.3g} V of zero output, need 5 for the gain")
    zero = null([tuple(point) for point in curve], "static transfer")
    scale = np.max(np.abs(inside[:, 0] - zero))
    fit = np.polynomial.Polynomial.fit((inside[:, 0] - zero) / scale, inside[:, 1], 3, domain=[-1, 1])
    return float(fit.deriv()(0.0) / scale)


def slope(points):
    """Output over input between the two levels of the transconductance run."""
    if len(points) != 2:
        raise BlocksError(f"{len(points)} levels in the transconductance run, expected 2")
    (vid0, vod0), (vid1, vod1) = points
    if vid1 == vid0:
        raise BlocksError("the transconductance run's two levels have the same input")
    return (vod1 - vod0) / (vid1 - vid0)


def transconductance(output_slope, load, open_loop_gain):
    """Differential gm from the slope into a load to vcm on each side.

    The OTA's own output resistance, A/gm a side, is in parallel with the
    load, so the slope is gm R / (1 + gm R / A).
    """
    if load <= 0 or output_slope <= 0:
        raise BlocksError(f"slope {output_slope:.4g} into {load:.4g} Ohm gives no transconductance")
    remainder = 1 - output_slope / open_loop_gain
    if remainder <= 0:
        raise BlocksError(f"slope {output_slope:.4g} into {load:.4g} Ohm exceeds the gain {open_loop_gain:.4g}")
    return output_slope / (load * remainder)


def _logged(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(found) != 1:
        raise BlocksError(f"{len(found)} lines of {name} in the OTA run's log, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise BlocksError(f"{name} = {found[0]} in the OTA run's log is not a number") from None


def ota_figures(folder, log):
    """OTA keys from the static and transconductance runs written in the folder."""
    period = _logged(log, "period_s")
    load = _logged(log, "load_ohm")
    held = segments(waves.read(Path(folder) / "model_ota_static.txt"), period)

    by_code = {}
    for _, code, vid, vod in held:
        by_code.setdefault(code, []).append((vid, vod))
    for code in TRIM_CODES:
        if len(by_code.get(code, ())) != 2:
            raise BlocksError(f"{len(by_code.get(code, ()))} levels at trim code {code}, expected 2")
    curve = static_curve(by_code.get(0, []))
    nulls = {code: null(by_code[code], f"trim code {code}") for code in TRIM_CODES}
    nulls[0] = null([tuple(point) for point in curve], "trim code 0")
    offset, lsb, full_scale = trim_steps(nulls)

    open_loop_gain = gain(curve)
    centre = segments(waves.read(Path(folder) / "model_ota_gm.txt"), period)
    gm = transconductance(slope([(vid, vod) for _, _, vid, vod in centre]), load, open_loop_gain)
    return {"ota_gain": open_loop_gain, "ota_offset_v": offset, "ota_lsb_v": lsb,
            "ota_full_scale_v": full_scale, "ota_gm_s": gm, CURVE: [tuple(point) for point in curve]}


# noise

def flicker_coefficient(freq, density, band=FLICKER_BAND):
    """K of S(f) = K/f, fitted to the density in log over the band."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 5:
        raise BlocksError(f"{inside.sum()} points between {band[0]:g} and {band[1]:g} Hz, need 5 for the flicker fit")
    if np.any(density[inside] <= 0):
        raise BlocksError("flicker density not positive in the band")
    product = np.log(density[inside] * freq[inside])
    coefficient = math.exp(float(np.mean(product)))
    spread = float(np.max(np.abs(product - np.log(coefficient))))
    if spread > math.log(FLICKER_SPREAD):
        raise BlocksError(f"flicker density departs from K/f by a factor of {math.exp(spread):.3g} in the band")
    return coefficient


def white_density(freq, density, band=WHITE_BAND):
    """Median of the thermal density over the band (V^2/Hz)."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise BlocksError(f"{inside.sum()} points between {band[0]:g} and {band[1]:g} Hz, need 3 for the thermal density")
    value = float(np.median(np.asarray(density, dtype=float)[inside]))
    if value <= 0:
        raise BlocksError("thermal density not positive in the band")
    return value


def noise_figures(spectra):
    """Flicker and thermal noise of each OTA, input-referred, from the transfer-phase spectra.

    The sampled variance is what one charge transfer sees through the closed loop's bandwidth;
    the density serves the open-loop calibration, where the OTA averages its own noise.
    """
    figures = {}
    for ota, spectrum in spectra.items():
        figures[f"ota{ota}_flicker_v2"] = flicker_coefficient(spectrum.freq, spectrum.input_flicker(spectrum.freq))
        figures[f"ota{ota}_sampled_v2"] = spectrum.sampled() / spectrum.closed_loop_gain() ** 2
        figures[f"ota{ota}_white_v2_hz"] = white_density(spectrum.freq, spectrum.thermal / spectrum.gain ** 2)
    return figures


# runs

def _ngspice(path, folder, name):
    """Runs one deck; the log, and the CPU seconds that it took."""
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BlocksError(f"can't start ngspice: {error}") from None
    after = os.times()
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failed = FAILED.search(log)
    if done.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit code {done.returncode}"
        raise BlocksError(f"ngspice failed on {name} ({reason}); see {folder}/{name}.log")
    seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return log, seconds


def parameters(header, netlist, folder, cpu=None):
    """Every key of the parameter file, from the OTA and noise runs made in folder.

    cpu, if given, gets the CPU seconds of each run.
    """
    header, netlist, folder = (Path(name).resolve() for name in (header, netlist, folder))
    try:
        header_text = Path(header).read_text()
        netlist_text = Path(netlist).read_text()
    except OSError as error:
        raise BlocksError(f"can't read {error.filename}: {error.strerror}") from None
    temp_c, vdd = corner(header_text)
    found = {"temp_c": temp_c, "vdd": vdd}
    cpu = {} if cpu is None else cpu

    path = folder / "model_ota.sp"
    try:
        path.write_text(deck.for_signoff(DECK, header, netlist, folder))
    except deck.DeckError as error:
        raise BlocksError(str(error)) from None
    for name in ("model_ota_static.txt", "model_ota_gm.txt"):
        (folder / name).unlink(missing_ok=True)
    log, cpu["ota"] = _ngspice(path, folder, "model_ota")
    try:
        found.update(ota_figures(folder, log))
    except (waves.WaveError, measure.MeasureError) as error:
        raise BlocksError(str(error)) from None

    # the noise bench's own deck, with all four spectra, read for the transfer phase alone
    try:
        devices = noise.ota_devices(netlist_text)
        path = folder / "noise.sp"
        path.write_text(noise.bench_deck(header, netlist, devices))
        for ota in noise.OTAS:
            for phase in noise.PHASES:
                (folder / f"noise_ota{ota}_p{phase}.raw").unlink(missing_ok=True)
        log, cpu["noise"] = _ngspice(path, folder, "noise")
        found["unit_cap_f"] = noise.unit_cap_from(log)
        found.update(capacitor_units(netlist_text, found["unit_cap_f"]))
        spectra = {ota: noise.Spectrum(noise.read_raw(folder / f"noise_ota{ota}_p{NOISE_PHASE}.raw"),
                                       ota, NOISE_PHASE, devices) for ota in noise.OTAS}
    except noise.NoiseError as error:
        raise BlocksError(str(error)) from None
    found.update(noise_figures(spectra))
    return found


# parameter file

def _number(value):
    return repr(int(value)) if isinstance(value, (int, np.integer)) else repr(float(value))


def write(path, params, note=None):
    """The parameter file: one key a line, then one ota_curve line a point."""
    missing = [key for key in (*SCALARS, CURVE) if key not in params]
    if missing:
        raise BlocksError(f"no value for {missing[0]}, so {path} is not written")
    lines = ["# BALF model parameters at one corner, from balf.blocks"]
    if note:
        lines.append(f"# {note}")
    lines += [f"{key} {_number(params[key])}" for key in SCALARS]
    lines.append("# open-loop static transfer: differential input and output (V), offset kept")
    lines += [f"{CURVE} {_number(vin)} {_number(vout)}" for vin, vout in params[CURVE]]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Parameters from a file that write made, every key checked."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BlocksError(f"can't read {path}: {error.strerror}") from None

    found, where, curve = {}, {}, []
    number = 0
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key != CURVE and key not in SCALARS:
            raise BlocksError(f"{path}:{number}: unknown key {key}")
        if key in where:
            raise BlocksError(f"{path}:{number}: {key} repeated (first on line {where[key]})")
        expected = 2 if key == CURVE else 1
        if len(values) != expected:
            raise BlocksError(f"{path}:{number}: {key} has {len(values)} values, expected {expected}")
        try:
            parsed = [float(value) for value in values]
        except ValueError:
            raise BlocksError(f"{path}:{number}: {key} value {' '.join(values)} is not a number") from None
        if not all(math.isfinite(value) for value in parsed):
            raise BlocksError(f"{path}:{number}: {key} value {' '.join(values)} is not finite")

        if key == CURVE:
            if curve and (parsed[0] <= curve[-1][0] or parsed[1] <= curve[-1][1]):
                raise BlocksError(f"{path}:{number}: {CURVE} does not rise in both columns "
                                  f"({' '.join(values)} after {curve[-1][0]!r} {curve[-1][1]!r})")
            curve.append(tuple(parsed))
            continue
        value = parsed[0]
        if key in UNIT_KEYS:
            # an extracted core gives real counts, parasitic capacitance between the plates included
            if value < 1:
                raise BlocksError(f"{path}:{number}: {key} value {values[0]} is less than one unit")
            if value.is_integer():
                value = int(value)
        found[key] = value
        where[key] = number

    for key in SCALARS:
        if key not in found:
            raise BlocksError(f"{path}:{number}: the file ends without {key}")
    if len(curve) < CURVE_LINES:
        raise BlocksError(f"{path}:{number}: {len(curve)} {CURVE} lines, expected at least {CURVE_LINES}")
    found[CURVE] = curve
    return found


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"blocks: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    cpu = {}
    try:
        found = parameters(header, netlist, folder, cpu)
        title = Path(header).read_text().split("\n")[0].lstrip("* ").strip()
        path = Path(folder) / FILE_NAME
        write(path, found, note=f"corner: {title}")
        read(path)
    except (OSError, BlocksError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    for key in SCALARS:
        print(f"{key} = {found[key]:.6g}")
    for run, seconds in cpu.items():
        print(f"{run}_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
