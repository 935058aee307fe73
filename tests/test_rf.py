# RF measurement tests

import math

import numpy as np
import pytest
import skrf
from scipy.constants import k as BOLTZMANN, zero_Celsius

from vibtrim import ngspice
from vibtrim.rf import (
    T0,
    delta,
    mu_factor,
    mu_prime,
    noise_figure_db,
    rollett_k,
    two_port,
    worst_s11_db,
)

# Matched 50 ohm pi pad with a voltage ratio of exactly 2
PAD_LOSS_DB = 20 * math.log10(2.0)
PAD = """rp1 p1 0 150
rser p1 p2 37.5
rp2 p2 0 150
"""


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


def example_s():
    s = np.empty((2, 2), dtype=complex)
    s[0, 0] = polar(0.45, -110)
    s[1, 0] = polar(6.0, 75)
    s[0, 1] = polar(0.08, 40)
    s[1, 1] = polar(0.35, -60)
    return s


# Stability factors

def test_mu_worked_example():
    # Recompute the figures of "LNA design, part 2: noise parameters, stability,
    # topologies, matching and linearity" (Questions and Worked Examples) from
    # the definitions. The article's text puts mu above 1, but the definition
    # gives 0.912, so the example is potentially unstable.
    s = example_s()
    k, d, mu = rollett_k(s), abs(delta(s)), mu_factor(s)
    print(f"mu example: K {k:.3f} |D| {d:.3f} mu {mu:.3f}")
    assert round(k, 3) == 0.928
    assert round(d, 3) == 0.465
    assert round(mu, 3) == 0.912


def test_mu_port_swap():
    s = example_s()
    swapped = s[::-1, ::-1]
    print(f"mu port swap: mu {mu_factor(s):.3f} mu' {mu_prime(s):.3f} swapped mu {mu_factor(swapped):.3f}")
    assert round(mu_prime(s), 3) == 0.926
    assert mu_factor(swapped) == pytest.approx(mu_prime(s), rel=1e-12)
    assert abs(mu_factor(s) - mu_factor(swapped)) > 0.01


def test_mu_accepts_network():
    s = np.stack([example_s(), example_s()])
    network = skrf.Network(frequency=skrf.Frequency.from_f([2.40e9, 2.48e9], unit="hz"), s=s, z0=50)
    values = mu_factor(network)
    print(f"mu from a network: {values}")
    assert values.shape == (2,)
    assert np.allclose(values, mu_factor(example_s()))


def test_stability_rejects_nan():
    s = example_s()
    s[1, 1] = np.nan
    print("stability: NaN S22 raises")
    with pytest.raises(ValueError):
        mu_factor(s)


# Matched pad through ngspice

def noise_deck(temp_c):
    # Keep the load noiseless, because the noise figure leaves out the load's
    # own noise. Select noise1 before writing, since run leaves the integrated
    # noise plot current.
    return f"""vibtrim pad noise at {temp_c} C
vs s1 0 dc 0 ac 1
rs s1 p1 50
{PAD}rl p2 0 50 noisy=0
.temp {temp_c}
.noise v(p2) vs lin 3 2.40e9 2.48e9
.control
run
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
"""


def ac_deck(driven):
    other = 2 if driven == 1 else 1
    return f"""vibtrim pad, port {driven} driven
vs s{driven} 0 dc 0 ac 2
rs s{driven} p{driven} 50
rt p{other} 0 50
{PAD}.ac lin 5 2.40e9 2.48e9
.control
run
wrdata ac.dat v(p1) v(p2)
.endc
.end
"""


def pad_noise_figure(folder, temp_c):
    ngspice.run(noise_deck(temp_c), folder)
    freq, vectors = ngspice.read_wrdata(folder / "noise.dat", ["inoise_spectrum"])
    assert freq.size == 3
    return noise_figure_db(vectors["inoise_spectrum"], rs=50, temp_c=temp_c)


def test_pad_noise_figure_at_t0(tmp_path):
    nf = pad_noise_figure(tmp_path, 16.85)
    print(f"pad at 290 K: NF {np.max(nf):.4f} dB, loss {PAD_LOSS_DB:.4f} dB")
    assert np.all(np.abs(nf - PAD_LOSS_DB) < 0.01)


def test_pad_noise_figure_hot(tmp_path):
    temp_c = 85.0
    nf = pad_noise_figure(tmp_path, temp_c)
    loss = 10 ** (PAD_LOSS_DB / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (temp_c + zero_Celsius) / T0)
    print(f"pad at 85 C: NF {np.max(nf):.4f} dB, expected {expected:.4f} dB, loss {PAD_LOSS_DB:.4f} dB")
    assert np.all(nf > PAD_LOSS_DB + 0.5)
    assert np.all(np.abs(nf - expected) < 0.01)


def test_pad_s_parameters(tmp_path):
    # Drive each port in turn
    runs = []
    for driven in (1, 2):
        folder = tmp_path / f"port{driven}"
        ngspice.run(ac_deck(driven), folder)
        freq, vectors = ngspice.read_wrdata(folder / "ac.dat", ["v(p1)", "v(p2)"])
        runs.append((vectors["v(p1)"], vectors["v(p2)"]))
    network = two_port(freq, runs)

    # Compare with the pad's loss and match
    s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    s11 = np.abs(network.s[:, 0, 0])
    s22 = np.abs(network.s[:, 1, 1])
    mu = mu_factor(network)
    print(f"pad S: S21 {s21_db.min():.4f} dB, |S11| {s11.max():.1e}, |S22| {s22.max():.1e}, mu {mu.min():.3f}")
    assert np.allclose(s21_db, -PAD_LOSS_DB, atol=0.01)
    assert np.all(s11 < 0.01) and np.all(s22 < 0.01)
    assert np.allclose(network.s[:, 0, 1], network.s[:, 1, 0], atol=1e-9)
    assert np.allclose(network.z0, 50)
    assert np.allclose(mu, 4.0, rtol=1e-6)


# Two-port assembly

def test_two_port_emf_parameter():
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    half = np.full(3, 0.5, dtype=complex)
    quarter = np.full(3, 0.25, dtype=complex)
    network = two_port(freq, [(half, quarter), (quarter, half)], emf=1.0)
    print(f"two_port with emf 1 V: S11 {abs(network.s[0, 0, 0]):.3g}, S21 {abs(network.s[0, 1, 0]):.3f}")
    assert np.allclose(network.s[:, 0, 0], 0)
    assert np.allclose(network.s[:, 1, 0], 0.5)


def test_two_port_indices():
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    run1 = (np.full(3, 1.2 + 0.0j), np.full(3, 3.0j))
    run2 = (np.full(3, 0.1 + 0.0j), np.full(3, 0.6 + 0.0j))
    s = two_port(freq, [run1, run2]).s[0]
    print(f"two_port indices: S11 {s[0, 0]:.2f} S21 {s[1, 0]:.2f} S12 {s[0, 1]:.2f} S22 {s[1, 1]:.2f}")
    assert np.allclose(s, [[0.2, 0.1], [3.0j, -0.4]])


def test_two_port_rejects_bad_runs():
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    good = np.ones(3, dtype=complex)
    short = np.ones(2, dtype=complex)
    nan = np.array([1, np.nan, 1], dtype=complex)
    print("two_port: short, NaN and single-run inputs raise")
    with pytest.raises(ValueError):
        two_port(freq, [(good, short), (good, good)])
    with pytest.raises(ValueError):
        two_port(freq, [(good, good), (nan, good)])
    with pytest.raises(ValueError):
        two_port(freq, [(good, good)])


# Worst S11 on the band

def band_sweep(start=2.40e9, stop=2.48e9, points=81):
    return np.linspace(start, stop, points)


def test_s11_worst_at_low_edge():
    freq = band_sweep()
    s11_db = np.full(freq.size, -20.0)
    s11_db[0], s11_db[40] = -9.0, -10.0
    worst, at = worst_s11_db(freq, 10 ** (s11_db / 20))
    print(f"S11 low edge: {worst:.2f} dB at {at / 1e9:.3f} GHz")
    assert worst == pytest.approx(-9.0) and at == 2.40e9


def test_s11_worst_at_high_edge():
    freq = band_sweep()
    s11_db = np.full(freq.size, -20.0)
    s11_db[-1], s11_db[40] = -9.0, -10.0
    worst, at = worst_s11_db(freq, 10 ** (s11_db / 20))
    print(f"S11 high edge: {worst:.2f} dB at {at / 1e9:.3f} GHz")
    assert worst == pytest.approx(-9.0) and at == 2.48e9


@pytest.mark.parametrize("first, last", [(-15.0, -10.0), (-10.0, -15.0)])
def test_s11_takes_the_largest(first, last):
    freq = band_sweep()
    s11_db = np.linspace(first, last, freq.size)
    worst, _ = worst_s11_db(freq, 10 ** (s11_db / 20))
    print(f"S11 ramp {first} to {last} dB: worst {worst:.2f} dB")
    assert worst == pytest.approx(-10.0)


def test_s11_ignores_points_outside_band():
    freq = band_sweep(2.30e9, 2.60e9, 31)
    s11 = np.full(freq.size, 0.1, dtype=complex)
    s11[9] = 0.9
    s11[15] = 0.2j
    worst, at = worst_s11_db(freq, s11)
    print(f"S11 wide sweep: {worst:.2f} dB at {at / 1e9:.3f} GHz")
    assert worst == pytest.approx(20 * math.log10(0.2))
    assert at == pytest.approx(2.45e9, abs=1)


@pytest.mark.parametrize(
    "freq, why",
    [
        (band_sweep(2.41e9, 2.48e9, 71), "lacks 2.40 GHz"),
        (band_sweep(2.40e9, 2.47e9, 71), "stops at 2.47 GHz"),
        (band_sweep(2.40e9, 2.48e9, 4), "is too coarse"),
        (band_sweep(2.40e9, 2.48e9, 81)[::-1], "is decreasing"),
    ],
)
def test_s11_bad_sweep_raises(freq, why):
    print(f"S11 sweep that {why} raises")
    with pytest.raises(ValueError):
        worst_s11_db(freq, np.full(freq.size, 0.1))


def test_s11_nan_raises():
    freq = band_sweep()
    s11 = np.full(freq.size, 0.1)
    s11[10] = np.nan
    print("S11 with a NaN raises")
    with pytest.raises(ValueError):
        worst_s11_db(freq, s11)


# Noise figure

def source_density(temp_k, rs=50.0):
    return math.sqrt(4 * BOLTZMANN * temp_k * rs)


def test_nf_source_only_is_zero():
    nf = noise_figure_db(source_density(T0), temp_c=T0 - zero_Celsius)
    print(f"NF of the source alone at T0: {nf:.6f} dB")
    assert nf == pytest.approx(0.0, abs=1e-9)


def test_nf_squares_the_density():
    doubled_power = math.sqrt(2) * source_density(T0)
    doubled_density = 2 * source_density(T0)
    nf_power = noise_figure_db(doubled_power, temp_c=T0 - zero_Celsius)
    nf_density = noise_figure_db(doubled_density, temp_c=T0 - zero_Celsius)
    print(f"NF with twice the power: {nf_power:.3f} dB, twice the density: {nf_density:.3f} dB")
    assert nf_power == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert nf_density == pytest.approx(10 * math.log10(4), abs=1e-6)

    # The power itself, passed as a density, is far below 4kTRs
    with pytest.raises(ValueError):
        noise_figure_db(4 * BOLTZMANN * T0 * 50, temp_c=T0 - zero_Celsius)


@pytest.mark.parametrize("density", [-1e-9, 0.0, float("nan"), float("inf")])
def test_nf_bad_input_raises(density):
    print(f"NF of density {density} raises")
    with pytest.raises(ValueError):
        noise_figure_db(density)


def test_nf_below_source_raises():
    print("NF of a circuit quieter than its source raises")
    with pytest.raises(ValueError):
        noise_figure_db(0.99 * source_density(300.15), temp_c=27)
