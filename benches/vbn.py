#!/usr/bin/env python3
"""VBN bias: its levels and current at both ends of VIN, VBN's start on a VIN ramp, and its hold under 16 shifters."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import VBN_WINDOW, vbp_nominal  # noqa: E402

BIAS = {"VIN": "vin", "VBN": "vbn", "VBR": "vbr", "VSS": "0"}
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
# The operating point of 16 shifters on the bias's few nanoamperes need not converge (at tt with the cells of the
# commit that added this, ngspice failed or reached it only by a transient), so the toggle run starts from 0 V:
# every supply rises in RISE periods with the input low, while 1 S holds VBN on the bias's own operating point
# scaled with VIN; the hold is let go over one edge, one period later, and the input toggles from the period after
RISE = 2
LET_GO = RISE + 1
TOGGLE = LET_GO + 1


def shifter_nets(index):
    return {"IN": "in", "FORCE": "vbp", "OUT": f"out{index}", "VIN": "vin", "VTF": "vtf", "VBN": "vbn",
            "VBP": "vbp", "VDDL": "vddl", "VSS": "0"}


# the diodes of each stack from VIN down: prefix, top and bottom as a share of VIN, and the gate net that tells
# how many devices a diode has
DIODES = (("U", 1.0, 2 / 3, "VBR"), ("M", 2 / 3, 1 / 3, "VBR"), ("L", 1 / 3, 0.0, "VBR"),
          ("H", 1.0, 1 / 2, "VBN"), ("G", 1 / 2, 0.0, "VBN"))
TAPS = {"VBR": 2 / 3, "VBM": 1 / 3, "VBN": 1 / 2}


def hints(bias, vin):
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


def measure_all(found):
    netlist = bench.netlist_text(found)
    bias = bench.Dut(netlist, "cc_vbn_bias", "xbias", BIAS)
    low, high = VBN_WINDOW
    figures = {}

    # level and current at both ends of VIN
    levels = bench.simulate(found, "vbn_dc", f"vvin vin 0 {VIN_ENDS[0]:g}\n{bias.line()}\n{hints(bias, VIN_ENDS[0])}",
                            ["v(vbn)", "v(vbr)", "i(vvin)"],
                            f"dc vvin {VIN_ENDS[0]:g} {VIN_ENDS[1]:g} {VIN_ENDS[1] - VIN_ENDS[0]:g}", scale="v-sweep")
    if len(levels["v(vbn)"]) != 2:
        raise MeasureError(f"vbn_dc: expected VIN at {VIN_ENDS}, got {len(levels['v(vbn)'])} points")
    figures["vbn_min_v"] = float(levels["v(vbn)"].min())
    figures["vbn_max_v"] = float(levels["v(vbn)"].max())
    figures["vbr_min_v"] = float(levels["v(vbr)"].min())
    figures["vbr_max_v"] = float(levels["v(vbr)"].max())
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

    # the bias alone at the corner's VIN, for the level at which the loaded run starts
    alone = bench.simulate(found, "vbn_op", f"vvin vin 0 {vin:g}\n{bias.line()}\n{hints(bias, vin)}", ["v(vbn)"],
                           f"dc vvin {vin:g} {vin:g} 1", scale="v-sweep")
    start = float(alone["v(vbn)"][0])

    # 16 top shifters on the one bias, all switching together
    rise, let_go, toggle = RISE * PERIOD, LET_GO * PERIOD, TOGGLE * PERIOD
    up = lambda volts: f"pwl(0 0 {rise:g} {volts:g})"
    lines = [f"vvin vin 0 {up(vin)}", f"vvtf vtf 0 {up(vin / 2)}", f"vvbp vbp 0 {up(vbp_nominal(vin))}",
             f"vvddl vddl 0 {up(found.vddl)}",
             f"vinput in 0 pulse(0 {found.vddl:g} {toggle + PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} "
             f"{PERIOD:g})",
             bias.line(),
             f"vhold hold 0 {up(start)}", f"vlet let 0 pwl(0 1 {let_go:g} 1 {let_go + EDGE:g} 0)",
             "bhold vbn hold i = (v(vbn) - v(hold)) * v(let)"]
    for index in range(LOADS):
        shifter = bench.Dut(netlist, "cc_level_shifter", f"xload{index}", shifter_nets(index))
        lines += [shifter.line(), f"cload{index} out{index} 0 50f"]
    loaded = bench.simulate(found, "vbn_toggle", "\n".join(lines), ["v(vbn)"],
                            f"tran {STEP:g} {toggle + PERIODS * PERIOD:g} 0 {PERIOD / 100:g}")
    free = loaded["time"] >= let_go + EDGE
    if not free.any():
        raise MeasureError("vbn_toggle: the run ends before VBN is let go")
    figures["toggle_min_v"] = float(loaded["v(vbn)"][free].min())
    figures["toggle_max_v"] = float(loaded["v(vbn)"][free].max())
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "vbn"))
