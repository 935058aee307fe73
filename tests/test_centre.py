# Centre study tests
import dataclasses
import math

import pytest

from vibtrim import centre


def ideal_loop(**changes):
    """A bare series loop: no Miller, no parasitics, no DC block, no bias resistor."""
    loop = centre.Loop(
        cgd=0.0,
        c_gate_parasitic=0.0,
        r_bias=1e15,
        c_block=1e-6,
        c_block_bottom=0.0,
        bank_fixed=0.0,
        bank_loss_fixed=0.0,
        bank_loss_per_lsb=0.0,
        lsb=2e-15,
        cgs=140e-15,
    )
    return dataclasses.replace(loop, **changes)


def test_gain_peak_matches_closed_form():
    # weak gm so the loop is a plain series RLC driving Cgs
    loop = ideal_loop(gm=1e-9, gm_cascode=1e-9)
    omega = 2 * math.pi * centre.F0
    inductance = loop.lg_plus_ls
    resistance = loop.rs + omega * inductance / loop.coil_q
    expected = inductance / (resistance**2 + (omega * inductance) ** 2)
    found = loop.ctot(centre.peak_code(loop))
    print(f"gain peak: Ctot {found * 1e15:.2f} fF, closed form {expected * 1e15:.2f} fF")
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


def test_peak_sits_on_capacitive_side():
    loop = ideal_loop(gm=1e-9, gm_cascode=1e-9)
    omega = 2 * math.pi * centre.F0
    resonant = 1 / (omega**2 * loop.lg_plus_ls)
    found = loop.ctot(centre.peak_code(loop))
    reactance = centre.input_impedance(loop, centre.peak_code(loop), centre.F0).imag
    print(f"peak Ctot {found * 1e15:.1f} fF against resonance {resonant * 1e15:.1f} fF, X {reactance:.1f} ohm")
    assert found < resonant
    assert reactance < 0


def test_real_part_is_coil_loss_plus_gm_ls_over_ctot():
    loop = ideal_loop(gm=20e-3, gm_cascode=20e-3, ls=0.4e-9)
    omega = 2 * math.pi * centre.F0
    code = 3.0
    expected = (omega * loop.lg / loop.coil_q + omega * loop.ls / loop.coil_q
                + loop.gm * loop.ls / loop.ctot(code))
    found = centre.input_impedance(loop, code, centre.F0).real
    print(f"Re(Zin) {found:.3f} ohm, closed form {expected:.3f} ohm")
    assert found == pytest.approx(expected, rel=1e-6, abs=0)


def test_matched_loop_gives_deep_s11():
    # pick Ls so Re(Zin) is 50 ohm and Ctot so the loop resonates at F0
    omega = 2 * math.pi * centre.F0
    loop = ideal_loop(gm=20e-3, gm_cascode=20e-3, ls=0.1e-9)
    coil_loss = omega * loop.lg_plus_ls / loop.coil_q
    ctot = 1 / (omega**2 * loop.lg_plus_ls)
    ls = (loop.rs - coil_loss) * ctot / loop.gm
    loop = dataclasses.replace(loop, ls=ls, cgs=ctot, lsb=1e-15)
    s11 = centre.s11_db(loop, 0.0, centre.F0)
    print(f"matched loop: Ls {ls * 1e9:.3f} nH, S11 {s11:.1f} dB")
    assert s11 < -40


def test_more_bank_capacitance_lowers_peak_code():
    loop = centre.Loop()
    codes = centre.corner_codes(loop, {"low": {"mim": 0.9}, "typical": {}, "high": {"mim": 1.1}})
    print("peak codes: " + ", ".join(f"{k} {v:.2f}" for k, v in codes.items()))
    assert codes["high"] < codes["typical"] < codes["low"]


def test_off_state_loss_moves_peak_towards_resonance():
    lossless = dataclasses.replace(centre.Loop(), bank_loss_fixed=0.0, bank_loss_per_lsb=0.0)
    falling = dataclasses.replace(lossless, bank_loss_fixed=30e-6, bank_loss_per_lsb=-1e-6)
    rising = dataclasses.replace(lossless, bank_loss_fixed=15e-6, bank_loss_per_lsb=1e-6)
    codes = [centre.peak_code(loop) for loop in (rising, lossless, falling)]
    print("peak code with loss rising, flat and falling with code: " + ", ".join(f"{code:.2f}" for code in codes))
    assert codes[0] < codes[1] < codes[2]


def test_noise_figure_counts_gate_coil():
    loop = centre.Loop()
    code = centre.peak_code(loop)
    lossless = dataclasses.replace(loop, coil_q=1e9)
    with_loss, _ = centre.noise_figure_db(loop, code)
    without_loss, _ = centre.noise_figure_db(lossless, centre.peak_code(lossless))
    print(f"NF with Q 8 coils {with_loss:.2f} dB, lossless coils {without_loss:.2f} dB")
    assert with_loss > without_loss + 1.0
