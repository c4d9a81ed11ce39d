"""Level shifters from the 1.2 V logic into the two driver domains, and the cascode bias of the top one."""

from ..tech import SizeError
from .rows import Device, row_cell

LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"

# VBN, the gate of the top shifters' sink cascodes, that they hold their rows over (V). cc_vbn_bias makes half of
# VIN, 1.5 to 1.8 V. The top is set by the lv devices under the cascode: with the sink off, the cascode's source
# creeps up to about VBN - 0.4 V, and the end of each pulse kicks it higher: at 1.95 V it reached 1.68 V across an
# lv gate after extraction (ff, -40 C).
VBN_WINDOW = (1.45, 1.85)

# VBR, the cascode bias of cc_run, two thirds of VIN, which keeps RUN's PMOS cascode off while VIN ramps through
# its first thresholds
VBR_WINDOW = (1.85, 2.55)


def vbn_nominal(vin):
    """VBN as cc_vbn_bias makes it."""
    return vin / 2


def vbr_nominal(vin):
    """VBR as cc_vbn_bias makes it."""
    return 2 * vin / 3


def vbp_window(vin):
    """VBP that the top shifters hold their rows over (V): the floor reference VIN - 3.0 V, -0.1 V to +0.2 V.

    The low end puts VIN - VBP = 3.1 V across the gates of the devices on VBP, under the 3.3 V of the kit."""
    return max(0.0, vin - 3.1), vin - 2.8


# FORCE released sits between VBP and this much above it, where the devices it gates with their sources on VTF stay
# off in the floor state too
FORCE_ABOVE_VBP = 0.3


def vbp_nominal(vin):
    return max(0.0, vin - 3.0)


def idle_levels(vin, vtf, vbn, vbp, vddl, high=False):
    """The nodes of a top shifter whose input has been held for long, as operating-point hints for benches: nothing
    but the hold inverter decides the latch node Q, and OUT follows IN. Without them a DC solution can land on the
    metastable point of Q and OUT."""
    low = {"N1": vddl, "N2": 0.0, "N3": vddl, "N4": 0.0, "PU": vin, "PD": vin, "UB": vtf, "Q": vin, "FB": vin,
           "OUT": vtf}
    if high:
        low.update({"N1": 0.0, "N2": vddl, "N3": 0.0, "N4": vddl, "Q": vtf, "OUT": vin})
    return low


SAFE_SIDES = ("low", "high")

# the nets of the VDDL domain, which no transition charges from VIN
VDDL_NETS = ("N1", "N2", "N3", "N4")

# the bottom shifter's net on VDDL, which no transition charges from VOUT
BOTTOM_VDDL_NETS = ("INB",)

# (width, length, fingers) in um
TOP = {
    # edge detector on VDDL: N1 has a fast lv pull-up and a leak-free hv pull-down, the delay inverters are hv
    "detector_n": (0.36, 0.45, 1), "detector_p": (0.45, 0.25, 1), "delay_n": (0.6, 0.45, 1), "delay_p": (0.6, 0.4, 1),
    # sinks: prompt and late lv NMOS under an hv NMOS cascode on VBN and an hv PMOS cascode on VBP
    "prompt": (0.6, 0.13, 1), "late": (0.36, 0.13, 1), "cascode": (1.5, 0.45, 1), "clamp": (1.5, 0.4, 1),
    "pull_up": (0.36, 2.4, 1),
    # latch node Q and the output stage it drives
    "up": (3.0, 0.4, 1), "down": (2.6, 0.45, 1), "invert_n": (0.8, 0.45, 1), "invert_p": (1.6, 0.4, 1),
    "hold_n": (0.36, 1.0, 1), "hold_p": (0.36, 1.0, 1),
    "force_n": (1.0, 0.45, 1), "force_p": (1.0, 0.4, 1), "force_inverter_n": (0.36, 0.45, 1),
    "force_inverter_p": (0.36, 0.4, 1),
    "out_n": (4.4, 0.45, 2), "out_p": (6.0, 0.4, 2),
}

# A1's side of the latch only finishes the latch and is kept small. A2's side pulls A2 up for the rising output and is
# wide, in two fingers, so that each drain on A2, B and C2 is one strip between two gates
BOTTOM = {
    "inverter_n": (0.36, 0.13, 1), "inverter_p": (0.6, 0.13, 1),
    "pull_down_1": (1.08, 0.45, 1), "latch_1": (0.4, 0.4, 1), "limit_1": (0.4, 0.4, 1),
    "pull_down_2": (2.0, 0.45, 2), "latch_2": (2.5, 0.4, 2), "limit_2": (3.0, 0.4, 2),
    "stage_n": (1.8, 0.45, 2), "stage_p": (1.5, 0.4, 1), "out_n": (3.0, 0.45, 2), "out_p": (6.0, 0.4, 2),
}

# Two stacks of equal long PMOS diodes from VIN: three diodes make VBR two diodes down (two thirds of VIN), two
# diodes make VBN (half of VIN). Each diode must have about a threshold across it to carry nanoamperes, so the two
# levels cannot share one stack. Each output has MOS decap to VIN and to VSS in the ratio of its voltage to VIN
# less it, so that a fast VIN step leaves it where the diodes hold it
BIAS = {"stack": (0.355, 20.0, 1), "stack_count": 12, "half_count": 18, "decap_n": (10.0, 6.0, 4),
        "decap_p": (10.0, 6.0, 4), "decaps_n": 7, "decaps_p": 7, "run_decaps_n": 5, "run_decaps_p": 10, "per_row": 6}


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

    An edge detector on VDDL turns each edge of IN into a pulse of a few gate delays: IN rising opens the sink of
    the up side (IN and N3, the inverted and delayed IN), IN falling the sink of the down side (N1 and N4). Each
    sink is two lv NMOS under an hv NMOS cascode on VBN and an hv PMOS cascode on VBP, and pulls its pulsed node
    (PU, PD) down from VIN against a weak pull-up. The PMOS cascode stops the pulsed node a threshold above VBP, so
    the devices above it never see more than VIN - VBP less that threshold, in the floor state too, and no current
    flows from a clamp. PD low pulls the latch node Q up through a PMOS; PU low turns on an inverter whose output
    pulls Q down through an NMOS. A weak inverter from OUT holds Q between pulses, and Q drives the output stage, so
    OUT is the inverse of Q and follows IN. Between pulses only leakage flows.

    FORCE pulls Q to its safe level: in the safe-high cell an NMOS pulls Q to VTF, in cc_level_shifter a PMOS pulls
    it to VIN, gated by an inverter of FORCE. Both win against the hold inverter and need no VDDL."""
    if safe not in SAFE_SIDES:
        raise SizeError(f"safe: {safe!r} is not one of {', '.join(SAFE_SIDES)}")
    size = sized(sizes, TOP, "sizes")
    name = name or ("cc_level_shifter" if safe == "low" else "cc_level_shifter_safe_high")
    device = maker(size)

    # sinks and the edge detector on the substrate, each sink beside the detector nets that open it
    def sink(side, prompt, late):
        return [device(f"MS{side}", LV_N, f"L{side}", prompt, "VSS", "VSS", "prompt"),
                device(f"ML{side}", LV_N, f"C{side}", late, f"L{side}", "VSS", "late"),
                device(f"MC{side}", HV_N, f"K{side}", "VBN", f"C{side}", "VSS", "cascode")]

    lower = sink("U", "IN", "N3")[::-1] + [
        device("MND3", HV_N, "N3", "N2", "VSS", "VSS", "delay_n"),
        device("MND2", HV_N, "N2", "N1", "VSS", "VSS", "delay_n"),
        device("MNI", HV_N, "N1", "IN", "VSS", "VSS", "detector_n"),
        device("MND4", HV_N, "N4", "N3", "VSS", "VSS", "delay_n"),
    ] + sink("D", "N1", "N4")
    # the PMOS cascodes, each in a well on its own source (the pulsed node), and the pull-ups sit at the ends of
    # the detector's row, right over their sinks
    detector = [
        device("MKU", HV_P, "KU", "VBP", "PU", "PU", "clamp"),
        device("MWU", HV_P, "PU", "VBP", "VIN", "VIN", "pull_up"),
        device("MPD3", HV_P, "N3", "N2", "VDDL", "VDDL", "delay_p"),
        device("MPD2", HV_P, "N2", "N1", "VDDL", "VDDL", "delay_p"),
        device("MPI", LV_P, "N1", "IN", "VDDL", "VDDL", "detector_p"),
        device("MPD4", HV_P, "N4", "N3", "VDDL", "VDDL", "delay_p"),
        device("MWD", HV_P, "PD", "VBP", "VIN", "VIN", "pull_up"),
        device("MKD", HV_P, "KD", "VBP", "PD", "PD", "clamp"),
    ]

    # latch node Q and the output stage, between VTF and VIN: the inverter of PU at the left end, over the sink of
    # the up side, and the PMOS driven by PD at the right end, over the sink of the down side
    latch_n = [device("MBN", HV_N, "UB", "PU", "VTF", "VSS", "invert_n"),
               device("MQN", HV_N, "Q", "UB", "VTF", "VSS", "down"),
               device("MON", HV_N, "OUT", "Q", "VTF", "VSS", "out_n"),
               device("MHN", HV_N, "Q", "OUT", "VTF", "VSS", "hold_n")]
    latch_p = [device("MBP", HV_P, "UB", "PU", "VIN", "VIN", "invert_p"),
               device("MOP", HV_P, "OUT", "Q", "VIN", "VIN", "out_p"),
               device("MHP", HV_P, "Q", "OUT", "VIN", "VIN", "hold_p")]
    if safe == "high":
        latch_n.append(device("MFN", HV_N, "Q", "FORCE", "VTF", "VSS", "force_n"))
    else:
        latch_n.append(device("MFI", HV_N, "FB", "FORCE", "VTF", "VSS", "force_inverter_n"))
        latch_p += [device("MFJ", HV_P, "FB", "FORCE", "VIN", "VIN", "force_inverter_p"),
                    device("MFP", HV_P, "Q", "FB", "VIN", "VIN", "force_p")]
    latch_p.append(device("MQP", HV_P, "Q", "PD", "VIN", "VIN", "up"))
    ports = ["IN", "FORCE", "OUT", "VIN", "VTF", "VBN", "VBP", "VDDL", "VSS"]
    # the cascode drains swing the whole of VIN at the start of each pulse; next to a low detector net they kick it
    # below VSS, which adds to the creep under the cascode across the late lv NMOS. Q and OUT swing opposite, and
    # beside each other or beside VIN they load Q, which sets both delays
    apart = [(net, node) for net in VDDL_NETS for node in ("KU", "KD")] + [("IN", net) for net in VDDL_NETS[1:]]
    apart += [("Q", "OUT"), ("Q", "VIN")]
    return row_cell(layout, name, ports, [lower, detector, latch_n, latch_p], apart=apart)


def level_shifter_bottom(layout, sizes=None, name="cc_level_shifter_bottom"):
    """Bottom-domain shifter: IN at VDDL level to OUT between VSS and VOUT.

    hv NMOS pull-downs gated by IN and by its lv inverse INB set a PMOS latch on VOUT (A1, A2). Each latch PMOS has
    an hv PMOS limiter in series, gated like the pull-down of its node, so while a pull-down is on the PMOS stack
    above it has only VOUT - VDDL of gate drive and hardly fights it. A2 follows IN and drives the output through
    an inverter (B) and the output inverter."""
    size = sized(sizes, BOTTOM, "sizes")
    device = maker(size)

    # each row in the order of the signal, so that most nets join neighbours
    lower = [
        device("MPI", LV_P, "INB", "IN", "VDDL", "VDDL", "inverter_p"),
        device("MNI", LV_N, "INB", "IN", "VSS", "VSS", "inverter_n"),
        device("MN1", HV_N, "A1", "IN", "VSS", "VSS", "pull_down_1"),
        device("MN2", HV_N, "A2", "INB", "VSS", "VSS", "pull_down_2"),
        device("MNB", HV_N, "B", "A2", "VSS", "VSS", "stage_n"),
        device("MNO", HV_N, "OUT", "B", "VSS", "VSS", "out_n"),
    ]
    upper = [
        device("ML1", HV_P, "A1", "IN", "C1", "VOUT", "limit_1"),
        device("MP1", HV_P, "C1", "A2", "VOUT", "VOUT", "latch_1"),
        device("MP2", HV_P, "C2", "A1", "VOUT", "VOUT", "latch_2"),
        device("ML2", HV_P, "A2", "INB", "C2", "VOUT", "limit_2"),
        device("MPB", HV_P, "B", "A2", "VOUT", "VOUT", "stage_p"),
        device("MPO", HV_P, "OUT", "B", "VOUT", "VOUT", "out_p"),
    ]
    return row_cell(layout, name, ["IN", "OUT", "VOUT", "VDDL", "VSS"], [lower, upper])


def vbn_bias(layout, sizes=None, name="cc_vbn_bias"):
    """VBR = 2 VIN / 3 from three equal long PMOS diodes in series and VBN = VIN / 2 from two, each diode in a well
    on its own source, with MOS decap to both rails on both outputs so that they follow VIN on a ramp faster than
    the stack current alone could move them."""
    size = sized(sizes, BIAS, "sizes")
    for key in ("stack_count", "half_count", "decaps_n", "decaps_p", "run_decaps_n", "run_decaps_p", "per_row"):
        count = size[key]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizeError(f"{key}: {count!r} is not a whole number of at least 1")
    width, length, fingers = size["stack"]

    # each diode's gates are on its lower end and its well on its upper end, so the diodes of a stack are alike and
    # share VIN equally
    def diode(prefix, top, bottom, count):
        nodes = [top] + [f"{prefix}{index}" for index in range(1, count)] + [bottom]
        return [Device(f"M{prefix}{index + 1}", HV_P, nodes[index + 1], bottom, nodes[index], top, width, length,
                       fingers) for index in range(count)]

    run_stack = [diode("U", "VIN", "VBR", size["stack_count"]), diode("M", "VBR", "VBM", size["stack_count"]),
                 diode("L", "VBM", "VSS", size["stack_count"])]
    half_stack = [diode("H", "VIN", "VBN", size["half_count"]), diode("G", "VBN", "VSS", size["half_count"])]

    def decaps(prefix, model, plate, net, number):
        group = "decap_n" if model == HV_N else "decap_p"
        return [Device(f"M{prefix}{index + 1}", model, plate, net, plate, plate, *size[group])
                for index in range(number)]

    decap_n = decaps("CN", HV_N, "VSS", "VBN", size["decaps_n"]) + decaps("RN", HV_N, "VSS", "VBR",
                                                                          size["run_decaps_n"])
    decap_p = decaps("CP", HV_P, "VIN", "VBN", size["decaps_p"]) + decaps("RP", HV_P, "VIN", "VBR",
                                                                          size["run_decaps_p"])
    step = size["per_row"]
    rows = [chain[start:start + step] for chain in [decap_n] + run_stack[::-1] + half_stack[::-1] + [decap_p]
            for start in range(0, len(chain), step)]
    return row_cell(layout, name, ["VIN", "VBN", "VBR", "VSS"], rows)
