"""The biquad's capacitor ratios and difference equations, for both ranges."""

import numpy as np

FS = 32768.0

# units of cap_mim_m3_1 per side
UNITS = {
    150: {"ca": 738, "cb": 738, "c1": 15, "c4": 30, "c5": 15, "c6": 30},
    40: {"ca": 1476, "cb": 738, "c1": 8, "c4": 8, "c5": 8, "c6": 8},
}


def ratios(range_hz):
    """K1, K4, K5, K6 of one range."""
    units = UNITS[range_hz]
    return (units["c1"] / units["ca"], units["c4"] / units["cb"],
            units["c5"] / units["ca"], units["c6"] / units["cb"])


def transfer(range_hz):
    """Numerator and denominator in z^-1 of Vout/Vin.

    V1[n] = V1[n-1] + K1 Vin[n-1] - K5 Vout[n-1]
    Vout[n] = (1 - K6) Vout[n-1] + K4 V1[n]
    """
    k1, k4, k5, k6 = ratios(range_hz)
    return [0.0, k1 * k4, 0.0], [1.0, k4 * k5 + k6 - 2.0, 1.0 - k6]


def poles(range_hz):
    return np.roots(transfer(range_hz)[1])
