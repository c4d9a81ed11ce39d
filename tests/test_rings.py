import klayout.db as db
import pytest

from carpetcap import SizeError, tech
from carpetcap.draw import new_layout
from carpetcap.primitives.taps import nwell_ring, ptap_ring
from carpetcap.rules import RuleInputError, check_ring

RINGS = [(ptap_ring, "cc_ptap_ring", "p", "VSS"), (nwell_ring, "cc_nwell_ring", "n", "VIN")]


def index(layout, name, purpose="drawing"):
    return layout.layer(*tech.layer(name, purpose))


def cut_out(layout, cell, box, *names):
    """Removes the shapes of the named layers inside a box."""
    for name in names:
        shapes = cell.shapes(index(layout, name))
        region = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(region)


@pytest.mark.parametrize("draw, name, kind, net", RINGS)
def test_drawn_ring_holds(draw, name, kind, net):
    layout = new_layout()
    primitive = draw(layout)
    assert primitive.subckt.ports == [net]
    assert primitive.subckt.lines == []
    assert check_ring(layout, name, kind, net) == []


@pytest.mark.parametrize("draw, name, kind, net", RINGS)
def test_open_ring_fails(draw, name, kind, net):
    layout = new_layout()
    cell = draw(layout).cell
    cut_out(layout, cell, db.Box(10000, 19000, 11000, 22000), "Activ", "Metal1", "Cont")
    problems = check_ring(layout, name, kind, net)
    assert any("one closed loop" in problem for problem in problems)


def test_bare_stretch_just_past_reach_fails():
    layout = new_layout()
    cell = ptap_ring(layout).cell
    # contacts gone over 2.2 um of the top side: its middle lies 1.1 um from the nearest contact
    cut_out(layout, cell, db.Box(8900, 19500, 11100, 21500), "Cont")
    assert any("from a contact" in problem for problem in check_ring(layout, "cc_ptap_ring", "p", "VSS"))


def test_short_bare_stretch_holds():
    layout = new_layout()
    cell = ptap_ring(layout).cell
    cut_out(layout, cell, db.Box(9500, 19500, 10500, 21500), "Cont")
    assert check_ring(layout, "cc_ptap_ring", "p", "VSS") == []


def test_wrong_label_fails():
    layout = new_layout()
    ptap_ring(layout)
    assert check_ring(layout, "cc_ptap_ring", "p", "VIN") == ["no VIN label on Metal1"]


def test_missing_cell_and_kind_are_refused():
    layout = new_layout()
    with pytest.raises(RuleInputError, match="cell"):
        check_ring(layout, "cc_ptap_ring", "p", "VSS")
    ptap_ring(layout)
    with pytest.raises(RuleInputError, match="kind"):
        check_ring(layout, "cc_ptap_ring", "x", "VSS")


@pytest.mark.parametrize("arguments, parameter", [
    ({"ring_width": 0.295}, "ring_width"),
    ({"ring_width": 1.002}, "ring_width"),
    ({"inner_width": 0.5}, "inner_width"),
])
def test_bad_ring_sizes_are_refused_and_draw_nothing(arguments, parameter):
    layout = new_layout()
    with pytest.raises(SizeError, match=f"^{parameter}"):
        ptap_ring(layout, **arguments)
    assert layout.cells() == 0
