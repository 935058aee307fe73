# Averaging time tests
import math

import numpy as np
import pytest

from vibtrim.averaging import SWEEP_CODES, reading_sigma, shortest_average

FREQ = np.geomspace(1, 1e10, 400)


def test_white_noise_falls_as_root_of_time():
    density = np.full_like(FREQ, 10e-9)
    for average in (100e-9, 10e-6):
        sigma = reading_sigma(FREQ, density, average)
        expected = 10e-9 * math.sqrt(1 / (2 * average) - 1 / (2 * SWEEP_CODES * average))
        print(f"white: {average * 1e6:g} us gives {sigma * 1e6:.4f} uV, expected {expected * 1e6:.4f} uV")
        assert sigma == pytest.approx(expected, rel=0.02)


def test_flicker_noise_does_not_average_away():
    density = 1e-6 / np.sqrt(FREQ)
    short = reading_sigma(FREQ, density, 1e-6)
    long = reading_sigma(FREQ, density, 100e-6)
    print(f"flicker: 1 us {short * 1e6:.3f} uV, 100 us {long * 1e6:.3f} uV")
    assert long > 0.5 * short


def test_shortest_average_meets_budget_and_no_shorter():
    density = np.full_like(FREQ, 10e-9)
    average = shortest_average(FREQ, density, 30e-6)
    print(f"shortest average {average * 1e6:.3f} us")
    assert 3 * reading_sigma(FREQ, density, average) <= 30e-6
    assert 3 * reading_sigma(FREQ, density, average / 2) > 30e-6


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        reading_sigma(FREQ[::-1], np.full_like(FREQ, 1e-9), 1e-6)
    with pytest.raises(ValueError):
        reading_sigma(FREQ, np.full(FREQ.size, np.nan), 1e-6)
    with pytest.raises(ValueError):
        reading_sigma(FREQ[100:], np.full(300, 1e-9), 1e-3)
    with pytest.raises(ValueError):
        shortest_average(FREQ, np.full_like(FREQ, 1e-3), 1e-9)
    print("reversed, NaN, short and hopeless spectra refused")
