"""F2: the output's move at a change from 150 Hz to 40 Hz, from the biquad's difference equations.

    PYTHONPATH=. python3 runs/f2_range_change.py > runs/f2_range_change.txt

In the 150 Hz range of the earlier cells, the added half of CA (738 of 1476 units a side) was held
at its zero-signal charge (XBAh to vcmi, XBAv to vcm). When the range changed to 40 Hz it joined the fixed
half, which carries V1, so the two shared charge and V1 fell to the fixed half's share of it.
At rest V1 equals the output in both ranges (K1 = K5 and K4 = K6), so the filter then moves by
its 40 Hz response to that loss of state. The cells now keep the bank on V1 in both ranges, which
is the row with all of V1 kept.
"""

import sys

import numpy as np

from balf import filter as biquad

CYCLES = 2000
BAND = 10e-6
# CA a side in the earlier cells; the 40 Hz ratios are the same now
FIXED_UNITS = 738
EARLIER_40_UNITS = 1476


def after_change(level, share, cycles=CYCLES):
    """Held output for cycles after the change, from rest at level (V) with V1 scaled by share."""
    k1, k4, k5, k6 = biquad.ratios(40)
    v1, out = share * level, level
    held = np.empty(cycles)
    for n in range(cycles):
        v1 = v1 + k1 * level - k5 * out
        out = (1 - k6) * out + k4 * v1
        held[n] = out
    return held


def summary(level, share):
    """Largest deviation (V), its cycle, cycles until it stays within BAND, and the move a cycle at cycle 700."""
    deviation = after_change(level, share) - level
    largest = int(np.argmax(np.abs(deviation)))
    outside = np.nonzero(np.abs(deviation) > BAND)[0]
    settled = int(outside[-1] + 1) if outside.size else 0
    if settled >= deviation.size:
        raise ValueError(f"not within {BAND * 1e6:g} uV after {deviation.size} cycles")
    return deviation[largest], largest + 1, settled, deviation[700] - deviation[699]


def main():
    share = FIXED_UNITS / EARLIER_40_UNITS
    print(__doc__.split("\n\n")[0].strip())
    print()
    print("Made by runs/f2_range_change.py, which gives the cause in its docstring.")
    print(f"Shared state: V1 keeps {share:.3f} of itself (CA {FIXED_UNITS} of {EARLIER_40_UNITS} units).")
    print("Output level 301.7 mV is the settled output of the nominal runs with vin_dc = 0.3 V")
    print("(runs/whole_long_*_dc_p03.txt); 100 uV is of the order of a trimmed offset.")
    print()
    print("| output level | V1 kept | largest move | at cycle | within 10 uV after, cycles | move a cycle at cycle 700 |")
    print("|---|---|---|---|---|---|")
    for level in (301.7e-3, 100e-6):
        for kept in (share, 1.0):
            move, cycle, settled, slope = summary(level, kept)
            at = str(cycle) if abs(move) > 1e-12 else "-"
            print(f"| {level * 1e3:.4g} mV | {kept:.3f} | {move * 1e6:.1f} uV | {at} | {settled} | {slope * 1e6:.2f} uV |")
    print()
    print("The transistor runs at 0.3 V (nominal, every corner) moved by 100.97 to 100.98 mV and")
    print("still moved 7.6 to 9.0 uV a cycle when their 700-cycle windows ended.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
