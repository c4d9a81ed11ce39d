"""The unit's non-overlapping clock on VDDL and the tile's run cell on VIN."""

from ..tech import SizeError
from .rows import row_cell
from .shifters import HV_N, HV_P, LV_N, LV_P, maker, sized

# (width, length, fingers) in um
NONOVERLAP = {
    "logic_n": (0.36, 0.13, 1), "logic_p": (0.5, 0.13, 1),
    "gate_n": (0.36, 0.13, 1), "gate_p": (0.36, 0.13, 1), "stack_n": (0.5, 0.13, 1), "stack_p": (0.5, 0.13, 1),
    # each output drives one shifter's IN, about 10 fF with its wiring
    "out_n": (0.36, 0.13, 1), "out_p": (0.7, 0.13, 1),
    # the delay that sets the gap: a narrow, long pull-up, which charges the next NAND's input slowly and
    # draws little charge itself
    "delay_n": (0.36, 0.13, 1), "delay_p": (0.36, 1.5, 1),
    "delay_stages": 1,
    # the wait after EN falls: QD is a starved inverter of QB into a MOS capacitor, whose slow fall sets the wait
    # (a risen T2 falls about 7 ns after EN at tt and 12 ns at slow_hot). The starving device has its gate on VDDL
    # and the capacitor its plates on VSS, and no node of the wait moves while the unit runs, so it costs no energy
    # per period
    "wait_n": (0.36, 1.5, 1), "wait_cap": (3.5, 3.5, 1), "wait_p": (0.5, 0.13, 1),
    # EN's pull-up of QB and Q's inverter, wide so that Q falls sharply when EN falls; neither moves while the
    # unit runs
    "clear_p": (1.0, 0.13, 1), "q_n": (0.7, 0.13, 1), "q_p": (1.0, 0.13, 1),
    # the keeper of T2's gate node, which conducts only during the wait, and the device that ends the wait
    "keep_n": (0.5, 0.13, 1), "keep_p": (0.5, 0.13, 1), "release_p": (0.7, 0.13, 1),
}

# The non-overlap cell's parts in lines of two rows, bottom up. Each pair's loop (gate 1, delay 2, delay 1, gate 2)
# is folded into a line, so that no link spans more than two parts, and the flip-flop sits between the pairs, which
# keeps PHASE, PB, Q and QB short. The wait's starved inverter and capacitor have a line of their own, because
# beside the flip-flop they widened the cell and lengthened every net that switches
ROW_ORDER = (("T1_gate", "T2_delay", "T1_delay", "T2_gate"), ("flip_flop", "wait_logic"),
             ("B1_gate", "B2_delay", "B1_delay", "-B2_gate"), ("wait",))

RUN = {
    "enable": (6.0, 0.45, 2), "cascode_n": (2.0, 0.45, 1), "cascode_p": (2.0, 0.4, 1),
    # the weak pull-up that decides the cell while EN is low or absent, and the keeper that completes it; both
    # must lose to the enable path at sf_cold. The keeper conducts only while Y is low, so it costs no running
    # current, and it is short because its gate area ties Y to VIN on a ramp
    "pull_up": (0.5, 35.0, 1), "keeper": (0.5, 8.0, 1),
    # MPR holds Y high while running and must lose to MNW when EN falls; MNY, which only finishes Y's low level,
    # must lose to MPR
    "sense_p": (1.0, 0.4, 1), "pull_down": (6.0, 0.45, 2), "hold_n": (0.5, 20.0, 1),
    "force_n": (4.0, 0.45, 1), "force_p": (12.0, 0.4, 2),
    "order_n": (0.5, 3.0, 1), "order_p": (0.5, 3.0, 1),
    "run_p": (12.0, 0.4, 2), "run_n": (6.0, 0.45, 1),
    # Y's pull to VBP with its gate on VIN: the one device with its full gate drive while VIN ramps through a
    # threshold, so the cell comes up disabled; weak, so MPR wins while running
    "default_n": (0.5, 80.0, 1),
    # RUN's PMOS cascode has its gate on VBR, not VBP, so that it stays off while VIN is below about three
    # thresholds and the force is not yet up; it then has only VIN / 3 of gate drive and is wide
    "run_c": (24.0, 0.4, 4),
    # MOS decap from X to VIN and from Y to VBP, so that on a VIN ramp X follows VIN and Y stays at VBP before any
    # device has a threshold of gate drive; the well of Y's decap is on VBP, so it is accumulated at any Y
    "decap_x": (5.0, 5.0, 1), "decap_y": (6.0, 6.0, 1),
}


def _stages(sizes, defaults, name):
    chosen = sized(sizes, defaults, name)
    count = chosen["delay_stages"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1 or count % 2 == 0:
        raise SizeError(f"{name}: delay_stages {count!r} is not an odd whole number")
    return chosen


def nonoverlap(layout, sizes=None, name="cc_nonoverlap"):
    """PHASE and EN at VDDL level to four phases: T1 and T2 for the top pair (S1, S2), B1 and B2 for the bottom
    pair (S3, S4), each high while its switch is to be closed.

    A flip-flop clocked by PHASE rising takes EN, and EN low clears it at once, so the unit leaves the safe code
    only as PHASE enters phase 1. Its output Q gates the phases: the top pair asks for T2 = PHASE low and Q, the
    bottom pair for B1 = PHASE high and Q, so that with Q low S1 and S4 are closed and S2 and S3 open. Each output
    is a gate of what its side asks for and of the other output of its pair, inverted through a slow stage, with an
    inverter after it, so an output rises only once the other has fallen at the cell's pin and the delay has
    passed.

    EN is asynchronous to PHASE, and a top shifter loses the second edge of a pulse shorter than its own delay
    chain. So Q low reaches T1 and B2 only after a wait, as QDB, and a T2 that has risen falls for it only after
    the same wait, as QDS falls; B1 falls with Q at once. During the wait T2 and B1 start no change, whatever PHASE
    does, and a keeper settles T2's gate node if Q cut its change short. The gap holds on every change of a pair,
    into and out of the safe code, whatever the loads."""
    size = _stages(sizes, NONOVERLAP, "sizes")
    device = maker(size)
    lower, upper = [], []

    def inverter(label, out, gate, group="logic"):
        lower.append(device(f"MN{label}", LV_N, out, gate, "VSS", "VSS", f"{group}_n"))
        upper.append(device(f"MP{label}", LV_P, out, gate, "VDDL", "VDDL", f"{group}_p"))

    inverter("PB", "PB", "PHASE")
    # master, transparent while PHASE is low: M = EN (PB + M)
    lower.extend([device("MNME", LV_N, "MX", "EN", "VSS", "VSS", "logic_n"),
                  device("MNMP", LV_N, "MB", "PB", "MX", "VSS", "logic_n"),
                  device("MNMM", LV_N, "MB", "M", "MX", "VSS", "logic_n")])
    upper.extend([device("MPME", LV_P, "MB", "EN", "VDDL", "VDDL", "logic_p"),
                  device("MPMP", LV_P, "MY", "PB", "VDDL", "VDDL", "logic_p"),
                  device("MPMM", LV_P, "MB", "M", "MY", "VDDL", "logic_p")])
    inverter("M", "M", "MB")
    # slave, transparent while PHASE is high: Q = EN (M (PHASE + Q) + PB Q); the term M Q holds Q through the
    # moment when PHASE has fallen and PB has not yet risen
    lower.extend([device("MNQE", LV_N, "QX", "EN", "VSS", "VSS", "logic_n"),
                  device("MNQM", LV_N, "QZ", "M", "QX", "VSS", "logic_n"),
                  device("MNQP", LV_N, "QB", "PHASE", "QZ", "VSS", "logic_n"),
                  device("MNQQ", LV_N, "QB", "Q", "QZ", "VSS", "logic_n"),
                  device("MNQB", LV_N, "QW", "PB", "QX", "VSS", "logic_n"),
                  device("MNQH", LV_N, "QB", "Q", "QW", "VSS", "logic_n")])
    upper.extend([device("MPQE", LV_P, "QB", "EN", "VDDL", "VDDL", "clear_p"),
                  device("MPQM", LV_P, "QU", "M", "VDDL", "VDDL", "logic_p"),
                  device("MPQP", LV_P, "QV", "PHASE", "VDDL", "VDDL", "logic_p"),
                  device("MPQQ", LV_P, "QU", "Q", "QV", "VDDL", "logic_p"),
                  device("MPQB", LV_P, "QB", "PB", "QU", "VDDL", "logic_p"),
                  device("MPQH", LV_P, "QB", "Q", "QU", "VDDL", "logic_p")])
    inverter("Q", "Q", "QB", "q")
    parts = {"flip_flop": (lower, upper)}
    lower, upper = [], []

    # QD follows Q up at once and down only after the wait; QDB and QDS are its sharp inverse and copy. None of
    # them moves while the unit runs
    upper.append(device("MPWA", LV_P, "QD", "QB", "VDDL", "VDDL", "wait_p"))
    lower.extend([device("MNWA", LV_N, "QD_N", "QB", "VSS", "VSS", "logic_n"),
                  device("MNWL", LV_N, "QD", "VDDL", "QD_N", "VSS", "wait_n"),
                  device("MNWC", LV_N, "VSS", "QD", "VSS", "VSS", "wait_cap")])
    parts["wait"] = (lower, upper)
    lower, upper = [], []
    inverter("WB", "QDB", "QD")
    inverter("WS", "QDS", "QDB")
    parts["wait_logic"] = (lower, upper)

    def nand3(label, out, a, b, c):
        # a is the earliest input, next to VSS, c the latest, next to the output
        lower.extend([device(f"MN{label}A", LV_N, f"{label}_A", a, "VSS", "VSS", "stack_n"),
                      device(f"MN{label}B", LV_N, f"{label}_B", b, f"{label}_A", "VSS", "stack_n"),
                      device(f"MN{label}C", LV_N, out, c, f"{label}_B", "VSS", "stack_n")])
        upper.extend([device(f"MP{label}{input}", LV_P, out, net, "VDDL", "VDDL", "gate_p")
                      for input, net in (("A", a), ("B", b), ("C", c))])

    def oai21(label, out, a, b, c):
        # out = not ((a + b) c); c is the latest input, next to the output
        lower.extend([device(f"MN{label}A", LV_N, f"{label}_A", a, "VSS", "VSS", "gate_n"),
                      device(f"MN{label}B", LV_N, f"{label}_A", b, "VSS", "VSS", "gate_n"),
                      device(f"MN{label}C", LV_N, out, c, f"{label}_A", "VSS", "gate_n")])
        upper.extend([device(f"MP{label}B", LV_P, f"{label}_B", b, "VDDL", "VDDL", "stack_p"),
                      device(f"MP{label}A", LV_P, out, a, f"{label}_B", "VDDL", "stack_p"),
                      device(f"MP{label}C", LV_P, out, c, "VDDL", "VDDL", "gate_p")])

    def held(label, out, output):
        # T2's gate: out = not (PB Q T1K) while the unit runs. Once Q has fallen, PB falling no longer pulls out
        # up, and only QDS falling does, so T2 stays high for the wait. During the wait a latch keeper holds the
        # gate node on the side it has reached, so that a change cut short by Q settles at once and not half-way;
        # it lets go as the wait ends, so that the release does not fight it
        lower.extend([device(f"MN{label}A", LV_N, f"{label}_A", "PB", "VSS", "VSS", "stack_n"),
                      device(f"MN{label}B", LV_N, f"{label}_B", "Q", f"{label}_A", "VSS", "stack_n"),
                      device(f"MN{label}C", LV_N, out, "T1K", f"{label}_B", "VSS", "stack_n"),
                      device(f"MN{label}H", LV_N, out, output, f"{label}_H", "VSS", "keep_n"),
                      device(f"MN{label}L", LV_N, f"{label}_H", "QB", f"{label}_L", "VSS", "keep_n"),
                      device(f"MN{label}M", LV_N, f"{label}_L", "QDS", "VSS", "VSS", "keep_n")])
        # QB next to VDDL, because it does not move while the unit runs
        upper.extend([device(f"MP{label}Q", LV_P, f"{label}_P", "QB", "VDDL", "VDDL", "stack_p"),
                      device(f"MP{label}A", LV_P, out, "PB", f"{label}_P", "VDDL", "stack_p"),
                      device(f"MP{label}C", LV_P, out, "T1K", "VDDL", "VDDL", "gate_p"),
                      device(f"MP{label}W", LV_P, out, "QDS", "VDDL", "VDDL", "release_p"),
                      device(f"MP{label}H", LV_P, out, output, f"{label}_U", "VDDL", "keep_p"),
                      device(f"MP{label}L", LV_P, f"{label}_U", "Q", f"{label}_V", "VDDL", "keep_p"),
                      device(f"MP{label}M", LV_P, f"{label}_V", "QDB", "VDDL", "VDDL", "keep_p")])

    # Each output is asked for by PHASE and Q: T1 by PHASE high or (after the wait) Q low, T2 by PHASE low and Q,
    # B1 by PHASE high and Q, B2 by PHASE low or (after the wait) Q low, and each only while the other output's K
    # is high. T2 and B2 take PB, which may fall after Q has risen when the unit leaves the safe code; T1 is high
    # then and holds T2 off through its delay, and B2 only falls
    gates = {"T1": lambda label, out: oai21(label, out, "PHASE", "QDB", "T2K"),
             "T2": lambda label, out: held(label, out, "T2"),
             "B1": lambda label, out: nand3(label, out, "PHASE", "Q", "B2K"),
             "B2": lambda label, out: oai21(label, out, "PB", "QDB", "B1K")}
    for pair in ("T", "B"):
        for side in (1, 2):
            out = f"{pair}{side}"
            lower, upper = [], []
            gates[out](f"{out}G", f"{out}X")
            inverter(f"{out}O", out, f"{out}X", "out")
            parts[f"{out}_gate"] = (lower, upper)
            lower, upper = [], []
            node = out
            for stage in range(size["delay_stages"]):
                after = f"{out}K" if stage == size["delay_stages"] - 1 else f"{out}K{stage}"
                inverter(f"{out}D{stage}", after, node, "delay")
                node = after
            parts[f"{out}_delay"] = (lower, upper)

    # two rows for each line of parts, bottom up; a part named with a leading '-' is mirrored
    rows = []
    for line in ROW_ORDER:
        chosen = [tuple(row[::-1] for row in parts[key[1:]]) if key.startswith("-") else parts[key] for key in line]
        rows += [sum((part[0] for part in chosen), []), sum((part[1] for part in chosen), [])]
    # nets that swing opposite kept a pitch apart, because their coupling is charged twice over
    outputs = ("T1", "T2", "B1", "B2")
    apart = [("PHASE", "PB")] + [(out, f"{out}X") for out in outputs] + [(out, f"{out}K") for out in outputs]
    ports = ["PHASE", "EN", "T1", "T2", "B1", "B2", "VDDL", "VSS"]
    return row_cell(layout, name, ports, rows, apart)


def run_cell(layout, sizes=None, name="cc_run"):
    """EN at VDDL level to RUN (VSS while disabled, VIN while running) and FORCE_S2 and FORCE_S1 (VIN while
    disabled, VBP while running), all from VIN.

    EN reaches the cell only through the gate of MNE, so the cell is disabled whenever EN is low, with or without
    VDDL. A weak pull-up holds X on VIN unless MNE pulls it down through two cascodes; NX, under the cascodes, then
    sits at VSS, and while disabled near VBR less a threshold. While running, X low turns on a weak MPR that holds Y
    on VIN, and nothing else pulls on Y, so the cell draws only the pull-up's current. When EN falls, NX rises
    first and turns on MNW, which pulls Y down through two cascodes against the weak MPR; Y low forces FORCE_S2
    through an inverter between VIN and VBP and turns on a keeper that takes X to VIN. FORCE_S1 follows FORCE_S2
    through two slow inverters, so that on disabling S2 is forced open before S1 is forced closed. No device has
    more than VIN - VBP across its gate: X and Y stop a PMOS threshold above VBP, and MNY, gated by FORCE_S2, takes
    Y down to VBP once the force is on. RUN is driven by a cascoded stage: a PMOS pair gated by FORCE_S2 and VBR,
    and an NMOS pair gated by VBR and by NX.

    While VIN ramps with EN and VDDL at 0 V, decaps hold X at VIN and Y at VBP until the devices take over: MNZ
    (gate on VIN) pulls Y towards VBP and MPW holds X. Y low raises the forces, so MRU is off before MRC, whose
    gate on VBR leaves it VIN / 3 of drive, conducts. MQX's well is on VIN so that it does not hold X near VSS."""
    size = sized(sizes, RUN, "sizes")
    device = maker(size)
    lower = [
        device("MNE", HV_N, "NX", "EN", "VSS", "VSS", "enable"),
        device("MNC", HV_N, "DX", "VBR", "NX", "VSS", "cascode_n"),
        device("MNW", HV_N, "DW", "NX", "VSS", "VSS", "pull_down"),
        device("MNV", HV_N, "DY", "VBR", "DW", "VSS", "cascode_n"),
        device("MNY", HV_N, "Y", "FORCE_S2", "VBP", "VSS", "hold_n"),
        device("MNZ", HV_N, "Y", "VIN", "VBP", "VSS", "default_n"),
        device("MNF", HV_N, "FORCE_S2", "Y", "VBP", "VSS", "force_n"),
        device("MNO", HV_N, "FB", "FORCE_S2", "VBP", "VSS", "order_n"),
        device("MNS", HV_N, "FORCE_S1", "FB", "VBP", "VSS", "force_n"),
        device("MRD", HV_N, "R2", "NX", "VSS", "VSS", "run_n"),
        device("MRN", HV_N, "RUN", "VBR", "R2", "VSS", "run_n"),
    ]
    upper = [
        device("MPW", HV_P, "X", "VBP", "VIN", "VIN", "pull_up"),
        device("MPK", HV_P, "X", "Y", "VIN", "VIN", "keeper"),
        device("MDX", HV_P, "VIN", "X", "VIN", "VIN", "decap_x"),
        device("MQX", HV_P, "DX", "VBP", "X", "VIN", "cascode_p"),
        device("MPR", HV_P, "Y", "X", "VIN", "VIN", "sense_p"),
        device("MQY", HV_P, "DY", "VBP", "Y", "Y", "cascode_p"),
        device("MDY", HV_P, "VBP", "Y", "VBP", "VBP", "decap_y"),
        device("MPF", HV_P, "FORCE_S2", "Y", "VIN", "VIN", "force_p"),
        device("MPO", HV_P, "FB", "FORCE_S2", "VIN", "VIN", "order_p"),
        device("MPS", HV_P, "FORCE_S1", "FB", "VIN", "VIN", "force_p"),
        device("MRU", HV_P, "R1", "FORCE_S2", "VIN", "VIN", "run_p"),
        device("MRC", HV_P, "RUN", "VBR", "R1", "VIN", "run_c"),
    ]
    ports = ["EN", "RUN", "FORCE_S1", "FORCE_S2", "VIN", "VBR", "VBP", "VSS"]
    # FB beside FORCE_S2 is kicked below VBP as the force is released, which adds to the stress of FORCE_S1's
    # inverter
    return row_cell(layout, name, ports, [lower, upper], apart=[("FORCE_S2", "FB")])
