# ngspice runner tests

import numpy as np
import pytest

from vibtrim.ngspice import SimulationError, check_log, read_prints, read_wrdata, run

DIVIDER = """vibtrim divider
vs in 0 dc 1 ac 2
r1 in out 50
r2 out 0 50
.ac lin 3 1e9 3e9
.control
run
wrdata out.dat v(out) v(in)
let gain = mag(v(out)[1]) / mag(v(in)[1])
print gain
.endc
.end
"""


def test_run_and_read_back(tmp_path):
    log = run(DIVIDER, tmp_path)
    freq, vectors = read_wrdata(tmp_path / "out.dat", ["v(out)", "v(in)"])
    prints = read_prints(log)
    print(f"divider: gain {prints['gain']:.3f}, v(out) {vectors['v(out)'][0]:.3f}")
    assert np.allclose(freq, [1e9, 2e9, 3e9])
    assert np.allclose(vectors["v(out)"], 1.0) and np.iscomplexobj(vectors["v(out)"])
    assert prints["gain"] == pytest.approx(0.5)


def test_spiceinit_written(tmp_path):
    run(DIVIDER, tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    print("run folder .spiceinit:", " / ".join(text.splitlines()))
    assert "set num_threads=1" in text and "set ngbehavior=hsa" in text


def test_syntax_error_raises(tmp_path):
    deck = """vibtrim broken deck
vs in 0 dc 0 ac 1
rs in out 50
xamp out 0 no_such_cell
.ac lin 3 1e9 3e9
.end
"""
    with pytest.raises(SimulationError) as failure:
        run(deck, tmp_path)
    print(f"syntax error: {str(failure.value).splitlines()[0]}")


def test_control_error_raises(tmp_path):
    # ngspice exits 0 after an error inside .control, so only the log shows it
    deck = DIVIDER.replace("print gain", "print gain[7]")
    with pytest.raises(SimulationError) as failure:
        run(deck, tmp_path)
    print(f"control error: {failure.value}")


def test_missing_vector_raises(tmp_path):
    deck = DIVIDER.replace("print gain", "print v(nowhere)")
    with pytest.raises(SimulationError) as failure:
        run(deck, tmp_path)
    print(f"missing vector: {failure.value}")


def test_timeout_raises(tmp_path):
    deck = """vibtrim slow deck
vs in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
.tran 1p 1m 0 1p
.control
run
.endc
.end
"""
    with pytest.raises(SimulationError, match="timed out"):
        run(deck, tmp_path, timeout=1)
    print("timeout: raised after 1 s")


def test_deck_without_title_raises(tmp_path):
    print("deck starting with a dot line raises")
    with pytest.raises(ValueError):
        run(".include models.sp\nr1 a 0 1\n.end\n", tmp_path)


@pytest.mark.parametrize(
    "line",
    [
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node out",
        "run simulation(s) aborted",
        "Note: No \".plot\", \".print\", or \".fourier\" lines; no simulations run",
        "Error: no such vector gain",
    ],
)
def test_check_log_failures(line):
    print(f"log line refused: {line[:40]}")
    with pytest.raises(SimulationError):
        check_log(f"Circuit: vibtrim\n{line}\n")


def test_check_log_clean():
    text = "Circuit: vibtrim error amplifier\nWarning: hsa mode\ngain = 1.0\n"
    check_log(text)
    print("clean log accepted")


def test_missing_wrdata_raises(tmp_path):
    print("missing wrdata file raises")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat", ["v(out)"])


def test_empty_wrdata_raises(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n")
    print("empty wrdata file raises")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(out)"])


def test_ragged_wrdata_raises(tmp_path):
    path = tmp_path / "ragged.dat"
    path.write_text(" 1e9 0.5 1e9 0.25\n 2e9 0.5 2e9\n")
    print("ragged wrdata file raises")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_wrdata_mixed_raises(tmp_path):
    path = tmp_path / "mixed.dat"
    path.write_text(" 1e9 1 0 1e9 1\n 2e9 1 0 2e9 1\n")
    named = tmp_path / "mixed_named.dat"
    named.write_text(" frequency v(a) v(a) frequency mag(v(a))\n" + path.read_text())
    print("wrdata mixing real and complex vectors raises, with or without a header")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)", "mag(v(a))"])
    with pytest.raises(ValueError):
        read_wrdata(named, ["v(a)", "mag(v(a))"])


def test_wrdata_layouts(tmp_path):
    deck = """vibtrim wrdata layouts
vs in 0 dc 0 ac 2
r1 in out 50
r2 out 0 50
.ac lin 3 1e9 3e9
.control
run
wrdata plain.dat v(out) v(in)
wrdata magnitude.dat mag(v(out)) mag(v(in))
set wr_vecnames
wrdata named.dat v(out) v(in)
set wr_singlescale
wrdata single.dat v(out) v(in)
.endc
.end
"""
    run(deck, tmp_path)
    for name in ("plain", "named", "single"):
        freq, vectors = read_wrdata(tmp_path / f"{name}.dat", ["v(out)", "v(in)"])
        assert np.allclose(freq, [1e9, 2e9, 3e9])
        assert np.allclose(vectors["v(out)"], 1.0) and np.allclose(vectors["v(in)"], 2.0)
    _, vectors = read_wrdata(tmp_path / "magnitude.dat", ["mag(v(out))", "mag(v(in))"])
    assert not np.iscomplexobj(vectors["mag(v(out))"])
    assert np.allclose(vectors["mag(v(in))"], 2.0)
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "named.dat", ["v(in)", "v(out)"])
    print("wrdata layouts: plain, magnitude, named and single-scale read back")


def test_read_prints():
    log = """Circuit: vibtrim
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain = 1.234000e+01
vmax                =  9.957562e-01 at=  7.000000e-09
tdel                =  7.354337e-10 targ=  2.235434e-09 trig=  1.500000e-09
v(out) = 1.000000e+00,0.000000e+00
Stack = 0 bytes.
gain = 1.234000e+01
"""
    values = read_prints(log)
    print(f"prints parsed: {sorted(values)}")
    assert values == {"gain": 12.34, "vmax": 9.957562e-01, "tdel": 7.354337e-10}


def test_read_prints_conflict_raises():
    print("a name printed twice with different values raises")
    with pytest.raises(ValueError):
        read_prints("gain = 1.0\ngain = 2.0\n")
