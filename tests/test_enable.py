# Enable bench tests
import math
from pathlib import Path

import pytest

from vibtrim import bench, codestep, enable

CASES = Path(__file__).parent / "cases"
HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"
LOGGED_WAITS = (50e-9, 100e-9, 150e-9, 200e-9, 250e-9)


def lines_starting(text, prefixes):
    return [line for line in text.splitlines() if line.startswith(prefixes)]


def test_deten_rises_through_its_resistor():
    text = enable.enable_circuit(HEADER, "cells.spice", 10e-9)
    drivers = lines_starting(text, ("vdeten ", "rdeten "))
    print("\n".join(drivers))
    assert drivers == ["vdeten detenp 0 pwl(0 0 1.000000e-08 0 1.010000e-08 {vdd})",
                       f"rdeten detenp deten {enable.PIN_OHMS}"]
    assert "vdeten deten 0" not in text


def test_fresh_detector_is_on_from_the_start_and_loaded_like_the_first():
    text = enable.enable_circuit(HEADER, "cells.spice", 10e-9)
    fresh = lines_starting(text, ("vdeten_fresh", "rdeten_fresh", "xfresh", "cdetp_fresh", "cdetn_fresh"))
    print("\n".join(fresh))
    assert fresh == ["vdeten_fresh detenp_fresh 0 {vdd}",
                     f"rdeten_fresh detenp_fresh deten_fresh {enable.PIN_OHMS}",
                     "xfresh out detp_fresh detn_fresh deten_fresh vdd 0 vibtrim_detector",
                     f"cdetp_fresh detp_fresh 0 {bench.TESTER_LOAD}",
                     f"cdetn_fresh detn_fresh 0 {bench.TESTER_LOAD}"]
    loads = lines_starting(text, ("cdetp ", "cdetn "))
    assert loads == [f"cdetp detp 0 {bench.TESTER_LOAD}", f"cdetn detn 0 {bench.TESTER_LOAD}"]


def test_tolerance_is_loosened_only_in_reltol():
    reference = lines_starting(bench.circuit(HEADER, "cells.spice", enable.CODE, detector=True), ".options")
    options = lines_starting(enable.enable_circuit(HEADER, "cells.spice", 10e-9), ".options")
    print(options[0])
    assert len(options) == 1
    assert "reltol=1e-5 " in reference[0]
    assert options[0] == reference[0].replace("reltol=1e-5 ", "reltol=0.0001 ")


def test_circuit_without_deten_source_fails(monkeypatch):
    monkeypatch.setattr(bench, "supplies", lambda: "vdd vdd 0 {vdd}")
    with pytest.raises(ValueError):
        enable.enable_circuit(HEADER, "cells.spice", 10e-9)
    print("a circuit with no DETEN source refused")


def test_deck_reads_both_detectors_over_whole_periods_after_each_wait():
    deck = enable.enable_deck(HEADER, "cells.spice")
    period = 1 / bench.FREQ
    for tag, vector in (("enabled", "det"), ("fresh", "det_fresh")):
        windows = lines_starting(deck, f"meas tran {tag}")
        print("\n".join(windows))
        assert len(windows) == len(enable.WAITS)
        for line, wait in zip(windows, enable.WAITS):
            assert line.split()[4] == vector
            begin = float(line.split("from=")[1].split()[0])
            end = float(line.split("to=")[1].split()[0])
            assert begin == pytest.approx(enable.ENABLE_AT + wait, rel=1e-6)
            assert (end - begin) / period == pytest.approx(bench.READ_PERIODS, rel=1e-5)
    assert "let det = v(detp) - v(detn)" in deck
    assert "let det_fresh = v(detp_fresh) - v(detn_fresh)" in deck
    step = lines_starting(deck, "tran ")[0].split()
    assert float(step[1]) == pytest.approx(period / 64, rel=1e-5)
    assert float(step[2]) == pytest.approx(enable.ENABLE_AT + max(enable.WAITS) + bench.READ_PERIODS * period, rel=1e-5)


def test_waits_rise_and_stay_inside_the_limit():
    print(f"waits {[round(wait * 1e9) for wait in enable.WAITS]} ns")
    assert list(enable.WAITS) == sorted(set(enable.WAITS))
    assert max(enable.WAITS) <= 1e-6


def test_readings_come_back_in_wait_order(monkeypatch):
    monkeypatch.setattr(enable, "WAITS", LOGGED_WAITS)
    log = (CASES / "enable_readings.log").read_text()
    enabled = enable.readings(log, "enabled")
    fresh = enable.readings(log, "fresh")
    print("enabled:", enabled, "fresh:", fresh)
    assert enabled == [0.09812, 0.09905, 0.09931, 0.099335, 0.09934]
    assert fresh == [0.0993, 0.09932, 0.09933, 0.09934, 0.09934]


@pytest.mark.parametrize("name", ["enable_missing_wait.log", "enable_failed_meas.log"])
def test_lost_reading_fails(monkeypatch, name):
    monkeypatch.setattr(enable, "WAITS", LOGGED_WAITS)
    log = (CASES / name).read_text()
    with pytest.raises(ValueError):
        enable.readings(log, "fresh" if "missing" in name else "enabled")
    with pytest.raises(ValueError):
        enable.readings("no readings here\n", "enabled")
    print(f"{name} and an empty log refused")


def test_budget_is_a_gain_error_of_three_millidecibels():
    errors, budget = enable.errors_and_budget([0.1] * 5, [0.1] * 5)
    expected = 0.1 * (10 ** (0.006 / 20) - 1)
    print(f"budget at 100 mV: {budget * 1e6:.2f} uV, expected {expected * 1e6:.2f} uV")
    assert budget == pytest.approx(expected, rel=1e-9)
    assert budget == pytest.approx(69.1e-6, rel=2e-3)
    assert errors == [0.0] * 5


@pytest.mark.parametrize("sign", [1, -1])
def test_errors_are_absolute_in_both_directions(sign):
    fresh = [0.1, 0.1, 0.1]
    enabled = [0.1 + sign * 3e-4, 0.1 - sign * 1e-5, 0.1 + sign * 2e-6]
    errors, _ = enable.errors_and_budget(enabled, fresh)
    print(f"sign {sign:+d}: errors {[round(error * 1e6, 3) for error in errors]} uV")
    assert errors == pytest.approx([3e-4, 1e-5, 2e-6], rel=1e-6)


def test_budget_follows_the_first_fresh_reading():
    _, small = enable.errors_and_budget([0.1, 0.1], [0.05, 0.1])
    _, large = enable.errors_and_budget([0.05, 0.05], [0.1, 0.05])
    print(f"budget from 50 mV: {small * 1e6:.2f} uV, from 100 mV: {large * 1e6:.2f} uV")
    assert large == pytest.approx(2 * small, rel=1e-9)


def test_dead_detector_and_short_runs_fail():
    with pytest.raises(ValueError):
        enable.errors_and_budget([0.0] * 3, [0.0] * 3)
    with pytest.raises(ValueError):
        enable.errors_and_budget([0.1] * 3, [-0.1] * 3)
    with pytest.raises(ValueError):
        enable.errors_and_budget([0.1] * 2, [0.1] * 3)
    with pytest.raises(ValueError):
        enable.errors_and_budget([], [])
    print("no step, a negative step and unequal runs refused")


def test_enable_wait_from_the_logged_readings(monkeypatch):
    monkeypatch.setattr(enable, "WAITS", LOGGED_WAITS)
    log = (CASES / "enable_readings.log").read_text()
    enabled = enable.readings(log, "enabled")
    fresh = enable.readings(log, "fresh")
    errors, budget = enable.errors_and_budget(enabled, fresh)
    wait = codestep.shortest_wait(enable.WAITS, errors, budget)
    print(f"errors {[round(error * 1e6, 1) for error in errors]} uV against {budget * 1e6:.1f} uV: {wait * 1e9:.0f} ns")
    assert wait == 150e-9
    assert math.isclose(budget, 0.0993 * (10 ** (0.006 / 20) - 1))
    assert errors[2] == pytest.approx(20e-6, rel=1e-6)


def test_swapped_detectors_give_another_budget(monkeypatch):
    monkeypatch.setattr(enable, "WAITS", LOGGED_WAITS)
    log = (CASES / "enable_readings.log").read_text()
    _, right = enable.errors_and_budget(enable.readings(log, "enabled"), enable.readings(log, "fresh"))
    _, swapped = enable.errors_and_budget(enable.readings(log, "fresh"), enable.readings(log, "enabled"))
    print(f"budget {right * 1e6:.2f} uV from the fresh detector, {swapped * 1e6:.2f} uV if swapped")
    assert right != pytest.approx(swapped, rel=1e-3)
