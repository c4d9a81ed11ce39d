# Non-overlapping clock and run cell

Two cells stand between the logic and the shifters. Every unit has a cc_nonoverlap on VDDL that turns its phase square wave into four phases with gaps, and each tile has one cc_run on VIN that turns EN into RUN for S2's blocking devices and into the force of the top shifters (architecture, "Timing chain" and "Safe state, power-up and enable"; third review T2 and T3).

| Cell | Ports | Devices |
|---|---|---|
| cc_nonoverlap | PHASE EN T1 T2 B1 B2 VDDL VSS | 64 sg13_lv |
| cc_run | EN RUN FORCE_S1 FORCE_S2 VIN VBR VBP VSS | 21 sg13_hv |

## cc_nonoverlap

| Port | Level |
|---|---|
| PHASE | VDDL logic from the phase generator: high in phase 1 (S1 and S3 closed), low in phase 2 (S2 and S4 closed) |
| EN | VDDL logic; low puts the unit in its safe code at once |
| T1, T2 | high while S1, S2 is to be closed; each drives the IN of one top shifter (about 10 fF after extraction since the top shifters are pulse-triggered, 157 fF before) |
| B1, B2 | high while S3, S4 is to be closed; each drives the IN of one bottom shifter (about 34 fF) |

In the safe code S1 and S4 are closed and S2 and S3 open, so T1 and B2 are high. A flip-flop clocked by PHASE rising takes EN, and EN low clears it at once. Its output Q gates the phases: the top pair asks for T2 = PHASE low and Q, and the bottom pair for B1 = PHASE high and Q. EN falling therefore gives the safe code at once from either phase, and EN rising takes effect only as PHASE next enters phase 1, where leaving the safe code moves only the bottom pair (B2 falls, B1 rises). PHASE enters both gating gates directly, so Q rising just after PHASE cannot glitch them, and the slave latch holds Q through a consensus term while PHASE has fallen and its inverse has not yet risen.

Each output is one gate and an inverter. The gate takes what its side asks for, straight from PHASE (or from PB, PHASE inverted) and Q, and the other output of its pair after one slow inverter (K). T1 and B2 are OAI gates, (PHASE or QB) and K, (PB or QB) and K, and T2 and B1 are three-input NANDs, PB, Q and K, PHASE, Q and K. An output can therefore rise only after the other output of its pair has fallen at the cell's pin and K has risen behind it, so the gap holds on every change of the pair, into and out of the safe code, whatever the load. The slow inverter's pull-up sets the gap: an lv PMOS 0.36 um wide and 1.3 um long, which charges the gate input it drives slowly and draws little charge itself. T2 and B2 take PB, which can fall after Q has risen when the unit leaves the safe code in phase 1. T2 cannot glitch then, because T1 is high and holds T2's K low, and B2 only falls.

The cell was first drawn for the 157 fF input of the earlier top shifters, with two cross-coupled NORs, output buffers of 24 and 72 um and two-stage delays, and drew 521 fJ per transition from VDDL at tt. With the pulse-triggered shifters' 10 fF input it was redrawn with small devices (0.36 to 1 um), one gate and one delay stage per output instead of five stages, and the ask gates folded into the output gates, which took away four nets that crossed from the flip-flop's rows to the pairs' rows. The flip-flop sits between the two pairs' rows, each pair's loop (gate 1, delay 1, gate 2, delay 2) is folded into its row so that no link spans more than two of its parts, and PHASE and PB, and each output and its K and gate node, are kept a pitch apart because they swing opposite. The cell holds 64 devices in 2070 um2, against 92 in 3214 um2 before. Most of what it still draws is the wiring of the row generator's channels, about 10 fF on every switching net.

## cc_run

| Port | Level |
|---|---|
| EN | VDDL logic; it reaches the cell only through the gate of MNE |
| RUN | VSS while disabled, VIN while running; the gates of the eight blocking devices of S2 |
| FORCE_S2, FORCE_S1 | VIN while disabled (forced), VBP while running; each drives the FORCE of one top shifter per unit |
| VBR | cc_vbn_bias, two thirds of VIN |
| VBP | the floor clamp's reference, VIN - 3.0 V and not below 0 V (not built yet; the benches drive it) |

A weak PMOS (MPW, gate on VBP) holds X on VIN unless MNE pulls it down through an NMOS cascode on VBR and a PMOS cascode on VBP. While running, X low turns on MPR, which holds Y on VIN, and NX, under the cascodes, sits at VSS. When EN falls, NX rises first, because the pull-up charges it through the cascodes, and turns on MNW, which pulls Y down through two cascodes against MPR. Y low forces FORCE_S2 through an inverter between VIN and VBP and turns on a keeper that takes X to VIN. FORCE_S1 follows through two slow inverters, so S2 is forced open before S1 is forced closed. RUN comes from a cascoded stage: two PMOS gated by FORCE_S2 and VBR, and two NMOS gated by VBR and NX. No device has more than VIN - VBP across its gate: X and Y stop a PMOS threshold above VBP, and MNY, gated by FORCE_S2, takes Y down to VBP once the force is on.

Three devices are there for the VIN ramp with EN and VDDL at 0 V. MNZ pulls Y to VBP with its gate on VIN, the one device that has its full gate drive while VIN passes a threshold, so that the cell comes up disabled. MQX has its well on VIN rather than on X, because a well on X holds X near VSS while VIN ramps. RUN's PMOS cascode has its gate on VBR, not VBP, so that it stays off until VIN is about three thresholds and the force is up; it then has only VIN / 3 of gate drive and is 24 um wide. The weak devices set the currents: the pull-up and MNZ are long (35 and 80 um), and they draw current only while the cell runs.

## Results

`signoff run signoff/primitives.toml` on the cells of commit e6ba418 (run before its energy check row was added; the noc_energy_check figures come from `signoff sim` of the noc bench on the same cells), Magic extraction with parasitics "c". The noc bench loads each output with the extracted input of the shifter it drives (157 fF on T1 and T2, 34 fF on B1 and B2). The run bench loads each force line with eight top shifters' FORCE (the larger of the two cells) and RUN with eight S2 gates of cc_switch_top, which stands in for the blocking device until cc_switch_top is redrawn; its cascode bias (VBN then, VBR now) comes from a source at two thirds of VIN, and from cc_vbn_bias in the ramp. Stress is the worst of VIN 3.0 and 3.6 V over every run of the bench.

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| noc_gap (ns) | at least 0.5 | 1.24 | 2.03 | 0.81 | 1.22 | 1.30 |
| noc_gap_tt (ns) | 1.1 to 1.4 | 1.24 | | | | |
| noc_enter_gap (ns) | at least 0.5 | 1.27 | 2.07 | 0.83 | 1.33 | 1.33 |
| noc_leave_gap (ns) | at least 0.5 | 1.46 | 2.41 | 0.94 | 1.53 | 1.54 |
| noc_wait (ns) | at least 0 | 1.35 | 2.25 | 0.88 | 1.88 | 1.16 |
| run_off (ns) | at most 200 | 121 | 168 | 124 | 98 | 182 |
| run_order (ns) | at least 1 | 5.2 | 6.6 | 4.2 | 4.1 | 6.4 |
| run_on (ns) | at most 200 | 30 | 42 | 21 | 24 | 36 |
| run_disabled_current (nA) | at most 50 | 0.001 | 0.43 | 0.001 | 0.0002 | 1.17 |
| run_running_current (uA) | at most 5 | 2.52 | 1.78 | 3.39 | 2.97 | 1.99 |
| run_stress (V) | at most 3.3 | 3.25 | 3.22 | 3.25 | 3.24 | 3.24 |

The noc gaps are the time from the last output of the phase that ends falling through VDDL/2 to the first output of the next phase rising through it. noc_wait is measured from the PHASE rise that lets the unit out of the safe code, so a positive figure means no output moved before it. run_off holds with EN falling in 1 ns; with EN and VDDL falling together over 1 us the cell is disabled before EN reaches 0.3 V at every corner but fs_hot (99 ns after it there), because MNE stops conducting at its threshold. In the VIN ramp RUN stays under 0.039 V in all 30 mismatch samples at tt (run_ramp_low).

Two weaknesses stand open.
- run_ramp_force is missed: 100 % in all 30 samples at tt, and in single runs at every corner of the lock. With EN and VDDL at 0 V, both forces stay near 0 V until VIN passes about 1.2 V on the 10 us ramp, and follow VIN from there. Below that no hv device of the cell has a threshold of gate drive, and Y, which decides the forces, sits where the capacitances put it. MNZ, the well of MQX on VIN and RUN's cascode on VBR (then called VBN) were added for this ramp and took RUN from 1.3 to 2.1 V down to under 0.04 V at tt; the forces still come late. It stands in signoff/pending.
- In single runs at the hot corners RUN reaches 0.34 V (slow_hot, 3.0 V), 0.51 V (slow_hot, 3.6 V) and 0.41 V (fs_hot, 3.6 V) in the ramp, over the 0.3 V that run_ramp_low holds at tt. The row runs its 30 samples at tt only, so this stands in signoff/pending under its own key, carpetcap:corners:run_ramp_low.

run_off has 18 ns of margin at fs_hot, and run_stress 0.05 V at fast_cold.

### With the pulse-triggered top shifters

The top shifters were redrawn as pulse-triggered set/reset shifters in commit 5b6156e (doc/level_shifters.md). Their IN is now about 10 fF, so the noc bench loads T1 and T2 with that instead of 157 fF, and their FORCE is about 6 fF. The bias of cc_run, two thirds of VIN, is now the bias cell's VBR, because the shifters' VBN moved to half of VIN. Row run_release holds the force's release after EN rises: an edge that reaches a top shifter while its force is still asserted is lost (fourth review, U4). `signoff run signoff/primitives.toml` on commit 5b6156e:

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| noc_gap (ns) | at least 0.5 | 1.16 | 1.89 | 0.76 | 1.09 | 1.23 |
| noc_gap_tt (ns) | 1.1 to 1.4 | 1.16 | | | | |
| noc_enter_gap (ns) | at least 0.5 | 1.27 | 2.07 | 0.83 | 1.33 | 1.33 |
| noc_leave_gap (ns) | at least 0.5 | 1.46 | 2.41 | 0.94 | 1.53 | 1.54 |
| noc_wait (ns) | at least 0 | 1.35 | 2.25 | 0.88 | 1.88 | 1.16 |
| run_off (ns) | at most 200 | 119 | 166 | 123 | 97 | 181 |
| run_order (ns) | at least 1 | 3.5 | 4.6 | 2.9 | 2.7 | 4.7 |
| run_on (ns) | at most 200 | 29 | 41 | 20 | 23 | 35 |
| run_release (ns) | at most 200 | 21 | 28 | 16 | 17 | 25 |
| run_stress (V) | at most 3.3 | 3.25 | 3.22 | 3.25 | 3.24 | 3.24 |

The noc cell's energy from VDDL fell with its load, to 521 fJ per transition at tt and 645 fJ at fast_cold (noc_energy_check 0.95 to 1.02); its output stages are still sized for the 157 fF of the earlier shifters. In the VIN ramp RUN stays under 0.066 V in all 30 samples at tt, a little higher than the 0.039 V of the earlier bias cell. At the crossings (`make crossings` on the same cells, single runs):

| Crossing | noc gap (ns) | enter gap (ns) | leave gap (ns) | wait (ns) | run_off (ns) | order (ns) | run_on (ns) | release (ns) | stress (V) | RUN in the ramp (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, VDDL 1.08 V | 1.33 | 1.64 | 1.89 | 2.29 | 107 | 3.0 | 53 | 24 | 3.23 | 0.038 |
| ff, 125 C, 3.0 V, VDDL 1.32 V | 1.06 | 1.14 | 1.32 | 0.99 | 159 | 4.3 | 24 | 20 | 3.22 | **1.12** |
| tt, VDDL 1.08 V, VIN 3.6 V | 1.36 | 1.53 | 1.76 | 1.74 | 120 | 3.6 | 26 | 21 | 3.23 | 0.070 |

RUN in the ramp at ff and 125 C stays the open item carpetcap:corners:run_ramp_low.

## Crossings

`signoff sim signoff/crossings.toml noc run --samples 0` on the cells of commit e6ba418, outside CI, single runs on 2026-12-25:

| Crossing | noc gap (ns) | enter gap (ns) | leave gap (ns) | wait (ns) | run_off (ns) | order (ns) | run_on (ns) | running (uA) | stress (V) | RUN in the ramp (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, VDDL 1.08 V | 1.50 | 1.64 | 1.89 | 2.29 | 109 | 4.5 | 54 | 3.01 | 3.23 | 0.035 |
| ff, 125 C, 3.0 V, VDDL 1.32 V | 1.13 | 1.14 | 1.32 | 0.99 | 160 | 5.8 | 25 | 2.15 | 3.22 | **1.07** |
| tt, VDDL 1.08 V, VIN 3.6 V | 1.48 | 1.53 | 1.76 | 1.74 | 121 | 5.2 | 27 | 2.42 | 3.23 | 0.039 |

Both cells work at every crossing and every row holds there but the ramp: at ff and 125 C RUN reaches 1.07 V while VIN ramps, the worst of the hot cases listed under carpetcap:corners:run_ramp_low (which path lifts RUN there has not been traced yet), and the forces come up late as everywhere (run_ramp_force).

## Energy and static current

The noc bench prints the energy per transition from VDDL over two running periods, as half of the charge drawn per period times VDDL, with the four loads included: 734 fJ at tt and 899 fJ at fast_cold in the run above (591 fJ at slow_hot). The hand check takes every node that switches while running (extracted wiring, gates and junctions from the process specification) and the four loads, charged to VDDL once a period: 750 fJ at tt, so the simulated figure is 0.98 of it; over the corners the ratio is 0.97 to 1.01 (row noc_energy_check, held between 0.8 and 1.5). Eight units at 15 MHz draw 8 x 2 x 15 MHz x 734 fJ = 0.18 mW from VDDL at tt.

cc_run draws from VIN 0.0002 to 1.2 nA with EN low (the cell has no VDDL pin, so this is also the case with VDDL absent) and 1.8 to 3.4 uA with EN high, over the corners of the lock (run_disabled_current, run_running_current). The running current flows through the weak pull-up MPW and through MNZ.

## Second measurement

tests/test_timing_benches.py runs the schematic of each cell at tt in ngspice with ngspice's own `meas` on the same run, and holds our measurement to it: the running gap at PHASE's fall (the last of T1 and B1 falling to the first of T2 and B2 rising) and the order of the two forces at the middle of their swing, within a few picoseconds. A swapped edge, a swapped sense or a factor of 2 in either measurement fails there.
