# Model parameter fit

import cmath
import math

import numpy as np


def _finite(values, name, kind=float, length=None):
    array = np.asarray(values, dtype=kind)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def input_loop(freq, zin, zgs, source_inductance):
    """The core's input loop of each code, from its impedance at RFIN and across gate and source.

    The gate-source impedance Zgs = vgs / i gives Ctot = -1 / (w Im Zgs) and its
    loss Re Zgs. What remains of Zin after Zgs and j w Ls is the DC block in series
    with the rest of the loop's real part. Returns ctot, r_gs, c_block and r_rest.
    """
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency must be positive, got {freq}")
    zin = _finite(zin, "zin", complex)
    zgs = _finite(zgs, "zgs", complex, zin.size)
    omega = 2 * math.pi * freq
    if np.any(zgs.imag >= 0):
        raise ValueError("the gate is not capacitive at every code")
    rest = zin - zgs - 1j * omega * source_inductance
    if np.any(rest.imag >= 0):
        raise ValueError("the series remainder of the loop is not capacitive at every code")
    return -1 / (omega * zgs.imag), zgs.real.copy(), -1 / (omega * rest.imag), rest.real.copy()


def transconductance(drain_current, vgs):
    """Drain current per volt of gate-source swing, from one AC point."""
    if vgs == 0:
        raise ValueError("the gate did not move")
    return abs(drain_current / vgs)


def polynomial_gm(vgs, drain, degree=5):
    """First and third derivative terms of the drain current against the gate's swing.

    The swing is taken about its mean, and the fit is a polynomial of `degree`
    so that the fifth-order term does not leak into the cubic one. Returns
    (g1, g3) of i = i0 + g1 v + g2 v^2 + g3 v^3 + ...
    """
    vgs = _finite(vgs, "vgs")
    drain = _finite(drain, "drain current", length=vgs.size)
    swing = vgs - vgs.mean()
    if vgs.size < 4 * (degree + 1):
        raise ValueError(f"{vgs.size} samples are too few for a degree {degree} fit")
    if np.ptp(swing) <= 0:
        raise ValueError("the gate did not move")
    scale = np.max(np.abs(swing))
    coefficients = np.polynomial.polynomial.polyfit(swing / scale, drain, degree)
    return coefficients[1] / scale, coefficients[3] / scale**3


def shunt(freq, admittance):
    """Conductance and capacitance of Y = G + j w C, least squares over a sweep."""
    freq = _finite(freq, "frequency")
    admittance = _finite(admittance, "admittance", complex, freq.size)
    if freq.size < 2 or np.any(freq <= 0):
        raise ValueError("a shunt fit needs two or more positive frequencies")
    omega = 2 * math.pi * freq
    capacitance = float(np.dot(omega, admittance.imag) / np.dot(omega, omega))
    conductance = float(admittance.real.mean())
    residual = np.abs(admittance - (conductance + 1j * omega * capacitance)).max() / np.abs(admittance).max()
    return conductance, capacitance, float(residual)


def coil_admittance(freq, inductance, q, f0):
    """Admittance of the bench's coil: L with the series loss of quality factor q at f0."""
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    return 1 / (1j * omega * inductance + 2 * math.pi * f0 * inductance / q)


def drain_cubic(current, voltage, impedance):
    """Cubic conductance of a node, from a strong one-tone current into it and its small-signal impedance.

    With I = Y0 V + (3/4) g3 |V|^2 V at the fundamental, g3 is the in-phase part of
    (I / V - 1 / Z0) / (3/4 |V|^2). Phasors are complex peak amplitudes.
    """
    current, voltage, impedance = complex(current), complex(voltage), complex(impedance)
    if voltage == 0 or impedance == 0 or not all(map(cmath.isfinite, (current, voltage, impedance))):
        raise ValueError("the node's voltage and impedance must be finite and non-zero")
    return ((current / voltage - 1 / impedance) / (0.75 * abs(voltage) ** 2)).real


def follower_cubic(gain_small, gain_large, amplitude, linear):
    """Cubic term of v_out = linear v + a3 v^3, from the gain at a strong tone of peak `amplitude` against the
    small-signal gain: gain_large / gain_small = 1 + (3/4) (a3 / linear) A^2, in-phase part."""
    gain_small, gain_large = complex(gain_small), complex(gain_large)
    if gain_small == 0 or not amplitude > 0 or not all(map(cmath.isfinite, (gain_small, gain_large))):
        raise ValueError("the small-signal gain must be non-zero and the amplitude positive")
    return linear * (4 / 3 * (gain_large / gain_small - 1) / amplitude**2).real


def series_shunt(freq, admittance):
    """Resistance and capacitance in series, Z = R + 1 / (j w C), least squares on Z over a sweep."""
    freq = _finite(freq, "frequency")
    admittance = _finite(admittance, "admittance", complex, freq.size)
    if freq.size < 2 or np.any(freq <= 0):
        raise ValueError("a shunt fit needs two or more positive frequencies")
    if np.any(admittance == 0):
        raise ValueError("the shunt carries no current at some frequency")
    omega = 2 * math.pi * freq
    impedance = 1 / admittance
    if np.any(impedance.imag >= 0) or np.any(impedance.real <= 0):
        raise ValueError("the shunt is not a lossy capacitive branch at every frequency")
    resistance = float(impedance.real.mean())
    elastance = float(-np.dot(1 / omega, impedance.imag) / np.dot(1 / omega, 1 / omega))
    fitted = 1 / (resistance + elastance / (1j * omega))
    residual = np.abs(admittance - fitted).max() / np.abs(admittance).max()
    return resistance, 1 / elastance, float(residual)


def cubic_ratio(v_low, v_high, i_low, i_high, i_im3_low, i_im3_high):
    """c3 / g1 of i = g1 v + c3 v^3 from the phasors of two tones at v and of the tones and the third-order
    products (2 low - high, 2 high - low) at i, averaged over both products.

    A product reads (3/4) c3 V1^2 conj(V2), so a complex c3 carries the products' phase against the tones.
    """
    values = [complex(value) for value in (v_low, v_high, i_low, i_high, i_im3_low, i_im3_high)]
    if not all(map(cmath.isfinite, values)) or 0 in values[:4]:
        raise ValueError("the tones must be finite and non-zero at both nodes")
    v_low, v_high, i_low, i_high, i_im3_low, i_im3_high = values
    linear = (i_low / v_low + i_high / v_high) / 2
    cubic = (i_im3_low / (0.75 * v_low**2 * v_high.conjugate())
             + i_im3_high / (0.75 * v_high**2 * v_low.conjugate())) / 2
    return cubic / linear


def quadrature_cubic(ratio, gm, gm3):
    """Quadrature cubic that, beside the in-phase gm3, gives the magnitude of c3 / g1 = `ratio`, with the sign
    of its imaginary part; zero when gm3 alone is as large."""
    ratio = complex(ratio)
    if not (cmath.isfinite(ratio) and gm > 0 and math.isfinite(gm3)):
        raise ValueError("the ratio and gm3 must be finite and gm positive")
    quadrature = gm * math.sqrt(max(abs(ratio) ** 2 - (gm3 / gm) ** 2, 0.0))
    return math.copysign(quadrature, ratio.imag) if quadrature > 0 else 0.0
