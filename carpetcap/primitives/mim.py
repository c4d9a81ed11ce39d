"""MIM capacitors: the unit cell and an array of units framed by dummy strips."""

import klayout.db as db

from .. import tech
from ..draw import Canvas, cuts
from ..spice import Primitive, Subckt
from ..tech import RULES, SizeError, nm

VIA_SIZE = nm(RULES["TV1.a"])
VIA_SPACE = nm(0.84)  # twice TV1.b, as the kit's own cell uses
VIA_MARGIN = nm(RULES["MIM.d"] + RULES["TV1.d"] - 0.2)  # leaves TopMetal1 0.2 um inside the MIM
PLATE_MARGIN = nm(RULES["MIM.c"])
UNIT_SIDE = 73.0  # three units make a flying capacitor of about 24 pF (doc/sizing.md)
GAP = nm(2.0)  # MIM to MIM, active or dummy; holds two MIM.c plus the wide-metal space Mn.f


def check_side(name, microns):
    if not tech.on_grid(microns):
        raise SizeError(f"{name}: {microns} um is off the {tech.GRID_NM} nm grid")
    if microns < RULES["MIM.a"]:
        raise SizeError(f"{name}: {microns} um is under the {RULES['MIM.a']} um of rule MIM.a")
    if microns < 2 * (VIA_MARGIN + VIA_SIZE) / 1000:
        raise SizeError(f"{name}: {microns} um leaves no room for a Vmim")


def plate(canvas, left, bottom, width, length):
    """MIM with its Vmim array and TopMetal1 top plate; no bottom plate."""
    right, top = left + width, bottom + length
    canvas.box("MIM", left, bottom, right, top)
    vias = cuts(left, bottom, right, top, VIA_SIZE, VIA_SPACE, VIA_MARGIN)
    for via in vias:
        canvas.box("Vmim", *via)
    inset = nm(0.2)
    canvas.box("TopMetal1", left + inset, bottom + inset, right - inset, top - inset)


def cmim_unit(layout, width=UNIT_SIDE, length=UNIT_SIDE, name="cc_cmim_unit"):
    """One cap_cmim: Metal5 bottom plate (BOT), TopMetal1 top plate (TOP)."""
    check_side("width", width)
    check_side("length", length)
    if width * length > RULES["MIM.g"]:
        raise SizeError(f"width, length: {width} x {length} um is {width * length:g} um2 of MIM, "
                        f"over the {RULES['MIM.g']:g} um2 of rule MIM.g")
    canvas = Canvas(layout, name)
    w, l = nm(width), nm(length)
    plate(canvas, 0, 0, w, l)
    canvas.box("Metal5", -PLATE_MARGIN, -PLATE_MARGIN, w + PLATE_MARGIN, l + PLATE_MARGIN)
    canvas.label("TopMetal1", "TOP", w // 2, l // 2)
    canvas.label("Metal5", "BOT", -PLATE_MARGIN // 2, l // 2)
    circuit = Subckt(name, ["TOP", "BOT"])
    circuit.cmim("C1", "TOP", "BOT", width, length)
    return Primitive(canvas.cell, circuit)


DUMMY_WIDTH = nm(10.0)
DUMMY_REACH = nm(2.4)  # bottom plate beyond a dummy strip's outer edge, for the TopVia1 row that ties it to VSS
STRAP = nm(10.0)


def dummy_strip(canvas, left, bottom, right, top, outward):
    """A dummy MIM whose plates are both tied to VSS by a TopVia1 row beyond its outer edge."""
    canvas.box("MIM", left, bottom, right, top)
    for via in cuts(left, bottom, right, top, VIA_SIZE, VIA_SPACE, VIA_MARGIN):
        canvas.box("Vmim", *via)
    inset, reach = nm(0.2), nm(2.2)
    plate_box = [left + inset, bottom + inset, right - inset, top - inset]
    row = [left, bottom, right, top]
    side = {"left": 0, "bottom": 1, "right": 2, "top": 3}[outward]
    sign = -1 if side < 2 else 1
    plate_box[side] = row[side] + sign * reach
    canvas.box("TopMetal1", *plate_box)
    edge = row[side] + sign * nm(1.5)
    low, high = sorted((edge - VIA_SIZE // 2, edge + VIA_SIZE // 2))
    end = inset + nm(RULES["TV1.d"])
    if side in (0, 2):
        vias = cuts(low, bottom + end, high, top - end, VIA_SIZE, nm(RULES["TV1.b"]), 0)
    else:
        vias = cuts(left + end, low, right - end, high, VIA_SIZE, nm(RULES["TV1.b"]), 0)
    for via in vias:
        canvas.box("TopVia1", *via)


def cmim_array(layout, columns=2, rows=2, width=UNIT_SIDE, length=UNIT_SIDE, name="cc_cmim_array"):
    """Unit cells in parallel (TOP, BOT), framed by dummy MIM strips on VSS so every cell sees the same edge."""
    for label, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or count < 1:
            raise SizeError(f"{label}: {count!r} is not a whole number of at least 1")
    unit_name = "cc_cmim_unit" if (width, length) == (UNIT_SIDE, UNIT_SIDE) else f"cc_cmim_unit_{width:g}x{length:g}"
    unit = cmim_unit(layout, width, length, name=unit_name)
    canvas = Canvas(layout, name)
    w, l = nm(width), nm(length)
    pitch_x, pitch_y = w + GAP, l + GAP
    right, top = columns * pitch_x - GAP, rows * pitch_y - GAP
    circuit = Subckt(name, ["TOP", "BOT", "VSS"])

    # active cells, plates joined
    for row in range(rows):
        for column in range(columns):
            canvas.place(unit.cell, column * pitch_x, row * pitch_y)
            circuit.instance(f"U{row}_{column}", unit.subckt, ["TOP", "BOT"])
    canvas.box("Metal5", -PLATE_MARGIN, -PLATE_MARGIN, right + PLATE_MARGIN, top + PLATE_MARGIN)
    for row in range(rows):
        for column in range(columns - 1):
            x = (column + 1) * pitch_x - GAP
            y = row * pitch_y + (l - STRAP) // 2
            canvas.box("TopMetal1", x - nm(1.0), y, x + GAP + nm(1.0), y + STRAP)
    for row in range(rows - 1):
        for column in range(columns):
            x = column * pitch_x + (w - STRAP) // 2
            y = (row + 1) * pitch_y - GAP
            canvas.box("TopMetal1", x, y - nm(1.0), x + STRAP, y + GAP + nm(1.0))

    # dummy frame on its own bottom-plate ring
    inner = GAP
    outer = GAP + DUMMY_WIDTH
    strips = [
        ("left", -outer, -outer, -inner, top + outer),
        ("right", right + inner, -outer, right + outer, top + outer),
        ("bottom", 0, -outer, right, -inner),
        ("top", 0, top + inner, right, top + outer),
    ]
    for outward, *box in strips:
        dummy_strip(canvas, *box, outward)
        circuit.cmim(f"D{outward}", "VSS", "VSS", (box[2] - box[0]) / 1000, (box[3] - box[1]) / 1000)
    ring_outer = outer + DUMMY_REACH
    ring_inner = inner - PLATE_MARGIN
    frame = db.Region(db.Box(-ring_outer, -ring_outer, right + ring_outer, top + ring_outer))
    frame -= db.Region(db.Box(-ring_inner, -ring_inner, right + ring_inner, top + ring_inner))
    canvas.region("Metal5", frame)

    canvas.label("TopMetal1", "TOP", w // 2, l // 2)
    canvas.label("Metal5", "BOT", -PLATE_MARGIN // 2, l // 2)
    canvas.label("Metal5", "VSS", -ring_outer + nm(0.3), top // 2)
    return Primitive(canvas.cell, circuit)
