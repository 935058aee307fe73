# Tester averaging time

# ngspice has no periodic noise analysis, so the reading noise is an estimate from .noise: the
# detector's own noise at its operating point, plus the noise near the carrier scaled by the
# slope of the reading against the tone's amplitude.

import math
import os
import sys
from pathlib import Path

import numpy as np

from vibtrim import bench, ngspice, noisy

# Codes in one sweep; noise slower than a sweep is a common offset and cancels
SWEEP_CODES = 16
CODE = 8
STEP_DB = 1.0


def reading_sigma(freq, density, average):
    """RMS error of a reading averaged for `average` seconds, from a one-sided density in V/sqrt(Hz).

    The average is a sinc filter. Noise below one over the sweep time is left out, because every
    code of the sweep sees it alike.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.ndim != 1 or freq.shape != power.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("the noise spectrum must be an increasing frequency sweep")
    if not (np.all(np.isfinite(power)) and average > 0):
        raise ValueError("the noise spectrum holds non-finite values")
    lowest = 1 / (2 * SWEEP_CODES * average)
    if freq[0] > lowest:
        raise ValueError(f"the sweep starts at {freq[0]:.3g} Hz, above {lowest:.3g} Hz")
    grid = np.geomspace(lowest, freq[-1], 4000)
    weight = np.sinc(grid * average) ** 2
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(power)))
    return math.sqrt(np.trapezoid(values * weight, grid))


def shortest_average(freq, density, budget, longest=1e-3):
    """Shortest average, on a 1-2-5 grid from 10 ns, whose 3-sigma error is within the budget."""
    average = 10e-9
    while average <= longest:
        for step in (1, 2, 5):
            if 3 * reading_sigma(freq, density, average * step) <= budget:
                return average * step
        average *= 10
    raise ValueError(f"no average up to {longest * 1e6:.0f} us meets the budget")


def decks(header_text, netlist):
    period = 1 / bench.FREQ
    start = bench.TONE_START + bench.READ_DELAY
    stop = start + bench.READ_PERIODS * period
    tmax = period / 64
    body = bench.circuit(header_text, netlist, CODE, detector=True)
    lines = [body, ".control", "save detp detn out"]

    # reading at two tone levels for the detector's slope
    for index, scale in enumerate((1.0, 10 ** (STEP_DB / 20))):
        lines += [
            f"alterparam tone_emf={bench.emf_amplitude(bench.TONE_DBM) * scale}",
            "reset",
            f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}",
            "let det = v(detp) - v(detn)",
            f"meas tran reading avg det from={start:.6e} to={stop:.6e}",
            f'echo "level {index} $&reading"',
            "destroy all",
        ]

    # noise at the carrier and at the detector output
    lines += [
        f"alterparam tone_emf={bench.emf_amplitude(bench.TONE_DBM)}",
        "reset",
        f"ac lin 1 {bench.FREQ} {bench.FREQ}",
        "let amplitude = mag(v(out))",
        'echo "out_per_volt $&amplitude"',
        f"noise v(out) vs lin 1 {bench.FREQ} {bench.FREQ}",
        "setplot noise1",
        "let carrier = onoise_spectrum",
        'echo "carrier_noise $&carrier"',
        "noise v(detp,detn) vs dec 10 0.1 1e10",
        "setplot previous",
        "wrdata detector_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = bench.header(os.environ["SIGNOFF_HEADER"])
    log = ngspice.run(decks(header_text, os.environ["SIGNOFF_NETLIST"]), folder, "averaging", timeout=1800)
    levels = bench.tagged(log, "level")
    carrier = bench.tagged(log, "carrier_noise")[None]
    per_volt = bench.tagged(log, "out_per_volt")[None]

    # detector slope against the tone's amplitude at OUT
    amplitude = per_volt * bench.emf_amplitude(bench.TONE_DBM) / 2
    step = 10 ** (STEP_DB / 20) - 1
    slope = (levels[1] - levels[0]) / (amplitude * step)
    print(f"reading_mv = {levels[0] * 1e3:.3f}")
    print(f"out_amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"detector_slope = {slope:.4f}")

    # add the carrier's amplitude noise, white across the detector's band, to the detector's own
    freq, vectors = ngspice.read_wrdata(folder / "detector_noise.txt", ["onoise_spectrum"])
    own = vectors["onoise_spectrum"]
    converted = noisy.carrier_density(carrier, slope)
    density = np.sqrt(own**2 + converted**2)
    budget = bench.gain_budget(levels[0])
    print(f"carrier_noise_nv = {carrier * 1e9:.3f}")
    print(f"budget_uv = {budget * 1e6:.2f}")
    for average in (30e-9, 1e-6, 10e-6, 1e-3):
        print(f"sigma_{round(average * 1e9)}ns_uv = {reading_sigma(freq, density, average) * 1e6:.3f}")
    print(f"min_average_us = {shortest_average(freq, density, budget) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())
