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
# the sweep between them also passes tt's 3.3 V, so that the toggle run's start level needs no run of its own at any
# corner of the lock
SWEEP_STEP = 0.3

RAMP = 10e-6
HOLD = 3e-6
RAMP_STEP = 50e-9
STARTED = 3.0

LOADS = 16
PERIOD = 1 / 15e6
PERIODS = 3
EDGE = 0.1e-9
STEP = 50e-12
STEPS_PER_PERIOD = 50
# The operating point of 16 shifters on the bias's few nanoamperes need not converge (at tt with the cells of the
# commit that added this, ngspice failed or reached it only by a transient), so the toggle run starts from 0 V:
# every supply rises in RISE periods with the input low, while 1 S holds VBN on the bias's own operating point
# scaled with VIN; the hold is let go over one edge, one period later, and the input rises half a period after that
RISE = 1
LET_GO = RISE + 1
TOGGLE = LET_GO


def shifter_nets(index):
    return {"IN": "in", "FORCE": "vbp", "OUT": f"out{index}", "VIN": "vin", "VTF": "vtf", "VBN": "vbn",
            "VBP": "vbp", "VDDL": "vddl", "VSS": "0"}


def end_points(sweep):
    """Indices of VIN's two ends in the sweep; a sweep that does not run from one to the other fails."""
    if len(sweep) < 2 or abs(sweep[0] - VIN_ENDS[0]) > 1e-6 or abs(sweep[-1] - VIN_ENDS[1]) > 1e-6:
        raise MeasureError(f"vbn_dc: expected VIN from {VIN_ENDS[0]} to {VIN_ENDS[1]} V, got "
                           f"{', '.join(f'{volts:g}' for volts in sweep)}")
    return [0, len(sweep) - 1]


def swept_level(sweep, wave, vin):
    """The wave at the sweep's point at VIN, or None where the sweep has no such point."""
    found = [index for index, volts in enumerate(sweep) if abs(volts - vin) < 1e-6]
    return float(wave[found[0]]) if found else None


def measure_all(found):
    netlist = bench.netlist_text(found)
    bias = bench.Dut(netlist, "cc_vbn_bias", "xbias", BIAS)
    low, high = VBN_WINDOW
    figures = {}

    # level and current at both ends of VIN
    levels = bench.simulate(found, "vbn_dc",
                            f"vvin vin 0 {VIN_ENDS[0]:g}\n{bias.line()}\n{bench.bias_hints(bias, VIN_ENDS[0])}",
                            ["v(vbn)", "v(vbr)", "i(vvin)"],
                            f"dc vvin {VIN_ENDS[0]:g} {VIN_ENDS[1]:g} {SWEEP_STEP:g}", scale="v-sweep")
    ends = end_points(levels["v-sweep"])
    figures["vbn_min_v"] = float(levels["v(vbn)"][ends].min())
    figures["vbn_max_v"] = float(levels["v(vbn)"][ends].max())
    figures["vbr_min_v"] = float(levels["v(vbr)"][ends].min())
    figures["vbr_max_v"] = float(levels["v(vbr)"][ends].max())
    figures["vin_current_na"] = float(abs(levels["i(vvin)"][ends]).max()) * 1e9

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
    start = swept_level(levels["v-sweep"], levels["v(vbn)"], vin)
    if start is None:
        alone = bench.simulate(found, "vbn_op", f"vvin vin 0 {vin:g}\n{bias.line()}\n{bench.bias_hints(bias, vin)}",
                               ["v(vbn)"], f"dc vvin {vin:g} {vin:g} 1", scale="v-sweep")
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
                            f"tran {STEP:g} {toggle + PERIODS * PERIOD:g} 0 {PERIOD / STEPS_PER_PERIOD:g}")
    free = loaded["time"] >= let_go + EDGE
    if not free.any():
        raise MeasureError("vbn_toggle: the run ends before VBN is let go")
    figures["toggle_min_v"] = float(loaded["v(vbn)"][free].min())
    figures["toggle_max_v"] = float(loaded["v(vbn)"][free].max())
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "vbn"))
