#!/usr/bin/env python3
"""Bottom-domain level shifter: delay, skew, device stress and static current at the ends of VOUT, and energy."""

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, energy, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import BOTTOM_VDDL_NETS  # noqa: E402

CELL = "cc_level_shifter_bottom"
OUTER = {"IN": "in", "OUT": "out", "VOUT": "vout", "VDDL": "vddl", "VSS": "0"}

# VOUT at 1 mA and 3.0 V, and the start-up peak that startup_peak allows at 3.6 V
VOUT_LOW = 0.45 * 3.0
VOUT_HIGH = 0.55 * 3.6

PERIOD = 20e-9
PERIODS = 4
EDGE = 0.1e-9
LOAD = 50e-15
STEP = 5e-12

# nets that no transition charges from VOUT: the ports but OUT, and the inverted input on VDDL
NOT_FROM_VOUT = {"IN", "VOUT", "VDDL", "VSS", *BOTTOM_VDDL_NETS}


def circuit(found, dut, vout, level=None):
    vddl = found.vddl
    if level is None:
        source = bench.square(vddl, PERIOD, EDGE)
    else:
        source = f"dc {level:g}"
    return "\n".join([f"vinput in 0 {source}", f"vvout vout 0 {vout:g}", f"vvddl vddl 0 {vddl:g}", dut.line(),
                      f"cload out 0 {LOAD:g}"])


def transient(found, dut, name, vout):
    return bench.simulate(found, name, circuit(found, dut, vout), dut.vectors() + ["i(vvout)", "i(vvddl)"],
                          f"tran {STEP:g} {PERIODS * PERIOD:g} 0 {STEP:g}")


def measure_all(found):
    netlist = bench.netlist_text(found)
    dut = bench.Dut(netlist, CELL, "xdut", OUTER)
    vddl = found.vddl
    delay = skew = edge = static = 0.0
    stress = {True: 0.0, False: 0.0}
    for name, vout in (("low", VOUT_LOW), ("high", VOUT_HIGH)):
        data = transient(found, dut, f"lsb_{name}", vout)
        rise, fall = waves.delays(data["time"], data["v(in)"], data["v(out)"], vddl / 2, vout / 2, PERIOD,
                                  PERIODS * PERIOD)
        delay, skew = max(delay, rise, fall), max(skew, waves.skew(rise, fall))
        edge = max(edge, waves.transition(data["time"], data["v(out)"], 0.0, vout, PERIOD, PERIODS * PERIOD))
        for thick, (volts, _) in dut.stress(data).items():
            stress[thick] = max(stress[thick], volts)
        held = bench.held(found, f"lsb_static_{name}", circuit(found, dut, vout, 0.0), ["i(vvout)", "i(vvddl)"], vddl)
        total = abs(held["i(vvout)"]) + abs(held["i(vvddl)"])
        static = max(static, float(total.max()) * 1e9)

    vout = found.vdd / 2
    data = transient(found, dut, "lsb_energy", vout)
    figures = {"delay_ns": delay * 1e9, "skew_ns": skew * 1e9, "edge_ns": edge * 1e9, "hv_stress_v": stress[True],
               "lv_stress_v": stress[False], "static_na": static}
    figures.update(energies(data, netlist, dut, vout, vddl))
    return figures


def vector(data, name):
    if name not in data:
        raise MeasureError(f"ls_bottom: the run wrote no vector {name}")
    return data[name]


def energies(data, netlist, dut, vout, vddl):
    """Energy per transition from VOUT and from VDDL over one whole period with VOUT at half the corner's VIN, their
    sum, and the VOUT energy by hand from each node's capacitance and its swing in that period."""
    start, end = (PERIODS - 2) * PERIOD, (PERIODS - 1) * PERIOD
    time = vector(data, "time")
    figures = {}
    for rail, volts in (("vout", vout), ("vddl", vddl)):
        figures[f"{rail}_fj"] = energy.rail(time, vector(data, f"i(v{rail})"), start, end, volts) * 1e15
    figures["energy_fj"] = energy.total(figures, "", ("vout", "vddl"))

    capacitance = energy.node_capacitance(netlist, CELL)
    if "IN" not in capacitance:
        raise MeasureError(f"ls_bottom: {CELL} has no net IN")
    figures["in_ff"] = capacitance["IN"] * 1e15
    capacitance["OUT"] = capacitance.get("OUT", 0.0) + LOAD
    # A node that a gate overlap kicks past VSS or VOUT takes that part from the edge on the gate, not from VOUT, so
    # each swing is taken between the rails
    inside = (time >= start) & (time <= end)
    swings = {}
    for net in capacitance:
        if net.upper() not in NOT_FROM_VOUT and net in dut.names:
            wave = numpy.clip(vector(data, f"v({dut.names[net]})")[inside], 0.0, vout)
            swings[net] = float(wave.max() - wave.min())
    hand = energy.per_transition(capacitance, swings, vout)
    figures["vout_hand_fj"] = hand * 1e15
    figures["energy_ratio"] = energy.ratio(figures["vout_fj"] * 1e-15, hand)
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "ls_bottom"))
