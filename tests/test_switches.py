import math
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
    assert {gate.bbox().height() for gate in pmos.each()} == {5000}
    fingers = sorted(gate.bbox().height() for gate in nmos.each())
    if name == "cc_switch_top":
        assert (pmos.count(), fingers) == (12, [5000] * 10 + [10000] * 10)
    else:
        assert (pmos.count(), fingers) == (12, [2500] * 12)
    assert {gate.bbox().width() for gate in pmos.each()} == {400}
    assert {gate.bbox().width() for gate in nmos.each()} == {450}
    assert (gates - region(cell, "ThickGateOx")).is_empty()


def test_top_ports_and_series_pair():
    subckt = switch_top(new_layout()).subckt
    assert subckt.ports == ["VIN", "TOP", "VOUT", "G1", "G2", "RUN", "VSS"]
    devices = {line.split()[0]: line.split()[1:5] for line in subckt.lines}
    assert devices["XS2"] == ["TOP", "G2", "MID", "VSS"]
    assert devices["XS2B"] == ["MID", "RUN", "VOUT", "VSS"]


def test_middle_node_is_one_bare_metal1_bus():
    layout = new_layout()
    cell = switch_top(layout).cell
    texts = list(labels(cell, "Metal1").values()) + list(labels(cell, "Metal2").values())
    vias = region(cell, "Via1")
    bare = [polygon for polygon in region(cell, "Metal1").each()
            if not any(polygon.inside(db.Point(text.x, text.y)) for text in texts)
            and (db.Region(polygon) & vias).is_empty()]
    assert len(bare) == 1
    nmos = (region(cell, "Activ") - region(cell, "NWell") - region(cell, "pSD")).each()
    touched = [active for active in nmos if not (db.Region(active) & db.Region(bare[0])).is_empty()]
    assert len(touched) == 2


def farthest_from_tie(cell):
    """Largest distance (um) from a point of NMOS Activ to the nearest substrate tie, on a 0.25 um grid."""
    ties = [polygon.bbox() for polygon in ((region(cell, "Activ") & region(cell, "pSD")) - region(cell, "NWell")).each()]
    nmos = (region(cell, "Activ") - region(cell, "NWell") - region(cell, "pSD")).each()
    worst = 0.0
    for box in (polygon.bbox() for polygon in nmos):
        xs = list(range(box.left, box.right, 250)) + [box.right]
        ys = list(range(box.bottom, box.top, 250)) + [box.top]
        for x in xs:
            for y in ys:
                nearest = min(math.hypot(max(tie.left - x, 0, x - tie.right), max(tie.bottom - y, 0, y - tie.top))
                              for tie in ties)
                worst = max(worst, nearest)
    return worst / 1000


@pytest.mark.parametrize("draw, name", PAIRS)
def test_every_nmos_is_near_a_substrate_tie(draw, name):
    layout = new_layout()
    assert farthest_from_tie(draw(layout).cell) <= 20.0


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
    (switch_top, {"s2_width": 35.0, "s2_fingers": 100}, "s2_fingers"),  # 0.35 um fingers hold no drain strip
    (switch_top, {"s1_width": 60.03}, "s1_fingers"),  # 5.0025 um fingers, just off the grid
    (switch_top, {"s2_width": 0.295, "s2_fingers": 1}, "s2_width"),
    (switch_top, {"s2b_width": 0.295, "s2b_fingers": 1}, "s2b_width"),
    (switch_top, {"s2b_width": 100.002}, "s2b_width"),
    (switch_top, {"s2b_length": 0.445}, "s2b_length"),
    (switch_top, {"s2b_fingers": 0}, "s2b_fingers"),
    (switch_top, {"s2b_width": 35.0, "s2b_fingers": 100}, "s2b_fingers"),  # 0.35 um fingers hold no drain strip
    (switch_top, {"s2b_fingers": 3}, "s2b_fingers"),  # 33.33 um fingers, off the grid
    (switch_bottom, {"s4_width": 0.295, "s4_fingers": 1}, "s4_width"),
    (switch_bottom, {"s4_fingers": 7}, "s4_fingers"),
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
