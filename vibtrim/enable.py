# Detector enable bench

import os
import re
import sys
from pathlib import Path

from vibtrim import bench, codestep, ngspice

CODE = 8
ENABLE_AT = 10e-9
EDGE = 100e-12
PIN_OHMS = 1e3
WAITS = (50e-9, 75e-9, 100e-9, 125e-9, 150e-9, 175e-9, 200e-9, 250e-9, 300e-9, 400e-9)

# Both detectors share every time step, so the step history cancels in their difference and
# the looser tolerance costs the comparison a few microvolts against a budget of about 70 uV.
RELTOL = 1e-4


def enable_circuit(header_text, netlist, rise_at):
    """The bench circuit with DETEN rising at `rise_at`, and a second detector on OUT that is on from the start."""
    text = bench.circuit(header_text, netlist, CODE, detector=True)
    driver = (f"vdeten detenp 0 pwl(0 0 {rise_at:.6e} 0 {rise_at + EDGE:.6e} {{vdd}})\n"
              f"rdeten detenp deten {PIN_OHMS}")
    text, count = re.subn(r"(?m)^vdeten deten 0 .*$", driver, text)
    if count != 1:
        raise ValueError("the bench circuit has no DETEN source to replace")
    text = bench.set_reltol(text, RELTOL)

    # Add the reference detector, loaded and driven like the first
    return text + f"""
vdeten_fresh detenp_fresh 0 {{vdd}}
rdeten_fresh detenp_fresh deten_fresh {PIN_OHMS}
xfresh out detp_fresh detn_fresh deten_fresh vdd 0 vibtrim_detector
cdetp_fresh detp_fresh 0 {bench.TESTER_LOAD}
cdetn_fresh detn_fresh 0 {bench.TESTER_LOAD}
"""


def enable_deck(header_text, netlist, rise_at=ENABLE_AT):
    period = 1 / bench.FREQ
    window = bench.READ_PERIODS * period
    stop = rise_at + max(WAITS) + window
    tmax = period / 64
    lines = [enable_circuit(header_text, netlist, rise_at), ".control",
             "save detp detn detp_fresh detn_fresh",
             f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}",
             "let det = v(detp) - v(detn)",
             "let det_fresh = v(detp_fresh) - v(detn_fresh)"]
    for index, wait in enumerate(WAITS):
        begin = rise_at + wait
        lines += [f"meas tran enabled{index} avg det from={begin:.6e} to={begin + window:.6e}",
                  f"meas tran fresh{index} avg det_fresh from={begin:.6e} to={begin + window:.6e}",
                  f'echo "enabled {index} $&enabled{index}"',
                  f'echo "fresh {index} $&fresh{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def readings(log, tag):
    """The readings under `tag` at each wait, in the order of WAITS."""
    found = bench.tagged(log, tag)
    missing = [index for index in range(len(WAITS)) if index not in found]
    if missing:
        raise ValueError(f"no {tag} reading at waits {[WAITS[index] for index in missing]}")
    return [found[index] for index in range(len(WAITS))]


def errors_and_budget(enabled, fresh):
    """Each wait's error against the fresh detector, and the budget from the fresh detector's first reading."""
    if len(enabled) != len(fresh) or not fresh:
        raise ValueError("one reading of each detector is needed at each wait")
    if not fresh[0] > 0:
        raise ValueError(f"the fresh reading {fresh[0]} V shows no detector step")
    errors = [abs(after - before) for after, before in zip(enabled, fresh)]
    return errors, bench.gain_budget(fresh[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = bench.header(os.environ["SIGNOFF_HEADER"])

    # Run both detectors with the tone on
    print(f"DETEN rising at {ENABLE_AT * 1e9:.0f} ns beside a detector on from the start", flush=True)
    log = ngspice.run(enable_deck(header_text, netlist), folder, "enable", timeout=1800)
    enabled = readings(log, "enabled")
    fresh = readings(log, "fresh")

    # Compare the readings at each wait
    errors, budget = errors_and_budget(enabled, fresh)
    print(f"fresh_reading_mv = {fresh[0] * 1e3:.3f}")
    print(f"budget_uv = {budget * 1e6:.1f}")
    for wait, error in zip(WAITS, errors):
        print(f"error_{wait * 1e9:.0f}ns_uv = {error * 1e6:.1f}")
    try:
        wait = codestep.shortest_wait(WAITS, errors, budget)
    except RuntimeError as error:
        raise RuntimeError(f"the reading is not within its budget {max(WAITS) * 1e9:.0f} ns after DETEN rises") from error
    print(f"detector_enable_ns = {wait * 1e9:.0f}")


if __name__ == "__main__":
    sys.exit(main())
