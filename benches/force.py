#!/usr/bin/env python3
"""FORCE on the top shifters: time for the output to reach its safe side, with and without VDDL."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, waves  # noqa: E402
from carpetcap.primitives.shifters import FORCE_ABOVE_VBP, idle_levels, vbn_nominal, vbp_nominal  # noqa: E402

# cell: (prefix of its figures, safe side)
CELLS = {"cc_level_shifter": ("low_", "low"), "cc_level_shifter_safe_high": ("high_", "high")}

# (name, VDDL present, input high); with VDDL the latch starts where its input put it, without VDDL on the side
# away from the safe one, where a lost VDDL can leave it
CASES = (("in_low", True, False), ("in_high", True, True), ("unpowered", False, False))

ASSERT = 5e-9
EDGE = 0.1e-9
STOP = 25e-9
STEP = 20e-12
LOAD = 50e-15

# within this share of the swing from the safe rail
BAND = 0.1


def outer_nets(index):
    return {"IN": f"in{index}", "FORCE": f"force{index}", "OUT": f"out{index}", "VIN": "vin", "VTF": "vtf",
            "VBN": "vbn", "VBP": "vbp", "VDDL": f"vddl{index}", "VSS": "0"}


def measure_all(found):
    netlist = bench.netlist_text(found)
    vin, vddl = found.vdd, found.vddl
    vtf = vin / 2
    released = vbp_nominal(vin) + FORCE_ABOVE_VBP
    lines = [f"vvin vin 0 {vin:g}", f"vvtf vtf 0 {vtf:g}", f"vvbn vbn 0 {vbn_nominal(vin):g}",
             f"vvbp vbp 0 {vbp_nominal(vin):g}"]
    duts = []
    for cell in CELLS:
        for name, powered, high in CASES:
            index = len(duts)
            dut = bench.Dut(netlist, cell, f"xdut{index}", outer_nets(index))
            starts_high = high if powered else CELLS[cell][1] == "low"
            duts.append((cell, name, dut, starts_high))
            supply = vddl if powered else 0.0
            lines += [
                f"vvddl{index} vddl{index} 0 {supply:g}",
                f"vin{index} in{index} 0 {supply if high else 0.0:g}",
                f"vforce{index} force{index} 0 pulse({released:g} {vin:g} {ASSERT:g} {EDGE:g} {EDGE:g} 1 2)",
                dut.line(),
                f"cload{index} out{index} 0 {LOAD:g}",
                dut.nodeset(idle_levels(vin, vtf, vbn_nominal(vin), vbp_nominal(vin), supply, starts_high)),
            ]
    outputs = [f"v(out{index})" for index in range(len(duts))]
    data = bench.simulate(found, "force", "\n".join(lines), outputs, f"tran {STEP:g} {STOP:g} 0 {STEP:g}")

    asserted = ASSERT + EDGE / 2
    figures = {}
    for index, (cell, name, _, starts_high) in enumerate(duts):
        prefix, safe = CELLS[cell]
        bench.check_side(data["time"], data[f"v(out{index})"], asserted, vtf, vin, starts_high,
                         f"force: {cell} ({name}) when FORCE rises")
        band = BAND * (vin - vtf)
        low, high = (vtf - band, vtf + band) if safe == "low" else (vin - band, vin + band)
        reached = waves.settled(data["time"], data[f"v(out{index})"], low, high, asserted)
        figures[f"{prefix}{name}_ns"] = (reached - asserted) * 1e9
    figures["time_ns"] = max(figures.values())
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "force"))
