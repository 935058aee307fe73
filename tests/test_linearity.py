# Linearity run tests
import math

import numpy as np
import pytest

from vibtrim import bench, linearity, twotone

HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"


def test_windows_hold_whole_periods_of_tones_and_products():
    low, high = linearity.TONES
    for freq in (low, high, 2 * low - high, 2 * high - low):
        cycles = freq * linearity.TWO_TONE_WINDOW
        print(f"{freq / 1e9:.3f} GHz: {cycles:.6f} periods")
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert bench.FREQ * linearity.ONE_TONE_WINDOW == pytest.approx(20)


def test_tone_deck_replaces_the_source_and_steps_finely():
    deck = linearity.tone_deck(HEADER, "cells.spice", 7, -40, linearity.TONES, linearity.TWO_TONE_WINDOW)
    sources = [line for line in deck.splitlines() if line.startswith(("vs ", "btones "))]
    print("\n".join(sources))
    assert sources[0] == "vs emf tones dc 0 ac 2"
    assert f"{bench.emf_amplitude(-40):.9e}" in sources[1]
    step = [line for line in deck.splitlines() if line.startswith("tran ")][0].split()
    assert float(step[4]) <= 1 / bench.FREQ / 128 * 1.0001
    assert "method=trap" in deck
    with pytest.raises(ValueError):
        linearity.tone_deck(HEADER, "cells.spice", 7, -40, (1e9, 2e9, 3e9), linearity.TWO_TONE_WINDOW)


def test_resample_follows_a_sine_on_uneven_steps():
    rng = np.random.default_rng(1)
    period = 1 / bench.FREQ
    time = np.sort(np.concatenate(([0.0, 25 * period], rng.uniform(0, 25 * period, 3000))))
    values = 0.3 * np.sin(2 * math.pi * bench.FREQ * time)
    grid, even = linearity.resample(time, values, 2 * period, 22 * period, count=2048)
    amplitude = abs(twotone.tone(grid, even, bench.FREQ))
    print(f"amplitude {amplitude:.9f}")
    assert amplitude == pytest.approx(0.3, rel=1e-5)
    with pytest.raises(ValueError):
        linearity.resample(time, values, 2 * period, 30 * period)
    with pytest.raises(ValueError):
        linearity.resample(time[::-1], values, 2 * period, 22 * period)


def test_intercept_of_known_products():
    products = {"low": 0.1, "high": 0.1, "im3_low": 1e-4, "im3_high": 1e-4}
    found = linearity.intercept_dbm(-40, products)
    print(f"intercept {found:.3f} dBm")
    assert found == pytest.approx(-40 + 30)
    with pytest.raises(ValueError):
        linearity.intercept_dbm(-40, dict(products, im3_low=0, im3_high=0))


def test_compression_point_interpolates_between_levels():
    levels = [-30, -28, -26, -24, -22]
    gains = [24.9, 24.8, 24.6, 24.3, 23.7]
    found = linearity.compression_point(levels, gains, 25.0)
    print(f"1 dB point {found:.3f} dBm")
    assert found == pytest.approx(-24 + 2 * (1.0 - 0.7) / (1.3 - 0.7))
    assert linearity.compression_point(levels[:3], gains[:3], 25.0) is None
    with pytest.raises(ValueError):
        linearity.compression_point(levels, gains, 26.5)
    with pytest.raises(ValueError):
        linearity.compression_point(levels[::-1], gains, 25.0)
