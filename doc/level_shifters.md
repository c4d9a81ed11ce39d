# Level shifters and the VBN bias

Every unit takes its two phases from the 1.2 V logic into two driver domains. The top switches (S1, S2) are driven between VIN and the top floor VTF, which is VOUT in operation and VIN - 3.0 V once a load has pulled VOUT down. The bottom switches (S3, S4) are driven between VSS and VOUT. Four cells do this:

| Cell | Ports | Output | Devices |
|---|---|---|---|
| cc_level_shifter | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VTF | 32: 8 sg13_lv, 24 sg13_hv |
| cc_level_shifter_safe_high | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VIN | 34: 8 sg13_lv, 26 sg13_hv |
| cc_level_shifter_bottom | IN OUT VOUT VDDL VSS | VSS to VOUT | 12: 2 sg13_lv, 10 sg13_hv |
| cc_vbn_bias | VIN VBN VSS | VBN = VIN/2 | 36 sg13_hv (24 in the two diodes, 12 as decoupling) |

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

Both top cells hold every row for any VBN from 1.4 to 1.9 V and any VBP from VIN - 3.1 V to VIN - 2.8 V (never below 0 V). The ls bench runs each case at all four corners of the two windows, and the windows are `VBN_WINDOW` and `vbp_window()` in carpetcap/primitives/shifters.py, which the rows vbn_low, vbn_high, vbn_toggle_low and vbn_toggle_high repeat.

| Bound | Set by |
|---|---|
| VBN at least 1.4 V | the NMOS cascode's current, and with it the delay at slow_hot. cc_vbn_bias gives VIN/2, 1.5 V at 3.0 V, and 16 shifters switching together pull it down to 1.43 V at fs_hot |
| VBN at most 1.9 V | the lv pull-downs' drains, which rise to VBN less a threshold when their stack is off: at most 1.48 V of the 1.65 V allowed at the top of the window |
| VBP at least VIN - 3.1 V | VIN - VBP across the latch, the cascodes and every device gated by a latch node. Switching kicks the low latch node up to 0.2 V below VBP, and the worst device reaches 3.29 V |
| VBP at most VIN - 2.8 V | in the floor state the low latch node settles at VBP, and the NMOS devices with their sources on VTF = VIN - 3.0 V must stay off |

A hand check of the bias: two equal diodes in series put VBN at VIN/2, and the vbn bench reads 1.500 and 1.800 V at VIN 3.0 and 3.6 V at every corner.

## Results

`signoff run signoff/primitives.toml` on commit 1b69b3e, Magic extraction with parasitics "c" (the edge rows on commit a252828, with the same cells). Delay and skew are at each corner's own VIN with VTF at VIN/2, the worst of the four bias corners. Stress is the worst of VIN 3.0 and 3.6 V, with VTF at VIN/2 and again at VIN - 3.0 V. Static current is at 125 C.

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| ls_delay (ns) | 2 | 1.48 | 1.90 | 1.09 | 1.37 | 1.67 |
| ls_skew (ns) | 0.5 | 0.31 | 0.20 | 0.24 | 0.24 | 0.37 |
| ls_static (nA) | 10 | 6.4 | 1.5 | **25.9** | 5.8 | **10.4** |
| ls_stress (V) | 3.3 | 3.26 | 3.20 | 3.22 | 3.23 | 3.22 |
| ls_lv_stress (V) | 1.65 | 1.47 | 1.48 | 1.46 | 1.42 | 1.47 |
| ls_high_delay (ns) | 2 | 1.71 | **2.40** | 1.24 | 1.63 | 1.88 |
| ls_high_skew (ns) | 0.5 | 0.19 | 0.37 | 0.13 | 0.25 | 0.19 |
| ls_high_static (nA) | 10 | 7.2 | 1.7 | **28.6** | 7.2 | **10.9** |
| ls_high_stress (V) | 3.3 | 3.29 | 3.23 | 3.22 | 3.23 | 3.25 |
| ls_edge (ns) | 0.5 | **0.83** | **1.27** | 0.47 | **0.56** | **1.19** |
| ls_high_edge (ns) | 0.5 | 0.24 | 0.42 | 0.15 | 0.17 | 0.35 |
| force_time (ns) | 5 | 0.91 | 1.82 | 0.55 | 0.68 | 1.31 |
| lsb_delay (ns) | 2 | 1.18 | 1.66 | 0.85 | 1.08 | 1.30 |
| lsb_skew (ns) | 0.5 | 0.24 | 0.33 | 0.23 | 0.25 | 0.31 |
| lsb_edge (ns) | 0.5 | 0.41 | **0.52** | 0.32 | 0.35 | 0.47 |
| lsb_hv_stress (V) | 3.3 | 2.21 | 2.18 | 2.21 | 2.18 | 2.23 |
| lsb_lv_stress (V) | 1.65 | 1.21 | 1.08 | 1.32 | 1.08 | 1.32 |
| vbn_current (nA) | 50 | 30.5 | 22.0 | 42.1 | 39.5 | 23.4 |
| vbn_toggle_low (V) | 1.4 | 1.58 | 1.45 | 1.71 | 1.73 | 1.43 |

The output swings fully in the floor state at every corner (ls_floor_swing, at least 100.1 %). With VDDL at 0 V and FORCE on VIN, both top cells hold their safe side within 0.003 % of their swing while VIN ramps, and draw at most 0.6 nA from VIN after it, in 30 mismatch samples (force_ramp_hold, force_ramp_current). VBN is inside its window before VIN reaches 3.0 V on a 10 us ramp at every corner (vbn_settle reads 0 us).

Five rows are missed and stand in signoff/pending. The edges: cc_level_shifter's output stage lets its pull-up and its PMOS pull-down overlap until the rising latch node has turned the other off, which stretches the middle of the edge to 1.27 ns at slow_hot, while the safe-high cell's final inverter gives clean edges (0.42 ns) at the cost of its delay. The bottom shifter's output inverter misses by 0.02 ns at slow_hot with VOUT at 1.35 V. The static current at ff and 125 C is lv leakage: a single lv NMOS leaks about 6.7 nA/um there and an lv gate at 1.32 V about 3.3 nA/um2, and the lv input inverters and pull-down stacks that ls_delay needs at slow_hot leave about 26 nA. We tried three other ways and recorded each: the plan's own circuit (gates on VTF) drew 24.4 nA at ff and 125 C before layout and took 11 ns at slow_hot; stacked input inverters with narrower pull-downs drew 13.8 nA and took 2.57 ns; hv pull-downs drew 8.9 nA and took 2.93 ns. The safe-high cell is slower by its extra inverter, so a driver chain with an even number of inversions should take cc_level_shifter.

The energy is large. Each top cell draws about 1.6 pJ from VIN per output transition at tt and returns about 0.4 pJ into VTF, which is VOUT in operation, so 16 shifters at 15 MHz cost about 0.6 mW against the 1.5 mW that a tile delivers at 1 mA. Most of it charges the latch nodes and the cascode nodes through their 3 V swing and the 185 fF of extracted wiring of the cell. This is the main open problem of the top shifter, and the sizing study has to count it.

## Crossings

`signoff/crossings.toml` holds the crossings that the lock's corners leave out, and `make crossings` runs the benches there. These figures are from single runs on 2026-12-25 (the ls bench with `--all`, so every part at the crossing's own supply and temperature), with the cells of commit 1b69b3e.

| Crossing | ls_delay (ns) | ls_skew (ns) | high delay (ns) | static (nA) | hv stress (V) | force (ns) | lsb_delay (ns) | lsb_skew (ns) | VBN toggling (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, VDDL 1.08 V | 1.94 | 0.49 | **2.22** | 0.03 | 3.13 | 1.21 | 1.48 | 0.28 | 1.437 to 1.502 |
| ff, 125 C, 3.0 V, VDDL 1.32 V | 1.28 | 0.20 | 1.48 | **25.8** | 3.17 | 1.15 | 1.03 | 0.20 | 1.439 to 1.501 |
| tt, VDDL 1.08 V, VIN 3.6 V | 1.52 | 0.27 | 1.80 | 0.25 | 3.28 | 0.77 | 1.23 | 0.24 | 1.722 to 1.803 |

No cell stops working at a crossing. cc_level_shifter holds its delay and skew rows there, at ss and -40 C with 0.06 ns and 0.01 ns to spare, and the misses are the two of the lock's corners again: the safe-high cell's delay and the static current at ff and 125 C. The bottom shifter's edge was not yet measured in these runs.

## Energy per transition

Printed by the ls and ls_bottom benches over one whole period at the nominal biases, as half of the charge drawn from each rail times its voltage. A negative figure is charge returned into that rail.

| Cell | Corner | VIN (fJ) | VTF (fJ) | VOUT (fJ) | VDDL (fJ) |
|---|---|---|---|---|---|
| cc_level_shifter | tt | 1638 | -375 | | 44.2 |
| cc_level_shifter | fast_cold | 1897 | -445 | | 55.1 |
| cc_level_shifter_safe_high | tt | 2063 | -558 | | 44.8 |
| cc_level_shifter_safe_high | fast_cold | 2425 | -674 | | 55.9 |
| cc_level_shifter_bottom | tt | | | 245 | 17.0 |
| cc_level_shifter_bottom | fast_cold | | | 288 | 21.7 |

VBN and VBP draw under 0.003 fJ. The hand check takes every node's capacitance (its extracted wiring, the gates on it from the oxide thickness of the process specification, and its junctions) times the node's measured swing, plus the 50 fF load, times VIN. The simulated VIN energy of cc_level_shifter is 0.95 to 0.96 of that figure at every corner (row ls_energy_check, held between 0.8 and 1.5), so neither figure is off by a factor of 2. The check leaves out the crowbar current, and the hand figure counts the coupling capacitance between two switching nodes on both of them, which is why the ratio falls just under 1.
