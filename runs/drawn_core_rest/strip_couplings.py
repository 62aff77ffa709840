"""The merged core netlist without its couplings between distinct signal nets.

    python3 runs/drawn_core_rest/strip_couplings.py build/merged/balf_sc.spice OUT

Kept: every device, the capacitance between the two plates of each MIM array (the unit
fringe that Magic extracts beside the device) and every capacitor to vss. Dropped: every
other capacitor, that is each coupling between two nets that are not one array's plates.
"""

import re
import sys

UNIT_CAP = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(value):
    match = re.fullmatch(r"([-+0-9.e]+)([afpnu]?)", value.lower())
    if not match:
        raise ValueError(f"capacitance {value!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def main(source, target):
    lines = open(source).read().split("\n")
    plates = {frozenset(words[1:3]) for words in map(str.split, lines)
              if words and words[0].upper().startswith("X") and UNIT_CAP in words}
    out, kept, dropped = [], 0.0, 0.0
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Cw"):
            value = farads(words[3])
            if frozenset(words[1:3]) in plates or "vss" in words[1:3]:
                kept += value
                out.append(line)
            else:
                dropped += value
            continue
        out.append(line)
    open(target, "w").write("\n".join(out))
    print(f"kept {kept * 1e15:.0f} fF, dropped {dropped * 1e15:.0f} fF")


if __name__ == "__main__":
    main(*sys.argv[1:3])
