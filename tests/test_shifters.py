import tomllib
from pathlib import Path

import pytest

from carpetcap import SizeError, tech
from carpetcap.draw import new_layout, region
from carpetcap.primitives.rows import PITCH, Device, row_cell
from carpetcap.primitives.shifters import (BOTTOM_VDDL_NETS, VBN_WINDOW, VBR_WINDOW, VDDL_NETS, level_shifter,
                                           level_shifter_bottom, vbn_bias, vbn_nominal, vbp_nominal, vbp_window,
                                           vbr_nominal)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

CELLS = [
    (lambda layout: level_shifter(layout), "cc_level_shifter"),
    (lambda layout: level_shifter(layout, safe="high"), "cc_level_shifter_safe_high"),
    (lambda layout: level_shifter_bottom(layout), "cc_level_shifter_bottom"),
    (lambda layout: vbn_bias(layout), "cc_vbn_bias"),
]


def labels(cell, name):
    index = cell.layout().layer(*tech.layer(name, "text"))
    return [shape.text.string for shape in cell.shapes(index).each()]


@pytest.mark.parametrize("draw, name", CELLS)
def test_netlist(draw, name):
    assert draw(new_layout()).subckt.text() == (CASES / f"{name}.spice").read_text()


@pytest.mark.parametrize("draw, name", CELLS)
def test_each_port_has_one_pin_on_metal4(draw, name):
    layout = new_layout()
    primitive = draw(layout)
    assert primitive.name == name
    pins = labels(primitive.cell, "Metal4")
    every = pins + labels(primitive.cell, "Metal3")
    assert all(pins.count(port) == every.count(port) == 1 for port in primitive.subckt.ports)


@pytest.mark.parametrize("draw, name", CELLS)
def test_thick_oxide_covers_exactly_the_hv_gates(draw, name):
    layout = new_layout()
    primitive = draw(layout)
    gates = region(primitive.cell, "GatPoly") & region(primitive.cell, "Activ")
    thick = gates & region(primitive.cell, "ThickGateOx")
    lines = [line.split() for line in primitive.subckt.lines]
    fingers = {model: sum(int(words[8][3:]) for words in lines if words[5] == model)
               for model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")}
    assert thick.count() == fingers["sg13_hv_nmos"] + fingers["sg13_hv_pmos"]
    assert (gates - thick).count() == fingers["sg13_lv_nmos"] + fingers["sg13_lv_pmos"]


@pytest.mark.parametrize("safe", ["middle", "", None, "LOW", 1, "high "])
def test_a_garbled_safe_side_is_refused(safe):
    layout = new_layout()
    with pytest.raises(SizeError, match="^safe:"):
        level_shifter(layout, safe=safe)
    assert layout.cells() == 0


@pytest.mark.parametrize("draw, sizes, problem", [
    (level_shifter, {"hold_p": (0.2, 1.0, 1)}, r"^MHP\.width"),
    (level_shifter, {"cascode": (1.5, 0.3, 1)}, r"^MCU\.length"),
    (level_shifter, {"out_n": (4.4, 0.45, 0)}, r"^MON\.fingers"),
    (level_shifter, {"prompt": (0.6, 0.1, 1)}, r"^MSU\.length"),
    (level_shifter, {"latch": (1.0, 0.45, 1)}, r"^sizes: no device group named 'latch'"),
    (level_shifter_bottom, {"out_p": (6.003, 0.4, 2)}, r"^MPO\.width"),
    (vbn_bias, {"stack_count": 0}, r"^stack_count"),
    (vbn_bias, {"per_row": 2.5}, r"^per_row"),
])
def test_a_bad_size_is_refused(draw, sizes, problem):
    layout = new_layout()
    with pytest.raises(SizeError, match=problem):
        draw(layout, sizes=sizes)
    assert layout.cells() == 0


def rows_of(*devices):
    return [list(devices)]


@pytest.mark.parametrize("ports, rows, problem", [
    (["A"], [], "no device"),
    (["A"], rows_of(Device("M1", "sg13_hv_nmos", "A", "A", "VSS", "VSS", 1.0, 0.45),
                    Device("M1", "sg13_hv_nmos", "A", "A", "VSS", "VSS", 1.0, 0.45)), "M1 is placed twice"),
    (["A"], rows_of(Device("M1", "sg13_hv_nmos", "A", "A", "VSS", "VIN", 1.0, 0.45)), r"M1\.body"),
    (["A", "B"], rows_of(Device("M1", "sg13_hv_nmos", "A", "A", "VSS", "VSS", 1.0, 0.45)), "ports: B reaches no device"),
    (["A"], rows_of(Device("M1", "sg13_xx_nmos", "A", "A", "VSS", "VSS", 1.0, 0.45)), r"M1\.model"),
])
def test_row_cell_refusals(ports, rows, problem):
    layout = new_layout()
    with pytest.raises(SizeError, match=problem):
        row_cell(layout, "cc_bad", ports, rows)


def trunks_and_tracks(apart):
    """{net: (trunk x, [track y in each channel])} of two nets that span two rows with their pins side by side."""
    rows = [[Device("M1", "sg13_hv_nmos", "P", "Q", "VSS", "VSS", 1.0, 0.45)],
            [Device("M2", "sg13_hv_nmos", "Q", "P", "VSS", "VSS", 1.0, 0.45)]]
    layout = new_layout()
    cell = row_cell(layout, "cc_pair", ["P", "Q"], rows, apart=apart).cell
    layer = layout.layer(*tech.layer("Metal4", "text"))
    trunk = {shape.text.string: shape.text.x for shape in cell.shapes(layer).each()}
    vias = [polygon.bbox().center() for polygon in region(cell, "Via3").each()]
    return {net: (trunk[net], sorted(point.y for point in vias if point.x == trunk[net])) for net in ("P", "Q")}


def test_nets_kept_apart_leave_a_pitch_between_them():
    side_by_side = trunks_and_tracks([])
    assert abs(side_by_side["P"][0] - side_by_side["Q"][0]) == PITCH
    assert PITCH in [abs(p - q) for p, q in zip(side_by_side["P"][1], side_by_side["Q"][1])]

    # one track shared end to end is allowed, because the packer shares a track only between spans that do not
    # overlap
    apart = trunks_and_tracks([("Q", "P")])
    assert abs(apart["P"][0] - apart["Q"][0]) >= 2 * PITCH
    assert len(apart["P"][1]) == len(apart["Q"][1]) == 2
    assert all(p == q or abs(p - q) >= 2 * PITCH for p, q in zip(apart["P"][1], apart["Q"][1]))


def test_windows_agree_with_the_rows():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
    assert (rows["vbn_low"]["min"], rows["vbn_high"]["max"]) == VBN_WINDOW
    assert (rows["vbn_toggle_low"]["min"], rows["vbn_toggle_high"]["max"]) == VBN_WINDOW
    assert (rows["vbr_low"]["min"], rows["vbr_high"]["max"]) == VBR_WINDOW
    # cc_vbn_bias makes half of VIN on VBN and two thirds on VBR, which must sit inside their windows over the whole
    # VIN range
    assert VBN_WINDOW[0] < vbn_nominal(3.0) and vbn_nominal(3.6) < VBN_WINDOW[1]
    assert VBR_WINDOW[0] < vbr_nominal(3.0) and vbr_nominal(3.6) < VBR_WINDOW[1]
    # the creep under a sink cascode reaches about VBN - 0.4 V, and the lv NMOS under it take 1.65 V
    assert VBN_WINDOW[1] - 0.4 < 1.65


def test_the_vddl_nets_are_the_detector_outputs():
    lines = [line.split() for line in level_shifter(new_layout()).subckt.lines]
    fed = {words[1] for words in lines if words[3] == "VDDL"}
    assert fed == set(VDDL_NETS)


def test_the_bottom_shifter_keeps_its_lv_devices_off_vout():
    lines = [line.split() for line in level_shifter_bottom(new_layout()).subckt.lines]
    fed = {words[1] for words in lines if words[3] == "VDDL"}
    assert fed == set(BOTTOM_VDDL_NETS)
    thin = [words for words in lines if "_lv_" in words[5]]
    assert thin and all(set(words[1:5]) <= {"IN", "VDDL", "VSS", *BOTTOM_VDDL_NETS} for words in thin)


@pytest.mark.parametrize("vin, low, high, nominal", [(3.0, 0.0, 0.2, 0.0), (3.3, 0.2, 0.5, 0.3), (3.6, 0.5, 0.8, 0.6)])
def test_vbp_window(vin, low, high, nominal):
    assert vbp_window(vin) == pytest.approx((low, high))
    assert vbp_nominal(vin) == pytest.approx(nominal)
    # the cascodes and the latch never hold more than 3.3 V with VBP anywhere in the window
    assert vin - vbp_window(vin)[0] <= 3.3
