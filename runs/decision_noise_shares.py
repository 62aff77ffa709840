"""Share of each OTA1 device group in one calibration decision's noise, from a noise bench run folder.

    signoff sim signoff/balf.toml noise --corner ff_hot --samples 0
    python3 runs/decision_noise_shares.py build/signoff/balf.sim.noise/spec/noise/ff_hot \
        build/signoff/balf.sim.noise/netlists/balf_ota.spice
"""

import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from balf import noise


def device_groups(text):
    """Extracted devices of the OTA's own level grouped by gate, channel nets and size."""
    groups = {}
    for words in noise.subcircuits(text)[noise.OTA]:
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        options = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in options:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        channel = "/".join(sorted((drain, source)))
        groups[words[0].lower()] = f"{gate}: {channel}, {options['w']}/{options['l']}"
    return groups


def main(folder, netlist):
    text = Path(netlist).read_text()
    devices = noise.ota_devices(text)
    groups = device_groups(text)
    raw = noise.read_raw(Path(folder) / "noise_ota1_p1.raw")
    spectrum = noise.Spectrum(raw, 1, 1, devices)
    gain2 = spectrum.gain ** 2

    total = noise.decision_variance(spectrum.input_total)
    print(f"decision noise, 3 sigma: {3 * math.sqrt(total) * 1e6:.2f} uV")

    shares = defaultdict(lambda: [0.0, 0.0])
    for path, model in devices:
        base = noise.vector_name(1, 1, path, model)
        every = raw[base] ** 2 / gain2
        flicker = raw[base + ".1overf"] ** 2 / gain2
        entry = shares[groups.get(path, path)]
        entry[0] += noise.decision_variance(lambda f: noise.log_interpolate(f, spectrum.freq, every))
        entry[1] += noise.decision_variance(lambda f: noise.log_interpolate(f, spectrum.freq, flicker))

    print(f"{'group (gate: channel, w/l, units)':44s} {'share %':>8s} {'flicker %':>10s}")
    for name, (every, flicker) in sorted(shares.items(), key=lambda item: -item[1][0]):
        if every / total < 0.002:
            continue
        units = list(groups.values()).count(name)
        print(f"{name + f', {units}':44s} {100 * every / total:8.1f} {100 * flicker / total:10.1f}")
    print(f"sum of shares {100 * sum(value[0] for value in shares.values()) / total:.1f} %")


if __name__ == "__main__":
    main(*sys.argv[1:3])
