"""Level shifters from the 1.2 V logic into the two driver domains, and the cascode bias of the top one."""

from ..tech import SizeError
from .rows import Device, row_cell

LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"

# VBN that the top shifters hold their rows over (V); cc_vbn_bias makes VIN/2, 1.5 to 1.8 V
VBN_WINDOW = (1.4, 1.9)


def vbn_nominal(vin):
    """VBN as cc_vbn_bias makes it."""
    return vin / 2


def vbp_window(vin):
    """VBP that the top shifters hold their rows over (V): the floor reference VIN - 3.0 V, -0.1 V to +0.2 V.

    The low end leaves 0.2 V for the latch node that the switching kicks below VBP, under the 3.3 V of the latch
    and output devices."""
    return max(0.0, vin - 3.1), vin - 2.8


def vbp_nominal(vin):
    return max(0.0, vin - 3.0)


SAFE_SIDES = ("low", "high")

# (width, length, fingers) in um
TOP = {
    "inverter_n": (1.0, 0.13, 1), "inverter_p": (2.0, 0.25, 1), "pull_down": (4.0, 0.13, 2),
    "cascode_n": (6.0, 0.45, 2), "cascode_p": (8.0, 0.4, 2), "latch": (0.5, 0.4, 1),
    "assist": (10.0, 0.4, 2), "enable": (16.0, 0.4, 4),
    "timing_n": (1.0, 0.45, 1), "timing_p": (1.0, 0.4, 1), "delay_n": (2.0, 0.45, 1), "delay_p": (2.0, 0.4, 1),
    "out_up": (6.0, 0.4, 2), "out_down_p": (8.0, 0.4, 2), "out_down_n": (2.0, 0.45, 1), "force_n": (2.0, 0.45, 1),
    "keeper": (1.0, 0.45, 1), "mid_up": (10.0, 0.4, 2), "mid_down_p": (12.0, 0.4, 4), "mid_down_n": (2.0, 0.45, 1),
    "final_n": (14.0, 0.45, 4), "final_p": (16.0, 0.4, 4),
}

BOTTOM = {
    "inverter_n": (0.5, 0.13, 1), "inverter_p": (1.0, 0.25, 1),
    "pull_down": (8.0, 0.45, 4), "latch": (2.2, 0.4, 1),
    "stage_n": (2.6, 0.45, 2), "stage_p": (2.6, 0.4, 2), "out_n": (3.0, 0.45, 2), "out_p": (5.0, 0.4, 2),
}

BIAS = {"stack": (0.355, 20.0, 1), "stack_count": 12, "decap_n": (10.0, 6.0, 4), "decap_p": (10.0, 6.0, 4),
        "decaps": 6, "per_row": 6}


def maker(size):
    """A device of one size group: device(label, model, drain, gate, source, body, group)."""
    def device(label, model, drain, gate, source, body, group):
        width, length, fingers = size[group]
        return Device(label, model, drain, gate, source, body, width, length, fingers)
    return device


def sized(sizes, defaults, name):
    chosen = dict(defaults)
    for key, value in (sizes or {}).items():
        if key not in defaults:
            raise SizeError(f"{name}: no device group named {key!r}")
        chosen[key] = value
    return chosen


def level_shifter(layout, safe="low", sizes=None, name=None):
    """Top-domain shifter: IN at VDDL level to OUT between VTF and VIN; FORCE (at VIN) puts OUT on its safe side.

    Each input phase pulls one latch node down through lv pull-downs, an hv NMOS cascode on VBN and an hv PMOS
    cascode on VBP, the floor reference (VIN - 3.0 V). With the PMOS cascodes on VTF, as first planned, the latch
    node stops a threshold above VTF and the latch no longer flips in time at 1.5 V of swing (doc/level_shifters.md).

    The cross-coupled latch is small, so that the pull-downs win easily. The node that has to rise is pulled up by
    a strong assist device, enabled only while that node's own delayed copy is still low, so that the assist never
    fights the next pull-down. The enable device sits next to the latch node, because the assist's gate swings
    3 V and would otherwise kick the floating low node below VBP. The output stage is driven from both latch nodes, each through PMOS devices that
    turn on as a latch node falls, and an NMOS completes the low level."""
    if safe not in SAFE_SIDES:
        raise SizeError(f"safe: {safe!r} is not one of {', '.join(SAFE_SIDES)}")
    size = sized(sizes, TOP, "sizes")
    name = name or ("cc_level_shifter" if safe == "low" else "cc_level_shifter_safe_high")
    device = maker(size)

    # input phases, and pull-downs stacked in pairs, because a single lv device leaks several nanoamperes per
    # micrometre at ff and 125 C and a stack of two about a quarter of that
    lower = [
        device("MNI", LV_N, "INB", "IN", "VSS", "VSS", "inverter_n"),
        device("MNJ", LV_N, "INBB", "INB", "VSS", "VSS", "inverter_n"),
        device("MN1", LV_N, "N1", "INBB", "M1", "VSS", "pull_down"),
        device("MM1", LV_N, "M1", "INBB", "VSS", "VSS", "pull_down"),
        device("MN2", LV_N, "N2", "INB", "M2", "VSS", "pull_down"),
        device("MM2", LV_N, "M2", "INB", "VSS", "VSS", "pull_down"),
        device("MC1", HV_N, "D1", "VBN", "N1", "VSS", "cascode_n"),
        device("MC2", HV_N, "D2", "VBN", "N2", "VSS", "cascode_n"),
        device("MWN", HV_N, "W", "A1", "VTF", "VSS", "timing_n"),
        device("MXN", HV_N, "X", "W", "VTF", "VSS", "delay_n"),
        device("MYN", HV_N, "Y", "A2", "VTF", "VSS", "timing_n"),
        device("MZN", HV_N, "Z", "Y", "VTF", "VSS", "delay_n"),
    ]
    upper = [
        device("MPI", LV_P, "INB", "IN", "VDDL", "VDDL", "inverter_p"),
        device("MPJ", LV_P, "INBB", "INB", "VDDL", "VDDL", "inverter_p"),
        device("MQ1", HV_P, "D1", "VBP", "A1", "A1", "cascode_p"),
        device("MQ2", HV_P, "D2", "VBP", "A2", "A2", "cascode_p"),
    ]
    top = [
        device("MP1", HV_P, "A1", "A2", "VIN", "VIN", "latch"),
        device("MP2", HV_P, "A2", "A1", "VIN", "VIN", "latch"),
        device("MB1", HV_P, "S1", "A2", "VIN", "VIN", "assist"),
        device("MS1", HV_P, "A1", "X", "S1", "VIN", "enable"),
        device("MB2", HV_P, "S2", "A1", "VIN", "VIN", "assist"),
        device("MS2", HV_P, "A2", "Z", "S2", "VIN", "enable"),
        device("MWP", HV_P, "W", "A1", "VIN", "VIN", "timing_p"),
        device("MXP", HV_P, "X", "W", "VIN", "VIN", "delay_p"),
        device("MYP", HV_P, "Y", "A2", "VIN", "VIN", "timing_p"),
        device("MZP", HV_P, "Z", "Y", "VIN", "VIN", "delay_p"),
    ]

    # output stage: K follows IN for the safe-low cell and is OUT itself; the safe-high cell drives K the other
    # way round and inverts it once more
    if safe == "low":
        node, up_gate, down_gate, down_enable, prefix = "OUT", "A1", "A2", "Y", "out"
    else:
        node, up_gate, down_gate, down_enable, prefix = "K", "A2", "A1", "W", "mid"

    # FORCE also holds the latch on its safe side, because without VDDL neither pull-down runs and the low node
    # would float to the middle and draw current through the inverters it drives. The keeper pulls to VTF, so it
    # meets the pull-down only while VOUT is still above the floor, and that current discharges VOUT.
    lower.append(device("MK", HV_N, down_gate, "FORCE", "VTF", "VSS", "keeper"))
    lower += [device("MON", HV_N, node, down_enable, "VTF", "VSS", f"{prefix}_down_n"),
              device("MOF", HV_N, node, "FORCE", "VTF", "VSS", "force_n")]
    top += [device("MOG", HV_P, "P", "FORCE", "VIN", "VIN", f"{prefix}_up"),
            device("MOU", HV_P, node, up_gate, "P", "VIN", f"{prefix}_up"),
            device("MOD", HV_P, "VTF", down_gate, node, "VIN", f"{prefix}_down_p")]
    if safe == "high":
        lower.append(device("MFN", HV_N, "OUT", "K", "VTF", "VSS", "final_n"))
        top.append(device("MFP", HV_P, "OUT", "K", "VIN", "VIN", "final_p"))
    ports = ["IN", "FORCE", "OUT", "VIN", "VTF", "VBN", "VBP", "VDDL", "VSS"]
    return row_cell(layout, name, ports, [lower, upper, top])


def level_shifter_bottom(layout, sizes=None, name="cc_level_shifter_bottom"):
    """Bottom-domain shifter: IN at VDDL level to OUT between VSS and VOUT.

    The first inverter after the latch is skewed towards its NMOS, so that it answers the slow rising latch node
    early, and a copy of it loads the other latch node."""
    size = sized(sizes, BOTTOM, "sizes")
    device = maker(size)

    lower = [
        device("MNI", LV_N, "INB", "IN", "VSS", "VSS", "inverter_n"),
        device("MN1", HV_N, "A1", "IN", "VSS", "VSS", "pull_down"),
        device("MN2", HV_N, "A2", "INB", "VSS", "VSS", "pull_down"),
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
