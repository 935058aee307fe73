# RF measurements

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN, zero_Celsius

T0 = 290.0

# The simulator can carry an older CODATA value of Boltzmann's constant
# (1.3806226e-23), so a noiseless circuit may land a few parts in 1e5 below
# 4kTRs. Allow that much before calling the input impossible.
NOISE_FLOOR_MARGIN = 1e-4


def _finite_array(values, name, length=None):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points, expected {length}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains non-finite values")
    return array


def two_port(freq_hz, runs, z0=50.0, emf=2.0):
    """S-parameters from two AC runs, port 1 driven first, then port 2.

    Each run is a pair (v1, v2) of complex port voltages. The source in each
    run has an EMF of `emf` behind a resistance equal to z0, and the other port
    is terminated in z0, so the incident wave is emf / 2.
    """
    freq = _finite_array(np.asarray(freq_hz, dtype=float), "freq_hz")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("freq_hz must be strictly increasing")
    if not (np.isfinite(emf) and emf > 0):
        raise ValueError(f"emf must be positive and finite, got {emf}")
    if not (np.isfinite(z0) and z0 > 0):
        raise ValueError(f"z0 must be positive and finite, got {z0}")
    if len(runs) != 2 or any(len(run) != 2 for run in runs):
        raise ValueError("runs must hold two (v1, v2) pairs")

    # Check every port voltage
    (v1_run1, v2_run1), (v1_run2, v2_run2) = [
        [_finite_array(np.asarray(v, dtype=complex), f"run {r + 1} v{p + 1}", freq.size)
         for p, v in enumerate(run)]
        for r, run in enumerate(runs)
    ]

    # Normalise to the incident wave
    incident = emf / 2.0
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = v1_run1 / incident - 1.0
    s[:, 1, 0] = v2_run1 / incident
    s[:, 0, 1] = v1_run2 / incident
    s[:, 1, 1] = v2_run2 / incident - 1.0

    frequency = skrf.Frequency.from_f(freq, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def _s_terms(network_or_s):
    s = network_or_s.s if isinstance(network_or_s, skrf.Network) else network_or_s
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2) or s.ndim not in (2, 3):
        raise ValueError(f"expected 2x2 S-matrices, got shape {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters contain non-finite values")
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def _scalar_or_array(value):
    value = np.asarray(value)
    return float(value) if value.ndim == 0 else value


def delta(network_or_s):
    """Determinant of S, D = S11 S22 - S12 S21 (complex)."""
    s11, s12, s21, s22 = _s_terms(network_or_s)
    d = s11 * s22 - s12 * s21
    return complex(d) if np.ndim(d) == 0 else d


def rollett_k(network_or_s):
    """Rollett factor K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|)."""
    s11, s12, s21, s22 = _s_terms(network_or_s)
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    return _scalar_or_array(k)


def mu_factor(network_or_s):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)."""
    s11, s12, s21, s22 = _s_terms(network_or_s)
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        mu = (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))
    return _scalar_or_array(mu)


def mu_prime(network_or_s):
    """Port-2 form mu' = (1 - |S22|^2) / (|S11 - D conj(S22)| + |S12 S21|)."""
    s11, s12, s21, s22 = _s_terms(network_or_s)
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        mu = (1 - abs(s22) ** 2) / (abs(s11 - d * np.conj(s22)) + abs(s12 * s21))
    return _scalar_or_array(mu)


def worst_s11_db(freq_hz, s11, low=2.40e9, high=2.48e9):
    """Largest 20 log10 |S11| from low to high, and the frequency where it falls.

    The sweep must hit both band edges within 1 Hz and hold at least three
    points between them. Points outside the band are ignored.
    """
    edge_tolerance = 1.0
    freq = _finite_array(np.asarray(freq_hz, dtype=float), "freq_hz")
    s11 = _finite_array(np.asarray(s11), "s11", freq.size)
    if not low < high:
        raise ValueError(f"band edges out of order: {low} .. {high}")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("freq_hz must be strictly increasing")

    # Find both edges
    for edge in (low, high):
        if np.min(np.abs(freq - edge)) > edge_tolerance:
            raise ValueError(f"sweep has no point at the band edge {edge:.6e} Hz")

    # Keep the band and check its density
    in_band = (freq >= low - edge_tolerance) & (freq <= high + edge_tolerance)
    inner = (freq > low + edge_tolerance) & (freq < high - edge_tolerance)
    if np.count_nonzero(inner) < 3:
        raise ValueError("sweep is too coarse: fewer than 3 points inside the band")

    # Take the worst point
    with np.errstate(divide="ignore"):
        s11_db = 20.0 * np.log10(np.abs(s11[in_band]))
    worst = int(np.argmax(s11_db))
    if not np.isfinite(s11_db[worst]):
        raise ValueError("S11 is exactly zero across the band")
    return float(s11_db[worst]), float(freq[in_band][worst])


def noise_figure_db(inoise_density, rs=50.0, temp_c=27.0):
    """Noise figure from ngspice's input-referred noise density in V/sqrt(Hz).

    The deck's source resistor must be noisy, so the density includes its own
    4kTRs at the corner temperature. The excess over that is referred to 4kT0Rs.
    """
    density = np.asarray(inoise_density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("noise density must be finite and positive")
    if not (np.isfinite(rs) and rs > 0):
        raise ValueError(f"rs must be positive and finite, got {rs}")
    temp_k = temp_c + zero_Celsius
    if not (np.isfinite(temp_k) and temp_k > 0):
        raise ValueError(f"temperature {temp_c} C is below absolute zero")

    # Square the density and remove the source's own noise
    sin = density ** 2
    source = 4.0 * BOLTZMANN * temp_k * rs
    if np.any(sin < source * (1.0 - NOISE_FLOOR_MARGIN)):
        raise ValueError(
            f"input noise {np.min(sin):.4e} V^2/Hz is below the source's own "
            f"4kTRs {source:.4e} V^2/Hz (was the power passed instead of the density?)"
        )
    factor = 1.0 + np.maximum(sin - source, 0.0) / (4.0 * BOLTZMANN * T0 * rs)
    return _scalar_or_array(10.0 * np.log10(factor))
