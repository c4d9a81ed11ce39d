#!/usr/bin/env python3
"""Short input pulses into the top shifters: which widths give both output edges, which none, and which leave the
output on the pulse's level."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from carpetcap import bench, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import FORCE_ABOVE_VBP, idle_levels, vbn_nominal, vbp_nominal  # noqa: E402

CELLS = {"cc_level_shifter": "low", "cc_level_shifter_safe_high": "high"}
# a high pulse from a low input, and a low pulse from a high one
POLARITIES = ("high", "low")

WIDTHS = tuple(round(0.25 * step, 2) for step in range(1, 25))
# after each pulse the output is read SETTLE later, then a long excursion of HOLD each way puts the latch back
SETTLE = 15e-9
HOLD = 15e-9
START = 5e-9
EDGE = 0.1e-9
STEP = 50e-12
LOAD = 50e-15


def slots():
    """(start of the pulse, width) of each slot, in s."""
    found, at = [], START
    for width in WIDTHS:
        found.append((at, width * 1e-9))
        at += width * 1e-9 + SETTLE + 2 * HOLD
    return found, at


def source(baseline, other):
    changes = []
    for at, width in slots()[0]:
        changes += [(at, other), (at + width, baseline), (at + width + SETTLE, other),
                    (at + width + SETTLE + HOLD, baseline)]
    return bench.stepped(baseline, changes, EDGE)


def outer_nets(index):
    return {"IN": f"in{index}", "FORCE": "force", "OUT": f"out{index}", "VIN": "vin", "VTF": "vtf", "VBN": "vbn",
            "VBP": "vbp", "VDDL": "vddl", "VSS": "0"}


def judge(time, out, low, high, baseline_high, pulses):
    """[(width in ns, output edges in the pulse's slot, output back on the baseline)] for each pulse."""
    found = []
    times, _ = waves.swing_edges(time, out, low, high)
    for at, width in pulses:
        read = at + width + SETTLE
        edges = int(numpy.count_nonzero((times > at) & (times < read)))
        share = (float(numpy.interp(read, time, out)) - low) / (high - low)
        found.append((width * 1e9, edges, (share > 0.5) == baseline_high))
    return found


def second_delay(time, out, low, high, pulses, width):
    """Delay (ns) of the output's second edge after the input's, for the pulse of the given width (ns)."""
    times, _ = waves.swing_edges(time, out, low, high)
    for at, pulse in pulses:
        if abs(pulse * 1e9 - width) < 1e-6:
            inside = times[(times > at) & (times < at + pulse + SETTLE)]
            if len(inside) != 2:
                raise MeasureError(f"ls_pulse: the pulse of {width:g} ns does not give two output edges")
            return (inside[1] - at - pulse) * 1e9
    raise MeasureError(f"ls_pulse: no pulse of {width:g} ns")


def shortest(results):
    """The shortest width from which every longer pulse gives both edges and leaves the output on the baseline,
    and the longest width that leaves it off the baseline (0 if none)."""
    taken = None
    for width, edges, back in sorted(results, reverse=True):
        if edges == 2 and back:
            taken = width
        else:
            break
    if taken is None:
        raise MeasureError("ls_pulse: the longest pulse does not give both output edges")
    stuck = max((width for width, _, back in results if not back), default=0.0)
    return taken, stuck


def measure_all(found):
    netlist = bench.netlist_text(found)
    vin, vddl = found.vdd, found.vddl
    vtf, vbn, vbp = vin / 2, vbn_nominal(vin), vbp_nominal(vin)
    pulses, end = slots()
    lines = [f"vvin vin 0 {vin:g}", f"vvtf vtf 0 {vtf:g}", f"vvbn vbn 0 {vbn:g}", f"vvbp vbp 0 {vbp:g}",
             f"vvddl vddl 0 {vddl:g}", f"vforce force vbp {FORCE_ABOVE_VBP:g}"]
    duts = []
    for cell in CELLS:
        for polarity in POLARITIES:
            index = len(duts)
            baseline_high = polarity == "low"
            dut = bench.Dut(netlist, cell, f"xdut{index}", outer_nets(index))
            duts.append((cell, polarity, baseline_high))
            baseline, other = (vddl, 0.0) if baseline_high else (0.0, vddl)
            lines += [f"vin{index} in{index} 0 {source(baseline, other)}", dut.line(),
                      f"cload{index} out{index} 0 {LOAD:g}",
                      dut.nodeset(idle_levels(vin, vtf, vbn, vbp, vddl, baseline_high))]
    outputs = [f"v(out{index})" for index in range(len(duts))]
    data = bench.simulate(found, "ls_pulse", "\n".join(lines), outputs, f"tran {STEP:g} {end:g} 0 {STEP:g}")

    figures = {}
    for index, (cell, polarity, baseline_high) in enumerate(duts):
        prefix = f"{CELLS[cell]}_{polarity}"
        bench.check_side(data["time"], data[f"v(out{index})"], START, vtf, vin, baseline_high,
                         f"ls_pulse: {cell} before the first pulse")
        results = judge(data["time"], data[f"v(out{index})"], vtf, vin, baseline_high, pulses)
        taken, stuck = shortest(results)
        figures[f"{prefix}_taken_ns"] = taken
        figures[f"{prefix}_stuck_ns"] = stuck
        # how late the second edge of the shortest pulse taken comes, and that of the longest pulse
        out = data[f"v(out{index})"]
        figures[f"{prefix}_taken_second_ns"] = second_delay(data["time"], out, vtf, vin, pulses, taken)
        figures[f"{prefix}_long_second_ns"] = second_delay(data["time"], out, vtf, vin, pulses, WIDTHS[-1])
    figures["taken_ns"] = max(value for key, value in figures.items() if key.endswith("_taken_ns"))
    figures["stuck_ns"] = max(value for key, value in figures.items() if key.endswith("_stuck_ns"))
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "ls_pulse"))
