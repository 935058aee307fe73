# Model sweep

# Runs too long for CI: the model's two-tone intercept and its compression against
# tone level, and its gain against the transistors' at every code.

import math
import os
import sys
from pathlib import Path

import numpy as np

from vibtrim import model
from vibtrim.bench import CODES, header

# Above about -12 dBm the cubic terms overtake the linear ones, and with M1's quadrature cubic the
# model's run stops there for a time step too small at three corners, so the levels end at -12 dBm.
SWEEP_DBM = tuple(float(level) for level in range(-60, -11, 4))
ERROR_LIMIT_DB = 1.0


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has moved `drop_db` from its value at the lowest level, interpolated."""
    levels = np.asarray(levels_dbm, dtype=float)
    change = np.asarray(gains_db, dtype=float) - gains_db[0]
    beyond = np.nonzero(np.abs(change) >= drop_db)[0]
    if beyond.size == 0:
        return None, float(change[-1])
    index = beyond[0]
    if index == 0:
        raise ValueError("the gain moved by the limit at the lowest level")
    fraction = (drop_db - abs(change[index - 1])) / (abs(change[index]) - abs(change[index - 1]))
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1])), float(change[index])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = header(os.environ["SIGNOFF_HEADER"])
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    misses = []

    # transistors and model at every code
    gains, code, by_code, model_gains, _ = model.fitted(folder, header_text, netlist)
    print(f"{corner}: code, transistors (dB), model (dB), error (dB)")
    for one in CODES:
        error = model_gains[one] - gains[one]
        flag = "" if abs(error) <= ERROR_LIMIT_DB else "  over 1 dB"
        if flag:
            misses.append(f"code {one} gain error {error:+.3f} dB")
        print(f"gain code {one:2d}: {gains[one]:8.3f} {model_gains[one]:8.3f} {error:+7.3f}{flag}")
    print(f"worst_code_error_db = {max(abs(a - b) for a, b in zip(model_gains, gains)):.4f}")

    # one tone: gain against level
    trimmed = by_code[code]
    print("one tone on the model from " + f"{SWEEP_DBM[0]:.0f} to {SWEEP_DBM[-1]:.0f} dBm", flush=True)
    tone_gain = model.one_tone_gains(folder, trimmed, SWEEP_DBM, timeout=3600)
    for level, gain in zip(SWEEP_DBM, tone_gain):
        print(f"one tone {level:6.1f} dBm: gain {gain:.3f} dB")
    point, change = compression_point(SWEEP_DBM, tone_gain)
    if point is None:
        print(f"gain moved {change:+.3f} dB up to {SWEEP_DBM[-1]:.0f} dBm, no 1 dB point in the sweep")
    else:
        print(f"p1db_dbm = {point:.3f}")
        print(f"the gain {'rises' if change > 0 else 'falls'} by 1 dB at {point:.2f} dBm")

    # two tones: intercept against level
    print("two tones on the model from " + f"{SWEEP_DBM[0]:.0f} to {SWEEP_DBM[-1]:.0f} dBm each", flush=True)
    _, fundamental, im3 = model.two_tones(folder, {"lna": (trimmed, SWEEP_DBM)}, timeout=3600)["lna"]
    for level, tone, product in zip(SWEEP_DBM, fundamental, im3):
        intercept = level + 10 * math.log10(tone / product)
        print(f"two tones {level:6.1f} dBm: tone {20 * math.log10(tone):8.2f} dBV, "
              f"product {20 * math.log10(product):8.2f} dBV, intercept {intercept:7.2f} dBm")

    if misses:
        print("misses: " + "; ".join(misses))
    else:
        print("misses: none")


if __name__ == "__main__":
    sys.exit(main())
