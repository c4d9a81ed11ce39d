"""Layer table and layout rules of ihp-sg13g2."""

import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_NM = 5


class KitError(ValueError):
    """A process kit other than the one carpetcap draws for."""


class SizeError(ValueError):
    """A size that the kit's rules or the primitive cannot take. The message names the parameter."""


def check_kit(kit):
    if kit != KIT:
        raise KitError(f"kit: carpetcap draws for {KIT} only, not {kit!r}")


def kit_root(kit=KIT):
    check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("kit: PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit: {path} does not exist")
    return path


def layer_file(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """{"Metal1.drawing": (8, 0), ...} from the kit's KLayout layer properties."""
    path = layer_file(kit)
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].strip().split("/")
        table[name.strip()] = (int(number), int(datatype))
    if "Metal1.drawing" not in table:
        raise KitError(f"kit: no Metal1 in {path}")
    return table


def layer(name, purpose="drawing", kit=KIT):
    key = f"{name}.{purpose}"
    table = layers(kit)
    if key not in table:
        raise KitError(f"kit: the layer {key} is not in {layer_file(kit)}")
    return table[key]


# Rule values in um, from "SG13G2 Layout Rules" (rev. 0.4), by the rule's own name.
RULES = {
    "NW.a": 0.62, "NW.b": 0.62, "NW.b1": 1.80, "NW.c1": 0.62, "NW.d1": 0.62, "NW.e1": 0.62, "NW.f1": 0.62,
    "Act.a": 0.15, "Act.b": 0.21, "Act.c": 0.23,
    "TGO.a": 0.27, "TGO.b": 0.27, "TGO.c": 0.34, "TGO.d": 0.34, "TGO.e": 0.86, "TGO.f": 0.86,
    "Gat.a": 0.13, "Gat.a3": 0.45, "Gat.a4": 0.40, "Gat.b": 0.18, "Gat.b1": 0.25, "Gat.c": 0.18, "Gat.d": 0.07,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.d1": 0.03,
    "pSD.i1": 0.40, "pSD.j1": 0.40,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.b1": 0.20, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11,
    "Cnt.g1": 0.09, "Cnt.g2": 0.09,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.e": 0.22, "M1.f": 0.60,
    "Mn.a": 0.20, "Mn.b": 0.21, "Mn.c1": 0.05, "Mn.e": 0.24, "Mn.f": 0.60,
    "V1.a": 0.19, "V1.b": 0.22, "V1.b1": 0.29, "V1.c1": 0.05,
    "Vn.a": 0.19, "Vn.b": 0.22, "Vn.b1": 0.29, "Vn.c1": 0.05,
    "TV1.a": 0.42, "TV1.b": 0.42, "TV1.c": 0.10, "TV1.d": 0.42,
    "TM1.a": 1.64, "TM1.b": 1.64,
    "MIM.a": 1.14, "MIM.b": 0.60, "MIM.c": 0.60, "MIM.d": 0.36, "MIM.e": 0.60, "MIM.f": 1.30, "MIM.g": 5625.0,
    "LU.b": 20.0, "LU.d1": 6.0,
    "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "NW.f": 0.24,
    "V1.c": 0.01, "V1.c1": 0.05, "Mn.c": 0.005, "Mn.c1": 0.05,
    "LU.a": 20.0, "M1.d": 0.09,
}

# Shortest channel of each device, from rules Gat.a, Gat.a3 and Gat.a4
MIN_LENGTH = {"sg13_lv_nmos": RULES["Gat.a"], "sg13_lv_pmos": RULES["Gat.a"],
              "sg13_hv_nmos": RULES["Gat.a3"], "sg13_hv_pmos": RULES["Gat.a4"]}
MIN_WIDTH = 0.15  # Act.a, the narrowest finger


def nm(microns):
    """Microns to whole nanometres."""
    return int(round(microns * 1000))


def on_grid(microns):
    return nm(microns) % GRID_NM == 0


def snap_up(microns):
    value = nm(microns)
    return -(-value // GRID_NM) * GRID_NM
