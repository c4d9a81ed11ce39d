import tomllib
from pathlib import Path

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


def energy_row():
    rows = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == "ls_energy_check"]
    assert len(found) == 1
    return found[0]


def test_the_row_bounds_catch_a_factor_of_two():
    row = energy_row()
    assert row["max"] < 2 * row["min"]
    assert row["min"] > 0.5 and row["max"] < 2.0


@pytest.mark.parametrize("side", ["min", "max"])
def test_a_ratio_just_past_the_row_fails(side):
    row = energy_row()
    hand = 100e-15
    inside = row[side] * (1.01 if side == "min" else 0.99)
    outside = row[side] * (0.99 if side == "min" else 1.01)
    assert row["min"] <= energy.ratio(inside * hand, hand) <= row["max"]
    assert not row["min"] <= energy.ratio(outside * hand, hand) <= row["max"]
