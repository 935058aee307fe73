# Two-tone bench

import sys

from vibtrim import linearity

# Tone levels per tone, lowest first
LEVELS_DBM = (-40.0, -35.0)


def main(argv):
    bypass = linearity.mode(argv, "intercept")
    folder, netlist, header_text, code = linearity.held_circuit()
    print(f"{'bypass' if bypass else 'high gain'}, code {code}: two tones at {linearity.TONES[0] / 1e9:.3f} and {linearity.TONES[1] / 1e9:.3f} GHz, "
          f"products read over {linearity.TWO_TONE_WINDOW * 1e9:.0f} ns", flush=True)

    # one run per level
    runs = []
    for level in LEVELS_DBM:
        found = linearity.two_tone(folder, header_text, netlist, code, level, name=f"two_tone_{-level:.0f}",
                                   bypass=bypass)
        runs.append(found)
        for node in linearity.NODES:
            print(f"{level:.0f} dBm at {node}: intercept {linearity.intercept_dbm(level, found[node]):.2f} dBm")
        print(f"iip3_{-level:.0f}_dbm = {linearity.intercept_dbm(level, found['out']):.4f}", flush=True)

    # products' slope between the levels
    slope_tone, slope_im3 = linearity.slopes(LEVELS_DBM, [found["out"] for found in runs])
    print(f"slope_fundamental = {slope_tone:.4f}")
    print(f"slope_im3 = {slope_im3:.4f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
