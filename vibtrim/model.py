# Model bench

# The blocks are simulated at the corner, the model's parameters are taken from
# them, and the compiled model is then compared with the whole circuit.

import math
import os
import sys
from pathlib import Path

import numpy as np

from vibtrim import fit, ngspice, rf, twotone
from vibtrim.bench import (CODES, COIL_DRAIN, COIL_GATE, COIL_Q, COIL_SOURCE, FREQ, ROOT, SOURCE_OHMS,
                           TESTER_LOAD, emf_amplitude, gain_deck, header, readings_by_code, supplies, tagged)

MODEL_NAME = "vibtrim_lna"
MODEL_PATH = ROOT / "build" / "model" / "vibtrim.osdi"

# Low-level run of the input device: a slow tone, so the drain current follows the gate
LOW_FREQ = 100e6
LOW_AMPLITUDE = 50e-3
LOW_PERIODS = 3

# Sweep for the shunt fits of the drain node and the follower's input
SHUNT_FREQS = np.linspace(2.2e9, 2.7e9, 11)
SHUNT_SWEEP = f"ac lin {len(SHUNT_FREQS)} {SHUNT_FREQS[0]:.6e} {SHUNT_FREQS[-1]:.6e}"

# Two tones about 2.44 GHz, each a whole number of periods in the window
TONES = (2.435e9, 2.445e9)
WINDOW = 200e-9
SETTLE = 20e-9
SAMPLES = 32768
# Tone levels per tone. The intercept is taken on the three highest levels in a row at which
# the slopes are 1 and 3, so a part that compresses or expands early is read lower down.
LEVELS_DBM = (-70.0, -65.0, -60.0, -55.0, -50.0, -45.0, -40.0, -35.0, -30.0)
WINDOW_LEVELS = 3


def block(title, header_text, netlist, code):
    return f"""vibtrim model bench: {title}
{header_text}
.include {netlist}
.include {ROOT}/netlist/coil.spice
.include {ROOT}/netlist/mixer_load.spice
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.param code={code}
.param deten=0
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
    """Admittance at DRN of the core with its coils, and the core's input-referred noise."""
    lines = [block("drain tank", header_text, netlist, code),
             "vs emf 0 dc 0 ac 0",
             f"rs emf p1 {SOURCE_OHMS} noisy=0",
             f"xlg p1 rfin coil l={COIL_GATE}",
             f"xls src 0 coil l={COIL_SOURCE}",
             f"xld vdd drn coil l={COIL_DRAIN}",
             "iinj 0 drn dc 0 ac 1",
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             ".control", "save drn",
             "op", "let drain_dc = v(drn)", 'echo "drain_dc $&drain_dc"', "destroy all",
             SHUNT_SWEEP, "wrdata drain_node.txt v(drn)", "destroy all",
             # reset, because the sweep's save list would leave .noise nothing to save
             "reset", "alter iinj acmag=0", "alter vs acmag=1",
             f"noise v(drn) vs lin 1 {FREQ} {FREQ}",
             "setplot noise1", "let density = inoise_spectrum", 'echo "core_input_noise $&density"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def follower_deck(header_text, netlist, code, drain_dc):
    """Buffer driven at its input with its real loads, the core present for its bias."""
    lines = [block("follower", header_text, netlist, code),
             "vs emf 0 dc 0 ac 0",
             f"rs emf p1 {SOURCE_OHMS}",
             f"xlg p1 rfin coil l={COIL_GATE}",
             f"xls src 0 coil l={COIL_SOURCE}",
             f"xld vdd drn coil l={COIL_DRAIN}",
             "xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core",
             f"vfollow follow 0 dc {drain_dc:.6f} ac 1",
             "xbuf follow out vbn vdd 0 vibtrim_buffer",
             "xdet out detp detn deten vdd 0 vibtrim_detector",
             "xload out 0 mixer_load",
             f"cdetp detp 0 {TESTER_LOAD}",
             f"cdetn detn 0 {TESTER_LOAD}",
             ".control", "save out vfollow#branch",
             f"ac lin 1 {FREQ} {FREQ}", "let gain = mag(v(out))", 'echo "follower_gain $&gain"', "destroy all",
             SHUNT_SWEEP, "let input = -i(vfollow)", "wrdata follower_input.txt input",
             ".endc", ".end", ""]
    return "\n".join(lines)


def load_model():
    """Control line that loads the compiled model before the netlist is read."""
    if not MODEL_PATH.is_file():
        raise FileNotFoundError(f"{MODEL_PATH} is missing; build it with make model")
    return f"pre_osdi {MODEL_PATH}"


def model_card(name, parameters):
    return f".model {name} {MODEL_NAME} " + " ".join(f"{key}={value:.9e}" for key, value in parameters.items())


def model_gain_deck(by_code):
    """The model at every code, each with its own source, in one AC run."""
    lines = ["vibtrim model: gain by code"]
    for code in CODES:
        lines += [model_card(f"code{code}", by_code[code]),
                  f"vs{code} emf{code} 0 dc 0 ac 2",
                  f"rs{code} emf{code} p{code} {SOURCE_OHMS}",
                  f"n{code} p{code} out{code} code{code}"]
    lines += [".control", load_model(), f"ac lin 1 {FREQ} {FREQ}"]
    for code in CODES:
        lines += [f"let gain = db(v(out{code}))", f'echo "model_gain {code} $&gain"']
    return "\n".join(lines + [".endc", ".end", ""])


def model_noise_deck(parameters):
    lines = ["vibtrim model: noise", model_card("lna", parameters),
             "vs emf 0 dc 0 ac 2", f"rs emf p1 {SOURCE_OHMS} noisy=0", "n1 p1 out lna",
             ".control", load_model(), f"noise v(out) vs lin 1 {FREQ} {FREQ}", "setplot noise1",
             "let density = inoise_spectrum", 'echo "model_input_noise $&density"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def two_tone_deck(parameters, levels_dbm=LEVELS_DBM):
    """Two equal tones at each level, a copy of the model for each level."""
    step = WINDOW / SAMPLES
    stop = SETTLE + WINDOW
    lines = ["vibtrim model: two tones", model_card("lna", parameters)]
    for index, level in enumerate(levels_dbm):
        emf = emf_amplitude(level)
        lines += [f"va{index} emf{index} mid{index} dc 0 sin(0 {emf:.9e} {TONES[0]})",
                  f"vb{index} mid{index} 0 dc 0 sin(0 {emf:.9e} {TONES[1]})",
                  f"rs{index} emf{index} p{index} {SOURCE_OHMS}",
                  f"n{index} p{index} out{index} lna"]
    outputs = " ".join(f"v(out{index})" for index in range(len(levels_dbm)))
    lines += [".options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear",
              ".control", load_model(), f"tran {step:.9e} {stop:.9e} {SETTLE:.9e} {step / 4:.9e}",
              "linearize", f"wrdata two_tone.txt {outputs}", ".endc", ".end", ""]
    return "\n".join(lines)


def two_tones(folder, parameters, levels_dbm, timeout):
    """The tones and products at each level, with the mean tone and the mean product."""
    ngspice.run(two_tone_deck(parameters, levels_dbm), folder, "two_tone", timeout=timeout)
    names = [f"v(out{index})" for index in range(len(levels_dbm))]
    time, vectors = ngspice.read_wrdata(folder / "two_tone.txt", names)
    keep = slice(-SAMPLES, None)
    found = [twotone.products(time[keep], vectors[name][keep], *TONES) for name in names]
    fundamental = [(one["low"] + one["high"]) / 2 for one in found]
    im3 = [(one["im3_low"] + one["im3_high"]) / 2 for one in found]
    return found, fundamental, im3


def fit_parameters(folder, header_text, netlist, code):
    """Every model parameter from the blocks at this corner, the input loop's by code."""
    print("low-level run of the input device at 100 MHz", flush=True)
    ngspice.run(low_level_deck(header_text, netlist, code), folder, "low_level", timeout=1800)
    _, vectors = ngspice.read_wrdata(folder / "low_level.txt", ["vgs", "drain"])
    keep = slice(vectors["vgs"].size // LOW_PERIODS, None)
    gm, gm3 = fit.polynomial_gm(vectors["vgs"][keep], vectors["drain"][keep])
    print(f"gm_ms = {gm * 1e3:.3f}")
    print(f"gm3 = {gm3:.5g}")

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

    print("drain node of the core, and its input-referred noise", flush=True)
    log = ngspice.run(tank_deck(header_text, netlist, code), folder, "drain_tank", timeout=1800)
    freq, vectors = ngspice.read_wrdata(folder / "drain_node.txt", ["v(drn)"])
    core = 1 / vectors["v(drn)"] - fit.coil_admittance(freq, COIL_DRAIN, COIL_Q, FREQ)
    g_core, c_core, residual_core = fit.shunt(freq, core)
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
    print(f"follower_gain = {a_follower:.4f}")
    print(f"noise_nv = {math.sqrt(noise_psd) * 1e9:.4f}")

    fixed = {"f0": FREQ, "coil_q": COIL_Q, "lg": COIL_GATE, "ls": COIL_SOURCE, "ld": COIL_DRAIN,
             "gm": gm, "gm3": gm3, "c_tank": c_core + c_buffer, "g_tank": g_core + g_buffer,
             "a_follower": a_follower, "noise_psd": noise_psd}
    return [dict(fixed, c_block=c_block[one], r_block=r_block[one], ctot=ctot[one], r_gs=r_gs[one])
            for one in CODES]


def fitted(folder, header_text, netlist):
    """The transistors' gain at every code, the model fitted at their code of maximum gain, and its gain."""
    print("whole circuit at every code", flush=True)
    log = ngspice.run(gain_deck(header_text, netlist), folder, "transistors", timeout=1800)
    gains = readings_by_code(log, "gain")
    code = int(np.argmax(gains))
    print("gain by code: " + " ".join(f"{value:.3f}" for value in gains))
    print(f"code_max_gain = {code}")

    by_code = fit_parameters(folder, header_text, netlist, code)

    print("compiled model at every code", flush=True)
    log = ngspice.run(model_gain_deck(by_code), folder, "model_gain", timeout=600)
    model_gains = readings_by_code(log, "model_gain")
    print("model gain by code: " + " ".join(f"{value:.3f}" for value in model_gains))
    print(f"model_code_max_gain = {int(np.argmax(model_gains))}")
    return gains, code, by_code, model_gains


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = header(os.environ["SIGNOFF_HEADER"])

    gains, code, by_code, model_gains = fitted(folder, header_text, netlist)
    print(f"transistor_gain_db = {gains[code]:.4f}")
    print(f"model_gain_db = {model_gains[code]:.4f}")
    print(f"gain_error_db = {abs(model_gains[code] - gains[code]):.4f}")

    # model's noise figure, from its white input noise
    trimmed = by_code[code]
    log = ngspice.run(model_noise_deck(trimmed), folder, "model_noise", timeout=600)
    density = tagged(log, "model_input_noise")[None]
    print(f"model_nf_db = {10 * math.log10(1 + density**2 / (4 * rf.BOLTZMANN * rf.T0 * SOURCE_OHMS)):.4f}")

    # two tones on the model
    print("two tones on the model from " + f"{LEVELS_DBM[0]:.0f} to {LEVELS_DBM[-1]:.0f} dBm each", flush=True)
    found, fundamental, im3 = two_tones(folder, trimmed, LEVELS_DBM, timeout=1800)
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


if __name__ == "__main__":
    sys.exit(main())
