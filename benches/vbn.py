#!/usr/bin/env python3
"""VBN bias: its level and current at both ends of VIN, its start on a VIN ramp, and its hold under 16 shifters."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import VBN_WINDOW, vbp_nominal  # noqa: E402

BIAS = {"VIN": "vin", "VBN": "vbn", "VSS": "0"}
VIN_ENDS = (3.0, 3.6)

RAMP = 10e-6
HOLD = 3e-6
RAMP_STEP = 10e-9
STARTED = 3.0

LOADS = 16
PERIOD = 1 / 15e6
PERIODS = 12
EDGE = 0.1e-9
STEP = 50e-12


def shifter_nets(index):
    return {"IN": "in", "FORCE": "vtf", "OUT": f"out{index}", "VIN": "vin", "VTF": "vtf", "VBN": "vbn",
            "VBP": "vbp", "VDDL": "vddl", "VSS": "0"}


def hints(bias, vin):
    """Node hints for the operating point: the two diodes share VIN evenly between their devices."""
    count = sum(1 for part in bias.parts if part.gate.upper() == "VSS")
    if count < 1:
        raise MeasureError("vbn: cc_vbn_bias holds no lower diode")
    nodes = [f"v({bias.node('VBN')})={vin / 2:g}"]
    for index in range(1, count):
        nodes.append(f"v({bias.node(f'U{index}')})={vin - vin / 2 * index / count:g}")
        nodes.append(f"v({bias.node(f'L{index}')})={vin / 2 - vin / 2 * index / count:g}")
    return ".nodeset " + " ".join(nodes)


def measure_all(found):
    netlist = bench.netlist_text(found)
    bias = bench.Dut(netlist, "cc_vbn_bias", "xbias", BIAS)
    low, high = VBN_WINDOW
    figures = {}

    # level and current at both ends of VIN
    levels = bench.simulate(found, "vbn_dc", f"vvin vin 0 {VIN_ENDS[0]:g}\n{bias.line()}\n{hints(bias, VIN_ENDS[0])}",
                            ["v(vbn)", "i(vvin)"],
                            f"dc vvin {VIN_ENDS[0]:g} {VIN_ENDS[1]:g} {VIN_ENDS[1] - VIN_ENDS[0]:g}", scale="v-sweep")
    if len(levels["v(vbn)"]) != 2:
        raise MeasureError(f"vbn_dc: expected VIN at {VIN_ENDS}, got {len(levels['v(vbn)'])} points")
    figures["vbn_min_v"] = float(levels["v(vbn)"].min())
    figures["vbn_max_v"] = float(levels["v(vbn)"].max())
    figures["vin_current_na"] = float(abs(levels["i(vvin)"]).max()) * 1e9

    # VIN ramp from 0 to the corner's VIN
    vin = found.vdd
    if vin < STARTED:
        raise MeasureError(f"vbn: the corner's VIN {vin} V never reaches {STARTED} V")
    ramp = bench.simulate(found, "vbn_ramp", f"vvin vin 0 pwl(0 0 {RAMP:g} {vin:g})\n{bias.line()}",
                          ["v(vin)", "v(vbn)"], f"tran {RAMP_STEP:g} {RAMP + HOLD:g} 0 {RAMP_STEP:g}")
    reached = waves.crossing(ramp["time"], ramp["v(vin)"], STARTED, True)
    inside = waves.settled(ramp["time"], ramp["v(vbn)"], low, high, reached)
    figures["settle_us"] = (inside - reached) * 1e6

    # 16 top shifters on the one bias, all switching together
    lines = [f"vvin vin 0 {vin:g}", f"vvtf vtf 0 {vin / 2:g}", f"vvbp vbp 0 {vbp_nominal(vin):g}",
             f"vvddl vddl 0 {found.vddl:g}",
             f"vinput in 0 {bench.square(found.vddl, PERIOD, EDGE)}",
             bias.line(), hints(bias, vin)]
    for index in range(LOADS):
        shifter = bench.Dut(netlist, "cc_level_shifter", f"xload{index}", shifter_nets(index))
        lines += [shifter.line(), f"cload{index} out{index} 0 50f"]
    loaded = bench.simulate(found, "vbn_toggle", "\n".join(lines), ["v(vbn)"],
                            f"tran {STEP:g} {PERIODS * PERIOD:g} 0 {PERIOD / 100:g}")
    figures["toggle_min_v"] = float(loaded["v(vbn)"].min())
    figures["toggle_max_v"] = float(loaded["v(vbn)"].max())
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "vbn"))
