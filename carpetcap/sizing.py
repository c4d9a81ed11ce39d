"""The unit's sizing: the parameters the compiler takes, the study's six points, and the figures of a study run."""

import dataclasses
import math
from pathlib import Path

import numpy

from . import analysis, budget, measure, tech, waves
from .measure import MeasureError

VIEWS = Path(__file__).resolve().parents[1] / "views"
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
CAP = {"tt": "cap_typ", "ss": "cap_bcs", "ff": "cap_wcs"}


@dataclasses.dataclass(frozen=True)
class Design:
    units: int
    frequency: float
    # flying capacitor: cells_per_unit cells of cap_cmim, side x side um
    side: float
    cells_per_unit: int
    # (width, length, fingers) in um of S1, the switching and blocking devices of S2, S3 and S4
    switches: dict
    # driver chains, first stage to last, each stage (NMOS width, PMOS width) in um
    drivers: dict
    # decap on VOUT as one cap_cmim, side in um
    decap_side: float
    # plates' capacitance to substrate of a cell of PLATE_SIDE (F), from extraction of cc_cmim_unit
    plate_top: float
    plate_bottom: float
    # study run: periods at the light load, periods after the step, maximum time step
    settle: int = 6
    after: int = 10
    step: float = 50e-12


DESIGN = Design(
    units=8,
    frequency=15e6,
    side=73.0,
    cells_per_unit=3,
    switches={"S1": (60.0, 0.4, 12), "S2": (50.0, 0.45, 10), "S2B": (100.0, 0.45, 10), "S3": (60.0, 0.4, 12),
              "S4": (30.0, 0.45, 12)},
    drivers={"S1": ((0.5, 1.0), (1.2, 2.4), (4.0, 8.0)), "S2": ((0.8, 1.6), (3.0, 6.0)),
             "S3": ((0.5, 1.0), (1.5, 3.0), (5.0, 10.0)), "S4": ((0.8, 1.6), (3.0, 6.0))},
    decap_side=116.0,
    plate_top=10.39e-15,
    plate_bottom=47.46e-15,
)

# side (um) of the extracted cell whose plates the design gives; other sides scale with the area
PLATE_SIDE = 73.0


def plate_scale(design):
    return (design.side / PLATE_SIDE) ** 2


# loads of the study run (A): the step of the undershoot row
LIGHT, HEAVY = 0.1e-3, 1e-3
STEP_EDGE = 10e-9
UNDERSHOOT_WINDOW = 500e-9
# periods averaged for each figure
WINDOW = 2

# the six points of signoff/energy.toml, each with its corner's logic supply
VDDL = {"tt": 1.2, "slow_hot": 1.08, "fast_cold": 1.32}
POINTS = [{"name": name, "corner": corner, "process": process, "temp": temp, "vin": vin, "vddl": VDDL[corner]}
          for name, corner, process, temp, vin in budget.POINTS]

# area capacitance of cap_cmim (F/um2) and perimeter capacitance (F/um) from the process specification, and
# the area factor of the cap corner that each process is paired with
MIM_AREA, MIM_PERIMETER = 1.5e-15, 40e-18
CAP_FACTOR = {"tt": 1.0, "ss": 0.9, "ff": 1.1}


def point(name):
    found = [p for p in POINTS if p["name"] == name]
    if not found:
        raise MeasureError(f"sizing: no point {name}")
    return found[0]


def cell_farad(side, process):
    return CAP_FACTOR[process] * MIM_AREA * side * side + MIM_PERIMETER * 4 * side


def unit_farad(design, process):
    return design.cells_per_unit * cell_farad(design.side, process)


def entry(design, k):
    """Where in the period (0 to 1) unit k enters phase 1. Half a slot of offset keeps every unit off a phase
    boundary at time 0, where the operating point and the starting voltages would disagree."""
    return (k + 0.5) / design.units


def steady_state(design, where, load, ohms=(150.0, 150.0, 150.0, 150.0)):
    """Starting voltages of every unit for the study run, from the bookkeeping's steady state: VOUT, each flying
    capacitor's voltage and plates, and the phase each unit is in at time 0."""
    farad = unit_farad(design, where["process"])
    converter = analysis.series_parallel_2to1(farad, ohms)
    vin = where["vin"]
    vout = converter.ratio() * vin - load * converter.r_out(design.frequency, design.units)
    charge = load / design.frequency / design.units
    volts, _ = converter.steady_state(vin, charge)
    end_of_one, end_of_two = volts["C"]
    start = {"vout": vout, "caps": [], "top": [], "bottom": [], "phase": []}
    for k in range(design.units):
        into = (-entry(design, k)) % 1.0
        if into < 0.5:
            share = into / 0.5
            cap = end_of_two + (end_of_one - end_of_two) * share
            top, phase = vin, 1
            bottom = vin - cap
        else:
            share = (into - 0.5) / 0.5
            cap = end_of_one + (end_of_two - end_of_one) * share
            bottom, phase = 0.0, 2
            top = cap
        start["caps"].append(cap)
        start["top"].append(top)
        start["bottom"].append(bottom)
        start["phase"].append(phase)
    return start


# figures of a study run


def window(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10 or time[0] > start or time[-1] < end:
        raise MeasureError(f"sizing: the run does not cover {start:.4g} to {end:.4g} s")
    return time[inside], wave[inside]


def mean(time, wave, start, end):
    t, w = window(time, wave, start, end)
    return float(numpy.trapezoid(w, t) / (t[-1] - t[0]))


def ripple(time, wave, start, end):
    _, w = window(time, wave, start, end)
    return float(w.max() - w.min())


def drawn(time, current, volts, start, end):
    """Power (W) a supply source at fixed volts gives, from its current (positive into its plus terminal)."""
    return -volts * mean(time, current, start, end)


def driven_power(time, current, volts, rise, fall, period, start, end):
    """Power (W) a driver on a rail of 'volts' spends on an input held high from 'rise' to 'fall' every period: the net
    charge the input's source gives over each whole high interval inside [start, end] times the rail, averaged.
    While the input is low the driver's lower device carries every current, which costs its supply nothing. A net
    charge is immune to the step-to-step ringing of an ideal source's current."""
    if not fall > rise or fall - rise >= period:
        raise MeasureError(f"sizing: high from {rise:.4g} to {fall:.4g} s is no interval within a period")
    first = math.ceil((start - rise) / period - 1e-9)
    energies = []
    n = first
    while rise + n * period + (fall - rise) <= end + 1e-15:
        high_from, high_to = rise + n * period, fall + n * period
        window(time, current, high_from, high_to)
        energies.append(-waves.charge(time, current, high_from, high_to) * volts)
        n += 1
    if not energies:
        raise MeasureError(f"sizing: no whole high interval inside {start:.4g} to {end:.4g} s")
    return sum(energies) / (len(energies) * period)


def undershoot(time, vout, light_mean, step_at):
    _, w = window(time, vout, step_at, step_at + UNDERSHOOT_WINDOW)
    return light_mean - float(w.min())


def figures(data, design, where):
    """VOUT, ripple, efficiency and the supplies' shares at the heavy load, R_out from the two loads, and the
    undershoot of the step."""
    needed = ["time", "v(vout)", "i(vvin)", "i(vvddl)", "i(ven)", "i(vvbp)"] + [f"i(vph{k})"
                                                                              for k in range(design.units)]
    missing = [name for name in needed if name not in data]
    if missing:
        raise MeasureError(f"sizing: the run has no {missing[0]}")
    period = 1 / design.frequency
    time = data["time"]
    step_at = design.settle * period
    end = (design.settle + design.after) * period
    light = (step_at - WINDOW * period, step_at)
    heavy = (end - WINDOW * period, end)
    before = (end - 2 * WINDOW * period, end - WINDOW * period)
    vin, vddl = where["vin"], where["vddl"]

    vout = data["v(vout)"]
    light_mean = mean(time, vout, *light)
    heavy_mean = mean(time, vout, *heavy)
    delivered = mean(time, vout * HEAVY, *heavy)
    from_vin = drawn(time, data["i(vvin)"], vin, *heavy)
    from_vddl = drawn(time, data["i(vvddl)"] + data["i(ven)"], vddl, *heavy)
    from_vbp = abs(drawn(time, data["i(vvbp)"], vin - 3.0, *heavy))
    from_clock = sum(driven_power(time, data[f"i(vph{k})"], vddl, entry(design, k) * period,
                                  (entry(design, k) + 0.5) * period, period, *heavy) for k in range(design.units))
    taken = from_vin + from_vddl + from_vbp + from_clock
    if not taken > 0:
        raise MeasureError(f"sizing: the supplies give {taken} W")
    return {
        "vout_v": heavy_mean,
        "vout_ratio": heavy_mean / vin,
        "ripple_mv": 1e3 * ripple(time, vout, *heavy),
        "efficiency_pct": 100 * delivered / taken,
        "r_out_ohm": (light_mean - heavy_mean) / (HEAVY - LIGHT),
        "undershoot_mv": 1e3 * undershoot(time, vout, light_mean, step_at),
        "drift_mv": 1e3 * (mean(time, vout, *before) - heavy_mean),
        "vin_mw": 1e3 * from_vin,
        "vddl_mw": 1e3 * from_vddl,
        "clock_mw": 1e3 * from_clock,
        "vbp_mw": 1e3 * from_vbp,
    }


# prediction from the bookkeeping

# each driver chain's rails as (low, high) for VIN, and the switch it drives
DOMAINS = {"S1": "top", "S2": "top", "S3": "bottom", "S4": "bottom"}


def rails(domain, vin):
    return (vin / 2, vin) if domain == "top" else (0.0, vin / 2)


def stage_charge(folder, stage, low, high, where):
    """Gate charge (C) a period of one inverter's input, both gates from off to on."""
    n_width, p_width = stage
    return (analysis.gate_charge(folder, "sg13_hv_nmos", (n_width, 0.45, 1), low, high, low, low, 0.0,
                                 where["process"], where["temp"])
            + analysis.gate_charge(folder, "sg13_hv_pmos", (p_width, 0.4, 1), high, low, high, high, high,
                                   where["process"], where["temp"]))


def driver_charges(folder, design, where):
    """Gate charge (C) a period of each driver chain: ({switch: every stage after the first}, {switch: the first
    stage, which the shifter drives})."""
    later, first = {}, {}
    for switch, stages in design.drivers.items():
        low, high = rails(DOMAINS[switch], where["vin"])
        first[switch] = stage_charge(folder, stages[0], low, high, where)
        later[switch] = sum(stage_charge(folder, stage, low, high, where) for stage in stages[1:])
    return later, first


# the load of every shifter in its bench, to which the cells' energies per transition belong
BENCH_LOAD = 50e-15


def load_correction(first, vin):
    """Energy (J) a period by which the shifters' bench figures, taken into BENCH_LOAD, overstate their work into
    the first driver stage: each output swings VIN/2 up and down once a period, and a load of charge q per swing
    costs q times that swing."""
    swing = vin / 2
    return -sum((BENCH_LOAD * swing - charge) * swing for charge in first.values())


def driver_energy(charges, vin):
    """Energy (J) a period of the driver stages, each switch's chain swinging its own domain (VIN/2)."""
    return sum(analysis.gate_loss(charge, *rails(DOMAINS[switch], vin)) for switch, charge in charges.items())


def predict(design, where, per_period, ohms, load=HEAVY):
    """(efficiency, vout, r_out, r_ssl, r_fsl) of the tile at a load, from the energies a unit spends each period
    {line: J} and the switches' on-resistances (S1, S2 across both devices, S3, S4)."""
    converter = analysis.series_parallel_2to1(unit_farad(design, where["process"]), ohms)
    efficiency, vout, _ = analysis.efficiency(converter, design.units, where["vin"], load, design.frequency,
                                              per_period)
    return (efficiency, vout, converter.r_out(design.frequency, design.units),
            converter.r_ssl(design.frequency, design.units), converter.r_fsl(design.units))


# area estimate of the 8-unit tile before any placement

# MIM array geometry of cc_cmim_array (um): gap between plates, dummy strip, the bottom plate beyond it
MIM_GAP, DUMMY_WIDTH, DUMMY_REACH = 2.0, 10.0, 2.4
# cells at the foot of each column, and those at the end of the row
FOOT = ("cc_nonoverlap", "cc_level_shifter", "cc_level_shifter_safe_high", "cc_level_shifter_bottom",
        "cc_level_shifter_bottom", "cc_switch_top", "cc_switch_bottom")
END = ("cc_vbn_bias", "cc_run")
# share of a foot's area that its cells fill once wired, the VOUT bus with its shields, and both guard rings
UTILISATION = 0.75
BUS_HEIGHT = 15.0
RING_WIDTH = 6.0


def driver_area(design):
    """Each driver device drawn as its width times 2 um of gate, contacts and spacing (um2)."""
    return sum(2.0 * (n_width + p_width) for stages in design.drivers.values() for n_width, p_width in stages)


def area(design, cells):
    """Tile and MIM area (um2) from the cells' drawn areas {cell: um2}: the MIM array of one column a unit, the
    feet under it at the column pitch, the end cells beside the feet and array, the bus and the rings."""
    missing = [cell for cell in FOOT + END if cell not in cells]
    if missing:
        raise MeasureError(f"sizing: no area for {missing[0]}")
    pitch = design.side + MIM_GAP
    inner_width = design.units * pitch - MIM_GAP
    inner_height = design.cells_per_unit * pitch - MIM_GAP
    frame = MIM_GAP + DUMMY_WIDTH + DUMMY_REACH
    array_width, array_height = inner_width + 2 * frame, inner_height + 2 * frame
    active = design.units * design.cells_per_unit * design.side ** 2
    # side strips run the whole frame's height, the others fit between them, as cc_cmim_array draws them
    dummies = DUMMY_WIDTH * (2 * (inner_height + 2 * (MIM_GAP + DUMMY_WIDTH)) + 2 * inner_width)
    foot = (sum(cells[cell] for cell in FOOT) + driver_area(design)) / UTILISATION
    foot_height = foot / pitch
    height = array_height + foot_height + BUS_HEIGHT
    end_width = sum(cells[cell] for cell in END) / UTILISATION / height
    width = array_width + end_width
    tile = (width + 2 * RING_WIDTH) * (height + 2 * RING_WIDTH)
    return {"tile_um2": tile, "mim_um2": active + dummies, "array_um2": array_width * array_height,
            "feet_um2": design.units * foot, "foot_height_um": foot_height, "end_um2": end_width * height,
            "width_um": width + 2 * RING_WIDTH, "height_um": height + 2 * RING_WIDTH}


# one unit with ideal gate drive and VOUT on a source: the bookkeeping's comparison with ngspice

UNIT_DECK = """\
* one 2:1 unit at {freq:g} Hz, ideal gate drive
.lib "{models}/cornerMOShv.lib" {mos}
.temp {temp:g}
{switches}
xtop vin top vout g1 g2 vin 0 cc_switch_top
xbot vout bot 0 g3 g4 cc_switch_bottom
cfly top bot {cap:g}
vvin vin 0 {vin:g}
vvout vout 0 {vout:g}
* phase 1 (S1, S3 closed) in the first half of the period, phase 2 (S2, S4) in the second, with dead time
vg1 g1 0 pulse({vin:g} {mid:g} {dead:g} {edge:g} {edge:g} {on:g} {period:g})
vg3 g3 0 pulse({mid:g} 0 {dead:g} {edge:g} {edge:g} {on:g} {period:g})
vg2 g2 0 pulse({mid:g} {vin:g} {half_dead:g} {edge:g} {edge:g} {on:g} {period:g})
vg4 g4 0 pulse(0 {mid:g} {half_dead:g} {edge:g} {edge:g} {on:g} {period:g})
.ic v(top)={top:g} v(bot)={bot:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step:g} {stop:g} 0 {step:g} uic
wrdata rout.txt i(vvout) i(vvin) i(vg1) i(vg2) i(vg3) i(vg4)
.endc
.end
"""

# periods run and averaged
UNIT_PERIODS, UNIT_AVERAGED = 40, 10


def unit_run(folder, freq, drop, vin, farad, process="tt", temp=27.0, views=VIEWS):
    """Waves of one 2:1 unit of the signed-off switch cells and an ideal capacitor, split-rail gates from ideal
    sources with 1 % dead time, VOUT held drop under VIN/2; and the window of its last UNIT_AVERAGED periods."""
    period = 1 / freq
    dead, edge = 0.01 * period, 0.002 * period
    on = period / 2 - dead - 2 * edge
    mid = vin / 2
    switches = "\n".join((Path(views) / f"{cell}.spice").read_text() for cell in ("cc_switch_top", "cc_switch_bottom"))
    deck = Path(folder) / "rout.sp"
    deck.write_text(UNIT_DECK.format(freq=freq, models=tech.kit_root() / "libs.tech" / "ngspice" / "models",
                                     mos=MOS[process], temp=temp, switches=switches, cap=farad, vin=vin,
                                     vout=mid - drop, mid=mid, dead=dead, half_dead=period / 2 + dead, edge=edge,
                                     on=on, period=period, top=vin, bot=mid, step=period / 400,
                                     stop=UNIT_PERIODS * period))
    measure.run_ngspice(deck, Path(folder) / "rout.log")
    data = waves.read(Path(folder) / "rout.txt")
    end = float(data["time"][-1])
    return data, (end - UNIT_AVERAGED * period, end)


def unit_rout(folder, freq, drop, vin, farad, process="tt", temp=27.0, views=VIEWS):
    """R_out of one unit: the drop over the mean current into VOUT."""
    data, (start, end) = unit_run(folder, freq, drop, vin, farad, process, temp, views)
    # the source's current is positive into its plus terminal, so charge into VOUT from the unit counts positive
    return drop / (waves.charge(data["time"], data["i(vvout)"], start, end) / (end - start))


# comparison of prediction and simulation

def within_share(simulated, predicted, share=0.30):
    return abs(simulated / predicted - 1) <= share


def close_in_points(simulated, predicted, points=5.0):
    return abs(simulated - predicted) * 100 <= points


def worst(values, lowest=False):
    """The point of the greatest (or least) value, from {point: value}."""
    if not values:
        raise MeasureError("sizing: no point to compare")
    pick = min if lowest else max
    return pick(values, key=lambda name: values[name])


def point_prediction(design, where, runs, plates, scratch):
    """The prediction at one point and the energy lines it takes, from the cells' runs of signoff/energy.toml."""
    name, vin = where["name"], where["vin"]
    folder = Path(scratch) / name
    scaled = {plate: farad * plate_scale(design) for plate, farad in plates.items()}
    per_period, ohms, _ = budget.point_energies(runs, name, where["process"], where["temp"], vin, scaled, folder)
    later, first = driver_charges(folder, design, where)
    per_period["drivers"] = driver_energy(later, vin)
    per_period["shifter load"] = load_correction(first, vin)
    efficiency, vout, r_out, r_ssl, r_fsl = predict(design, where, per_period, ohms)
    return {"efficiency_pct": 100 * efficiency, "vout_v": vout, "r_out_ohm": r_out, "r_ssl_ohm": r_ssl,
            "r_fsl_ohm": r_fsl, "undershoot_mv": 1e3 * (HEAVY - LIGHT) * r_out, "ohms": ohms,
            "per_period_pj": {line: joules * 1e12 for line, joules in per_period.items()}}


def cell_areas(folder):
    """Drawn area (um2) of every cell in a folder of GDS files, from its bounding box."""
    import klayout.db as db

    areas = {}
    for path in sorted(Path(folder).glob("*.gds")):
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().bbox()
        areas[layout.top_cell().name] = box.width() * box.height() * layout.dbu ** 2
    return areas


# binding quantities of the study at the tile level: (figure, limit, aim, greatest or least counts)
BINDING = {"r_out_ohm": (105.0, 80.0, "max"), "ripple_mv": (60.0, 40.0, "max"), "efficiency_pct": (70.0, 82.0, "min"),
           "undershoot_mv": (150.0, 120.0, "max")}


def held(value, limit, sense):
    return value <= limit if sense == "max" else value >= limit


def point_table(predictions, simulations):
    lines = ["| Point | R_out pred. (ohm) | R_out sim. (ohm) | VOUT pred. (V) | VOUT sim. (V) | Eff. pred. (%) | "
             "Eff. sim. (%) | Ripple sim. (mV) | Undershoot, I R_out (mV) | Undershoot sim. (mV) | Drift (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for where in POINTS:
        name = where["name"]
        p, s = predictions[name], simulations[name]
        lines.append(f"| {name} | {p['r_out_ohm']:.1f} | {s['r_out_ohm']:.1f} | {p['vout_v']:.3f} | "
                     f"{s['vout_v']:.3f} | {p['efficiency_pct']:.1f} | {s['efficiency_pct']:.1f} | "
                     f"{s['ripple_mv']:.1f} | {p['undershoot_mv']:.0f} | {s['undershoot_mv']:.1f} | "
                     f"{s['drift_mv']:.2f} |")
    lines += ["", "| Point | R_out sim. / pred. | Within 30 % | Efficiency sim. - pred. (points) | Within 5 points |",
              "|---|---|---|---|---|"]
    for where in POINTS:
        p, s = predictions[where["name"]], simulations[where["name"]]
        lines.append(f"| {where['name']} | {s['r_out_ohm'] / p['r_out_ohm']:.2f} | "
                     f"{'yes' if within_share(s['r_out_ohm'], p['r_out_ohm']) else 'no'} | "
                     f"{s['efficiency_pct'] - p['efficiency_pct']:+.1f} | "
                     f"{'yes' if close_in_points(s['efficiency_pct'] / 100, p['efficiency_pct'] / 100) else 'no'} |")
    return lines


def binding_table(design, simulations, areas):
    lines = ["| Quantity | Point | Simulated | Binding | Aim | Binding held |", "|---|---|---|---|---|---|"]
    for figure, (limit, aim, sense) in BINDING.items():
        if figure in ("r_out_ohm", "undershoot_mv"):
            at = "slow_hot_3v0"
        else:
            at = worst({name: value[figure] for name, value in simulations.items()}, lowest=sense == "min")
        value = simulations[at][figure]
        lines.append(f"| {figure} | {at} | {value:.1f} | {limit:g} | {aim:g} | "
                     f"{'yes' if held(value, limit, sense) else 'no'} |")
    tile = area(design, areas)
    lines.append(f"| tile area (um2), estimate | | {tile['tile_um2']:.0f} | 195000 | | "
                 f"{'yes' if tile['tile_um2'] <= 195000 else 'no'} |")
    lines.append(f"| MIM area (um2) | | {tile['mim_um2']:.0f} | 150000 | | "
                 f"{'yes' if tile['mim_um2'] <= 150000 else 'no'} |")
    lines += ["", "Area estimate (um2 and um): " + ", ".join(f"{key} {value:.0f}" for key, value in tile.items())]
    return lines


def report(design, predictions, sets, areas, commit):
    """doc/sizing_results.md: the six points predicted and simulated for each set of runs [(label, folder,
    {point: figures})], the binding quantities of the first set, and the energy lines of the prediction."""
    lines = [f"<!-- generated by python3 -m carpetcap.sizing (make sizing) from the runs named below, commit {commit}; "
             "do not edit -->", "", "# Sizing study results", "",
             f"Design: {design.units} units of {design.cells_per_unit} MIM cells of {design.side:g} um at "
             f"{design.frequency / 1e6:g} MHz, S1 {design.switches['S1'][0]:g} um, S2 {design.switches['S2'][0]:g} um "
             f"switching and {design.switches['S2B'][0]:g} um blocking, S3 {design.switches['S3'][0]:g} um, "
             f"S4 {design.switches['S4'][0]:g} um, decap one MIM of {design.decap_side:g} um.", ""]
    for label, folder, simulations in sets:
        lines += [f"## {label}", "", f"Runs of benches/sizing_tile.py in {folder}.", ""]
        lines += point_table(predictions, simulations) + [""]
    label, _, simulations = sets[0]
    lines += [f"## Binding quantities, {label}", ""] + binding_table(design, simulations, areas) + [""]
    lines += ["## Energy per unit and period in the prediction (pJ)", ""]
    names = list(predictions[POINTS[0]["name"]]["per_period_pj"])
    lines += ["| Point | " + " | ".join(names) + " | total |", "|---|" + "---|" * (len(names) + 1)]
    for where in POINTS:
        energies = predictions[where["name"]]["per_period_pj"]
        lines.append(f"| {where['name']} | " + " | ".join(f"{energies[n]:.2f}" for n in names) +
                     f" | {sum(energies.values()):.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import json
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m carpetcap.sizing",
                                     description="the sizing study's prediction against its simulation runs")
    parser.add_argument("--runs", nargs="+", required=True, metavar="LABEL=FOLDER",
                        help="sets of benches/sizing_tile.py runs, one folder per point inside each; the first set "
                             "is judged against the binding quantities")
    parser.add_argument("--energy", default="build/energy", help="signoff sim --out folder of signoff/energy.toml")
    parser.add_argument("--extracted", default="build/energy_extracted/cc_cmim_unit.spice")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--scratch", default="build/sizing_scratch")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc/sizing_results.md")
    args = parser.parse_args(argv)
    try:
        text = Path(args.extracted).read_text()
        plates = {plate: analysis.plate_capacitance(text, "cc_cmim_unit", plate) for plate in ("TOP", "BOT")}
        predictions = {where["name"]: point_prediction(DESIGN, where, args.energy, plates, args.scratch)
                       for where in POINTS}
        sets = []
        for entry in args.runs:
            label, _, folder = entry.partition("=")
            if not folder:
                raise MeasureError(f"--runs {entry!r} is not LABEL=FOLDER")
            sets.append((label, folder, {where["name"]: json.loads((Path(folder) / where["name"] / "figures.json")
                                                                  .read_text()) for where in POINTS}))
        Path(args.out).write_text(report(DESIGN, predictions, sets, cell_areas(args.gds), args.commit))
        (Path(args.scratch) / "predictions.json").write_text(json.dumps(predictions, indent=1) + "\n")
    except (OSError, ValueError, KeyError, MeasureError, analysis.AnalysisError, budget.BudgetError) as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
