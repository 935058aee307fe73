# Trimmed bench

# The search runs at the production test's temperature and supply on the corner's
# process and passives, so drift after trim shows at the corner's own conditions.

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from vibtrim import ngspice, rf, trim
from vibtrim.bench import (CODES, FREQ, PRODUCTION_TEMP, PRODUCTION_VDD, READ_DELAY, READ_PERIODS,
                           SOURCE_OHMS, TONE_START, circuit, header, reading_budget, readings_by_code, tagged)

# Least span of a real sweep. The detector reads about 105 mV at -30 dBm at
# typical, and the gain moves by about 0.5 dB over the bank, so a live sweep
# spans over 10 mV.
SPAN_FLOOR = 2e-3
# Readings within this step are taken as equal when the curve's shape is judged
SHAPE_TIE = 20e-6


def search_deck(header_text, netlist, codes=tuple(reversed(CODES)), tmax_factor=1.0):
    period = 1 / FREQ
    start = TONE_START + READ_DELAY
    stop = start + READ_PERIODS * period
    tmax = period / 64 * tmax_factor
    lines = [circuit(header_text, netlist, codes[0]), ".control", "save detp detn"]
    for code in codes:
        lines += [
            f"alterparam code={code}",
            "reset",
            f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}",
            "let det = v(detp) - v(detn)",
            f"meas tran reading avg det from={start:.6e} to={stop:.6e}",
            f'echo "reading {code} $&reading"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(header_text, netlist, trim_code):
    lines = [circuit(header_text, netlist, trim_code), ".control", "save p1 out"]

    # gain of every code
    for code in CODES:
        lines += [
            f"alterparam code={code}",
            "reset",
            f"ac lin 1 {FREQ} {FREQ}",
            "let gain = db(v(out))",
            f'echo "gain {code} $&gain"',
            "destroy all",
        ]

    # trimmed part: gain, noise and the S11 band
    lines += [
        f"alterparam code={trim_code}",
        "reset",
        f"ac lin 1 {FREQ} {FREQ}",
        "let gain = db(v(out))",
        'echo "trimmed_gain $&gain"',
        f"noise v(out) vs lin 1 {FREQ} {FREQ} 1",
        "setplot noise1",
        "let density = inoise_spectrum",
        'echo "input_noise $&density"',
        "print all > noise_contributions.txt",
        "ac lin 81 2.40e9 2.48e9",
        "let s11 = v(p1) - 1",
        "wrdata s11_band.txt s11",
        "destroy all",
    ]

    # the lower neighbour, half a step further to the capacitive side
    if trim_code > 0:
        lines += [
            f"alterparam code={trim_code - 1}",
            "reset",
            "ac lin 81 2.40e9 2.48e9",
            "let s11 = v(p1) - 1",
            "wrdata s11_lower.txt s11",
            "destroy all",
        ]

    # two-port runs for mu, port 2 at OUT with the mixer load kept
    lines += [
        f"alterparam code={trim_code}",
        "alterparam port2_ohms=50",
        "reset",
        "ac dec 100 10e6 20e9",
        "wrdata port1_driven.txt v(p1) v(out)",
        "alter vs acmag=0",
        "alter vp2 acmag=2",
        "ac dec 100 10e6 20e9",
        "wrdata port2_driven.txt v(p1) v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)




def check_repeat(header_text, netlist, folder, readings, code):
    """Read the peak and its neighbours again with a 10% longer maximum step; they must agree within the budget."""
    codes = [code + 1, code, code - 1]
    log = ngspice.run(search_deck(header_text, netlist, codes, tmax_factor=1.1), folder, "repeat", timeout=600)
    again = readings_by_code(log, "reading", codes)
    error = max(abs(value - readings[one]) for one, value in zip(codes, again))
    budget = reading_budget(readings, code)
    print(f"repeat_error_uv = {error * 1e6:.2f}")
    print(f"repeat_budget_uv = {budget * 1e6:.2f}")
    if not error < budget:
        raise RuntimeError(f"readings moved {error * 1e6:.1f} uV with a 10% longer step, over the {budget * 1e6:.1f} uV budget")


def noise_shares(text):
    """Each device's share of the output noise power, from ngspice's noise summary.

    Every poly resistor must appear with a non-zero share, because a model that
    drops its noise would flatter the noise figure.
    """
    values = {}
    for name, value in re.findall(r"(?m)^onoise[._](\S+) = (\S+)$", text):
        values[name] = float(value)
    total = re.search(r"(?m)^onoise_spectrum = (\S+)$", text)
    if not total or not values:
        raise ValueError("the noise summary holds no contributions")
    total = float(total.group(1)) ** 2
    shares = {}
    for name, value in values.items():
        if name == "spectrum" or re.search(r"(_thermal|_1overf|\.msky130_fd_pr__[np]fet_01v8\.\w+)$", name):
            continue
        device = re.sub(r"\.(rbody|rhead|msky130_fd_pr__[np]fet_01v8)$", "", name)
        shares[device] = shares.get(device, 0.0) + value**2 / total
    silent = [name for name, value in values.items()
              if re.search(r"\.r(body|head)$", name) and not value > 0]
    if silent:
        raise ValueError(f"poly resistors without noise: {silent[:3]}")
    return shares








def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_path = os.environ["SIGNOFF_HEADER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    started = time.process_time()

    # search at the production test's temperature and supply
    print(f"trim search at {PRODUCTION_TEMP} C and {PRODUCTION_VDD} V", flush=True)
    production = header(header_path, PRODUCTION_TEMP, PRODUCTION_VDD)

    def sweep(codes):
        log = ngspice.run(search_deck(production, netlist, codes), folder, "search", timeout=1800)
        values = readings_by_code(log, "reading", codes)
        for code, value in zip(codes, values):
            print(f"code {code:2d}: {value * 1e3:.4f} mV")
        return values

    code, readings = trim.trim(sweep, floor=SPAN_FLOOR, tie=SHAPE_TIE)
    print(f"code = {code}")
    check_repeat(production, netlist, folder, readings, code)

    # measure the trimmed part at the corner's own temperature and supply
    print("AC, noise and two-port runs at the corner", flush=True)
    log = ngspice.run(ac_deck(header(header_path), netlist, code), folder, "measure", timeout=1800)
    gains = readings_by_code(log, "gain")
    best = trim.first_maximum(gains)
    print("gain by code: " + " ".join(f"{value:.3f}" for value in gains))
    print(f"code_max_gain = {best}")
    print(f"code_error_lsb = {abs(code - best)}")
    print(f"spare_codes = {min(code, 15 - code)}")
    print(f"gain_db = {tagged(log, 'trimmed_gain')[None]:.4f}")
    density = tagged(log, "input_noise")[None]
    print(f"nf_db = {rf.noise_figure_db(density, rs=SOURCE_OHMS, temp_c=temp):.4f}")
    shares = noise_shares((folder / "noise_contributions.txt").read_text())
    print(f"rb_noise_pct = {100 * shares['r.xdut.xcore.xrb']:.2f}")
    print(f"rb_nf_cost_db = {-10 * math.log10(1 - shares['r.xdut.xcore.xrb']):.3f}")
    print(f"gate_coil_noise_pct = {100 * shares['r.xlg.r1']:.2f}")
    freq, vectors = ngspice.read_wrdata(folder / "s11_band.txt", ["s11"])
    worst, at = rf.worst_s11_db(freq, vectors["s11"])
    print(f"s11_db = {worst:.4f}")
    print(f"s11_worst_ghz = {at / 1e9:.4f}")
    if code > 0:
        freq, vectors = ngspice.read_wrdata(folder / "s11_lower.txt", ["s11"])
        print(f"s11_lower_db = {rf.worst_s11_db(freq, vectors['s11'])[0]:.4f}")
    runs = []
    for name in ("port1_driven.txt", "port2_driven.txt"):
        freq, vectors = ngspice.read_wrdata(folder / name, ["v(p1)", "v(out)"])
        runs.append((vectors["v(p1)"], vectors["v(out)"]))
    mu = rf.mu_factor(rf.two_port(freq, runs, z0=SOURCE_OHMS))
    least = int(np.argmin(mu))
    print(f"mu_min = {mu[least]:.4f}")
    print(f"mu_min_ghz = {freq[least] / 1e9:.4f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main())
