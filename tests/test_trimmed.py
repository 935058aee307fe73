# Trimmed bench helper tests
import pytest

from vibtrim import trimmed

SUMMARY = """frequency = 2.440000e+09
inoise_spectrum = 1.0e-09
onoise_spectrum = 5.000000e-09
onoise_rs = 3.000000e-09
onoise_r.xdut.xcore.xrb.rbody = 1.000000e-09
onoise_r.xdut.xcore.xrb.rbody_thermal = 1.000000e-09
onoise_r.xdut.xcore.xrb.rbody_1overf = 0.000000e+00
onoise_r.xdut.xcore.xrb.rhead = 1.000000e-09
onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 = 3.000000e-09
onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id = 2.900000e-09
"""


def test_noise_shares_add_body_and_head_of_one_resistor():
    shares = trimmed.noise_shares(SUMMARY)
    print("shares: " + ", ".join(f"{name} {value:.3f}" for name, value in shares.items()))
    assert shares["r.xdut.xcore.xrb"] == pytest.approx(2 / 25)
    assert shares["rs"] == pytest.approx(9 / 25)
    assert shares["m.xdut.xcore.xm1"] == pytest.approx(9 / 25)


def test_noise_shares_refuse_silent_poly_and_empty_summary():
    silent = SUMMARY.replace("xrb.rhead = 1.000000e-09", "xrb.rhead = 0.000000e+00")
    with pytest.raises(ValueError):
        trimmed.noise_shares(silent)
    with pytest.raises(ValueError):
        trimmed.noise_shares("frequency = 2.44e9\n")
    print("silent poly resistor and empty summary refused")


def test_measure_deck_writes_the_s11_band_of_every_code():
    deck = trimmed.ac_deck("* tt\n", "cells.spice", 7)
    bands = [line for line in deck.splitlines() if line.startswith("wrdata s11_code_")]
    print(f"{len(bands)} S11 bands written")
    assert bands == [f"wrdata s11_code_{code}.txt s11" for code in range(16)]


def test_noise_deck_resets_before_noise_and_reaches_below_1_hz():
    lines = trimmed.noise_deck("* tt\n", "cells.spice", 7).splitlines()
    first_noise = next(index for index, line in enumerate(lines) if line.startswith("noise "))
    sweep = next(line for line in lines if line.startswith("noise v(detp,detn)"))
    print(sweep)
    assert "reset" in lines[lines.index(".control"):first_noise]
    start, stop = (float(value) for value in sweep.split()[-2:])
    assert start <= 0.01 and stop >= 1e9


def test_gate_feed_named_in_schematic_and_extraction():
    schematic = (".subckt vibtrim_core RFIN SRC VBN VSS\n"
                 "XRB VBN GATE VSS sky130_fd_pr__res_high_po w=0.35 l=26\n.ends vibtrim_core\n")
    extracted = (".subckt vibtrim_buffer DRN OUT VBN VDD VSS\n"
                 "X3 VBN gate VSS sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n"
                 ".subckt vibtrim_core RFIN SRC VBN VSS\n"
                 "X16 xu1_sw SRC VSS sky130_fd_pr__res_high_po_0p35 l=80\n"
                 "X68 gate VBN VSS sky130_fd_pr__res_high_po_0p35 l=26\n.ends\n")
    assert trimmed.gate_feed(schematic) == "r.xdut.xcore.xrb"
    assert trimmed.gate_feed(extracted) == "r.xdut.xcore.x68"


def test_gate_feed_refuses_none_or_two():
    with pytest.raises(ValueError):
        trimmed.gate_feed(".subckt vibtrim_core A\nX1 A B VSS sky130_fd_pr__res_high_po\n.ends\n")
    with pytest.raises(ValueError):
        trimmed.gate_feed(".subckt vibtrim_core A\nX1 VBN GATE VSS sky130_fd_pr__res_high_po\n"
                          "X2 GATE VBN VSS sky130_fd_pr__res_high_po\n.ends\n")
    with pytest.raises(ValueError):
        trimmed.gate_feed("X1 VBN GATE VSS sky130_fd_pr__res_high_po\n")
