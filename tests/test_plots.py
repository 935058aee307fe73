# Datasheet plot tests: parsing of the run folder's files, and refusal of a bad one
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vibtrim import plots
from vibtrim.plots import PlotInputError, parse_code_line, parse_command_log, read_detector, read_s11

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
COMMAND = (CASES / "plots_command.log").read_text()
GAINS_TT = [24.284, 24.385, 24.467, 24.540, 24.593, 24.635, 24.659, 24.668,
            24.662, 24.641, 24.606, 24.553, 24.490, 24.408, 24.320, 24.211]


def test_limits_match_signoff():
    limits = tomllib.loads((ROOT / "signoff" / "vibtrim.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    corners = tuple(corner["name"] for corner in limits["corner"])
    print(f"corners {corners}; s11 {rows['s11']['max']}, nf {rows['nf']['max']}, nf_typical {rows['nf_typical']['max']}")
    assert corners == plots.CORNERS
    assert (rows["s11"]["max"], rows["nf"]["max"], rows["nf_typical"]["max"]) == (
        plots.S11_LIMIT_DB, plots.NF_LIMIT_DB, plots.NF_GOAL_DB)


def test_command_log_known_answer():
    data = parse_command_log(COMMAND)
    print(f"code {data['code']}, nf {data['nf_db']}, s11 {data['s11_db']}, gains {data['gains'][:3]}...")
    assert (data["code"], data["nf_db"], data["s11_db"]) == (7, 3.4026, -9.4681)
    assert data["gains"].tolist() == GAINS_TT


def test_model_line_known_answer():
    gains = parse_code_line((CASES / "plots_model.log").read_text(), "model gain by code")
    assert gains[0] == 24.0 and gains[7] == 24.7 and gains[15] == 23.9 and gains.size == 16


def test_s11_and_detector_known_answer():
    frequency, s11 = read_s11(CASES / "plots_s11.txt")
    time, det = read_detector(CASES / "plots_detector.txt")
    print(f"s11 {s11} dB at {frequency} GHz; det {det} mV at {time} ns")
    assert frequency == pytest.approx([2.40, 2.44, 2.48])
    assert s11 == pytest.approx([-20.0, -6.0206, 0.0], abs=1e-4)
    assert time == pytest.approx([0, 10, 20, 110]) and det == pytest.approx([0, 0, 50, 100])


GARBLED_LOGS = {
    "15 gains": ("24.284 ", ""),
    "17 gains": ("24.284 ", "24.284 24.284 "),
    "nan gain": ("24.668", "nan"),
    "text gain": ("24.668", "24.66S"),
    "two gain lines": ("code_max_gain", "gain by code: " + " ".join(["1"] * 16) + "\ncode_max_gain"),
    "no nf": ("nf_db = 3.4026", ""),
    "nf inf": ("nf_db = 3.4026", "nf_db = inf"),
    "code 16": ("code = 7", "code = 16"),
    "code 7.5": ("code = 7", "code = 7.5"),
    "code twice": ("code = 7", "code = 7\ncode = 8"),
}


@pytest.mark.parametrize("name", GARBLED_LOGS)
def test_garbled_command_log_fails(name):
    old, new = GARBLED_LOGS[name]
    assert old in COMMAND
    with pytest.raises(PlotInputError) as refusal:
        parse_command_log(COMMAND.replace(old, new, 1))
    print(f"{name}: {refusal.value}")


@pytest.mark.parametrize("text", [
    " 2.4e9 0.1 0\n 2.44e9 0.1\n",            # ragged
    " 2.4e9 0.1 0\n 2.44e9 O.1 0\n",          # not a number
    " 2.4e9 0.1 0\n 2.44e9 nan 0\n",          # non-finite
    " 2.4e9 0.1 0\n",                         # one point
    " 2.4e9 0.1\n 2.44e9 0.2\n",              # real, not complex
    "",                                        # empty
])
def test_garbled_s11_fails(tmp_path, text):
    path = tmp_path / "s11_code_7.txt"
    path.write_text(text)
    with pytest.raises(PlotInputError) as refusal:
        read_s11(path)
    print(refusal.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlotInputError, match="missing"):
        read_detector(tmp_path / "detector.txt")


# A whole run folder in small: the case log at every corner, an S11 curve whose worst is the
# printed s11_db, the case detector step and values.csv
@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    rows = ["row,where,value,unit,netlist"]
    worst = 10 ** (-9.4681 / 20)
    for corner in plots.CORNERS:
        trimmed = spec / "trimmed" / corner
        trimmed.mkdir(parents=True)
        (trimmed / "command.log").write_text(COMMAND)
        (trimmed / "s11_code_7.txt").write_text(
            f" 2.40e9 {worst:.9f} 0\n 2.44e9 0.1 0\n 2.48e9 0.2 0\n")
        (spec / "detector" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_detector.txt", spec / "detector" / corner / "detector.txt")
        rows += [f"nf,{corner},3.4026,dB,schematic", f"s11,{corner},-9.4681,dB,schematic"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return tmp_path / "run"


def test_run_draws_four_plots(run, tmp_path, capsys):
    assert plots.main([str(run), str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out
    assert "model is absent" in printed
    for name in ("s11_trimmed", "gain_by_code", "nf_by_corner", "detector_step"):
        path = tmp_path / "out" / f"{name}.png"
        assert f"wrote {path}" in printed and 0 < path.stat().st_size < 60_000


def test_run_with_model(run, tmp_path):
    for corner in plots.CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_model.log", run / "spec" / "model" / corner / "command.log")
    model = plots.load_model(run)
    assert np.array_equal(model["ff_hot"], parse_code_line((CASES / "plots_model.log").read_text(),
                                                           "model gain by code"))
    assert plots.main([str(run), str(tmp_path / "out")]) == 0

    # A model log that cannot be read fails the run
    (run / "spec" / "model" / "ss_hot" / "command.log").write_text("model gain by code: 1 2 3\n")
    assert plots.main([str(run), str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("damage", ["no corner", "no detector", "values disagree", "curve disagrees"])
def test_bad_run_fails(run, tmp_path, capsys, damage):
    spec = run / "spec"
    if damage == "no corner":
        shutil.rmtree(spec / "trimmed" / "ff_cold")
    elif damage == "no detector":
        (spec / "detector" / "ss_cold" / "detector.txt").unlink()
    elif damage == "values disagree":
        values = spec / "values.csv"
        values.write_text(values.read_text().replace("nf,tt,3.4026", "nf,tt,3.5026"))
    else:
        (spec / "trimmed" / "tt" / "s11_code_7.txt").write_text(" 2.40e9 0.5 0\n 2.48e9 0.2 0\n")
    assert plots.main([str(run), str(tmp_path / "out")]) == 1
    print(f"{damage}: {capsys.readouterr().err.strip()}")


def test_run_with_bypass(run, tmp_path, capsys):
    for corner in plots.CORNERS:
        (run / "spec" / "bypass" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_bypass.log", run / "spec" / "bypass" / corner / "command.log")
    bypass = plots.load_bypass(run)
    print(f"ff_hot: held code {bypass['ff_hot']['code']}, step {bypass['ff_hot']['step_db']} dB")
    assert bypass["ff_hot"]["code"] == 12 and bypass["ff_hot"]["step_db"] == pytest.approx(16.6809)
    assert bypass["tt"]["bypass"][13] == pytest.approx(7.166)
    assert plots.main([str(run), str(tmp_path / "out")]) == 0
    assert f"wrote {tmp_path / 'out' / 'gain_bypass.png'}" in capsys.readouterr().out

    # A step that the gains do not give fails the run
    log = run / "spec" / "bypass" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("step_db = 16.6809", "step_db = 17.6809"))
    assert plots.main([str(run), str(tmp_path / "out")]) == 1
