from pathlib import Path

import klayout.db as db
import pytest

from carpetcap import SizeError, tech
from carpetcap.draw import new_layout, region
from carpetcap.primitives.mos import check
from carpetcap.primitives.switches import switch_bottom, switch_top

CASES = Path(__file__).parent / "cases"
PAIRS = [(switch_top, "cc_switch_top"), (switch_bottom, "cc_switch_bottom")]


def labels(cell, name):
    index = cell.layout().layer(*tech.layer(name, "text"))
    return {shape.text.string: shape.text for shape in cell.shapes(index).each()}


@pytest.mark.parametrize("draw, name", PAIRS)
def test_netlist(draw, name):
    assert draw(new_layout()).subckt.text() == (CASES / f"{name}.spice").read_text()


@pytest.mark.parametrize("draw, name", PAIRS)
def test_every_port_is_labelled_on_metal(draw, name):
    layout = new_layout()
    primitive = draw(layout)
    found = set(labels(primitive.cell, "Metal1")) | set(labels(primitive.cell, "Metal2"))
    assert found == set(primitive.subckt.ports)


@pytest.mark.parametrize("draw, name", PAIRS)
def test_gates_have_drawn_length_and_thick_oxide(draw, name):
    layout = new_layout()
    cell = draw(layout).cell
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    well = region(cell, "NWell")
    pmos, nmos = gates & well, gates - well
    assert (pmos.count(), nmos.count()) == ((12, 12) if name == "cc_switch_top" else (12, 8))
    assert {gate.bbox().width() for gate in pmos.each()} == {400}
    assert {gate.bbox().width() for gate in nmos.each()} == {450}
    assert (gates - region(cell, "ThickGateOx")).is_empty()


@pytest.mark.parametrize("draw, name, net", [(switch_top, "cc_switch_top", "VIN"),
                                            (switch_bottom, "cc_switch_bottom", "VOUT")])
def test_well_carries_only_its_own_ties(draw, name, net):
    layout = new_layout()
    cell = draw(layout).cell
    ties = (region(cell, "Activ") & region(cell, "NWell")) - region(cell, "pSD")
    assert not ties.is_empty()
    label = labels(cell, "Metal1")[net]
    metal = [polygon for polygon in region(cell, "Metal1").each()
             if polygon.inside(db.Point(label.x, label.y))]
    assert len(metal) == 1
    assert (ties - db.Region(metal[0])).is_empty()


@pytest.mark.parametrize("draw, arguments, parameter", [
    (switch_top, {"s1_width": 0.25}, "s1_width"),
    (switch_top, {"s1_width": 60.002}, "s1_width"),
    (switch_top, {"s1_length": 0.35}, "s1_length"),
    (switch_top, {"s2_length": 0.4}, "s2_length"),
    (switch_top, {"s1_fingers": 0}, "s1_fingers"),
    (switch_top, {"s2_fingers": 100}, "s2_fingers"),  # 0.3 um fingers hold no drain strip
    (switch_top, {"s1_width": 60.03}, "s1_fingers"),  # 5.0025 um fingers, just off the grid
    (switch_bottom, {"s4_fingers": 12}, "s4_fingers"),
    (switch_bottom, {"s3_fingers": 2.0}, "s3_fingers"),
])
def test_bad_sizes_are_refused_and_draw_nothing(draw, arguments, parameter):
    layout = new_layout()
    with pytest.raises(SizeError, match=f"^{parameter}:"):
        draw(layout, **arguments)
    assert layout.cells() == 0


def test_smallest_device_is_taken():
    assert check("sg13_hv_nmos", 0.355, 0.45, 1) == 355
    with pytest.raises(SizeError, match="^fingers:"):
        check("sg13_hv_nmos", 0.35, 0.45, 1)
    with pytest.raises(SizeError, match="^model:"):
        check("nokit_nmos", 1.0, 0.45, 1)
