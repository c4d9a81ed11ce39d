"""Charge bookkeeping of a switched-capacitor converter: steady state, charge multipliers, R_SSL, R_FSL and R_out.

A converter is a list of phases, each the set of switches closed in it, over capacitors and switches between nodes;
VIN, VOUT and VSS are the sources. In every phase the closed switches join nodes into islands. An island without a
source keeps its charge, so at every phase boundary the charge each capacitor takes, dQ = C (Vf - Vi) ("Design of
Mixed-Signal Systems", the switched-capacitor charge amplifier section, premise on the charge through a
capacitor), sums to zero over the capacitor plates on that island. With the phases repeating, that fixes every
capacitor's voltage at the end of each phase in the slow-switching limit, and the charge it takes per unit of
output charge: its charge multiplier. Inside an island the charge splits between closed switches as their
conductances share it, which gives the switches' multipliers.

R_SSL = sum over capacitors and phases of a_c^2 / (2 C f), the charge-sharing loss per period as a resistance,
which for a two-phase converter is the sum of a_c^2 / (C f) over capacitors with one phase's a_c; R_FSL = sum over
switches of R a_r^2 / D, D the share of the period that the switch conducts ("Design of Mixed-Signal Systems", the
conclusions on offset and noise reduction: the charge per clock period and the equivalent resistance of a switched
capacitor). R_out is taken as the root of the sum of their squares. N interleaved units share the output charge,
so each of these resistances falls by N."""

import dataclasses
import math
import re
from pathlib import Path

import numpy

from . import measure, tech
from .energy import number
from .waves import subckt

SOURCES = ("VIN", "VOUT", "VSS")


class AnalysisError(ValueError):
    """A converter description that can't be solved, naming what is wrong."""


@dataclasses.dataclass(frozen=True)
class Capacitor:
    top: str
    bottom: str
    farad: float


@dataclasses.dataclass(frozen=True)
class Switch:
    one: str
    other: str
    ohm: float


def _islands(nodes, closed):
    """Union of nodes joined by closed switches: {node: representative}."""
    parent = {node: node for node in nodes}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for one, other in closed:
        parent[find(one)] = find(other)
    return {node: find(node) for node in nodes}


class Converter:
    """capacitors {name: Capacitor}, switches {name: Switch}, phases [set of switch names closed], and the share of
    the period each phase lasts (equal shares unless given)."""

    def __init__(self, capacitors, switches, phases, duty=None):
        self.capacitors, self.switches, self.phases = dict(capacitors), dict(switches), [set(p) for p in phases]
        if len(self.phases) < 2:
            raise AnalysisError(f"phases: a converter needs at least two phases, not {len(self.phases)}")
        if not self.capacitors:
            raise AnalysisError("capacitors: none given")
        self.duty = list(duty) if duty is not None else [1 / len(self.phases)] * len(self.phases)
        if len(self.duty) != len(self.phases) or any(share <= 0 for share in self.duty) \
                or not math.isclose(sum(self.duty), 1.0):
            raise AnalysisError(f"duty: {self.duty} is not one positive share a phase, summing to 1")
        for name, cap in self.capacitors.items():
            if not cap.farad > 0:
                raise AnalysisError(f"capacitor {name}: {cap.farad} F is not positive")
            if cap.top == cap.bottom:
                raise AnalysisError(f"capacitor {name}: both plates on {cap.top}")
        for name, switch in self.switches.items():
            if not switch.ohm > 0:
                raise AnalysisError(f"switch {name}: {switch.ohm} ohm is not positive")
        for index, phase in enumerate(self.phases):
            unknown = sorted(phase - set(self.switches))
            if unknown:
                raise AnalysisError(f"phase {index + 1}: no switch named {unknown[0]}")
        idle = sorted(set(self.switches) - set().union(*self.phases))
        if idle:
            raise AnalysisError(f"switch {idle[0]} is closed in no phase")
        self.nodes = sorted({n for c in self.capacitors.values() for n in (c.top, c.bottom)}
                            | {n for s in self.switches.values() for n in (s.one, s.other)} | set(SOURCES))
        self.islands = []
        for index, phase in enumerate(self.phases):
            joined = _islands(self.nodes, [(self.switches[s].one, self.switches[s].other) for s in phase])
            for island in set(joined.values()):
                members = [n for n in self.nodes if joined[n] == island]
                sources = [n for n in members if n in SOURCES]
                if len(sources) > 1:
                    raise AnalysisError(f"phase {index + 1}: {' and '.join(sources)} are joined")
            for name, cap in self.capacitors.items():
                for plate in (cap.top, cap.bottom):
                    if plate in SOURCES:
                        continue
                    touching = [s for s in phase if plate in (self.switches[s].one, self.switches[s].other)]
                    if not touching:
                        raise AnalysisError(f"phase {index + 1}: capacitor {name} is left floating at {plate}")
            self.islands.append(joined)

    # steady state in the slow-switching limit

    def steady_state(self, vin, charge):
        """Capacitor voltages (top minus bottom) at the end of each phase and VOUT, with 'charge' (C) delivered
        into VOUT each period: ({capacitor: [volts at the end of phase 1, ...]}, vout)."""
        caps = list(self.capacitors)
        count = len(self.phases)
        # unknowns: each floating island's potential in each phase, then VOUT
        floating = [sorted({rep for node, rep in joined.items()
                            if not any(joined[s] == rep for s in SOURCES)}) for joined in self.islands]
        index = {}
        for phase, reps in enumerate(floating):
            for rep in reps:
                index[(phase, rep)] = len(index)
        vout_index = len(index)
        size = vout_index + 1

        def potential(phase, node):
            """(coefficients, constant) of a node's potential in a phase."""
            row = numpy.zeros(size)
            rep = self.islands[phase][node]
            for source in SOURCES:
                if self.islands[phase][source] == rep:
                    if source == "VIN":
                        return row, vin
                    if source == "VSS":
                        return row, 0.0
                    row[vout_index] = 1.0
                    return row, 0.0
            row[index[(phase, rep)]] = 1.0
            return row, 0.0

        def cap_voltage(phase, name):
            cap = self.capacitors[name]
            top, top_k = potential(phase, cap.top)
            bottom, bottom_k = potential(phase, cap.bottom)
            return top - bottom, top_k - bottom_k

        def cap_charge(phase, name):
            """(coefficients, constant) of the charge into the top plate during a phase."""
            now, now_k = cap_voltage(phase, name)
            before, before_k = cap_voltage((phase - 1) % count, name)
            farad = self.capacitors[name].farad
            return farad * (now - before), farad * (now_k - before_k)

        rows, rhs = [], []
        for phase, reps in enumerate(floating):
            for rep in reps:
                row, constant = numpy.zeros(size), 0.0
                for name in caps:
                    cap = self.capacitors[name]
                    sign = (self.islands[phase][cap.top] == rep) - (self.islands[phase][cap.bottom] == rep)
                    if sign:
                        q, k = cap_charge(phase, name)
                        row, constant = row + sign * q, constant + sign * k
                rows.append(row)
                rhs.append(-constant)
        # the charge that leaves the network into VOUT over a period
        row, constant = numpy.zeros(size), 0.0
        for phase in range(count):
            q, k = self._source_charge(phase, "VOUT", cap_charge)
            row, constant = row + q, constant + k
        rows.append(-row)
        rhs.append(charge + constant)
        matrix = numpy.array(rows)
        solution, _, rank, _ = numpy.linalg.lstsq(matrix, numpy.array(rhs), rcond=None)
        if rank < size:
            raise AnalysisError("the phases leave a capacitor voltage or VOUT undetermined")
        if not numpy.allclose(matrix @ solution, rhs, atol=1e-12 * max(1.0, abs(vin))):
            raise AnalysisError("the phases have no steady state")
        volts = {name: [float(numpy.dot(cap_voltage(p, name)[0], solution) + cap_voltage(p, name)[1])
                        for p in range(count)] for name in caps}
        return volts, float(solution[vout_index])

    def _source_charge(self, phase, source, cap_charge):
        """(coefficients, constant) of the charge that a source puts into the network in a phase: the charge that
        the capacitor plates on its island take."""
        rep = self.islands[phase][source]
        row, constant = None, 0.0
        for name, cap in self.capacitors.items():
            sign = (self.islands[phase][cap.top] == rep) - (self.islands[phase][cap.bottom] == rep)
            if sign:
                q, k = cap_charge(phase, name)
                row = sign * q if row is None else row + sign * q
                constant += sign * k
        if row is None:
            row = numpy.zeros(len(cap_charge(phase, next(iter(self.capacitors)))[0]))
        return row, constant

    # charge multipliers

    def multipliers(self):
        """Charge per unit of output charge: ({capacitor: [into its top plate in each phase]},
        {switch: {phase: through it from 'one' to 'other'}}, {source: [into the network in each phase]})."""
        volts, _ = self.steady_state(1.0, 1.0)
        count = len(self.phases)
        caps = {name: [self.capacitors[name].farad * (volts[name][p] - volts[name][p - 1]) for p in range(count)]
                for name in self.capacitors}
        switches, sources = {}, {s: [0.0] * count for s in SOURCES}
        for phase in range(count):
            joined = self.islands[phase]
            # charge entering each node from capacitor plates (a plate taking charge draws it from its node)
            entering = {node: 0.0 for node in self.nodes}
            for name, cap in self.capacitors.items():
                entering[cap.top] -= caps[name][phase]
                entering[cap.bottom] += caps[name][phase]
            for source in SOURCES:
                rep = joined[source]
                sources[source][phase] = -sum(entering[n] for n in self.nodes if joined[n] == rep)
                entering[source] += sources[source][phase]
            closed = sorted(self.phases[phase])
            for rep in set(joined.values()):
                members = [n for n in self.nodes if joined[n] == rep]
                inside = [s for s in closed if joined[self.switches[s].one] == rep]
                for name, flow in _split(members, {s: self.switches[s] for s in inside}, entering).items():
                    switches.setdefault(name, {})[phase] = flow
        return caps, switches, sources

    def r_ssl(self, frequency, units=1):
        self._check_units(units)
        caps, _, _ = self.multipliers()
        return sum(a * a / (2 * self.capacitors[name].farad * frequency) for name, phases in caps.items()
                   for a in phases) / units

    def r_fsl(self, units=1):
        self._check_units(units)
        _, switches, _ = self.multipliers()
        return sum(self.switches[name].ohm * a * a / self.duty[phase] for name, phases in switches.items()
                   for phase, a in phases.items()) / units

    def r_out(self, frequency, units=1):
        return math.hypot(self.r_ssl(frequency, units), self.r_fsl(units))

    def ratio(self):
        """VOUT / VIN with no load."""
        _, vout = self.steady_state(1.0, 0.0)
        return vout

    def _check_units(self, units):
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise AnalysisError(f"units: {units!r} is not a whole number of at least 1")
        # interleaved units spread over the phases evenly; a single unit stands alone
        if units > 1 and units % len(self.phases):
            raise AnalysisError(f"units: {len(self.phases)} phases do not divide {units} units")


def _split(members, switches, entering):
    """Charge through each switch of one island, shared as the conductances share it: {switch: from one to other}."""
    if not switches:
        return {}
    nodes = sorted(members)
    position = {node: i for i, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for switch in switches.values():
        a, b, g = position[switch.one], position[switch.other], 1 / switch.ohm
        laplacian[a, a] += g
        laplacian[b, b] += g
        laplacian[a, b] -= g
        laplacian[b, a] -= g
    injected = numpy.array([entering[node] for node in nodes])
    # ground the first node; the injections of an island sum to zero
    potential = numpy.zeros(len(nodes))
    potential[1:] = numpy.linalg.solve(laplacian[1:, 1:], injected[1:]) if len(nodes) > 1 else []
    return {name: float((potential[position[s.one]] - potential[position[s.other]]) / s.ohm)
            for name, s in switches.items()}


def series_parallel_2to1(farad, ohms):
    """One 2:1 series-parallel unit: phase 1 puts C between VIN and VOUT (S1, S3), phase 2 across VOUT (S2, S4)."""
    r1, r2, r3, r4 = ohms
    return Converter({"C": Capacitor("TOP", "BOT", farad)},
                     {"S1": Switch("VIN", "TOP", r1), "S2": Switch("TOP", "VOUT", r2),
                      "S3": Switch("BOT", "VOUT", r3), "S4": Switch("BOT", "VSS", r4)},
                     [{"S1", "S3"}, {"S2", "S4"}])


def series_parallel_3to2(farad, ohm):
    """The 3:2 series-parallel converter: two capacitors in parallel between VIN and VOUT, then in series from VSS
    to VOUT."""
    caps = {"C1": Capacitor("T1", "B1", farad), "C2": Capacitor("T2", "B2", farad)}
    switches = {"A1": Switch("VIN", "T1", ohm), "A2": Switch("VIN", "T2", ohm), "A3": Switch("B1", "VOUT", ohm),
                "A4": Switch("B2", "VOUT", ohm), "B1": Switch("B1", "VSS", ohm), "B2": Switch("T1", "B2", ohm),
                "B3": Switch("T2", "VOUT", ohm)}
    return Converter(caps, switches, [{"A1", "A2", "A3", "A4"}, {"B1", "B2", "B3"}])


def charge_share(time, volts, farad, boundaries):
    """Charge (C) into a capacitor between consecutive phase boundaries, from its voltage (top minus bottom) at
    each boundary: dQ = C (Vf - Vi). Boundaries must lie inside the waveform and rise."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if len(boundaries) < 2:
        raise AnalysisError("charge_share: needs at least two boundaries")
    if any(later <= earlier for earlier, later in zip(boundaries, boundaries[1:])):
        raise AnalysisError("charge_share: the boundaries do not rise")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise AnalysisError("charge_share: a boundary lies outside the waveform")
    at = numpy.interp(boundaries, time, volts)
    return [float(farad * (later - earlier)) for earlier, later in zip(at, at[1:])]


# Efficiency prediction: the conduction loss from R_out and every other loss as an energy per period of one unit

def gate_loss(charge, low, high):
    """Energy (J) per period lost in driving a gate between two rails: the charge is drawn from the high rail as the
    gate rises and handed to the low rail as it falls, so the loss is the charge times the swing."""
    if charge < 0 or high < low:
        raise AnalysisError(f"gate_loss: charge {charge} C between {low} V and {high} V")
    return charge * (high - low)


def plate_loss(farad, swing):
    """Energy (J) per period lost in a plate's parasitic capacitance that swings by 'swing' once up and once down:
    C swing^2, the charge drawn from the upper rail less what its lower rail takes back."""
    if farad < 0:
        raise AnalysisError(f"plate_loss: {farad} F is negative")
    return farad * swing * swing


def transition_loss(energies, transitions=2):
    """Energy (J) per period from a cell's energies per transition by rail {rail: J}, 'transitions' a period. Energy
    returned into VOUT (negative on VTF, which is VOUT in operation) is delivered, not lost, so it counts negative."""
    return transitions * sum(energies.values())


def efficiency(converter, units, vin, current, frequency, per_period):
    """Predicted efficiency at a load current: VOUT is the unloaded ratio times VIN less the current through R_out,
    the conduction loss is current^2 R_out, and per_period {name: J} holds every other loss of one unit per period.
    Returns (efficiency, vout, {name: watts} of every loss)."""
    if current <= 0 or frequency <= 0:
        raise AnalysisError(f"efficiency: current {current} A and frequency {frequency} Hz must be positive")
    r_out = converter.r_out(frequency, units)
    vout = converter.ratio() * vin - current * r_out
    if vout <= 0:
        raise AnalysisError(f"efficiency: {current} A through {r_out:.4g} ohm leaves no output")
    losses = {"conduction": current * current * r_out}
    losses.update({name: joules * frequency * units for name, joules in per_period.items()})
    out = vout * current
    return out / (out + sum(losses.values())), vout, losses


GATE_DECK = """\
* gate charge of one {model}, gate from {off:g} V to {on:g} V and back, drain from {drain_off:g} V to {drain_on:g} V
.lib "{models}/cornerMOS{family}.lib" mos_{process}
.temp {temp:g}
vgate g 0 pwl(0 {off:g} 1n {off:g} 2n {on:g} 6n {on:g} 7n {off:g} 12n {off:g})
vdrain d 0 pwl(0 {drain_off:g} 3n {drain_off:g} 4n {drain_on:g} 9n {drain_on:g} 10n {drain_off:g} 12n {drain_off:g})
vsource s 0 {source:g}
vbody b 0 {body:g}
xdut d g s b {model} w={width:g}u l={length:g}u ng={fingers}
.control
set num_threads=1
tran 1p 12n 0 1p
meas tran charge integ i(vgate) from={high_from} to={high_to}
.endc
.end
"""


def gate_charge(folder, model, size, off, on, drain, source, body, process="tt", temp=27.0):
    """Charge (C) a gate's driver gives it over one period, from a short ngspice run of the kit's device: the gate
    steps from 'off' to 'on', the drain then moves as the switch closes, the gate steps back and the drain returns.
    drain is a pair (while off, while on), or one level held throughout. The figure is the net charge the source
    gives while the gate sits at its upper level, rising edge included, since a driver draws that from its upper
    rail and hands everything else to its lower one; so the charge that a drain swing couples in through the
    overlap while the gate is held high counts too. A net charge over the interval is immune to the step-to-step
    ringing of an ideal source's current."""
    width, length, fingers = size
    drain_off, drain_on = drain if isinstance(drain, tuple) else (drain, drain)
    family = "hv" if "_hv_" in model else "lv"
    high_from, high_to = ("1n", "6n") if on > off else ("6n", "12n")
    deck = Path(folder) / f"gate_{model}.sp"
    deck.write_text(GATE_DECK.format(model=model, off=off, on=on, models=tech.kit_root() / "libs.tech" / "ngspice" /
                                     "models", family=family, process=process, temp=temp, drain_off=drain_off,
                                     drain_on=drain_on, source=source, body=body, width=width, length=length,
                                     fingers=fingers, high_from=high_from, high_to=high_to))
    text = measure.run_ngspice(deck, deck.with_suffix(".log"))
    # ngspice prints the integral with its limits after it: "charge = -5.7e-14 from= ... to= ..."
    found = re.findall(rf"^\s*charge\s*=\s*({measure.NUMBER})\s+from=", text, re.M)
    if len(found) != 1:
        raise AnalysisError(f"gate_charge: expected one charge figure in {deck.with_suffix('.log')}, found {len(found)}")
    # the source's current flows into its plus terminal, so the charge it gives the gate is the negative integral
    return -float(found[0])


SUBSTRATE = ("untied_substrate", "0", "VSS", "VSUBS")


def plate_capacitance(netlist, cell, plate):
    """Capacitance (F) from one net of an extracted subcircuit to the substrate (Magic's untied_substrate, or
    ground): the plate parasitic that plate_loss takes."""
    ports, lines = subckt(netlist, cell)
    total, found = 0.0, False
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = {words[1], words[2]}
        if plate in ends and ends - {plate} and (ends - {plate}).pop() in SUBSTRATE:
            total += number(words[3])
            found = True
    if plate not in ports and not any(plate in line.split()[1:3] for line in lines):
        raise AnalysisError(f"plate_capacitance: {cell} has no net {plate}")
    if not found:
        raise AnalysisError(f"plate_capacitance: {cell} holds no capacitor from {plate} to the substrate")
    return total
