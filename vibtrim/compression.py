# One-tone bench

import sys

from vibtrim import linearity
from vibtrim.bench import FREQ

# Levels 2 dB apart from the lowest, up to the first that has fallen 1 dB. In bypass the
# transistors' gain had fallen 0.12 to 0.15 dB at -26 dBm and 0.7 to 0.85 dB at -18 dBm
# (typical, ss_cold and ff_hot, extracted core).
FIRST_DBM = {False: -30.0, True: -24.0}
STEP_DB = 2.0
MAX_LEVELS = 12


def main(argv):
    bypass = linearity.mode(argv, "compression")
    folder, netlist, header_text, code = linearity.held_circuit()
    print(f"{'bypass' if bypass else 'high gain'}, code {code}: one tone at {FREQ / 1e9:.2f} GHz", flush=True)

    # step up until the gain has fallen 1 dB below the small-signal gain
    levels, gains, reference = [], [], None
    for index in range(MAX_LEVELS):
        level = FIRST_DBM[bypass] + index * STEP_DB
        gain, small_signal = linearity.one_tone_gain(folder, header_text, netlist, code, level,
                                                     name=f"one_tone_{-level:.0f}", bypass=bypass)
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
    sys.exit(main(sys.argv[1:]))
