# Level shifters and the VBN bias

Every unit takes its two phases from the 1.2 V logic into two driver domains. The top switches (S1, S2) are driven between VIN and the top floor VTF, which is VOUT in operation and VIN - 3.0 V once a load has pulled VOUT down. The bottom switches (S3, S4) are driven between VSS and VOUT. Four cells do this:

| Cell | Ports | Output | Devices |
|---|---|---|---|
| cc_level_shifter | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VTF | 30 sg13_hv |
| cc_level_shifter_safe_high | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VIN | 30 sg13_hv |
| cc_level_shifter_bottom | IN OUT VOUT VDDL VSS | VSS to VOUT | 12: 2 sg13_lv, 10 sg13_hv |
| cc_vbn_bias | VIN VBN VSS | VBN = 2 VIN / 3 | 55 sg13_hv (36 in the three diodes, 19 as decoupling) |

The two top cells are one function, `level_shifter(layout, safe="low" | "high")`. Which one a driver chain needs depends on its number of inversions: in the safe state S1 is closed and S2 open, so both switch gates sit on VTF, and a chain with an odd number of inverters needs the safe-high cell. Any other value of `safe` is refused with a SizeError.

## Port levels

| Port | Level |
|---|---|
| IN | VDDL logic, 0 to 1.08..1.32 V |
| FORCE | top-domain logic from the run cell: released between VBP and VBP + 0.3 V, asserted at VIN |
| OUT | VTF to VIN (top cells), VSS to VOUT (bottom cell), 50 fF of load in every bench |
| VTF | VOUT in operation, at least VIN - 3.0 V (floor clamp, not built yet) |
| VBN | cc_vbn_bias, 2 VIN / 3 |
| VBP | the floor clamp's reference, VIN - 3.0 V and not below 0 V (not built yet; the benches drive it) |

## Top shifter

Every device of the top cells is thick-oxide. At ff and 125 C a 1 um lv NMOS leaks 7.1 nA with 1.32 V across it and an lv gate at 1.32 V draws 0.36 nA/um, while an hv NMOS leaks 0.09 nA/um (benches/device_leakage.sp). The static row allows 10 nA for the whole cell, and an earlier form of this cell with stacked lv pull-downs and lv input inverters drew 26 nA. The price is drive. With the gate at 1.08 V an hv NMOS gives 19 uA/um at ss and 125 C against 195 uA/um for an lv one (benches/device_drive.sp), so the pull-downs are 20 um wide and take their gates straight from IN and from one hv inverter on VDDL. IN therefore carries about 146 fF of gate and junction (the hand estimate of carpetcap.energy from the process specification, wiring left out; 103 fF before the input inverter was doubled for ls_edge), against about 5 fF with the lv pull-downs, and the non-overlap cell has to drive it with edges as sharp as the benches' 0.1 ns.

Each pull-down sits under an hv NMOS cascode with its gate on VBN and an hv PMOS cascode with its gate on VBP. No thin-oxide device is left under the NMOS cascode, so VBN no longer has to keep an lv drain under 1.65 V, and the bias makes two thirds of VIN instead of a half. The cascode then has 2.0 V of gate drive at VIN = 3.0 V instead of 1.5 V, and that is what brings the hv pull-down path back under the 2 ns of ls_delay.

The latch nodes A1 and A2 swing between VBP and VIN. The PMOS cascodes were first planned with their gates on VTF. With VIN - VTF = 1.5 V (VIN 3.0 V, VOUT at VIN/2) that leaves the pulled-down node a PMOS threshold above VTF and the opposite latch PMOS with about 0.3 V of overdrive, and two sizings of that circuit gave 5 to 11 ns before layout at the lock's corners, with no switching at all at ss, -40 C and 3.0 V. VBP sits below VTF in operation and equals it in the floor state, so the latch gets its full swing in operation and its devices keep VIN - VBP, at most 3.1 V, across them in both states.

The cross-coupled latch PMOS (MP1, MP2) are small, so that a pull-down flips the latch easily even at sf_cold. The node that has to rise is pulled up by an assist device (MB1, MB2) with its gate on the other latch node, in series with an enable device (MS1, MS2) whose gate is a copy of the rising node delayed by two inverters. The assist is therefore on only from the moment the other node falls until its own node is high, and it never fights the next pull-down. The enable device sits next to the latch node, because the assist's gate swings by 3 V and would otherwise kick the floating low node below VBP.

A1 and A2 swing opposite by 3 V, and in the first layout their Metal4 trunks ran side by side with 8.4 to 9.5 fF between them. Each edge then kicked the low node up to 0.23 V below VBP, which took the devices it drives to 3.34 V at tt and 3.6 V in a sign-off run of that layout, and the coupling slowed both latch edges. The row generator now keeps nets listed as `apart` at least one free pitch from each other, on their trunks and on overlapping tracks, and A1 to A2 is down to 1.6 fF (1.9 fF in the safe-high cell).

Both cells end in the same two stages. A K stage is driven from both latch nodes: K is pulled up by a PMOS on A2 and pulled down by a PMOS on A1, so each edge of K starts as soon as one latch node falls, and an NMOS on the inverted A1 completes the low level at VTF. While both latch nodes are low the two PMOS overlap and K's edge stretches; a final inverter from K gives OUT a clean edge. In the safe-high cell FORCE opens a PMOS in series with K's pull-up and closes an NMOS from K to VTF, so OUT goes to VIN. In cc_level_shifter FORCE acts on the final inverter instead: it opens a PMOS in series with the inverter's pull-up and closes an NMOS from OUT to VTF.

FORCE also closes a keeper from the latch's safe-side node to VTF. Without VDDL neither pull-down runs, and without the keeper that node floats to the middle while VIN ramps and draws tens of microamperes through the inverters it drives (33 uA in the first run of the force_ramp bench). The keeper's source is VTF, and in operation the latch node it holds goes below VTF. With FORCE released at VTF, as first drawn, the keeper therefore conducted from VTF into the pull-down in every low half-period: 3.5 uA per shifter at ff and 125 C in a schematic run of the earlier cell, which 16 shifters would take from VOUT. FORCE is now released at VBP. The ls bench runs with FORCE 0.3 V above VBP, the top of the window the run cell must hold, and the keeper's current from VTF grows to at most 5 nA at 0.4 V above VBP and 37 nA at 0.6 V (schematic runs at ff and 125 C). Rows ls_vtf_static and ls_high_vtf_static hold the current from VTF under 10 nA.

## Bottom shifter

VOUT is at most 0.55 x 3.6 V = 1.98 V, so the bottom shifter has no cascodes on its PMOS side. The plan asked for lv pull-downs under hv NMOS cascodes with their gates on VDDL. Drawn and sized that way the cell reached 2.02 ns at slow_hot after extraction, with the VDDL-gated cascode as the weakest device in the stack, so its pull-downs are single hv NMOS driven from VDDL. They have the same gate drive as the cascode had and no lv device in series, and no lv device sees VOUT at all. The first inverter after the latch is skewed towards its NMOS, and a copy of it loads the other latch node. The output inverter (4 / 7 um) and the stage before it were widened to hold lsb_edge at VOUT = 1.35 V, where the PMOS has only 1.35 V of gate drive.

## VBN bias

Three equal long PMOS diodes in series, each in a well on its own source, share VIN equally, and VBN is taken two diodes up. Each diode is twelve devices of 0.355 / 20 um in series. MOS capacitance from VBN to VIN and to VSS, in the ratio 14 to 5, makes VBN follow two thirds of VIN on a ramp, which the 6 to 10 nA of the stack could not do alone. With equal decoupling on both sides, as the earlier half-VIN bias had, VBN stayed near 1.57 V for the 5 us after a 10 us ramp to 3.0 V at slow_hot (schematic run).

## VBN and VBP windows

Both top cells hold every row for any VBN from 1.85 to 2.55 V and any VBP from VIN - 3.1 V to VIN - 2.8 V (never below 0 V). The ls bench runs each case at all four corners of the two windows, and the windows are `VBN_WINDOW` and `vbp_window()` in carpetcap/primitives/shifters.py, which the rows vbn_low, vbn_high, vbn_toggle_low and vbn_toggle_high repeat.

| Bound | Set by |
|---|---|
| VBN at least 1.85 V | the NMOS cascode's current, and with it the delay at slow_hot. cc_vbn_bias gives 2.0 V at VIN = 3.0 V, and 16 shifters switching together pull it down to 1.92 V at fs_hot |
| VBN at most 2.55 V | 0.15 V above what the bias gives at VIN = 3.6 V. The cascode's gate stays under 3.3 V from its drain and source up to VBN = 3.3 V, so stress does not set this bound |
| VBP at least VIN - 3.1 V | VIN - VBP across the latch, the cascodes and every device gated by a latch node. The latch nodes overshoot VIN by up to 0.14 V as they rise, and the worst device, a PMOS cascode, reaches 3.24 V |
| VBP at most VIN - 2.8 V | in the floor state the low latch node settles at VBP, and the NMOS devices with their sources on VTF = VIN - 3.0 V must stay off |

Until this change VBN was half of VIN with a window of 1.4 to 1.9 V, whose top was set by the lv pull-downs' drains. With no lv device under the cascode that bound went away, and the rows vbn_high and vbn_toggle_high moved with the window to 2.55 V. The rows ls_lv_stress and ls_high_lv_stress were taken out with the last lv device of the top cells, and the ls bench prints an lv stress figure only for a cell that has an lv device.

A hand check of the bias: three equal diodes in series put VBN at 2 VIN / 3, and the vbn bench reads 2.000 and 2.400 V at VIN 3.0 and 3.6 V at every corner.

## Results

`signoff run signoff/primitives.toml` on commit d910787, Magic extraction with parasitics "c". Delay, skew and edge are at each corner's own VIN with VTF at VIN/2, the worst of the four bias corners. Stress is the worst of VIN 3.0 and 3.6 V, with VTF at VIN/2 and again at VIN - 3.0 V. Static current is at 125 C, the worst of VIN 3.0 and 3.6 V.

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| ls_delay (ns) | 2 | 1.26 | 1.78 | 0.92 | 1.18 | 1.46 |
| ls_skew (ns) | 0.5 | 0.07 | 0.20 | 0.02 | 0.09 | 0.24 |
| ls_static (nA) | 10 | 2.7 | 1.1 | 8.7 | 3.9 | 2.6 |
| ls_stress (V) | 3.3 | 3.23 | 3.22 | 3.23 | 3.25 | 3.22 |
| ls_vtf_static (nA) | 10 | 1.3 | 0.5 | 4.3 | 2.4 | 0.8 |
| ls_high_delay (ns) | 2 | 1.26 | 1.80 | 0.92 | 1.17 | 1.47 |
| ls_high_skew (ns) | 0.5 | 0.10 | 0.21 | 0.02 | 0.07 | 0.27 |
| ls_high_static (nA) | 10 | 2.6 | 1.1 | 8.3 | 3.7 | 2.5 |
| ls_high_stress (V) | 3.3 | 3.20 | 3.20 | 3.21 | 3.22 | 3.19 |
| ls_edge (ns) | 0.5 | 0.22 | 0.39 | 0.14 | 0.16 | 0.32 |
| ls_high_edge (ns) | 0.5 | 0.22 | 0.36 | 0.14 | 0.16 | 0.30 |
| force_time (ns) | 5 | 1.02 | 2.19 | 0.59 | 0.78 | 1.54 |
| lsb_delay (ns) | 2 | 1.13 | 1.61 | 0.81 | 1.04 | 1.24 |
| lsb_skew (ns) | 0.5 | 0.20 | 0.34 | 0.19 | 0.26 | 0.27 |
| lsb_edge (ns) | 0.5 | 0.31 | 0.39 | 0.24 | 0.27 | 0.35 |
| lsb_hv_stress (V) | 3.3 | 2.20 | 2.17 | 2.20 | 2.17 | 2.22 |
| lsb_lv_stress (V) | 1.65 | 1.21 | 1.08 | 1.33 | 1.08 | 1.33 |
| vbn_current (nA) | 50 | 7.3 | 5.9 | 9.8 | 8.8 | 6.5 |
| vbn_toggle_low (V) | 1.85 | 2.11 | 1.93 | 2.30 | 2.32 | 1.92 |

The output swings fully in the floor state at every corner (ls_floor_swing, at least 100.4 %). With VDDL at 0 V and FORCE on VIN, both top cells hold their safe side within 0.003 % of their swing while VIN ramps, and draw at most 0.24 nA from VIN after it, in 30 mismatch samples (force_ramp_hold, force_ramp_current). VBN is inside its window before VIN reaches 3.0 V on a 10 us ramp at every corner (vbn_settle reads 0 us). Every row of this page is met. The rows with the least margin are ls_stress (3.25 V against 3.3 V at sf_cold and 3.6 V; it was 3.21 V before the K stage), ls_static (8.7 nA against 10 nA at ff and 125 C; it was 6.5 nA) and vbn_toggle_low (1.92 V against 1.85 V at fs_hot).

The vbn bench's run with 16 shifters on one bias no longer starts from an operating point: with these cells ngspice reached it at tt only through a transient, which our runs count as a failure, because a long diode stack need not have settled by then. The run now starts from 0 V, every supply rises in two periods with the input low while 1 S holds VBN on the bias's own operating point scaled with VIN, the hold is let go one period later, and the input toggles for 12 periods from the period after. VBN is judged from the moment it is let go. The figures moved by at most 2 mV against the earlier start (tt 2.112 V against 2.113 V, fs_hot 1.917 V against 1.920 V).

### How ls_edge was met

The first cc_level_shifter drove OUT straight from the latch nodes: a PMOS on A1 pulled it up, a PMOS on A2 pulled it down, and an NMOS on the inverted A2 completed the low level. Each edge of OUT started as soon as one latch node fell, but the pull-up and the PMOS pull-down overlapped until the rising latch node turned the other off, which stretched the middle of the edge to 1.19 ns at slow_hot (0.75 ns at tt; commit 23fb51a). Both edges wait for the rising latch node, so no stage driven from the latch alone can be fast and clean at once. These stages were run at schematic level with estimated wiring, over the four bias corners, at slow_hot (the first stage reads 1.78 ns of delay and 1.25 ns of edge there):

| Output stage of cc_level_shifter | ls_edge | ls_delay | ls_static at ff, 125 C |
|---|---|---|---|
| the safe-high cell's K stage, K forced high through the output inverter's FORCE devices (32 um PMOS) | 0.38 ns | 1.88 ns | |
| a K stage set and reset by pulses from each latch node's fall to its delayed copy, held by a weak inverter from OUT | 0.55 to 1.03 ns | 1.88 to 2.03 ns | |
| the first stage with the NMOS on the inverted A2 at 0.5 to 1 um | 1.61 to 2.36 ns | 1.83 to 1.91 ns, with 0.67 to 0.91 ns of skew | |
| K stage and final inverter as in the first row, NMOS on the inverted A1 at 4 um, input inverter doubled (8 / 24 um), FORCE PMOS and final PMOS 20 um each (the present cell) | 0.34 ns | 1.81 ns | 8.8 nA |
| the same with 24 um or 32 um FORCE and final PMOS | 0.34 ns | 1.80 ns | 9.3 and 10.2 nA |

The first row met the edge but left ls_delay about 50 ps in that harness. Two changes bought the delay back. The input inverter's hv PMOS has only VDDL of gate drive, and doubling it takes about 0.2 ns off the edge that goes through it (1.78 to 1.66 ns for the first stage in the harness). A wider NMOS under K (4 um instead of 2 um) speeds K's low level, but more than 4 um fights K's pull-up and slows the other edge (2.1 ns at 6 um). The same wider input inverter took the safe-high cell from 1.95 to 1.80 ns after extraction. The FORCE PMOS in series with the final inverter's pull-up leaks at ff and 125 C, which sets its width against ls_static. The price is energy: cc_level_shifter now draws 2.48 pJ from VIN per transition at tt against 1.71 pJ before (see Energy per transition).

## How the static row was met

The lock's ls_static allows 10 nA at 125 C, and the fast_cold corner (ff, 3.6 V, VDDL 1.32 V) sets it. These forms of the top cell were run before the present one:

| Form | ls_static at ff, 125 C | ls_delay at slow_hot | Run |
|---|---|---|---|
| PMOS cascodes on VTF, lv pull-downs (the plan's circuit) | 24.4 nA | 11 ns | schematic |
| lv input inverters, stacked lv pull-downs of 4 um | 25.9 nA | 1.90 ns | extracted, commit 1b69b3e |
| stacked lv input inverters, narrower stacked pull-downs | 13.8 nA | 2.57 ns | schematic |
| hv pull-downs, VBN = VIN/2, FORCE released at VTF | 8.9 nA | 2.93 ns | schematic |
| hv pull-downs and hv input inverter, VBN from 1.35 V at VIN 3.0 V, FORCE released at VBP | 5.4 nA | 1.97 ns, skew 0.77 ns | schematic with estimated wiring |
| the same with VBN = 2 VIN / 3 | 6.5 nA | 1.78 ns, skew 0.40 ns | extracted, commit 23fb51a |
| the same with the K stage, the forced final inverter and the doubled input inverter (the present cell) | 8.7 nA | 1.78 ns, skew 0.20 ns | extracted, this page's run |

The schematic runs with estimated wiring put 15 fF on each latch node, 5 fF between them and 4 to 8 fF on the other nodes. On the 4 um stacked-lv cell they gave 1.90 ns, 1.26 ns of edge and 26.1 nA against 1.90 ns, 1.27 ns and 25.9 nA after extraction. On the cells of commit 23fb51a they gave 6.51 nA from VIN and VDDL and 1.41 nA from VTF at ff and 125 C, against 6.50 nA and 1.41 nA after extraction, and on the present cells 8.77 and 4.29 nA against 8.75 and 4.28 nA (safe-high cell 8.29 and 3.88 nA against 8.27 and 3.87 nA), which serves as the second simulation of the static figures. These schematic runs were made with a script outside the repository.

## Crossings

`signoff/crossings.toml` holds the crossings that the lock's corners leave out, and `make crossings` runs the benches there. These figures are from single runs on 2026-12-25 (the ls bench with `--all`, so every part at the crossing's own supply and temperature), with the cells of the Results section.

| Crossing | ls_delay (ns) | ls_skew (ns) | high delay (ns) | static (nA) | hv stress (V) | force (ns) | lsb_delay (ns) | lsb_skew (ns) | lsb_edge (ns) | VBN toggling (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, VDDL 1.08 V | 1.69 | 0.09 | 1.69 | 0.0001 | 3.15 | 1.28 | 1.41 | 0.29 | 0.39 | 1.928 to 2.003 |
| ff, 125 C, 3.0 V, VDDL 1.32 V | 1.13 | 0.19 | 1.12 | 8.5 | 3.13 | 1.41 | 0.98 | 0.17 | 0.27 | 1.920 to 2.001 |
| tt, VDDL 1.08 V, VIN 3.6 V | 1.36 | 0.13 | 1.35 | 0.005 | 3.23 | 0.87 | 1.18 | 0.25 | 0.31 | 2.310 to 2.405 |

No cell stops working at a crossing, and every row holds there: the top cells' edges are 0.31 ns at most (ss, -40 C), and the static column is the larger of the two top cells. The safe-high cell took 2.13 ns at ss and -40 C with the cells of commit 23fb51a; the doubled input inverter brought it to 1.69 ns, and the pending row carpetcap:crossings:ls_high_delay is gone.

## Energy per transition

Printed by the ls and ls_bottom benches over one whole period at the nominal biases, as half of the charge drawn from each rail times its voltage, from the run of the Results section. A negative figure is charge returned into that rail.

| Cell | Corner | VIN (fJ) | VTF (fJ) | VOUT (fJ) | VDDL (fJ) |
|---|---|---|---|---|---|
| cc_level_shifter | tt | 2477 | -737 | | 47.6 |
| cc_level_shifter | fast_cold | 2892 | -871 | | 60.0 |
| cc_level_shifter_safe_high | tt | 2155 | -561 | | 47.7 |
| cc_level_shifter_safe_high | fast_cold | 2529 | -672 | | 60.2 |
| cc_level_shifter_bottom | tt | | | 262 | 17.0 |
| cc_level_shifter_bottom | fast_cold | | | 310 | 21.7 |

VBN and VBP draw under 0.15 fJ. The hand check takes every node's capacitance (its extracted wiring, the gates on it from the oxide thickness of the process specification, and its junctions) times the node's measured swing, plus the 50 fF load, times VIN. The simulated VIN energy of cc_level_shifter is 1.06 to 1.12 of that figure over the corners, and that of the safe-high cell 0.94 to 0.98 (row ls_energy_check, held between 0.8 and 1.5 for cc_level_shifter), so neither figure is off by a factor of 2. The check leaves out the crowbar current, which the K stage adds while both latch nodes are low, and the hand figure counts the coupling capacitance between two switching nodes on both of them.

The energy is large. cc_level_shifter draws about 2.5 pJ from VIN per output transition at tt (1.7 pJ before its K stage, commit 23fb51a) and returns about 0.74 pJ into VTF, which is VOUT in operation; the safe-high cell draws 2.2 pJ. 16 shifters at 15 MHz then cost about 1.1 mW from VIN against the 1.5 mW that a tile delivers at 1 mA, less what returns into VOUT. Most of it charges the latch nodes and the cascode nodes through their 3 V swing and the wiring of the cell. This is the main open problem of the top shifter, and the sizing study has to count it.
