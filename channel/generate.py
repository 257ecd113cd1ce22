"""Generate the 25 mm package stripline as a coupled RLGC ladder of R, L, C and K elements."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "stripline_25mm.sp"
COMMAND = "python3 channel/generate.py"
LIGHT = 299792458.0

# Ladder
LENGTH = 25e-3
SECTIONS = 50
LOSS_EVERY = 5

# Conductor
R_DC = 400.0
F_SKIN = 10e6
F_SATURATION = 0.64e9
SKIN_BRANCHES = 4

# Dielectric and coupling
Z0 = 50.0
EPS_EFFECTIVE = 3.8
TAN_DELTA = 0.015
DIELECTRIC_CORNERS = (1e9, 5e9, 25e9)
COUPLING = 0.05
F_REFERENCE = 6e9


def resistance(f):
    """Series resistance per metre: R_DC at DC, rising like sqrt(f) above F_SKIN, level above F_SATURATION."""
    f = np.asarray(f, dtype=float)
    return R_DC * np.sqrt(1 + f / F_SKIN) / (1 + (f / F_SATURATION) ** 2) ** 0.25


def capacitance():
    """Total capacitance per metre of one line at F_REFERENCE (its Maxwell self term)."""
    return math.sqrt(EPS_EFFECTIVE) / (Z0 * LIGHT)


def inductance():
    """Total inductance per metre of one line at F_REFERENCE, internal part included."""
    return Z0 * math.sqrt(EPS_EFFECTIVE) / LIGHT


def conductance(f):
    """Dielectric conductance per metre, G = 2 pi f C tan(delta)."""
    return 2 * np.pi * np.asarray(f, dtype=float) * capacitance() * TAN_DELTA


def step(f, corner):
    """Real part of one branch over its high-frequency value: 0 well below the corner, 1 above."""
    x2 = (np.asarray(f, dtype=float) / corner) ** 2
    return x2 / (1 + x2)


def fit_steps(target, corners, limit=None):
    """Branch heights whose steps sum to target(f) at each branch corner.

    Given the target's high-frequency limit, the last corner gives way to that limit, where
    every step is 1, so the ladder does not overshoot a target that levels off.
    """
    corners = np.asarray(corners, dtype=float)
    basis = np.stack([step(corners, corner) for corner in corners], axis=1)
    values = target(corners)
    if limit is not None:
        basis[-1], values[-1] = 1.0, limit
    heights = np.linalg.solve(basis, values)
    if np.any(heights <= 0):
        raise ValueError(f"branch fit gave a non-positive height: {heights}")
    return heights


@dataclass
class Line:
    """Per-metre values of one line of the coupled set, as the ladder realises them."""

    r_dc: float
    skin: list          # (R, L) of each parallel R-L branch, all in series with r_dc
    l_external: float
    c_external: float
    dielectric: list    # (R, C) of each series R-C branch to the reference
    c_mutual: float
    k_mutual: float

    def loss_impedance(self, f):
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        z = np.full_like(jw, self.r_dc)
        for r, l in self.skin:
            z = z + r * jw * l / (r + jw * l)
        return z

    def loss_admittance(self, f):
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        y = np.zeros_like(jw)
        for r, c in self.dielectric:
            y = y + jw * c / (1 + jw * r * c)
        return y

    def series_impedance(self, f):
        return self.loss_impedance(f) + 2j * np.pi * np.asarray(f) * self.l_external

    def shunt_admittance(self, f):
        """Admittance per metre to the reference with both neighbours held at it."""
        return self.loss_admittance(f) + 2j * np.pi * np.asarray(f) * self.c_external

    def impedance(self, f):
        return np.sqrt(self.series_impedance(f) / self.shunt_admittance(f))


def design():
    """Branches from the equations above, then the plain L and C that hold Z0 at F_REFERENCE."""
    w_reference = 2 * np.pi * F_REFERENCE

    # skin-effect branches
    skin_corners = np.geomspace(F_SKIN / 2, F_SATURATION * 3, SKIN_BRANCHES)
    level = R_DC * math.sqrt(F_SATURATION / F_SKIN)
    heights = fit_steps(lambda f: resistance(f) - R_DC, skin_corners, limit=level - R_DC)
    skin = [(r, r / (2 * np.pi * corner)) for r, corner in zip(heights, skin_corners)]

    # dielectric branches
    heights = fit_steps(conductance, DIELECTRIC_CORNERS)
    dielectric = [(1 / g, g / (2 * np.pi * corner)) for g, corner in zip(heights, DIELECTRIC_CORNERS)]

    # The branches bring internal inductance and low-frequency capacitance of their own, so
    # the plain L and C are what is left of the totals at 6 GHz.
    line = Line(R_DC, skin, 0.0, 0.0, dielectric, COUPLING * capacitance(), COUPLING)
    line.l_external = inductance() - line.loss_impedance(F_REFERENCE).imag / w_reference
    line.c_external = capacitance() - line.loss_admittance(F_REFERENCE).imag / w_reference
    return line


def loss_sections(sections, every):
    """Sections that carry the loss of `every` sections, one near the middle of each group."""
    return set(range(every // 2 + 1, sections + 1, every))


def abcd(line, f, sections=SECTIONS, every=LOSS_EVERY):
    """ABCD matrix of the ladder of one uncoupled line, element for element as written."""
    f = np.asarray(f, dtype=float)
    piece = LENGTH / sections
    jw = 2j * np.pi * f
    one, zero = np.ones_like(jw), np.zeros_like(jw)
    lossy = loss_sections(sections, every)

    def times(m, n):
        return [m[0] * n[0] + m[1] * n[2], m[0] * n[1] + m[1] * n[3],
                m[2] * n[0] + m[3] * n[2], m[2] * n[1] + m[3] * n[3]]

    matrix = [one, zero, jw * line.c_external * piece / 2, one]
    for i in range(1, sections + 1):
        z = jw * line.l_external * piece
        y = jw * line.c_external * (piece / 2 if i == sections else piece)
        if i in lossy:
            z = z + line.loss_impedance(f) * piece * every
            y = y + line.loss_admittance(f) * piece * every
        matrix = times(matrix, [one, z, zero, one])
        matrix = times(matrix, [one, zero, y, one])
    return matrix


def insertion_loss_db(line, f, load=50.0):
    a, b, c, d = abcd(line, f)
    return -20 * np.log10(np.abs(2 / (a + b / load + c * load + d)))


def number(value):
    return f"{value:.6g}"


def series_group(line, name, start, end, section, length, loss_length):
    """Series elements of one section: the plain L, led by R_dc and the skin branches if lossy."""
    out = []
    node = start
    if loss_length:
        after = f"{name}{section}s0"
        out.append(f"R{name}{section} {node} {after} {number(line.r_dc * loss_length)}")
        node = after
        for k, (r, l) in enumerate(line.skin, 1):
            after = f"{name}{section}s{k}"
            out.append(f"R{name}{section}s{k} {node} {after} {number(r * loss_length)}")
            out.append(f"L{name}{section}s{k} {node} {after} {number(l * loss_length)}")
            node = after
    out.append(f"L{name}{section} {node} {end} {number(line.l_external * length)}")
    return out


def shunt_group(line, name, node, tag, length, loss_length, neighbours):
    """Shunt elements at one node: the C to ref and, if lossy, the dielectric branches."""
    c_ground = (line.c_external - neighbours * line.c_mutual) * length
    out = [f"C{name}{tag} {node} ref {number(c_ground)}"]
    if loss_length:
        for k, (r, c) in enumerate(line.dielectric, 1):
            middle = f"{name}{tag}d{k}"
            out.append(f"R{name}{tag}d{k} {node} {middle} {number(r / loss_length)}")
            out.append(f"C{name}{tag}d{k} {middle} ref {number(c * loss_length)}")
    return out


def ladder(line, names, sections=SECTIONS, every=LOSS_EVERY):
    """Element lines of coupled lines, neighbours in the order of names."""
    piece = LENGTH / sections
    lossy = loss_sections(sections, every)
    out = []

    def node(name, i):
        if i == 0:
            return f"in_{name}"
        if i == sections:
            return f"out_{name}"
        return f"{name}{i}"

    def shunts(i, share):
        loss_length = piece * every if i in lossy else 0.0
        for j, name in enumerate(names):
            neighbours = (j > 0) + (j < len(names) - 1)
            out.extend(shunt_group(line, name, node(name, i), f"n{i}", share, loss_length, neighbours))
        for a, b in zip(names, names[1:]):
            out.append(f"C{a}{b}n{i} {node(a, i)} {node(b, i)} {number(line.c_mutual * share)}")

    shunts(0, piece / 2)
    for i in range(1, sections + 1):
        out.append(f"* section {i}")
        loss_length = piece * every if i in lossy else 0.0
        for name in names:
            out.extend(series_group(line, name, node(name, i - 1), node(name, i), i, piece, loss_length))
        for a, b in zip(names, names[1:]):
            out.append(f"K{a}{b}{i} L{a}{i} L{b}{i} {number(line.k_mutual)}")
        # Second neighbours couple by k squared in L alone. That makes L the inverse of the
        # first-neighbour C matrix, as in a homogeneous dielectric where forward crosstalk cancels.
        for a, b in zip(names, names[2:]):
            out.append(f"K{a}{b}{i} L{a}{i} L{b}{i} {number(line.k_mutual ** 2)}")
        shunts(i, piece / 2 if i == sections else piece)
    return out


def summary(line):
    z0 = line.impedance(F_REFERENCE)
    delay = LENGTH * math.sqrt(inductance() * capacitance())
    loss = insertion_loss_db(line, F_REFERENCE)
    return [f"DC resistance {line.r_dc * LENGTH:.2f} ohm, R at 6 GHz "
            f"{line.series_impedance(F_REFERENCE).real * LENGTH:.1f} ohm, "
            f"Z0 at 6 GHz {abs(z0):.1f} ohm ({z0.real:.1f}{z0.imag:+.1f}j), delay {delay * 1e12:.0f} ps",
            f"tan(delta) {TAN_DELTA}, eps_eff {EPS_EFFECTIVE}, coupling k = {COUPLING}, "
            f"uncoupled loss at 6 GHz {loss:.2f} dB between 50 ohm ends",
            f"{SECTIONS} LC sections of {LENGTH / SECTIONS * 1e3:.2f} mm, loss lumped every "
            f"{LOSS_EVERY} sections ({len(line.skin)} skin and {len(line.dielectric)} dielectric branches)"]


def netlist(line):
    body3 = ladder(line, ["a", "v", "b"])
    body2 = ladder(line, ["p", "n"])
    count3 = sum(1 for text in body3 if not text.startswith("*"))
    count2 = sum(1 for text in body2 if not text.startswith("*"))
    head = [f"* 25 mm organic-package stripline, generated by `{COMMAND}`: edit the generator, not this file",
            *(f"* {text}" for text in summary(line)),
            f"* stripline3 {count3} elements, stripline2 {count2} elements", ""]
    return "\n".join(head
                     + [".subckt stripline3 in_a in_v in_b out_a out_v out_b ref"] + body3
                     + [".ends stripline3", "",
                        ".subckt stripline2 in_p in_n out_p out_n ref"] + body2
                     + [".ends stripline2", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the package stripline ladder.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    line = design()
    args.out.write_text(netlist(line))
    for text in summary(line):
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
