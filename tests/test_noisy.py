# Noisy trim tests
import math

import numpy as np
import pytest

from vibtrim import noisy

FREQ = np.geomspace(1e-3, 1e10, 131)
AVERAGE = 10e-6
SPACING = AVERAGE + 30e-9
COUNT = 16 * 4096
DENSITY = 100e-9


def peaked(code=7):
    return [0.39 - 1.6e-3 * (one - code - 0.3) ** 2 for one in range(16)]


def test_white_noise_window_average_has_the_known_sigma():
    white = np.full_like(FREQ, DENSITY)
    expected = DENSITY / math.sqrt(2 * AVERAGE)
    theory = noisy.window_sigma(FREQ, white, AVERAGE, SPACING, COUNT)
    drawn = np.std(noisy.window_series(FREQ, white, AVERAGE, SPACING, COUNT, seed=3))
    print(f"white {DENSITY * 1e9:.0f} nV/rtHz over {AVERAGE * 1e6:.0f} us: expected {expected * 1e6:.3f} uV, "
          f"spectrum {theory * 1e6:.3f} uV, drawn {drawn * 1e6:.3f} uV")
    assert theory == pytest.approx(expected, rel=0.02)
    assert drawn == pytest.approx(expected, rel=0.03)
    assert drawn != pytest.approx(2 * expected, rel=0.03)
    assert drawn != pytest.approx(expected / 2, rel=0.03)


def test_doubled_density_doubles_the_drawn_sigma():
    white = np.full_like(FREQ, DENSITY)
    single = noisy.window_series(FREQ, white, AVERAGE, SPACING, COUNT, seed=3)
    double = noisy.window_series(FREQ, 2 * white, AVERAGE, SPACING, COUNT, seed=3)
    print(f"doubled density: sigma ratio {np.std(double) / np.std(single):.4f}")
    assert np.std(double) / np.std(single) == pytest.approx(2, rel=1e-9)


def test_white_readings_are_uncorrelated_and_flicker_readings_are_not():
    white = noisy.window_series(FREQ, np.full_like(FREQ, DENSITY), AVERAGE, SPACING, COUNT, seed=5)
    flicker = noisy.window_series(FREQ, 1e-6 / np.sqrt(FREQ), AVERAGE, SPACING, COUNT, seed=5)
    white_lag = np.corrcoef(white[:-1], white[1:])[0, 1]
    flicker_lag = np.corrcoef(flicker[:-1], flicker[1:])[0, 1]
    print(f"neighbour correlation: white {white_lag:.3f}, flicker {flicker_lag:.3f}")
    assert abs(white_lag) < 0.03
    assert flicker_lag > 0.3


def test_seeded_run_repeats_exactly():
    density = 1e-6 / np.sqrt(FREQ) + DENSITY
    first = noisy.window_series(FREQ, density, AVERAGE, SPACING, COUNT, seed=11)
    again = noisy.window_series(FREQ, density, AVERAGE, SPACING, COUNT, seed=11)
    other = noisy.window_series(FREQ, density, AVERAGE, SPACING, COUNT, seed=12)
    picks = noisy.noisy_trims(peaked(), first * 20, floor=2e-3, tie=20e-6)
    picks_again = noisy.noisy_trims(peaked(), again * 20, floor=2e-3, tie=20e-6)
    print(f"seed 11 twice: identical {np.array_equal(first, again)}, seed 12 differs {not np.array_equal(first, other)}")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert picks == picks_again


@pytest.mark.parametrize("name", ["nan", "reversed", "starts_high", "ends_low", "negative", "short", "text", "ragged"])
def test_garbled_spectrum_fails(name):
    density = np.full_like(FREQ, DENSITY)
    cases = {
        "nan": (FREQ, np.where(FREQ > 1e3, np.nan, density)),
        "reversed": (FREQ[::-1], density),
        "starts_high": (FREQ[FREQ > 100], density[FREQ > 100]),
        "ends_low": (FREQ[FREQ < 1e5], density[FREQ < 1e5]),
        "negative": (FREQ, -density),
        "short": (FREQ[:1], density[:1]),
        "text": (FREQ, ["1e-9"] * (FREQ.size - 1) + ["garbled"]),
        "ragged": (FREQ, density[:-1]),
    }
    freq, values = cases[name]
    with pytest.raises(ValueError) as refusal:
        noisy.window_series(freq, values, AVERAGE, SPACING, COUNT, seed=1)
    print(f"{name}: {refusal.value}")


def test_missing_or_garbled_spectrum_file_fails(tmp_path):
    with pytest.raises(OSError):
        noisy.read_spectrum(tmp_path / "detector_noise.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e-03  2.0e-07\n 1.0e-02  nan\n 1.0e-01\n")
    with pytest.raises(ValueError):
        noisy.read_spectrum(garbled)
    good = tmp_path / "good.txt"
    good.write_text("".join(f" {one:.6e}  {DENSITY:.6e}\n" for one in FREQ))
    freq, density = noisy.read_spectrum(good)
    print(f"missing and garbled files refused, good file read with {freq.size} points")
    assert freq.size == FREQ.size and np.allclose(density, DENSITY)


def test_noiseless_sweeps_give_the_plain_pick_and_loud_noise_is_refused():
    readings = peaked(7)
    quiet = noisy.noisy_trims(readings, np.zeros(16 * 4), floor=2e-3, tie=20e-6)
    generator = np.random.default_rng(1)
    loud = noisy.noisy_trims(readings, generator.normal(0, 20e-3, 16 * 20), floor=2e-3, tie=20e-6)
    print(f"quiet picks {quiet}, loud refusals {loud.count(None)} of {len(loud)}")
    assert quiet == [7] * 4
    assert loud.count(None) >= 18
    with pytest.raises(ValueError):
        noisy.noisy_trims(readings, np.zeros(17), floor=2e-3, tie=20e-6)


def test_noise_is_taken_in_the_testers_order():
    readings = peaked(7)
    noise = np.zeros(16)
    noise[7] = 0.7e-3
    picks = noisy.noisy_trims(readings, noise, floor=2e-3, tie=20e-6)
    print(f"noise on the eighth reading lands on code 8: pick {picks}")
    assert picks == [8]


def test_figures_count_each_failure():
    s11 = [-7.0] * 16
    s11[6:9] = [-7.5, -8.3, -9.0]
    picks = [7] * 90 + [8] * 5 + [6] * 2 + [9] + [None] * 2
    result = noisy.figures(picks, 7, s11)
    print(result)
    assert result["noisy_code_error_pct"] == pytest.approx(1.0)
    assert result["noisy_s11_miss_pct"] == pytest.approx(3.0)
    assert result["noisy_refused_pct"] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        noisy.figures([], 7, s11)


def test_carrier_noise_folds_both_sidebands():
    print(f"carrier 1 nV/rtHz at slope 2: {noisy.carrier_density(1e-9, 2.0) * 1e9:.4f} nV/rtHz")
    assert noisy.carrier_density(1e-9, 2.0) == pytest.approx(2 * math.sqrt(2) * 1e-9)
    with pytest.raises(ValueError):
        noisy.carrier_density(float("nan"), 2.0)
