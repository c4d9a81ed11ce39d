"""The two switch pairs of a converter unit, each an hv PMOS over hv NMOS with their own ties."""

import dataclasses

import klayout.db as db

from ..draw import Canvas
from ..spice import Primitive, Subckt
from ..tech import RULES, nm
from .mos import BUS_NEAR, METAL_SPACE, check, footprint, mos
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


def pair(layout, name, ports, upper, lower, ground, blocking=None):
    """The PMOS (upper) in an n-well tied to its source, over the NMOS (lower) on the substrate net ground.

    The NMOS is drawn flipped, so the two gate bars face each other across the well edge and both
    drains meet on one Metal2 strap. A blocking NMOS in series goes under it, unflipped, so that the
    two source buses meet in one Metal1 bus, which is the whole of the middle node."""
    devices = [upper, lower] + ([blocking] if blocking else [])
    models = ["sg13_hv_pmos", "sg13_hv_nmos", "sg13_hv_nmos"]
    for switch, model in zip(devices, models):
        check(model, switch.width, switch.length, switch.fingers, f"{switch.name.lower()}_")
    canvas = Canvas(layout, name)
    spans = [footprint(switch.length, switch.fingers) for switch in devices]
    widest = max(spans)

    def draw(switch, model, span, y, flip):
        return mos(canvas, model, switch.width, switch.length, switch.fingers, x=-span // 2, y=y, flip=flip,
                   reach=REACH + (widest - span) // 2)

    # devices, centred on one axis, from the bottom up
    floor = 0
    if blocking:
        block = draw(blocking, "sg13_hv_nmos", spans[2], 0, False)
        floor = block.source.top + BUS_NEAR
    lower_finger = nm(lower.width) // lower.fingers
    nmos = draw(lower, "sg13_hv_nmos", spans[1], floor, True)
    rise = floor + lower_finger + nm(RULES["NW.d1"]) + nm(RULES["NW.c1"])
    pmos = draw(upper, "sg13_hv_pmos", spans[0], rise, False)

    # well tie over the PMOS source bus, one well around both
    bus = pmos.source
    tie = tap(canvas, "n", bus.left, bus.top, bus.right, bus.top + TIE).bbox()
    well = pmos.well + tie.enlarged(nm(RULES["NW.e"]), nm(RULES["NW.e"]))
    canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    # one oxide over every device
    oxide = nmos.oxide + pmos.oxide
    if blocking:
        oxide += block.oxide
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # substrate tie under the lowest NMOS: under its source bus, joined to it where that bus is ground, or
    # clear of the blocking device's gate bar and oxide
    if blocking:
        top = min(block.gate.bottom - METAL_SPACE, oxide.bottom - nm(RULES["TGO.b"]))
        ground_tie = tap(canvas, "p", block.active.left, top - TIE, block.active.right, top).bbox()
    else:
        bus = nmos.source
        gap = 0 if lower.source == ground else METAL_SPACE
        ground_tie = tap(canvas, "p", bus.left, bus.bottom - gap - TIE, bus.right, bus.bottom - gap).bbox()

    # drain straps
    strap = db.Box()
    for drain in nmos.drains + pmos.drains:
        strap += drain
    canvas.box("Metal2", strap.left, strap.bottom, strap.right, strap.top)
    if blocking:
        outlet = db.Box()
        for drain in block.drains:
            outlet += drain
        canvas.box("Metal2", outlet.left, outlet.bottom, outlet.right, outlet.top)

    # ports
    canvas.label("Metal1", upper.source, pmos.source.center().x, pmos.source.center().y)
    canvas.label("Metal2", upper.drain, strap.center().x, strap.center().y)
    canvas.label("Metal1", upper.gate, pmos.gate.left + REACH // 2, pmos.gate.center().y)
    canvas.label("Metal1", lower.gate, nmos.gate.left + REACH // 2, nmos.gate.center().y)
    if blocking:
        canvas.label("Metal1", blocking.gate, block.gate.left + REACH // 2, block.gate.center().y)
        canvas.label("Metal2", blocking.source, outlet.center().x, outlet.center().y)
    elif lower.source != ground:
        canvas.label("Metal1", lower.source, nmos.source.center().x, nmos.source.center().y)
    canvas.label("Metal1", ground, ground_tie.center().x, ground_tie.center().y)

    # outline, with the lower left corner at the origin
    outline = canvas.cell.bbox().enlarged(KEEPOUT, KEEPOUT) + well.enlarged(WELL_KEEPOUT, WELL_KEEPOUT)
    canvas.box("prBoundary", outline.left, outline.bottom, outline.right, outline.top, "boundary")
    canvas.cell.transform(db.Trans(db.Vector(-outline.left, -outline.bottom)))

    circuit = Subckt(name, list(ports))
    for switch, model in zip(devices, models):
        circuit.mos(switch.name, model, switch.drain, switch.gate, switch.source, switch.body,
                    switch.width, switch.length, switch.fingers)
    return Primitive(canvas.cell, circuit)


def switch_top(layout, s1_width=60.0, s1_fingers=12, s2_width=50.0, s2_fingers=10, s2b_width=100.0,
               s2b_fingers=10, s1_length=0.4, s2_length=0.45, s2b_length=0.45, name="cc_switch_top"):
    """S1 (VIN to TOP) in an n-well on VIN, and S2 on the substrate as two devices in series: S2 switching at TOP
    and S2B blocking at VOUT, with its gate on RUN."""
    s1 = Switch("S1", s1_width, s1_length, s1_fingers, "TOP", "G1", "VIN", "VIN")
    s2 = Switch("S2", s2_width, s2_length, s2_fingers, "TOP", "G2", "MID", "VSS")
    s2b = Switch("S2B", s2b_width, s2b_length, s2b_fingers, "MID", "RUN", "VOUT", "VSS")
    return pair(layout, name, ["VIN", "TOP", "VOUT", "G1", "G2", "RUN", "VSS"], s1, s2, "VSS", s2b)


def switch_bottom(layout, s3_width=60.0, s3_fingers=12, s4_width=30.0, s4_fingers=12, s3_length=0.4, s4_length=0.45,
                  name="cc_switch_bottom"):
    """S3 (BOT to VOUT) in an n-well on VOUT, S4 (BOT to VSS) beside its substrate tie."""
    s3 = Switch("S3", s3_width, s3_length, s3_fingers, "BOT", "G3", "VOUT", "VOUT")
    s4 = Switch("S4", s4_width, s4_length, s4_fingers, "BOT", "G4", "VSS", "VSS")
    return pair(layout, name, ["VOUT", "BOT", "VSS", "G3", "G4"], s3, s4, "VSS")
