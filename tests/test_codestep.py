# Code-step bench tests
import pytest

from vibtrim import codestep

HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"


def test_bits_are_msb_first():
    print("code 11 drives B3..B0 =", codestep.bits(11))
    assert codestep.bits(11) == [1, 0, 1, 1]
    assert codestep.bits(4) == [0, 1, 0, 0]


def test_step_circuit_drives_every_pin_through_its_resistor():
    text = codestep.step_circuit(HEADER, "cells.spice", 7, 8)
    drivers = [line for line in text.splitlines() if line.startswith(tuple(f"{kind}b{bit} " for kind in "vr" for bit in range(4)))]
    print("\n".join(drivers))
    assert len(drivers) == 8
    assert "vb3 b3p 0 pwl(0 {vdd*0}" in text and "{vdd*1})" in text.split("vb3")[1].splitlines()[0]
    assert "vb0 b0p 0 pwl(0 {vdd*1}" in text and "{vdd*0})" in text.split("vb0")[1].splitlines()[0]
    assert "vb3 b3 0" not in text


def test_shortest_wait_needs_every_later_reading_within_budget():
    waits = (10e-9, 20e-9, 30e-9, 50e-9)
    assert codestep.shortest_wait(waits, (5.0, 0.5, 0.2, 0.1), 1.0) == 20e-9
    assert codestep.shortest_wait(waits, (5.0, 0.5, 2.0, 0.1), 1.0) == 50e-9
    with pytest.raises(RuntimeError):
        codestep.shortest_wait(waits, (5.0, 0.5, 0.2, 1.5), 1.0)
    with pytest.raises(ValueError):
        codestep.shortest_wait(waits, (5.0,), 1.0)
    print("shortest wait: 20 ns, 50 ns, unsettled and short lists checked")


def test_steps_include_the_search_direction():
    print("steps:", codestep.STEPS)
    assert (8, 7) in codestep.STEPS
    assert any(start < end for start, end in codestep.STEPS)
