import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

import numpy as np

DEFAULT_SECTIONS = 10
DEFAULT_OUTPUT = "cells/vco_tank.spice"
SUBSTRATE = "vss"
CENTRE = "centre"

SPICE_SUFFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "Meg", 9: "G"}


# COIL VALUES

# Lumped values from Yim, Chen and O, "The Effects of a Ground Shield on the Characteristics
# and Performance of Spiral Inductors" (IEEE JSSC, 2002), Table I and Section IV equations (1)
# and (2). The coupling Km = M/L is from its Section VII.
@dataclass(frozen=True)
class Coil:
    inductance: float = 4.8e-9  # H
    resistance: float = 3.3  # ohm, series
    port_capacitance: float = 310e-15  # F, at each port
    substrate_resistance: float = 7.0  # ohm, in series with each port capacitance
    coupling: float = 0.037  # K = M/L between the two coils

    def __post_init__(self):
        for name in ("inductance", "resistance", "port_capacitance", "substrate_resistance"):
            value = getattr(self, name)
            if not _is_real(value) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"coil {name} must be a finite value above zero, got {value!r}")
        if not _is_real(self.coupling) or not abs(self.coupling) < 1:
            raise ValueError(f"coil coupling K must satisfy |K| < 1, got {self.coupling!r}")


@dataclass(frozen=True)
class Element:
    name: str
    node1: str  # for a K element, the first inductor
    node2: str  # for a K element, the second inductor
    value: float

    @property
    def kind(self):
        return self.name[0].upper()


class SeriesEquivalent(NamedTuple):
    inductance: float
    resistance: float
    quality: float


class ParallelEquivalent(NamedTuple):
    inductance: float
    resistance: float
    quality: float


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def check_sections(sections):
    if not isinstance(sections, numbers.Integral) or isinstance(sections, bool) or sections < 1:
        raise ValueError(f"number of ladder sections must be an integer of at least 1, got {sections!r}")
    return int(sections)


def check_frequency(freq):
    if not _is_real(freq) or not math.isfinite(freq) or freq <= 0:
        raise ValueError(f"frequency must be a finite value above zero, got {freq!r}")
    return float(freq)


# LADDER ELEMENTS

def ladder_elements(coil, sections, label="a", start="tankp", end=CENTRE, substrate=SUBSTRATE):
    """Elements of one coil from start to end, each inductor written from its start side."""
    sections = check_sections(sections)
    nodes = [start] + [f"{label}{k}" for k in range(1, sections)] + [end]
    spread = (sections + 1) / 2
    elements = []

    for i in range(1, sections + 1):
        middle = f"{label}{i}_mid"
        elements.append(Element(f"L_{label}{i}", nodes[i - 1], middle, coil.inductance / sections))
        elements.append(Element(f"Rs_{label}{i}", middle, nodes[i], coil.resistance / sections))

    for k, node in enumerate(nodes):
        shield = f"{label}{k}_sub"
        elements.append(Element(f"Cp_{label}{k}", node, shield, coil.port_capacitance / spread))
        elements.append(Element(f"Rsub_{label}{k}", shield, substrate, coil.substrate_resistance * spread))

    return elements


def tank_parts(coil, sections):
    """Coil A from tankp, coil B from tankn (both ending on the shared centre node), couplings."""
    sections = check_sections(sections)
    coil_a = ladder_elements(coil, sections, "a", "tankp", CENTRE)
    coil_b = ladder_elements(coil, sections, "b", "tankn", CENTRE)
    couplings = [Element(f"K_{i}", f"L_a{i}", f"L_b{i}", coil.coupling) for i in range(1, sections + 1)]
    return coil_a, coil_b, couplings


def tank_elements(coil, sections):
    coil_a, coil_b, couplings = tank_parts(coil, sections)
    return coil_a + coil_b + couplings


# NODAL ANALYSIS

def port_admittance(elements, ports, freq, ground=SUBSTRATE):
    """Admittance matrix seen at the ports, with every other node left floating."""
    omega = 2 * math.pi * check_frequency(freq)
    nodes = list(ports)
    for element in elements:
        if element.kind in "RCL":
            for node in (element.node1, element.node2):
                if node != ground and node not in nodes:
                    nodes.append(node)
    index = {node: k for k, node in enumerate(nodes)}

    def incidence(element):
        column = np.zeros(len(nodes))
        if element.node1 != ground:
            column[index[element.node1]] += 1
        if element.node2 != ground:
            column[index[element.node2]] -= 1
        return column

    admittance = np.zeros((len(nodes), len(nodes)), dtype=complex)

    # RESISTORS AND CAPACITORS
    for element in elements:
        if element.kind == "R":
            branch = 1 / element.value
        elif element.kind == "C":
            branch = 1j * omega * element.value
        else:
            continue
        column = incidence(element)
        admittance += branch * np.outer(column, column)

    # COUPLED INDUCTORS
    inductors = [element for element in elements if element.kind == "L"]
    position = {element.name: k for k, element in enumerate(inductors)}
    inductance = np.diag([element.value for element in inductors])
    for element in elements:
        if element.kind == "K":
            first, second = position[element.node1], position[element.node2]
            mutual = element.value * math.sqrt(inductance[first, first] * inductance[second, second])
            inductance[first, second] = inductance[second, first] = mutual
    if inductors:
        branches = np.column_stack([incidence(element) for element in inductors])
        admittance += branches @ np.linalg.inv(1j * omega * inductance) @ branches.T

    # REDUCE TO PORTS
    count = len(ports)
    outer, inner = admittance[:count, :count], admittance[count:, count:]
    return outer - admittance[:count, count:] @ np.linalg.solve(inner, admittance[count:, :count])


def coil_admittance(coil, sections, freq):
    """Two-port Y of one coil (tankp, centre) with the substrate as ground."""
    return port_admittance(ladder_elements(coil, sections), ("tankp", CENTRE), freq)


def tank_admittance(coil, sections, freq):
    """Two-port Y of the coupled pair (tankp, tankn) with vss as ground."""
    return port_admittance(tank_elements(coil, sections), ("tankp", "tankn"), freq)


def tank_impedance(coil, sections, freq):
    """Differential impedance between tankp and tankn."""
    impedance = np.linalg.inv(tank_admittance(coil, sections, freq))
    return impedance[0, 0] - impedance[0, 1] - impedance[1, 0] + impedance[1, 1]


# EXTRACTION

def series_l_rs(admittance, freq):
    """Series L and Rs of a two-port from Z = -1/Y12 = Rs + jwL."""
    omega = 2 * math.pi * check_frequency(freq)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != (2, 2) or not np.all(np.isfinite(admittance)):
        raise ValueError(f"expected a finite 2x2 admittance matrix, got {admittance!r}")
    if admittance[0, 1] == 0:
        raise ValueError("Y12 is zero, so the two ports are not connected")
    impedance = -1 / admittance[0, 1]
    if impedance.real <= 0 or impedance.imag <= 0:
        raise ValueError(f"-1/Y12 = {impedance} is not a lossy inductor at {freq} Hz")
    return SeriesEquivalent(float(impedance.imag / omega), float(impedance.real),
                            float(impedance.imag / impedance.real))


def parallel_equivalent(impedance, freq):
    """Parallel Lp, Rp and Q of a one-port impedance at one frequency."""
    omega = 2 * math.pi * check_frequency(freq)
    impedance = complex(impedance)
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance == 0:
        raise ValueError(f"impedance must be finite and nonzero, got {impedance}")
    admittance = 1 / impedance
    if admittance.real <= 0 or admittance.imag >= 0:
        raise ValueError(f"impedance {impedance} is not a lossy inductor at {freq} Hz")
    return ParallelEquivalent(-1 / (omega * admittance.imag), 1 / admittance.real,
                              -admittance.imag / admittance.real)


# NETLIST

def spice_number(value):
    number = Decimal(f"{value:.12g}")
    exponent = min(max(3 * (number.adjusted() // 3), -15), 9)
    mantissa = number.scaleb(-exponent).normalize()
    return f"{mantissa:f}{SPICE_SUFFIXES[exponent]}"


def netlist_text(coil=Coil(), sections=DEFAULT_SECTIONS):
    sections = check_sections(sections)
    coil_a, coil_b, couplings = tank_parts(coil, sections)
    lines = [
        "* vco_tank: coupled ladder model of the two tank coils, generated by lcvco/ladder.py.",
        f"* Rebuild with: python3 -m lcvco.ladder --sections {sections} --output {DEFAULT_OUTPUT}",
        "* Do not edit by hand, because CI compares this file with a rebuilt one.",
        f"* Per coil: L {spice_number(coil.inductance)}H, Rs {spice_number(coil.resistance)}ohm,"
        f" Cp {spice_number(coil.port_capacitance)}F and Rsub {spice_number(coil.substrate_resistance)}ohm"
        f" at each port, K {coil.coupling:g}, {sections} sections.",
        "",
        ".subckt vco_tank tankp tankn vss",
    ]

    groups = [
        ("COIL A, TANKP TO CENTRE", coil_a),
        ("COIL B, TANKN TO CENTRE", coil_b),
        ("COUPLING BETWEEN MATCHING SECTIONS", couplings),
    ]
    for title, elements in groups:
        lines += ["", f"* {title}"]
        for element in elements:
            value = f"{element.value:g}" if element.kind == "K" else spice_number(element.value)
            lines.append(f"{element.name} {element.node1} {element.node2} {value}")

    lines += ["", ".ends vco_tank", ""]
    return "\n".join(lines)


def write_netlist(path, coil=Coil(), sections=DEFAULT_SECTIONS):
    text = netlist_text(coil, sections)
    Path(path).write_text(text, encoding="ascii", newline="\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lcvco.ladder",
                                     description="Write the vco_tank ladder netlist.")
    parser.add_argument("--sections", type=int, default=DEFAULT_SECTIONS, help="ladder sections per coil")
    parser.add_argument("--output", required=True, help="netlist to write")
    args = parser.parse_args(argv)
    try:
        write_netlist(args.output, Coil(), args.sections)
    except (ValueError, OSError) as error:
        parser.error(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
