"""Plumbing shared by our command benches: signoff's environment, decks, runs and printed figures."""

import os
import sys
import tomllib
from pathlib import Path

import numpy

from . import measure, waves
from .measure import MeasureError

SETTINGS = """\
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
"""


class Setting(dict):
    """signoff's variables for one run, with the corner's supplies as numbers."""

    @property
    def vdd(self):
        return self.number("VDD")

    @property
    def vddl(self):
        return self.number("VDDL")

    @property
    def temp(self):
        return self.number("TEMP")

    def number(self, key):
        try:
            return float(self[key])
        except (KeyError, ValueError):
            raise MeasureError(f"SIGNOFF_{key} is {self.get(key)!r}, not a number") from None


def setting(environ=os.environ):
    found = Setting({key[len("SIGNOFF_"):]: value for key, value in environ.items() if key.startswith("SIGNOFF_")})
    missing = [key for key in ("CORNER", "HEADER", "NETLIST", "DIR") if key not in found]
    if missing:
        raise MeasureError(f"SIGNOFF_{missing[0]} is not set; run the bench from signoff")
    return found


def own_corner(limits, name):
    """The corner of that name in a limits file, with its own vdd and temp."""
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"limits: can't read {limits}: {error}") from None
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1 or "vdd" not in found[0] or "temp" not in found[0]:
        raise MeasureError(f"limits: {limits} has no single corner {name!r} with vdd and temp")
    return found[0]


def conditions(found):
    """The conditions that signoff changed from the corner for this run, {name: text}, from the title line of its
    header ("* CORNER name=value ... [sample N]"). Where a row's `at` repeats the corner's own supply or
    temperature, only the title tells the runs apart. A title that does not match the run fails."""
    try:
        title = Path(found["HEADER"]).read_text().split("\n", 1)[0]
    except OSError as error:
        raise MeasureError(f"header: can't read {found['HEADER']}: {error.strerror}") from None
    words = title.split()
    if words[:2] != ["*", found["CORNER"]]:
        raise MeasureError(f"header: the title {title!r} does not name the corner {found['CORNER']}")
    words = words[2:]
    seed = found.get("SEED", "")
    if seed:
        if words[-2:] != ["sample", seed]:
            raise MeasureError(f"header: the title {title!r} does not name sample {seed}")
        words = words[:-2]
    changed = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not (name and equals and value) or name.lower() in changed:
            raise MeasureError(f"header: can't read the condition {word!r} in the title {title!r}")
        changed[name.lower()] = value
    for name in ("vdd", "temp"):
        if name in changed:
            try:
                agrees = float(changed[name]) == found.number(name.upper())
            except ValueError:
                agrees = False
            if not agrees:
                raise MeasureError(f"header: the title {title!r} sets {name} to {changed[name]}, but SIGNOFF_"
                                   f"{name.upper()} is {found.get(name.upper())!r}")
    return changed


def netlist_text(found):
    try:
        return Path(found["NETLIST"]).read_text()
    except OSError as error:
        raise MeasureError(f"netlist: can't read {found['NETLIST']}: {error.strerror}") from None


def simulate(found, name, body, vectors, analysis, scale="time"):
    """Runs one deck in the run folder and returns its waveforms.

    body holds the circuit, analysis the ngspice commands that make the vectors, which are written out."""
    folder = Path(found["DIR"])
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{found['HEADER']}\"\n.include \"{found['NETLIST']}\"\n{body}\n"
                    f".control\n{SETTINGS}{analysis}\nwrdata {data.name} {' '.join(vectors)}\n.endc\n.end\n")
    measure.run_ngspice(deck, folder / f"{name}.log")
    return waves.read(data, scale)


# The power-up ramp of the benches that hold a cell's safe state with VDDL at 0 V: VIN rises from 0 in RAMP and is
# held for HOLD. Below JUDGED_FROM no device conducts and nothing is judged. VTF and VBP stand for the floor clamp,
# which is not built yet: FLOOR_DROP under VIN and never below 0 V.
RAMP = 10e-6
HOLD = 5e-6
RAMP_STEP = 10e-9
JUDGED_FROM = 1.0
FLOOR_DROP = 3.0


def vin_ramp(vin):
    """VIN's source: from 0 to the corner's VIN in RAMP, then held."""
    return f"vvin vin 0 pwl(0 0 {RAMP:g} {vin:g})"


def floor(net):
    """A source for VTF or VBP that follows the ramp as the floor clamp would."""
    return f"b{net} {net} 0 v = max(0, v(vin) - {FLOOR_DROP:g})"


def ramp_analysis(step=RAMP_STEP):
    return f"tran {step:g} {RAMP + HOLD:g} 0 {step:g}"


def judged(name, supply):
    """Where a ramp is judged: VIN at JUDGED_FROM or above. A ramp that never gets there fails."""
    inside = supply >= JUDGED_FROM
    if not inside.any():
        raise MeasureError(f"{name}: VIN never reached {JUDGED_FROM} V")
    return inside


def stepped(start, changes, edge):
    """A source that starts at 'start' and moves to each (time, level) of changes in 'edge', as ngspice pwl text."""
    points = [(0.0, start)]
    for when, level in changes:
        points += [(when, points[-1][1]), (when + edge, level)]
    return "pwl(" + " ".join(f"{time:g} {volts:g}" for time, volts in points) + ")"


def square(high, period, edge):
    """An input that starts low and rises at half a period, as ngspice pulse text."""
    return f"pulse(0 {high:g} {period / 2:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})"


def held(found, name, body, currents, high):
    """The given currents with the source vinput held at 0 V and at high, each as a pair of values."""
    data = simulate(found, name, body, currents, f"dc vinput 0 {high:g} {high:g}", scale="v-sweep")
    for current in currents:
        if len(data[current]) != 2:
            raise MeasureError(f"{name}: expected the input at 0 V and at {high:g} V, got {len(data[current])} points")
    return data


def report(figures, out=sys.stdout):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}", file=out)


def main(measure_all, label):
    """Prints the figures of measure_all(setting()), or says why not and exits non-zero."""
    try:
        figures = measure_all(setting())
    except (MeasureError, OSError, ValueError) as problem:
        print(f"{label}: {problem}", file=sys.stderr)
        return 1
    report(figures)
    return 0


class Dut:
    """One instance of a cell in a bench deck, with ngspice's vector for each of its nets."""

    def __init__(self, netlist, cell, instance, outer):
        self.cell, self.instance = cell, instance
        self.ports, self.parts = waves.devices(netlist, cell)
        unknown = [port for port in self.ports if port not in outer]
        if unknown:
            raise MeasureError(f"{cell}: the bench has no net for port {unknown[0]}")
        self.outer = [outer[port] for port in self.ports]
        nets = {net for part in self.parts for net in (part.drain, part.gate, part.source, part.body)} | set(self.ports)
        self.names = waves.node_names(self.ports, self.outer, instance, nets)

    def line(self):
        return f"{self.instance} {' '.join(self.outer)} {self.cell}"

    def node(self, net):
        """The vector of one net; extraction writes inner nets in lower case."""
        for name in (net, net.lower()):
            if name in self.names:
                return self.names[name]
        raise MeasureError(f"{self.cell}: no net {net}")

    def nodeset(self, levels, card=".nodeset"):
        """A .nodeset line (or .ic, which holds the nets while the operating point is found) for those of the given
        {net: volts} that the cell has."""
        present = {net: volts for net, volts in levels.items() if net in self.names or net.lower() in self.names}
        if not present:
            raise MeasureError(f"{self.cell}: none of the hinted nets {', '.join(levels)} is in the cell")
        return f"{card} " + " ".join(f"v({self.node(net)})={volts:g}" for net, volts in present.items())

    def vectors(self):
        return sorted({f"v({name})" for name in self.names.values() if name != "0"})

    def stress(self, data):
        return waves.stress(self.parts, data, self.names)

    def device_stress(self, data):
        return waves.device_stress(self.parts, data, self.names)


def write_stress(path, rows):
    """Every device's largest |VGS| and |VGD| over the named runs, as CSV for the datasheet."""
    lines = ["cell,device,model,vgs_v,vgd_v"]
    lines += [f"{cell},{device.name},{device.model},{vgs:.4f},{vgd:.4f}" for cell, device, vgs, vgd in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def vectors(duts):
    return sorted({vector for dut in duts for vector in dut.vectors()})


def check_side(time, out, at, low, high, starts_high, label):
    """Fails unless a latch's output is on the side it was set to at 'at', judged at the middle of low and high. An
    operating point on the other side would hide a flip, or leave a force nothing to do, so it voids the run."""
    share = (float(numpy.interp(at, time, out)) - low) / (high - low)
    if (share > 0.5) != starts_high:
        raise MeasureError(f"{label} is not on the side it was set to at {at:.4g} s")


# the diodes of each stack from VIN down: prefix, top and bottom as a share of VIN, and the gate net that tells
# how many devices a diode has
DIODES = (("U", 1.0, 2 / 3, "VBR"), ("M", 2 / 3, 1 / 3, "VBR"), ("L", 1 / 3, 0.0, "VBR"),
          ("H", 1.0, 1 / 2, "VBN"), ("G", 1 / 2, 0.0, "VBN"))
TAPS = {"VBR": 2 / 3, "VBM": 1 / 3, "VBN": 1 / 2}


def bias_hints(bias, vin):
    """Node hints for the operating point: the diodes of each stack share VIN evenly between their devices."""
    wanted = {net: vin * share for net, share in TAPS.items()}
    for prefix, top, bottom, gate in DIODES:
        # the top diode of the stack has its gates on the tap; extraction renames devices, not labelled nets
        count = sum(1 for part in bias.parts
                    if part.model == "sg13_hv_pmos" and part.gate.upper() == gate and part.drain != part.source)
        if count < 1:
            raise MeasureError(f"vbn: cc_vbn_bias holds no diode with its gates on {gate}")
        for index in range(1, count):
            wanted[f"{prefix}{index}"] = vin * (top - (top - bottom) * index / count)
    # extraction keeps the names of labelled nets only; a hint on a net it renamed is left out
    nodes = []
    for net, volts in wanted.items():
        try:
            nodes.append(f"v({bias.node(net)})={volts:g}")
        except MeasureError:
            if net in ("VBN", "VBR"):
                raise
    return ".nodeset " + " ".join(nodes)
