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

from vibtrim import noisy, ngspice, rf, trim
from vibtrim.bench import (CODES, COIL_Q, FREQ, PRODUCTION_TEMP, PRODUCTION_VDD, READ_DELAY, READ_PERIODS,
                           SOURCE_OHMS, TONE_START, circuit, emf_amplitude, header, reading_budget,
                           readings_by_code, tagged)

# Tester's search settings, with the wait after a code change from the code-step bench
SEARCH_TONE_DBM = -30.0
AVERAGE = 10e-6
CODE_WAIT = 30e-9

# Noisy sweeps
NOISY_SWEEPS = 8192
NOISE_SEED = 1
SLOPE_STEP_DB = 1.0


def search_deck(header_text, netlist, codes=tuple(reversed(CODES)), tmax_factor=1.0, **coils):
    period = 1 / FREQ
    start = TONE_START + READ_DELAY
    stop = start + READ_PERIODS * period
    tmax = period / 64 * tmax_factor
    lines = [circuit(header_text, netlist, codes[0], SEARCH_TONE_DBM, detector=True, **coils), ".control", "save detp detn"]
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


def ac_deck(header_text, netlist, trim_code, **coils):
    lines = [circuit(header_text, netlist, trim_code, **coils), ".control", "save p1 out"]

    # gain and S11 band of every code, for the picks of the noisy sweeps
    for code in CODES:
        lines += [
            f"alterparam code={code}",
            "reset",
            f"ac lin 1 {FREQ} {FREQ}",
            "let gain = db(v(out))",
            f'echo "gain {code} $&gain"',
            "ac lin 81 2.40e9 2.48e9",
            "let s11 = v(p1) - 1",
            f"wrdata s11_code_{code}.txt s11",
            "destroy all",
        ]

    # trimmed part: gain and noise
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
        "destroy all",
    ]

    lines += [f"alterparam code={trim_code}", *two_port_commands(), ".endc", ".end", ""]
    return "\n".join(lines)


def two_port_commands():
    """Two-port runs for mu, port 2 at OUT with the mixer load kept, at the deck's code and mode."""
    return ["alterparam port2_ohms=50", "reset",
            "ac dec 100 10e6 20e9", "wrdata port1_driven.txt v(p1) v(out)",
            "alter vs acmag=0", "alter vp2 acmag=2",
            "ac dec 100 10e6 20e9", "wrdata port2_driven.txt v(p1) v(out)"]


def print_stability(folder):
    """Least mu and its frequency from the two-port runs' files."""
    runs = []
    for name in ("port1_driven.txt", "port2_driven.txt"):
        freq, vectors = ngspice.read_wrdata(folder / name, ["v(p1)", "v(out)"])
        runs.append((vectors["v(p1)"], vectors["v(out)"]))
    mu = rf.mu_factor(rf.two_port(freq, runs, z0=SOURCE_OHMS))
    least = int(np.argmin(mu))
    print(f"mu_min = {mu[least]:.4f}")
    print(f"mu_min_ghz = {freq[least] / 1e9:.4f}")


def noise_deck(header_text, netlist, code, **coils):
    """Reading at a louder tone for the detector's slope, then the carrier's and the detector's noise."""
    period = 1 / FREQ
    start = TONE_START + READ_DELAY
    stop = start + READ_PERIODS * period
    tmax = period / 64
    lines = [circuit(header_text, netlist, code, SEARCH_TONE_DBM + SLOPE_STEP_DB, detector=True, **coils), ".control", "save detp detn out",
             f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}",
             "let det = v(detp) - v(detn)",
             f"meas tran reading avg det from={start:.6e} to={stop:.6e}",
             'echo "louder $&reading"',
             "destroy all",

             # reset, because the tran's save list would leave .noise nothing to save
             "reset",

             # carrier at OUT
             f"ac lin 1 {FREQ} {FREQ}",
             "let amplitude = mag(v(out))",
             'echo "out_per_volt $&amplitude"',
             f"noise v(out) vs lin 1 {FREQ} {FREQ}",
             "setplot noise1",
             "let carrier = onoise_spectrum",
             'echo "carrier_noise $&carrier"',

             # detector output from far below 1 Hz to past its band
             "noise v(detp,detn) vs dec 10 1e-3 1e10",
             "setplot previous",
             "wrdata detector_noise.txt onoise_spectrum",
             ".endc", ".end", ""]
    return "\n".join(lines)


def reading_noise(folder, log, reading):
    """Reading noise density by frequency: the detector's own and the carrier's, converted by the slope."""
    louder = tagged(log, "louder")[None]
    amplitude = tagged(log, "out_per_volt")[None] * emf_amplitude(SEARCH_TONE_DBM) / 2
    slope = (louder - reading) / (amplitude * (10 ** (SLOPE_STEP_DB / 20) - 1))
    carrier = tagged(log, "carrier_noise")[None]
    freq, own = noisy.read_spectrum(folder / "detector_noise.txt")
    converted = noisy.carrier_density(carrier, slope)
    print(f"out_amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"detector_slope = {slope:.4f}")
    print(f"carrier_noise_nv = {carrier * 1e9:.3f}")
    print(f"converted_noise_nv = {converted * 1e9:.3f}")
    return freq, np.sqrt(own**2 + converted**2)


def s11_band(path):
    """Worst S11 in dB over the band, and its frequency, from one code's sweep."""
    freq, vectors = ngspice.read_wrdata(path, ["s11"])
    return rf.worst_s11_db(freq, vectors["s11"])


def check_repeat(header_text, netlist, folder, readings, code, **coils):
    """Read the peak and its neighbours again with a 10% longer maximum step; they must agree within the budget."""
    codes = [code + 1, code, code - 1]
    log = ngspice.run(search_deck(header_text, netlist, codes, tmax_factor=1.1, **coils), folder, "repeat", timeout=600)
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


def gate_feed(netlist_text):
    """Noise name of R_B, the poly resistor from VBN to M1's gate, in the schematic or the extracted core."""
    core = re.search(r"(?ims)^\.subckt vibtrim_core .*?^\.ends", netlist_text)
    if not core:
        raise ValueError("the netlist holds no vibtrim_core")
    found = [name for name, first, second in
             re.findall(r"(?im)^(x\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_high_po\S*", core.group(0))
             if {first.lower(), second.lower()} == {"vbn", "gate"}]
    if len(found) != 1:
        raise ValueError(f"expected one poly resistor from VBN to GATE, found {len(found)}")
    return f"r.xdut.xcore.{found[0].lower()}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_path = os.environ["SIGNOFF_HEADER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    started = time.process_time()

    # A corner may set the coils' Q and a ground return in series with Ls as its params
    # coil_q and ground_return (henries); without them the coils are the design's.
    coils = {}
    if os.environ.get("SIGNOFF_COIL_Q"):
        coils["coil_q"] = float(os.environ["SIGNOFF_COIL_Q"])
    if os.environ.get("SIGNOFF_GROUND_RETURN"):
        coils["ground_return"] = float(os.environ["SIGNOFF_GROUND_RETURN"])
    if coils:
        print(f"coils of Q {coils.get('coil_q', COIL_Q):g}, "
              f"{coils.get('ground_return', 0.0) * 1e9:g} nH of ground return in series with Ls")

    # search at the production test's temperature and supply
    print(f"trim search at {PRODUCTION_TEMP} C and {PRODUCTION_VDD} V", flush=True)
    production = header(header_path, PRODUCTION_TEMP, PRODUCTION_VDD)

    def sweep(codes):
        log = ngspice.run(search_deck(production, netlist, codes, **coils), folder, "search", timeout=1800)
        values = readings_by_code(log, "reading", codes)
        for code, value in zip(codes, values):
            print(f"code {code:2d}: {value * 1e3:.4f} mV")
        return values

    code, readings = trim.trim(sweep)
    print(f"code = {code}")
    check_repeat(production, netlist, folder, readings, code, **coils)

    # measure the trimmed part at the corner's own temperature and supply
    print("AC, noise and two-port runs at the corner", flush=True)
    log = ngspice.run(ac_deck(header(header_path), netlist, code, **coils), folder, "measure", timeout=1800)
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
    # The extracted core's res_high_po_0p35 wraps the kit's res_high_po one level down
    feed_name = gate_feed(Path(netlist).read_text())
    feed_parts = [value for name, value in shares.items() if name == feed_name or name.startswith(feed_name + ".")]
    if not feed_parts:
        raise ValueError(f"no noise from R_B ({feed_name}) in the noise summary")
    feed = sum(feed_parts)
    print(f"rb_noise_pct = {100 * feed:.2f}")
    print(f"rb_nf_cost_db = {-10 * math.log10(1 - feed):.3f}")
    print(f"gate_coil_noise_pct = {100 * shares['r.xlg.r1']:.2f}")
    bands = [s11_band(folder / f"s11_code_{one}.txt") for one in CODES]
    print("worst S11 by code: " + " ".join(f"{worst:.2f}" for worst, _ in bands))
    print(f"s11_db = {bands[code][0]:.4f}")
    print(f"s11_worst_ghz = {bands[code][1] / 1e9:.4f}")
    if code > 0:
        print(f"s11_lower_db = {bands[code - 1][0]:.4f}")
    print_stability(folder)

    # reading noise at the production conditions
    print("reading noise at the production conditions, an estimate from .noise without the tone "
          "because ngspice has no periodic noise analysis", flush=True)
    log = ngspice.run(noise_deck(production, netlist, code, **coils), folder, "reading_noise", timeout=1800)
    freq, density = reading_noise(folder, log, readings[code])

    # sweeps of the search on readings with that noise, back to back at the tester's timing
    spacing = CODE_WAIT + AVERAGE
    count = NOISY_SWEEPS * len(CODES)
    noise = noisy.window_series(freq, density, AVERAGE, spacing, count, NOISE_SEED)
    picks = noisy.noisy_trims(readings, noise, trim.SPAN_FLOOR, trim.TIE)
    print(f"noisy_tone_dbm = {SEARCH_TONE_DBM:.1f}")
    print(f"noisy_average_us = {AVERAGE * 1e6:.3f}")
    print(f"noisy_wait_ns = {CODE_WAIT * 1e9:.0f}")
    print(f"noisy_tie_uv = {trim.TIE * 1e6:.1f}")
    print(f"noisy_floor_mv = {trim.SPAN_FLOOR * 1e3:.2f}")
    print(f"noisy_sweeps = {NOISY_SWEEPS}")
    print(f"noisy_seed = {NOISE_SEED}")
    print(f"reading_sigma_uv = {noisy.window_sigma(freq, density, AVERAGE, spacing, count) * 1e6:.2f}")
    print(f"drawn_sigma_uv = {np.std(noise) * 1e6:.2f}")
    tally = {pick: picks.count(pick) for pick in sorted(set(picks), key=lambda one: -1 if one is None else one)}
    print("noisy picks: " + ", ".join(f"{'refused' if pick is None else pick} {number}" for pick, number in tally.items()))
    for name, value in noisy.figures(picks, best, [worst for worst, _ in bands]).items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main())
