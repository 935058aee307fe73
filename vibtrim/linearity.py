# Transistor linearity runs

import math
import os
import re
from pathlib import Path

import numpy as np
from scipy import interpolate

from vibtrim import ngspice, twotone
from vibtrim.bench import FREQ, circuit, emf_amplitude, header, held_code, tagged

# Two tones 20 MHz apart, so that tones and third-order products (2.41 and 2.47 GHz) all hold a
# whole number of periods in 100 ns and stay inside the band
TONES = (2.43e9, 2.45e9)
TWO_TONE_WINDOW = 100e-9
ONE_TONE_WINDOW = 20 / FREQ
RAMP = 5e-9
SETTLE = 15e-9
SAMPLES = 16384

# Trapezoidal steps of at most 1/128 of a period. On the extracted core at typical the products at
# -40 dBm per tone then agree within 0.05 dB with gear at 1/512; gear at 1/64, the trimmed bench's
# setting, reads them up to 1 dB high.
STEPS_PER_PERIOD = 128

# Nodes read besides OUT, for each stage's share
NODES = {"out": "v(out)", "drn": "v(drn)", "vgs": "v(xdut.xcore.gate)-v(src)"}


def wave(amplitude, tones):
    """Expression in time of tones of peak `amplitude` each, raised over RAMP by a raised-cosine envelope.

    The ramp spares the DC block a charge step at the start, which R_B would take 67 ns or more to drain.
    """
    envelope = f"0.5*(1-cos({math.pi:.12f}*min(time,{RAMP:.6e})/{RAMP:.6e}))"
    sines = " + ".join(f"sin({2 * math.pi * freq:.12e}*time)" for freq in tones)
    return f"{amplitude:.9e}*{envelope}*({sines})"


def tone_sources(text, tones, emf):
    """Replace the bench's source by `tones` of peak `emf` each, behind the same AC source."""
    sources = ["vs emf tones dc 0 ac 2", f"btones tones 0 v={wave(emf, tones)}"]
    text, count = re.subn(r"(?m)^vs emf 0 .*$", "\n".join(sources), text)
    if count != 1:
        raise ValueError("the bench circuit has no source to replace")
    return text


def span(window):
    """Start and end of the read window, after the ramp and the settling time."""
    stop = RAMP + SETTLE + window
    return stop - window, stop


def tran(window):
    """Transient command that writes the read window, on steps of at most 1/STEPS_PER_PERIOD of a period."""
    start, stop = span(window)
    tmax = 1 / FREQ / STEPS_PER_PERIOD
    return f"tran {window / SAMPLES:.9e} {stop:.9e} {start - 2 * tmax:.9e} {tmax:.9e}"


def phasors(time, values, window, freqs):
    """Complex peak amplitude at each of `freqs` over the read window."""
    grid, even = resample(time, values, *span(window))
    return [twotone.tone(grid, even, freq) for freq in freqs]


def tone_deck(header_text, netlist, code, level_dbm, tones, window, bypass=False):
    """The trimmed circuit in either mode with one or two tones of `level_dbm` available power each, the
    window written out."""
    if len(tones) not in (1, 2) or any(not freq > 0 for freq in tones):
        raise ValueError(f"one or two positive tones are needed, got {tones}")
    body = tone_sources(circuit(header_text, netlist, code, method="trap", bypass=bypass), tones,
                        emf_amplitude(level_dbm))
    lines = [body, ".control", "save out drn src xdut.xcore.gate", tran(window),
             f"let vgs = {NODES['vgs']}",
             "wrdata tones.txt out drn vgs",
             "reset", f"ac lin 1 {FREQ} {FREQ}", "let gain = db(v(out))", 'echo "ac_gain $&gain"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def run_tones(folder, header_text, netlist, code, level_dbm, tones, window, name, bypass=False):
    """Amplitudes of the tones and products at each node, and the small-signal gain to OUT."""
    log = ngspice.run(tone_deck(header_text, netlist, code, level_dbm, tones, window, bypass), folder, name,
                      timeout=1800)
    time, vectors = ngspice.read_wrdata(folder / "tones.txt", list(NODES))
    found = {}
    for node in NODES:
        grid, values = resample(time, vectors[node], *span(window))
        if len(tones) == 2:
            found[node] = twotone.products(grid, values, *tones)
        else:
            found[node] = {"tone": abs(twotone.tone(grid, values, tones[0]))}
    return found, tagged(log, "ac_gain")[None]


def resample(time, values, start, stop, count=SAMPLES):
    """Values on `count` even steps from `start` to just before `stop`, by a cubic spline through the
    simulator's own time points.

    Linear interpolation between time points a sixty-fourth of a period apart leaves errors near
    -58 dBc that spread into the product bins, far above the products at -40 dBm per tone.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise ValueError("time and values must be equal one-dimensional arrays of four or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")

    # Drop repeated time points, which the simulator writes at some steps
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    if time[0] > start or time[-1] < stop - (stop - start) / count:
        raise ValueError(f"the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, interpolate.CubicSpline(time, values)(grid)


def mode(argv, bench):
    """True for bypass, from a bench's arguments: none for high gain, --bypass for bypass."""
    if argv not in ([], ["--bypass"]):
        raise SystemExit(f"usage: python3 -m vibtrim.{bench} [--bypass]")
    return argv == ["--bypass"]


def held_circuit():
    """Run folder, netlist, header and held code of a linearity bench, from signoff's environment."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_path = os.environ["SIGNOFF_HEADER"]
    code = held_code(folder, header_path, netlist)
    return folder, netlist, header(header_path), code


def two_tone(folder, header_text, netlist, code, level_dbm, name="two_tone", bypass=False):
    """Tones and products at each node for two tones of `level_dbm` each."""
    found, _ = run_tones(folder, header_text, netlist, code, level_dbm, TONES, TWO_TONE_WINDOW, name, bypass)
    return found


def one_tone_gain(folder, header_text, netlist, code, level_dbm, name="one_tone", bypass=False):
    """Gain to OUT at `level_dbm` from half the EMF, and the small-signal gain of the same circuit."""
    found, ac_gain = run_tones(folder, header_text, netlist, code, level_dbm, (FREQ,), ONE_TONE_WINDOW, name,
                               bypass)
    return 20 * math.log10(found["out"]["tone"] / (emf_amplitude(level_dbm) / 2)), ac_gain


def mean_products(products):
    """Mean of the two tones and mean of the two third-order products of one two-tone run."""
    return (products["low"] + products["high"]) / 2, (products["im3_low"] + products["im3_high"]) / 2


def intercept_dbm(level_dbm, products):
    """Input IP3 at one level, from the mean tone and the mean third-order product."""
    tone, im3 = mean_products(products)
    if not (tone > 0 and im3 > 0):
        raise ValueError("a tone or a product is zero")
    return level_dbm + 10 * math.log10(tone / im3)


def slopes(levels_dbm, found):
    """Slopes in dB/dB of the mean tone and the mean product over the levels."""
    tones, im3 = zip(*map(mean_products, found))
    return twotone.slope(levels_dbm, tones), twotone.slope(levels_dbm, im3)


def compression_point(levels_dbm, gains_db, reference_db, drop_db=1.0):
    """Input level at which the gain has fallen `drop_db` below `reference_db`, interpolated in dB.

    The levels must rise and the first must stay within the drop. Returns None when no level
    reaches it.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    fall = reference_db - np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != fall.shape or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("two or more rising levels are needed, each with a gain")
    if not np.all(np.isfinite(fall)):
        raise ValueError("a gain is not finite")
    beyond = np.flatnonzero(fall >= drop_db)
    if beyond.size == 0:
        return None
    index = beyond[0]
    if index == 0:
        raise ValueError(f"the gain has fallen {fall[0]:.2f} dB already at {levels[0]:.1f} dBm")
    fraction = (drop_db - fall[index - 1]) / (fall[index] - fall[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
