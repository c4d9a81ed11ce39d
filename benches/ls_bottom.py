#!/usr/bin/env python3
"""Bottom-domain level shifter: delay, skew, device stress, static current and energy at the ends of VOUT."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, waves  # noqa: E402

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
    dut = bench.Dut(bench.netlist_text(found), CELL, "xdut", OUTER)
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

    # energy per transition with VOUT at half the corner's VIN, over one whole period
    vout = found.vdd / 2
    data = transient(found, dut, "lsb_energy", vout)
    start, end = (PERIODS - 2) * PERIOD, (PERIODS - 1) * PERIOD
    figures = {"delay_ns": delay * 1e9, "skew_ns": skew * 1e9, "edge_ns": edge * 1e9, "hv_stress_v": stress[True],
               "lv_stress_v": stress[False], "static_na": static}
    for rail, volts in (("vout", vout), ("vddl", vddl)):
        figures[f"{rail}_fj"] = -waves.charge(data["time"], data[f"i(v{rail})"], start, end) * volts / 2 * 1e15
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "ls_bottom"))
