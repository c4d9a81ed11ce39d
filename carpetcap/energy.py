"""Energy per transition by hand: the charge into each node of a cell at its measured swing.

The capacitance of a node is its extracted wiring, the gates on it and the junctions of the drains and sources on
it, from the figures of the SG13G2 process specification (sections 2.2 to 2.5)."""

import re

from .measure import NUMBER, MeasureError
from .waves import charge, subckt

EPSILON_OX = 3.45e-11  # F/m

# gate oxide (nm), Miller capacitance per side (fF/um) and junction capacitance (fF/um2), typical
OXIDE_NM = {"sg13_lv_nmos": 2.45, "sg13_lv_pmos": 2.65, "sg13_hv_nmos": 7.3, "sg13_hv_pmos": 7.5}
MILLER = {"sg13_lv_nmos": 0.36, "sg13_lv_pmos": 0.35, "sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.35}
JUNCTION = {"sg13_lv_nmos": 0.95, "sg13_lv_pmos": 0.85, "sg13_hv_nmos": 0.80, "sg13_hv_pmos": 0.80}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(rf"^({NUMBER})([fpnum]?)$", re.I)


def number(text):
    match = VALUE.match(text.strip())
    if not match:
        raise MeasureError(f"energy: can't read the value {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def gate_farad_per_um2(model):
    return EPSILON_OX / (OXIDE_NM[model] * 1e-9) * 1e-12


def node_capacitance(netlist, cell):
    """{net: farad} of one subcircuit: wiring capacitors, gate area and overlap, and drain and source junctions."""
    lines = [line.split() for line in subckt(netlist, cell)[1]]
    total = {}

    def add(net, farad):
        total[net] = total.get(net, 0.0) + farad

    devices = 0
    for words in lines:
        kind = words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            farad = number(words[3])
            add(words[1], farad)
            add(words[2], farad)
        elif kind == "x" and len(words) >= 6 and words[5] in OXIDE_NM:
            model = words[5]
            drain, gate, source = words[1], words[2], words[3]
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                width = number(values["w"]) * 1e6
                length = number(values["l"]) * 1e6
            except KeyError as missing:
                raise MeasureError(f"energy: device {words[0]} has no {missing.args[0]}") from None
            fingers = int(number(values.get("ng", "1")))
            add(gate, gate_farad_per_um2(model) * width * length + 2 * MILLER[model] * width * 1e-15)
            for net, key in ((drain, "ad"), (source, "as")):
                if key in values:
                    area = number(values[key]) * 1e12
                else:
                    area = width * 0.34 * (fingers + 1) / 2
                add(net, JUNCTION[model] * area * 1e-15)
            devices += 1
    if not devices:
        raise MeasureError(f"energy: {cell} holds no MOS device")
    return total


def per_transition(capacitance, swings, volts):
    """Energy (J) drawn from one rail per output transition: the charge into the given nodes at their swing, over
    a rise and a fall, times the rail voltage."""
    missing = [net for net in swings if net not in capacitance]
    if missing:
        raise MeasureError(f"energy: no capacitance for node {missing[0]}")
    charge = sum(capacitance[net] * swing for net, swing in swings.items())
    return charge * volts / 2


def ratio(simulated, hand):
    if not hand > 0:
        raise MeasureError(f"energy: a hand figure of {hand} J can't be compared")
    return simulated / hand


def total(figures, prefix, rails):
    """The sum of the energy figures PREFIXRAIL_fj of the given rails, each signed as printed. A missing or
    non-finite rail figure fails."""
    values = []
    for rail in rails:
        key = f"{prefix}{rail}_fj"
        if key not in figures:
            raise MeasureError(f"energy: no figure {key}")
        value = figures[key]
        if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"energy: {key} = {value!r} is not a number")
        values.append(float(value))
    if not values:
        raise MeasureError("energy: no rail to add up")
    return sum(values)


def rail(time, current, start, end, volts):
    """Energy (J) per transition drawn from a supply over one whole period [start, end): the charge that leaves the
    source (ngspice's current into its plus terminal, so negative while it delivers) times its voltage, over the
    period's two transitions. Negative where the rail takes charge back."""
    return -charge(time, current, start, end) * volts / 2


def input_drive(time, current, rising, falling, volts):
    """Energy (J) per transition that a logic driver draws from its supply for an input that it holds high from
    'rising' to 'falling': the net charge that leaves the source driving the input in that time (ngspice's current
    into its plus terminal, negative while it charges the input) times the driver's supply, over a rise and a fall.
    While the input is low its driver's NMOS carries every current to ground, which costs the supply nothing."""
    return -charge(time, current, rising, falling) * volts / 2
