#!/usr/bin/env python3
"""Top-domain level shifters: delay, skew, static current, device stress and energy, both safe sides."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, energy, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import (FORCE_ABOVE_VBP, VBN_WINDOW, VDDL_NETS, idle_levels,  # noqa: E402
                                           vbn_nominal, vbp_nominal, vbp_window)

# cell: prefix of its figures
CELLS = {"cc_level_shifter": "", "cc_level_shifter_safe_high": "high_"}

PERIOD = 20e-9
PERIODS = 3
EDGE = 0.1e-9
LOAD = 50e-15
# delays and edges within 4 ps of those with 20 ps steps at tt, slow_hot and sf_cold
STEP = 50e-12

LIMITS = ROOT / "signoff" / "primitives.limits.toml"
STRESS_VDD = (3.0, 3.6)
STATIC_TEMP = 125

# VTF once a load has pulled VOUT to 0 V: the floor clamp's level
FLOOR_DROP = 3.0

# nets that no transition charges from VIN: the ports and the edge detector on VDDL
NOT_FROM_VIN = {"IN", "FORCE", "VIN", "VTF", "VBN", "VBP", "VDDL", "VSS", *VDDL_NETS}

# the rails whose energy the lock's ls_energy row adds up; the VTF figure is negative where charge returns into it
COUNTED_RAILS = ("vin", "vtf", "vddl")


def outer_nets(index):
    return {"IN": "in", "FORCE": f"force{index}", "OUT": f"out{index}", "VIN": f"vin{index}", "VTF": f"vtf{index}",
            "VBN": f"vbn{index}", "VBP": f"vbp{index}", "VDDL": f"vddl{index}", "VSS": "0"}


def circuit(found, duts, vtf, bias, level=None):
    """Each cell on its own supplies and 50 fF, all from one input: a square wave, or a level for a sweep."""
    vddl = found.vddl
    if level is None:
        source = bench.square(vddl, PERIOD, EDGE)
    else:
        source = f"dc {level:g}"
    lines = [f"vinput in 0 {source}"]
    for index, dut in enumerate(duts):
        lines += [
            f"vvin{index} vin{index} 0 {found.vdd:g}",
            f"vvtf{index} vtf{index} 0 {vtf:g}",
            f"vvbn{index} vbn{index} 0 {bias[0]:g}",
            f"vvbp{index} vbp{index} 0 {bias[1]:g}",
            f"vvddl{index} vddl{index} 0 {vddl:g}",
            # FORCE released at the top of its window above VBP, where the keeper comes closest to conducting
            f"vforce{index} force{index} vbp{index} {FORCE_ABOVE_VBP:g}",
            dut.line(),
            f"cload{index} out{index} 0 {LOAD:g}",
            # the latch has no other pull and the operating point can fail without hints
            dut.nodeset(idle_levels(found.vdd, vtf, bias[0], bias[1], vddl, bool(level))),
        ]
    return "\n".join(lines)


def transient(found, duts, name, vtf, bias):
    currents = [f"i(vv{rail}{index})" for index in range(len(duts)) for rail in ("in", "tf", "bn", "bp", "ddl")]
    return bench.simulate(found, name, circuit(found, duts, vtf, bias), bench.vectors(duts) + currents,
                          f"tran {STEP:g} {PERIODS * PERIOD:g} 0 {STEP:g}")


def swing_pct(data, index, vin, vtf):
    """Output swing over the last periods as a share of VIN - VTF."""
    time, out = data["time"], data[f"v(out{index})"]
    late = time >= PERIOD
    return float((out[late].max() - out[late].min()) / (vin - vtf) * 100)


def bias_corners(vin):
    """(name, (VBN, VBP)) at the four corners of the two windows."""
    vbp = vbp_window(vin)
    return [(f"n{vbn_end}_p{vbp_end}", (VBN_WINDOW[vbn_index], vbp[vbp_index]))
            for vbn_index, vbn_end in enumerate(("low", "high")) for vbp_index, vbp_end in enumerate(("low", "high"))]


def nominal(vin):
    """VBN as cc_vbn_bias makes it, and VBP at the floor reference."""
    return vbn_nominal(vin), vbp_nominal(vin)


def parts_to_run(found, everything):
    """Which parts this run needs. signoff judges each row only on the runs of its own conditions: timing and energy
    on the corner's plain run, stress on the runs at VIN's ends and static current on the run at 125 C. Other parts
    are left out to keep CI short, also where such a run has the corner's own supply and temperature."""
    if everything:
        return {"timing", "stress", "static"}
    own = bench.own_corner(LIMITS, found["CORNER"])
    changed = bench.conditions(found)
    vdd, temp = found.vdd, found.temp
    if not changed and vdd == own["vdd"] and temp == own["temp"]:
        return {"timing"}
    if set(changed) == {"vdd"} and vdd in STRESS_VDD and temp == own["temp"]:
        return {"stress"}
    if set(changed) == {"temp"} and temp == STATIC_TEMP and vdd == own["vdd"]:
        return {"static"}
    raise MeasureError(f"ls: nothing to measure at {found['CORNER']}, {vdd} V, {temp} C"
                       f"{''.join(f', {name}={value}' for name, value in changed.items())}")


def measure_all(found, everything=False):
    netlist = bench.netlist_text(found)
    duts = [bench.Dut(netlist, cell, f"xdut{index}", outer_nets(index)) for index, cell in enumerate(CELLS)]
    vin, vddl = found.vdd, found.vddl
    running, floor = vin / 2, max(0.0, vin - FLOOR_DROP)
    parts = parts_to_run(found, everything)
    worst = {cell: {"delay": 0.0, "skew": 0.0, "edge": 0.0, "static": 0.0, "vtf_static": 0.0, True: 0.0, False: None,
                    "swing": 1e9} for cell in CELLS}
    each = {}
    figures = {}

    def keep(dut, data):
        entry = worst[dut.cell]
        for thick, (volts, _) in dut.stress(data).items():
            entry[thick] = max(entry[thick] or 0.0, volts)
        for device, gate_source, gate_drain in dut.device_stress(data):
            key = (dut.cell, device.name)
            previous = each.get(key, (device, 0.0, 0.0))
            each[key] = (device, max(previous[1], gate_source), max(previous[2], gate_drain))

    for name, bias in bias_corners(vin):
        # running: delay, skew and stress
        if parts & {"timing", "stress"}:
            data = transient(found, duts, f"ls_run_{name}", running, bias)
            for index, dut in enumerate(duts):
                rise, fall = waves.delays(data["time"], data["v(in)"], data[f"v(out{index})"], vddl / 2,
                                          (vin + running) / 2, PERIOD, PERIODS * PERIOD)
                entry = worst[dut.cell]
                entry["delay"] = max(entry["delay"], rise, fall)
                entry["skew"] = max(entry["skew"], waves.skew(rise, fall))
                entry["edge"] = max(entry["edge"], waves.transition(data["time"], data[f"v(out{index})"], running, vin,
                                                                    PERIOD, PERIODS * PERIOD))
                if "stress" in parts:
                    keep(dut, data)

        # VOUT at 0 V: the low rail on the floor, output still switching
        if "stress" in parts:
            data = transient(found, duts, f"ls_floor_{name}", floor, bias)
            for index, dut in enumerate(duts):
                worst[dut.cell]["swing"] = min(worst[dut.cell]["swing"], swing_pct(data, index, vin, floor))
                keep(dut, data)

        # static current, input held low and high; VTF apart, because the lock's row counts VIN and VDDL only
        if "static" in parts:
            # each level from its own operating point with its own hints; a sweep from one level to the other carries
            # the latch's old state over and can settle on its metastable point
            currents = [f"i(vv{rail}{index})" for index in range(len(duts)) for rail in ("in", "ddl", "tf")]
            for side, level in (("low", 0.0), ("high", vddl)):
                data = bench.simulate(found, f"ls_static_{name}_{side}", circuit(found, duts, running, bias, level),
                                      currents, f"dc vinput {level:g} {level:g} 1", scale="v-sweep")
                for index, dut in enumerate(duts):
                    total = abs(data[f"i(vvin{index})"]) + abs(data[f"i(vvddl{index})"])
                    entry = worst[dut.cell]
                    entry["static"] = max(entry["static"], float(total.max()) * 1e9)
                    entry["vtf_static"] = max(entry["vtf_static"], float(abs(data[f"i(vvtf{index})"]).max()) * 1e9)

    for dut in duts:
        prefix, entry = CELLS[dut.cell], worst[dut.cell]
        if "stress" in parts:
            figures[f"{prefix}hv_stress_v"] = entry[True]
            # the top cells hold no lv device now; a cell that has one prints its stress
            if entry[False] is not None:
                figures[f"{prefix}lv_stress_v"] = entry[False]
        if "timing" in parts:
            figures[f"{prefix}delay_ns"] = entry["delay"] * 1e9
            figures[f"{prefix}skew_ns"] = entry["skew"] * 1e9
            figures[f"{prefix}edge_ns"] = entry["edge"] * 1e9
        if "stress" in parts:
            figures[f"{prefix}floor_swing_pct"] = entry["swing"]
        if "static" in parts:
            figures[f"{prefix}static_na"] = entry["static"]
            figures[f"{prefix}vtf_static_na"] = entry["vtf_static"]
    if each:
        bench.write_stress(Path(found["DIR"]) / "ls_stress.csv",
                           [(cell, device, gate_source, gate_drain) for (cell, _), (device, gate_source, gate_drain)
                            in sorted(each.items())])
    if "timing" in parts:
        figures.update(energies(found, duts, netlist))
    return figures


def energies(found, duts, netlist):
    """Energy per transition from each rail with both biases at their nominal, over one whole period, and the
    same from VIN by hand from each node's capacitance and its swing in that period."""
    vin, vddl = found.vdd, found.vddl
    running = vin / 2
    bias = nominal(vin)
    data = transient(found, duts, "ls_energy", running, bias)
    start, end = (PERIODS - 2) * PERIOD, (PERIODS - 1) * PERIOD
    rails = {"vin": ("in", vin), "vtf": ("tf", running), "vbn": ("bn", bias[0]), "vbp": ("bp", bias[1]),
             "vddl": ("ddl", vddl)}
    figures = {}
    for index, dut in enumerate(duts):
        prefix = CELLS[dut.cell]
        for rail, (source, volts) in rails.items():
            figures[f"{prefix}{rail}_fj"] = energy.rail(data["time"], data[f"i(vv{source}{index})"], start, end,
                                                        volts) * 1e15
        figures[f"{prefix}energy_fj"] = energy.total(figures, prefix, COUNTED_RAILS)
        capacitance = energy.node_capacitance(netlist, dut.cell)
        capacitance["OUT"] = capacitance.get("OUT", 0.0) + LOAD
        inside = (data["time"] >= start) & (data["time"] <= end)
        swings = {}
        for net in capacitance:
            if net.upper() not in NOT_FROM_VIN and net in dut.names:
                wave = data[f"v({dut.names[net]})"][inside]
                swings[net] = float(wave.max() - wave.min())
        hand = energy.per_transition(capacitance, swings, vin)
        figures[f"{prefix}vin_hand_fj"] = hand * 1e15
        figures[f"{prefix}energy_ratio"] = energy.ratio(figures[f"{prefix}vin_fj"] * 1e-15, hand)
    return figures


if __name__ == "__main__":
    everything = sys.argv[1:] == ["--all"]
    if sys.argv[1:] and not everything:
        sys.exit("usage: ls.py [--all]")
    sys.exit(bench.main(lambda found: measure_all(found, everything), "ls"))
