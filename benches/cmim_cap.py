#!/usr/bin/env python3
"""Capacitance of cc_cmim_unit from TOP to BOT, against the process specification at the corner's cap setting."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

# signoff starts the bench from the project root with benches/ on sys.path, so the package is found from here
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carpetcap import measure  # noqa: E402
from carpetcap.draw import new_layout  # noqa: E402
from carpetcap.primitives import SIGNED_OFF  # noqa: E402

CELL = "cc_cmim_unit"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

# SG13G2 process specification, section 2.12 (CMIMA typical, CMIMP)
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.040

# cornerCAP.lib scales the area term only
AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

HERTZ = 1e6
VOLTS = 1.0

DECK = """\
* {cell} at {hertz:g} Hz, TOP driven and BOT held
.include "{header}"
.include "{netlist}"
Xunit top bot {cell}
Vtop top 0 dc 0 ac {volts:g}
Vbot bot 0 dc 0
.control
set num_threads=1
ac lin 1 {hertz:g} {hertz:g}
let top_current = mag(i(vtop))
print top_current
.endc
.end
"""


def unit_size(text):
    """(w, l) in um of the one cap_cmim in a subcircuit's text."""
    found = re.findall(r"(?im)^x\S*\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{CELL}: expected one cap_cmim with w and l in um, found {len(found)}")
    return tuple(map(float, found[0]))


def corner_cap(limits_text, corner):
    corners = [entry for entry in tomllib.loads(limits_text).get("corner", []) if entry.get("name") == corner]
    if len(corners) != 1:
        raise measure.MeasureError(f"corner {corner!r}: {len(corners)} entries in the limits")
    cap = corners[0].get("cap", "typ")
    if cap not in AREA_SCALE:
        raise measure.MeasureError(f"corner {corner}: no area scale for cap {cap!r}")
    return cap


def hand_pf(width, length, cap):
    area = width * length * AREA_FF_PER_UM2 * AREA_SCALE[cap]
    perimeter = 2 * (width + length) * PERIMETER_FF_PER_UM
    return (area + perimeter) / 1000


def measured_pf(header, netlist, folder):
    deck = Path(folder) / "cmim_cap.sp"
    deck.write_text(DECK.format(cell=CELL, header=header, netlist=netlist, hertz=HERTZ, volts=VOLTS))
    text = measure.run_ngspice(deck, Path(folder) / "cmim_cap.log")
    current = measure.figure(text, "top_current")
    if current <= 0:
        raise measure.MeasureError(f"top_current = {current}: no capacitance between TOP and BOT")
    return current / (2 * math.pi * HERTZ * VOLTS) * 1e12


def main():
    try:
        corner, header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("CORNER", "HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        print(f"cmim_cap: {missing.args[0]} is not set; run the bench from signoff", file=sys.stderr)
        return 2
    try:
        cap = corner_cap(LIMITS.read_text(), corner)
        if os.environ.get("SIGNOFF_CAP", cap) != cap:
            raise measure.MeasureError(f"corner {corner}: signoff runs cap {os.environ['SIGNOFF_CAP']}, the limits say {cap}")
        width, length = unit_size(SIGNED_OFF[CELL](new_layout()).subckt.text())
        expected = hand_pf(width, length, cap)
        found = measured_pf(header, netlist, folder)
        error = measure.deviation_pct(found, expected)
    except (measure.MeasureError, OSError, ValueError) as problem:
        print(f"cmim_cap: {problem}", file=sys.stderr)
        return 1
    print(f"hand_pf = {expected:.6g}")
    print(f"cap_pf = {found:.6g}")
    print(f"cap_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
