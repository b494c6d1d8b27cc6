import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lcvco import ladder

BOLTZMANN = 1.380649e-23  # J/K
HARMONICS = (3, 5, 7)
TANK_NODES = ("tankp", "tankn")
COIL_PORTS = ("coilp", "coiln")  # behind a feed inductance, else the tank nodes themselves
GROUND = "vss"
TOP_CELL = "vco"

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ModelError(ValueError):
    """A block record or netlist that the model cannot use, or an oscillation with no solution."""


# TOP CELL

def spice_value(text):
    """A SPICE number such as 30f, 4.7k or 1meg, without units after the scale."""
    lowered = text.lower()
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            number, scale = lowered[:-len(suffix)], SPICE_SCALE[suffix]
            break
    else:
        number, scale = lowered, 1.0
    try:
        value = float(number) * scale
    except ValueError:
        raise ModelError(f"'{text}' is not a SPICE number") from None
    if not math.isfinite(value):
        raise ModelError(f"'{text}' is not finite")
    return value


def _joined_lines(path):
    """Lines of a netlist with comments dropped and continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def _included(path, line):
    """Element lines of a file that the top cell includes, which may hold no subcircuit of its own."""
    words = line.split(maxsplit=1)
    if len(words) != 2:
        raise ModelError(f"{path}: cannot read '{line}'")
    included = Path(path).parent / words[1].strip().strip("'\"")
    if not included.is_file():
        raise ModelError(f"{path}: included file {included} is missing")
    lines = []
    for inner in _joined_lines(included):
        keyword = inner.split()[0].lower()
        if keyword in (".subckt", ".ends"):
            raise ModelError(f"{included}: a file included in the top cell holds '{inner}'")
        lines.extend(_included(included, inner) if keyword == ".include" else [inner])
    return lines


def top_cell_lines(path, cell=TOP_CELL):
    """Element lines of one subcircuit, comments and continuation lines joined, and included files followed."""
    lines, inside, found = [], False, False
    for line in _joined_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0] == ".include":
            lines.extend(_included(path, line))
        elif inside:
            lines.append(line)
    if not found:
        raise ModelError(f"{path}: no subcircuit {cell}")
    if inside:
        raise ModelError(f"{path}: subcircuit {cell} has no .ends")
    return lines


def top_cell_elements(path, nodes):
    """Resistors, capacitors and inductors of the top cell that touch the given nodes.

    Every such element must lie between those nodes and ground, because the model has no
    other net to put it on.
    """
    elements = []
    for line in top_cell_lines(path):
        words = line.split()
        kind = words[0][0].lower()
        if kind not in "rcl":
            continue
        if len(words) < 4:
            raise ModelError(f"{path}: cannot read '{line}'")
        name, first, second = words[0], words[1].lower(), words[2].lower()
        if first not in nodes and second not in nodes:
            continue
        if not {first, second} <= set(nodes) | {GROUND}:
            raise ModelError(f"{path}: {name} joins {first} and {second}, and the model has only "
                             f"{', '.join(nodes)} and {GROUND}")
        value = spice_value(words[3])
        if value <= 0:
            raise ModelError(f"{path}: {name} has value {words[3]}")
        elements.append(ladder.Element(name, first, second, value))
    return elements


def tank_elements(top_cell, coil=ladder.Coil(), sections=ladder.DEFAULT_SECTIONS):
    """The coil ladder from the generator's values and the top cell's own elements on the tank nodes."""
    return Tank.read(top_cell, coil, sections).elements()


def translated(coil):
    """Coil B as a translated copy of coil A rather than its mirror image.

    The ladder writes both coils from their tank node to the centre, so a differential current
    runs through them in opposite senses and the mirror's mutual inductance subtracts, 2 L (1 - K).
    A translated copy reverses one winding's sense against the other's, which in the ladder is
    the coupling with its sign changed, 2 L (1 + K).
    """
    return replace(coil, coupling=-coil.coupling)


def behind_feed(elements, inductance):
    """Coil elements moved from the tank nodes to the coil ports, with a series inductance a side between."""
    ports = dict(zip(TANK_NODES, COIL_PORTS))
    moved = [replace(element, node1=ports.get(element.node1, element.node1),
                     node2=ports.get(element.node2, element.node2)) if element.kind in "RCL" else element
             for element in elements]
    feeds = [ladder.Element(f"L_feed_{node}", node, port, inductance) for node, port in ports.items()]
    return moved + feeds


@dataclass(frozen=True)
class Tank:
    """The coils, the feed from the tank nodes to the coil ports, and the tank nodes' capacitance to ground.

    The top cell holds only elements to ground, so the feed inductance and any wiring beyond the
    top cell's estimates are set here.
    """
    top_cell: tuple  # the top cell's own elements on the tank nodes
    coil: ladder.Coil = ladder.Coil()
    sections: int = ladder.DEFAULT_SECTIONS
    feed: float = 0.0  # H, in series from each tank node to its coil port
    wiring: float = 0.0  # F, from each tank node to ground, beyond the top cell's

    @classmethod
    def read(cls, top_cell, coil=ladder.Coil(), sections=ladder.DEFAULT_SECTIONS):
        return cls(tuple(top_cell_elements(top_cell, TANK_NODES)), coil, sections)

    def elements(self):
        coils = ladder.tank_elements(self.coil, self.sections)
        if self.feed:
            coils = behind_feed(coils, self.feed)
        wiring = [ladder.Element(f"C_wiring_{node}", node, GROUND, self.wiring)
                  for node in TANK_NODES if self.wiring]
        return coils + list(self.top_cell) + wiring


def differential_admittance(elements, frequency):
    """Current over voltage for a floating source between tankp and tankn."""
    matrix = ladder.port_admittance(elements, TANK_NODES, frequency, ground=GROUND)
    return complex((matrix[0, 0] - matrix[0, 1] - matrix[1, 0] + matrix[1, 1]) / 4)


# BLOCK RECORDS

@dataclass(frozen=True)
class PairRecord:
    amplitude: float  # V, differential peak of the drive's fundamental
    admittance: complex  # S, at the drive frequency
    harmonics: dict  # n -> I_n over V1, phases taken against a cosine drive
    common_mode: float  # V, mean tank voltage


@dataclass(frozen=True)
class Load:
    """Conductance and capacitance that the bank, varactor and buffers add across the tank."""
    conductance: float  # S
    capacitance: float  # F

    @classmethod
    def from_admittance(cls, admittance, frequency):
        return cls(admittance.real, admittance.imag / (2 * math.pi * frequency))


def interpolate(xs, ys, x):
    """Polynomial through every point, so that it is smooth between them. No extrapolation.

    The three points nearest x gave a curve that jumped where the nearest three changed, and
    the frequency and amplitude then flipped between two values on either side of the jump.
    """
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys)
    if xs.size < 2:
        raise ModelError("interpolation needs at least two records")
    if not xs.min() <= x <= xs.max():
        raise ModelError(f"{x:.4g} is outside the records' range {xs.min():.4g} to {xs.max():.4g}")
    total = 0
    for i in range(xs.size):
        weight = 1.0
        for j in range(xs.size):
            if j != i:
                weight *= (x - xs[j]) / (xs[i] - xs[j])
        total = total + weight * ys[i]
    return total


class PairCurve:
    """The pair's describing function against amplitude, at one drive frequency and waveform."""

    def __init__(self, records, frequency, drive=None):
        if len(records) < 3:
            raise ModelError(f"the pair needs at least three amplitudes, got {len(records)}")
        records = sorted(records, key=lambda record: record.amplitude)
        amplitudes = [record.amplitude for record in records]
        if len(set(amplitudes)) != len(amplitudes):
            raise ModelError("two pair records share one amplitude")
        self.frequency = frequency
        self.drive = {n: complex((drive or {}).get(n, 0)) for n in HARMONICS}  # V_n over V_1 in every record
        self.amplitudes = np.array(amplitudes)
        self.admittances = np.array([record.admittance for record in records])
        self.common_modes = np.array([record.common_mode for record in records])
        self.harmonic_ratios = {n: np.array([record.harmonics[n] for record in records]) for n in HARMONICS}

    def conductance(self, amplitude):
        return float(interpolate(self.amplitudes, self.admittances.real, amplitude))

    def capacitance(self, amplitude):
        susceptance = interpolate(self.amplitudes, self.admittances.imag, amplitude)
        return float(susceptance / (2 * math.pi * self.frequency))

    def common_mode(self, amplitude):
        return float(interpolate(self.amplitudes, self.common_modes, amplitude))

    def harmonic(self, n, amplitude):
        return complex(interpolate(self.amplitudes, self.harmonic_ratios[n], amplitude))


# OSCILLATION

@dataclass(frozen=True)
class Operating:
    frequency: float  # Hz, where the fundamental admittance is real
    amplitude: float  # V, differential peak of the fundamental
    swing: float  # V, differential peak to peak with harmonics
    common_mode: float  # V
    conductance: float  # S, tank loss that the pair cancels
    quality: float  # loaded one-port differential Q
    harmonics: dict  # n -> V_n over V_1, phases against a cosine fundamental


class Oscillator:
    """Tank, pair curve and block load at one corner and one tuning point.

    Only the fundamental is balanced. The tank's harmonic currents pull the frequency down
    through the pair's fundamental current, so a second pair curve, driven with the harmonics
    that the first one predicts, carries that pull into the balance.
    """

    def __init__(self, tank, pair, load):
        self.tank = tank
        self.pair = pair
        self.load = load

    def with_tank(self, tank):
        """The same pair curve and block load across another tank, so that the balance can be solved again."""
        return Oscillator(tank, self.pair, self.load)

    def passive(self, frequency, amplitude):
        """Everything across the tank but the pair's conductance."""
        capacitance = self.load.capacitance + self.pair.capacitance(amplitude)
        return (differential_admittance(self.tank, frequency) + self.load.conductance
                + 2j * math.pi * frequency * capacitance)

    def susceptance_slope(self, frequency, amplitude, step=1e-4):
        upper = self.passive(frequency * (1 + step), amplitude).imag
        lower = self.passive(frequency * (1 - step), amplitude).imag
        return (upper - lower) / (2 * step * frequency)

    def resonance(self, amplitude, guess, span=0.3, steps=80):
        """Frequency where the passive susceptance is zero, by bisection."""
        low, high = guess * (1 - span), guess * (1 + span)
        if not self.passive(low, amplitude).imag < 0 < self.passive(high, amplitude).imag:
            raise ModelError(f"the tank does not resonate between {low / 1e9:.3f} and {high / 1e9:.3f} GHz")
        for _ in range(steps):
            middle = (low + high) / 2
            if self.passive(middle, amplitude).imag < 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def balance(self, frequency, steps=80):
        """Amplitude where the pair's conductance cancels the tank loss, by bisection."""
        loss = self.passive(frequency, self.pair.amplitudes[0]).real

        def net(amplitude):
            return self.pair.conductance(amplitude) + loss

        low, high = self.pair.amplitudes[0], self.pair.amplitudes[-1]
        if not net(low) < 0 < net(high):
            raise ModelError(
                f"the pair's conductance does not cancel the {1e6 * loss:.1f} uS loss between "
                f"{low:.3f} and {high:.3f} V (net {1e6 * net(low):.1f} and {1e6 * net(high):.1f} uS)")
        for _ in range(steps):
            middle = (low + high) / 2
            if net(middle) < 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def solve(self, guess, iterations=40, tolerance=1e-9):
        """Iterate frequency and amplitude together until both stand still."""
        frequency, amplitude = guess, float(np.median(self.pair.amplitudes))
        for _ in range(iterations):
            new_frequency = self.resonance(amplitude, frequency)
            new_amplitude = self.balance(new_frequency)
            still = (abs(new_frequency / frequency - 1) < tolerance
                     and abs(new_amplitude / amplitude - 1) < tolerance)
            frequency, amplitude = new_frequency, new_amplitude
            if still:
                return self.operating(frequency, amplitude)
        raise ModelError(f"frequency and amplitude did not settle in {iterations} iterations")

    def harmonic_voltages(self, frequency, amplitude):
        """V_n over V_1 at which the tank takes the pair's harmonic currents.

        The pair's current at n f0 was read with the drive's V_n applied. One Newton step with
        the passive admittance (the pair's capacitance in it) moves V_n to where the currents
        balance, and a sine drive gives V_n = -I_n / Y(n f0).
        """
        voltages = {}
        for n in HARMONICS:
            passive = self.passive(n * frequency, amplitude)
            linear = passive - 2j * math.pi * n * frequency * self.pair.capacitance(amplitude)
            drive = self.pair.drive[n]
            voltages[n] = drive - (linear * drive + self.pair.harmonic(n, amplitude)) / passive
        return voltages

    def operating(self, frequency, amplitude):
        harmonics = self.harmonic_voltages(frequency, amplitude)
        phase = np.linspace(0, 2 * math.pi, 2048, endpoint=False)
        wave = np.cos(phase)
        for n, ratio in harmonics.items():
            wave += (ratio * np.exp(1j * n * phase)).real

        conductance = self.passive(frequency, amplitude).real
        return Operating(
            frequency=frequency,
            amplitude=amplitude,
            swing=float(amplitude * (wave.max() - wave.min())),
            common_mode=self.pair.common_mode(amplitude),
            conductance=conductance,
            quality=frequency * self.susceptance_slope(frequency, amplitude) / (2 * conductance),
            harmonics=harmonics,
        )


# PHASE NOISE

@dataclass(frozen=True)
class NoiseRecord:
    pair_current: float  # A^2/Hz, the pair's differential noise current at f0, balanced point
    pair_conductance: float  # S, the pair's small-signal negative conductance there, as a positive value
    tail_current: float  # A^2/Hz, the tail's drain noise current near 2 f0


def noise_terms(record, conductance, temperature):
    """The pair's and the tail's parts of F - 1, from device noise at the balanced point.

    In steady oscillation the pair's averaged conductance just cancels the tank loss, so its
    noise is counted at that conductance with the excess factor gamma = S / (4 k T g) of the
    balanced point. The pair steers the tail current between the two sides as a square wave,
    whose fundamental (4/pi) carries tail noise at 2 f0 +- df to f0 +- df. With half of the steered
    current seen across the tank, the tail noise arrives scaled by 1/pi^2 in power.
    """
    if not (record.pair_conductance > 0 and conductance > 0 and temperature > 0):
        raise ModelError("noise factor needs conductances and a temperature above zero")
    if not (record.pair_current > 0 and record.tail_current > 0):
        raise ModelError("the pair and the tail must both make noise")
    thermal = 4 * BOLTZMANN * temperature
    gamma = record.pair_current / (thermal * record.pair_conductance)
    tail = record.tail_current / (math.pi ** 2 * thermal * conductance)
    return gamma, tail


def noise_factor(record, conductance, temperature):
    """F for Leeson's formula."""
    return 1 + sum(noise_terms(record, conductance, temperature))


def leeson(offset, frequency, power, quality, factor, temperature):
    """Phase noise in dBc/Hz at an offset from the carrier.

    L(df) = 10 log10[(2 F k T / Ps) (1 + (f0 / (2 Q df))^2)], from D. B. Leeson, "A Simple Model of
    Feedback Oscillator Noise Spectrum" (Proceedings of the IEEE, 1966), without its flicker corner.
    """
    if not all(value > 0 for value in (offset, frequency, power, quality, factor, temperature)):
        raise ModelError("Leeson's formula needs every input above zero")
    spread = 1 + (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / power * spread)


def phase_noise(operating, record, temperature, offset=1e6):
    """Leeson estimate with the tank power A^2 G / 2 and the loaded Q of the model's own tank."""
    power = operating.amplitude ** 2 * operating.conductance / 2
    factor = noise_factor(record, operating.conductance, temperature)
    return leeson(offset, operating.frequency, power, operating.quality, factor, temperature), factor
