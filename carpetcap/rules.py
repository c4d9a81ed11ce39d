"""Layout checks of our own that the kit's decks and LVS cannot make."""

import klayout.db as db

from . import tech
from .draw import region

RING_REACH_UM = 1.0  # drawn rings carry a contact every 0.36 um, so a longer bare stretch is a fault


class RuleInputError(ValueError):
    """A layout that the check cannot judge: a missing cell or layer."""


def check_ring(layout, cell_name, kind, net, reach_um=RING_REACH_UM):
    """Problems with a guard ring, as a list of sentences; an empty list means the ring holds.

    The tie diffusion must be one closed loop, its Metal1 one closed loop over it, every point of the
    diffusion within reach_um of a contact, and the net's label on that Metal1."""
    if kind not in ("p", "n"):
        raise RuleInputError(f"kind: {kind!r} is neither 'p' nor 'n'")
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleInputError(f"cell: {cell_name} is not in the layout")
    activ = region(cell, "Activ")
    if activ.is_empty():
        raise RuleInputError(f"cell: {cell_name} has no Activ")
    implant = region(cell, "pSD") if kind == "p" else region(cell, "NWell")
    tie = activ & implant
    tie -= region(cell, "NWell") if kind == "p" else region(cell, "pSD")
    problems = []

    loops = list(tie.merged().each())
    if len(loops) != 1 or loops[0].holes() != 1:
        problems.append(f"the tie diffusion is {len(loops)} piece(s), not one closed loop")
    metal = region(cell, "Metal1")
    metal_loops = [polygon for polygon in metal.each() if not (db.Region(polygon) & tie).is_empty()]
    if len(metal_loops) != 1 or metal_loops[0].holes() != 1:
        problems.append("the Metal1 over the ties is not one closed loop")
    elif not (tie - db.Region(metal_loops[0])).is_empty():
        problems.append("the Metal1 loop leaves tie diffusion uncovered")

    contacts = region(cell, "Cont") & tie
    bare = tie - contacts.sized(tech.nm(reach_um))
    if not bare.is_empty():
        box = bare.bbox()
        problems.append(f"the ring has {bare.area() / 1e6:.3g} um2 further than {reach_um} um from a contact, "
                        f"within ({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g})")

    labels = [text for text in db.Texts(cell.shapes(layout.layer(*tech.layer("Metal1", "text")))).each()
              if text.string == net]
    if not labels:
        problems.append(f"no {net} label on Metal1")
    elif metal_loops and not any(metal_loops[0].inside(text.position()) for text in labels):
        problems.append(f"the {net} label is not on the ring's Metal1")
    return problems
