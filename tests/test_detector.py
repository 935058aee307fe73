# Detector settling tests
import math

import numpy as np
import pytest

from vibtrim.detector import least_headroom, settle_time


def exponential(tau, step, start=10e-9, stop=110e-9, points=20001, offset=0.3):
    time = np.linspace(0, stop, points)
    rise = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    return time, offset + step * rise


@pytest.mark.parametrize("step", [40e-3, -40e-3])
def test_exponential_settles_in_ln100_tau(step):
    tau = 4e-9
    time, signal = exponential(tau, step)
    settle, found = settle_time(time, signal, 10e-9)
    print(f"step {step * 1e3:+.0f} mV: settle {settle * 1e9:.3f} ns, expected {tau * math.log(100) * 1e9:.3f} ns")
    assert settle == pytest.approx(tau * math.log(100), rel=2e-3)
    assert found == pytest.approx(step, rel=1e-3)


def test_slower_detector_takes_longer():
    fast, _ = settle_time(*exponential(4e-9, 40e-3), 10e-9)
    slow, _ = settle_time(*exponential(8e-9, 40e-3), 10e-9)
    print(f"4 ns: {fast * 1e9:.2f} ns, 8 ns: {slow * 1e9:.2f} ns")
    assert slow == pytest.approx(2 * fast, rel=5e-3)


def test_ripple_above_band_never_settles():
    time, signal = exponential(4e-9, 40e-3)
    signal = signal + 1e-3 * np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(ValueError):
        settle_time(time, signal, 10e-9)
    print("ripple of 2.5% of the step refused")


def test_short_run_and_garbled_input_fail():
    time, signal = exponential(4e-9, 40e-3, stop=20e-9, points=2001)
    with pytest.raises(ValueError):
        settle_time(time, signal, 10e-9)
    time, signal = exponential(4e-9, 40e-3)
    signal[500] = np.nan
    with pytest.raises(ValueError):
        settle_time(time, signal, 10e-9)
    with pytest.raises(ValueError):
        settle_time(time, np.full_like(time, 0.3), 10e-9)
    print("short run, NaN and dead detector refused")


def test_headroom_is_the_least_margin_of_any_device():
    time = np.linspace(0, 110e-9, 1001)
    vectors = {
        "follower_signal": np.full_like(time, 0.8),
        "source_signal": 0.5 - 0.3 * (time > 10e-9),
        "source_reference": np.full_like(time, 0.5),
    }
    least = least_headroom(vectors, ["source_signal", "source_reference"])
    print(f"least source headroom {least * 1e3:.0f} mV")
    assert least == pytest.approx(0.2)
    assert least_headroom(vectors, ["follower_signal"]) == pytest.approx(0.8)


def test_headroom_refuses_missing_or_broken_vectors():
    vectors = {"source_signal": np.array([0.4, np.nan]), "follower_signal": np.array([])}
    for device in ("source_signal", "follower_signal"):
        with pytest.raises(ValueError):
            least_headroom(vectors, [device])
    with pytest.raises(KeyError):
        least_headroom(vectors, ["source_reference"])
    print("NaN, empty and missing headroom refused")
