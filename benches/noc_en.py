#!/usr/bin/env python3
"""One unit's timing chain when EN falls near a PHASE edge: the overlap of the shifter outputs of each switch pair,
the gaps at the non-overlap cell's pins and the time until the shifter outputs hold the safe code."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from carpetcap import bench, energy, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import idle_levels, vbp_nominal  # noqa: E402

NOC = "cc_nonoverlap"
TOP = {"s1": "cc_level_shifter_safe_high", "s2": "cc_level_shifter"}
BOTTOM = "cc_level_shifter_bottom"
RUN = "cc_run"
BIAS = "cc_vbn_bias"
SWITCH = "cc_switch_top"
UNITS = 8

# EN falls this long after the PHASE edge (ns), both measured between the sources, which drive the cell through
# equal inverter pairs. The negative offset is EN falling first, as when the phase generator's reset moves PHASE
OFFSETS = (-1.0, 1.5, 2.0, 3.0, 4.0)
# PHASE starts low with the unit running and moves every SPACING from FIRST on, so that every shifter's latch has
# been set by real edges before the edge of the case; that edge is the second (PHASE falls) or the third (PHASE
# rises). The run lasts WINDOW after EN's fall. The run cell's force comes 67 ns or more after EN, so the window
# sees the non-overlap cell and the shifters alone; a force inside it voids the run
FIRST = 2e-9
SPACING = 10e-9
WINDOW = 30e-9
SOURCE_EDGE = 0.1e-9
# edge times within 1 ps of those with 20 ps steps at tt
STEP = 50e-12
LOAD = 50e-15

# a shifter output holds the safe code once within this share of its swing of the safe rail
BAND = 0.1
# a force has arrived once this share of its swing above VBP
FORCE_MOVED = 0.1

# the lv inverter pair between each source and the cell, sized as a logic gate of the 1.2 V library would be
DRIVER_N = (0.74, 0.13)
DRIVER_P = (1.12, 0.13)

# the four shifter outputs: (name, cell, input net, high rail, high in the safe code); each is high while it asks
# its switch closed
OUTPUTS = (("s1", TOP["s1"], "t1", "vin", True), ("s2", TOP["s2"], "t2", "vin", False),
           ("s3", BOTTOM, "b1", "vout", False), ("s4", BOTTOM, "b2", "vout", True))
PAIRS = (("t1", "t2"), ("b1", "b2"))
SWITCH_PAIRS = (("s1", "s2"), ("s3", "s4"))


def cases():
    """(name, whether the edge of the case is PHASE rising, offset in s) for each case of the bench."""
    found = []
    for rising in (False, True):
        for offset in OFFSETS:
            when = "before" if offset < 0 else "after"
            found.append((f"{'rise' if rising else 'fall'}_{when}_{abs(offset):g}".replace(".", "p"), rising,
                          offset * 1e-9))
    return found


def driver(name, source, out, vddl):
    """Two lv inverters on VDDL from a source."""
    lines = []
    for stage, (into, node) in enumerate(((source, f"{name}_m"), (f"{name}_m", out))):
        lines += [f"xd{name}{stage}n {node} {into} 0 0 sg13_lv_nmos w={DRIVER_N[0]}u l={DRIVER_N[1]}u",
                  f"xd{name}{stage}p {node} {into} vddl vddl sg13_lv_pmos w={DRIVER_P[0]}u l={DRIVER_P[1]}u"]
    return lines


def edge_at(rising):
    """When PHASE makes the edge of the case."""
    return FIRST + (2 if rising else 1) * SPACING


def phase_source(rising, vddl):
    changes = [(FIRST + index * SPACING, vddl if index % 2 == 0 else 0.0) for index in range(3 if rising else 2)]
    return bench.stepped(0.0, changes, SOURCE_EDGE)


def loads(netlist):
    """The other seven units' share of the run cell's lines: one FORCE a unit on each force line, and the blocking
    gate of S2 on RUN."""
    force = {name: energy.node_capacitance(netlist, cell)["FORCE"] for name, cell in TOP.items()}
    blocking = energy.node_capacitance(netlist, SWITCH)["RUN"]
    others = UNITS - 1
    return {"fs1": others * force["s1"], "fs2": others * force["s2"], "run": others * blocking}


def circuit(found, netlist, rising, offset):
    """The deck of one case."""
    vin, vddl = found.vdd, found.vddl
    vtf, vbp = vin / 2, vbp_nominal(vin)
    fall = edge_at(rising) + offset
    lines = [f"vvin vin 0 {vin:g}", f"vvddl vddl 0 {vddl:g}", f"vvtf vtf 0 {vtf:g}", f"vvout vout 0 {vtf:g}",
             f"vvbp vbp 0 {vbp:g}", f"vphase phase_in 0 {phase_source(rising, vddl)}",
             f"ven en_in 0 {bench.stepped(vddl, [(fall, 0.0)], SOURCE_EDGE)}"]
    lines += driver("phase", "phase_in", "phase", vddl) + driver("en", "en_in", "en", vddl)

    duts = {"noc": bench.Dut(netlist, NOC, "xnoc", {"PHASE": "phase", "EN": "en", "T1": "t1", "T2": "t2", "B1": "b1",
                                                    "B2": "b2", "VDDL": "vddl", "VSS": "0"}),
            "bias": bench.Dut(netlist, BIAS, "xbias", {"VIN": "vin", "VBN": "vbn", "VBR": "vbr", "VSS": "0"}),
            "run": bench.Dut(netlist, RUN, "xrun", {"EN": "en", "RUN": "run", "FORCE_S1": "fs1", "FORCE_S2": "fs2",
                                                   "VIN": "vin", "VBR": "vbr", "VBP": "vbp", "VSS": "0"}),
            # S2's blocking gate on RUN, the switches held open
            "switch": bench.Dut(netlist, SWITCH, "xswitch", {"VIN": "vin", "TOP": "vout", "VOUT": "vout", "G1": "vin",
                                                             "G2": "vtf", "RUN": "run", "VSS": "0"})}
    for name, cell, net, rail, _ in OUTPUTS:
        if rail == "vin":
            outer = {"IN": net, "FORCE": f"f{name}", "OUT": name, "VIN": "vin", "VTF": "vtf", "VBN": "vbn",
                     "VBP": "vbp", "VDDL": "vddl", "VSS": "0"}
        else:
            outer = {"IN": net, "OUT": name, "VOUT": "vout", "VDDL": "vddl", "VSS": "0"}
        duts[name] = bench.Dut(netlist, cell, f"x{name}", outer)
    lines += [dut.line() for dut in duts.values()]
    lines += [f"cload{name} {name} 0 {LOAD:g}" for name, *_ in OUTPUTS]
    lines += [f"c{net} {net} 0 {farad:g}" for net, farad in loads(netlist).items()]

    # the start: EN has been high for long in phase 2, so Q is set. The flip-flop is held there while the operating
    # point is found, because gmin stepping can leave it cleared; the top latches get hints only, because holding
    # them as well made every stepping method fail, and the first PHASE edges set them anyway
    lines.append(duts["noc"].nodeset({"Q": vddl, "QB": 0.0, "M": vddl, "MB": 0.0}, ".ic"))
    for name, asks_high in (("s1", False), ("s2", True)):
        lines.append(duts[name].nodeset(idle_levels(vin, vtf, vin / 2, vbp, vddl, asks_high)))
    lines.append(bench.bias_hints(duts["bias"], vin))
    # phase 2 while running; without these hints the operating point failed at fs_hot for the earlier cell
    lines.append(duts["noc"].nodeset({"T1": 0.0, "T2": vddl, "B1": 0.0, "B2": vddl}))
    lines += [duts["s3"].nodeset({"OUT": 0.0}), duts["s4"].nodeset({"OUT": vtf})]
    lines.append(duts["run"].nodeset({"X": vbp + 0.3, "Y": vin, "NX": 0.0, "FB": vin, "R1": vin, "R2": 0.0,
                                      "RUN": vin, "FORCE_S1": vbp, "FORCE_S2": vbp}))
    return "\n".join(lines)


def above(time, wave, low, high):
    """Intervals [(start, end)] over which the wave stands past the middle of [low, high], up to the end of the
    run."""
    times, rising = waves.swing_edges(time, wave, low, high)
    intervals, start = [], time[0] if (wave[0] - low) / (high - low) >= 0.5 else None
    for when, up in zip(times, rising):
        if up and start is None:
            start = when
        elif not up and start is not None:
            intervals.append((start, when))
            start = None
    if start is not None:
        intervals.append((start, float(time[-1])))
    return intervals


def overlap(first, second, after=-math.inf):
    """Total time (s) after 'after' that two sets of intervals share."""
    return sum(max(0.0, min(end_a, end_b) - max(start_a, start_b, after))
               for start_a, end_a in first for start_b, end_b in second)


def pair_gap(time, one, two, level, after):
    """Smallest gap (s) of a pair of outputs after 'after': for each rising edge of either output, the time since
    the other last fell through level, or where the other is still high, minus the time until it falls. inf where
    no output rises."""
    worst = math.inf
    for rising_wave, other in ((one, two), (two, one)):
        rises = level_crossings(time, rising_wave, level, True)
        falls = level_crossings(time, other, level, False)
        for rise in rises[rises > after]:
            if float(numpy.interp(rise, time, other)) >= level:
                later = falls[falls > rise]
                gap = -((later[0] if len(later) else time[-1]) - rise)
            else:
                earlier = falls[falls < rise]
                if not len(earlier):
                    continue
                gap = rise - earlier[-1]
            worst = min(worst, gap)
    return worst


def level_crossings(time, wave, level, rising):
    """Times of the crossings of level in one sense."""
    times, up = waves.level_edges(time, wave, level)
    return times[up if rising else ~up]


def safe_time(time, outputs, after):
    """Time (s) from 'after' until every output holds its safe level for good: [(wave, low, high, safe_high)]. A
    run that ends before they all hold gives its own length, which is above every limit the bench is judged on."""
    reached = after
    for wave, low, high, safe_high in outputs:
        band = BAND * (high - low)
        bounds = (high - band, high + 1.0) if safe_high else (low - 1.0, low + band)
        try:
            reached = max(reached, waves.settled(time, wave, *bounds, after))
        except MeasureError:
            return time[-1] - after
    return reached - after


def measure_case(found, netlist, name, rising, offset):
    body = circuit(found, netlist, rising, offset)
    vectors = ["v(phase)", "v(en)", "v(t1)", "v(t2)", "v(b1)", "v(b2)", "v(fs1)", "v(fs2)"]
    vectors += [f"v({output})" for output, *_ in OUTPUTS]
    at = edge_at(rising)
    end = at + offset + WINDOW
    data = bench.simulate(found, f"noc_en_{name}", body, vectors, f"tran {STEP:g} {end:g} 0 {STEP:g}")
    return case_figures(data, name, rising, found.vdd, found.vddl)


def case_figures(data, name, rising, vin, vddl):
    """The figures of one case from its waves."""
    vtf, vbp = vin / 2, vbp_nominal(vin)
    at = edge_at(rising)
    time, level = data["time"], vddl / 2

    for force in ("fs1", "fs2"):
        moved = vbp + FORCE_MOVED * (vin - vbp)
        if float(data[f"v({force})"].max()) > moved:
            raise MeasureError(f"noc_en: {force} moved inside the window of case {name}, so the run cannot tell the "
                               f"cell's own safe code")
    edge = waves.crossing(time, data["v(phase)"], level, rising, at - SPACING / 2)
    en = waves.crossing(time, data["v(en)"], level, False, at - SPACING / 2)
    # the state before the edge and EN must be the one the case starts from
    first = min(edge, en)
    checks = [("t1", 0.0, vddl, not rising), ("t2", 0.0, vddl, rising), ("b1", 0.0, vddl, not rising),
              ("s1", vtf, vin, not rising), ("s2", vtf, vin, rising)]
    for net, low, high, starts_high in checks:
        bench.check_side(time, data[f"v({net})"], first, low, high, starts_high, f"noc_en: {net} in case {name}")

    rails = {"vin": (vtf, vin), "vout": (0.0, vtf)}
    shares = {output: (data[f"v({output})"] - rails[rail][0]) / (rails[rail][1] - rails[rail][0])
              for output, _, _, rail, _ in OUTPUTS}
    # judged from half a spacing before the case, when the first edges have set every latch whatever the
    # operating point left them at
    judged = first - SPACING / 2
    figures = {}
    for one, two in SWITCH_PAIRS:
        figures[f"{name}_{one}{two}_overlap_ns"] = overlap(above(time, shares[one], 0.0, 1.0),
                                                           above(time, shares[two], 0.0, 1.0), judged) * 1e9
    gaps = [pair_gap(time, data[f"v({one})"], data[f"v({two})"], level, judged) for one, two in PAIRS]
    outputs = [pair_gap(time, shares[one], shares[two], 0.5, judged) for one, two in SWITCH_PAIRS]
    if math.isinf(min(gaps)) or math.isinf(min(outputs)):
        raise MeasureError(f"noc_en: no output of either pair rose in case {name}")
    figures[f"{name}_gap_ns"] = min(gaps) * 1e9
    figures[f"{name}_output_gap_ns"] = min(outputs) * 1e9
    safe = [(data[f"v({output})"], *rails[rail], safe_high) for output, _, _, rail, safe_high in OUTPUTS]
    figures[f"{name}_safe_ns"] = safe_time(time, safe, en) * 1e9
    return figures


def measure_all(found):
    netlist = bench.netlist_text(found)
    figures = {}
    for name, rising, offset in cases():
        figures.update(measure_case(found, netlist, name, rising, offset))
    figures["overlap_ns"] = max(value for key, value in figures.items() if key.endswith("_overlap_ns"))
    figures["gap_ns"] = min(value for key, value in figures.items() if key.endswith("_gap_ns")
                            and not key.endswith("_output_gap_ns"))
    figures["output_gap_ns"] = min(value for key, value in figures.items() if key.endswith("_output_gap_ns"))
    figures["safe_ns"] = max(value for key, value in figures.items() if key.endswith("_safe_ns"))
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(measure_all, "noc_en"))
