# Input loop centre study

import argparse
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)


@dataclasses.dataclass
class Loop:
    """Element values of the input loop; capacitances in F, inductances in H.

    Device values are M1 (W 60 um, L 0.15 um) at 2.48 mA from ngspice at typical: gm from Y21 at
    2.44 GHz, Cgs and Cgd from Y11 and Y21 with the drain held, and the cascode's gm plus gmbs.
    """

    lg_plus_ls: float = 23.65e-9
    ls: float = 0.05e-9
    coil_q: float = 8.0
    rs: float = 50.0
    cgs: float = 46e-15
    cgd: float = 29e-15
    gm: float = 18.3e-3
    gm_cascode: float = 22.4e-3
    c_cascode_node: float = 70e-15
    gamma: float = 1.0
    c_gate_parasitic: float = 8e-15
    r_bias: float = 26.8e3
    c_block: float = 2.53e-12
    c_block_bottom: float = 25e-15
    bank_fixed: float = 32.8e-15
    lsb: float = 2.71e-15
    bank_loss_fixed: float = 33e-6
    bank_loss_per_lsb: float = -0.65e-6
    temp_c: float = 27.0

    @property
    def lg(self):
        return self.lg_plus_ls - self.ls

    def ctot(self, code):
        return self.cgs + self.bank_fixed + code * self.lsb

    def bank_conductance(self, code):
        return self.bank_loss_fixed + code * self.bank_loss_per_lsb


def _coil(inductance, omega, q):
    return 1j * omega * inductance + omega * inductance / q


def _solve(loop, code, freq, inject):
    """Node voltages of RFIN, G, S, D1 for unit sources named in inject; returns (V, i_d)."""
    omega = 2 * math.pi * freq
    s = 1j * omega
    ctot = loop.ctot(code)
    y_source = 1 / (loop.rs + _coil(loop.lg, omega, loop.coil_q))
    y_block = s * loop.c_block
    y_ls = 1 / _coil(loop.ls, omega, loop.coil_q)
    y_ct = s * ctot + loop.bank_conductance(code)
    y_cgd = s * loop.cgd
    rfin, gate, source, drain = range(4)
    matrix = np.zeros((4, 4), complex)

    # stamp passive branches
    def branch(a, b, y):
        for node in (a, b):
            if node is not None:
                matrix[node, node] += y
        if a is not None and b is not None:
            matrix[a, b] -= y
            matrix[b, a] -= y

    branch(rfin, None, y_source + s * loop.c_block_bottom)
    branch(rfin, gate, y_block)
    branch(gate, None, 1 / loop.r_bias + s * loop.c_gate_parasitic)
    branch(gate, source, y_ct)
    branch(gate, drain, y_cgd)
    branch(source, None, y_ls)
    branch(drain, None, loop.gm_cascode + s * loop.c_cascode_node)

    # stamp M1 transconductance, current from drain to source
    for row, sign in ((drain, 1), (source, -1)):
        matrix[row, gate] += sign * loop.gm
        matrix[row, source] -= sign * loop.gm

    currents = np.zeros(4, complex)
    for node, value in inject.items():
        currents[{"rfin": rfin, "gate": gate, "source": source, "drain": drain}[node[0]]] += value
        if node[1] is not None:
            currents[{"gate": gate, "source": source, "drain": drain}[node[1]]] -= value
    volts = np.linalg.solve(matrix, currents)
    drain_current = loop.gm * (volts[gate] - volts[source])
    cascode_current = volts[drain] * loop.gm_cascode
    return volts, drain_current, cascode_current


def input_impedance(loop, code, freq):
    """Impedance at the outer end of Lg, looking into the LNA."""
    omega = 2 * math.pi * freq
    saved = loop.rs
    loop.rs = 1e12
    volts, _, _ = _solve(loop, code, freq, {("rfin", None): 1.0})
    loop.rs = saved
    return _coil(loop.lg, omega, loop.coil_q) + volts[0]


def transconductance(loop, code, freq=F0):
    """Output current into the cascode per volt of half the source EMF."""
    omega = 2 * math.pi * freq
    emf = 2.0
    z_source = loop.rs + _coil(loop.lg, omega, loop.coil_q)
    _, _, cascode = _solve(loop, code, freq, {("rfin", None): emf / z_source})
    return cascode / (emf / 2)


def s11_db(loop, code, freq):
    z = input_impedance(loop, code, freq)
    return 20 * math.log10(abs((z - loop.rs) / (z + loop.rs)))


def worst_band_s11_db(loop, code, points=81):
    return max(s11_db(loop, code, f) for f in np.linspace(*BAND, points))


def peak_code(loop, low=-4.0, high=19.0):
    """Continuous code of maximum |transconductance| at F0, by golden-section search."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    for _ in range(80):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if abs(transconductance(loop, c)) > abs(transconductance(loop, d)):
            b = d
        else:
            a = c
    code = (a + b) / 2
    if min(code - low, high - code) < 1e-3:
        raise ValueError(f"gain peak lies at the search bound (code {code:.2f}), outside the bank")
    return code


def noise_figure_db(loop, code, freq=F0):
    """Noise figure from source, coil losses, R_B and M1 channel noise; induced gate noise left out."""
    omega = 2 * math.pi * freq
    kelvin = loop.temp_c + 273.15
    z_source = loop.rs + _coil(loop.lg, omega, loop.coil_q)
    r_gate_coil = omega * loop.lg / loop.coil_q
    r_source_coil = omega * loop.ls / loop.coil_q
    y_ls = 1 / _coil(loop.ls, omega, loop.coil_q)

    # unit noise currents and their power densities
    cases = [
        ({("rfin", None): 1 / z_source}, 4 * BOLTZMANN * T0 * loop.rs, "source"),
        ({("rfin", None): 1 / z_source}, 4 * BOLTZMANN * kelvin * r_gate_coil, "gate coil"),
        ({("source", None): y_ls}, 4 * BOLTZMANN * kelvin * r_source_coil, "source coil"),
        ({("gate", None): 1.0}, 4 * BOLTZMANN * kelvin / loop.r_bias, "bias resistor"),
        ({("gate", "source"): 1.0}, 4 * BOLTZMANN * kelvin * loop.bank_conductance(code), "bank loss"),
        ({("drain", "source"): 1.0}, 4 * BOLTZMANN * kelvin * loop.gamma * loop.gm, "channel"),
    ]
    powers = {}
    for inject, density, name in cases:
        _, drain_current, cascode = _solve(loop, code, freq, inject)
        powers[name] = abs(cascode) ** 2 * density
    return 10 * math.log10(sum(powers.values()) / powers["source"]), powers


def corner_codes(loop, corners):
    """Peak code at each corner, given scale factors on Cgs, Cgd, gm and the MIM capacitance."""
    codes = {}
    for name, scale in corners.items():
        moved = dataclasses.replace(
            loop,
            cgs=loop.cgs * scale.get("cgs", 1),
            cgd=loop.cgd * scale.get("cgd", 1),
            gm=loop.gm * scale.get("gm", 1),
            gm_cascode=loop.gm_cascode * scale.get("gm", 1),
            bank_fixed=loop.bank_fixed * scale.get("mim", 1),
            lsb=loop.lsb * scale.get("mim", 1),
            bank_loss_fixed=loop.bank_loss_fixed * scale.get("mim", 1) ** 2,
            bank_loss_per_lsb=loop.bank_loss_per_lsb * scale.get("mim", 1) ** 2,
        )
        codes[name] = peak_code(moved)
    return codes


# Corner factors from ngspice runs of nfet_01v8 (W 100 um, L 0.15 um, 2.5 mA) and of the MIM model.
# A 2 um MIM plate moves by about 20% between the cap corners, because the edge term adds to the area term.
CORNERS = {
    "tt": {},
    "ss_cold": {"cgs": 1.02, "cgd": 1.00, "gm": 1.08, "mim": 1.20},
    "ss_hot": {"cgs": 0.99, "cgd": 0.98, "gm": 0.90, "mim": 1.20},
    "ff_cold": {"cgs": 1.02, "cgd": 1.03, "gm": 1.15, "mim": 0.81},
    "ff_hot": {"cgs": 1.00, "cgd": 1.00, "gm": 0.93, "mim": 0.81},
}


def report(loop):
    code = peak_code(loop)
    nearest = round(code)
    print(f"Lg + Ls {loop.lg_plus_ls * 1e9:.2f} nH, Ls {loop.ls * 1e9:.3f} nH, LSB {loop.lsb * 1e15:.2f} fF")
    print(f"peak code {code:.2f}, Ctot at peak {loop.ctot(code) * 1e15:.1f} fF")
    print(f"LSB share of Ctot {100 * loop.lsb / loop.ctot(code):.2f} %")
    z = input_impedance(loop, code, F0)
    print(f"Zin at outer end of Lg, peak: {z.real:.1f} {z.imag:+.1f}j ohm")
    print(f"worst band S11 at peak: {worst_band_s11_db(loop, code):.2f} dB")
    print(f"worst band S11 half an LSB below: {worst_band_s11_db(loop, code - 0.5):.2f} dB")
    print(f"worst band S11 at nearest code {nearest} and {nearest - 1}: "
          f"{worst_band_s11_db(loop, nearest):.2f} dB, {worst_band_s11_db(loop, nearest - 1):.2f} dB")
    gain = abs(transconductance(loop, code))
    print(f"transconductance at peak {gain * 1e3:.1f} mS")
    nf, powers = noise_figure_db(loop, code)
    shares = ", ".join(f"{k} {v / powers['source']:.3f}" for k, v in powers.items())
    print(f"NF estimate {nf:.2f} dB ({shares})")
    codes = corner_codes(loop, CORNERS)
    print("peak code by corner: " + ", ".join(f"{k} {v:.2f}" for k, v in codes.items()))
    print(f"corner spread {min(codes.values()):.2f} to {max(codes.values()):.2f}")
    return code


def main():
    parser = argparse.ArgumentParser(description="input loop centre study")
    for field in dataclasses.fields(Loop):
        parser.add_argument("--" + field.name.replace("_", "-"), type=float, default=field.default)
    args = parser.parse_args()
    report(Loop(**{field.name: getattr(args, field.name) for field in dataclasses.fields(Loop)}))


if __name__ == "__main__":
    main()
