"""Small transistor cells: rows of devices, each row over a channel of Metal3 tracks."""

import dataclasses

import klayout.db as db

from ..draw import Canvas
from ..spice import Primitive, Subckt
from .. import tech
from ..tech import RULES, SizeError, nm
from .mos import ENCLOSURE, MODELS, VIA, check, mos, thick
from .switches import KEEPOUT, WELL_KEEPOUT
from .taps import tap

# Every stub, track and trunk is one via wide with the end-cap enclosure on all sides.
WIRE = VIA + 2 * ENCLOSURE
PITCH = nm(0.6)
BESIDE = nm(0.3)
TIE = nm(0.5)
TIE_GAP = nm(RULES["M1.e"])
CLEAR = nm(0.6)
GAP = nm(1.0)
GAP_WELL = nm(RULES["NW.b1"])
TRUNK_EXTRA = nm(0.3)


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1

    @property
    def kind(self):
        return MODELS[self.model]


def via(canvas, layer, x, y):
    half = VIA // 2
    canvas.box(layer, x - half, y - half, x + half, y + half)


def pad(canvas, metal, x, y):
    half = WIRE // 2
    canvas.box(metal, x - half, y - half, x + half, y + half)


def draw_device(layout, device):
    """One device in a cell of its own, with its pins as [(net, x, y)], where each Metal2 stub starts."""
    canvas = Canvas(layout, f"device_{device.name}")
    placed = mos(canvas, device.model, device.width, device.length, device.fingers, prefix=f"{device.name}.")
    pins = []
    hv = thick(device.model)

    # gate: Metal1 bar carried left to a Via1
    gate_x = placed.active.left - BESIDE - WIRE // 2
    gate_y = placed.gate.center().y
    canvas.box("Metal1", gate_x - WIRE // 2, placed.gate.bottom, placed.gate.left + 1, placed.gate.top)
    pad(canvas, "Metal1", gate_x, gate_y)
    via(canvas, "Via1", gate_x, gate_y)
    pad(canvas, "Metal2", gate_x, gate_y)
    pins.append((device.gate, gate_x, gate_y))

    # drain: one Metal2 strap over every drain column
    strap = db.Box()
    for drain in placed.drains:
        strap += drain
    canvas.box("Metal2", strap.left, strap.bottom, strap.right, strap.top)
    first = placed.drains[0]
    pins.append((device.drain, first.center().x, first.bottom + WIRE // 2))

    # source: the bus carried right to a Via1
    source_x = placed.active.right + BESIDE + WIRE // 2
    bus = placed.source
    canvas.box("Metal1", bus.right - 1, bus.bottom, source_x + WIRE // 2, bus.top)
    via(canvas, "Via1", source_x, bus.center().y)
    pad(canvas, "Metal2", source_x, bus.center().y)
    pins.append((device.source, source_x, bus.center().y))

    # body tie over the source bus, joined to it where body and source are one net
    joined = device.body == device.source
    bottom = bus.top if joined else bus.top + TIE_GAP
    tie = tap(canvas, "p" if device.kind == "n" else "n", bus.left, bottom, bus.right, bottom + TIE, thick=hv).bbox()
    if not joined:
        tie_x = source_x + WIRE + BESIDE
        canvas.box("Metal1", tie.right - 1, tie.bottom, tie_x + WIRE // 2, tie.top)
        via(canvas, "Via1", tie_x, tie.center().y)
        pad(canvas, "Metal2", tie_x, tie.center().y)
        pins.append((device.body, tie_x, tie.center().y))

    # one oxide and one well over device and tie
    if hv:
        oxide = placed.oxide + tie.enlarged(nm(RULES["TGO.a"]), nm(RULES["TGO.a"]))
        canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    if device.kind == "p":
        margin = nm(RULES["NW.e1"] if hv else RULES["NW.e"])
        well = placed.well + tie.enlarged(margin, margin)
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)
    return canvas.cell, pins


def shared_well(left, right):
    """Neighbours whose wells merge: two PMOS with one body net and one oxide."""
    return left.kind == right.kind == "p" and left.body == right.body and thick(left.model) == thick(right.model)


def well_of(cell):
    index = cell.layout().find_layer(*tech.layer("NWell"))
    return db.Region(cell.begin_shapes_rec(index)).bbox()


def bridge(canvas, left, right):
    """Fills the gap between two wells of one net over the height they share."""
    bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
    canvas.box("NWell", left.right - 1, bottom, right.left + 1, top)


def check_netlist(ports, rows):
    names = [device.name for row in rows for device in row]
    if not names:
        raise SizeError("rows: the cell holds no device")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizeError(f"rows: device {repeated[0]} is placed twice")
    for row in rows:
        for device in row:
            check(device.model, device.width, device.length, device.fingers, f"{device.name}.")
            if device.kind == "n" and device.body != "VSS":
                raise SizeError(f"{device.name}.body: an NMOS sits on the substrate, VSS, not {device.body}")
    used = {net for row in rows for device in row for net in (device.drain, device.gate, device.source, device.body)}
    missing = [port for port in ports if port not in used]
    if missing:
        raise SizeError(f"ports: {missing[0]} reaches no device")


def row_cell(layout, name, ports, rows, apart=()):
    """Draws the devices row by row, bottom row first, and writes the same devices as a subcircuit.

    Every terminal drops on Metal2 into the channel under its row and lands on its net's Metal3 track there.
    A net that is a port or spans two channels also gets a Metal4 trunk near the middle of its pins, which carries
    its label. Tracks are packed left to right, so that nets that do not overlap share one.

    apart lists pairs of nets that must not run side by side: their trunks and their overlapping tracks keep at
    least one free pitch or another net between them, which cuts the coupling of two nets that swing opposite."""
    check_netlist(ports, rows)
    partners = {}
    for one, other in apart:
        partners.setdefault(one, set()).add(other)
        partners.setdefault(other, set()).add(one)
    canvas = Canvas(layout, name)
    children = []

    # devices, left to right in each row
    placed_rows = []
    for row in rows:
        drawn = [draw_device(layout, device) for device in row]
        children += [cell for cell, _ in drawn]
        x, previous, spots = 0, None, []
        for device, (cell, pins) in zip(row, drawn):
            if previous is not None:
                x += GAP if shared_well(previous, device) or "p" not in (previous.kind, device.kind) else GAP_WELL
            x -= cell.bbox().left
            spots.append(x)
            x += cell.bbox().right
            previous = device
        placed_rows.append((row, drawn, spots, x))
    right = max(width for *_, width in placed_rows)

    # each net's reach in the channel under each row
    spans = []
    for row, drawn, spots, _ in placed_rows:
        reach = {}
        for (cell, pins), x in zip(drawn, spots):
            for net, pin_x, _ in pins:
                low, high = reach.get(net, (x + pin_x, x + pin_x))
                reach[net] = (min(low, x + pin_x), max(high, x + pin_x))
        spans.append(reach)

    # a Metal4 trunk for each port and each net in two channels, near the middle of its pins
    trunk_x = {}
    for net in [port for port in ports] + sorted({net for reach in spans for net in reach}):
        if net in trunk_x or not (net in ports or sum(net in reach for reach in spans) > 1):
            continue
        ends = [end for reach in spans if net in reach for end in reach[net]]
        goal = (min(ends) + max(ends)) // 2
        slots = sorted(range(WIRE // 2, right + PITCH * (len(trunk_x) + 2), PITCH), key=lambda slot: abs(slot - goal))
        trunk_x[net] = next(slot for slot in slots
                            if all(abs(slot - taken) >= (2 * PITCH if other in partners.get(net, ()) else PITCH)
                                   for other, taken in trunk_x.items()))
    right = max([right] + [x + WIRE for x in trunk_x.values()])

    # tracks packed left to right, so nets that do not overlap share one
    half = WIRE // 2
    channels = []
    for reach in spans:
        intervals = []
        for net, (low, high) in reach.items():
            if net in trunk_x:
                low, high = min(low, trunk_x[net]), max(high, trunk_x[net])
            if high - low < PITCH:
                high = low + PITCH
            intervals.append((low, high, net))
        ends, track_of = [], {}
        for low, high, net in sorted(intervals):
            banned = set()
            for other in partners.get(net, ()):
                if other in track_of and track_of[other][1] <= high and low <= track_of[other][2]:
                    banned |= {track_of[other][0] - 1, track_of[other][0], track_of[other][0] + 1}
            free = [index for index, end in enumerate(ends) if low - end >= WIRE + BESIDE and index not in banned]
            while not free:
                ends.append(-10 ** 12)
                if len(ends) - 1 not in banned:
                    free = [len(ends) - 1]
            index = free[0]
            ends[index] = high
            track_of[net] = (index, low, high)
        channels.append((track_of, len(ends)))

    # rows bottom up, each over its channel
    cursor_y = 0
    trunk_reach = {}
    for (row, drawn, spots, _), (track_of, count) in zip(placed_rows, channels):
        track_y = {net: cursor_y + CLEAR + index * PITCH + half for net, (index, _, _) in track_of.items()}
        baseline = cursor_y + 2 * CLEAR + count * PITCH - min(cell.bbox().bottom for cell, _ in drawn)
        previous = None
        for device, (cell, pins), x in zip(row, drawn, spots):
            canvas.place(cell, x, baseline)
            well = well_of(cell).moved(db.Vector(x, baseline)) if device.kind == "p" else None
            if previous is not None and shared_well(previous[0], device):
                bridge(canvas, previous[1], well)
            previous = (device, well)
            for net, pin_x, pin_y in pins:
                canvas.box("Metal2", x + pin_x - half, track_y[net] - half, x + pin_x + half, baseline + pin_y + half)
                via(canvas, "Via2", x + pin_x, track_y[net])
        for net, (_, low, high) in track_of.items():
            y = track_y[net]
            canvas.box("Metal3", low - half, y - half, high + half, y + half)
            if net in trunk_x:
                via(canvas, "Via3", trunk_x[net], y)
                trunk_reach.setdefault(net, []).append(y)
            else:
                canvas.label("Metal3", net, (low + high) // 2, y)
        cursor_y = baseline + max(cell.bbox().top for cell, _ in drawn)

    for net, x in trunk_x.items():
        low, high = min(trunk_reach[net]), max(trunk_reach[net])
        canvas.box("Metal4", x - half, low - half - TRUNK_EXTRA, x + half, high + half + TRUNK_EXTRA)
        canvas.label("Metal4", net, x, (low + high) // 2)

    # flat cell, lower left corner at the origin
    indices = [child.cell_index() for child in children]
    canvas.cell.flatten(False)
    layout.delete_cells(indices)
    outline = canvas.cell.bbox().enlarged(KEEPOUT, KEEPOUT)
    well = canvas.shapes("NWell")
    if not well.is_empty():
        outline += well.bbox().enlarged(WELL_KEEPOUT, WELL_KEEPOUT)
    canvas.box("prBoundary", outline.left, outline.bottom, outline.right, outline.top, "boundary")
    canvas.cell.transform(db.Trans(db.Vector(-outline.left, -outline.bottom)))

    circuit = Subckt(name, list(ports))
    for row in rows:
        for device in row:
            circuit.mos(device.name, device.model, device.drain, device.gate, device.source, device.body,
                        device.width, device.length, device.fingers)
    return Primitive(canvas.cell, circuit)
