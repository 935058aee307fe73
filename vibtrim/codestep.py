# Code-step bench

import os
import re
import sys
from pathlib import Path

from vibtrim import bench, ngspice

STEPS = ((3, 4), (7, 8), (8, 7), (11, 12))
STEP_AT = 40e-9
EDGE = 100e-12
PIN_OHMS = 1e3
WAITS = (10e-9, 20e-9, 30e-9, 50e-9, 80e-9)


def shortest_wait(waits, errors, budget):
    """Shortest wait after which every later reading stays within the budget."""
    if len(waits) != len(errors) or not waits:
        raise ValueError("one error is needed for each wait")
    settled = [wait for index, wait in enumerate(waits) if all(error < budget for error in errors[index:])]
    if not settled:
        raise RuntimeError(f"not settled {max(waits) * 1e9:.0f} ns after the code change")
    return settled[0]


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def step_circuit(header_text, netlist, start, end):
    """The bench circuit with pin drivers that move the code from `start` to `end` at STEP_AT."""
    text = bench.circuit(header_text, netlist, start, detector=True)
    drivers = []
    for name, before, after in zip(("b3", "b2", "b1", "b0"), bits(start), bits(end)):
        drivers += [
            f"v{name} {name}p 0 pwl(0 {{vdd*{before}}} {STEP_AT:.6e} {{vdd*{before}}} "
            f"{STEP_AT + EDGE:.6e} {{vdd*{after}}})",
            f"r{name} {name}p {name} {PIN_OHMS}",
        ]
    text, count = re.subn(r"(?m)^vb3 .*\n^vb2 .*\n^vb1 .*\n^vb0 .*$", "\n".join(drivers), text)
    if count != 1:
        raise ValueError("the bench circuit has no trim pin sources to replace")
    return text


def step_deck(header_text, netlist, start, end):
    period = 1 / bench.FREQ
    window = bench.READ_PERIODS * period
    stop = STEP_AT + max(WAITS) + window
    tmax = period / 64
    lines = [step_circuit(header_text, netlist, start, end), ".control", "save detp detn",
             f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}", "let det = v(detp) - v(detn)"]
    for index, wait in enumerate(WAITS):
        begin = STEP_AT + wait
        lines += [f"meas tran after{index} avg det from={begin:.6e} to={begin + window:.6e}",
                  f'echo "after {index} $&after{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = bench.header(os.environ["SIGNOFF_HEADER"])

    worst_wait = 0.0
    for start, end in STEPS:
        # read a fresh start and the step at the same times, so the gate's slow settling after
        # the tone starts is common to both and only the code change shows
        log = ngspice.run(step_deck(header_text, netlist, end, end), folder, f"fresh_{end}", timeout=1800)
        fresh = bench.tagged(log, "after")
        log = ngspice.run(step_deck(header_text, netlist, start, end), folder, f"step_{start}_{end}", timeout=1800)
        after = bench.tagged(log, "after")
        budget = bench.gain_budget(fresh[0])
        errors = [abs(after[index] - fresh[index]) for index in range(len(WAITS))]
        for wait, error in zip(WAITS, errors):
            print(f"step {start} to {end}, wait {wait * 1e9:.0f} ns: {error * 1e6:.1f} uV (budget {budget * 1e6:.1f} uV)")
        wait = shortest_wait(WAITS, errors, budget)
        print(f"wait_{start}_{end}_ns = {wait * 1e9:.0f}")
        worst_wait = max(worst_wait, wait)
    print(f"wait_ns = {worst_wait * 1e9:.0f}")


if __name__ == "__main__":
    sys.exit(main())
