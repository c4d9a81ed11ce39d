#!/usr/bin/env python3
"""Schematic-level 8-unit tile of the sizing study, from the signed-off netlists in views/; run outside CI."""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, measure, sizing, tech, waves  # noqa: E402
from carpetcap.primitives.shifters import idle_levels  # noqa: E402

CELLS = ("cc_nonoverlap", "cc_level_shifter", "cc_level_shifter_safe_high", "cc_level_shifter_bottom",
         "cc_vbn_bias", "cc_run", "cc_switch_top", "cc_switch_bottom")


EDGE = 100e-12


def inverter(name, node_in, node_out, stage, high, low):
    """One hv inverter of a driver chain; the PMOS well sits on its own source rail."""
    n_width, p_width = stage
    return [f"xp{name} {node_out} {node_in} {high} {high} sg13_hv_pmos w={p_width:g}u l=0.4u ng=1",
            f"xn{name} {node_out} {node_in} {low} 0 sg13_hv_nmos w={n_width:g}u l=0.45u ng=1"]


def chain(name, node_in, node_out, stages, high, low):
    lines, here = [], node_in
    for index, stage in enumerate(stages):
        there = node_out if index == len(stages) - 1 else f"{name}_{index}"
        lines += inverter(f"{name}_{index}", here, there, stage, high, low)
        here = there
    return lines


def unit(k, design, vddl):
    """Unit k: its PHASE source, non-overlap cell, four shifters, four driver chains, switches and flying capacitor."""
    period = 1 / design.frequency
    delay = sizing.entry(design, k) * period
    low, high = 0.0, vddl
    # a unit that would have entered phase 1 before time 0 starts high and falls first
    if delay >= period / 2:
        delay, low, high = delay - period / 2, vddl, 0.0
    lines = [f"* unit {k}",
             f"vph{k} ph{k} 0 pulse({low:g} {high:g} {delay:.6e} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} "
             f"{period:.6e})",
             f"xnoc{k} ph{k} en t1_{k} t2_{k} b1_{k} b2_{k} vddl 0 cc_nonoverlap",
             f"xls1_{k} t1_{k} fs1 o1_{k} vin vout vbn vbp vddl 0 cc_level_shifter_safe_high",
             f"xls2_{k} t2_{k} fs2 o2_{k} vin vout vbn vbp vddl 0 cc_level_shifter",
             f"xlb3_{k} b1_{k} o3_{k} vout vddl 0 cc_level_shifter_bottom",
             f"xlb4_{k} b2_{k} o4_{k} vout vddl 0 cc_level_shifter_bottom"]
    for switch, (source, high, low) in {"1": ("o1", "vin", "vout"), "2": ("o2", "vin", "vout"),
                                        "3": ("o3", "vout", "0"), "4": ("o4", "vout", "0")}.items():
        lines += chain(f"d{switch}_{k}", f"{source}_{k}", f"g{switch}_{k}", design.drivers[f"S{switch}"], high, low)
    lines += [f"xtop{k} vin top{k} vout g1_{k} g2_{k} run 0 cc_switch_top",
              f"xbot{k} vout bot{k} 0 g3_{k} g4_{k} cc_switch_bottom"]
    for cell in range(design.cells_per_unit):
        lines.append(f"xc{k}_{cell} top{k} bot{k} cap_cmim w={design.side:g}u l={design.side:g}u")
    # the plates' capacitance to substrate from the extracted cc_cmim_unit
    scale = design.cells_per_unit * sizing.plate_scale(design)
    lines += [f"cpt{k} top{k} 0 {scale * design.plate_top:.6e}", f"cpb{k} bot{k} 0 {scale * design.plate_bottom:.6e}"]
    return lines


def hint_lines(k, netlist, vin, vout, vbn, vbp, vddl, phase):
    """Operating-point hints for unit k in its phase at time 0: the noc's flip-flop running (Q high), each latch on
    the side its input asks for."""
    outer = {"VIN": "vin", "VTF": "vout", "VBN": "vbn", "VBP": "vbp", "VDDL": "vddl", "VSS": "0"}
    lines = []
    for switch, cell, high in (("1", "cc_level_shifter_safe_high", phase == 1), ("2", "cc_level_shifter", phase == 2)):
        dut = bench.Dut(netlist, cell, f"xls{switch}_{k}",
                        dict(outer, IN=f"t{switch}_{k}", FORCE=f"fs{switch}", OUT=f"o{switch}_{k}"))
        lines.append(dut.nodeset(idle_levels(vin, vout, vbn, vbp, vddl, high)))
    for switch, ask, high in (("3", "b1", phase == 1), ("4", "b2", phase == 2)):
        dut = bench.Dut(netlist, "cc_level_shifter_bottom", f"xlb{switch}_{k}",
                        {"IN": f"{ask}_{k}", "OUT": f"o{switch}_{k}", "VOUT": "vout", "VDDL": "vddl", "VSS": "0"})
        lines.append(dut.nodeset({"A1": 0.0 if high else vout, "A2": vout if high else 0.0}))
    noc = bench.Dut(netlist, "cc_nonoverlap", f"xnoc{k}",
                    {"PHASE": f"ph{k}", "EN": "en", "T1": f"t1_{k}", "T2": f"t2_{k}", "B1": f"b1_{k}", "B2": f"b2_{k}",
                     "VDDL": "vddl", "VSS": "0"})
    lines.append(noc.nodeset({"Q": vddl, "QB": 0.0, "M": vddl, "MB": 0.0}))
    return lines


def header(design, where, views, title):
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    process = where["process"]
    lines = [f"* {title}, {design.units} units, {design.frequency / 1e6:g} MHz, {where['name']}",
             f".lib \"{models}/cornerMOShv.lib\" {sizing.MOS[process]}",
             f".lib \"{models}/cornerMOSlv.lib\" {sizing.MOS[process]}",
             f".lib \"{models}/cornerCAP.lib\" {sizing.CAP[process]}",
             f".temp {where['temp']:g}"]
    lines += [f".include \"{Path(views) / (cell + '.spice')}\"" for cell in CELLS]
    vin, vddl = where["vin"], where["vddl"]
    lines += [f"vvin vin 0 {vin:g}", f"vvddl vddl 0 {vddl:g}", f"ven en 0 {vddl:g}", f"vvbp vbp 0 {vin - 3.0:g}",
              "xbias vin vbn vbr 0 cc_vbn_bias",
              "xrun en run fs1 fs2 vin vbr vbp 0 cc_run"]
    return lines


# the two units of the states deck, one in each phase, named so that their nets map onto any unit's
STATE_UNITS = {1: 101, 2: 102}


def states_deck(design, where, views, start):
    """One unit held in each phase, its plates and VOUT on sources, for the operating point of every node that the
    tile's run starts from. The tile alone gives ngspice no operating point: VOUT and the plates form islands of
    capacitors that only the switching defines, and gmin stepping fails on them. The tile's run then holds every
    node at these levels for its own operating point."""
    vin, vout, vddl = where["vin"], start["vout"], where["vddl"]
    lines = header(design, where, views, "sizing study states")
    lines.append(f"vvout vout 0 {vout:.6f}")
    netlist = "\n".join((Path(views) / f"{cell}.spice").read_text() for cell in CELLS)
    bias = bench.Dut(netlist, "cc_vbn_bias", "xbias", {"VIN": "vin", "VBN": "vbn", "VBR": "vbr", "VSS": "0"})
    hints = [bench.bias_hints(bias, vin)]
    for phase, label in STATE_UNITS.items():
        held = unit(label, design, vddl)
        held = [line for line in held if not line.startswith(("vph", "xc", "cpt", "cpb"))]
        top, bottom = (vin, vout) if phase == 1 else (vout, 0.0)
        held += [f"vph{label} ph{label} 0 {vddl if phase == 1 else 0.0:g}",
                 f"vtop{label} top{label} 0 {top:.6f}", f"vbot{label} bot{label} 0 {bottom:.6f}"]
        lines += held
        hints += hint_lines(label, netlist, vin, vout, vin / 2, vin - 3.0, vddl, phase)
    # held, not hinted: the latches and the bias stacks have more than one solution and gmin stepping loses hints
    lines += [line.replace(".nodeset", ".ic", 1) for line in hints]
    lines += [".control", "set num_threads=1", "tran 1p 2p", "set filetype=ascii", "write states.raw all", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_states(path):
    """{node: volts} at the first point of an ASCII raw file, the operating point a run starts from; currents are
    left out."""
    text = Path(path).read_text()
    try:
        names_part = text.split("\nVariables:", 1)[1].split("\nValues:", 1)
    except IndexError:
        raise measure.MeasureError(f"{path}: no Variables and Values sections") from None
    names = [line.split()[1] for line in names_part[0].strip().splitlines()]
    # the first point of the run, after its index
    values = [float(word) for word in names_part[1].split()[1:len(names) + 1]]
    if len(values) != len(names):
        raise measure.MeasureError(f"{path}: {len(names)} variables but {len(values)} values")
    # the models' own inner nodes (n.<instance>...#bp) are left out; ngspice takes no .ic on them
    return {name[2:-1]: value for name, value in zip(names, values) if name.startswith("v(") and "#" not in name}


def starting_levels(states, design, start):
    """.ic entries of the tile: the shared nodes as the states deck left them, and every unit's nodes as the
    held unit of its phase left them, with the plates and VOUT of the bookkeeping's steady state."""
    levels = {}
    for node, volts in states.items():
        labels = [label for label in STATE_UNITS.values() if str(label) in node]
        if not labels:
            levels[node] = volts
            continue
        for k in range(design.units):
            if STATE_UNITS[start["phase"][k]] == labels[0]:
                levels[node.replace(str(labels[0]), str(k))] = volts
    for name in ("vin", "vddl", "en", "vbp", "0"):
        levels.pop(name, None)
    levels["vout"] = start["vout"]
    for k in range(design.units):
        levels[f"top{k}"], levels[f"bot{k}"] = start["top"][k], start["bottom"][k]
    return levels


def deck(design, where, light, heavy, views, levels):
    """The tile at one point from the starting levels, light load for the first design.settle periods, then a step
    to heavy with a 10 ns edge."""
    period = 1 / design.frequency
    vddl = where["vddl"]
    lines = header(design, where, views, "sizing study tile")
    step_at = design.settle * period
    lines += [f"xdecap vout 0 cap_cmim w={design.decap_side:g}u l={design.decap_side:g}u",
              f"iload vout 0 pwl(0 {light:g} {step_at:.6e} {light:g} {step_at + sizing.STEP_EDGE:.6e} {heavy:g})"]
    for k in range(design.units):
        lines += unit(k, design, vddl)
    entries = [f"v({node})={volts:.6g}" for node, volts in sorted(levels.items())]
    for first in range(0, len(entries), 8):
        lines.append(".ic " + " ".join(entries[first:first + 8]))
    stop = (design.settle + design.after) * period
    vectors = ["v(vout)", "i(vvin)", "i(vvddl)", "i(ven)", "i(vvbp)"] + [f"i(vph{k})" for k in range(design.units)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {design.step:g} {stop:.6e} 0 {design.step:g}",
              f"wrdata tile.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("point", choices=[p["name"] for p in sizing.POINTS])
    parser.add_argument("--out", required=True, help="run folder, one per point")
    parser.add_argument("--deck-only", action="store_true")
    parser.add_argument("--views", type=lambda text: Path(text).resolve(), default=ROOT / "views",
                        help="folder of the cells' netlists")
    parser.add_argument("--periods", type=int, help="stop after this many periods (a timing run)")
    parser.add_argument("--side", type=float, help="MIM cell side (um), instead of the design's")
    parser.add_argument("--frequency", type=float, help="switching frequency (Hz), instead of the design's")
    args = parser.parse_args(argv)
    design = sizing.DESIGN
    if args.side:
        design = dataclasses.replace(design, side=args.side)
    if args.frequency:
        design = dataclasses.replace(design, frequency=args.frequency)
    point = sizing.point(args.point)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    if args.periods:
        design = dataclasses.replace(design, settle=args.periods, after=0)
    start = sizing.steady_state(design, point, sizing.LIGHT)
    states = folder / "states.sp"
    states.write_text(states_deck(design, point, args.views, start))
    measure.run_ngspice(states, folder / "states.log", minutes=30)
    levels = starting_levels(read_states(folder / "states.raw"), design, start)
    path = folder / "tile.sp"
    path.write_text(deck(design, point, sizing.LIGHT, sizing.HEAVY, args.views, levels))
    if args.deck_only:
        return 0
    measure.run_ngspice(path, folder / "tile.log", minutes=24 * 60)
    if args.periods:
        return 0
    data = waves.read(folder / "tile.txt")
    figures = sizing.figures(data, design, point)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
