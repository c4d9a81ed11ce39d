"""Energy per unit and period from the signed cells' benches, and the efficiency it predicts at the six points of
the sizing study. `python3 -m carpetcap.budget` writes doc/energy.md from the runs of `make energy`."""

import argparse
import re
import sys
from pathlib import Path

from . import analysis, measure, tech
from .measure import NUMBER, MeasureError

# the sizing study's operating point
UNITS = 8
FREQUENCY = 15e6
LOAD = 1e-3
CELLS_PER_UNIT = 3

# the six points: (energy.toml corner, primitives corner whose cap setting and MIM value it takes, process, temp, VIN)
POINTS = [("tt_3v0", "tt", "tt", 27.0, 3.0), ("tt_3v6", "tt", "tt", 27.0, 3.6),
          ("slow_hot_3v0", "slow_hot", "ss", 125.0, 3.0), ("slow_hot_3v6", "slow_hot", "ss", 125.0, 3.6),
          ("fast_cold_3v0", "fast_cold", "ff", -40.0, 3.0), ("fast_cold_3v6", "fast_cold", "ff", -40.0, 3.6)]

# switches of one unit: model, (width, length, fingers) as drawn in cc_switch_top and cc_switch_bottom. S2 is its
# switching device alone, because the blocking device's gate sits on RUN and takes no charge per period.
SWITCHES = {"S1": ("sg13_hv_pmos", (60.0, 0.4, 12)), "S2": ("sg13_hv_nmos", (50.0, 0.45, 10)),
            "S3": ("sg13_hv_pmos", (60.0, 0.4, 12)), "S4": ("sg13_hv_nmos", (30.0, 0.45, 12))}

# figures each line takes, by bench
WANTED = {"ls": ("energy_fj", "high_energy_fj"), "ls_bottom": ("vout_fj", "vddl_fj"),
          "noc": ("vddl_fj", "phase_fj"), "ron_top": ("s1_ohm", "s2_ohm"), "ron_bottom": ("s3_ohm", "s4_ohm")}
LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


class BudgetError(ValueError):
    """A run's figures are missing or can't be read."""


def printed(text, names, where):
    """{name: value} of the named figures in a bench's output; a missing or garbled figure fails."""
    found = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip()
        if name not in names:
            continue
        match = LINE.match(line)
        if not match:
            raise BudgetError(f"{where}: can't read {line.strip()!r}")
        if name in found:
            raise BudgetError(f"{where}: {name} is printed twice")
        found[name] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{where}: no figure {missing[0]}")
    return found


def run_figures(folder, bench, corner):
    """The wanted figures of one run of `signoff sim ... --out folder`."""
    run = Path(folder) / "spec" / bench / corner
    logs = [run / "command.log", run / "run.log"]
    texts = [log.read_text() for log in logs if log.is_file()]
    if not texts:
        raise BudgetError(f"{run}: no command.log or run.log")
    return printed("\n".join(texts), WANTED[bench], f"{bench} at {corner}")


def unit_energies(figures, gate_charges, plates, vin, junctions=None):
    """Energy (J) of one unit and period by line, from the energies per transition of the cells (fJ) and each
    switch's gate charge (C), plate's capacitance to substrate (F) and the charge each plate takes through its open
    switches (C). Two top and two bottom shifters and the non-overlap cell each switch twice a period; the split-rail
    gates and the plates swing VIN/2."""
    femto = 1e-15
    ls, bottom, noc = figures["ls"], figures["ls_bottom"], figures["noc"]
    swing = vin / 2
    junction_lines = {} if junctions is None else {
        "switch junctions": sum(analysis.gate_loss(charge, 0.0, swing) for charge in junctions.values())}
    lines = {
        "top shifters": 2 * (ls["energy_fj"] + ls["high_energy_fj"]) * femto,
        "bottom shifters": 2 * 2 * (bottom["vout_fj"] + bottom["vddl_fj"]) * femto,
        "non-overlap cell": 2 * noc["vddl_fj"] * femto,
        "PHASE input": 2 * noc["phase_fj"] * femto,
        "switch gates": sum(analysis.gate_loss(charge, 0.0, swing) for charge in gate_charges.values()),
        "plates": CELLS_PER_UNIT * sum(analysis.plate_loss(farad, swing) for farad in plates.values()),
    }
    return lines | junction_lines


def prediction(per_period, ohms, unit_farad, vin):
    """(efficiency, vout, r_out) of UNITS units at LOAD and FREQUENCY."""
    converter = analysis.series_parallel_2to1(unit_farad, ohms)
    efficiency, vout, _ = analysis.efficiency(converter, UNITS, vin, LOAD, FREQUENCY, per_period)
    return efficiency, vout, converter.r_out(FREQUENCY, UNITS)


def least(results):
    """The point of lowest efficiency, from {point: (efficiency, ...)}."""
    if not results:
        raise BudgetError("no point to compare")
    return min(results, key=lambda point: results[point][0])


def switch_charges(folder, process, temp, vin):
    """Gate charge (C) a period of each switch between its split-rail levels, VOUT at VIN/2, from single-device runs
    in which the plate on the drain moves as it does in the converter: (gate off, gate on, (drain while open, drain
    while closed), source, body)."""
    half = vin / 2
    levels = {"S1": (vin, half, (half, vin), vin, vin), "S2": (half, vin, (vin, half), half, 0.0),
              "S3": (half, 0.0, (0.0, half), half, half), "S4": (0.0, half, (half, 0.0), 0.0, 0.0)}
    charges = {}
    for name, (model, size) in SWITCHES.items():
        off, on, drain, source, body = levels[name]
        charges[name] = abs(analysis.gate_charge(folder, model, size, off, on, drain, source, body, process, temp))
    return charges


JUNCTION_DECK = """\
* charge of the plates of one unit through the junctions and overlaps of their open switches
.lib "{models}/cornerMOShv.lib" mos_{process}
.temp {temp:g}
{switches}
xtop vin top vout g1 g2 vin 0 cc_switch_top
xbot vout bot 0 g3 g4 cc_switch_bottom
vvin vin 0 {vin:g}
vvout vout 0 {half:g}
vg1 g1 0 {vin:g}
vg2 g2 0 {half:g}
vg3 g3 0 {half:g}
vg4 g4 0 0
vtop top 0 pwl(0 {half:g} 1n {half:g} 2n {vin:g})
vbot bot 0 pwl(0 0 1n 0 2n {half:g})
.control
set num_threads=1
tran 1p 3n 0 1p
meas tran top_charge integ i(vtop) from=0.5n to=3n
meas tran bottom_charge integ i(vbot) from=0.5n to=3n
.endc
.end
"""


def plate_junctions(folder, process, temp, vin, views=Path(__file__).resolve().parents[1] / "views"):
    """Charge (C) each plate takes through its open switches' junctions and overlaps as it swings by VIN/2: TOP
    from VOUT to VIN, BOT from VSS to VOUT, with every gate off. In the converter it is charged through the
    switches once a period and lost, as a plate's capacitance to substrate is."""
    half = vin / 2
    switches = "\n".join((Path(views) / f"{cell}.spice").read_text() for cell in ("cc_switch_top", "cc_switch_bottom"))
    deck = Path(folder) / "junctions.sp"
    deck.write_text(JUNCTION_DECK.format(models=tech.kit_root() / "libs.tech" / "ngspice" / "models",
                                         process=process, temp=temp, switches=switches, vin=vin, half=half))
    text = measure.run_ngspice(deck, deck.with_suffix(".log"))
    charges = {}
    for plate, name in (("TOP", "top_charge"), ("BOT", "bottom_charge")):
        found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s+from=", text, re.M)
        if len(found) != 1:
            raise BudgetError(f"plate_junctions: expected one {name} in {deck.with_suffix('.log')}, found {len(found)}")
        charges[plate] = -float(found[0])
    return charges


# the architecture's budget per unit and period at tt and 3.3 V (J)
BUDGET = {"top shifters": 1.0e-12, "bottom shifters": 0.4e-12, "non-overlap cell": 0.4e-12, "PHASE input": None,
          "switch gates": 0.75e-12, "plates": 0.36e-12, "switch junctions": None}
UNBUDGETED = {"PHASE input": "with the phase generator", "switch junctions": "not in the plan"}
DRIVERS = 0.3e-12
TABLE_POINTS = ("tt_3v3", "fast_cold_3v6")


def point_of(name):
    for point in POINTS + [("tt_3v3", "tt", "tt", 27.0, 3.3)]:
        if point[0] == name:
            return point
    raise BudgetError(f"no point {name}")


def point_energies(runs, name, process, temp, vin, plates, folder):
    """One point's energy lines {line: J}, on-resistances (S1, S2 across both devices, S3, S4) and switch gate
    charges, from the cells' runs of signoff/energy.toml and the single-device decks run in folder."""
    figures = {bench: run_figures(runs, bench, name) for bench in WANTED}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    charges = switch_charges(folder, process, temp, vin)
    junctions = plate_junctions(folder, process, temp, vin)
    per_period = unit_energies(figures, charges, plates, vin, junctions)
    ohms = tuple(figures[bench][key] for bench, key in (("ron_top", "s1_ohm"), ("ron_top", "s2_ohm"),
                                                       ("ron_bottom", "s3_ohm"), ("ron_bottom", "s4_ohm")))
    return per_period, ohms, charges


def gather(runs, cmim_runs, extracted, scratch):
    """Everything the document needs, point by point: the cells' figures, gate charges, plates and MIM value."""
    plates = {plate: analysis.plate_capacitance(Path(extracted).read_text(), "cc_cmim_unit", plate)
              for plate in ("TOP", "BOT")}
    gathered = {}
    for name in [point[0] for point in POINTS] + ["tt_3v3"]:
        _, corner, process, temp, vin = point_of(name)
        cap = printed((Path(cmim_runs) / "spec" / "cmim" / corner / "command.log").read_text()
                      if (Path(cmim_runs) / "spec" / "cmim" / corner / "command.log").is_file() else "",
                      ("cap_pf",), f"cmim at {corner}")["cap_pf"] * 1e-12
        per_period, ohms, charges = point_energies(runs, name, process, temp, vin, plates, Path(scratch) / name)
        gathered[name] = {"vin": vin, "per_period": per_period, "ohms": ohms, "farad": CELLS_PER_UNIT * cap,
                          "charges": charges, "plates": plates}
    return gathered


def label(name):
    """tt_3v3 as 'tt, 3.3 V'."""
    corner, volts = name.rsplit("_", 1)
    return f"{corner}, {volts.replace('v', '.')} V"


def picojoules(joules):
    return f"{joules * 1e12:.2f}"


def write(gathered, commit, out):
    lines = [f"<!-- generated by python3 -m carpetcap.budget (make energy) from the runs of commit {commit}; "
             "do not edit -->", "", "# Energy per period", ""]
    lines += [
        "Every unit spends a fixed energy each period besides the conduction loss through R_out, and at 15 MHz each "
        "picojoule per unit and period costs 0.12 mW over eight units. The table gives that energy line by line from "
        "the signed-off cells, each line measured on its own cell after extraction: the top shifters' energy into "
        "50 fF from VIN, VTF (counted negative where charge returns into it, which is VOUT in operation) and VDDL, the "
        "bottom shifters' from VOUT and VDDL, the non-overlap cell's from VDDL, and the charge that its PHASE input "
        "takes from the phase generator's driver. The switch gates are the single-device gate charges of S1 to S4 "
        "between their split-rail levels, with the drain moving as the plate does, times that swing (VIN/2). The "
        "plates are the extracted capacitance to substrate of the three MIM cells of a unit, bottom and top plate, "
        "each swinging VIN/2, and the switch junctions are the charge each plate takes through its open switches "
        "over the same swing. The tapered drivers and the phase generator's own logic are not drawn yet and are left "
        "out here; doc/sizing.md adds the sketched drivers.", ""]
    header = "| Line, per unit and period | Budget at tt, 3.3 V (pJ) | " + " | ".join(
        f"{label(name)} (pJ)" for name in TABLE_POINTS) + " |"
    lines += [header, "|---|---|" + "---|" * len(TABLE_POINTS)]
    for line in BUDGET:
        budget = picojoules(BUDGET[line]) if BUDGET[line] is not None else UNBUDGETED[line]
        lines.append(f"| {line} | {budget} | " + " | ".join(
            picojoules(gathered[name]["per_period"][line]) for name in TABLE_POINTS) + " |")
    lines.append("| total without drivers | 3.00 | " + " | ".join(
        picojoules(sum(gathered[name]["per_period"].values())) for name in TABLE_POINTS) + " |")
    lines += ["", "## Predicted efficiency", ""]
    lines += [
        "`carpetcap.analysis.efficiency` takes these energies with eight units at 15 MHz and 1 mA, the flying "
        "capacitor as three extracted MIM cells at the point's cap setting, and the on-resistances of the extracted "
        "switches from the ron benches at the point's own VIN. The last column adds the tapered drivers at their "
        "budget of 0.3 pJ, since they are not drawn yet.", "",
        "| Point | VIN (V) | C (pF) | R_out (ohm) | VOUT (V) | Cells (pJ) | Efficiency (%) | With drivers at budget (%) |",
        "|---|---|---|---|---|---|---|---|"]
    results = {}
    for name, *_ in POINTS:
        entry = gathered[name]
        efficiency, vout, r_out = prediction(entry["per_period"], entry["ohms"], entry["farad"], entry["vin"])
        with_drivers = dict(entry["per_period"], drivers=DRIVERS)
        driven, _, _ = prediction(with_drivers, entry["ohms"], entry["farad"], entry["vin"])
        results[name] = (efficiency, driven)
        lines.append(f"| {name.rsplit('_', 1)[0]} | {entry['vin']:g} | {entry['farad'] * 1e12:.2f} | "
                     f"{r_out:.1f} | {vout:.3f} | {picojoules(sum(entry['per_period'].values()))} | "
                     f"{efficiency * 100:.1f} | {driven * 100:.1f} |")
    worst = least(results)
    lines += ["", f"The lowest prediction is {results[worst][0] * 100:.1f} % at {label(worst)} "
              f"({results[worst][1] * 100:.1f} % with the drivers at their budget), against the efficiency row's 70 % "
              "and the stretch row's 78 %.", ""]
    lines += ["## Runs", "",
              f"The cells are those of commit {commit}. `make energy` ran `signoff sim signoff/energy.toml` with the "
              "ls, ls_bottom, noc, ron_top and ron_bottom benches at the six points and at tt and 3.3 V, `signoff sim "
              "signoff/primitives.toml cmim` at tt, slow_hot and fast_cold for the MIM value, and `signoff extract` of "
              "cc_cmim_unit for the plates, then `python3 -m carpetcap.budget`, which also ran the gate-charge decks "
              "of `carpetcap.analysis.gate_charge`. Plates per cell: "
              + ", ".join(f"{plate} {farad * 1e15:.1f} fF" for plate, farad in sorted(gathered[TABLE_POINTS[0]]
                                                                                 ["plates"].items())) + ".", ""]
    Path(out).write_text("\n".join(lines))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m carpetcap.budget", description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default="build/energy", help="signoff sim --out folder of signoff/energy.toml")
    parser.add_argument("--cmim", default="build/energy_cmim", help="signoff sim --out folder of the cmim bench")
    parser.add_argument("--extracted", default="build/energy_extracted/cc_cmim_unit.spice")
    parser.add_argument("--scratch", default="build/energy_gates")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc/energy.md")
    args = parser.parse_args(argv)
    try:
        write(gather(args.runs, args.cmim, args.extracted, args.scratch), args.commit, args.out)
    except (BudgetError, analysis.AnalysisError, MeasureError, OSError) as problem:
        print(f"budget: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
