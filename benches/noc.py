#!/usr/bin/env python3
"""Non-overlapping clock: the gaps while running and on every change into and out of the safe code, the wait for
phase 1 after EN rises, and the energy per transition from VDDL."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import bench, energy, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402

CELL = "cc_nonoverlap"
OUTER = {"PHASE": "phase", "EN": "en", "T1": "t1", "T2": "t2", "B1": "b1", "B2": "b2", "VDDL": "vddl", "VSS": "0"}
TOP_SHIFTERS = ("cc_level_shifter", "cc_level_shifter_safe_high")
BOTTOM_SHIFTER = "cc_level_shifter_bottom"

PERIOD = 1 / 15e6
EDGE = 0.1e-9
STEP = 20e-12

# PHASE is low (phase 2) in the first half of each period and high (phase 1) in the second. EN, in periods: low at
# the start, rising in phase 2, falling in phase 2, rising in phase 1, falling in phase 1
EN_RISE_IN_2 = 0.25
EN_FALL_IN_2 = 2.25
EN_RISE_IN_1 = 2.75
EN_FALL_IN_1 = 5.75
END = 6.5
# running windows, in periods, each from one PHASE edge to the last before it ends
RUNNING = ((1.0, 2.0), (4.0, 5.0))
# one whole running period
ENERGY = (1.0, 2.0)

# nets that do not switch while the unit runs: the supplies, the inputs (driven by sources) and the flip-flop
STILL = {"VDDL", "VSS", "PHASE", "EN", "M", "MB", "MX", "MY", "Q", "QB", "QX", "QZ", "QW", "QU", "QV", "QD", "QDB", "QDS",
         "QD_N", "T2G_H", "T2G_L", "T2G_U", "T2G_V"}

PHASE1 = ("t1", "b1")
PHASE2 = ("t2", "b2")
PAIRS = {"t": ("t1", "t2"), "b": ("b1", "b2")}


def loads(netlist):
    """Each output's load: the IN of the shifter it drives, from the extracted netlist (gates, junctions, wiring)."""
    top = max(energy.node_capacitance(netlist, cell)["IN"] for cell in TOP_SHIFTERS)
    bottom = energy.node_capacitance(netlist, BOTTOM_SHIFTER)["IN"]
    return {"t1": top, "t2": top, "b1": bottom, "b2": bottom}


def hand_energy(netlist, vddl):
    """Energy (J) per transition from VDDL by hand: every switching node's capacitance (extracted wiring, gates and
    junctions from the process specification) and the four loads, charged to VDDL once a period, over two
    transitions. It counts a stacked node as swinging fully and leaves out the crowbar current."""
    capacitance = energy.node_capacitance(netlist, CELL)
    switching = sum(farad for net, farad in capacitance.items() if net.upper() not in STILL)
    return (switching + sum(loads(netlist).values())) * vddl ** 2 / 2


def en_source(vddl):
    changes = ((EN_RISE_IN_2, vddl), (EN_FALL_IN_2, 0.0), (EN_RISE_IN_1, vddl), (EN_FALL_IN_1, 0.0))
    return bench.stepped(0.0, [(when * PERIOD, level) for when, level in changes], EDGE)


def running_gaps(data, level):
    """Every gap at a PHASE edge inside the running windows: [(PHASE edge, gap)]."""
    time, found = data["time"], []
    for start, end in RUNNING:
        when = start * PERIOD - EDGE
        while True:
            edge, rising = waves.next_edge(time, data["v(phase)"], level, when)
            if edge >= end * PERIOD:
                break
            leaving, entering = (PHASE2, PHASE1) if rising else (PHASE1, PHASE2)
            found.append((edge, waves.gap(time, [data[f"v({net})"] for net in leaving],
                                          [data[f"v({net})"] for net in entering], level, edge, edge + PERIOD / 2)))
            when = edge
    if not found:
        raise MeasureError("noc: the running windows hold no PHASE edge")
    return found


def change_gap(data, level, after, pair, still):
    """The gap of one pair at a change of the safe code after 'after', while the other pair holds until PHASE next
    moves."""
    time = data["time"]
    until, _ = waves.next_edge(time, data["v(phase)"], level, after)
    one, two = PAIRS[pair]
    leaving, entering = (one, two) if data[f"v({one})"][time.searchsorted(after)] >= level else (two, one)
    moved = waves.first_change(time, [data[f"v({net})"] for net in PAIRS[still]], level, after)
    if moved < until:
        raise MeasureError(f"noc: the {still} pair moved at {moved:.4g} s, in a change of the {pair} pair")
    return waves.gap(time, [data[f"v({leaving})"]], [data[f"v({entering})"]], level, after, until)


def wait(data, level, en_rise):
    """Time from the PHASE rise that follows EN rising to the first output change after EN rose; negative if an
    output left the safe code before PHASE entered phase 1."""
    time = data["time"]
    entry = waves.crossing(time, data["v(phase)"], level, True, en_rise)
    moved = waves.first_change(time, [data[f"v({net})"] for net in PHASE1 + PHASE2], level, en_rise)
    if moved == float("inf"):
        raise MeasureError(f"noc: no output moved after EN rose at {en_rise:.4g} s")
    return moved - entry


def measure_all(found):
    netlist = bench.netlist_text(found)
    dut = bench.Dut(netlist, CELL, "xdut", OUTER)
    vddl = found.vddl
    level = vddl / 2
    lines = [f"vvddl vddl 0 {vddl:g}", f"vphase phase 0 {bench.square(vddl, PERIOD, EDGE)}",
             f"ven en 0 {en_source(vddl)}", dut.line()]
    lines += [f"c{net} {net} 0 {farad:g}" for net, farad in loads(netlist).items()]
    data = bench.simulate(found, "noc", "\n".join(lines),
                          ["v(phase)", "v(en)", "v(t1)", "v(t2)", "v(b1)", "v(b2)", "i(vvddl)", "i(vphase)"],
                          f"tran {STEP:g} {END * PERIOD:g} 0 {STEP:g}")

    figures = {"gap_ns": min(gap for _, gap in running_gaps(data, level)) * 1e9}
    enter = {"enter_in_2_ns": change_gap(data, level, EN_FALL_IN_2 * PERIOD, "t", "b"),
             "enter_in_1_ns": change_gap(data, level, EN_FALL_IN_1 * PERIOD, "b", "t")}
    leave = {}
    for name, en_rise in (("leave_in_2_ns", EN_RISE_IN_2), ("leave_in_1_ns", EN_RISE_IN_1)):
        entry = waves.crossing(data["time"], data["v(phase)"], level, True, en_rise * PERIOD)
        leave[name] = change_gap(data, level, entry, "b", "t")
    waits = {"wait_in_2_ns": wait(data, level, EN_RISE_IN_2 * PERIOD),
             "wait_in_1_ns": wait(data, level, EN_RISE_IN_1 * PERIOD)}
    for part in (enter, leave, waits):
        figures.update({name: value * 1e9 for name, value in part.items()})
    figures["enter_gap_ns"] = min(enter.values()) * 1e9
    figures["leave_gap_ns"] = min(leave.values()) * 1e9
    figures["wait_ns"] = min(waits.values()) * 1e9

    # from VDDL over one whole running period, two transitions of each phase; PHASE's own charge is drawn by the
    # phase generator, and is printed apart for its share
    start, end = ENERGY[0] * PERIOD, ENERGY[1] * PERIOD
    figures["vddl_fj"] = energy.rail(data["time"], data["i(vvddl)"], start, end, vddl) * 1e15
    figures["vddl_hand_fj"] = hand_energy(netlist, vddl) * 1e15
    figures["energy_ratio"] = energy.ratio(figures["vddl_fj"], figures["vddl_hand_fj"])
    # PHASE is high in the second half of the period
    figures["phase_fj"] = energy.input_drive(data["time"], data["i(vphase)"], (start + end) / 2, end, vddl) * 1e15
    figures["phase_hand_fj"] = energy.node_capacitance(netlist, CELL)["PHASE"] * vddl ** 2 / 2 * 1e15
    figures["phase_ratio"] = energy.ratio(figures["phase_fj"], figures["phase_hand_fj"])
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "noc"))
