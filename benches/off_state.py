#!/usr/bin/env python3
"""Operating point of benches/off_state.sp, eight disabled top switch pairs into 1.5 kohm, at tt 27 C and ff 125 C
on the extracted cc_switch_top. Outside signoff and CI; doc/switch_ron.md holds the figures."""

import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import budget, measure, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "off_state.sp"
CELL = "cc_switch_top"
UNITS = 8
LOAD = 1.5e3
POINTS = {"tt_27": ("tt", 27), "ff_125": ("ff", 125)}
CORNER_LINES = (".lib cornerMOShv.lib mos_tt", ".temp 27")
# each device of the cell by the port on its gate
GATES = {"G1": "s1", "G2": "s2", "RUN": "s2b"}
OUTER = {"VIN": "vin", "VOUT": "vout", "G1": "g1", "G2": "g2", "RUN": "run", "VSS": "0"}


def at_corner(text, process, temp):
    """The deck with its model section and temperature set to the point's."""
    for line, new in zip(CORNER_LINES, (f".lib cornerMOShv.lib mos_{process}", f".temp {temp:g}")):
        if text.count(line + "\n") != 1:
            raise MeasureError(f"off_state: the deck does not hold the line {line!r} exactly once")
        text = text.replace(line + "\n", new + "\n")
    return text


def printed(text, names):
    """{name: value} of the named vectors in ngspice's print output; a missing, repeated or garbled one fails."""
    try:
        return budget.printed(text, names, "off_state")
    except budget.BudgetError as problem:
        raise MeasureError(str(problem)) from None


def unit_nets(unit, ports, nets):
    """ngspice's name of each net of unit k: the deck's net for a port, topk for TOP, xuk.net inside."""
    outer = dict(OUTER, TOP=f"top{unit}")
    return waves.node_names(ports, [outer[port] for port in ports], f"xu{unit}", nets)


def vector(name):
    return "0" if name == "0" else f"v({name})"


def vectors(netlist):
    ports, parts = waves.devices(netlist, CELL)
    nets = {net for part in parts for net in (part.drain, part.gate, part.source)}
    names = {vector(name) for unit in range(1, UNITS + 1) for name in unit_nets(unit, ports, nets).values()}
    return sorted(names - {"0"}) + ["i(vvin)"]


def stress(netlist, values):
    """{device: (largest |VGS|, largest |VGD|)} over every unit, the source being the lower channel terminal of an
    NMOS and the higher of a PMOS."""
    ports, parts = waves.devices(netlist, CELL)
    nets = {net for part in parts for net in (part.drain, part.gate, part.source)}
    worst = {}
    for unit in range(1, UNITS + 1):
        names = unit_nets(unit, ports, nets)

        def volts(net):
            name = vector(names[net])
            if name == "0":
                return 0.0
            if name not in values:
                raise MeasureError(f"off_state: no value for {name}")
            return values[name]

        for part in parts:
            if part.gate not in GATES:
                raise MeasureError(f"off_state: {part.name} has its gate on {part.gate}, which is no switch's gate")
            gate = volts(part.gate)
            ends = sorted((volts(part.drain), volts(part.source)))
            source, drain = ends if "_nmos" in part.model else ends[::-1]
            device = GATES[part.gate]
            old = worst.get(device, (0.0, 0.0))
            worst[device] = (max(old[0], abs(gate - source)), max(old[1], abs(gate - drain)))
    missing = [device for device in GATES.values() if device not in worst]
    if missing:
        raise MeasureError(f"off_state: the netlist has no device {missing[0]}")
    return worst


def figures(netlist, values):
    found = {"vin_current_na": -values["i(vvin)"] * 1e9, "vout_uv": values["v(vout)"] * 1e6,
             "load_current_na": values["v(vout)"] / LOAD * 1e9}
    middles = [value for name, value in values.items() if name.endswith(".mid)")]
    if middles:
        found["mid_v"] = max(middles)
    for device, (gate_source, gate_drain) in stress(netlist, values).items():
        found[f"{device}_vgs_v"] = gate_source
        found[f"{device}_vgd_v"] = gate_drain
    return found


def run(point, extracted, out):
    process, temp = POINTS[point]
    folder = Path(out) / point
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(extracted).read_text()
    shutil.copy(extracted, folder / f"{CELL}.spice")
    deck = folder / "off_state.sp"
    deck.write_text(at_corner(DECK.read_text(), process, temp))
    text = measure.run_ngspice(deck, folder / "off_state.log")
    return figures(netlist, printed(text, vectors(netlist)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/off_state.py", description=__doc__.split("\n")[0])
    parser.add_argument("extracted", help="cc_switch_top.spice from signoff extract")
    parser.add_argument("--out", default="build/off_state")
    args = parser.parse_args(argv)
    try:
        for point in POINTS:
            for name, number in run(point, args.extracted, args.out).items():
                print(f"{point} {name} = {number:.6g}")
    except (MeasureError, OSError) as problem:
        print(f"off_state: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
