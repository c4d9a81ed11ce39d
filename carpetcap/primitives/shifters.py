"""Level shifters from the 1.2 V logic into the two driver domains, and the cascode bias of the top one."""

from ..tech import SizeError
from .rows import Device, row_cell

LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"

# VBN that the top shifters hold their rows over (V); cc_vbn_bias makes VIN/2, 1.5 to 1.8 V
VBN_WINDOW = (1.35, 1.95)


def vbp_window(vin):
    """VBP that the top shifters hold their rows over (V): the floor reference VIN - 3.0 V, -0.25 V to +0.2 V."""
    return max(0.0, vin - 3.25), vin - 2.8


def vbp_nominal(vin):
    return max(0.0, vin - 3.0)


SAFE_SIDES = ("low", "high")

# (width, length, fingers) in um
TOP = {
    "inverter_n": (0.5, 0.13, 1), "inverter_p": (1.0, 0.25, 1),
    "pull_down": (3.0, 0.13, 2), "cascode_n": (6.0, 0.45, 2), "cascode_p": (6.0, 0.4, 2), "latch": (4.0, 0.4, 2),
    "stage_n": (3.0, 0.45, 2), "stage_p": (1.0, 0.4, 1),
    "out_n": (2.0, 0.45, 2), "out_p": (8.0, 0.4, 4), "force_n": (1.0, 0.45, 1), "force_p": (2.0, 0.4, 2),
    "flip_n": (0.4, 0.45, 1), "flip_p": (0.4, 0.4, 1),
}

BOTTOM = {
    "inverter_n": (0.36, 0.13, 1), "inverter_p": (0.5, 0.25, 1),
    "pull_down": (1.5, 0.13, 2), "cascode_n": (8.0, 0.45, 4), "latch": (1.2, 0.4, 1),
    "stage_n": (1.2, 0.45, 1), "stage_p": (0.8, 0.4, 1), "out_n": (3.0, 0.45, 2), "out_p": (6.0, 0.4, 2),
}

BIAS = {"stack": (0.355, 20.0, 1), "stack_count": 12, "decap_n": (10.0, 6.0, 4), "decap_p": (10.0, 6.0, 4),
        "decaps": 2, "per_row": 6}


def sized(sizes, defaults, name):
    chosen = dict(defaults)
    for key, value in (sizes or {}).items():
        if key not in defaults:
            raise SizeError(f"{name}: no device group named {key!r}")
        chosen[key] = value
    return chosen


def level_shifter(layout, safe="low", sizes=None, name=None):
    """Top-domain shifter: IN at VDDL level to OUT between VTF and VIN; FORCE (at VIN) puts OUT on its safe side.

    The PMOS cascodes hold their gates on VBP, the floor reference (VIN - 3.0 V), rather than on VTF. With
    VIN - VTF at 1.5 V a gate on VTF leaves the latch a threshold short of its low rail, and it no longer
    flips in time (see doc/level_shifters.md)."""
    if safe not in SAFE_SIDES:
        raise SizeError(f"safe: {safe!r} is not one of {', '.join(SAFE_SIDES)}")
    size = sized(sizes, TOP, "sizes")
    name = name or ("cc_level_shifter" if safe == "low" else "cc_level_shifter_safe_high")

    def device(label, model, drain, gate, source, body, group):
        width, length, fingers = size[group]
        return Device(label, model, drain, gate, source, body, width, length, fingers)

    lower = [
        device("MNI", LV_N, "INB", "IN", "VSS", "VSS", "inverter_n"),
        device("MN1", LV_N, "N1", "IN", "VSS", "VSS", "pull_down"),
        device("MN2", LV_N, "N2", "INB", "VSS", "VSS", "pull_down"),
        device("MC1", HV_N, "D1", "VBN", "N1", "VSS", "cascode_n"),
        device("MC2", HV_N, "D2", "VBN", "N2", "VSS", "cascode_n"),
        device("MYN", HV_N, "Y", "A2", "VTF", "VSS", "stage_n"),
    ]
    upper = [
        device("MPI", LV_P, "INB", "IN", "VDDL", "VDDL", "inverter_p"),
        device("MQ1", HV_P, "D1", "VBP", "A1", "A1", "cascode_p"),
        device("MQ2", HV_P, "D2", "VBP", "A2", "A2", "cascode_p"),
        device("MP1", HV_P, "A1", "A2", "VIN", "VIN", "latch"),
        device("MP2", HV_P, "A2", "A1", "VIN", "VIN", "latch"),
        device("MYP", HV_P, "Y", "A2", "VIN", "VIN", "stage_p"),
    ]
    if safe == "low":
        # OUT = NOR(Y, FORCE)
        lower += [device("MON", HV_N, "OUT", "Y", "VTF", "VSS", "out_n"),
                  device("MOF", HV_N, "OUT", "FORCE", "VTF", "VSS", "force_n")]
        upper += [device("MOG", HV_P, "P", "FORCE", "VIN", "VIN", "out_p"),
                  device("MOP", HV_P, "OUT", "Y", "P", "VIN", "out_p")]
    else:
        # OUT = NAND(Y, not FORCE)
        lower += [device("MFN", HV_N, "FB", "FORCE", "VTF", "VSS", "flip_n"),
                  device("MON", HV_N, "OUT", "Y", "M", "VSS", "out_n"),
                  device("MOF", HV_N, "M", "FB", "VTF", "VSS", "out_n")]
        upper += [device("MFP", HV_P, "FB", "FORCE", "VIN", "VIN", "flip_p"),
                  device("MOP", HV_P, "OUT", "Y", "VIN", "VIN", "out_p"),
                  device("MOG", HV_P, "OUT", "FB", "VIN", "VIN", "force_p")]
    ports = ["IN", "FORCE", "OUT", "VIN", "VTF", "VBN", "VBP", "VDDL", "VSS"]
    return row_cell(layout, name, ports, [lower, upper])


def level_shifter_bottom(layout, sizes=None, name="cc_level_shifter_bottom"):
    """Bottom-domain shifter: IN at VDDL level to OUT between VSS and VOUT.

    The first inverter after the latch is skewed towards its NMOS, so that it answers the slow rising latch node
    early, and a copy of it loads the other latch node."""
    size = sized(sizes, BOTTOM, "sizes")

    def device(label, model, drain, gate, source, body, group):
        width, length, fingers = size[group]
        return Device(label, model, drain, gate, source, body, width, length, fingers)

    lower = [
        device("MNI", LV_N, "INB", "IN", "VSS", "VSS", "inverter_n"),
        device("MN1", LV_N, "N1", "IN", "VSS", "VSS", "pull_down"),
        device("MN2", LV_N, "N2", "INB", "VSS", "VSS", "pull_down"),
        device("MC1", HV_N, "A1", "VDDL", "N1", "VSS", "cascode_n"),
        device("MC2", HV_N, "A2", "VDDL", "N2", "VSS", "cascode_n"),
        device("MND", HV_N, "B1", "A1", "VSS", "VSS", "stage_n"),
        device("MNB", HV_N, "B2", "A2", "VSS", "VSS", "stage_n"),
        device("MNO", HV_N, "OUT", "B2", "VSS", "VSS", "out_n"),
    ]
    upper = [
        device("MPI", LV_P, "INB", "IN", "VDDL", "VDDL", "inverter_p"),
        device("MP1", HV_P, "A1", "A2", "VOUT", "VOUT", "latch"),
        device("MP2", HV_P, "A2", "A1", "VOUT", "VOUT", "latch"),
        device("MPD", HV_P, "B1", "A1", "VOUT", "VOUT", "stage_p"),
        device("MPB", HV_P, "B2", "A2", "VOUT", "VOUT", "stage_p"),
        device("MPO", HV_P, "OUT", "B2", "VOUT", "VOUT", "out_p"),
    ]
    return row_cell(layout, name, ["IN", "OUT", "VOUT", "VDDL", "VSS"], [lower, upper])


def vbn_bias(layout, sizes=None, name="cc_vbn_bias"):
    """VBN = VIN/2 from two equal long PMOS diodes in series, each in a well on its own source, with MOS decap to
    both rails so that VBN follows VIN/2 on a ramp faster than the stack current alone could move it."""
    size = sized(sizes, BIAS, "sizes")
    for key in ("stack_count", "decaps", "per_row"):
        count = size[key]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizeError(f"{key}: {count!r} is not a whole number of at least 1")
    count = size["stack_count"]
    width, length, fingers = size["stack"]

    # upper diode: VIN down to VBN, gates on VBN; lower diode: VBN down to VSS, gates on VSS
    upper_nodes = ["VIN"] + [f"U{index}" for index in range(1, count)] + ["VBN"]
    lower_nodes = ["VBN"] + [f"L{index}" for index in range(1, count)] + ["VSS"]
    upper = [Device(f"MU{index + 1}", HV_P, upper_nodes[index + 1], "VBN", upper_nodes[index], "VIN",
                    width, length, fingers) for index in range(count)]
    lower = [Device(f"ML{index + 1}", HV_P, lower_nodes[index + 1], "VSS", lower_nodes[index], "VBN",
                    width, length, fingers) for index in range(count)]
    decap_n = [Device(f"MCN{index + 1}", HV_N, "VSS", "VBN", "VSS", "VSS", *size["decap_n"])
               for index in range(size["decaps"])]
    decap_p = [Device(f"MCP{index + 1}", HV_P, "VIN", "VBN", "VIN", "VIN", *size["decap_p"])
               for index in range(size["decaps"])]
    step = size["per_row"]
    rows = [decap_n] + [chain[start:start + step] for chain in (lower, upper) for start in range(0, count, step)]
    return row_cell(layout, name, ["VIN", "VBN", "VSS"], rows + [decap_p])
