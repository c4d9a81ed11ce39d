from pathlib import Path

import pytest

from carpetcap import SizeError
from carpetcap.draw import new_layout, region
from carpetcap.primitives.mim import cmim_array, cmim_unit

CASES = Path(__file__).parent / "cases"


def area(cell, name):
    return region(cell, name).area() / 1e6


def test_unit_netlist():
    primitive = cmim_unit(new_layout())
    assert primitive.subckt.text() == (CASES / "cc_cmim_unit.spice").read_text()
    assert primitive.subckt.ports[0] == "TOP"


def test_array_netlist():
    primitive = cmim_array(new_layout())
    assert primitive.subckt.text() == (CASES / "cc_cmim_array.spice").read_text()


def test_unit_mim_area_matches_netlist():
    layout = new_layout()
    cell = cmim_unit(layout, 60.0, 75.0).cell
    assert area(cell, "MIM") == pytest.approx(4500.0)


def test_array_dummies_stay_in_mim_budget():
    layout = new_layout()
    primitive = cmim_array(layout)
    # 2 x 2 cells of 73 um with 2 um gaps, dummies 10 um wide: the side strips 172 um long, the others 148 um
    dummies = 2 * 10 * 172 + 2 * 148 * 10
    assert area(primitive.cell, "MIM") == pytest.approx(4 * 73 * 73 + dummies)


@pytest.mark.parametrize("width, length, parameter", [
    (75.0, 75.005, "width, length"),  # 5625.375 um2, just over MIM.g
    (70.0025, 70.0, "width"),
    (1.13, 10.0, "width"),
    (10.0, 1.135, "length"),
])
def test_bad_unit_sizes_are_refused_and_draw_nothing(width, length, parameter):
    layout = new_layout()
    with pytest.raises(SizeError, match=f"^{parameter}"):
        cmim_unit(layout, width, length)
    assert layout.cells() == 0


def test_largest_unit_is_taken():
    cmim_unit(new_layout(), 75.0, 75.0)


@pytest.mark.parametrize("columns, rows, parameter", [(0, 2, "columns"), (2, 1.5, "rows")])
def test_bad_array_counts_are_refused(columns, rows, parameter):
    layout = new_layout()
    with pytest.raises(SizeError, match=f"^{parameter}"):
        cmim_array(layout, columns, rows)
    assert layout.cells() == 0
