# Mode-change bench

import math

import numpy as np
import pytest

from vibtrim import bench, switch

HEADER = ".param vdd=1.8\n.temp 27"


def envelope_wave(edge, settle, before, after, stop):
    """A 2.44 GHz tone whose amplitude moves from `before` to `after` linearly over `settle` after `edge`."""
    time = np.linspace(0, stop, int(stop * bench.FREQ * 64) + 1)
    weight = np.clip((time - edge) / settle, 0, 1)
    amplitude = before + (after - before) * weight
    return time, amplitude * np.sin(2 * math.pi * bench.FREQ * time)


def test_circuit_drives_byp_through_its_resistor_with_both_edges():
    text = switch.switch_circuit(HEADER, "cells.spice", 7)
    drivers = [line for line in text.splitlines() if line.startswith(("vbyp", "rbyp"))]
    print("\n".join(drivers))
    assert drivers[0].startswith("vbyp bypp 0 pwl(0 0 3.000000e-08 0 3.010000e-08 {vdd} 1.500000e-07 {vdd}")
    assert drivers[1] == "rbyp bypp byp 1000"
    assert "vbyp byp 0" not in text
    assert "reltol=0.0001" in text and "btones tones 0 v=" in text


def test_settling_reads_the_end_of_the_first_window_that_stays_within():
    time, wave = envelope_wave(30e-9, 20e-9, 0.2, 0.02, 150e-9)
    starts, amplitude = switch.amplitudes(time, wave)
    settled, final, before = switch.settling(starts, amplitude, 30e-9, 150e-9)
    print(f"settled {settled * 1e9:.2f} ns, final {final * 1e3:.2f} mV, before {before * 1e3:.2f} mV")
    assert final == pytest.approx(0.02, rel=1e-3)
    assert before == pytest.approx(0.2, rel=1e-3)

    # within 0.5 dB of 0.02 once the ramp is 0.0012 above it, 19.36 ns into 20 ns
    assert 19e-9 < settled < 21.5e-9


def test_settling_refuses_a_segment_that_never_settles():
    time, wave = envelope_wave(30e-9, 200e-9, 0.2, 0.02, 150e-9)
    starts, amplitude = switch.amplitudes(time, wave)
    with pytest.raises(RuntimeError):
        switch.settling(starts, amplitude, 30e-9, 150e-9)
    print("a ramp longer than the segment is refused")


def test_settling_of_an_instant_step_is_one_window():
    time, wave = envelope_wave(30e-9, 1e-15, 0.02, 0.2, 150e-9)
    starts, amplitude = switch.amplitudes(time, wave)
    settled, _, _ = switch.settling(starts, amplitude, 30e-9, 150e-9)
    print(f"instant step: {settled * 1e9:.3f} ns")
    assert settled <= (switch.WINDOW_PERIODS + 1) / bench.FREQ
