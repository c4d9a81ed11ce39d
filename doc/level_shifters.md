# Level shifters and the VBN bias

Every unit takes its two phases from the 1.2 V logic into two driver domains. The top switches (S1, S2) are driven between VIN and the top floor VTF, which is VOUT in operation and VIN - 3.0 V once a load has pulled VOUT down. The bottom switches (S3, S4) are driven between VSS and VOUT. Four cells do this:

| Cell | Ports | Output | Devices |
|---|---|---|---|
| cc_level_shifter | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VTF | SAFE_LOW_DEVICES |
| cc_level_shifter_safe_high | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VIN | SAFE_HIGH_DEVICES |
| cc_level_shifter_bottom | IN OUT VOUT VDDL VSS | VSS to VOUT | BOTTOM_DEVICES |
| cc_vbn_bias | VIN VBN VSS | VBN = VIN/2 | BIAS_DEVICES |

The two top cells are one function, `level_shifter(layout, safe="low" | "high")`. Which one a driver chain needs depends on its number of inversions: in the safe state S1 is closed and S2 open, so both switch gates sit on VTF, and a chain with an odd number of inverters needs the safe-high cell. Any other value of `safe` is refused with a SizeError.

## Port levels

| Port | Level |
|---|---|
| IN | VDDL logic, 0 to 1.08..1.32 V |
| FORCE | top-domain logic from the run cell: VTF is released, VIN is asserted |
| OUT | VTF to VIN (top cells), VSS to VOUT (bottom cell), 50 fF of load in every bench |
| VTF | VOUT in operation, at least VIN - 3.0 V (floor clamp, not built yet) |
| VBN | cc_vbn_bias, VIN/2 |
| VBP | the floor clamp's reference, VIN - 3.0 V and not below 0 V (not built yet; the benches drive it) |

## Top shifter

The input passes two small lv inverters, so that both pull-down stacks see edges of the same shape. Each stack is two lv NMOS in series, under an hv NMOS cascode with its gate on VBN and an hv PMOS cascode with its gate on VBP. The stack of two leaks about a quarter of a single device at ff and 125 C (1.5 nA against 6.7 nA for 1 um at 1.2 V), which is what lets the pull-downs be wide enough. The lv devices never see more than VBN less a threshold on their drains.

The latch nodes A1 and A2 swing between VBP and VIN. The PMOS cascodes were first planned with their gates on VTF. With VIN - VTF = 1.5 V (VIN 3.0 V, VOUT at VIN/2) that leaves the pulled-down node a PMOS threshold above VTF and the opposite latch PMOS with about 0.3 V of overdrive, and two sizings of that circuit gave 5 to 11 ns before layout at the lock's corners, with no switching at all at ss, -40 C and 3.0 V. VBP sits below VTF in operation and equals it in the floor state, so the latch gets its full swing in operation and its devices keep VIN - VBP, at most 3.1 V, across them in both states. The floor clamp has to make VIN - 3.0 V anyway, so it is the natural source of VBP, and until it exists the benches drive VBP at both ends of its window.

The cross-coupled latch PMOS (MP1, MP2) are small, so that a pull-down flips the latch easily even at sf_cold. The node that has to rise is pulled up by an assist device (MB1, MB2) with its gate on the other latch node, in series with an enable device (MS1, MS2) whose gate is a copy of the rising node delayed by two inverters. The assist is therefore on only from the moment the other node falls until its own node is high, and it never fights the next pull-down. The enable device sits next to the latch node, because the assist's gate swings by 3 V and would otherwise kick the floating low node below VBP.

The output stage is driven from both latch nodes. OUT is pulled up by a PMOS on A1 and pulled down by a PMOS on A2, so each edge of OUT starts as soon as one latch node falls, and an NMOS on the inverted A2 completes the low level at VTF. FORCE opens a PMOS in series with the pull-up and closes an NMOS to VTF, and in the safe-high cell the same stage drives an internal node K the other way round, followed by a final inverter. FORCE also closes a keeper from the latch's safe-side node to VTF. Without VDDL neither pull-down runs, and without the keeper that node floats to the middle while VIN ramps and draws tens of microamperes through the inverters it drives (33 uA in the first run of the force_ramp bench). The keeper pulls to VTF, so with VDDL present it meets the pull-down only while VOUT is still above the floor, and that current discharges VOUT.

## Bottom shifter

VOUT is at most 0.55 x 3.6 V = 1.98 V, so the bottom shifter has no cascodes on its PMOS side. The plan asked for lv pull-downs under hv NMOS cascodes with their gates on VDDL. Drawn and sized that way the cell reached 2.02 ns at slow_hot after extraction, with the VDDL-gated cascode as the weakest device in the stack, so its pull-downs are now single hv NMOS driven from VDDL. They have the same gate drive as the cascode had and no lv device in series, and no lv device sees VOUT at all. The first inverter after the latch is skewed towards its NMOS, and a copy of it loads the other latch node.

## VBN bias

Two equal long PMOS diodes in series, each in a well on its own source, set VBN to VIN/2 at every corner, and MOS capacitance to both VIN and VSS makes VBN follow VIN/2 on a ramp faster than the stack current alone could. Each diode is twelve devices of 0.355 / 20 um in series.

## VBN and VBP windows

VBN_WINDOW_TEXT

## Results

RESULTS_TEXT

## Crossings

CROSSINGS_TEXT

## Energy per transition

ENERGY_TEXT
