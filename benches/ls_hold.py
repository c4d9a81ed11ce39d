#!/usr/bin/env python3
"""Top-domain level shifters holding their state: output edges under VTF disturbance and while VDDL goes away."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, waves  # noqa: E402
from carpetcap.primitives.shifters import FORCE_ABOVE_VBP, idle_levels, vbn_nominal, vbp_nominal  # noqa: E402

# cell: prefix of its figures
CELLS = {"cc_level_shifter": "", "cc_level_shifter_safe_high": "high_"}

PERIOD = 1 / 15e6
EDGE = 0.1e-9
LOAD = 50e-15
STEP = 50e-12

# VTF disturbance, periods counted from 0: a square ripple in periods 1 and 2, then slow steps down and back up,
# once with the output low and once with it high, each edge a quarter period after an input edge
VTF_PERIODS = 6
JUDGED_FROM = 1
RIPPLE = 0.06
RIPPLE_PERIODS = (1, 2)
DROP = 0.15
DROP_TIME = 10e-9
# (step down, step back up) in periods; the input is low in the first half of each period
STEPS = ((3.25, 3.75), (4.75, 5.25))

# VDDL falling after FALL_FROM periods; FORCE is asserted FORCE_DELAY after VDDL reaches 0 V. Each fall has its own
# deck, which ends once FORCE is up. Nothing switches with the input held, so these runs take steps of up to
# FALL_STEP. The latch and pulsed nodes moved by the same millivolts as with 50 ps steps at tt, slow_hot and sf_cold.
FALL_FROM = 2
FALLS = {"fast": 1e-9, "slow": 1e-6}
FORCE_DELAY = 200e-9
FORCE_EDGE = 1e-9
FALL_STEP = 0.5e-9


def shared_supplies(vin):
    return [f"vvin vin 0 {vin:g}", f"vvbn vbn 0 {vbn_nominal(vin):g}", f"vvbp vbp 0 {vbp_nominal(vin):g}"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points) + ")"


def vtf_wave(vin):
    """VTF at VIN/2 with the ripple and the step."""
    middle = vin / 2
    points = [(0.0, middle)]
    for period in RIPPLE_PERIODS:
        rise, fall = (period + 0.25) * PERIOD, (period + 0.75) * PERIOD
        points += [(rise, middle), (rise + EDGE, middle + RIPPLE), (fall, middle + RIPPLE), (fall + EDGE, middle)]
    for down, back in STEPS:
        down, back = down * PERIOD, back * PERIOD
        points += [(down, middle), (down + DROP_TIME, middle - DROP), (back, middle - DROP),
                   (back + DROP_TIME, middle)]
    return pwl(points)


def totals(counts, name):
    """Each cell's count summed over its cases, under the cell's prefix."""
    return {f"{CELLS[cell]}{name}": sum(found) for cell, found in counts.items()}


def disturbed(found, netlist):
    vin, vddl = found.vdd, found.vddl
    vtf = vin / 2
    vbn, vbp = vbn_nominal(vin), vbp_nominal(vin)
    lines = shared_supplies(vin) + [f"vvtf vtf 0 {vtf_wave(vin)}", f"vvddl vddl 0 {vddl:g}",
                                    f"vinput in 0 {bench.square(vddl, PERIOD, EDGE)}",
                                    f"vforce force vbp {FORCE_ABOVE_VBP:g}"]
    duts = []
    for index, cell in enumerate(CELLS):
        outer = {"IN": "in", "FORCE": "force", "OUT": f"out{index}", "VIN": "vin", "VTF": "vtf", "VBN": "vbn",
                 "VBP": "vbp", "VDDL": "vddl", "VSS": "0"}
        dut = bench.Dut(netlist, cell, f"xdut{index}", outer)
        duts.append(dut)
        lines += [dut.line(), f"cload{index} out{index} 0 {LOAD:g}",
                  dut.nodeset(idle_levels(vin, vtf, vbn, vbp, vddl))]
    outputs = [f"v(out{index})" for index in range(len(duts))]
    data = bench.simulate(found, "ls_hold_vtf", "\n".join(lines), ["v(in)", "v(vtf)", "v(vin)"] + outputs,
                          f"tran {STEP:g} {VTF_PERIODS * PERIOD:g} 0 {STEP:g}")

    counts = {}
    for index, dut in enumerate(duts):
        missed, extra = waves.edge_errors(data["time"], data["v(in)"], data[f"v(out{index})"], vddl / 2,
                                          data["v(vtf)"], data["v(vin)"], JUDGED_FROM * PERIOD, VTF_PERIODS * PERIOD,
                                          PERIOD / 2)
        counts[dut.cell] = [missed + extra]
    return totals(counts, "vtf_edges")


def unpowered(found, netlist):
    vin, vddl = found.vdd, found.vddl
    vtf = vin / 2
    vbn, vbp = vbn_nominal(vin), vbp_nominal(vin)
    released = vbp + FORCE_ABOVE_VBP
    falling = FALL_FROM * PERIOD
    counts = {cell: [] for cell in CELLS}
    for name, fall in FALLS.items():
        asserted = falling + fall + FORCE_DELAY
        lines = shared_supplies(vin) + [f"vvtf vtf 0 {vtf:g}"]
        duts = []
        for cell in CELLS:
            for high in (False, True):
                index = len(duts)
                # IN held high is IN tied to VDDL, so that it falls with it
                outer = {"IN": f"vddl{index}" if high else "0", "FORCE": f"force{index}", "OUT": f"out{index}",
                         "VIN": "vin", "VTF": "vtf", "VBN": "vbn", "VBP": "vbp", "VDDL": f"vddl{index}", "VSS": "0"}
                dut = bench.Dut(netlist, cell, f"xdut{index}", outer)
                lines += [
                    f"vvddl{index} vddl{index} 0 {pwl([(0.0, vddl), (falling, vddl), (falling + fall, 0.0)])}",
                    f"vforce{index} force{index} 0 "
                    f"{pwl([(0.0, released), (asserted, released), (asserted + FORCE_EDGE, vin)])}",
                    dut.line(),
                    f"cload{index} out{index} 0 {LOAD:g}",
                    dut.nodeset(idle_levels(vin, vtf, vbn, vbp, vddl, high)),
                ]
                duts.append((dut, high))
        outputs = [f"v(out{index})" for index in range(len(duts))]
        data = bench.simulate(found, f"ls_hold_unpowered_{name}", "\n".join(lines), outputs,
                              f"tran {STEP:g} {asserted + FORCE_EDGE:g} 0 {FALL_STEP:g}")

        for index, (dut, high) in enumerate(duts):
            out = data[f"v(out{index})"]
            bench.check_side(data["time"], out, falling, vtf, vin, high, f"ls_hold: {dut.cell} with the input "
                             f"{'high' if high else 'low'} ({name} fall) when VDDL starts to fall")
            counts[dut.cell].append(waves.swing_crossings(data["time"], out, vtf, vin, falling, asserted))
    return totals(counts, "unpowered_edges")


def measure_all(found):
    netlist = bench.netlist_text(found)
    figures = disturbed(found, netlist)
    figures.update(unpowered(found, netlist))
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "ls_hold"))
