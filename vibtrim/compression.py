# One-tone bench

import sys

from vibtrim import linearity

# Levels 2 dB apart from the lowest, up to the first that has fallen 1 dB
FIRST_DBM = -30.0
STEP_DB = 2.0
MAX_LEVELS = 12


def main():
    folder, netlist, header_text, code = linearity.held_circuit()

    # step up until the gain has fallen 1 dB below the small-signal gain
    levels, gains, reference = [], [], None
    for index in range(MAX_LEVELS):
        level = FIRST_DBM + index * STEP_DB
        gain, small_signal = linearity.one_tone_gain(folder, header_text, netlist, code, level,
                                                     name=f"one_tone_{-level:.0f}")
        reference = small_signal if reference is None else reference
        levels.append(level)
        gains.append(gain)
        print(f"{level:.0f} dBm: gain {gain:.3f} dB, {reference - gain:.3f} dB below small signal", flush=True)
        if reference - gain >= 1.0:
            break
    point = linearity.compression_point(levels, gains, reference)
    if point is None:
        raise RuntimeError(f"the gain has not fallen 1 dB at {levels[-1]:.0f} dBm")
    print(f"small_signal_gain_db = {reference:.4f}")
    print(f"p1db_dbm = {point:.4f}")


if __name__ == "__main__":
    sys.exit(main())
