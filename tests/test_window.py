# Application window configuration

import tomllib
from pathlib import Path

import pytest

from vibtrim import bench, window

LIMITS = (Path(__file__).parent / "cases" / "limits_two_corners.toml").read_text()


def test_corners_are_typical_variants(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text('include = "signoff/vibtrim.limits.toml"\n\n[[bench]]\nname = "trimmed"\n')
    written = window.write(limits, config, tmp_path / "out")
    parsed = tomllib.loads((tmp_path / "out" / "vibtrim.limits.toml").read_text())
    corners = parsed["corner"]
    print("\n".join(f"{corner['name']}: {corner['params']}" for corner in corners))
    assert [corner["name"] for corner in corners] == [name for name, _, _ in window.VARIANTS]
    assert all((corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"])
               == ("tt", 1.8, 27, "typ", "typ") for corner in corners)
    assert [(corner["params"]["coil_q"], corner["params"]["ground_return"]) for corner in corners] == \
        [(coil_q, ground_return) for _, coil_q, ground_return in window.VARIANTS]
    assert ("q8", 8, 0.0) in window.VARIANTS
    assert [spec["name"] for spec in parsed["spec"]] == ["power", "nf"]
    assert all("corners" not in spec and "reason" not in spec for spec in parsed["spec"])
    assert f'include = "{tmp_path / "out" / "vibtrim.limits.toml"}"' in written.read_text()


def test_config_without_include_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "trimmed"\n')
    with pytest.raises(ValueError):
        window.write(limits, config, tmp_path / "out")


def test_circuit_coils_take_q_and_ground_return():
    def coils(**settings):
        return [line for line in bench.circuit("* tt\n", "cells.spice", 8, **settings).splitlines()
                if line.startswith(("xlg", "xls", "xld"))]
    print("\n".join(coils(coil_q=7, ground_return=0.2e-9)))
    assert coils() == [f"xlg p1 rfin coil l={bench.COIL_GATE} q=8", f"xls src 0 coil l={bench.COIL_SOURCE} q=8",
                       f"xld vdd drn coil l={bench.COIL_DRAIN} q=8"]
    assert coils(coil_q=7, ground_return=0.2e-9) == [f"xlg p1 rfin coil l={bench.COIL_GATE} q=7",
                                                     "xls src 0 coil l=2.5e-10 q=7",
                                                     f"xld vdd drn coil l={bench.COIL_DRAIN} q=7"]
    with pytest.raises(ValueError):
        bench.circuit("* tt\n", "cells.spice", 8, ground_return=-1e-10)
