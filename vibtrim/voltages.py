# Device-voltage bench

import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vibtrim import bench, linearity, ngspice

# Strongest input that the datasheet names for high gain. An on bank switch swings only a few mV
# with the level, and the bit lines hold its gate under the pin, so it peaked 30 mV (ff_hot) and
# 49 mV (ff_cold) under 1.98 V here, the bench's 1 kohm pin drivers included (extracted core).
TONE_DBM = -24.0

# Strongest input that the datasheet names for bypass: the gain step leaves DRN swinging less than
# at -24 dBm in high gain, and the input device compresses behind the input loop from here up.
BYPASS_TONE_DBM = -15.0

# Run length after the tone starts, in RF periods. Over 448 periods at ff_cold and -24 dBm on the
# extracted core, every peak was reached within the first 32, so 64 leave room for slower corners.
SETTLE_PERIODS = 64
WINDOW_PERIODS = 32
STEPS_PER_PERIOD = 64

PIN_OHMS = 1e3

# SkyWater's device details give the 1.8 V FETs' models as valid to 1.95 V across any
# two of gate, drain and source, and to these forward biases of the body junctions.
MODEL_VOLTS = 1.95
FORWARD_LIMIT = {"nfet": 0.3, "pfet": 0.1}

MOSFETS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
PASSIVES = re.compile(r"sky130_fd_pr__(res_high_po(_\d+p\d+)?|cap_mim_m3_[12])$")
FET_TOKEN = re.compile(r"(?i)(?<![\w.])sky130_fd_pr__[np]fet\w*")
GROUND = "0"
TOP_INSTANCE = "xdut"
DRAIN = "drn"
DEPTH = 16


class NetlistError(ValueError):
    """A netlist that the bench cannot read in full."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list
    fet_lines: int = 0


@dataclass(frozen=True)
class Mosfet:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str

    def describe(self):
        return (f"{self.path} ({self.kind}, drain {self.drain}, gate {self.gate}, "
                f"source {self.source}, body {self.body})")


def statements(text, origin="netlist"):
    """Logical lines with comments stripped and continuations joined, each with its first line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{origin} line {number}: continuation with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line).lower()) for number, line in joined]


def parse(text, origin="netlist"):
    """Subcircuits of a netlist by name, with their ports and instances."""
    cells = {}
    current = None
    for number, line in statements(text, origin):
        tokens = line.split()
        where = f"{origin} line {number}"
        head = tokens[0]

        # Read the dot cards
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = tuple(token for token in tokens[2:] if "=" not in token and token != "params:")
            current = Subcircuit(tokens[1], ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if current.name in cells:
                raise NetlistError(f"{where}: subcircuit {current.name} defined twice")
            cells[current.name] = current
            current = None
            continue
        if head in (".param", ".end"):
            continue
        if head.startswith("."):
            raise NetlistError(f"{where}: cannot read the card {head}")
        if current is None:
            raise NetlistError(f"{where}: element {head} outside a subcircuit")

        # Read the elements
        current.fet_lines += len(FET_TOKEN.findall(line))
        if head[0] in "crl":
            if len(tokens) < 4:
                raise NetlistError(f"{where}: cannot read {line!r}")
            continue
        if head[0] != "x":
            raise NetlistError(f"{where}: cannot read the element {head}")
        words = [token for token in tokens[1:] if "=" not in token and token != "params:"]
        if len(words) < 2:
            raise NetlistError(f"{where}: instance {head} has no nodes or no subcircuit")
        current.instances.append(Instance(head, tuple(words[:-1]), words[-1]))

    if current is not None:
        raise NetlistError(f"{origin}: subcircuit {current.name} has no .ends")
    return cells


def merge(*libraries):
    cells = {}
    for library in libraries:
        for name, cell in library.items():
            if name in cells:
                raise NetlistError(f"subcircuit {name} is defined in two netlists")
            cells[name] = cell
    return cells


def top_instance(deck, name=TOP_INSTANCE):
    """The bench's instance of the macro, as an Instance on the bench's own nets."""
    found = [line.split() for _, line in statements(deck, "bench") if line.split()[0] == name]
    if len(found) != 1:
        raise NetlistError(f"the bench has {len(found)} instances named {name}, expected 1")
    words = [token for token in found[0][1:] if "=" not in token]
    return Instance(name, tuple(words[:-1]), words[-1])


def flatten(cells, top):
    """Every nfet_01v8 and pfet_01v8 below `top`, with ngspice's node names, and the count by text."""
    found = []
    counted = 0

    def walk(instance, path, nets, depth):
        nonlocal counted
        if depth > DEPTH:
            raise NetlistError(f"{path}: hierarchy deeper than {DEPTH} levels")
        cell = cells[instance.cell]
        if len(instance.nodes) != len(cell.ports):
            raise NetlistError(f"{path} has {len(instance.nodes)} nodes, {cell.name} has {len(cell.ports)} ports")
        mapping = dict(zip(cell.ports, instance.nodes))
        mapping = {port: net if net == GROUND else nets(net) for port, net in mapping.items()}
        counted += cell.fet_lines

        def local(net):
            if net == GROUND:
                return GROUND
            return mapping.get(net, f"{path}.{net}")

        for child in cell.instances:
            child_path = f"{path}.{child.name}"
            if child.cell in MOSFETS:
                if len(child.nodes) != 4:
                    raise NetlistError(f"{child_path} has {len(child.nodes)} nodes, a MOSFET has 4")
                found.append(Mosfet(child_path, MOSFETS[child.cell], *map(local, child.nodes)))
            elif child.cell in cells:
                walk(child, child_path, local, depth + 1)
            elif not PASSIVES.match(child.cell):
                raise NetlistError(f"{child_path} is an instance of the unknown subcircuit {child.cell}")

    if top.cell not in cells:
        raise NetlistError(f"the top subcircuit {top.cell} is not in the netlists")
    walk(top, top.name, lambda net: net, 0)
    if not found:
        raise NetlistError("no MOSFET was found in the netlists")
    if counted != len(found):
        raise NetlistError(f"the netlists name a FET {counted} times below {top.name}, the walk found {len(found)}")
    return found


def nodes_of(mosfets):
    """Nodes to save, in order of first use, without ground."""
    seen = dict.fromkeys(net for device in mosfets
                         for net in (device.drain, device.gate, device.source, device.body))
    seen.pop(GROUND, None)
    return list(seen)


def pin_drivers(text, ohms=PIN_OHMS):
    """The bench circuit with every trim pin, DETEN and BYP driven through a series resistor."""
    def driver(match):
        name, value = match.group(1), match.group(2)
        return f"v{name} {name}p 0 {value}\nr{name} {name}p {name} {ohms:g}"

    text, count = re.subn(r"(?m)^v(b[0-3]|deten|byp) \1 0 (\S+)$", driver, text)
    if count != 6:
        raise ValueError(f"the bench circuit has {count} pin sources to drive through resistors, expected 6")
    return text


def timing():
    period = 1 / bench.FREQ
    stop = bench.TONE_START + (SETTLE_PERIODS + WINDOW_PERIODS) * period
    return bench.TONE_START, stop, period / STEPS_PER_PERIOD


def deck(header_text, netlist, code, tone_dbm, nodes, bypass=False):
    body = pin_drivers(bench.circuit(header_text, netlist, code, tone_dbm, bypass=bypass))
    start, stop, step = timing()
    lines = [body, ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes),
             f"tran {step:.6e} {stop:.6e} {start:.6e} {step:.6e}",
             "wrdata voltages.txt " + " ".join(nodes), ".endc", ".end", ""]
    return "\n".join(lines)


def voltage(vectors, net, length):
    if net == GROUND:
        return np.zeros(length)
    return vectors[net]


def peaks(mosfets, time, vectors, start):
    """Each device's peak abs(Vgs), abs(Vgd), abs(Vds) and junction forward bias from `start` on."""
    time = np.asarray(time, dtype=float)
    after = time >= start
    if after.sum() < 2:
        raise ValueError(f"fewer than two samples after {start:g} s")
    for net, values in vectors.items():
        if len(values) != len(time):
            raise ValueError(f"{net} has {len(values)} samples for {len(time)} times")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{net} has non-finite samples")
    records = []
    for device in mosfets:
        missing = [net for net in (device.drain, device.gate, device.source, device.body)
                   if net != GROUND and net not in vectors]
        if missing:
            raise ValueError(f"{device.path}: no samples of {', '.join(missing)}")
        drain, gate, source, body = (np.asarray(voltage(vectors, net, len(time)), dtype=float)[after]
                                     for net in (device.drain, device.gate, device.source, device.body))
        records.append({
            "device": device,
            "vgs": float(np.max(np.abs(gate - source))),
            "vgd": float(np.max(np.abs(gate - drain))),
            "vds": float(np.max(np.abs(drain - source))),
            "source_forward": float(np.max(forward_bias(device.kind, body, source))),
            "drain_forward": float(np.max(forward_bias(device.kind, body, drain))),
        })
    return records


def forward_bias(kind, body, diffusion):
    """Forward bias of a diffusion-to-body junction: body above an n diffusion, or a p diffusion above its well."""
    if kind == "nfet":
        return np.asarray(body) - np.asarray(diffusion)
    if kind == "pfet":
        return np.asarray(diffusion) - np.asarray(body)
    raise ValueError(f"no junction rule for {kind}")


def is_forward(kind, bias):
    return bias > FORWARD_LIMIT[kind]


def worst(records, key):
    """The record with the greatest `key`; the first one listed wins a tie."""
    if not records:
        raise ValueError("no devices")
    best = records[0]
    for record in records[1:]:
        if record[key] > best[key]:
            best = record
    return best


def forward_junctions(records):
    """(device, terminal, bias) of every junction past its model's range."""
    found = []
    for record in records:
        device = record["device"]
        for terminal in ("drain", "source"):
            bias = record[f"{terminal}_forward"]
            if is_forward(device.kind, bias):
                found.append((device, terminal, bias))
    return found


def greatest_junction(records):
    """(device, terminal, bias) of the junction with the greatest forward bias."""
    candidates = [(record["device"], terminal, record[f"{terminal}_forward"])
                  for record in records for terminal in ("drain", "source")]
    if not candidates:
        raise ValueError("no devices")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[2] > best[2]:
            best = candidate
    return best


def device_voltage_mv(peak, vdd):
    """Largest peak over the limit of 1.95 V or the supply, whichever is higher, in mV."""
    if not (math.isfinite(peak) and math.isfinite(vdd)):
        raise ValueError(f"peak {peak} and supply {vdd} must be finite")
    return (peak - max(MODEL_VOLTS, vdd)) * 1e3


def write_table(path, records):
    lines = ["device vgs_v vgd_v vds_v drain_forward_v source_forward_v"]
    for record in records:
        lines.append(f"{record['device'].describe()} {record['vgs']:.4f} {record['vgd']:.4f} {record['vds']:.4f} "
                     f"{record['drain_forward']:.4f} {record['source_forward']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    bypass = linearity.mode(argv, "voltages")
    tone_dbm = BYPASS_TONE_DBM if bypass else TONE_DBM
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header_text = bench.header(os.environ["SIGNOFF_HEADER"])

    # Find the MOSFETs
    cells = merge(parse(Path(netlist).read_text(), netlist),
                  parse((bench.ROOT / "netlist" / "vibtrim.spice").read_text(), "netlist/vibtrim.spice"))
    code = bench.held_code(folder, os.environ["SIGNOFF_HEADER"], netlist)
    probe = pin_drivers(bench.circuit(header_text, netlist, code, tone_dbm, bypass=bypass))
    mosfets = flatten(cells, top_instance(probe))
    nodes = nodes_of(mosfets)
    if DRAIN not in nodes:
        nodes.append(DRAIN)
    print(f"mosfets = {len(mosfets)}")
    print(f"{len(mosfets)} MOSFETs on {len(nodes)} nodes, as many as the netlists name; "
          f"{'bypass' if bypass else 'high gain'}, tone {tone_dbm:g} dBm, code {code}")

    # Run the trimmed circuit with the tone on
    ngspice.run(deck(header_text, netlist, code, tone_dbm, nodes, bypass), folder, "voltages", timeout=3600)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU for the held code and the transient: {used.ru_utime + used.ru_stime:.1f} s")
    time, vectors = ngspice.read_wrdata(folder / "voltages.txt", nodes)
    start, stop, _ = timing()
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"the run ends at {time[-1]:.4e} s, short of {stop:.4e} s")

    # Report the peaks
    records = peaks(mosfets, time, vectors, start)
    write_table(folder / "devices.txt", records)
    largest = 0.0
    for key in ("vgs", "vgd", "vds"):
        record = worst(records, key)
        largest = max(largest, record[key])
        print(f"{key} peak {record[key]:.4f} V at {record['device'].describe()}")
        print(f"{key}_peak_v = {record[key]:.5g}")
    print(f"drn_peak_v = {float(np.max(vectors[DRAIN][time >= start])):.5g}")
    print(f"device_voltage_mv = {device_voltage_mv(largest, vdd):.4g}")

    # Report the junctions
    device, terminal, bias = greatest_junction(records)
    print(f"greatest forward bias {bias * 1e3:.1f} mV at the {terminal} of {device.describe()}")
    print(f"junction_forward_mv = {bias * 1e3:.4g}")
    forward = forward_junctions(records)
    for device, terminal, bias in forward:
        print(f"forward-biased {terminal} junction, {bias * 1e3:.1f} mV: {device.describe()}")
    print(f"forward_junctions = {len(forward)}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
