"""MIM capacitors: the unit cell and an array of units framed by dummy strips."""

from .. import tech
from ..draw import Canvas, cuts
from ..spice import Primitive, Subckt
from ..tech import RULES, SizeError, nm

VIA_SIZE = nm(RULES["TV1.a"])
VIA_SPACE = nm(0.84)  # twice TV1.b, as the kit's own cell uses
VIA_MARGIN = nm(RULES["MIM.d"] + RULES["TV1.d"] - 0.2)  # leaves TopMetal1 0.2 um inside the MIM
PLATE_MARGIN = nm(RULES["MIM.c"])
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


def cmim_unit(layout, width=70.0, length=70.0, name="cc_cmim_unit"):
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
