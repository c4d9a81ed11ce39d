"""Well and substrate ties: straight taps and closed guard rings."""

import klayout.db as db

from ..draw import Canvas, cuts
from ..spice import Primitive, Subckt
from ..tech import RULES, SizeError, nm

CONTACT = nm(RULES["Cnt.a"])
CONTACT_SPACE = nm(RULES["Cnt.b1"])  # the array rule everywhere, so large taps need no second case
CONTACT_ENCLOSURE = nm(RULES["Cnt.c"])
NARROWEST = CONTACT + 2 * CONTACT_ENCLOSURE
IMPLANT_MARGIN = nm(0.1)  # pSD beyond a substrate tie, over the 0.03 um of pSD.c1


def implant_and_well(canvas, kind, region, thick):
    """pSD around a substrate tie, NWell around a well tie, ThickGateOx around either where asked."""
    if kind == "p":
        canvas.region("pSD", region.sized(IMPLANT_MARGIN))
    else:
        canvas.region("NWell", region.sized(nm(RULES["NW.e1"] if thick else RULES["NW.e"])))
    if thick:
        canvas.region("ThickGateOx", region.sized(nm(RULES["TGO.a"])))


def contacts(canvas, left, bottom, right, top):
    found = cuts(left, bottom, right, top, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE)
    for cut in found:
        canvas.box("Cont", *cut)
    return found


def check_kind(kind):
    if kind not in ("p", "n"):
        raise SizeError(f"kind: {kind!r} is neither 'p' (substrate tie) nor 'n' (well tie)")


def tap(canvas, kind, left, bottom, right, top, thick=False):
    """A contacted tie over the box (nm): Activ, implant or well, contacts and Metal1."""
    check_kind(kind)
    if min(right - left, top - bottom) < NARROWEST:
        raise SizeError(f"tap: {right - left} x {top - bottom} nm holds no contact (at least {NARROWEST} nm)")
    region = db.Region(db.Box(left, bottom, right, top))
    canvas.region("Activ", region)
    canvas.region("Metal1", region)
    implant_and_well(canvas, kind, region, thick)
    contacts(canvas, left, bottom, right, top)
    return region


def ring(canvas, kind, inner, width, thick=False):
    """A closed tie ring of the given width (nm) around inner, a db.Box, contacted along its whole length."""
    check_kind(kind)
    if width < NARROWEST:
        raise SizeError(f"width: {width / 1000:g} um holds no contact (at least {NARROWEST / 1000:g} um)")
    outer = inner.enlarged(width, width)
    region = db.Region(outer) - db.Region(inner)
    canvas.region("Activ", region)
    canvas.region("Metal1", region)
    implant_and_well(canvas, kind, region, thick)

    # Side contacts stop short of the corners, which belong to the top and bottom sides.
    clear = CONTACT_SPACE - 2 * CONTACT_ENCLOSURE
    contacts(canvas, outer.left, outer.bottom, outer.right, inner.bottom)
    contacts(canvas, outer.left, inner.top, outer.right, outer.top)
    contacts(canvas, outer.left, inner.bottom + clear, inner.left, inner.top - clear)
    contacts(canvas, inner.right, inner.bottom + clear, outer.right, inner.top - clear)
    return region


def check_box(inner_width, inner_height, ring_width):
    for name, value in (("inner_width", inner_width), ("inner_height", inner_height), ("ring_width", ring_width)):
        if value * 1000 % 5:
            raise SizeError(f"{name}: {value} um is off the 5 nm grid")
    if nm(ring_width) < NARROWEST:
        raise SizeError(f"ring_width: {ring_width} um holds no contact (at least {NARROWEST / 1000:g} um)")
    if min(inner_width, inner_height) < 1.0:
        raise SizeError(f"inner_width, inner_height: {inner_width} x {inner_height} um is too small a box to ring")


def guard_ring(layout, kind, net, name, inner_width, inner_height, ring_width):
    check_box(inner_width, inner_height, ring_width)
    canvas = Canvas(layout, name)
    inner = db.Box(0, 0, nm(inner_width), nm(inner_height))
    width = nm(ring_width)
    ring(canvas, kind, inner, width)
    canvas.label("Metal1", net, inner.left - width // 2, inner.center().y)
    return Primitive(canvas.cell, Subckt(name, [net]))


def ptap_ring(layout, inner_width=20.0, inner_height=20.0, ring_width=1.0, net="VSS", name="cc_ptap_ring"):
    """A closed p+ substrate ring around a box, on one net."""
    return guard_ring(layout, "p", net, name, inner_width, inner_height, ring_width)


def nwell_ring(layout, inner_width=20.0, inner_height=20.0, ring_width=1.0, net="VIN", name="cc_nwell_ring"):
    """A closed n-well ring with n+ ties around a box, on one net."""
    return guard_ring(layout, "n", net, name, inner_width, inner_height, ring_width)
