"""The two switch pairs of a converter unit, each an hv PMOS over an hv NMOS with their own ties."""

import dataclasses

import klayout.db as db

from ..draw import Canvas
from ..spice import Primitive, Subckt
from ..tech import RULES, nm
from .mos import METAL_SPACE, check, footprint, mos
from .taps import tap

TIE = nm(0.5)
REACH = nm(1.0)

# Keep-out around the drawn shapes, so that cells placed edge to edge keep NW.b1 between wells of different
# nets and TGO.e between oxides.
WELL_KEEPOUT = nm(RULES["NW.b1"]) // 2
KEEPOUT = nm(RULES["TGO.e"]) // 2


@dataclasses.dataclass
class Switch:
    name: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str


def pair(layout, name, ports, upper, lower, ground):
    """The PMOS (upper) in an n-well tied to its source, over the NMOS (lower) on the substrate net ground.

    The NMOS is drawn flipped, so the two gate bars face each other across the well edge and both
    drains meet on one Metal2 strap."""
    for switch, model in ((upper, "sg13_hv_pmos"), (lower, "sg13_hv_nmos")):
        check(model, switch.width, switch.length, switch.fingers, f"{switch.name.lower()}_")
    canvas = Canvas(layout, name)
    lower_finger = nm(lower.width) // lower.fingers
    lower_span = footprint(lower.length, lower.fingers)
    upper_span = footprint(upper.length, upper.fingers)

    # devices, centred on one axis
    nmos = mos(canvas, "sg13_hv_nmos", lower.width, lower.length, lower.fingers,
               x=-lower_span // 2, y=0, flip=True, reach=REACH + max(0, upper_span - lower_span) // 2)
    rise = lower_finger + nm(RULES["NW.d1"]) + nm(RULES["NW.c1"])
    pmos = mos(canvas, "sg13_hv_pmos", upper.width, upper.length, upper.fingers,
               x=-upper_span // 2, y=rise, reach=REACH + max(0, lower_span - upper_span) // 2)

    # well tie over the PMOS source bus, one well around both
    bus = pmos.source
    tie = tap(canvas, "n", bus.left, bus.top, bus.right, bus.top + TIE).bbox()
    well = pmos.well + tie.enlarged(nm(RULES["NW.e"]), nm(RULES["NW.e"]))
    canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    # substrate tie under the NMOS source bus, joined to it where that bus is ground
    bus = nmos.source
    gap = 0 if lower.source == ground else METAL_SPACE
    ground_tie = tap(canvas, "p", bus.left, bus.bottom - gap - TIE, bus.right, bus.bottom - gap).bbox()

    # one oxide over both devices
    oxide = nmos.oxide + pmos.oxide
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # drain strap
    strap = db.Box()
    for drain in nmos.drains + pmos.drains:
        strap += drain
    canvas.box("Metal2", strap.left, strap.bottom, strap.right, strap.top)

    # ports
    canvas.label("Metal1", upper.source, pmos.source.center().x, pmos.source.center().y)
    canvas.label("Metal2", upper.drain, strap.center().x, strap.center().y)
    canvas.label("Metal1", upper.gate, pmos.gate.left + REACH // 2, pmos.gate.center().y)
    canvas.label("Metal1", lower.gate, nmos.gate.left + REACH // 2, nmos.gate.center().y)
    if lower.source != ground:
        canvas.label("Metal1", lower.source, nmos.source.center().x, nmos.source.center().y)
    canvas.label("Metal1", ground, ground_tie.center().x, ground_tie.center().y)

    # outline, with the lower left corner at the origin
    outline = canvas.cell.bbox().enlarged(KEEPOUT, KEEPOUT) + well.enlarged(WELL_KEEPOUT, WELL_KEEPOUT)
    canvas.box("prBoundary", outline.left, outline.bottom, outline.right, outline.top, "boundary")
    canvas.cell.transform(db.Trans(db.Vector(-outline.left, -outline.bottom)))

    circuit = Subckt(name, list(ports))
    for switch, model in ((upper, "sg13_hv_pmos"), (lower, "sg13_hv_nmos")):
        circuit.mos(switch.name, model, switch.drain, switch.gate, switch.source, switch.body,
                    switch.width, switch.length, switch.fingers)
    return Primitive(canvas.cell, circuit)


def switch_top(layout, s1_width=60.0, s1_fingers=12, s2_width=30.0, s2_fingers=12, s1_length=0.4, s2_length=0.45,
               name="cc_switch_top"):
    """S1 (VIN to TOP) in an n-well on VIN, S2 (TOP to VOUT) on the substrate."""
    s1 = Switch("S1", s1_width, s1_length, s1_fingers, "TOP", "G1", "VIN", "VIN")
    s2 = Switch("S2", s2_width, s2_length, s2_fingers, "TOP", "G2", "VOUT", "VSS")
    return pair(layout, name, ["VIN", "TOP", "VOUT", "G1", "G2", "VSS"], s1, s2, "VSS")


def switch_bottom(layout, s3_width=60.0, s3_fingers=12, s4_width=20.0, s4_fingers=8, s3_length=0.4, s4_length=0.45,
                  name="cc_switch_bottom"):
    """S3 (BOT to VOUT) in an n-well on VOUT, S4 (BOT to VSS) beside its substrate tie."""
    s3 = Switch("S3", s3_width, s3_length, s3_fingers, "BOT", "G3", "VOUT", "VOUT")
    s4 = Switch("S4", s4_width, s4_length, s4_fingers, "BOT", "G4", "VSS", "VSS")
    return pair(layout, name, ["VOUT", "BOT", "VSS", "G3", "G4"], s3, s4, "VSS")
