#!/usr/bin/env python3
"""Top shifters with FORCE on VIN and no VDDL while VIN ramps up: the output must stay on its safe side."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from carpetcap import bench, waves  # noqa: E402

CELLS = {"cc_level_shifter": ("low_", "low"), "cc_level_shifter_safe_high": ("high_", "high")}

# the current is taken over the end of the hold
LAST = 1e-6
# nothing switches on the ramp, so these runs take longer steps than the ramp's default
STEP = 50e-9


def outer_nets(index):
    return {"IN": "0", "FORCE": "vin", "OUT": f"out{index}", "VIN": f"vin{index}", "VTF": "vtf", "VBN": "vbn",
            "VBP": "vbp", "VDDL": "0", "VSS": "0"}


def measure_all(found):
    netlist = bench.netlist_text(found)
    vin = found.vdd
    bias = bench.Dut(netlist, "cc_vbn_bias", "xbias", {"VIN": "vin", "VBN": "vbn", "VBR": "vbr", "VSS": "0"})
    # VTF and VBP stand for the floor clamp and its reference, which are not built yet
    lines = [bench.vin_ramp(vin), bench.floor("vtf"), bench.floor("vbp"), bias.line()]
    duts = []
    for index, cell in enumerate(CELLS):
        dut = bench.Dut(netlist, cell, f"xdut{index}", outer_nets(index))
        duts.append(dut)
        lines += [f"vsense{index} vin vin{index} 0", dut.line(), f"cload{index} out{index} 0 50f"]
    vectors = ["v(vin)", "v(vtf)"] + [f"v(out{index})" for index in range(len(duts))]
    vectors += [f"i(vsense{index})" for index in range(len(duts))]
    data = bench.simulate(found, "force_ramp", "\n".join(lines), vectors, bench.ramp_analysis(STEP))

    time, supply, floor = data["time"], data["v(vin)"], data["v(vtf)"]
    judged = bench.judged("force_ramp", supply)
    figures = {}
    for index, cell in enumerate(CELLS):
        prefix, safe = CELLS[cell]
        rail = floor if safe == "low" else supply
        away = numpy.abs(data[f"v(out{index})"] - rail)[judged] / (supply - floor)[judged]
        figures[f"{prefix}deviation_pct"] = float(away.max()) * 100
        current = waves.charge(time, data[f"i(vsense{index})"], time[-1] - LAST, time[-1]) / LAST
        figures[f"{prefix}vin_current_ua"] = abs(current) * 1e6
    figures["deviation_pct"] = max(figures["low_deviation_pct"], figures["high_deviation_pct"])
    figures["vin_current_ua"] = max(figures["low_vin_current_ua"], figures["high_vin_current_ua"])
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "force_ramp"))
