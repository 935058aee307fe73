# Trim under reading noise

# ngspice has no periodic noise analysis, so the reading's noise is an estimate: the detector's
# own .noise at the operating point without the tone, plus the carrier's noise converted by the
# detector's slope.

import math

import numpy as np

from vibtrim import ngspice, trim

# Aliases of the window's response summed one by one; the rest is taken as white
ALIASES = 64


def check_spectrum(freq, density):
    """Frequencies and one-sided densities (V/sqrt(Hz)) as arrays, refused unless clean."""
    try:
        freq = np.asarray(freq, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the noise spectrum is not numeric: {error}") from error
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("the noise spectrum needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("the noise spectrum holds non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("the noise spectrum must be a positive, increasing frequency sweep")
    if np.any(density <= 0):
        raise ValueError("the noise spectrum holds densities that are not positive")
    return freq, density


def read_spectrum(path):
    """The detector's noise spectrum as ngspice's wrdata wrote it."""
    freq, vectors = ngspice.read_wrdata(path, ["onoise_spectrum"])
    return check_spectrum(freq, vectors["onoise_spectrum"])


def carrier_density(carrier, slope):
    """Reading noise density from the carrier's noise density at OUT.

    The carrier's noise on both sidebands folds onto the amplitude, so the amplitude's
    one-sided density is the square root of 2 times the density at OUT.
    """
    if not (math.isfinite(carrier) and carrier >= 0 and math.isfinite(slope)):
        raise ValueError(f"carrier noise {carrier} and slope {slope} must be finite")
    return math.sqrt(2) * abs(slope) * carrier


def _power(freq, power, points):
    """Power density at `points`, interpolated on log scales."""
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(power)))


def window_spectrum(freq, density, average, spacing, count):
    """Two-sided spectrum of window averages read every `spacing` seconds, at the bins of a count-point FFT.

    Each reading averages the noise over `average` seconds. The window's sinc response is
    summed over its aliases up to ALIASES times the reading rate, and what lies above is
    spread evenly over the band, because its correlation is far shorter than a reading.
    """
    freq, density = check_spectrum(freq, density)
    if not (average > 0 and spacing >= average and count >= 16 and count % 2 == 0):
        raise ValueError(f"need 0 < average <= spacing and an even count of 16 or more, got {average}, {spacing}, {count}")
    lowest = 1 / (count * spacing)
    highest = ALIASES / spacing
    if freq[0] > lowest:
        raise ValueError(f"the noise spectrum starts at {freq[0]:.3g} Hz, above {lowest:.3g} Hz")
    if freq[-1] < highest:
        raise ValueError(f"the noise spectrum ends at {freq[-1]:.3g} Hz, below {highest:.3g} Hz")
    power = density**2

    # fold the aliases below ALIASES / spacing
    bins = np.arange(count // 2 + 1) / count
    folded = np.zeros(bins.size)
    for alias in range(-ALIASES, ALIASES):
        shifted = np.abs(bins + alias)
        if alias == 0:
            shifted = shifted[1:]
        values = _power(freq, power, shifted / spacing) / 2 * np.sinc(shifted * average / spacing) ** 2
        if alias == 0:
            folded[1:] += values
        else:
            folded += values
    folded /= spacing

    # add the rest as white noise, with the window's response averaged over its lobes
    above = freq > highest
    grid = np.concatenate(([highest], freq[above]))
    tail = _power(freq, power, grid) / (2 * math.pi**2 * grid**2 * average**2)
    folded += np.trapezoid(tail, grid)

    # the mean of the record is a common offset that no sweep can see
    folded[0] = 0.0
    return folded


def window_series(freq, density, average, spacing, count, seed):
    """Seeded window averages of noise with the given spectrum, `count` readings back to back."""
    spectrum = window_spectrum(freq, density, average, spacing, count)
    generator = np.random.default_rng(seed)
    scale = np.sqrt(count * spectrum)
    bins = scale / math.sqrt(2) * (generator.standard_normal(scale.size) + 1j * generator.standard_normal(scale.size))
    bins[-1] = scale[-1] * generator.standard_normal()
    return np.fft.irfft(bins, n=count)


def window_sigma(freq, density, average, spacing, count):
    """RMS of the readings that window_series draws, from its spectrum."""
    spectrum = window_spectrum(freq, density, average, spacing, count)
    return math.sqrt((2 * spectrum[1:-1].sum() + spectrum[-1]) / count)


def noisy_trims(readings, noise, floor, tie):
    """Run the search on the readings plus successive noise, one sweep per 16 noise values.

    The noise is taken in the tester's order, code 15 first. Returns the picked code of each
    sweep, or None where the search refused it.
    """
    readings = [float(value) for value in readings]
    codes = len(readings)
    noise = np.asarray(noise, dtype=float)
    if noise.ndim != 1 or noise.size < codes or noise.size % codes:
        raise ValueError(f"noise of {noise.size} values does not fill whole sweeps of {codes}")
    order = np.arange(codes - 1, -1, -1)
    picks = []
    for sweep in noise.reshape(-1, codes):
        noisy = np.empty(codes)
        noisy[order] = np.asarray(readings)[order] + sweep
        try:
            picks.append(trim.pick_code(noisy.tolist(), floor=floor, tie=tie))
        except trim.SweepError:
            picks.append(None)
    return picks


def figures(picks, best, s11_by_code, s11_limit=-8.0):
    """Percentages of sweeps more than one LSB from `best`, picked with S11 over the limit, and refused."""
    if not picks:
        raise ValueError("no sweeps to judge")
    total = len(picks)
    refused = sum(pick is None for pick in picks)
    wrong = sum(pick is not None and abs(pick - best) > 1 for pick in picks)
    missed = sum(pick is not None and not s11_by_code[pick] <= s11_limit for pick in picks)
    return {
        "noisy_code_error_pct": 100 * wrong / total,
        "noisy_s11_miss_pct": 100 * missed / total,
        "noisy_refused_pct": 100 * refused / total,
    }
