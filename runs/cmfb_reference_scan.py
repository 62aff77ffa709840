"""DC error of the CMFB reference: cmc needed for the output common mode at vcm, minus cmref.

The switched-capacitor CMFB settles where the output common mode minus cmc equals vcm minus
cmref, so the output common-mode error is the cmc that the OTA needs less its own cmref.
Each instance of balf_ota gets ideal 1 uA bias currents, an ideal differential servo that holds
outp - outn at 0, and an ideal common-mode servo that drives cmc (gain 30); the deck prints
cmc - cmref of every instance. 20 instances a corner, each with its own mismatch draw (the
corner's _mm section, seed 11), trim code 0.

    python3 runs/cmfb_reference_scan.py OTA_SPICE LABEL >> runs/cmfb_reference.txt
"""

import os
import re
import statistics
import subprocess
import sys
import tempfile

COUNT = 20
SEED = 11
CORNERS = [("tt", "tt", 27, 1.8), ("ss_cold", "ss", 0, 1.62), ("ff_hot", "ff", 70, 1.98)]
HERE = os.path.dirname(os.path.abspath(__file__))


def deck(ota, process, temp, vdd):
    kit = os.environ["PDK_ROOT"] + "/sky130A"
    lines = ["CMFB reference scan",
             f".lib {kit}/libs.tech/combined/sky130.lib.spice {process}_mm",
             f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f".include {HERE}/../cells/balf_trimdac.spice",
             f".include {ota}",
             f".option seed={SEED}", f".temp {temp}",
             f"Vdd vdd 0 {vdd}", f"Vcm vcm 0 {vdd / 2}", "Vcmi vcmi 0 0.2", "Vz z 0 0"]
    for n in range(COUNT):
        lines += [f"Ip{n} ibp{n} 0 1u", f"In{n} vdd ibn{n} 1u",
                  f"Bd{n} vd{n} 0 V = -(v(op{n}) - v(on{n}))",
                  f"Bi{n} ip{n} 0 V = v(vcmi) + v(vd{n})/2",
                  f"Bj{n} in{n} 0 V = v(vcmi) - v(vd{n})/2",
                  f"Bc{n} cmc{n} 0 V = v(cmref{n}) + 30*((v(op{n}) + v(on{n}))/2 - v(vcm))",
                  f"X{n} vdd 0 ip{n} in{n} op{n} on{n} cmc{n} cmref{n} ibp{n} ibn{n} "
                  "z z z z z z z z balf_ota"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(cmc{n})-v(cmref{n})" for n in range(COUNT)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: cmfb_reference_scan.py OTA_SPICE LABEL", file=sys.stderr)
        return 2
    ota, label = os.path.abspath(argv[0]), argv[1]
    rows = []
    for name, process, temp, vdd in CORNERS:
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "scan.sp")
            with open(path, "w") as handle:
                handle.write(deck(ota, process, temp, vdd))
            run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                                 timeout=1200, cwd=folder)
        errors = [float(v) * 1e3 for v in re.findall(r"v\(cmc\d+\)-v\(cmref\d+\) = (\S+)", run.stdout)]
        if run.returncode != 0 or len(errors) != COUNT:
            print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
            print(f"{name}: {len(errors)} values, expected {COUNT}", file=sys.stderr)
            return 1
        rows.append(f"| {label} | {name} | {statistics.mean(errors):.2f} | {statistics.stdev(errors):.2f} | "
                    f"{min(errors):.2f} | {max(errors):.2f} |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
