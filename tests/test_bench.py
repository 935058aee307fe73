# Command bench helper tests
import math

import pytest

from vibtrim import bench


def test_tone_emf_for_minus_30_dbm():
    emf = bench.emf_amplitude(-30)
    print(f"-30 dBm: EMF {emf * 1e3:.3f} mV peak")
    assert emf == pytest.approx(20e-3, rel=1e-9)
    assert bench.emf_amplitude(-40) == pytest.approx(emf / math.sqrt(10), rel=1e-9)


def test_header_moves_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.lib models tt\n.temp 85\n.param vdd=1.62\n")
    text = bench.header(path, 27, 1.8)
    print(text)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".temp 85" not in text and "vdd=1.62" not in text
    assert bench.header(path) == path.read_text()
    path.write_text("* no temperature\n.param vdd=1.62\n")
    with pytest.raises(ValueError):
        bench.header(path, 27, 1.8)


def test_reading_budget_takes_the_flatter_side():
    readings = [0.0] * 16
    readings[5:12] = [1.0, 4.0, 7.0, 8.0, 6.0, 2.0, 1.0]
    budget = bench.reading_budget(readings, 8)
    print(f"budget {budget:.3f}")
    assert budget == pytest.approx(3.0 / 3)
    readings[10] = 5.5
    assert bench.reading_budget(readings, 8) == pytest.approx(0.5 / 3)


def test_missing_code_in_log_fails():
    log = "\n".join(f"gain {code} 20.0" for code in range(15))
    with pytest.raises(ValueError):
        bench.readings_by_code(log, "gain")
    with pytest.raises(ValueError):
        bench.tagged("nothing here", "gain")
    print("missing code and empty log refused")


def test_circuit_loads_both_detector_outputs_with_the_tester():
    text = bench.circuit("* tt\n", "cells.spice", 8)
    loads = [line for line in text.splitlines() if line.startswith(("cdetp", "cdetn"))]
    print("\n".join(loads))
    assert loads == [f"cdetp detp 0 {bench.TESTER_LOAD}", f"cdetn detn 0 {bench.TESTER_LOAD}"]
    assert bench.TESTER_LOAD >= 2e-12
