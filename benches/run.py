#!/usr/bin/env python3
"""Run cell: RUN and both forces after EN falls (in 1 ns, and with VDDL over 1 us), their order, RUN and the
forces' release after EN rises, the hold while VIN ramps with VDDL at 0 V, the current from VIN in each state, and
device stress."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from carpetcap import bench, energy, waves  # noqa: E402
from carpetcap.measure import MeasureError  # noqa: E402
from carpetcap.primitives.shifters import vbp_nominal, vbr_nominal  # noqa: E402

CELL = "cc_run"
OUTER = {"EN": "en", "RUN": "run", "FORCE_S1": "fs1", "FORCE_S2": "fs2", "VIN": "vin", "VBR": "vbr", "VBP": "vbp",
         "VSS": "0"}
TOP_SHIFTERS = ("cc_level_shifter", "cc_level_shifter_safe_high")
# RUN drives the gate of every unit's blocking device
BLOCKING = ("cc_switch_top", "RUN")
UNITS = 8
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
STRESS_VDD = (3.0, 3.6)

# EN falls at FALL, in 1 ns or with VDDL over SLOW, stays low for RISE and is high again for AFTER
FALL = 100e-9
RISE = 500e-9
AFTER = 500e-9
EDGE = 1e-9
SLOW = 1e-6
# largest time steps of the EN runs and of the ramp; against 0.1 ns and 10 ns the times moved by at most 0.4 ns
# (run_order by 0.03 ns), stress and RUN in the ramp by at most 7 mV (doc/timing.md)
STEP = 0.5e-9
RAMP_STEP = 50e-9
# EN is judged as gone once below this, and RUN as off below it too
OFF = 0.3
# RUN on: within this of VIN
ON_MARGIN = 0.1
# a force is applied once within this share of its swing of VIN, and released once within it of VBP
APPLIED = 0.1
RELEASED = 0.1


def loads(netlist):
    """Eight units' worth: each force line to the FORCE of one top shifter a unit, RUN to the blocking gate."""
    force = max(energy.node_capacitance(netlist, cell)["FORCE"] for cell in TOP_SHIFTERS)
    cell, port = BLOCKING
    return {"fs1": UNITS * force, "fs2": UNITS * force, "run": UNITS * energy.node_capacitance(netlist, cell)[port]}


def supplies(vin):
    return [f"vvin vin 0 {vin:g}", f"vvbr vbr 0 {vbr_nominal(vin):g}", f"vvbp vbp 0 {vbp_nominal(vin):g}"]


def step_en(vddl, slow):
    """EN high, falling at FALL (in 1 ns, or with VDDL over SLOW), rising again in 1 ns once the fall has ended."""
    fall = SLOW if slow else EDGE
    back = FALL + fall + RISE
    return f"pwl(0 {vddl:g} {FALL:g} {vddl:g} {FALL + fall:g} 0 {back:g} 0 {back + EDGE:g} {vddl:g})"


def until(data, end):
    """The waves up to 'end', so that 'for good' means until EN changes again."""
    kept = data["time"] <= end
    return {name: wave[kept] for name, wave in data.items()}


def applied(time, force, vin, vbp, after):
    """When a force is on for good after 'after': within APPLIED of its swing of VIN."""
    return waves.settled(time, force, vin - APPLIED * (vin - vbp), vin + 1.0, after)


def disabling(data, vin, vbp):
    """From EN crossing OFF downward: the time until RUN is below OFF and both forces are applied for good, and how
    far FORCE_S2 is ahead of FORCE_S1 at the middle of their swing. Everything is looked for from the start of EN's
    fall, because the cell may act before EN reaches OFF."""
    time = data["time"]
    gone = waves.crossing(time, data["v(en)"], OFF, False, FALL)
    run_off = waves.settled(time, data["v(run)"], -1.0, OFF, FALL)
    done = max(run_off, applied(time, data["v(fs1)"], vin, vbp, FALL), applied(time, data["v(fs2)"], vin, vbp, FALL))
    middle = (vin + vbp) / 2
    order = (waves.crossing(time, data["v(fs1)"], middle, True, FALL)
             - waves.crossing(time, data["v(fs2)"], middle, True, FALL))
    return done - gone, order


def enabling(data, vin, after):
    """From EN crossing OFF upward after 'after' until RUN is within ON_MARGIN of VIN for good."""
    time = data["time"]
    back = waves.crossing(time, data["v(en)"], OFF, True, after)
    return waves.settled(time, data["v(run)"], vin - ON_MARGIN, vin + 1.0, back) - back


def releasing(data, vin, vbp, after):
    """From EN crossing OFF upward after 'after' until both forces are within RELEASED of their swing of VBP for
    good. A set pulse that reaches a top shifter while its FORCE is still asserted is lost, so the release must be
    quick."""
    time = data["time"]
    back = waves.crossing(time, data["v(en)"], OFF, True, after)
    high = vbp + RELEASED * (vin - vbp)
    return max(waves.settled(time, data[f"v({net})"], vbp - 1.0, high, back) for net in ("fs1", "fs2")) - back


def parts_to_run(found, everything):
    """Which runs this point needs. A mismatch sample is judged only on the ramp's rows, the corner's own supply
    on the timing and current rows, and either end of VIN on the stress row, which takes every run of the bench,
    and on the ramp's row for every corner. signoff judges each row only on the points of its own conditions, so
    the other runs are left out to keep CI short."""
    if everything:
        return {"enable", "held", "ramp", "stress"}
    seed = found.get("SEED")
    if seed is None:
        raise MeasureError("run: SIGNOFF_SEED is not set; run the bench from signoff")
    if seed:
        if not seed.isdigit():
            raise MeasureError(f"run: SIGNOFF_SEED is {seed!r}, not a sample number")
        return {"ramp"}
    own = bench.own_corner(LIMITS, found["CORNER"])
    vdd, temp = found.vdd, found.temp
    parts = set()
    if temp == own["temp"] and vdd == own["vdd"]:
        parts |= {"enable", "held"}
    if temp == own["temp"] and vdd in STRESS_VDD:
        parts |= {"enable", "held", "ramp", "stress"}
    if not parts:
        raise MeasureError(f"run: nothing to measure at {found['CORNER']}, {vdd} V, {temp} C")
    return parts


def measure_all(found, everything=False):
    parts = parts_to_run(found, everything)
    netlist = bench.netlist_text(found)
    dut = bench.Dut(netlist, CELL, "xdut", OUTER)
    vin, vddl = found.vdd, found.vddl
    vbp = vbp_nominal(vin)
    load_lines = [f"c{net} {net} 0 {farad:g}" for net, farad in loads(netlist).items()]
    figures, stress = {}, 0.0

    def keep(data):
        nonlocal stress
        stress = max(stress, dut.stress(data)[True][0])

    vectors = sorted(set(dut.vectors()) | {"v(en)", "v(run)", "v(fs1)", "v(fs2)"})
    if "enable" in parts:
        for name, slow in (("step", False), ("slow", True)):
            lines = supplies(vin) + [f"ven en 0 {step_en(vddl, slow)}", dut.line()] + load_lines
            fall = SLOW if slow else EDGE
            data = bench.simulate(found, f"run_{name}", "\n".join(lines), vectors,
                                  f"tran {STEP:g} {FALL + fall + RISE + AFTER:g} 0 {STEP:g}")
            off, order = disabling(until(data, FALL + fall + RISE), vin, vbp)
            figures[f"{name}_off_ns"] = off * 1e9
            figures[f"{name}_order_ns"] = order * 1e9
            figures[f"{name}_on_ns"] = enabling(data, vin, FALL + fall) * 1e9
            figures[f"{name}_release_ns"] = releasing(data, vin, vbp, FALL + fall) * 1e9
            keep(data)
        figures["off_ns"] = max(figures["step_off_ns"], figures["slow_off_ns"])
        figures["order_ns"] = min(figures["step_order_ns"], figures["slow_order_ns"])
        figures["on_ns"] = max(figures["step_on_ns"], figures["slow_on_ns"])
        figures["release_ns"] = max(figures["step_release_ns"], figures["slow_release_ns"])

    # current from VIN with EN held low and high; the cell has no VDDL pin, so EN low is the same circuit with
    # VDDL present or absent
    if "held" in parts:
        body = "\n".join(supplies(vin) + ["vinput en 0 dc 0", dut.line()] + load_lines)
        held = bench.held(found, "run_held", body, ["i(vvin)"] + vectors, vddl)
        figures["disabled_na"] = abs(float(held["i(vvin)"][0])) * 1e9
        figures["running_ua"] = abs(float(held["i(vvin)"][1])) * 1e6
        keep(held)

    # VIN ramps from 0 with EN and VDDL at 0 V; VBR from the bias cell, VBP from a source in place of the floor clamp
    if "ramp" in parts:
        bias = bench.Dut(netlist, "cc_vbn_bias", "xbias", {"VIN": "vin", "VBN": "vbn", "VBR": "vbr", "VSS": "0"})
        lines = [bench.vin_ramp(vin), bench.floor("vbp"), "ven en 0 0", bias.line(), dut.line()] + load_lines
        ramp = bench.simulate(found, "run_ramp", "\n".join(lines), sorted(set(vectors) | {"v(vin)", "v(vbp)"}),
                              bench.ramp_analysis(RAMP_STEP))
        figures.update(ramp_figures(ramp))
        keep(ramp)

    if "stress" in parts:
        figures["hv_stress_v"] = stress
    return figures


def ramp_figures(ramp):
    """The highest RUN, and the largest distance of either force below VIN as a share of VIN - VBP, from VIN at
    bench.JUDGED_FROM on."""
    _, (vin, vbp, run, fs1, fs2) = waves.aligned(ramp["time"], *(ramp[f"v({net})"] for net in
                                                                  ("vin", "vbp", "run", "fs1", "fs2")))
    judged = bench.judged("run_ramp", vin)
    swing = (vin - vbp)[judged]
    force = max(float(numpy.max((vin - wave)[judged] / swing)) * 100 for wave in (fs1, fs2))
    return {"ramp_run_v": float(run[judged].max()), "ramp_force_pct": force}


if __name__ == "__main__":
    everything = sys.argv[1:] == ["--all"]
    if sys.argv[1:] and not everything:
        sys.exit("usage: run.py [--all]")
    sys.exit(bench.main(lambda found: measure_all(found, everything), "run"))
