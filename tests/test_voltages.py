# Device-voltage bench tests
from pathlib import Path

import numpy as np
import pytest

from vibtrim import bench, voltages

CASES = Path(__file__).parent / "cases"
HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"
TOP = voltages.Instance("xdut", ("a", "y", "vdd", "0"), "vibtrim")


def devices_of(case, top=TOP):
    return voltages.flatten(voltages.parse((CASES / case).read_text(), case), top)


def record(records, path):
    return next(item for item in records if item["device"].path == path)


def test_two_levels_map_ports_to_the_bench():
    found = {device.path: device for device in devices_of("voltages_two_level.spice")}
    for device in found.values():
        print(device.describe())
    assert sorted(found) == ["xdut.xfirst.xn", "xdut.xfirst.xp", "xdut.xsecond.xn", "xdut.xsecond.xp"]
    first_n = found["xdut.xfirst.xn"]
    assert (first_n.kind, first_n.drain, first_n.gate, first_n.source, first_n.body) == \
        ("nfet", "xdut.inner", "a", "0", "0")
    second_p = found["xdut.xsecond.xp"]
    assert (second_p.kind, second_p.drain, second_p.gate, second_p.source, second_p.body) == \
        ("pfet", "y", "xdut.inner", "vdd", "vdd")
    assert voltages.nodes_of(found.values()) == ["xdut.inner", "a", "vdd", "y"]


def test_unknown_subcircuit_fails():
    with pytest.raises(voltages.NetlistError, match="voltages_missing_buffer"):
        devices_of("voltages_unknown.spice")
    print("unknown subcircuit refused")


def test_netlist_without_mosfets_fails():
    with pytest.raises(voltages.NetlistError, match="top subcircuit"):
        devices_of("voltages_empty.spice")
    with pytest.raises(voltages.NetlistError, match="no MOSFET"):
        devices_of("voltages_no_mosfet.spice")
    print("empty netlist and netlist of passives refused")


def test_unread_lines_fail():
    with pytest.raises(voltages.NetlistError, match="element m1"):
        devices_of("voltages_garbled.spice")
    with pytest.raises(voltages.NetlistError, match="name a FET 2 times"):
        devices_of("voltages_wrong_prefix.spice")
    for text in (".subckt vibtrim a\n.include other.spice\n.ends\n", ".subckt vibtrim a\nxn a\n.ends\n",
                 ".subckt vibtrim a\n", "xn a b c d sky130_fd_pr__nfet_01v8\n", "+ w=1\n"):
        with pytest.raises(voltages.NetlistError):
            voltages.flatten(voltages.parse(text), voltages.Instance("xdut", ("a",), "vibtrim"))
    print("garbled lines, a mistyped prefix and cards the bench cannot follow refused")


def test_port_count_and_duplicates_are_checked():
    cells = voltages.parse((CASES / "voltages_two_level.spice").read_text())
    with pytest.raises(voltages.NetlistError, match="ports"):
        voltages.flatten(cells, voltages.Instance("xdut", ("a", "y", "vdd"), "vibtrim"))
    with pytest.raises(voltages.NetlistError, match="two netlists"):
        voltages.merge(cells, voltages.parse((CASES / "voltages_two_level.spice").read_text()))
    print("port count and duplicate subcircuits checked")


def test_bench_instance_and_pin_drivers():
    text = voltages.pin_drivers(bench.circuit(HEADER, "cells.spice", 7, -24.0))
    top = voltages.top_instance(text)
    print("top:", top)
    assert top.cell == "vibtrim" and top.nodes[:3] == ("rfin", "src", "drn") and top.nodes[-1] == "0"
    for pin in ("b3", "b2", "b1", "b0", "deten", "byp"):
        assert f"r{pin} {pin}p {pin} 1000" in text
        assert f"v{pin} {pin} 0" not in text


def test_deck_saves_the_nodes_over_whole_periods():
    text = voltages.deck(HEADER, "cells.spice", 7, -24.0, ["drn", "xdut.xcore.gate"])
    start, stop, step = voltages.timing()
    periods = (stop - start) * bench.FREQ
    print(f"run of {periods:.3f} periods after the tone, step {step * 1e12:.2f} ps")
    assert abs(periods - round(periods)) < 1e-9
    assert abs(step * bench.FREQ * 64 - 1) < 1e-12
    assert "save drn xdut.xcore.gate" in text and "wrdata voltages.txt drn xdut.xcore.gate" in text
    assert ".param tone_emf=0.0399" in text


def synthetic(order):
    """Two nfets with unequal swings, and a spike before the tone that must be ignored."""
    time = np.linspace(0, 4e-9, 401)
    wave = np.sin(2 * np.pi * 1e9 * time)
    vectors = {
        "g1": 1.0 + 0.5 * wave, "d1": 1.2 - 0.6 * wave, "s1": 0.0 * wave,
        "g2": 1.0 + 0.3 * wave, "d2": 1.0 - 1.4 * wave, "s2": -0.05 * wave,
    }
    vectors["d2"][time < 1e-9] = 5.0
    devices = [voltages.Mosfet("x1", "nfet", "d1", "g1", "s1", "0"), voltages.Mosfet("x2", "nfet", "d2", "g2", "s2", "0")]
    return voltages.peaks(devices if order else devices[::-1], time, vectors, 1e-9)


@pytest.mark.parametrize("order", [True, False])
def test_peaks_and_worst_device_in_both_orders(order):
    records = synthetic(order)
    first, second = record(records, "x1"), record(records, "x2")
    print(f"x1 vgs {first['vgs']:.3f} vgd {first['vgd']:.3f} vds {first['vds']:.3f}; "
          f"x2 vgs {second['vgs']:.3f} vgd {second['vgd']:.3f} vds {second['vds']:.3f}")
    assert first["vgs"] == pytest.approx(1.5, abs=1e-3)
    assert first["vgd"] == pytest.approx(1.3, abs=1e-3)
    assert first["vds"] == pytest.approx(1.8, abs=1e-3)
    assert second["vgs"] == pytest.approx(1.35, abs=1e-3)
    assert second["vgd"] == pytest.approx(1.7, abs=1e-3)
    assert second["vds"] == pytest.approx(2.35, abs=1e-3)
    assert voltages.worst(records, "vgs")["device"].path == "x1"
    assert voltages.worst(records, "vgd")["device"].path == "x2"
    assert voltages.worst(records, "vds")["device"].path == "x2"
    assert second["source_forward"] == pytest.approx(0.05, abs=1e-3)
    assert voltages.greatest_junction(records)[0].path == "x2"


def test_peaks_refuse_missing_and_non_finite_samples():
    time = np.linspace(0, 1e-9, 11)
    device = voltages.Mosfet("x1", "nfet", "d", "g", "s", "0")
    with pytest.raises(ValueError, match="no samples of s"):
        voltages.peaks([device], time, {"d": time * 0, "g": time * 0}, 0)
    broken = {"d": time * 0, "g": time * 0, "s": time * 0}
    broken["s"][3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        voltages.peaks([device], time, broken, 0)
    with pytest.raises(ValueError, match="fewer than two"):
        voltages.peaks([device], time, {"d": time * 0, "g": time * 0, "s": time * 0}, 2e-9)
    print("missing node, NaN sample and a run that ends before the tone refused")


def test_junction_rule_with_both_signs():
    # An n diffusion below its p body is forward-biased, above it reverse-biased
    assert voltages.forward_bias("nfet", 0.0, -0.35) == pytest.approx(0.35)
    assert voltages.is_forward("nfet", voltages.forward_bias("nfet", 0.0, -0.35))
    assert not voltages.is_forward("nfet", voltages.forward_bias("nfet", 0.0, 0.35))
    assert not voltages.is_forward("nfet", voltages.forward_bias("nfet", 0.0, -0.25))

    # A p diffusion above its n well is forward-biased, below it reverse-biased
    assert voltages.forward_bias("pfet", 1.8, 1.95) == pytest.approx(0.15)
    assert voltages.is_forward("pfet", voltages.forward_bias("pfet", 1.8, 1.95))
    assert not voltages.is_forward("pfet", voltages.forward_bias("pfet", 1.8, 1.65))
    assert not voltages.is_forward("pfet", voltages.forward_bias("pfet", 1.8, 1.85))
    print("nfet limit 0.3 V and pfet limit 0.1 V of forward bias, both signs checked")


def test_forward_junctions_are_named():
    time = np.linspace(0, 1e-9, 11)
    vectors = {"d": np.full(11, -0.4), "s": np.zeros(11), "g": np.zeros(11), "w": np.full(11, 1.8),
               "pd": np.full(11, 1.95), "ps": np.full(11, 1.8)}
    devices = [voltages.Mosfet("xn", "nfet", "d", "g", "s", "0"), voltages.Mosfet("xp", "pfet", "pd", "g", "ps", "w")]
    found = voltages.forward_junctions(voltages.peaks(devices, time, vectors, 0))
    print([(device.path, terminal, round(bias, 3)) for device, terminal, bias in found])
    assert [(device.path, terminal) for device, terminal, _ in found] == [("xn", "drain"), ("xp", "drain")]


def test_figure_subtracts_the_higher_of_the_model_range_and_the_supply():
    assert voltages.device_voltage_mv(2.0, 1.8) == pytest.approx(50.0)
    assert voltages.device_voltage_mv(2.0, 1.98) == pytest.approx(20.0)
    assert voltages.device_voltage_mv(1.9, 1.8) == pytest.approx(-50.0)
    assert voltages.device_voltage_mv(1.9, 1.98) == pytest.approx(-80.0)
    with pytest.raises(ValueError):
        voltages.device_voltage_mv(float("nan"), 1.8)
    print("device_voltage_mv against 1.95 V at 1.8 V and against the supply at 1.98 V")


def test_project_schematics_parse():
    netlists = [bench.ROOT / "netlist" / f"{name}.spice" for name in ("vibtrim_core", "vibtrim_bypass", "vibtrim_buffer", "vibtrim_detector", "vibtrim")]
    cells = voltages.merge(*(voltages.parse(path.read_text(), path.name) for path in netlists))
    top = voltages.top_instance(voltages.pin_drivers(bench.circuit(HEADER, "cells.spice", 7, -24.0)))
    found = voltages.flatten(cells, top)
    nodes = voltages.nodes_of(found)
    print(f"{len(found)} MOSFETs on {len(nodes)} nodes in the schematic netlists")
    assert all(node in top.nodes or node.startswith("xdut.") for node in nodes)
    assert {"drn", "src", "vdd"} <= set(nodes)
