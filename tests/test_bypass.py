# Bypass bench

import pytest

from vibtrim import bypass, linearity

HEADER = ".param vdd=1.8\n.temp 27"


def test_deck_reads_both_modes_then_measures_bypass_at_the_held_code():
    text = bypass.ac_deck(HEADER, "cells.spice", 7)
    lines = text.splitlines()
    print(f"{len(lines)} lines")
    assert ".param byp=0" in text and "vbyp byp 0 {vdd*byp}" in text
    assert sum(line.startswith('echo "high_gain ') for line in lines) == 16
    assert sum(line.startswith('echo "bypass_gain ') for line in lines) == 16

    # S11, noise and mu follow with BYP high at the held code
    tail = lines[len(lines) - 1 - lines[::-1].index("alterparam code=7"):]
    assert tail[1] == "alterparam byp=1"
    assert "wrdata s11_bypass.txt s11" in tail
    assert "alterparam byp=0" not in tail
    assert any(line.startswith("noise v(out) vs lin 1 2440000000") for line in tail)


def test_noise_sources_fall_into_their_blocks():
    names = {"rs": "source", "r.xlg.r1": "gate and source coils", "r.xld.r1": "drain coil",
             "r.xdut.xcore.x68.x0": "core", "m.xdut.xbuf.xm1": "buffer", "r.xdut.xbyp.xr3": "bypass",
             "m.xdut.xdet.xm5": "detector", "r.xload.xr1": "mixer load", "rp2": "port 2 termination"}
    for name, block in names.items():
        print(f"{name}: {bypass.block_of(name)}")
        assert bypass.block_of(name) == block
    with pytest.raises(ValueError):
        bypass.block_of("r.xdut.xnew.xr1")


def test_block_shares_add_up():
    shares = bypass.block_shares({"rs": 0.25, "r.xdut.xbuf.xr1": 0.4, "m.xdut.xbuf.xm1": 0.2, "r.xlg.r1": 0.15})
    print(shares)
    assert shares["buffer"] == pytest.approx(0.6)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_mode_takes_no_argument_or_bypass():
    assert linearity.mode([], "intercept") is False
    assert linearity.mode(["--bypass"], "intercept") is True
    for wrong in (["bypass"], ["--bypass", "--bypass"], ["-b"]):
        with pytest.raises(SystemExit):
            linearity.mode(wrong, "intercept")
    print("modes: none for high gain, --bypass for bypass, anything else refused")
