# Two-tone reduction

import math

import numpy as np

SLOPE_FUNDAMENTAL = (0.95, 1.05)
SLOPE_IM3 = (2.85, 3.15)
SPREAD_DB = 0.3


def tone(time, signal, freq):
    """Complex amplitude of one tone over a window of whole periods, uniformly sampled."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise ValueError("time and signal must be equal one-dimensional arrays of 16 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite samples")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise ValueError("samples must be evenly spaced")
    span = time.size * step.mean()
    cycles = freq * span
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
        raise ValueError(f"{freq / 1e9:.6f} GHz does not fit a whole number of periods in {span * 1e9:.3f} ns")
    return 2 * np.mean(signal * np.exp(-2j * math.pi * freq * time))


def products(time, signal, low, high):
    """Amplitudes at the two tones and at the third-order products 2 low - high and 2 high - low."""
    if not 0 < low < high:
        raise ValueError("tones must be positive and given in rising order")
    return {
        "low": abs(tone(time, signal, low)),
        "high": abs(tone(time, signal, high)),
        "im3_low": abs(tone(time, signal, 2 * low - high)),
        "im3_high": abs(tone(time, signal, 2 * high - low)),
    }


def slope(levels_dbm, amplitudes):
    """Least-squares slope of 20 log10(amplitude) against the input level."""
    levels = np.asarray(levels_dbm, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if levels.size < 2 or levels.shape != amplitudes.shape or np.ptp(levels) <= 0:
        raise ValueError("a slope needs two or more distinct levels, each with an amplitude")
    if not np.all(amplitudes > 0):
        raise ValueError("every amplitude must be positive")
    return float(np.polyfit(levels, 20 * np.log10(amplitudes), 1)[0])


def iip3_dbm(levels_dbm, fundamental, im3):
    """Input IP3 from the output tone and third-order product at each input level per tone.

    The slopes must be 1 and 3 within SLOPE_FUNDAMENTAL and SLOPE_IM3, and the
    intercepts taken at each level must agree within SPREAD_DB. Returns the mean
    intercept, the spread and both slopes.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    im3 = np.asarray(im3, dtype=float)
    if not (levels.shape == fundamental.shape == im3.shape) or levels.size < 2:
        raise ValueError("one fundamental and one product are needed at each of two or more levels")
    slope_fundamental = slope(levels, fundamental)
    slope_im3 = slope(levels, im3)
    if not SLOPE_FUNDAMENTAL[0] <= slope_fundamental <= SLOPE_FUNDAMENTAL[1]:
        raise ValueError(f"the fundamental's slope is {slope_fundamental:.3f}, not 1")
    if not SLOPE_IM3[0] <= slope_im3 <= SLOPE_IM3[1]:
        raise ValueError(f"the third-order product's slope is {slope_im3:.3f}, not 3")
    intercepts = levels + 10 * np.log10(fundamental / im3)
    spread = float(np.ptp(intercepts))
    if spread > SPREAD_DB:
        raise ValueError(f"the intercepts at each level spread over {spread:.2f} dB")
    return float(intercepts.mean()), spread, slope_fundamental, slope_im3


def highest_intercept(levels_dbm, fundamental, im3, count):
    """Input IP3 from the highest `count` levels in a row whose slopes and intercepts hold.

    Returns the intercept, the levels used, the spread and both slopes. Raises if
    no such run of levels exists.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    if levels.size < count or count < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError(f"{count} or more rising levels are needed")
    reasons = []
    for start in range(levels.size - count, -1, -1):
        chosen = slice(start, start + count)
        try:
            found = iip3_dbm(levels[chosen], np.asarray(fundamental)[chosen], np.asarray(im3)[chosen])
        except ValueError as error:
            reasons.append(f"{levels[start]:.0f} to {levels[start + count - 1]:.0f} dBm: {error}")
            continue
        return found[0], tuple(levels[chosen]), *found[1:]
    raise ValueError("no levels give slopes of 1 and 3: " + "; ".join(reasons))
