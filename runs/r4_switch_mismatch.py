"""R4: channel-charge mismatch of single nfet_01v8 switches, biased as an OTA-side switch.

    python3 runs/r4_switch_mismatch.py > runs/r4_switch_mismatch.txt
"""

import os
import re
import statistics
import subprocess
import sys
import tempfile

GEOMETRIES = [(0.42, 0.15), (0.5, 0.15), (0.64, 0.15), (1.0, 0.15), (2.0, 0.15), (4.0, 0.15),
              (0.42, 0.18), (0.42, 0.25), (1.0, 0.25), (11.0, 0.15)]
COUNT = 80
DEVICE = "sky130_fd_pr__nfet_01v8"


# 80 instances a geometry, each with its own mismatch draw (tt_mm, seed 1), gate 1.8 V,
# source and drain at vcmi, body at 0 V
def deck():
    lines = ["R4 switch mismatch",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm",
             ".option seed=1", "Vg g 0 1.8", "Vs s 0 0.2"]
    for index, (width, length) in enumerate(GEOMETRIES):
        lines += [f"XN{index}_{n} s g s 0 {DEVICE} w={width} l={length}" for n in range(COUNT)]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(GEOMETRIES)):
        for n in range(COUNT):
            device = f"@m.xn{index}_{n}.m{DEVICE}"
            lines.append(f"print {device}[vth] {device}[cgg]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "mm.sp")
        with open(path, "w") as handle:
            handle.write(deck())
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
        return 1
    print("R4: threshold spread and gate charge of single nfet_01v8 switches (made by runs/r4_switch_mismatch.py)")
    print()
    print(f"{COUNT} instances a geometry, tt_mm seed 1, gate 1.8 V, source and drain at 0.2 V, body at 0 V.")
    print("cgg x sigma(vth) bounds the channel-charge mismatch of a switch that turns off abruptly.")
    print()
    print("| W um | L um | vth mean V | vth sigma mV | cgg fF | cgg x sigma(vth) aC |")
    print("|---|---|---|---|---|---|")
    for index, (width, length) in enumerate(GEOMETRIES):
        vth = [float(v) for v in re.findall(rf"xn{index}_\d+\.m\S+\[vth\] = (\S+)", run.stdout)]
        cgg = [float(v) for v in re.findall(rf"xn{index}_\d+\.m\S+\[cgg\] = (\S+)", run.stdout)]
        if len(vth) != COUNT or len(cgg) != COUNT:
            print(f"geometry {width}/{length}: {len(vth)} vth and {len(cgg)} cgg values, expected {COUNT}",
                  file=sys.stderr)
            return 1
        sigma = statistics.stdev(vth)
        mean_cgg = statistics.mean(cgg)
        print(f"| {width} | {length} | {statistics.mean(vth):.3f} | {sigma * 1e3:.1f} | "
              f"{mean_cgg * 1e15:.3f} | {mean_cgg * sigma * 1e18:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
