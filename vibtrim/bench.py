# Command bench helpers

import math
import re
from pathlib import Path

from vibtrim import ngspice, trim

ROOT = Path(__file__).resolve().parent.parent
FREQ = 2.44e9
TONE_DBM = -30.0
SOURCE_OHMS = 50.0
PRODUCTION_TEMP = 27.0
PRODUCTION_VDD = 1.8
CODES = range(16)

# Tester timing, in seconds from the tone's start
TONE_START = 1e-9
READ_DELAY = 30e-9
READ_PERIODS = 8

# Gain error that a reading may carry, a third of the step between codes near the peak
BUDGET_DB = 0.003

COIL_GATE = 16.5e-9
COIL_SOURCE = 0.05e-9
COIL_DRAIN = 6e-9
# Quality factor of every coil at 2.44 GHz, the default of netlist/coil.spice
COIL_Q = 8

# Tester's input on each detector output, pad and probe
TESTER_LOAD = 2e-12


def emf_amplitude(dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source that delivers `dbm` into a matched load."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return 2 * math.sqrt(2 * ohms * watts)


def header(path, temp=None, vdd=None):
    """The corner's header, optionally at another temperature and supply."""
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise ValueError(f"header {path} has {count} .temp lines, expected 1")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise ValueError(f"header {path} has {count} vdd parameters, expected 1")
    return text


def supplies():
    """Supply, reference current and the trim pins, driven from the parameter code."""
    return """vdd vdd 0 {vdd}
iref vdd iref 100u
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vdeten deten 0 {vdd*deten}
vbyp byp 0 {vdd*byp}"""


def circuit(header_text, netlist, code, tone_dbm=TONE_DBM, coil_q=COIL_Q, ground_return=0.0, detector=False,
            method="gear", bypass=False):
    """Deck body shared by every analysis: same devices in the same order, so a mismatch draw repeats.

    coil_q is the quality factor of all three coils, and ground_return the inductance of a ground
    return in series with Ls, drawn as a larger source coil of the same Q.
    """
    emf = emf_amplitude(tone_dbm)
    if not coil_q > 0 or not ground_return >= 0:
        raise ValueError(f"coil Q {coil_q} must be positive and ground return {ground_return} H not negative")
    return f"""vibtrim command bench
{header_text}
.include {netlist}
.include {ROOT}/netlist/vibtrim.spice
.include {ROOT}/netlist/coil.spice
.include {ROOT}/netlist/mixer_load.spice
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-18 method={method}
.param code={code}
.param deten={int(detector)}
.param byp={int(bypass)}
.param tone_emf={emf}
.param port2_ohms=1e12

{supplies()}

vs emf 0 dc 0 ac 2 sin(0 {{tone_emf}} {FREQ} {TONE_START})
rs emf p1 {SOURCE_OHMS}
xlg p1 rfin coil l={COIL_GATE} q={coil_q:g}
xls src 0 coil l={COIL_SOURCE + ground_return:.6g} q={coil_q:g}
xld vdd drn coil l={COIL_DRAIN} q={coil_q:g}

xdut rfin src drn out detp detn b3 b2 b1 b0 iref deten byp vdd 0 vibtrim
xload out 0 mixer_load
cdetp detp 0 {TESTER_LOAD}
cdetn detn 0 {TESTER_LOAD}
vp2 emf2 0 dc 0 ac 0
rp2 emf2 out {{port2_ohms}}
"""


def set_reltol(text, reltol):
    """The bench circuit with its one .options line's reltol set to `reltol`."""
    text, count = re.subn(r"(?m)^(\.options .*\breltol=)\S+", rf"\g<1>{reltol:g}", text)
    if count != 1:
        raise ValueError("the bench circuit has no reltol option to set")
    return text


def gain_deck(header_text, netlist):
    """AC gain at 2.44 GHz of every code, the whole circuit as the trimmed bench has it."""
    lines = [circuit(header_text, netlist, 8), ".control", "save out"]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", f"ac lin 1 {FREQ} {FREQ}",
                  "let gain = db(v(out))", f'echo "gain {code} $&gain"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def held_code(folder, header_path, netlist):
    """The code that the trim search holds, taken here from AC gain at the production test's conditions.

    The search keeps the first maximum of the detector's reading from code 15 down, and the
    reading goes with the square of OUT's amplitude, so the first maximum of AC gain at the same
    temperature and supply is that code without the search's sixteen transients.
    """
    production = header(header_path, PRODUCTION_TEMP, PRODUCTION_VDD)
    log = ngspice.run(gain_deck(production, netlist), folder, "held_code", timeout=600)
    gains = readings_by_code(log, "gain")
    code = trim.first_maximum(gains)
    print(f"held_code = {code}")
    return code


def tagged(log, tag):
    """Values echoed as 'tag key value' or 'tag value'."""
    found = {}
    for match in re.finditer(rf"(?m)^{tag}(?: (\d+))? (\S+)\s*$", log):
        key = int(match.group(1)) if match.group(1) else None
        found[key] = float(match.group(2))
    if not found:
        raise ValueError(f"the simulation printed no '{tag}' lines")
    return found


def readings_by_code(log, tag, codes=CODES):
    """Values echoed under `tag` for each of `codes`, in that order."""
    found = tagged(log, tag)
    missing = [code for code in codes if code not in found]
    if missing:
        raise ValueError(f"no {tag} for codes {missing}")
    return [found[code] for code in codes]


def reading_budget(readings, code):
    """One third of the reading step between the first and second codes beside the peak, on the flatter side."""
    steps = [readings[code + 1] - readings[code + 2] if code + 2 < len(readings) else math.inf,
             readings[code - 1] - readings[code - 2] if code >= 2 else math.inf]
    return min(steps) / 3


def gain_budget(reading, budget_db=BUDGET_DB):
    """Reading change for `budget_db` of gain, as the reading goes with the square of the amplitude."""
    return reading * (10 ** (2 * budget_db / 20) - 1)
