import dataclasses

import numpy
import pytest

from carpetcap import sizing
from carpetcap.measure import MeasureError

DESIGN = sizing.DESIGN
PERIOD = 1 / DESIGN.frequency
TT = sizing.point("tt_3v0")


def test_every_unit_starts_off_a_phase_boundary_and_in_its_own_phase():
    start = sizing.steady_state(DESIGN, TT, sizing.LIGHT)
    assert start["phase"] == [2, 2, 2, 2, 1, 1, 1, 1]
    for k in range(DESIGN.units):
        assert (sizing.entry(DESIGN, k) * DESIGN.units) % 1 == pytest.approx(0.5)
        if start["phase"][k] == 1:
            assert start["top"][k] == 3.0 and start["bottom"][k] == pytest.approx(3.0 - start["caps"][k])
        else:
            assert start["bottom"][k] == 0.0 and start["top"][k] == pytest.approx(start["caps"][k])
    # VOUT a little under VIN/2, each capacitor near it
    assert 1.45 < start["vout"] < 1.5
    assert all(abs(cap - 1.5) < 0.03 for cap in start["caps"])


def test_capacitance_of_a_cell_by_hand():
    assert sizing.cell_farad(70.0, "tt") == pytest.approx(1.5e-15 * 4900 + 40e-18 * 280)
    assert sizing.cell_farad(70.0, "ss") == pytest.approx(0.9 * 1.5e-15 * 4900 + 40e-18 * 280)


def waves(vout, currents=None, periods=None):
    periods = periods or DESIGN.settle + DESIGN.after
    time = numpy.linspace(0, periods * PERIOD, 20001)
    data = {"time": time, "v(vout)": vout(time)}
    names = ["i(vvin)", "i(vvddl)", "i(ven)", "i(vvbp)"] + [f"i(vph{k})" for k in range(DESIGN.units)]
    for name in names:
        data[name] = numpy.full_like(time, (currents or {}).get(name, 0.0))
    return data


def test_figures_of_a_run_by_hand():
    step_at = DESIGN.settle * PERIOD
    data = waves(lambda t: numpy.where(t < step_at, 1.50, 1.41), {"i(vvin)": -0.6e-3, "i(vvddl)": -0.1e-3})
    figures = sizing.figures(data, DESIGN, TT)
    assert figures["vout_v"] == pytest.approx(1.41)
    assert figures["r_out_ohm"] == pytest.approx(0.09 / 0.9e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.41e-3 / (3.0 * 0.6e-3 + 1.2 * 0.1e-3))
    assert figures["undershoot_mv"] == pytest.approx(90.0)
    assert figures["ripple_mv"] == pytest.approx(0.0)


def test_a_run_that_stops_early_fails():
    data = waves(lambda t: 1.5 + 0 * t, periods=DESIGN.settle + DESIGN.after - 1)
    with pytest.raises(MeasureError, match="does not cover"):
        sizing.figures(data, DESIGN, TT)


def test_a_run_without_a_supply_current_fails():
    data = waves(lambda t: 1.5 + 0 * t)
    del data["i(vvddl)"]
    with pytest.raises(MeasureError, match="i\\(vvddl\\)"):
        sizing.figures(data, DESIGN, TT)


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_undershoot_takes_the_deeper_dip_in_either_order(first, second):
    step_at = DESIGN.settle * PERIOD
    time = numpy.linspace(0, step_at + 600e-9, 60001)
    vout = numpy.full_like(time, 1.5)
    vout[numpy.abs(time - (step_at + 100e-9)) < 2e-9] -= first
    vout[numpy.abs(time - (step_at + 300e-9)) < 2e-9] -= second
    assert sizing.undershoot(time, vout, 1.5, step_at) == pytest.approx(0.12)


def test_a_dip_after_the_window_is_not_undershoot():
    time = numpy.linspace(0, 1e-6, 10001)
    vout = numpy.where(numpy.abs(time - 0.7e-6) < 5e-9, 1.3, 1.5)
    assert sizing.undershoot(time, vout, 1.5, 0.1e-6) == pytest.approx(0.0)


def test_driven_power_is_the_net_charge_while_high_despite_ringing():
    time = numpy.linspace(0, 4 * PERIOD, 40001)
    # 10 fC given over each rising edge, and an alternating ringing that sums to nothing
    current = numpy.zeros_like(time)
    phase = (time % PERIOD) / PERIOD
    current[(phase > 0.1) & (phase < 0.1 + 1e-3)] = -10e-15 / (1e-3 * PERIOD)
    ringing = numpy.where(numpy.arange(len(time)) % 2, 1e-3, -1e-3)
    current = current + ringing
    power = sizing.driven_power(time, current, 1.2, 0.05 * PERIOD, 0.55 * PERIOD, PERIOD, 0.0, 4 * PERIOD)
    assert power == pytest.approx(10e-15 * 1.2 / PERIOD, rel=0.02)


@pytest.mark.parametrize("rise, fall, start, end", [(0.5, 0.4, 0, 4), (0.1, 1.2, 0, 4), (0.1, 0.6, 0.2, 0.9)])
def test_driven_power_refuses_bad_or_missing_intervals(rise, fall, start, end):
    time = numpy.linspace(0, 4 * PERIOD, 4001)
    with pytest.raises(MeasureError):
        sizing.driven_power(time, numpy.zeros_like(time), 1.2, rise * PERIOD, fall * PERIOD, PERIOD,
                            start * PERIOD, end * PERIOD)


@pytest.mark.parametrize("simulated, inside", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_share_tolerance_just_either_side(simulated, inside):
    assert sizing.within_share(simulated * 100, 100) == inside


@pytest.mark.parametrize("simulated, predicted, inside", [(0.70, 0.749, True), (0.70, 0.751, False),
                                                          (0.749, 0.70, True), (0.751, 0.70, False)])
def test_points_tolerance_just_either_side(simulated, predicted, inside):
    assert sizing.close_in_points(simulated, predicted) == inside


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_greatest_and_least_in_either_order(order):
    values = {"a": 3.0, "b": 5.0}
    ordered = {name: values[name] for name in order}
    assert sizing.worst(ordered) == "b"
    assert sizing.worst(ordered, lowest=True) == "a"


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        sizing.worst({})


@pytest.mark.parametrize("value, limit, sense, ok", [(105.0, 105.0, "max", True), (105.1, 105.0, "max", False),
                                                     (70.0, 70.0, "min", True), (69.9, 70.0, "min", False)])
def test_held_just_either_side(value, limit, sense, ok):
    assert sizing.held(value, limit, sense) == ok


CELLS = {cell: 1000.0 for cell in sizing.FOOT + sizing.END}


def test_mim_area_by_hand():
    design = dataclasses.replace(DESIGN, units=2, cells_per_unit=1, side=50.0)
    found = sizing.area(design, CELLS)
    # array 2 x 1 cells of 50 um with a 2 um gap, framed by dummies of 10 um: side strips 74 um, the others 102 um
    assert found["mim_um2"] == pytest.approx(2 * 2500 + 10 * (2 * 74 + 2 * 102))
    frame = 2.0 + 10.0 + 2.4
    assert found["array_um2"] == pytest.approx((102.0 + 2 * frame) * (50.0 + 2 * frame))


def test_mim_area_of_the_drawn_array():
    # cc_cmim_array, 2 x 2 cells of 73 um: 4 x 5329 um2 and dummies 2 x 10 x 172 + 2 x 148 x 10 (tests/test_mim.py)
    design = dataclasses.replace(DESIGN, units=2, cells_per_unit=2, side=73.0)
    assert sizing.area(design, CELLS)["mim_um2"] == pytest.approx(4 * 5329 + 2 * 10 * 172 + 2 * 148 * 10)


def test_area_without_a_cell_fails():
    cells = dict(CELLS)
    del cells["cc_run"]
    with pytest.raises(MeasureError, match="cc_run"):
        sizing.area(DESIGN, cells)


def test_wider_cells_grow_the_feet():
    small = sizing.area(DESIGN, CELLS)
    large = sizing.area(DESIGN, dict(CELLS, cc_nonoverlap=3000.0))
    assert large["foot_height_um"] - small["foot_height_um"] == pytest.approx(
        2000.0 / sizing.UTILISATION / (DESIGN.side + sizing.MIM_GAP))


def test_load_correction_by_hand():
    # a first stage that takes the bench's own 50 fF costs nothing extra; 10 fF saves 40 fF at VIN/2 squared
    swing = 1.65
    assert sizing.load_correction({"S1": 50e-15 * swing}, 3.3) == pytest.approx(0.0, abs=1e-20)
    assert sizing.load_correction({"S1": 10e-15 * swing, "S3": 50e-15 * swing}, 3.3) == pytest.approx(
        -40e-15 * swing ** 2)


def figures_at(r_out, efficiency):
    return {"r_out_ohm": r_out, "vout_v": 1.4, "efficiency_pct": efficiency, "ripple_mv": 30.0,
            "undershoot_mv": 110.0, "drift_mv": 0.0}


def test_report_judges_the_first_set_and_flags_a_miss():
    predictions = {where["name"]: dict(figures_at(100.0, 72.0), per_period_pj={"gates": 1.0}) for where in sizing.POINTS}
    judged = {where["name"]: figures_at(104.0, 71.0) for where in sizing.POINTS}
    judged["fast_cold_3v6"] = figures_at(90.0, 69.9)
    other = {where["name"]: figures_at(80.0, 80.0) for where in sizing.POINTS}
    text = sizing.report(DESIGN, predictions, [("extracted", "a", judged), ("schematic", "b", other)], CELLS, "abc")
    rows = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert "| fast_cold_3v6 | 69.9 | 70 | 82 | no |" in rows["efficiency_pct"]
    assert "| slow_hot_3v0 | 104.0 | 105 | 80 | yes |" in rows["r_out_ohm"]
    assert text.splitlines()[0].startswith("<!-- generated by python3 -m carpetcap.sizing")


def test_the_design_is_what_the_signed_off_switch_cells_draw():
    import re
    from pathlib import Path

    from carpetcap import budget

    views = Path(__file__).resolve().parents[1] / "views"
    drawn = {}
    for cell in ("cc_switch_top", "cc_switch_bottom"):
        for line in (views / f"{cell}.spice").read_text().splitlines():
            found = re.match(r"X(S\w+) .* (sg13_hv_\w+) w=([\d.]+)u l=([\d.]+)u ng=(\d+)", line)
            if found:
                drawn[found[1]] = (found[2], (float(found[3]), float(found[4]), int(found[5])))
    assert {name: size for name, (_, size) in drawn.items()} == DESIGN.switches
    for name, (model, size) in budget.SWITCHES.items():
        assert drawn[name] == (model, size)
