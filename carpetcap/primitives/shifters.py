"""Level shifters from the 1.2 V logic into the two driver domains, and the cascode bias of the top one."""

from ..tech import SizeError
from .rows import Device, row_cell

LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"

# VBN that the top shifters hold their rows over (V); cc_vbn_bias makes two thirds of VIN, 2.0 to 2.4 V
VBN_WINDOW = (1.85, 2.55)


def vbn_nominal(vin):
    """VBN as cc_vbn_bias makes it."""
    return 2 * vin / 3


def vbp_window(vin):
    """VBP that the top shifters hold their rows over (V): the floor reference VIN - 3.0 V, -0.1 V to +0.2 V.

    The low end leaves 0.2 V for the latch node that the switching kicks below VBP, under the 3.3 V of the latch
    and output devices."""
    return max(0.0, vin - 3.1), vin - 2.8


# FORCE released sits between VBP and this much above it; higher, the keeper conducts from VTF into the latch node
# below it (VTF current at ff and 125 C: 1.4 nA with FORCE on VBP, up to 5 nA at 0.4 V above, 37 nA at 0.6 V)
FORCE_ABOVE_VBP = 0.3


def vbp_nominal(vin):
    return max(0.0, vin - 3.0)


def idle_levels(vin, vtf, vbn, vbp, vddl):
    """The nodes of a top shifter whose input has been low for long, as operating-point hints for benches: the
    second pull-down holds A2 low, and the latch has no other pull that decides it."""
    return {"INB": vddl, "N1": vbn - 0.6, "D1": vin, "A1": vin, "N2": 0.0, "D2": 0.0, "A2": vbp + 0.3, "W": vtf,
            "X": vin, "Y": vin, "Z": vtf, "S1": vin, "S2": vin, "P": vin, "K": vin, "OUT": vtf}


SAFE_SIDES = ("low", "high")

# (width, length, fingers) in um
TOP = {
    "inverter_n": (8.0, 0.45, 2), "inverter_p": (24.0, 0.4, 2), "pull_down": (20.0, 0.45, 8),
    "cascode_n": (8.0, 0.45, 4), "cascode_p": (8.0, 0.4, 2), "latch": (0.5, 0.4, 1),
    "assist": (14.0, 0.4, 2), "enable": (20.0, 0.4, 4),
    "timing_n": (1.0, 0.45, 1), "timing_p": (1.0, 0.4, 1), "delay_n": (2.0, 0.45, 1), "delay_p": (2.0, 0.4, 1),
    "force_n": (2.0, 0.45, 1), "keeper": (1.0, 0.45, 1),
    # safe-high cell: K stage with FORCE in its pull-up, final inverter
    "mid_up": (10.0, 0.4, 2), "mid_down_p": (12.0, 0.4, 4), "mid_down_n": (2.0, 0.45, 1),
    "final_n": (14.0, 0.45, 4), "final_p": (16.0, 0.4, 4),
    # safe-low cell: K stage, final inverter with FORCE in its pull-up
    "k_up": (10.0, 0.4, 2), "k_down_p": (12.0, 0.4, 4), "k_down_n": (4.0, 0.45, 1),
    "out_n": (14.0, 0.45, 4), "out_p": (20.0, 0.4, 5), "out_force_p": (20.0, 0.4, 5),
}

BOTTOM = {
    "inverter_n": (0.5, 0.13, 1), "inverter_p": (1.0, 0.25, 1),
    "pull_down": (8.0, 0.45, 4), "latch": (2.2, 0.4, 1),
    "stage_n": (3.4, 0.45, 2), "stage_p": (3.0, 0.4, 2), "out_n": (4.0, 0.45, 2), "out_p": (7.0, 0.4, 2),
}

# the decaps to VIN and to VSS stand in the ratio of VBN to VIN - VBN, so that a fast VIN step leaves VBN near
# two thirds of VIN, as the diodes hold it
BIAS = {"stack": (0.355, 20.0, 1), "stack_count": 12, "decap_n": (10.0, 6.0, 4), "decap_p": (10.0, 6.0, 4),
        "decaps_n": 5, "decaps_p": 14, "per_row": 6}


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

    FORCE is released at most FORCE_ABOVE_VBP above VBP, not at VTF. The keeper's source is VTF and the latch node
    it holds goes below VTF, so a keeper gated from VTF would conduct from VTF into the pull-down in every low
    half-period.

    Each input phase pulls one latch node down through an hv pull-down, an hv NMOS cascode on VBN and an hv PMOS
    cascode on VBP, the floor reference (VIN - 3.0 V). With the PMOS cascodes on VTF, as first planned, the latch
    node stops a threshold above VTF and the latch no longer flips in time at 1.5 V of swing (doc/level_shifters.md).

    The cross-coupled latch is small, so that the pull-downs win easily. The node that has to rise is pulled up by
    a strong assist device, enabled only while that node's own delayed copy is still low, so that the assist never
    fights the next pull-down. The enable device sits next to the latch node, because the assist's gate swings
    3 V and would otherwise kick the floating low node below VBP. The K stage is driven from both latch nodes, each
    through a PMOS that turns on as a latch node falls, and an NMOS completes the low level; a final inverter from
    K drives OUT."""
    if safe not in SAFE_SIDES:
        raise SizeError(f"safe: {safe!r} is not one of {', '.join(SAFE_SIDES)}")
    size = sized(sizes, TOP, "sizes")
    name = name or ("cc_level_shifter" if safe == "low" else "cc_level_shifter_safe_high")
    device = maker(size)

    # every device is hv: an lv device leaks about 7 nA/um at ff and 125 C, an hv one under 0.3 nA/um, and the
    # pull-downs take their gates straight from IN and from one inverter on VDDL
    lower = [
        device("MNI", HV_N, "INB", "IN", "VSS", "VSS", "inverter_n"),
        device("MN1", HV_N, "N1", "IN", "VSS", "VSS", "pull_down"),
        device("MN2", HV_N, "N2", "INB", "VSS", "VSS", "pull_down"),
        device("MC1", HV_N, "D1", "VBN", "N1", "VSS", "cascode_n"),
        device("MC2", HV_N, "D2", "VBN", "N2", "VSS", "cascode_n"),
        device("MWN", HV_N, "W", "A1", "VTF", "VSS", "timing_n"),
        device("MXN", HV_N, "X", "W", "VTF", "VSS", "delay_n"),
        device("MYN", HV_N, "Y", "A2", "VTF", "VSS", "timing_n"),
        device("MZN", HV_N, "Z", "Y", "VTF", "VSS", "delay_n"),
    ]
    upper = [
        device("MPI", HV_P, "INB", "IN", "VDDL", "VDDL", "inverter_p"),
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

    # output stage: a K stage driven from both latch nodes, each through a PMOS that turns on as its latch node
    # falls, and an NMOS that completes the low level, then a final inverter. The K stage's edge stretches while
    # both latch nodes are low; the final inverter gives OUT a clean edge. The safe-high cell forces K low; the
    # safe-low cell forces OUT low at the final inverter
    lower.append(device("MON", HV_N, "K", "W", "VTF", "VSS", "mid_down_n" if safe == "high" else "k_down_n"))
    if safe == "low":
        lower += [device("MK", HV_N, "A2", "FORCE", "VTF", "VSS", "keeper"),
                  device("MFN", HV_N, "OUT", "K", "VTF", "VSS", "out_n"),
                  device("MOF", HV_N, "OUT", "FORCE", "VTF", "VSS", "force_n")]
        top += [device("MOU", HV_P, "K", "A2", "VIN", "VIN", "k_up"),
                device("MOD", HV_P, "VTF", "A1", "K", "VIN", "k_down_p"),
                device("MFG", HV_P, "P", "FORCE", "VIN", "VIN", "out_force_p"),
                device("MFP", HV_P, "OUT", "K", "P", "VIN", "out_p")]
    else:
        lower += [device("MK", HV_N, "A1", "FORCE", "VTF", "VSS", "keeper"),
                  device("MOF", HV_N, "K", "FORCE", "VTF", "VSS", "force_n"),
                  device("MFN", HV_N, "OUT", "K", "VTF", "VSS", "final_n")]
        top += [device("MOG", HV_P, "P", "FORCE", "VIN", "VIN", "mid_up"),
                device("MOU", HV_P, "K", "A2", "P", "VIN", "mid_up"),
                device("MOD", HV_P, "VTF", "A1", "K", "VIN", "mid_down_p"),
                device("MFP", HV_P, "OUT", "K", "VIN", "VIN", "final_p")]
    ports = ["IN", "FORCE", "OUT", "VIN", "VTF", "VBN", "VBP", "VDDL", "VSS"]
    # the latch nodes swing opposite by 3 V; side by side they kick the floating low node below VBP
    return row_cell(layout, name, ports, [lower, upper, top], apart=[("A1", "A2")])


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
    """VBN = 2 VIN / 3 from three equal long PMOS diodes in series, each in a well on its own source, with MOS decap
    to both rails so that VBN follows VIN on a ramp faster than the stack current alone could move it."""
    size = sized(sizes, BIAS, "sizes")
    for key in ("stack_count", "decaps_n", "decaps_p", "per_row"):
        count = size[key]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizeError(f"{key}: {count!r} is not a whole number of at least 1")
    count = size["stack_count"]
    width, length, fingers = size["stack"]

    # upper diode: VIN down to VBN, gates on VBN; middle diode: VBN down to VBM, gates on VBM; lower diode: VBM down
    # to VSS, gates on VSS. Each diode's well is on its own source, so the three are alike and share VIN equally.
    def diode(prefix, top, bottom):
        nodes = [top] + [f"{prefix}{index}" for index in range(1, count)] + [bottom]
        return [Device(f"M{prefix}{index + 1}", HV_P, nodes[index + 1], bottom, nodes[index], top, width, length,
                       fingers) for index in range(count)]

    upper, middle, lower = diode("U", "VIN", "VBN"), diode("M", "VBN", "VBM"), diode("L", "VBM", "VSS")
    decap_n = [Device(f"MCN{index + 1}", HV_N, "VSS", "VBN", "VSS", "VSS", *size["decap_n"])
               for index in range(size["decaps_n"])]
    decap_p = [Device(f"MCP{index + 1}", HV_P, "VIN", "VBN", "VIN", "VIN", *size["decap_p"])
               for index in range(size["decaps_p"])]
    step = size["per_row"]
    rows = [chain[start:start + step] for chain in (decap_n, lower, middle, upper, decap_p)
            for start in range(0, len(chain), step)]
    return row_cell(layout, name, ["VIN", "VBN", "VSS"], rows)
