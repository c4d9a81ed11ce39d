"""Drawing on klayout.db in whole nanometres, with the kit's layers by name."""

import klayout.db as db

from . import tech


class Canvas:
    """One cell of a layout. Coordinates are integers in nm (the layout's dbu is 1 nm)."""

    def __init__(self, layout, name):
        if layout.dbu != 0.001:
            raise ValueError("layout: carpetcap draws with a database unit of 1 nm")
        if layout.has_cell(name):
            raise ValueError(f"layout: the cell {name} exists already")
        self.layout = layout
        self.cell = layout.create_cell(name)

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*tech.layer(name, purpose))

    def box(self, name, left, bottom, right, top, purpose="drawing"):
        if right <= left or top <= bottom:
            raise ValueError(f"layout: empty {name} box ({left}, {bottom}, {right}, {top}) in {self.cell.name}")
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index(name, purpose)).insert(shape)
        return shape

    def region(self, name, region, purpose="drawing"):
        self.cell.shapes(self.index(name, purpose)).insert(region)

    def label(self, name, text, x, y):
        """A net label on a metal, as the kit's text purpose."""
        self.cell.shapes(self.index(name, "text")).insert(db.Text(text, x, y))

    def pin(self, name, text, left, bottom, right, top):
        """A labelled pin shape over metal that is drawn already."""
        self.box(name, left, bottom, right, top, "pin")
        self.label(name, text, (left + right) // 2, (bottom + top) // 2)

    def place(self, child, x=0, y=0, mirror_x=False, rotation=0):
        transform = db.Trans(rotation, mirror_x, db.Vector(x, y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), transform))

    def shapes(self, name, purpose="drawing"):
        return db.Region(self.cell.begin_shapes_rec(self.index(name, purpose)))


def cuts(left, bottom, right, top, size, space, enclosure):
    """Centred square cuts of the given size and space inside a box, each at least enclosure from its edge.

    Returns a list of (left, bottom, right, top). An empty list means the box holds no cut."""
    def along(low, high):
        room = high - low - 2 * enclosure
        if room < size:
            return []
        count = (room + space) // (size + space)
        used = count * size + (count - 1) * space
        start = low + enclosure + (room - used) // 2
        start -= start % tech.GRID_NM
        return [start + n * (size + space) for n in range(count)]
    return [(x, y, x + size, y + size) for y in along(bottom, top) for x in along(left, right)]


def region(cell, name, purpose="drawing"):
    """Every shape of a kit layer in a cell and below it, merged; empty where the layout lacks the layer."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
