"""Noise bench: .noise of both OTAs at static phase levels plus sampled kT/C, shaped by the biquad."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from balf import capacitors, deck
from balf import filter as biquad

DECK = deck.ROOT / "benches" / "noise.sp"
FS = biquad.FS
BAND = (0.05, FS / 2)
BOLTZMANN = 1.380649e-23
DECISION_CYCLES = 8
THREE_SIGMA = 3.0
OTA = "balf_ota"
PHASES = (1, 2)
OTAS = (1, 2)

CAPACITOR_NAMES = ("ca", "cb", "c1", "c4", "c5", "c6")
# resistor elements inside the kit's poly resistor subcircuits, each with its own noise vectors
RESISTOR_ELEMENTS = {
    "sky130_fd_pr__res_high_po": ("rhead", "rbody"),
    "sky130_fd_pr__res_high_po_0p35": ("x0.rhead", "x0.rbody"),
}


class NoiseError(Exception):
    """A spectrum, netlist or log that the estimate can't use."""


# ngspice ascii raw files

def read_raw(path):
    """Vectors of an ascii raw file, by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"can't read {path}: {error.strerror}") from None
    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count in the header") from None
    if "real" not in fields.get("Flags", ""):
        raise NoiseError(f"{path}: not a real-valued ascii raw file")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 3:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1].lower())
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise NoiseError(f"{path}: no Values section after {count} variables")

    values = []
    for line in lines[start + 1:]:
        parts = line.split()
        if not parts:
            continue
        try:
            values.append(float(parts[-1]))
        except ValueError:
            raise NoiseError(f"{path}: garbled value line {line!r}") from None
        if len(parts) == 2 and int(parts[0]) != len(values) // count:
            raise NoiseError(f"{path}: point {parts[0]} out of order")
    if len(values) != count * points:
        raise NoiseError(f"{path}: {len(values)} values, expected {count} x {points}")
    data = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    return dict(zip(names, data.T))


# netlist

def subcircuits(text):
    """Instance lines of every .subckt, continuation lines joined and comments dropped."""
    joined = deck.netlist_lines(text)
    found, current = {}, None
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
    return found


def _master(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


def ota_devices(text, top=OTA):
    """Transistors and poly resistors of the OTA (with its DAC) as (path inside the OTA, kit model)."""
    cells = subcircuits(text)
    if top not in cells:
        raise NoiseError(f"no .subckt {top} in the netlist")
    devices = []

    def walk(cell, prefix):
        for words in cells[cell]:
            kind = words[0][0].lower()
            if kind != "x":
                if kind in "rmdqj":
                    raise NoiseError(f"{cell}: element {words[0]} would make noise that the bench does not collect")
                continue
            master = _master(words)
            name = prefix + words[0].lower()
            if master in cells:
                walk(master, name + ".")
            elif re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", master) or master in RESISTOR_ELEMENTS:
                devices.append((name, master))
            elif not master.startswith("sky130_fd_pr__cap_"):
                raise NoiseError(f"{cell}: {words[0]} is a {master}, whose noise the bench does not collect")

    walk(top, "")
    if not devices:
        raise NoiseError(f"no transistors in {top}")
    return devices


def unit_counts(text, unit_cap=None):
    """Units of every ratio capacitor in the 150 Hz range, one side (real counts for an extracted core)."""
    try:
        units = capacitors.units(text, unit_cap)
    except capacitors.CapacitorError as error:
        raise NoiseError(str(error)) from None
    return {cap: units[f"units_{cap}_150"] for cap in CAPACITOR_NAMES}


def ratios(counts):
    return (counts["c1"] / counts["ca"], counts["c4"] / counts["cb"],
            counts["c5"] / counts["ca"], counts["c6"] / counts["cb"])


# spectra

def vector_name(ota, phase, path, model):
    return f"onoise.m.xp{phase}.x{ota}.{path}.m{model}"


def device_vectors(ota, phase, path, model):
    """(total, flicker) noise vector names of one device, one pair for each resistor element."""
    if model in RESISTOR_ELEMENTS:
        return [(f"onoise_r.xp{phase}.x{ota}.{path}.{element}", f"onoise_r.xp{phase}.x{ota}.{path}.{element}_1overf")
                for element in RESISTOR_ELEMENTS[model]]
    base = vector_name(ota, phase, path, model)
    return [(base, base + ".1overf")]


def wanted(ota, phase, devices):
    names = ["onoise_spectrum", "inoise_spectrum"]
    for device in devices:
        for pair in device_vectors(ota, phase, *device):
            names += pair
    return names


class Spectrum:
    """One .noise run: output spectra (V^2/Hz) and the closed-loop gain from the OTA's input."""

    def __init__(self, raw, ota, phase, devices):
        missing = [name for name in wanted(ota, phase, devices) if name not in raw]
        if "frequency" not in raw or missing:
            raise NoiseError(f"OTA{ota} in p{phase}: no vector {(missing or ['frequency'])[0]}")
        self.freq = raw["frequency"]
        if self.freq.size < 2 or np.any(np.diff(self.freq) <= 0) or self.freq[0] <= 0:
            raise NoiseError(f"OTA{ota} in p{phase}: frequencies not rising")
        if np.any(raw["inoise_spectrum"] <= 0):
            raise NoiseError(f"OTA{ota} in p{phase}: input noise not positive")
        self.output = raw["onoise_spectrum"] ** 2
        self.gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
        pairs = [pair for device in devices for pair in device_vectors(ota, phase, *device)]
        self.ota = sum(raw[total] ** 2 for total, _ in pairs)
        self.flicker = sum(raw[flicker] ** 2 for _, flicker in pairs)
        self.thermal = np.clip(self.ota - self.flicker, 0.0, None)

    def closed_loop_gain(self, low=100.0, high=10e3):
        """1/beta: the gain between the loop's low-frequency hold and its bandwidth."""
        inside = (self.freq >= low) & (self.freq <= high)
        if not inside.any():
            raise NoiseError(f"no points between {low:g} and {high:g} Hz")
        return float(np.median(self.gain[inside]))

    def sampled(self):
        """Output variance of the OTA's own noise as a sample sees it, in-band flicker left out."""
        spectrum = np.where(self.freq <= FS / 2, self.thermal, self.ota)
        return float(np.trapezoid(spectrum, self.freq))

    def held(self):
        """Output variance from every device, the OTA's in-band flicker left out."""
        spectrum = self.output - np.where(self.freq <= FS / 2, self.flicker, 0.0)
        return float(np.trapezoid(spectrum, self.freq))

    def input_flicker(self, freq):
        return log_interpolate(freq, self.freq, self.flicker / self.gain ** 2)

    def input_total(self, freq):
        return log_interpolate(freq, self.freq, self.ota / self.gain ** 2)


def log_interpolate(freq, known_freq, known):
    known = np.clip(known, 1e-300, None)
    return np.exp(np.interp(np.log(freq), np.log(known_freq), np.log(known)))


# biquad noise transfer

def responses(freq, k, kp1=0.0, kp2=0.0):
    """Transfer to the ADC's sample from each injection point, at freq (Hz).

    The charge state S of integrator 1 and T of integrator 2 are taken at the
    end of p2, as in balf.filter:
        S += K1 Vin' + K1 a1 + K5 a5 - K5 Vfb' + (K1 + K5) x + Kp1 (x - x')
        T += -K6 Vfb' + K6 a6 + K4 (S + x) + K4 a4 + (K4 + K6) y + Kp2 (y - y')
    where a primed value is one cycle old, Vfb is the output that C5 and C6
    sample in p1, x and y are OTA1's and OTA2's input errors at the end of
    p2, and the a terms are the capacitors' sampled kT/C referred to their
    own input. Kp is the summing node's own capacitance over CA or CB.
    """
    k1, k4, k5, k6 = k
    d = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) / FS)
    one = np.ones_like(d)
    zero = np.zeros_like(d)
    d1 = 1 - d
    denominator = d1 * (1 - d + k6 * d) + k4 * k5 * d

    # (into S, into T, straight into the ADC's sample), feedback terms folded in
    paths = {
        "vin": (k1 * d, zero, zero),
        "c1": (k1 * one, zero, zero),
        "c5": (k5 * one, zero, zero),
        "c4": (zero, k4 * one, zero),
        "c6": (zero, k6 * one, zero),
        "ota1": ((k1 + k5) + kp1 * d1, k4 * one, zero),
        # white: the p1 output carries -Kp2 y, seen by C5, C6 and the ADC
        "ota2": (k5 * kp2 * d, (k4 + k6) + kp2 * d1 + k6 * kp2 * d, -kp2 * one),
        # OTA2's noise in hold, sampled by C5 and C6 at the end of p1
        "held_feedback": (-k5 * d, -k6 * d, zero),
        # and by the ADC at its own instant
        "held_adc": (zero, zero, one),
        # slow OTA2 error: the same value in both phases
        "ota2_flicker": (-k5 * d, (k4 + k6) + kp2 * d1 - k6 * d, one),
    }
    paths["ota1_flicker"] = paths["ota1"]
    return {name: (k4 * into_s + d1 * into_t) / denominator + direct
            for name, (into_s, into_t, direct) in paths.items()}


def band_grid(points=4000):
    return np.geomspace(BAND[0], BAND[1], points)


def white_in_band(response, freq, variance):
    """In-band output variance of a white sampled error of the given variance."""
    return float(np.trapezoid(np.abs(response) ** 2, freq) * variance / (FS / 2))


def colored_in_band(response, freq, density):
    """In-band output variance of a slow input error with one-sided density (V^2/Hz)."""
    return float(np.trapezoid(np.abs(response) ** 2 * density, freq))


def ktc_variance(capacitance, temp_c):
    """Differential variance that one switched capacitor adds each cycle.

    Both sides and both phases sample kT/C, so 4 kT/C referred to the
    capacitor's own input.
    """
    if capacitance <= 0:
        raise NoiseError(f"capacitance {capacitance} is not positive")
    return 4 * BOLTZMANN * (temp_c + 273.15) / capacitance


def decision_variance(density_of, window=DECISION_CYCLES / FS, low=BAND[0], high=100e6, points=400000):
    """Variance of the input error averaged over one decision window.

    Error below low is offset that calibration removes once; the average's
    weight is |sinc(pi f T)|^2.
    """
    freq = np.geomspace(low, high, points)
    weight = np.sinc(freq * window) ** 2
    return float(np.trapezoid(density_of(freq) * weight, freq))


# estimate

def estimate(spectra, counts, unit_cap, temp_c):
    """Figures (uV) from the four spectra {(ota, phase): Spectrum}, the 150 Hz units and the unit capacitance."""
    k = ratios(counts)
    k1, k4, k5, k6 = k
    gain1 = spectra[1, 2].closed_loop_gain()
    gain2 = spectra[2, 2].closed_loop_gain()
    kp1 = gain1 - 1 - k1 - k5
    kp2 = gain2 - 1 - k4 - k6
    freq = band_grid()
    shape = responses(freq, k, kp1, kp2)

    terms = {}
    ktc = {name: white_in_band(shape[name], freq, ktc_variance(counts[name] * unit_cap, temp_c))
           for name in ("c1", "c5", "c4", "c6")}
    terms["ktc"] = sum(ktc.values())

    # sampled OTA noise, referred to the OTA's input by the closed-loop gain in p2
    sampled1 = spectra[1, 2].sampled() / gain1 ** 2
    sampled2 = spectra[2, 2].sampled() / gain2 ** 2
    terms["ota1_thermal"] = white_in_band(shape["ota1"], freq, sampled1)
    terms["ota2_thermal"] = white_in_band(shape["ota2"], freq, sampled2)

    held = spectra[2, 1].held()
    terms["held"] = (white_in_band(shape["held_adc"], freq, held)
                     + white_in_band(shape["held_feedback"], freq, held))

    terms["ota1_flicker"] = colored_in_band(shape["ota1_flicker"], freq, spectra[1, 2].input_flicker(freq))
    terms["ota2_flicker"] = colored_in_band(shape["ota2_flicker"], freq, spectra[2, 2].input_flicker(freq))

    figures = {"noise_uvrms": math.sqrt(sum(terms.values())) * 1e6}
    figures.update({f"noise_{name}_uvrms": math.sqrt(value) * 1e6 for name, value in terms.items()})
    figures.update({f"noise_ktc_{name}_uvrms": math.sqrt(value) * 1e6 for name, value in ktc.items()})
    for ota in OTAS:
        for phase in PHASES:
            gain = spectra[ota, phase].closed_loop_gain()
            figures[f"sampled_ota{ota}_p{phase}_uvrms"] = math.sqrt(spectra[ota, phase].sampled()) / gain * 1e6
    figures["held_output_uvrms"] = math.sqrt(held) * 1e6
    figures["held_output_ota2_share_uvrms"] = math.sqrt(spectra[2, 1].sampled()) * 1e6
    for ota in OTAS:
        flicker = spectra[ota, 1].input_flicker(freq)
        figures[f"ota{ota}_input_flicker_uvrms"] = math.sqrt(
            float(np.trapezoid(np.where(freq <= 150, flicker, 0.0), freq))) * 1e6

    # one calibration decision, OTA input-referred; the p1 run has the summing
    # node on CA alone, as in calibration
    for ota in OTAS:
        sigma = math.sqrt(decision_variance(spectra[ota, 1].input_total))
        figures[f"decision_noise{ota}_uv"] = THREE_SIGMA * sigma * 1e6
    figures["decision_noise1_input_uv"] = 2 * figures["decision_noise1_uv"]

    figures["unit_cap_ff"] = unit_cap * 1e15
    figures["closed_loop_gain1_p2"] = gain1
    figures["closed_loop_gain2_p2"] = gain2
    return figures


# deck and run

def bench_deck(header, netlist, devices):
    """The noise deck for signoff: header and netlist first, the deck's own models and cells dropped.

    Each write line of the deck gets the OTA's own device vectors, which
    ngspice names after the run's OTA and phase.
    """
    try:
        lines = DECK.read_text().split("\n")
        corner = [line for line in Path(header).read_text().split("\n") if re.match(r"\s*\.param\s", line, re.I)]
    except OSError as error:
        raise NoiseError(f"can't read {error.filename}: {error.strerror}") from None
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.lib\s", line, re.I):
            continue
        include = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if include and not deck.KIT.search(include[1]):
            continue
        write = re.match(r"\s*write\s+noise_ota(\d)_p(\d)\.raw\b", line)
        if write:
            ota, phase = int(write[1]), int(write[2])
            line = f"write noise_ota{ota}_p{phase}.raw " + " ".join(wanted(ota, phase, devices))
        if re.fullmatch(r"\s*\.end\s*", line, re.I):
            body += corner
        body.append(line)
    runs = sum(1 for line in body if line.startswith("write noise_ota"))
    if runs != len(OTAS) * len(PHASES):
        raise NoiseError(f"{DECK}: {runs} write lines, expected {len(OTAS) * len(PHASES)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def unit_cap_from(log):
    found = re.findall(r"^unit_cap_f = (\S+)", log, re.M)
    if len(found) != 1:
        raise NoiseError("no single unit_cap_f line in the ngspice log")
    value = float(found[0])
    if not 20e-15 < value < 60e-15:
        raise NoiseError(f"unit capacitance {value:g} F is not near 40 fF")
    return value


def main():
    try:
        header, netlist, folder, temp = (os.environ[name] for name in
                                         ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"))
    except KeyError as missing:
        print(f"noise: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        text = Path(netlist).read_text()
        devices = ota_devices(text)
        path = folder / "noise.sp"
        path.write_text(bench_deck(header, netlist, devices))
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2

    for ota in OTAS:
        for phase in PHASES:
            (folder / f"noise_ota{ota}_p{phase}.raw").unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        print(f"noise: can't start ngspice: {error}", file=sys.stderr)
        return 1
    log = done.stdout + done.stderr
    (folder / "noise.log").write_text(log)
    # a failed operating point falls back to a transient one, which is no base for .noise
    failed = [line for line in log.split("\n") if re.match(r"\s*(error|warning from checkvalid)", line, re.I)
              or re.search(r"aborted|transient op|singular matrix", line, re.I)]
    if done.returncode != 0 or failed:
        print(f"noise: ngspice failed ({done.returncode}, {failed[:1]}); see {folder}/noise.log", file=sys.stderr)
        return 1

    try:
        unit_cap = unit_cap_from(log)
        counts = unit_counts(text, unit_cap)
        spectra = {(ota, phase): Spectrum(read_raw(folder / f"noise_ota{ota}_p{phase}.raw"), ota, phase, devices)
                   for ota in OTAS for phase in PHASES}
        figures = estimate(spectra, counts, unit_cap, float(temp))
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("noise_uvrms is an estimate from .noise at static phase levels plus sampled kT/C, "
          "not a periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    used = os.times()
    print(f"noise_cpu_s = {used.children_user + used.children_system + used.user + used.system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
