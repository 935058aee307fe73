# Mode-change bench

# The trimmed circuit at the held code with a -30 dBm tone on. BYP rises, through 1 kohm with a
# 100 ps edge, and falls again a segment later; OUT's amplitude is read one RF period at a time.

import math
import re
import sys

import numpy as np

from vibtrim import linearity, ngspice, twotone
from vibtrim.bench import FREQ, circuit, emf_amplitude, set_reltol
from vibtrim.trimmed import children_cpu

TONE_DBM = -30.0
PIN_OHMS = 1e3
EDGE = 100e-12
RISE_AT = 30e-9
SEGMENT = 120e-9
FALL_AT = RISE_AT + SEGMENT
STOP = FALL_AT + SEGMENT

# Gear steps of at most 1/32 of a period, and reltol 1e-4. At typical on the extracted core, a run
# at 1/64 and the command benches' reltol 1e-5 read 3.0 and 2.6 ns, against 3.2 and 2.5 ns here,
# and OUT's amplitudes within 0.02 dB, at a third of the cost.
STEPS_PER_PERIOD = 32
SAMPLES_PER_PERIOD = 32
WINDOW_PERIODS = 2

RELTOL = 1e-4

# The shunt switch's drain, which a divider holds at half the supply in high gain
SHUNT_DRAIN = "xdut.xbyp.sw"

# OUT's final amplitude is the mean over the last part of each segment
FINAL_SPAN = 20e-9
SETTLED_DB = 0.5


def switch_circuit(header_text, netlist, code):
    """The bench circuit with BYP driven through PIN_OHMS, rising at RISE_AT and falling at FALL_AT, and a
    tone raised over linearity's ramp."""
    text = linearity.tone_sources(circuit(header_text, netlist, code, TONE_DBM), (FREQ,), emf_amplitude(TONE_DBM))
    driver = (f"vbyp bypp 0 pwl(0 0 {RISE_AT:.6e} 0 {RISE_AT + EDGE:.6e} {{vdd}} "
              f"{FALL_AT:.6e} {{vdd}} {FALL_AT + EDGE:.6e} 0)\n"
              f"rbyp bypp byp {PIN_OHMS:g}")
    text, count = re.subn(r"(?m)^vbyp byp 0 .*$", driver, text)
    if count != 1:
        raise ValueError("the bench circuit has no BYP source to replace")
    return set_reltol(text, RELTOL)


def switch_deck(header_text, netlist, code):
    tmax = 1 / FREQ / STEPS_PER_PERIOD
    lines = [switch_circuit(header_text, netlist, code), ".control", f"save out {SHUNT_DRAIN}",
             f"tran {tmax:.6e} {STOP:.6e} 0 {tmax:.6e}", f"wrdata switch.txt out {SHUNT_DRAIN}", ".endc", ".end", ""]
    return "\n".join(lines)


def amplitudes(time, values):
    """OUT's amplitude over windows of WINDOW_PERIODS periods, one period apart, with each window's start."""
    period = 1 / FREQ
    count = int(math.floor((time[-1] - time[0]) * FREQ)) * SAMPLES_PER_PERIOD
    grid, even = linearity.resample(time, values, time[0], time[0] + count / SAMPLES_PER_PERIOD * period,
                                    count=count)
    width = WINDOW_PERIODS * SAMPLES_PER_PERIOD
    starts, found = [], []
    for first in range(0, count - width + 1, SAMPLES_PER_PERIOD):
        starts.append(grid[first])
        found.append(abs(twotone.tone(grid[first:first + width], even[first:first + width], FREQ)))
    return np.array(starts), np.array(found)


def settling(starts, amplitude, edge, end):
    """Time from `edge` to the end of the first window after which every window up to `end` stays within
    SETTLED_DB of the final amplitude, with the final amplitude and the amplitude just before the edge."""
    window = WINDOW_PERIODS / FREQ
    inside = (starts >= edge) & (starts + window <= end)
    final_part = inside & (starts >= end - FINAL_SPAN)
    before = (starts + window <= edge) & (starts >= edge - FINAL_SPAN)
    if not (final_part.any() and before.any()):
        raise ValueError("the run does not cover the windows before the edge and at the segment's end")
    final = float(np.mean(amplitude[final_part]))
    error = np.abs(20 * np.log10(amplitude / final))
    times, errors = starts[inside], error[inside]
    outside = np.flatnonzero(errors > SETTLED_DB)
    if outside.size and times[outside[-1]] >= end - FINAL_SPAN - window:
        raise RuntimeError(f"OUT is not within {SETTLED_DB} dB of its final amplitude {(end - edge) * 1e9:.0f} ns "
                           "after the edge")
    settled = times[0] if not outside.size else times[outside[-1] + 1]
    return settled + window - edge, final, float(np.mean(amplitude[before]))


def main():
    folder, netlist, header_text, code = linearity.held_circuit()
    print(f"code {code}, {TONE_DBM:.0f} dBm tone; BYP rises at {RISE_AT * 1e9:.0f} ns and falls at "
          f"{FALL_AT * 1e9:.0f} ns, a {EDGE * 1e12:.0f} ps edge through {PIN_OHMS / 1e3:g} kohm", flush=True)
    ngspice.run(switch_deck(header_text, netlist, code), folder, "switch", timeout=3600)
    time, vectors = ngspice.read_wrdata(folder / "switch.txt", ["out", SHUNT_DRAIN])
    if time[-1] < STOP * (1 - 1e-6):
        raise ngspice.SimulationError(f"the run ends at {time[-1]:.4e} s, short of {STOP:.4e} s")
    starts, amplitude = amplitudes(time, vectors["out"])

    # Each direction against its own final amplitude
    longest = 0.0
    for name, edge, end in (("to_bypass", RISE_AT, FALL_AT), ("to_high_gain", FALL_AT, STOP)):
        settled, final, before = settling(starts, amplitude, edge, end)
        longest = max(longest, settled)
        print(f"{name}: OUT {1e3 * before:.2f} mV before the edge, {1e3 * final:.2f} mV after, "
              f"a change of {20 * math.log10(before / final):.2f} dB")
        print(f"{name}_ns = {settled * 1e9:.2f}")
    print(f"switch_ns = {longest * 1e9:.2f}")

    # The shunt's DC block recharges slowly after BYP falls
    period = 1 / FREQ
    for label, at in (("before BYP rises", RISE_AT), ("as BYP falls", FALL_AT), ("at the end", STOP)):
        chosen = (time >= at - period) & (time <= at)
        mean = np.trapezoid(vectors[SHUNT_DRAIN][chosen], time[chosen]) / np.ptp(time[chosen])
        print(f"switch drain {label}: {mean:.3f} V, mean over a period")
    print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    sys.exit(main())
