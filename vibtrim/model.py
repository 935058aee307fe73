# Model bench

# The blocks are simulated at the corner, the model's parameters are taken from
# them, and the compiled model is then compared with the whole circuit.

import math
import os
import sys
from pathlib import Path

import numpy as np

from vibtrim import fit, linearity, ngspice, rf, twotone
from vibtrim.bench import (CODES, COIL_DRAIN, COIL_GATE, COIL_Q, COIL_SOURCE, FREQ, ROOT, SOURCE_OHMS,
                           TESTER_LOAD, circuit, emf_amplitude, gain_deck, header, readings_by_code, supplies,
                           tagged)

MODEL_NAME = "vibtrim_lna"
MODEL_PATH = ROOT / "build" / "model" / "vibtrim.osdi"

# Low-level run of the input device: a slow tone, so the drain current follows the gate
LOW_FREQ = 100e6
LOW_AMPLITUDE = 50e-3
LOW_PERIODS = 3

# Two tones on the input device behind its loop, drain held. At ss_hot their products read
# 1.5 dB above what the slow run's cubic predicts, much of it in quadrature, which one tone does
# not show, so the model carries that part as gm3_quadrature. The tones are 20 MHz apart as in
# the transistors' run, at 2.42 and 2.44 GHz so that 50 ns holds whole periods of tones and
# products. At ss_hot on the extracted core they read within 1% of 2.43 and 2.45 GHz over 100 ns,
# and the same after 5 ns of settling as after 15 ns.
M1_TONES = (2.42e9, 2.44e9)
M1_WINDOW = 50e-9
M1_SETTLE = 5e-9

# Sweep for the shunt fits of the drain node and the follower's input
SHUNT_FREQS = np.linspace(2.2e9, 2.7e9, 11)
SHUNT_SWEEP = f"ac lin {len(SHUNT_FREQS)} {SHUNT_FREQS[0]:.6e} {SHUNT_FREQS[-1]:.6e}"

# Silent source with its coils, and the loads on OUT, as the block runs share them
QUIET_SOURCE = ("vs emf 0 dc 0 ac 0", f"rs emf p1 {SOURCE_OHMS}", f"xlg p1 rfin coil l={COIL_GATE}",
                f"xls src 0 coil l={COIL_SOURCE}", f"xld vdd drn coil l={COIL_DRAIN}")

# Bypass shunt on DRN, in every deck where DRN is live. Off, it adds about 106 fF and its loss
# to the tank, which the high-gain fit must keep.
BYPASS_LEAF = "xbyp drn byp vdd 0 vibtrim_bypass"

OUT_LOADS = ("xdet out detp detn deten vdd 0 vibtrim_detector", "xload out 0 mixer_load",
             f"cdetp detp 0 {TESTER_LOAD}", f"cdetn detn 0 {TESTER_LOAD}")

# Strong-signal runs of the drain node and the follower, each at the swing that DRN has with this
# input level, for their cubic terms. Both stages compress harder as the swing grows, so a cubic
# taken at the strongest input the datasheet names holds the 1 dB point. Fitted at -30 dBm, the
# model read IIP3 0.84 dB and the 1 dB point 1.84 dB above the transistors (typical, extracted
# core), and at -24 dBm 0.25 and 0.75 dB.
FIT_DBM = -24.0
# Tone levels per tone. The intercept is taken on the three highest levels in a row at which
# the slopes are 1 and 3, so a part that compresses or expands early is read lower down.
LEVELS_DBM = (-70.0, -65.0, -60.0, -55.0, -50.0, -45.0, -40.0, -35.0, -30.0)
WINDOW_LEVELS = 3
COMPARE_DBM = -40.0

# Bypass: the drain node's cubic term at DRN's swing in bypass with the strongest input that the
# datasheet names there. The fit reads any small difference between the transient and the AC
# impedance as a cubic, which grows as the swing falls, so it must be taken at a large swing.
# Fitted at -30 dBm, the model's intercept in bypass read 0.9 dB below the transistors', at
# -24 dBm 0.14 dB below, and at -15 dBm 0.10 dB above, within 0.03 dB of no drain cubic at all
# (drain-node runs at each level against the model bench's transistor two tones, typical,
# extracted core).
BYPASS_FIT_DBM = -15.0
# The model's two-tone levels in bypass, for the products' slope about COMPARE_DBM
BYPASS_LEVELS_DBM = (-45.0, -40.0, -35.0)

# The model's one-tone levels, and the transistors' steps about the model's 1 dB point. Above
# about -12 dBm the cubic terms overtake the linear ones, and with a starved M1 the model's run
# fails there, so the levels stop at -14 dBm.
P1DB_LEVELS_DBM = tuple(-40.0 + 0.5 * index for index in range(53))
P1DB_STEP_DB = 1.0
P1DB_RUNS = 8


def block(title, header_text, netlist, code, bypass=False):
    return f"""vibtrim model bench: {title}
{header_text}
.include {netlist}
.include {ROOT}/netlist/coil.spice
.include {ROOT}/netlist/mixer_load.spice
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.param code={code}
.param deten=0
.param byp={int(bypass)}
{supplies()}"""


def echo_complex(tag, vector, key=None):
    key = "" if key is None else f" {key}"
    return [f"let {tag}_re = real({vector})", f"let {tag}_im = imag({vector})",
            f'echo "{tag}_re{key} $&{tag}_re"', f'echo "{tag}_im{key} $&{tag}_im"']


def complex_tagged(log, tag):
    real, imaginary = tagged(log, f"{tag}_re"), tagged(log, f"{tag}_im")
    if real.keys() != imaginary.keys():
        raise ValueError(f"{tag}: real and imaginary parts were printed for different codes")
    return {key: complex(real[key], imaginary[key]) for key in real}


def m1_span():
    start = linearity.RAMP + M1_SETTLE
    return start, start + M1_WINDOW


def m1_tone_deck(header_text, netlist, code):
    """Two tones of COMPARE_DBM each from the source through the gate and source coils, the drain held at VDD."""
    start, stop = m1_span()
    tmax = 1 / FREQ / linearity.STEPS_PER_PERIOD
    # set chgtol as the whole circuit's decks do, because at the default vgs's intercept read 1.2 dB high
    # (ss_hot)
    options = "chgtol=1e-18 method=trap"
    lines = [block("input device, two tones", header_text, netlist, code).replace("method=gear", options),
             f"bs emf 0 v={linearity.wave(emf_amplitude(COMPARE_DBM), M1_TONES)}",
             f"rs emf p1 {SOURCE_OHMS}",
             f"xlg p1 rfin coil l={COIL_GATE}",
             f"xls src 0 coil l={COIL_SOURCE}",
             "vdrn drn 0 {vdd}",
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             ".control", "save v(xcore.gate) v(src) i(vdrn)",
             f"tran {M1_WINDOW / linearity.SAMPLES:.9e} {stop:.9e} {start - 2 * tmax:.9e} {tmax:.9e}",
             "let vgs = v(xcore.gate) - v(src)",
             "let drain = -i(vdrn)",
             "wrdata m1_two_tone.txt vgs drain",
             ".endc", ".end", ""]
    return "\n".join(lines)


def core_deck(header_text, netlist):
    """Input loop of every code: the core with its gate and source coils, the drain held at VDD."""
    lines = [block("input loop", header_text, netlist, 8),
             "vs emf 0 dc 0 ac 1",
             f"rs emf p1 {SOURCE_OHMS}",
             f"xlg p1 rfin coil l={COIL_GATE}",
             f"xls src 0 coil l={COIL_SOURCE}",
             "vdrn drn 0 {vdd}",
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             ".control", "save v(rfin) v(src) v(xcore.gate) i(vs) i(vdrn)"]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", f"ac lin 1 {FREQ} {FREQ}",
                  "let loop = -i(vs)"]
        for tag, vector in (("zin", "v(rfin)/loop"), ("loop", "loop"), ("drain", "i(vdrn)"),
                            ("vgs", "v(xcore.gate)-v(src)")):
            lines += echo_complex(tag, vector, code)
        lines += ["destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def low_level_deck(header_text, netlist, code):
    """A slow tone on RFIN from a stiff source, the drain held at VDD."""
    period = 1 / LOW_FREQ
    step = period / 400
    lines = [block("low-level run", header_text, netlist, code),
             f"vin rfin 0 dc 0 sin(0 {LOW_AMPLITUDE} {LOW_FREQ})",
             f"xls src 0 coil l={COIL_SOURCE}",
             "vdrn drn 0 {vdd}",
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             ".control", "save v(src) v(xcore.gate) i(vdrn)",
             f"tran {step:.6e} {LOW_PERIODS * period:.6e} 0 {step:.6e}",
             "linearize",
             "let vgs = v(xcore.gate) - v(src)",
             "let drain = -i(vdrn)",
             "wrdata low_level.txt vgs drain",
             ".endc", ".end", ""]
    return "\n".join(lines)


def tank_deck(header_text, netlist, code):
    """Admittance at DRN of the core with its coils and the bypass shunt, in high gain and then in bypass,
    and the core's input-referred noise in high gain."""
    lines = [block("drain tank", header_text, netlist, code),
             "vs emf 0 dc 0 ac 0",
             f"rs emf p1 {SOURCE_OHMS} noisy=0",
             f"xlg p1 rfin coil l={COIL_GATE}",
             f"xls src 0 coil l={COIL_SOURCE}",
             f"xld vdd drn coil l={COIL_DRAIN}",
             "iinj 0 drn dc 0 ac 1",
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             BYPASS_LEAF,
             ".control", "save drn",
             "op", "let drain_dc = v(drn)", 'echo "drain_dc $&drain_dc"', "destroy all",
             SHUNT_SWEEP, "wrdata drain_node.txt v(drn)", "destroy all",
             # reset, because the sweep's save list would leave .noise nothing to save
             "reset", "alter iinj acmag=0", "alter vs acmag=1",
             f"noise v(drn) vs lin 1 {FREQ} {FREQ}",
             "setplot noise1", "let density = inoise_spectrum", 'echo "core_input_noise $&density"',
             "destroy all",
             # BYP high, with the same code
             "alterparam byp=1", "reset", "alter iinj acmag=1", "alter vs acmag=0",
             SHUNT_SWEEP, "wrdata drain_node_bypass.txt v(drn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def follower_deck(header_text, netlist, code, drain_dc):
    """Buffer driven at its input with its real loads, the core present for its bias."""
    lines = [block("follower", header_text, netlist, code),
             *QUIET_SOURCE,
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             BYPASS_LEAF,
             f"vfollow follow 0 dc {drain_dc:.6f} ac 1",
             "xbuf follow out vbn vdd 0 vibtrim_buffer",
             *OUT_LOADS,
             ".control", "save out vfollow#branch",
             f"ac lin 1 {FREQ} {FREQ}", "let gain = mag(v(out))", 'echo "follower_gain $&gain"', "destroy all",
             SHUNT_SWEEP, "let input = -i(vfollow)", "wrdata follower_input.txt input",
             ".endc", ".end", ""]
    return "\n".join(lines)


def drain_tone_file(bypass):
    return "drain_tone_bypass.txt" if bypass else "drain_tone.txt"


def drain_tone_deck(header_text, netlist, code, current, bypass=False):
    """A 2.44 GHz current of peak `current` into DRN of the core with its coils, the bypass shunt in either
    mode and the buffer with its loads, then the small-signal impedance at DRN."""
    title = "drain node in bypass, strong signal" if bypass else "drain node, strong signal"
    lines = [block(title, header_text, netlist, code, bypass).replace("method=gear", "method=trap"),
             *QUIET_SOURCE,
             "iinj 0 drn dc 0 ac 1",
             f"binj 0 drn i={linearity.wave(current, (FREQ,))}",
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             BYPASS_LEAF,
             "xbuf drn out vbn vdd 0 vibtrim_buffer",
             *OUT_LOADS,
             ".control", "save drn",
             linearity.tran(linearity.ONE_TONE_WINDOW), f"wrdata {drain_tone_file(bypass)} drn",
             "reset", f"ac lin 1 {FREQ} {FREQ}"]
    lines += echo_complex("drain_impedance", "v(drn)")
    return "\n".join(lines + [".endc", ".end", ""])


def follower_tone_deck(header_text, netlist, code, drain_dc, amplitude):
    """The buffer driven at its input with a 2.44 GHz tone of peak `amplitude` about DRN's DC level, into its
    real loads, then its small-signal gain."""
    lines = [block("follower, strong signal", header_text, netlist, code).replace("method=gear", "method=trap"),
             *QUIET_SOURCE,
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             BYPASS_LEAF,
             "vfollow follow swing dc 0 ac 1",
             f"bfollow swing 0 v={drain_dc:.6f}+{linearity.wave(amplitude, (FREQ,))}",
             "xbuf follow out vbn vdd 0 vibtrim_buffer",
             *OUT_LOADS,
             ".control", "save follow out",
             linearity.tran(linearity.ONE_TONE_WINDOW), "wrdata follower_tone.txt follow out",
             "reset", f"ac lin 1 {FREQ} {FREQ}"]
    lines += echo_complex("follower_small", "v(out)/v(follow)")
    return "\n".join(lines + [".endc", ".end", ""])


def load_model():
    """Control line that loads the compiled model before the netlist is read."""
    if not MODEL_PATH.is_file():
        raise FileNotFoundError(f"{MODEL_PATH} is missing; build it with make model")
    return f"pre_osdi {MODEL_PATH}"


def model_card(name, parameters):
    return f".model {name} {MODEL_NAME} " + " ".join(
        f"{key}={value}" if isinstance(value, int) else f"{key}={value:.9e}" for key, value in parameters.items())


def bypass_card(parameters):
    """The same card in bypass."""
    return dict(parameters, bypass=1)


def bypass_gain_deck(header_text, netlist, code):
    """AC gain at 2.44 GHz of the whole circuit in bypass at one code."""
    lines = [circuit(header_text, netlist, code, bypass=True), ".control", "save out", f"ac lin 1 {FREQ} {FREQ}",
             "let gain = db(v(out))", 'echo "bypass_gain $&gain"']
    return "\n".join(lines + [".endc", ".end", ""])


def model_gain_deck(by_code, bypass_code):
    """The model at every code, and in bypass at `bypass_code`, each with its own source, in one AC run."""
    lines = ["vibtrim model: gain by code"]
    copies = [(f"code{code}", by_code[code]) for code in CODES] + [("bypass", bypass_card(by_code[bypass_code]))]
    for name, parameters in copies:
        lines += [model_card(name, parameters),
                  f"vs_{name} emf_{name} 0 dc 0 ac 2",
                  f"rs_{name} emf_{name} p_{name} {SOURCE_OHMS}",
                  f"n_{name} p_{name} out_{name} {name}"]
    lines += [".control", load_model(), f"ac lin 1 {FREQ} {FREQ}"]
    for code in CODES:
        lines += [f"let gain = db(v(out_code{code}))", f'echo "model_gain {code} $&gain"']
    lines += ["let gain = db(v(out_bypass))", 'echo "model_bypass_gain $&gain"']
    return "\n".join(lines + [".endc", ".end", ""])


def model_noise_deck(parameters):
    lines = ["vibtrim model: noise", model_card("lna", parameters),
             "vs emf 0 dc 0 ac 2", f"rs emf p1 {SOURCE_OHMS} noisy=0", "n1 p1 out lna",
             ".control", load_model(), f"noise v(out) vs lin 1 {FREQ} {FREQ}", "setplot noise1",
             "let density = inoise_spectrum", 'echo "model_input_noise $&density"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def tone_deck(groups, tones, window, name):
    """A copy of the model for each level of each group, driven by `tones` of that available power each.

    groups maps a card's name to its parameters and its levels.
    """
    lines = [f"vibtrim model: {name}"]
    outputs = []
    for card, (parameters, levels_dbm) in groups.items():
        lines.append(model_card(card, parameters))
        for level in levels_dbm:
            index = len(outputs)
            lines += [f"b{index} emf{index} 0 v={linearity.wave(emf_amplitude(level), tones)}",
                      f"rs{index} emf{index} p{index} {SOURCE_OHMS}",
                      f"n{index} p{index} out{index} {card}"]
            outputs.append(f"v(out{index})")
    lines += [".options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=trap",
              ".control", load_model(),
              linearity.tran(window), f"wrdata {name}.txt {' '.join(outputs)}", ".endc", ".end", ""]
    return "\n".join(lines)


def model_tones(folder, groups, tones, window, name, timeout=1800):
    """Complex amplitudes at OUT of each level's run, by group, at the tones and, for two tones, at the
    products."""
    ngspice.run(tone_deck(groups, tones, window, name), folder, name, timeout=timeout)
    count = sum(len(levels) for _, levels in groups.values())
    names = [f"v(out{index})" for index in range(count)]
    time, vectors = ngspice.read_wrdata(folder / f"{name}.txt", names)
    found = []
    for one in names:
        grid, values = linearity.resample(time, vectors[one], *linearity.span(window))
        if len(tones) == 2:
            found.append(twotone.products(grid, values, *tones))
        else:
            found.append(abs(twotone.tone(grid, values, tones[0])))
    by_group = {}
    for card, (_, levels) in groups.items():
        by_group[card], found = found[:len(levels)], found[len(levels):]
    return by_group


def two_tones(folder, groups, timeout=1800):
    """The tones and products at each level of each group, with the mean tone and the mean product."""
    by_group = model_tones(folder, groups, linearity.TONES, linearity.TWO_TONE_WINDOW, "model_two_tone", timeout)
    means = {}
    for card, found in by_group.items():
        fundamental, im3 = (list(values) for values in zip(*map(linearity.mean_products, found)))
        means[card] = found, fundamental, im3
    return means


def one_tone_gains(folder, parameters, levels_dbm, timeout=1800):
    """Gain from half the EMF to OUT at each level of one tone at 2.44 GHz."""
    found = model_tones(folder, {"lna": (parameters, levels_dbm)}, (FREQ,), linearity.ONE_TONE_WINDOW,
                        "model_one_tone", timeout)["lna"]
    return [20 * math.log10(amplitude / (emf_amplitude(level) / 2)) for level, amplitude in zip(levels_dbm, found)]


def drain_cubic(folder, header_text, netlist, code, current, bypass, name):
    """DRN's cubic conductance in either mode from a 2.44 GHz current of peak `current` into it, with DRN's
    phasor."""
    log = ngspice.run(drain_tone_deck(header_text, netlist, code, current, bypass), folder, name, timeout=1800)
    time, vectors = ngspice.read_wrdata(folder / drain_tone_file(bypass), ["drn"])
    voltage, = linearity.phasors(time, vectors["drn"], linearity.ONE_TONE_WINDOW, (FREQ,))
    # a sine of peak I is the phasor -jI
    return fit.drain_cubic(-1j * current, voltage, complex_tagged(log, "drain_impedance")[None]), voltage


def fit_parameters(folder, header_text, netlist, code, gain_db, bypass_gain_db):
    """Every model parameter from the blocks at this corner, the input loop's by code.

    gain_db and bypass_gain_db are the transistors' gains at the code in each mode, which set DRN's
    swing in the strong-signal runs.
    """
    print("low-level run of the input device at 100 MHz", flush=True)
    ngspice.run(low_level_deck(header_text, netlist, code), folder, "low_level", timeout=1800)
    _, vectors = ngspice.read_wrdata(folder / "low_level.txt", ["vgs", "drain"])
    keep = slice(vectors["vgs"].size // LOW_PERIODS, None)
    gm, gm3 = fit.polynomial_gm(vectors["vgs"][keep], vectors["drain"][keep])
    print(f"gm_ms = {gm * 1e3:.3f}")
    print(f"gm3 = {gm3:.5g}")

    # take the cubic's part in quadrature from two tones behind the loop
    print(f"input device behind its loop, two tones of {COMPARE_DBM:.0f} dBm each", flush=True)
    ngspice.run(m1_tone_deck(header_text, netlist, code), folder, "m1_two_tone", timeout=1800)
    time, vectors = ngspice.read_wrdata(folder / "m1_two_tone.txt", ["vgs", "drain"])
    low, high = M1_TONES
    phasors = {}
    for node in ("vgs", "drain"):
        grid, values = linearity.resample(time, vectors[node], *m1_span())
        phasors[node] = [twotone.tone(grid, values, freq) for freq in (low, high, 2 * low - high, 2 * high - low)]
    ratio = fit.cubic_ratio(*phasors["vgs"][:2], *phasors["drain"])
    gm3_quadrature = fit.quadrature_cubic(ratio, gm, gm3)
    print(f"m1_cubic_ratio_re = {ratio.real:.4f}")
    print(f"m1_cubic_ratio_im = {ratio.imag:.4f}")
    print(f"gm3_quadrature = {gm3_quadrature:.5g}")

    print("input loop of every code: core with its coils, drain held", flush=True)
    log = ngspice.run(core_deck(header_text, netlist), folder, "input_loop", timeout=1800)
    loop = {tag: complex_tagged(log, tag) for tag in ("zin", "loop", "drain", "vgs")}
    missing = [one for one in CODES if any(one not in values for values in loop.values())]
    if missing:
        raise ValueError(f"the input loop run lacks codes {missing}")
    zin = np.array([loop["zin"][one] for one in CODES])
    zgs = np.array([loop["vgs"][one] / loop["loop"][one] for one in CODES])
    ctot, r_gs, c_block, r_rest = fit.input_loop(FREQ, zin, zgs, COIL_SOURCE)
    # The model adds gm Ls / Ctot and the source coil's loss itself
    r_source = 2 * math.pi * FREQ * COIL_SOURCE / COIL_Q
    r_block = r_rest - gm * COIL_SOURCE / ctot - r_source
    gm_ac = fit.transconductance(loop["drain"][code], loop["vgs"][code])
    print("ctot by code (fF): " + " ".join(f"{value * 1e15:.2f}" for value in ctot))
    print("gate loss by code (ohm): " + " ".join(f"{value:.2f}" for value in r_gs))
    print("series block by code (pF): " + " ".join(f"{value * 1e12:.3f}" for value in c_block))
    print("series loss by code (ohm): " + " ".join(f"{value:.2f}" for value in r_block))
    print(f"re_zin_ohm = {zin[code].real:.3f}")
    print(f"gm_ac_ms = {gm_ac * 1e3:.3f}")

    print("drain node of the core in both modes, and its input-referred noise", flush=True)
    log = ngspice.run(tank_deck(header_text, netlist, code), folder, "drain_tank", timeout=1800)
    freq, vectors = ngspice.read_wrdata(folder / "drain_node.txt", ["v(drn)"])
    core = 1 / vectors["v(drn)"] - fit.coil_admittance(freq, COIL_DRAIN, COIL_Q, FREQ)
    g_core, c_core, residual_core = fit.shunt(freq, core)
    freq_bypass, vectors = ngspice.read_wrdata(folder / "drain_node_bypass.txt", ["v(drn)"])
    if not np.array_equal(freq, freq_bypass):
        raise ValueError("the drain node's sweeps in the two modes differ in frequency")
    core_bypass = 1 / vectors["v(drn)"] - fit.coil_admittance(freq, COIL_DRAIN, COIL_Q, FREQ)
    r_shunt, c_shunt, residual_shunt = fit.series_shunt(freq, core_bypass - core)
    noise_psd = tagged(log, "core_input_noise")[None] ** 2
    drain_dc = tagged(log, "drain_dc")[None]

    print("follower into the mixer load and the detector", flush=True)
    log = ngspice.run(follower_deck(header_text, netlist, code, drain_dc), folder, "follower", timeout=1800)
    a_follower = tagged(log, "follower_gain")[None]
    freq, vectors = ngspice.read_wrdata(folder / "follower_input.txt", ["input"])
    g_buffer, c_buffer, residual_buffer = fit.shunt(freq, vectors["input"])
    print(f"drain_dc_v = {drain_dc:.4f}")
    print(f"drain_node_ms = {g_core * 1e3:.4f}")
    print(f"drain_node_ff = {c_core * 1e15:.2f}")
    print(f"follower_input_ms = {g_buffer * 1e3:.4f}")
    print(f"follower_input_ff = {c_buffer * 1e15:.2f}")
    print(f"shunt_fit_residual = {max(residual_core, residual_buffer):.4f}")
    print(f"bypass_shunt_ohm = {r_shunt:.3f}")
    print(f"bypass_shunt_pf = {c_shunt * 1e12:.4f}")
    print(f"bypass_shunt_fit_residual = {residual_shunt:.4f}")
    print(f"follower_gain = {a_follower:.4f}")
    print(f"noise_nv = {math.sqrt(noise_psd) * 1e9:.4f}")

    # drain node and follower at DRN's swing with FIT_DBM at the input
    swing = 10 ** (gain_db / 20) / a_follower * emf_amplitude(FIT_DBM) / 2
    tank = g_core + g_buffer + 2j * math.pi * FREQ * (c_core + c_buffer) + fit.coil_admittance(FREQ, COIL_DRAIN, COIL_Q, FREQ)
    current = swing * abs(tank)
    print(f"drain node and follower at {swing * 1e3:.1f} mV on DRN, as with {FIT_DBM:.0f} dBm at the input", flush=True)
    g3_tank, voltage = drain_cubic(folder, header_text, netlist, code, current, False, "drain_tone")
    log = ngspice.run(follower_tone_deck(header_text, netlist, code, drain_dc, swing), folder, "follower_tone",
                      timeout=1800)
    time, vectors = ngspice.read_wrdata(folder / "follower_tone.txt", ["follow", "out"])
    follow, = linearity.phasors(time, vectors["follow"], linearity.ONE_TONE_WINDOW, (FREQ,))
    out, = linearity.phasors(time, vectors["out"], linearity.ONE_TONE_WINDOW, (FREQ,))
    a3_follower = fit.follower_cubic(complex_tagged(log, "follower_small")[None], out / follow, abs(follow),
                                     a_follower)
    print(f"drain_swing_mv = {abs(voltage) * 1e3:.2f}")
    print(f"g3_tank = {g3_tank:.5g}")
    print(f"a3_follower = {a3_follower:.5g}")

    # fit the drain node in bypass at its swing with BYPASS_FIT_DBM at the input
    swing = 10 ** (bypass_gain_db / 20) / a_follower * emf_amplitude(BYPASS_FIT_DBM) / 2
    shunt = 1 / (r_shunt + 1 / (2j * math.pi * FREQ * c_shunt))
    current = swing * abs(tank + shunt)
    print(f"drain node in bypass at {swing * 1e3:.1f} mV on DRN, as with {BYPASS_FIT_DBM:.0f} dBm at the input",
          flush=True)
    g3_bypass, voltage = drain_cubic(folder, header_text, netlist, code, current, True, "bypass_drain_tone")
    print(f"bypass_drain_swing_mv = {abs(voltage) * 1e3:.2f}")
    print(f"g3_bypass = {g3_bypass:.5g}")

    fixed = {"f0": FREQ, "coil_q": COIL_Q, "lg": COIL_GATE, "ls": COIL_SOURCE, "ld": COIL_DRAIN,
             "gm": gm, "gm3": gm3, "gm3_quadrature": gm3_quadrature, "c_tank": c_core + c_buffer,
             "g_tank": g_core + g_buffer, "g3_tank": g3_tank, "a_follower": a_follower, "a3_follower": a3_follower,
             "noise_psd": noise_psd, "bypass": 0, "r_shunt": r_shunt, "c_shunt": c_shunt, "g3_bypass": g3_bypass}
    return [dict(fixed, c_block=c_block[one], r_block=r_block[one], ctot=ctot[one], r_gs=r_gs[one])
            for one in CODES]


def fitted(folder, header_text, netlist):
    """The transistors' gain at every code and in bypass at their code of maximum gain, the model fitted at
    that code, and the model's gains."""
    print("whole circuit at every code", flush=True)
    log = ngspice.run(gain_deck(header_text, netlist), folder, "transistors", timeout=1800)
    gains = readings_by_code(log, "gain")
    code = int(np.argmax(gains))
    print("gain by code: " + " ".join(f"{value:.3f}" for value in gains))
    print(f"code_max_gain = {code}")
    log = ngspice.run(bypass_gain_deck(header_text, netlist, code), folder, "transistors_bypass", timeout=600)
    bypass_gain = tagged(log, "bypass_gain")[None]

    by_code = fit_parameters(folder, header_text, netlist, code, gains[code], bypass_gain)

    print("compiled model at every code and in bypass", flush=True)
    log = ngspice.run(model_gain_deck(by_code, code), folder, "model_gain", timeout=600)
    model_gains = readings_by_code(log, "model_gain")
    model_bypass_gain = tagged(log, "model_bypass_gain")[None]
    print("model gain by code: " + " ".join(f"{value:.3f}" for value in model_gains))
    print(f"model_code_max_gain = {int(np.argmax(model_gains))}")
    return gains, code, by_code, model_gains, (bypass_gain, model_bypass_gain)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = header(os.environ["SIGNOFF_HEADER"])

    gains, code, by_code, model_gains, (bypass_gain, model_bypass_gain) = fitted(folder, header_text, netlist)
    print(f"transistor_gain_db = {gains[code]:.4f}")
    print(f"model_gain_db = {model_gains[code]:.4f}")
    print(f"gain_error_db = {abs(model_gains[code] - gains[code]):.4f}")
    print(f"bypass_transistor_gain_db = {bypass_gain:.4f}")
    print(f"bypass_model_gain_db = {model_bypass_gain:.4f}")
    print(f"bypass_gain_error_db = {abs(model_bypass_gain - bypass_gain):.4f}")

    # model's noise figure, from its white input noise
    trimmed = by_code[code]
    log = ngspice.run(model_noise_deck(trimmed), folder, "model_noise", timeout=600)
    density = tagged(log, "model_input_noise")[None]
    print(f"model_nf_db = {10 * math.log10(1 + density**2 / (4 * rf.BOLTZMANN * rf.T0 * SOURCE_OHMS)):.4f}")

    # two tones on the model, both modes in one run
    print("two tones on the model from " + f"{LEVELS_DBM[0]:.0f} to {LEVELS_DBM[-1]:.0f} dBm each, and in bypass "
          f"from {BYPASS_LEVELS_DBM[0]:.0f} to {BYPASS_LEVELS_DBM[-1]:.0f} dBm", flush=True)
    groups = {"lna": (trimmed, LEVELS_DBM), "lna_bypass": (bypass_card(trimmed), BYPASS_LEVELS_DBM)}
    means = two_tones(folder, groups, timeout=1800)
    found, fundamental, im3 = means["lna"]
    for level, one in zip(LEVELS_DBM, found):
        print(f"{level:.0f} dBm: tones {20 * math.log10(one['low']):.2f} {20 * math.log10(one['high']):.2f} dBV, "
              f"products {20 * math.log10(one['im3_low']):.2f} {20 * math.log10(one['im3_high']):.2f} dBV")
    intercept, levels, spread, slope_fundamental, slope_im3 = twotone.highest_intercept(
        LEVELS_DBM, fundamental, im3, WINDOW_LEVELS)
    print("intercept taken at " + ", ".join(f"{level:.0f}" for level in levels) + " dBm")
    print(f"slope_fundamental = {slope_fundamental:.4f}")
    print(f"slope_im3 = {slope_im3:.4f}")
    print(f"intercept_spread_db = {spread:.4f}")
    print(f"iip3_dbm = {intercept:.4f}")
    model_iip3 = linearity.intercept_dbm(COMPARE_DBM, found[LEVELS_DBM.index(COMPARE_DBM)])
    print(f"iip3_40_dbm = {model_iip3:.4f}")

    # two tones on the transistors at the same code and level
    print(f"two tones on the transistors at {COMPARE_DBM:.0f} dBm each, code {code}", flush=True)
    products = linearity.two_tone(folder, header_text, netlist, code, COMPARE_DBM)["out"]
    transistor_iip3 = linearity.intercept_dbm(COMPARE_DBM, products)
    print(f"transistor_iip3_40_dbm = {transistor_iip3:.4f}")
    print(f"iip3_error_db = {abs(model_iip3 - transistor_iip3):.4f}")

    # compare the bypass intercepts, the model's slopes about the level first
    bypass_found = means["lna_bypass"][0]
    bypass_model_iip3 = linearity.intercept_dbm(COMPARE_DBM, bypass_found[BYPASS_LEVELS_DBM.index(COMPARE_DBM)])
    slope_fundamental, slope_im3 = linearity.slopes(BYPASS_LEVELS_DBM, bypass_found)
    print(f"bypass_model_slope_fundamental = {slope_fundamental:.4f}")
    print(f"bypass_model_slope_im3 = {slope_im3:.4f}")
    print(f"bypass_model_iip3_40_dbm = {bypass_model_iip3:.4f}")
    print(f"two tones on the transistors in bypass at {COMPARE_DBM:.0f} dBm each, code {code}", flush=True)
    products = linearity.two_tone(folder, header_text, netlist, code, COMPARE_DBM, name="bypass_two_tone",
                                  bypass=True)["out"]
    bypass_transistor_iip3 = linearity.intercept_dbm(COMPARE_DBM, products)
    print(f"bypass_transistor_iip3_40_dbm = {bypass_transistor_iip3:.4f}")
    print(f"bypass_iip3_error_db = {abs(bypass_model_iip3 - bypass_transistor_iip3):.4f}")

    # one tone on the model, against its own small-signal gain
    print("one tone on the model from " + f"{P1DB_LEVELS_DBM[0]:.0f} to {P1DB_LEVELS_DBM[-1]:.0f} dBm", flush=True)
    try:
        model_gain = one_tone_gains(folder, trimmed, P1DB_LEVELS_DBM)
    except ngspice.SimulationError:
        # signoff reads the simulator's own failure lines in a bench's output as a failed run, so
        # the reason stays in the run's log
        print("no 1 dB point: the model's one-tone run failed (model_one_tone.log), so the bench prints no "
              "1 dB figures")
        return
    model_p1db = linearity.compression_point(P1DB_LEVELS_DBM, model_gain, model_gains[code])
    if model_p1db is None:
        print(f"no 1 dB point: the model's gain has not fallen 1 dB at {P1DB_LEVELS_DBM[-1]:.0f} dBm, "
              "so the bench prints no 1 dB figures")
        return
    print(f"model_p1db_dbm = {model_p1db:.4f}")

    # one tone on the transistors, 1 dB steps about the model's point
    transistor_p1db = transistor_compression(folder, header_text, netlist, code, model_p1db)
    if transistor_p1db is None:
        print(f"no 1 dB point: the transistors' gain has not fallen 1 dB within {P1DB_RUNS} levels of "
              f"{model_p1db:.1f} dBm, so the bench prints no 1 dB error")
        return
    print(f"transistor_p1db_dbm = {transistor_p1db:.4f}")
    print(f"p1db_error_db = {abs(model_p1db - transistor_p1db):.4f}")


def transistor_compression(folder, header_text, netlist, code, guess_dbm):
    """Input 1 dB point of the transistors from levels 1 dB apart, stepped from `guess_dbm` to the first pair
    that brackets it, or None if P1DB_RUNS levels hold none.

    A starved input device expands instead of compressing, and the other figures of the bench
    must still be printed for it, so no 1 dB point is not an error here.
    """
    measured = {}

    def fall(level):
        gain, small_signal = linearity.one_tone_gain(folder, header_text, netlist, code, level,
                                                     name=f"transistor_one_tone_{-level:.0f}")
        measured[level] = (gain, small_signal)
        print(f"transistors at {level:.0f} dBm: {small_signal - gain:.3f} dB below small signal", flush=True)
        return small_signal - gain

    level = float(round(guess_dbm))
    direction = 1.0 if fall(level) < 1.0 else -1.0
    for _ in range(P1DB_RUNS - 1):
        level += direction * P1DB_STEP_DB
        if (fall(level) >= 1.0) == (direction > 0):
            break
    else:
        return None
    levels = sorted(measured)
    reference = measured[levels[0]][1]
    return linearity.compression_point(levels, [measured[one][0] for one in levels], reference)


if __name__ == "__main__":
    sys.exit(main())
