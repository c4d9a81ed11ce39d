import tomllib
from pathlib import Path

import numpy
import pytest

from carpetcap import energy
from carpetcap.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """\
.subckt inv A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X1 Y A VDD VDD sg13_hv_pmos w=4u l=0.5u
Cw0 A Y 2f
Cw1 Y VSS 3.5e-15
.ends
"""


def test_node_capacitance_by_hand():
    found = energy.node_capacitance(NETLIST, "inv")
    nmos_gate = 3.45e-11 / 7.3e-9 * 1e-12 * 2 * 0.5 + 2 * 0.45e-15 * 2
    pmos_gate = 3.45e-11 / 7.5e-9 * 1e-12 * 4 * 0.5 + 2 * 0.35e-15 * 4
    assert found["A"] == pytest.approx(nmos_gate + pmos_gate + 2e-15)
    # wiring, the NMOS drain from its ad and the PMOS drain from its drawn width
    assert found["Y"] == pytest.approx(2e-15 + 3.5e-15 + 0.80e-15 * 1.0 + 0.80e-15 * 4 * 0.34)


def test_per_transition_is_half_the_cycle():
    assert energy.per_transition({"Y": 50e-15, "A": 10e-15}, {"Y": 1.5}, 3.0) == pytest.approx(50e-15 * 1.5 * 3.0 / 2)


@pytest.mark.parametrize("text, problem", [
    (NETLIST.replace("w=2u", "w=2x"), "can't read"),
    (NETLIST.replace(" l=0.5u\nCw0", "\nCw0"), "has no l"),
    (".subckt inv A\nR0 A 0 1k\n.ends\n", "holds no MOS"),
])
def test_garbled_netlists_fail(text, problem):
    with pytest.raises(MeasureError, match=problem):
        energy.node_capacitance(text, "inv")


def test_missing_cell_and_node_fail():
    with pytest.raises(MeasureError, match="no subcircuit"):
        energy.node_capacitance(NETLIST, "buffer")
    with pytest.raises(MeasureError, match="no capacitance for node B"):
        energy.per_transition({"A": 1e-15}, {"B": 1.0}, 3.0)
    with pytest.raises(MeasureError):
        energy.ratio(1e-15, 0.0)


CHECKS = ["ls_energy_check", "lsb_energy_check"]


def energy_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("name", CHECKS)
def test_the_row_bounds_catch_a_factor_of_two(name):
    row = energy_row(name)
    assert row["max"] < 2 * row["min"]
    assert row["min"] > 0.5 and row["max"] < 2.0


@pytest.mark.parametrize("name", CHECKS)
@pytest.mark.parametrize("side", ["min", "max"])
def test_a_ratio_just_past_the_row_fails(name, side):
    row = energy_row(name)
    hand = 100e-15
    inside = row[side] * (1.01 if side == "min" else 0.99)
    outside = row[side] * (0.99 if side == "min" else 1.01)
    assert row["min"] <= energy.ratio(inside * hand, hand) <= row["max"]
    assert not row["min"] <= energy.ratio(outside * hand, hand) <= row["max"]


# Energy per transition by rail and the sum of the lock's ls_energy row, on a synthetic period of 20 ns: VIN delivers
# a square pulse of current, VTF takes part of the charge back

PERIOD = 20e-9


def pulse_current(amps, at, width=1e-9):
    time = numpy.linspace(0, 2 * PERIOD, 4001)
    return time, numpy.where((time >= at) & (time < at + width), amps, 0.0)


def test_rail_energy_is_charge_times_volts_over_two_transitions():
    time, current = pulse_current(-100e-6, 25e-9)
    # 100 uA for 1 ns from 3.3 V is 330 fJ over the period, 165 fJ a transition
    assert energy.rail(time, current, PERIOD, 2 * PERIOD, 3.3) == pytest.approx(165e-15, rel=1e-3)
    # charge into the source comes back: negative
    time, current = pulse_current(40e-6, 25e-9)
    assert energy.rail(time, current, PERIOD, 2 * PERIOD, 1.65) == pytest.approx(-33e-15, rel=1e-3)


@pytest.mark.parametrize("vin_ua, expected_fj", [(-230.0, 397.8), (-232.0, 401.4)])
def test_sum_just_either_side_of_ls_energy(vin_ua, expected_fj):
    figures = {}
    for name, amps, volts in (("vin", vin_ua * 1e-6, 3.6), ("vtf", 40e-6, 1.8), ("vddl", -30e-6, 1.32)):
        time, current = pulse_current(amps, 25e-9)
        figures[f"{name}_fj"] = energy.rail(time, current, PERIOD, 2 * PERIOD, volts) * 1e15
    total = energy.total(figures, "", ("vin", "vtf", "vddl"))
    assert total == pytest.approx(expected_fj, abs=0.5)
    assert (total > 400) == (expected_fj > 400)


def test_sum_takes_the_return_into_vtf_negative_in_either_order():
    figures = {"high_vin_fj": 500.0, "high_vtf_fj": -150.0, "high_vddl_fj": 20.0, "vin_fj": 1.0}
    assert energy.total(figures, "high_", ("vin", "vtf", "vddl")) == pytest.approx(370.0)
    assert energy.total(figures, "high_", ("vddl", "vtf", "vin")) == pytest.approx(370.0)


@pytest.mark.parametrize("figures", [{"vin_fj": 300.0, "vtf_fj": -100.0}, {"vin_fj": 300.0, "vtf_fj": float("nan"),
                                                                         "vddl_fj": 10.0},
                                     {"vin_fj": "300", "vtf_fj": -100.0, "vddl_fj": 10.0}])
def test_sum_fails_on_a_missing_or_garbled_rail(figures):
    with pytest.raises(MeasureError):
        energy.total(figures, "", ("vin", "vtf", "vddl"))


def test_rail_energy_fails_outside_the_run():
    time, current = pulse_current(-100e-6, 25e-9)
    with pytest.raises(MeasureError):
        energy.rail(time, current, PERIOD, 3 * PERIOD, 3.3)


# The phase generator's share: the net charge its driver puts into PHASE while PHASE is high

@pytest.mark.parametrize("first, second", [(-70e-6, 20e-6), (20e-6, -70e-6)])
def test_input_drive_takes_the_net_charge_while_high_in_either_order(first, second):
    time = numpy.linspace(0, 2 * PERIOD, 4001)
    current = (numpy.where((time >= 31e-9) & (time < 32e-9), first, 0.0)
               + numpy.where((time >= 35e-9) & (time < 36e-9), second, 0.0))
    # 50 fC net into the input at 1.2 V is 60 fJ over the period, 30 fJ a transition
    assert energy.input_drive(time, current, 30e-9, 40e-9, 1.2) == pytest.approx(30e-15, rel=1e-3)


def test_input_drive_leaves_out_what_flows_while_low():
    time = numpy.linspace(0, 2 * PERIOD, 4001)
    current = numpy.where((time >= 25e-9) & (time < 26e-9), -70e-6, 0.0)
    assert energy.input_drive(time, current, 30e-9, 40e-9, 1.2) == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("amps, over", [(-249e-6, False), (-251e-6, True)])
def test_noc_energy_just_either_side_of_its_row(amps, over):
    # 250 uA for 2 ns from 1.2 V is 600 fJ a period, 300 fJ a transition
    time, current = pulse_current(amps, 25e-9, 2e-9)
    drawn = energy.rail(time, current, PERIOD, 2 * PERIOD, 1.2) * 1e15
    assert (drawn > 300) == over


def test_input_drive_fails_outside_the_run():
    time, current = pulse_current(-50e-6, 25e-9)
    with pytest.raises(MeasureError):
        energy.input_drive(time, current, 1.5 * PERIOD, 3 * PERIOD, 1.2)
