# Model fit and two-tone reduction tests
import math

import numpy as np
import pytest

from vibtrim import fit, linearity, model, twotone

FREQ = 2.44e9
OMEGA = 2 * math.pi * FREQ


def test_input_loop_recovers_known_parts():
    ctot = np.array([220e-15, 240e-15, 260e-15])
    r_gs = np.array([12.0, 9.0, 6.0])
    c_block = 2.9e-12
    r_rest = 1.5
    ls = 0.05e-9
    zgs = r_gs + 1 / (1j * OMEGA * ctot)
    zin = zgs + r_rest + 1j * OMEGA * ls + 1 / (1j * OMEGA * c_block)
    found_ctot, found_r_gs, found_block, found_rest = fit.input_loop(FREQ, zin, zgs, ls)
    print("ctot (fF): " + " ".join(f"{value * 1e15:.3f}" for value in found_ctot))
    assert found_ctot == pytest.approx(ctot, rel=1e-12)
    assert found_r_gs == pytest.approx(r_gs, rel=1e-12)
    assert found_block == pytest.approx([c_block] * 3, rel=1e-12)
    assert found_rest == pytest.approx([r_rest] * 3, rel=1e-12)


def test_input_loop_refuses_an_inductive_gate_and_garbled_input():
    zgs = np.array([10 - 300j, 10 + 5j])
    with pytest.raises(ValueError):
        fit.input_loop(FREQ, zgs - 50j, zgs, 0.05e-9)
    with pytest.raises(ValueError):
        fit.input_loop(FREQ, [10 - 300j, complex("nan")], [10 - 250j, 10 - 250j], 0.05e-9)
    with pytest.raises(ValueError):
        fit.input_loop(FREQ, [10 - 300j], [10 - 250j, 10 - 250j], 0.05e-9)
    print("inductive gate, NaN and short input refused")


def test_polynomial_gm_recovers_known_cubic_with_even_and_fifth_terms():
    time = np.linspace(0, 2e-8, 800, endpoint=False)
    swing = 0.05 * np.sin(2 * math.pi * 1e8 * time)
    vgs = 0.7 + swing
    g1, g2, g3, g5 = 18e-3, 0.05, -0.044, 3.0
    drain = 3e-3 + g1 * swing + g2 * swing**2 + g3 * swing**3 + g5 * swing**5
    found_g1, found_g3 = fit.polynomial_gm(vgs, drain)
    print(f"g1 {found_g1 * 1e3:.6f} mS, g3 {found_g3:.6f} A/V^3")
    assert found_g1 == pytest.approx(g1, rel=1e-9)
    assert found_g3 == pytest.approx(g3, rel=1e-6)
    # A factor of 2 in the swing's scale would show in either term
    assert found_g3 != pytest.approx(g3 / 2, rel=0.1)


def test_polynomial_gm_refuses_a_still_gate_and_unequal_records():
    with pytest.raises(ValueError):
        fit.polynomial_gm(np.full(100, 0.7), np.linspace(0, 1, 100))
    with pytest.raises(ValueError):
        fit.polynomial_gm(np.linspace(0, 1, 100), np.linspace(0, 1, 99))
    with pytest.raises(ValueError):
        fit.polynomial_gm(np.linspace(0, 1, 10), np.linspace(0, 1, 10))
    print("still gate, unequal records and too few samples refused")


def test_shunt_and_tank_recover_known_node():
    freq = np.linspace(2.2e9, 2.7e9, 11)
    conductance, capacitance = 2.7e-3, 604e-15
    node = conductance + 2j * math.pi * freq * capacitance
    coil = fit.coil_admittance(freq, 6e-9, 8, FREQ)
    drain = 1 / (node + coil)
    found_g, found_c, residual = fit.shunt(freq, 1 / drain - coil)
    print(f"G {found_g * 1e3:.5f} mS, C {found_c * 1e15:.4f} fF, residual {residual:.2e}")
    assert found_g == pytest.approx(conductance, rel=1e-9)
    assert found_c == pytest.approx(capacitance, rel=1e-9)
    assert residual < 1e-9
    # the coil's loss is set at 2.44 GHz and held over the sweep
    assert coil[5] == pytest.approx(1 / (2j * math.pi * freq[5] * 6e-9 + OMEGA * 6e-9 / 8), rel=1e-12)


def test_transconductance_is_drain_current_per_volt():
    assert fit.transconductance(0.9e-3 - 0.1e-3j, 0.05j) == pytest.approx(abs(0.9e-3 - 0.1e-3j) / 0.05)
    with pytest.raises(ValueError):
        fit.transconductance(1e-3, 0)


def two_tone_record(amplitude_low, amplitude_high, a1, a3, tones=linearity.TONES, samples=4096):
    time = np.arange(samples) * (linearity.TWO_TONE_WINDOW / samples)
    drive = (amplitude_low * np.cos(2 * math.pi * tones[0] * time)
             + amplitude_high * np.cos(2 * math.pi * tones[1] * time))
    return time, a1 * drive + a3 * drive**3


def test_products_of_a_known_cubic_with_unequal_tones():
    a1, a3, low, high = 10.0, -2.0, 0.01, 0.02
    time, output = two_tone_record(low, high, a1, a3)
    found = twotone.products(time, output, *linearity.TONES)
    print(", ".join(f"{name} {value:.6e}" for name, value in found.items()))
    # 2 f_low - f_high carries the lower tone squared, 2 f_high - f_low the higher one
    assert found["im3_low"] == pytest.approx(0.75 * abs(a3) * low**2 * high, rel=1e-6)
    assert found["im3_high"] == pytest.approx(0.75 * abs(a3) * low * high**2, rel=1e-6)
    assert found["low"] == pytest.approx(a1 * low + a3 * (0.75 * low**3 + 1.5 * low * high**2), rel=1e-6)
    with pytest.raises(ValueError):
        twotone.products(time, output, linearity.TONES[1], linearity.TONES[0])


def test_iip3_of_a_known_cubic():
    a1, a3 = 10.0, -2.0
    levels = np.array([-40.0, -35.0, -30.0])
    fundamental, im3 = [], []
    for level in levels:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        time, output = two_tone_record(amplitude, amplitude, a1, a3)
        found = twotone.products(time, output, *linearity.TONES)
        fundamental.append((found["low"] + found["high"]) / 2)
        im3.append((found["im3_low"] + found["im3_high"]) / 2)
    # Intercept amplitude sqrt(4/3 a1/|a3|) across 50 ohm
    expected = 10 * math.log10((4 / 3 * a1 / abs(a3)) / (2 * 50) / 1e-3)
    intercept, spread, slope_fundamental, slope_im3 = twotone.iip3_dbm(levels, fundamental, im3)
    print(f"IIP3 {intercept:.4f} dBm against {expected:.4f} dBm, slopes {slope_fundamental:.4f} {slope_im3:.4f}")
    assert intercept == pytest.approx(expected, abs=0.02)
    assert slope_im3 == pytest.approx(3, abs=1e-3)
    # A factor of 2 in the products, or the tones read as products, must not pass
    assert twotone.iip3_dbm(levels, fundamental, np.array(im3) * 2)[0] == pytest.approx(expected - 3.01, abs=0.02)
    with pytest.raises(ValueError):
        twotone.iip3_dbm(levels, im3, fundamental)


def test_tone_refuses_a_window_of_broken_periods_and_uneven_samples():
    time, output = two_tone_record(0.01, 0.01, 10, -2)
    with pytest.raises(ValueError):
        twotone.tone(time[:-100], output[:-100], linearity.TONES[0])
    uneven = time.copy()
    uneven[10] += 0.3 * (time[1] - time[0])
    with pytest.raises(ValueError):
        twotone.tone(uneven, output, linearity.TONES[0])
    with pytest.raises(ValueError):
        twotone.tone(time, np.where(time > 0.5 * linearity.TWO_TONE_WINDOW, np.nan, output), linearity.TONES[0])
    print("broken periods, uneven samples and NaN refused")


def test_slope_check_refuses_a_floor_and_early_compression():
    levels = [-40.0, -35.0, -30.0]
    with pytest.raises(ValueError):
        twotone.iip3_dbm(levels, [0.1, 0.178, 0.316], [1e-7, 1e-7, 1e-7])
    with pytest.raises(ValueError):
        twotone.iip3_dbm(levels, [0.1, 0.15, 0.2], [1e-5, 3.16e-4, 1e-2])
    print("a flat product and a compressed tone refused")


def test_highest_intercept_steps_down_past_compression():
    levels = [-50.0, -45.0, -40.0, -35.0, -30.0]
    fundamental = [10 ** ((level + 15) / 20) for level in levels]
    im3 = [10 ** ((3 * level + 15) / 20) for level in levels]
    fundamental[-1] *= 0.8
    intercept, chosen, *_ = twotone.highest_intercept(levels, fundamental, im3, 3)
    print(f"IIP3 {intercept:.3f} dBm from {chosen}")
    assert chosen == (-45.0, -40.0, -35.0)
    assert intercept == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        twotone.highest_intercept(levels, fundamental, [1e-9] * 5, 3)


def test_complex_readings_need_both_parts_for_every_code():
    log = "zin_re 0 12.5\nzin_im 0 -300.25\nzin_re 1 11.5\nzin_im 1 -290\n"
    assert model.complex_tagged(log, "zin") == {0: 12.5 - 300.25j, 1: 11.5 - 290j}
    with pytest.raises(ValueError):
        model.complex_tagged("zin_re 0 12.5\nzin_im 1 -300\n", "zin")
    with pytest.raises(ValueError):
        model.complex_tagged("zin_re 0 12.5\n", "zin")
    with pytest.raises(ValueError):
        model.complex_tagged("", "zin")
    print("mismatched, half and missing readings refused")


def test_drain_cubic_recovers_a_known_node():
    # node of 2.7 mS and 600 fF with a cubic conductance, driven at 2.44 GHz
    impedance = 1 / (2.7e-3 + 2j * math.pi * 2.44e9 * 600e-15)
    g3 = 2e-5
    voltage = 0.2 * np.exp(0.3j)
    current = voltage / impedance + 0.75 * g3 * abs(voltage) ** 2 * voltage
    found = fit.drain_cubic(current, voltage, impedance)
    print(f"g3 {found:.6e} against {g3:.6e}")
    assert found == pytest.approx(g3, rel=1e-9)
    with pytest.raises(ValueError):
        fit.drain_cubic(current, 0, impedance)


def test_follower_cubic_recovers_a_known_follower():
    linear, a3, amplitude = 0.76, -0.12, 0.25
    small = linear * np.exp(-0.2j)
    large = small * (1 + 0.75 * a3 / linear * amplitude**2)
    found = fit.follower_cubic(small, large, amplitude, linear)
    print(f"a3 {found:.6f} against {a3:.6f}")
    assert found == pytest.approx(a3, rel=1e-9)
    with pytest.raises(ValueError):
        fit.follower_cubic(0, large, amplitude, linear)
    with pytest.raises(ValueError):
        fit.follower_cubic(small, large, 0, linear)


def test_model_compares_at_a_level_it_runs():
    print(f"compared at {model.COMPARE_DBM} dBm, levels {model.LEVELS_DBM}")
    assert model.COMPARE_DBM in model.LEVELS_DBM
    steps = np.diff(model.P1DB_LEVELS_DBM)
    assert np.all(steps > 0) and steps.max() <= 2.0


def test_series_shunt_recovers_a_known_branch():
    freq = np.linspace(2.2e9, 2.7e9, 11)
    resistance, capacitance = 34.7, 3.84e-12
    branch = 1 / (resistance + 1 / (2j * math.pi * freq * capacitance))
    found_r, found_c, residual = fit.series_shunt(freq, branch)
    print(f"R {found_r:.6f} ohm, C {found_c * 1e12:.6f} pF, residual {residual:.2e}")
    assert found_r == pytest.approx(resistance, rel=1e-9)
    assert found_c == pytest.approx(capacitance, rel=1e-9)
    assert residual < 1e-9
    # a shunt of the same admittance at 2.44 GHz as G + j w C fits worse
    parallel = branch[5].real + 1j * branch[5].imag * freq / freq[5]
    assert fit.series_shunt(freq, parallel)[2] > 0.01


def test_series_shunt_refuses_an_inductive_branch_and_garbled_input():
    freq = np.linspace(2.2e9, 2.7e9, 11)
    with pytest.raises(ValueError):
        fit.series_shunt(freq, 1 / (30 + 2j * math.pi * freq * 1e-9))
    with pytest.raises(ValueError):
        fit.series_shunt(freq, np.zeros(11, dtype=complex))
    with pytest.raises(ValueError):
        fit.series_shunt(freq[:-1], 1 / (30 - 10j) * np.ones(11))
    with pytest.raises(ValueError):
        fit.series_shunt(freq, np.where(freq > 2.5e9, complex("nan"), 1 / (30 - 10j)))
    print("inductive, dead, short and NaN sweeps refused")


def deck_lines(text):
    return [line.strip() for line in text.splitlines()]


def test_block_decks_carry_the_bypass_leaf_on_drn():
    decks = {
        "tank": model.tank_deck("* header", "cells.spice", 7),
        "follower": model.follower_deck("* header", "cells.spice", 7, 1.765),
        "follower tone": model.follower_tone_deck("* header", "cells.spice", 7, 1.765, 0.4),
        "drain tone": model.drain_tone_deck("* header", "cells.spice", 7, 1e-3),
        "drain tone in bypass": model.drain_tone_deck("* header", "cells.spice", 7, 1e-3, bypass=True),
    }
    for name, text in decks.items():
        lines = deck_lines(text)
        print(f"{name}: {lines.count(model.BYPASS_LEAF)} leaf, coil on DRN "
              f"{any(line.startswith('xld vdd drn coil') for line in lines)}")
        assert lines.count(model.BYPASS_LEAF) == 1
        assert any(line.startswith("xld vdd drn coil") for line in lines)
        assert "vbyp byp 0 {vdd*byp}" in lines
    assert model.BYPASS_LEAF.split()[1:] == ["drn", "byp", "vdd", "0", "vibtrim_bypass"]

    # BYP low for every high-gain fit, high for the bypass runs
    for name in ("tank", "follower", "follower tone", "drain tone"):
        assert ".param byp=0" in deck_lines(decks[name])
    assert ".param byp=1" in deck_lines(decks["drain tone in bypass"])
    assert model.drain_tone_file(True) != model.drain_tone_file(False)
    assert f"wrdata {model.drain_tone_file(True)} drn" in deck_lines(decks["drain tone in bypass"])


def test_decks_with_drn_held_need_no_leaf():
    for name, text in (("input loop", model.core_deck("* header", "cells.spice")),
                       ("low level", model.low_level_deck("* header", "cells.spice", 7)),
                       ("input device two tones", model.m1_tone_deck("* header", "cells.spice", 7))):
        lines = deck_lines(text)
        print(f"{name}: DRN held {'vdrn drn 0 {vdd}' in lines}")
        assert "vdrn drn 0 {vdd}" in lines
        assert not any(line.startswith("xld ") for line in lines)


def test_tank_deck_sweeps_bypass_after_the_high_gain_fit_and_noise():
    lines = deck_lines(model.tank_deck("* header", "cells.spice", 7))
    high_gain = lines.index("wrdata drain_node.txt v(drn)")
    noise = next(index for index, line in enumerate(lines) if line.startswith("noise "))
    bypass = lines.index("alterparam byp=1")
    swept = lines.index("wrdata drain_node_bypass.txt v(drn)")
    print(f"high-gain sweep line {high_gain}, noise {noise}, BYP high {bypass}, bypass sweep {swept}")
    assert high_gain < noise < bypass < swept
    assert lines[bypass + 1] == "reset"
    assert lines[swept - 1] == model.SHUNT_SWEEP
    # the injection drives DRN again and the source is silent in the bypass sweep
    assert lines.index("alter iinj acmag=1", bypass) < swept
    assert lines.index("alter vs acmag=0", bypass) < swept


def card_values(card):
    words = card.split()
    return words[1], words[2], dict(word.split("=") for word in words[3:])


def test_model_cards_carry_the_mode():
    parameters = {"gm": 18e-3, "g3_tank": -2.3e-5, "bypass": 0, "r_shunt": 34.7, "c_shunt": 3.84e-12,
                  "g3_bypass": 8e-4}
    name, kind, values = card_values(model.model_card("lna", parameters))
    print(f"{name} {kind} {values}")
    assert (name, kind) == ("lna", model.MODEL_NAME)
    assert values["bypass"] == "0"
    assert float(values["gm"]) == pytest.approx(18e-3, rel=1e-9)
    _, _, values = card_values(model.model_card("lna_bypass", model.bypass_card(parameters)))
    assert values["bypass"] == "1"
    assert float(values["r_shunt"]) == pytest.approx(34.7, rel=1e-9)
    assert parameters["bypass"] == 0


def test_model_decks_run_both_modes_in_one_deck():
    parameters = {"gm": 18e-3, "bypass": 0}
    by_code = [dict(parameters, ctot=(220 + code) * 1e-15) for code in model.CODES]
    text = model.model_gain_deck(by_code, 7)
    cards = [card_values(line) for line in text.splitlines() if line.startswith(".model")]
    print(f"{len(cards)} cards, bypass on {[name for name, _, values in cards if values['bypass'] == '1']}")
    assert len(cards) == len(model.CODES) + 1
    assert [name for name, _, values in cards if values["bypass"] == "1"] == ["bypass"]
    assert cards[-1][2]["ctot"] == cards[7][2]["ctot"]
    assert 'echo "model_bypass_gain $&gain"' in text

    groups = {"lna": (parameters, (-50.0, -40.0)), "lna_bypass": (model.bypass_card(parameters), (-40.0,))}
    lines = deck_lines(model.tone_deck(groups, linearity.TONES, linearity.TWO_TONE_WINDOW, "model_two_tone"))
    copies = [line.split() for line in lines if line.startswith("n")]
    assert [copy[-1] for copy in copies] == ["lna", "lna", "lna_bypass"]
    assert [copy[2] for copy in copies] == ["out0", "out1", "out2"]
    assert any(line.endswith("v(out0) v(out1) v(out2)") for line in lines if line.startswith("wrdata"))


def test_verilog_a_declares_the_bypass_mode():
    source = (model.ROOT / "model" / "vibtrim.va").read_text()
    assert "parameter integer bypass = 0 from [0:1];" in source
    for name in ("r_shunt", "c_shunt", "g3_bypass"):
        assert f"parameter real {name} = " in source
    print("bypass mode and shunt parameters declared")


def test_bypass_is_compared_at_a_level_the_model_runs():
    print(f"bypass compared at {model.COMPARE_DBM} dBm, levels {model.BYPASS_LEVELS_DBM}, "
          f"fit at {model.BYPASS_FIT_DBM} dBm")
    assert model.COMPARE_DBM in model.BYPASS_LEVELS_DBM
    assert len(model.BYPASS_LEVELS_DBM) >= 2


def m1_record(g1, c3, quadrature, amplitudes=(0.012, 0.010), phases=(0.3, -1.1), samples=8192):
    """Drain current of i = g1 v + c3 v^3 + (quadrature / w0) d(v^3)/dt for two tones at the input device."""
    low, high = model.M1_TONES
    time = np.arange(samples) * (model.M1_WINDOW / samples)
    omega = [2 * math.pi * low, 2 * math.pi * high]
    v = sum(a * np.cos(w * time + p) for a, w, p in zip(amplitudes, omega, phases))
    dv = sum(-a * w * np.sin(w * time + p) for a, w, p in zip(amplitudes, omega, phases))
    i = g1 * v + c3 * v**3 + quadrature / OMEGA * 3 * v**2 * dv
    return time, v, i


def m1_ratio(time, v, i):
    low, high = model.M1_TONES
    freqs = (low, high, 2 * low - high, 2 * high - low)
    vgs = [twotone.tone(time, v, freq) for freq in freqs]
    drain = [twotone.tone(time, i, freq) for freq in freqs]
    return fit.cubic_ratio(*vgs[:2], *drain)


def test_cubic_ratio_recovers_a_known_cubic_with_unequal_tones():
    g1, c3 = 15e-3, -0.028
    ratio = m1_ratio(*m1_record(g1, c3, 0.0))
    print(f"ratio {ratio:.6f} against {c3 / g1:.6f}")
    assert ratio.real == pytest.approx(c3 / g1, rel=1e-3)
    assert abs(ratio.imag) < 1e-3 * abs(c3 / g1)
    # a part in quadrature shows in the imaginary part, scaled by the products' frequency against f0
    ratio = m1_ratio(*m1_record(g1, c3, 0.011))
    low, high = model.M1_TONES
    scale = (low + high) / 2 / FREQ
    print(f"with quadrature {ratio:.6f}, expected imaginary {0.011 / g1 * scale:.6f}")
    assert ratio.real == pytest.approx(c3 / g1, rel=2e-3)
    assert ratio.imag == pytest.approx(0.011 / g1 * scale, rel=2e-2)
    with pytest.raises(ValueError):
        fit.cubic_ratio(0, 0.01, 1e-4, 1e-4, 1e-9, 1e-9)
    with pytest.raises(ValueError):
        fit.cubic_ratio(0.01, 0.01, complex("nan"), 1e-4, 1e-9, 1e-9)


def test_quadrature_cubic_makes_up_the_magnitude():
    gm, gm3 = 15.4e-3, -0.0259
    ratio = -1.86 + 0.72j
    quadrature = fit.quadrature_cubic(ratio, gm, gm3)
    print(f"quadrature {quadrature:.6f} A/V^3")
    assert abs(gm3 + 1j * quadrature) / gm == pytest.approx(abs(ratio), rel=1e-12)
    assert quadrature > 0
    assert fit.quadrature_cubic(ratio.conjugate(), gm, gm3) == pytest.approx(-quadrature, rel=1e-12)
    # an in-phase term as large as the whole ratio leaves nothing in quadrature
    assert fit.quadrature_cubic(-1.5 + 0.1j, gm, gm3) == 0
    with pytest.raises(ValueError):
        fit.quadrature_cubic(ratio, 0, gm3)


def test_m1_window_holds_whole_periods():
    low, high = model.M1_TONES
    start, stop = model.m1_span()
    print(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns, tones {low / 1e9} and {high / 1e9} GHz")
    assert stop - start == pytest.approx(model.M1_WINDOW)
    for freq in (low, high, 2 * low - high, 2 * high - low):
        cycles = freq * model.M1_WINDOW
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert high - low == pytest.approx(linearity.TONES[1] - linearity.TONES[0])
