"""Multi-finger MOS devices with their gate, source and drain straps."""

import dataclasses

import klayout.db as db

from .. import tech
from ..draw import cuts
from ..tech import RULES, SizeError, nm

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}

CONTACT = nm(RULES["Cnt.a"])
CONTACT_SPACE = nm(RULES["Cnt.b"])
CONTACT_IN_ACTIVE = nm(RULES["Cnt.c"])
CONTACT_IN_POLY = nm(RULES["Cnt.d"])
CONTACT_TO_GATE = nm(RULES["Cnt.f"])
VIA = nm(RULES["V1.a"])
VIA_SPACE = nm(RULES["V1.b"])
METAL_SPACE = nm(RULES["M1.e"])
END_CAP = nm(RULES["Gat.c"])

# Metal1 encloses every contact and via by the end-cap rule on all four sides, so no corner rule applies.
ENCLOSURE = nm(max(RULES["M1.c1"], RULES["V1.c1"]))
STRIP = VIA + 2 * ENCLOSURE
STRIP_INSET = CONTACT_IN_ACTIVE - ENCLOSURE

# active between two fingers, and beyond the outer ones
BETWEEN = 2 * CONTACT_TO_GATE + CONTACT
OUTER = CONTACT_IN_ACTIVE + CONTACT + CONTACT_TO_GATE

# gate side, measured down from the Activ edge
GATE_METAL_NEAR = METAL_SPACE - STRIP_INSET
GATE_CONTACT_NEAR = GATE_METAL_NEAR + ENCLOSURE
POLY_NEAR = GATE_CONTACT_NEAR - CONTACT_IN_POLY
POLY_FAR = GATE_CONTACT_NEAR + CONTACT + CONTACT_IN_POLY
GATE_METAL_FAR = GATE_CONTACT_NEAR + CONTACT + ENCLOSURE

# source side, measured up from the Activ edge
BUS_NEAR = METAL_SPACE - STRIP_INSET
BUS = nm(0.8)

OXIDE_MARGIN = nm(max(RULES["TGO.a"], RULES["TGO.c"]))
IMPLANT_MARGIN = nm(max(RULES["pSD.c"], RULES["pSD.i1"]))
WELL_MARGIN = nm(RULES["NW.c1"])

# A contacted Activ (0.30 um, the kit's own minimum for both devices). A finger must also hold a drain strip
# with a Via1 and the Metal1 area of rule M1.d.
MIN_WIDTH = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 3)
METAL_AREA = round(RULES["M1.d"] * 1e6)
MIN_STRIP = max(STRIP, tech.snap_up(-(-METAL_AREA // STRIP) / 1000))
MIN_FINGER = (MIN_STRIP + 2 * STRIP_INSET) / 1000

assert GATE_CONTACT_NEAR >= nm(RULES["Cnt.e"]) and POLY_NEAR >= nm(RULES["Gat.d"])
assert OUTER >= nm(RULES["Act.c"])


@dataclasses.dataclass
class Mos:
    """Where a drawn device's parts landed, as boxes in the canvas (nm)."""

    model: str
    width: float
    length: float
    fingers: int
    active: db.Box
    gate: db.Box
    source: db.Box
    drains: list
    oxide: db.Box = None
    well: db.Box = None


def thick(model):
    return model.startswith("sg13_hv_")


def check(model, width, length, fingers, prefix=""):
    """The finger width in nm, or SizeError naming the first bad parameter."""
    if model not in MODELS:
        raise SizeError(f"{prefix}model: {model!r} is not one of {', '.join(MODELS)}")
    if not tech.on_grid(width):
        raise SizeError(f"{prefix}width: {width} um is off the {tech.GRID_NM} nm grid")
    if nm(width) < nm(MIN_WIDTH):
        raise SizeError(f"{prefix}width: {width} um is under the kit's {MIN_WIDTH:g} um for {model}")
    shortest = tech.MIN_LENGTH[model]
    if not tech.on_grid(length):
        raise SizeError(f"{prefix}length: {length} um is off the {tech.GRID_NM} nm grid")
    if nm(length) < nm(shortest):
        raise SizeError(f"{prefix}length: {length} um is under the {shortest:g} um that {model} takes")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"{prefix}fingers: {fingers!r} is not a whole number of at least 1")
    total = nm(width)
    if total % fingers or (total // fingers) % tech.GRID_NM:
        raise SizeError(f"{prefix}fingers: {width} um in {fingers} fingers is {width / fingers:.6g} um a finger, "
                        f"off the {tech.GRID_NM} nm grid")
    if total // fingers < nm(MIN_FINGER):
        raise SizeError(f"{prefix}fingers: {width} um in {fingers} fingers is {width / fingers:.6g} um a finger, "
                        f"under the {MIN_FINGER:g} um that holds a drain strip with its Via1")
    return total // fingers


def footprint(length, fingers):
    """Activ length along the row (nm)."""
    return 2 * OUTER + fingers * nm(length) + (fingers - 1) * BETWEEN


def mos(canvas, model, width, length, fingers, x=0, y=0, flip=False, reach=0, prefix=""):
    """Draws one device with the lower left corner of its Activ at (x, y).

    Source and drain columns alternate between the fingers, source first. The fingers join in a
    contacted poly bar under the Activ (over it with flip), and the source columns run on Metal1 to a
    bus on the other side. Every drain column carries Via1 for a Metal2 strap that the cell draws.
    reach lengthens the Metal1 gate bar to the left, for a port clear of that strap."""
    finger = check(model, width, length, fingers, prefix)
    gate_length = nm(length)
    pitch = gate_length + BETWEEN
    span = footprint(length, fingers)
    trans = db.Trans(0, True, db.Vector(x, y + finger)) if flip else db.Trans(db.Vector(x, y))
    placed = {}

    def draw(name, box, key=None):
        box = box.transformed(trans)
        canvas.box(name, box.left, box.bottom, box.right, box.top)
        if key:
            placed.setdefault(key, []).append(box)
        return box

    # active and fingers
    active = db.Box(0, 0, span, finger)
    draw("Activ", active, "active")
    first = OUTER
    last = OUTER + (fingers - 1) * pitch + gate_length
    for index in range(fingers):
        left = OUTER + index * pitch
        draw("GatPoly", db.Box(left, -POLY_NEAR, left + gate_length, finger + END_CAP))

    # gate bar, widened to the left under a short single finger so that it holds a contact
    bar = db.Box(min(first, last - CONTACT - 2 * CONTACT_IN_POLY), -POLY_FAR, last, -POLY_NEAR)
    draw("GatPoly", bar)
    for cut in cuts(bar.left, bar.bottom, bar.right, bar.top, CONTACT, CONTACT_SPACE, CONTACT_IN_POLY):
        draw("Cont", db.Box(*cut))
    draw("Metal1", db.Box(min(first, bar.left) - reach, -GATE_METAL_FAR, last, -GATE_METAL_NEAR), "gate")

    # source and drain columns
    bus = db.Box(0, finger + BUS_NEAR, span, finger + BUS_NEAR + BUS)
    draw("Metal1", bus, "source")
    half = CONTACT // 2 + CONTACT_IN_ACTIVE
    for column in range(fingers + 1):
        middle = half + column * pitch
        for cut in cuts(middle - half, 0, middle + half, finger, CONTACT, CONTACT_SPACE, CONTACT_IN_ACTIVE):
            draw("Cont", db.Box(*cut))
        strip = db.Box(middle - STRIP // 2, STRIP_INSET, middle + STRIP // 2, finger - STRIP_INSET)
        if column % 2 == 0:
            draw("Metal1", db.Box(strip.left, strip.bottom, strip.right, bus.bottom))
        else:
            draw("Metal1", strip, "drains")
            for cut in cuts(strip.left, strip.bottom, strip.right, strip.top, VIA, VIA_SPACE, ENCLOSURE):
                draw("Via1", db.Box(*cut))

    # oxide, implant and well
    oxide = None
    if thick(model):
        oxide = draw("ThickGateOx", active.enlarged(OXIDE_MARGIN, OXIDE_MARGIN) + bar)
    well = None
    if MODELS[model] == "p":
        draw("pSD", active.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN) + bar)
        well = draw("NWell", active.enlarged(WELL_MARGIN, WELL_MARGIN) + bar)

    return Mos(model, width, length, fingers, placed["active"][0], placed["gate"][0], placed["source"][0],
               placed["drains"], oxide, well)
