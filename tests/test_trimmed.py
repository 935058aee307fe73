# Trimmed bench helper tests
import math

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


def test_tone_emf_for_minus_30_dbm():
    emf = trimmed.emf_amplitude(-30)
    print(f"-30 dBm: EMF {emf * 1e3:.3f} mV peak")
    assert emf == pytest.approx(20e-3, rel=1e-9)
    assert trimmed.emf_amplitude(-40) == pytest.approx(emf / math.sqrt(10), rel=1e-9)


def test_header_moves_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.lib models tt\n.temp 85\n.param vdd=1.62\n")
    text = trimmed.header(path, 27, 1.8)
    print(text)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".temp 85" not in text and "vdd=1.62" not in text
    assert trimmed.header(path) == path.read_text()
    path.write_text("* no temperature\n.param vdd=1.62\n")
    with pytest.raises(ValueError):
        trimmed.header(path, 27, 1.8)


def test_reading_budget_takes_the_flatter_side():
    readings = [0.0] * 16
    readings[5:12] = [1.0, 4.0, 7.0, 8.0, 6.0, 2.0, 1.0]
    budget = trimmed.reading_budget(readings, 8)
    print(f"budget {budget:.3f}")
    assert budget == pytest.approx(3.0 / 3)
    readings[10] = 5.5
    assert trimmed.reading_budget(readings, 8) == pytest.approx(0.5 / 3)


def test_missing_code_in_log_fails():
    log = "\n".join(f"gain {code} 20.0" for code in range(15))
    with pytest.raises(ValueError):
        trimmed.readings_by_code(log, "gain")
    with pytest.raises(ValueError):
        trimmed.tagged("nothing here", "gain")
    print("missing code and empty log refused")
