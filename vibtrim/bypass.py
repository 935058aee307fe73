# Bypass bench

# The code is held at the high-gain trim code, taken at the production test's conditions with BYP
# low, and the part is then measured in both modes at the corner's own conditions.

import os
import sys
import time
from pathlib import Path

import numpy as np

from vibtrim import ngspice, rf, trim
from vibtrim.bench import CODES, FREQ, SOURCE_OHMS, circuit, header, held_code, readings_by_code, tagged
from vibtrim.trimmed import children_cpu, noise_shares, print_stability, s11_band, two_port_commands

# Blocks of the noise summary, by the name's first level below the bench
BLOCKS = (("source", ("rs",)), ("gate and source coils", ("xlg", "xls")), ("drain coil", ("xld",)),
          ("core", ("xdut.xcore",)), ("bypass", ("xdut.xbyp",)), ("buffer", ("xdut.xbuf",)),
          ("detector", ("xdut.xdet",)), ("mixer load", ("xload",)), ("port 2 termination", ("rp2",)))
TOP_DEVICES = 8


def ac_deck(header_text, netlist, code):
    """Gain of every code in both modes, then S11, noise and the two-port runs in bypass at `code`."""
    lines = [circuit(header_text, netlist, code), ".control", "save p1 out"]
    for bypass in (0, 1):
        for one in CODES:
            lines += [f"alterparam byp={bypass}", f"alterparam code={one}", "reset", f"ac lin 1 {FREQ} {FREQ}",
                      "let gain = db(v(out))", f'echo "{"bypass" if bypass else "high"}_gain {one} $&gain"',
                      "destroy all"]

    # bypass at the held code: S11 band and noise
    lines += [f"alterparam code={code}", "alterparam byp=1", "reset",
              "ac lin 81 2.40e9 2.48e9", "let s11 = v(p1) - 1", "wrdata s11_bypass.txt s11", "destroy all",
              # reset, because the sweep's save list would leave .noise nothing to save
              "reset",
              f"noise v(out) vs lin 1 {FREQ} {FREQ} 1", "setplot noise1", "let density = inoise_spectrum",
              'echo "input_noise $&density"', "print all > noise_bypass.txt", "destroy all"]

    # two-port runs for mu
    lines += [*two_port_commands(), ".endc", ".end", ""]
    return "\n".join(lines)


def block_of(name):
    """Block of a noise source's name, as BLOCKS lists them."""
    bare = name.split(".", 1)[1] if name[:2] in ("r.", "m.") else name
    for block, prefixes in BLOCKS:
        if any(bare == prefix or bare.startswith(prefix + ".") for prefix in prefixes):
            return block
    raise ValueError(f"noise source {name} belongs to no block")


def block_shares(shares):
    """Share of the output noise by block, in BLOCKS order."""
    found = {block: 0.0 for block, _ in BLOCKS}
    for name, value in shares.items():
        found[block_of(name)] += value
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_path = os.environ["SIGNOFF_HEADER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    started = time.process_time()

    # The trim code, with BYP low as the tester holds it
    code = held_code(folder, header_path, netlist)

    print("gain of every code in both modes, and S11, noise and mu in bypass at the corner", flush=True)
    log = ngspice.run(ac_deck(header(header_path), netlist, code), folder, "bypass", timeout=1800)
    high = readings_by_code(log, "high_gain")
    bypass = readings_by_code(log, "bypass_gain")
    print("high-gain gain by code: " + " ".join(f"{value:.3f}" for value in high))
    print("bypass gain by code: " + " ".join(f"{value:.3f}" for value in bypass))
    best = int(np.argmax(bypass))
    print(f"gain_high_db = {high[code]:.4f}")
    print(f"gain_bypass_db = {bypass[code]:.4f}")
    print(f"step_db = {high[code] - bypass[code]:.4f}")
    print(f"code_max_gain = {best}")
    print(f"code_error_lsb = {abs(best - code)}")
    print(f"code_max_gain_high = {trim.first_maximum(high)}")

    # S11 over the band
    worst, at = s11_band(folder / "s11_bypass.txt")
    print(f"s11_db = {worst:.4f}")
    print(f"s11_worst_ghz = {at / 1e9:.4f}")

    # Noise figure and the blocks' shares of the output noise
    density = tagged(log, "input_noise")[None]
    print(f"nf_db = {rf.noise_figure_db(density, rs=SOURCE_OHMS, temp_c=temp):.4f}")
    shares = noise_shares((folder / "noise_bypass.txt").read_text())
    for block, share in block_shares(shares).items():
        print(f"noise share of the {block}: {100 * share:.2f}%")
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:TOP_DEVICES]:
        print(f"noise share of {name}: {100 * share:.2f}%")

    # Stability from the two-port runs
    print_stability(folder)
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")


if __name__ == "__main__":
    sys.exit(main())
