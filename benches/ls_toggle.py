#!/usr/bin/env python3
"""Top-domain level shifters toggled at 15 MHz over VIN's range: input edges missed, extra output edges, and the
largest delay of the cases that followed every edge."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import FORCE_ABOVE_VBP, idle_levels, vbn_nominal, vbp_nominal  # noqa: E402

# cell: prefix of its figures
CELLS = {"cc_level_shifter": "", "cc_level_shifter_safe_high": "high_"}

PERIOD = 1 / 15e6
# from the second period on, each period repeated the one before to 0.4 ps at every corner, so two are judged
PERIODS = 3
JUDGED_FROM = 1
EDGE = 0.1e-9
LOAD = 50e-15
STEP = 50e-12

# (VIN, VTF as a share of VIN) at both ends of VIN; the corner's own VIN runs with VTF at VIN/2
ENDS = ((3.0, 0.45), (3.6, 0.55))


def supplies(vin):
    """(VIN, VTF) of each case."""
    return [(vin, vin / 2)] + [(volts, share * volts) for volts, share in ENDS]


def outer_nets(index):
    return {"IN": "in", "FORCE": f"force{index}", "OUT": f"out{index}", "VIN": f"vin{index}", "VTF": f"vtf{index}",
            "VBN": f"vbn{index}", "VBP": f"vbp{index}", "VDDL": f"vddl{index}", "VSS": "0"}


def circuit(found, duts):
    """Every case on its own supplies and 50 fF, all from one square wave."""
    vddl = found.vddl
    lines = [f"vinput in 0 {bench.square(vddl, PERIOD, EDGE)}"]
    for index, (dut, vin, vtf) in enumerate(duts):
        vbn, vbp = vbn_nominal(vin), vbp_nominal(vin)
        lines += [
            f"vvin{index} vin{index} 0 {vin:g}",
            f"vvtf{index} vtf{index} 0 {vtf:g}",
            f"vvbn{index} vbn{index} 0 {vbn:g}",
            f"vvbp{index} vbp{index} 0 {vbp:g}",
            f"vvddl{index} vddl{index} 0 {vddl:g}",
            f"vforce{index} force{index} vbp{index} {FORCE_ABOVE_VBP:g}",
            dut.line(),
            f"cload{index} out{index} 0 {LOAD:g}",
            # the input starts low; the latch has no other pull and the operating point can fail without hints
            dut.nodeset(idle_levels(vin, vtf, vbn, vbp, vddl)),
        ]
    return "\n".join(lines)


def figures(counts, delays=None):
    """Missed and extra edges of each cell over its cases, the two together, and the largest delay where every case
    of the cell followed every edge. The delay is the analog figure that shows mismatch acting on a run whose counts
    are all 0."""
    found = {}
    for cell, errors in counts.items():
        prefix = CELLS[cell]
        missed = sum(missing for missing, _ in errors)
        extra = sum(more for _, more in errors)
        found[f"{prefix}missed_edges"] = missed
        found[f"{prefix}extra_edges"] = extra
        found[f"{prefix}edges"] = missed + extra
        worst = (delays or {}).get(cell)
        if worst and None not in worst and missed + extra == 0:
            found[f"{prefix}delay_ns"] = max(worst) * 1e9
    return found


def measure_all(found):
    netlist = bench.netlist_text(found)
    duts = []
    for cell in CELLS:
        for vin, vtf in supplies(found.vdd):
            index = len(duts)
            duts.append((bench.Dut(netlist, cell, f"xdut{index}", outer_nets(index)), vin, vtf))
    outputs = [f"v(out{index})" for index in range(len(duts))]
    data = bench.simulate(found, "ls_toggle", circuit(found, duts), ["v(in)"] + outputs,
                          f"tran {STEP:g} {PERIODS * PERIOD:g} 0 {STEP:g}")

    counts = {cell: [] for cell in CELLS}
    delays = {cell: [] for cell in CELLS}
    start, end = JUDGED_FROM * PERIOD, PERIODS * PERIOD
    for index, (dut, vin, vtf) in enumerate(duts):
        time, driven, response = data["time"], data["v(in)"], data[f"v(out{index})"]
        counts[dut.cell].append(waves.edge_errors(time, driven, response, found.vddl / 2, vtf, vin, start, end,
                                                  PERIOD / 2))
        # a case that misses an edge has no delay; its count fails the row
        try:
            delays[dut.cell].append(max(waves.delays(time, driven, response, found.vddl / 2, (vin + vtf) / 2, start,
                                                     end)))
        except MeasureError:
            delays[dut.cell].append(None)
    return figures(counts, delays)


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "ls_toggle"))
