# Non-overlapping clock and run cell

Two cells stand between the logic and the shifters. Every unit has a cc_nonoverlap on VDDL that turns its phase square wave into four phases with gaps, and each tile has one cc_run on VIN that turns EN into RUN for S2's blocking devices and into the force of the top shifters (architecture, "Timing chain" and "Safe state, power-up and enable"; third review T2 and T3).

| Cell | Ports | Devices |
|---|---|---|
| cc_nonoverlap | PHASE EN T1 T2 B1 B2 VDDL VSS | 79 sg13_lv (one of them a MOS capacitor) |
| cc_run | EN RUN FORCE_S1 FORCE_S2 VIN VBR VBP VSS | 23 sg13_hv (two of them decaps) |

## cc_nonoverlap

| Port | Level |
|---|---|
| PHASE | VDDL logic from the phase generator: high in phase 1 (S1 and S3 closed), low in phase 2 (S2 and S4 closed) |
| EN | VDDL logic; low puts the unit in its safe code after the wait (7 ns at tt) |
| T1, T2 | high while S1, S2 is to be closed; each drives the IN of one top shifter (about 10 fF after extraction since the top shifters are pulse-triggered, 157 fF before) |
| B1, B2 | high while S3, S4 is to be closed; each drives the IN of one bottom shifter (about 34 fF) |

In the safe code S1 and S4 are closed and S2 and S3 open, so T1 and B2 are high. A flip-flop clocked by PHASE rising takes EN, and EN low clears it at once. Its output Q gates the phases: the top pair asks for T2 = PHASE low and Q, and the bottom pair for B1 = PHASE high and Q. EN rising takes effect only as PHASE next enters phase 1, where leaving the safe code moves only the bottom pair (B2 falls, B1 rises). PHASE enters the gating gates directly, so Q rising just after PHASE cannot glitch them, and the slave latch holds Q through a consensus term while PHASE has fallen and its inverse has not yet risen.

Each output is one gate and an inverter. The gate takes what its side asks for and the other output of its pair after one slow inverter (K). T1 and B2 are OAI gates, (PHASE or QDB) and K, (PB or QDB) and K, B1 is a three-input NAND of PHASE, Q and K, and T2 a NAND of PB, Q and K whose pull-up is described below. An output can therefore rise only after the other output of its pair has fallen at the cell's pin and K has risen behind it, so the gap holds on every change of the pair, into and out of the safe code, whatever the load. The slow inverter's pull-up sets the gap: an lv PMOS 0.36 um wide and 1.5 um long, which charges the gate input it drives slowly and draws little charge itself. T2 and B2 take PB, which can fall after Q has risen when the unit leaves the safe code in phase 1. T2 cannot glitch then, because T1 is high and holds T2's K low, and B2 only falls.

EN is asynchronous to PHASE. It reaches every unit of a tile at once and resets the phase generator, which can move PHASE just after it, so when EN falls some unit is always within a few nanoseconds of a PHASE edge. A top shifter takes a pulse on its input only if the pulse outlasts its own delay chain (doc/level_shifters.md, "Short input pulses"), and with a shorter T2 pulse S2's shifter keeps its rising edge and loses the falling one, so S2 stays closed while S1 closes. The cell therefore obeys EN falling after a wait. QD is a copy of Q whose fall comes late: an inverter of QB whose pull-down is starved by an lv NMOS 0.36 by 1.5 um with its gate on VDDL, into a 3.5 by 3.5 um lv MOS capacitor. QDB and QDS are its sharp inverse and copy. T1 and B2 ask for the safe code through QDB. T2's pull-up holds PB behind a PMOS on QB, so once Q has fallen PB no longer lowers T2, and a PMOS on QDS does once the wait has passed. B1 falls with Q at once, which the bottom shifter, a level-following latch, takes whatever the pulse. During the wait T2 and B1 start no change, whatever PHASE does, so a T2 that has risen stays high for at least the wait, less the time since it rose, and a T1 that has fallen stays low until the wait is over. T1 and B2 still follow PHASE with their gaps during the wait, as they do while the unit runs, so the cell relies on PHASE not moving in the last nanoseconds of the wait: a PHASE fall there would give T1 a low pulse shorter than S1's shifter takes, and S1 would stay open until the force closes it. The phase generator's reset moves PHASE within a few nanoseconds of EN, and the bench's case with EN 1 ns before PHASE holds. T2 falls 7.1 ns after EN at tt, 12.4 ns at slow_hot and 4.5 ns at fast_cold (Results, "EN falling near a PHASE edge"), against the 2.5 ns and 4.75 ns that S2's shifter needs at tt and slow_hot. None of QD, QDB and QDS moves while the unit runs, so the wait costs no energy per period.

Q falling can also cut T2's gate node (T2X) half-way down, as T1K rises towards the end of the gap. A keeper on T2X, a latch of two stacks of three devices gated by T2 and by Q, QB, QDB and QDS, conducts only during the wait. It settles T2X on the side it has reached, and it lets go as QDS falls, so that it never fights the gate while the unit runs or at the end of the wait. How long it takes to settle limits the shortest T2 pulse. A sweep of EN's offset after PHASE falls at tt, in steps down to 0.2 ps around the offset from which T2 no longer rises (the noc_en bench's deck on the extracted cells of this change, run outside the repository), gave no T2 pulse under 5.1 ns, and with that pulse the shifter outputs still kept 1.5 ns between S2's opening and S1's closing. At slow_hot the same sweep in 20 ps steps gave no pulse under 10.8 ns. Q falls sharply because EN's pull-up of QB and Q's inverter are 1 um wide; they do not move while the unit runs.

The cell holds 79 devices in five lines of two rows: the top pair, the flip-flop with QDB's and QDS's inverters, the bottom pair, and at the top the starved inverter with its capacitor, which beside the flip-flop widened the cell and lengthened every net that switches. Each pair's loop (gate 1, delay 2, delay 1, gate 2) is folded into its line so that no link spans more than two of its parts, and PHASE and PB, and each output and its K and gate node, are kept a pitch apart because they swing opposite. Most of what the cell draws is the wiring of the row generator's channels, about 10 fF on every switching net.

## cc_run

| Port | Level |
|---|---|
| EN | VDDL logic; it reaches the cell only through the gate of MNE |
| RUN | VSS while disabled, VIN while running; the gates of the eight blocking devices of S2 |
| FORCE_S2, FORCE_S1 | VIN while disabled (forced), VBP while running; each drives the FORCE of one top shifter per unit |
| VBR | cc_vbn_bias, two thirds of VIN |
| VBP | the floor clamp's reference, VIN - 3.0 V and not below 0 V (not built yet; the benches drive it) |

A weak PMOS (MPW, gate on VBP) holds X on VIN unless MNE pulls it down through an NMOS cascode on VBR and a PMOS cascode on VBP. While running, X low turns on MPR, which holds Y on VIN, and NX, under the cascodes, sits at VSS. When EN falls, NX rises first, because the pull-up charges it through the cascodes, and turns on MNW, which pulls Y down through two cascodes against MPR. Y low forces FORCE_S2 through an inverter between VIN and VBP and turns on a keeper that takes X to VIN. FORCE_S1 follows through two slow inverters, so S2 is forced open before S1 is forced closed. RUN comes from a cascoded stage: two PMOS gated by FORCE_S2 and VBR, and two NMOS gated by VBR and NX. No device has more than VIN - VBP across its gate: X and Y stop a PMOS threshold above VBP, and MNY, gated by FORCE_S2, takes Y down to VBP once the force is on.

The VIN ramp with EN and VDDL at 0 V is decided before any device has a threshold of gate drive, so the cell holds its disabled state there with two MOS decaps. MDX (5 x 5 um, gate on X, well on VIN) makes X follow VIN, which keeps MPR off, and MDY (6 x 6 um, gate on Y, in a well of its own on VBP, so it is accumulated at any Y) holds Y at VBP. Y low turns on MPF, so both forces are within 10 % of VIN from VIN = 0.42 to 0.65 V on at 125 C, 0.80 to 0.83 V at tt and 0.85 to 0.91 V at -40 C (1.03 V at the ss, -40 C crossing), and MRU is off before RUN's PMOS cascode can conduct. Once VIN has a threshold, MNZ (gate on VIN) holds Y at VBP and MPW holds X at VIN. The keeper MPK is 0.5 x 8 um, short because the gate area of a long keeper ties Y to VIN on a ramp. It conducts only while Y is low, so it costs no running current, and it still loses to MNE at sf_cold. MQX has its well on VIN rather than on X, because a well on X holds X near VSS while VIN ramps. RUN's PMOS cascode has its gate on VBR, not VBP, so it has only VIN / 3 of gate drive while running and is 24 um wide. The weak devices set the currents: the pull-up and MNZ are long (35 and 80 um), and they draw current only while the cell runs. FB is routed apart from FORCE_S2, because FORCE_S2 falling at enable kicks FB below VBP and adds to the stress of FORCE_S1's inverter.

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

Two weaknesses stood open at that commit, and both are mended in "RUN in the VIN ramp" below.
- run_ramp_force is missed: 100 % in all 30 samples at tt, and in single runs at every corner of the lock. With EN and VDDL at 0 V, both forces stay near 0 V until VIN passes about 1.2 V on the 10 us ramp, and follow VIN from there. Below that no hv device of the cell has a threshold of gate drive, and Y, which decides the forces, sits where the capacitances put it. MNZ, the well of MQX on VIN and RUN's cascode on VBR (then called VBN) were added for this ramp and took RUN from 1.3 to 2.1 V down to under 0.04 V at tt; the forces still came late.
- In single runs at the hot corners RUN reaches 0.34 V (slow_hot, 3.0 V), 0.51 V (slow_hot, 3.6 V) and 0.41 V (fs_hot, 3.6 V) in the ramp, over the 0.3 V that run_ramp_low holds at tt. The row runs its 30 samples at tt only, so the hot corners were not judged.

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

RUN in the ramp at ff and 125 C was mended later (RUN in the VIN ramp, below).

### RUN in the VIN ramp

With the cells of commit 64785c7 RUN rose well over 0.3 V during the ramp at the hot corners: 0.81 and 1.26 V at slow_hot (VIN 3.0 and 3.6 V), 1.08 and 1.23 V at fs_hot, and 1.12 V at the ff, 125 C crossing (`signoff sim signoff/primitives.toml run` at every corner of the lock, 30 samples at tt, and a scratch run of the same bench on the same extracted netlist at ff, 125 C). run_ramp_low ran its samples only at tt, where RUN stayed under 0.065 V.

The path was traced in the ramp deck of the slow_hot run at 3.0 V, rerun with the drain current of every device saved. Between VIN = 0.75 and 1.27 V the force was not yet up (FORCE_S2 at most 0.28 V), so MRU was fully on, and MRC, with VIN / 3 of gate drive, passed 97 nA at VIN = 0.90 V, 355 nA at 1.05 V and 1.1 uA at 1.20 V at 125 C. The pull-down passed 1 to 6 nA, because NX sat at 0.15 to 0.32 V, VBR less a threshold of MNC. RUN's load of 782 fF charged to 0.81 V by VIN = 1.28 V. At VIN = 1.20 V the load took 1092 nA against 1120 nA through MRC and 3 nA through MRN, so no junction path of note is involved, and MRC's well on VIN adds nothing either, because its source R1 sat at VIN. Once the force rose, MRU was off, but RUN kept its charge until NX reached about 0.55 V at VIN = 1.7 V and MRD took it down.

The force came late because Y sat at about 0.6 VIN. The gate of the keeper MPK (0.5 x 40 um over the VIN well) and that of MPF tied Y to VIN, and X lagged VIN by 0.3 to 0.4 V, because MPW is weak, so MPR leaked Y upwards. In the scratch run at ff, 125 C MPR passed 27 to 77 nA at VIN = 0.5 to 1.0 V against 3 to 54 nA through MNZ. The same late force is what run_ramp_force had recorded at every corner.

Scratch variants of the extracted netlist of commit 64785c7 at ss, fs and ff at 125 C showed what each part of the mend does. A decap on Y alone (100 fF, or 6 x 6 um with the short keeper) brings the force up early at ss and fs, but at ff X still lags, MPR flips Y back and RUN reaches 1.13 to 1.19 V. A decap on X alone leaves 0.66 to 0.91 V at ff, and the short keeper alone 0.31 to 1.17 V over the three. A longer MPR (1 x 2 um) with the Y decap also held RUN, but it took run_on to 182 to 207 ns at fs_hot and slow_hot. The decaps with the short keeper hold RUN under 0.03 V at all three, and also on ramps of 1 us and 100 us to 3.6 V (at most 0.034 V at tt and at ss, fs and ff at 125 C), where the cell of commit 64785c7 reached 2.06 to 2.37 V on the 1 us ramp.

`signoff sim signoff/primitives.toml run` on the cells of this change, every corner of the lock with its 30 samples at tt (time steps of 0.5 ns and 50 ns, see below), against the run of commit 64785c7:

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| run_off (ns) | at most 200 | 119 / 82 | 166 / 117 | 123 / 60 | 97 / 67 | 181 / 116 |
| run_order (ns) | at least 1 | 3.5 / 3.5 | 4.6 / 4.4 | 2.9 / 2.9 | 2.7 / 2.7 | 4.7 / 4.6 |
| run_on (ns) | at most 200 | 29 / 30 | 41 / 43 | 20 / 21 | 23 / 24 | 35 / 36 |
| run_release (ns) | at most 200 | 21 / 21 | 27 / 28 | 16 / 16 | 17 / 18 | 25 / 25 |
| run_ramp_low_corners, VIN 3.0 V (V) | at most 0.3 | 0.054 / 0.027 | 0.81 / 0.025 | 0.034 / 0.027 | 0.039 / 0.033 | 1.08 / 0.019 |
| run_ramp_low_corners, VIN 3.6 V (V) | at most 0.3 | 0.070 / 0.027 | 1.26 / 0.026 | 0.039 / 0.028 | 0.041 / 0.034 | 1.23 / 0.019 |
| run_disabled_current (nA) | at most 50 | 0.0013 | 0.43 | 0.0013 | 0.0002 | 1.17 |
| run_running_current (uA) | at most 5 | 2.52 | 1.78 | 3.39 | 2.97 | 1.99 |
| run_stress (V) | at most 3.3 | 3.25 / 3.09 | 3.22 / 3.10 | 3.25 / 3.08 | 3.24 / 3.09 | 3.24 / 3.10 |

Each cell gives the figure of commit 64785c7 before the slash and the new one after it, and the currents did not change. The ramp's row at commit 64785c7 is the figure of its runs at VIN 3.0 and 3.6 V, which that commit judged for stress only. In the 30 samples at tt RUN stays under 0.028 V (run_ramp_low, 0.065 V before), and the forces are never more than 0.14 % of their swing below VIN (run_ramp_force, 100 % before), so that row is met now. run_off fell by 30 to 63 ns, because FORCE_S2 now reaches 90 % of VIN before the keeper has taken X up, where at commit 64785c7 it waited for X (step runs at fs_hot). The stress now comes from FB's dip at enable (3.10 V at fs_hot, 3.6 V) rather than from Y's dip at disable. `signoff run signoff/primitives.toml` on the same cells gave the same run figures and SIGNOFF OPEN, with only rows that were already pending open.

At the crossings (`signoff sim signoff/crossings.toml run --samples 0` on the same cells; the run bench takes `--all` there, because the crossings are not corners of the lock) RUN stays under 0.037 V in the ramp: 0.037 V at ss, -40 C, 0.014 V at ff, 125 C and 0.027 V at tt with VDDL at 1.08 V. Every other row holds there, with run_off at most 104 ns, run_order at least 3.0 ns, run_on at most 55 ns and stress at most 3.10 V. At 3.6 V, which the crossings do not run, scratch runs of the bench on the same netlist give 0.037 V at ss, -40 C and 0.016 V at ff, 125 C. At ss, -40 C the force still comes up only at VIN = 1.0 to 1.2 V, right where the ramp's figures start, so its ramp_force_pct is ill-conditioned there: 20 % with the 50 ns step and 80 to 85 % with 10 ns. The crossings are not judged, and run_ramp_force is judged at tt.

### RUN loaded with the blocking devices

cc_switch_top now holds S2's blocking device, so the run bench loads RUN with eight of its gates, 2.52 pF from the extracted cell, where eight 30 um S2 gates stood in with 0.78 pF (doc/switch_ron.md). `signoff sim signoff/primitives.toml run -j 2` on the cells of commit d46faee, every corner of the lock with its 30 samples at tt, against the same command on commit efc3991 (before the slash):

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| run_off (ns) | at most 200 | 81.5 / 94.5 | 116.5 / 141.0 | 60.3 / 69.7 | 66.9 / 77.4 | 116.5 / 121.5 |
| run_order (ns) | at least 1 | 3.50 / 3.53 | 4.45 / 4.48 | 2.86 / 2.88 | 2.71 / 2.72 | 4.58 / 4.62 |
| run_on (ns) | at most 200 | 29.7 / 63.7 | 42.6 / 94.0 | 20.5 / 41.4 | 23.6 / 47.8 | 36.3 / 79.8 |
| run_release (ns) | at most 200 | 20.8 / 21.2 | 28.1 / 28.1 | 15.7 / 15.9 | 17.6 / 17.6 | 25.2 / 25.3 |

Every run row holds. run_on roughly doubled, as RUN now rises into 3.2 times the load through the cascoded pull-up (its PMOS cascode has VIN / 3 of gate drive), and it keeps 106 ns of margin at slow_hot. run_off grew by 5 to 25 ns and keeps 59 ns at slow_hot. The heavier load also holds RUN lower in the VIN ramp, at most 0.0093 V over the 30 samples at tt (0.028 V before) and 0.011 V over the corners at 3.0 and 3.6 V (0.034 V before). run_stress rose from 3.097 to 3.104 V at fs_hot and 3.6 V, and the currents did not change (1.17 nA disabled at fs_hot, 3.39 uA running at fast_cold). The crossings were not rerun.

### Time steps and the run bench's share of CI

The run bench runs 45 times in a full sign-off: at each of the five corners, at the corner's own VIN and at 3.0 and 3.6 V for run_stress and run_ramp_low_corners, and for the 30 samples of run_ramp_low and run_ramp_force at tt. It runs only what the rows of each point need (`parts_to_run`). A sample, where signoff sets SIGNOFF_SEED, runs the ramp alone, and a point at the corner's own VIN runs the EN runs and the held currents. A point at 3.0 or 3.6 V runs everything, because run_stress takes every run of the bench. The EN runs take a largest step of 0.5 ns instead of 0.1 ns, and the ramp 50 ns instead of 10 ns. Against the finer steps, on the same netlist at tt, slow_hot and fast_cold, the timing figures moved by at most 0.4 ns (run_order by at most 0.03 ns), stress by at most 7 mV (lower), RUN in the ramp by at most 7 mV (0.807 to 0.800 V on the cell of commit 64785c7 at slow_hot) and ramp_force_pct by at most 0.12 points. A settled time is read at the first sample inside its band, so it can come late by one step, 0.5 ns.

Each run folder of the two `signoff sim` runs above was rerun with the bench alone, two at a time on two cores:

| Point | Runs | CPU s each, commit 64785c7 | CPU s each, now |
|---|---|---|---|
| tt sample | 30 | 13.6 | 1.7 |
| tt at 3.3 V | 1 | 14.3 | 2.3 |
| other corners at their own VIN | 4 | 12.6 | 3.5 |
| every corner at 3.0 and 3.6 V | 10 | 13.3 | 3.6 |
| total | 45 | 607 | 104 |

### The non-overlap cell on the energy budget

Row noc_energy holds the energy per transition from VDDL at 300 fJ at every corner, and row noc_phase_check compares the energy that charging PHASE draws from the phase generator's driver with PHASE's extracted capacitance. PHASE's energy is taken as the net charge into PHASE while it is high, times VDDL, since while PHASE is low its driver's NMOS carries every current to ground. `signoff run signoff/primitives.toml` on the cells of commit fd32ac1 (8 cores):

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| noc_gap (ns) | at least 0.5 | 1.22 | 2.01 | 0.80 | 1.39 | 1.17 |
| noc_gap_tt (ns) | 1.1 to 1.4 | 1.22 | | | | |
| noc_enter_gap (ns) | at least 0.5 | 1.82 | 3.02 | 1.18 | 2.08 | 1.72 |
| noc_leave_gap (ns) | at least 0.5 | 1.49 | 2.45 | 0.97 | 1.71 | 1.42 |
| noc_wait (ns) | at least 0 | 3.66 | 6.05 | 2.37 | 4.71 | 3.27 |
| noc_energy (fJ) | at most 300 | 211 | 170 | 261 | 169 | 268 |
| noc_energy_check (x) | 0.8 to 1.5 | 0.94 | 0.93 | 0.96 | 0.93 | 0.99 |
| noc_phase_check (x) | 0.8 to 1.5 | 0.97 | 0.96 | 0.97 | 0.96 | 0.97 |

PHASE takes 25 fJ per transition at tt and 31 fJ at fast_cold, which the phase generator pays. The cell without the wait drew 194 fJ at tt and 249 fJ at fs_hot (commit 5d34a0e). The nodes of the wait do not move while the unit runs, and what the change costs is T2's keeper gates and drains, the second series PMOS in T2's pull-up, and the longer channels of a cell 8 um wider, partly paid back by smaller output inverters (0.36 and 0.7 um) and gates (0.36 and 0.5 um). noc_wait grew because leaving the safe code now waits for QDB to fall behind Q. The least margins are noc_energy at fs_hot (32 fJ) and noc_gap_tt (0.12 ns from its lower end). At the crossings (`make crossings` steps for noc and noc_en on the same cells, single runs):

| Crossing | gap (ns) | enter gap (ns) | leave gap (ns) | wait (ns) | energy (fJ) | energy check (x) |
|---|---|---|---|---|---|---|
| ss, -40 C, VDDL 1.08 V | 1.65 | 2.56 | 2.10 | 6.11 | 167 | 0.92 |
| ff, 125 C, VDDL 1.32 V | 1.04 | 1.51 | 1.23 | 2.66 | 289 | 1.06 |
| tt, VDDL 1.08 V | 1.52 | 2.27 | 1.86 | 4.71 | 170 | 0.93 |

Every noc row holds at the crossings, with 11 fJ of margin on noc_energy at ff and 125 C, where leakage and crowbar current lift the simulated energy 6 % over the hand figure. The noc bench runs 6.5 periods with one running period after each entry into phase 1 and takes steps of 20 ps.

### EN falling near a PHASE edge

The noc_en bench runs one unit's timing chain on the extracted cells: cc_nonoverlap into cc_level_shifter_safe_high (T1, S1's cell), cc_level_shifter (T2), and cc_level_shifter_bottom (B1 and B2), each shifter output into 50 fF, with VTF and VOUT at VIN/2, VBP at max(0, VIN - 3.0 V), VBN and VBR from cc_vbn_bias, and FORCE_S1, FORCE_S2 and RUN from cc_run, loaded with one unit's shifters and cc_switch_top on transistors and the other seven units' share as capacitors. PHASE and EN come from sources with 0.1 ns edges through two lv inverters each. EN falls 1 ns before and 1.5, 2, 3 and 4 ns after PHASE falls and after PHASE rises, ten cases per corner, each after two or three PHASE edges that set every latch. A case runs 30 ns past EN and is voided if either force moves within that time, so that the non-overlap cell and not the force decides the safe code. The bench prints, for each case, the overlap of the shifter outputs of each switch pair (both past the middle of their swing), the gap of each pair at the cell's pins, the same gap at the shifter outputs, and the time from EN until all four shifter outputs hold the safe code within 10 % of their swing. `signoff run signoff/primitives.toml` on the cells of commit fd32ac1, the worst of the ten cases at each corner:

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| noc_en_overlap (ns) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| noc_en_gap (ns) | at least 0.5 | 1.47 | 2.42 | 0.96 | 1.68 | 1.41 |
| noc_en_safe (ns) | at most 25 | 10.3 | 17.7 | 6.5 | 11.2 | 11.1 |
| gap at the shifter outputs (ns), printed | | 1.50 | 1.99 | 0.97 | 1.61 | 1.50 |

So with EN falling at any of these points no two switches of a pair are asked closed together, the gap at the cell's pins never falls under noc_gap's 0.5 ns, and the shifter outputs hold the safe code 6.5 to 17.7 ns after EN. S2 opens after the wait: a T2 that had risen falls 7.1 ns after EN at tt, 12.4 ns at slow_hot, 4.5 ns at fast_cold, 7.8 ns at sf_cold and 7.7 ns at fs_hot, in the case 4 ns after PHASE falls, and a T2 cut by EN stays high for at least 7.4, 12.0, 4.3, 7.7 and 7.2 ns over the cases at the same corners (`signoff sim signoff/primitives.toml noc_en` on the same cells, which gave the same row figures). S1 closes a gap after that, and with EN in the gap after PHASE falls T1 stays low for the wait and then rises. At the crossings (`make crossings` step for noc_en, same cells) the overlap is 0, the gap at the pins at least 1.22 ns and the safe code comes within 13.8 ns.

Fault short_wait (tests/faults/short_wait.patch, in signoff/primitives.toml) draws the starving device and the capacitor of the wait at the kit's smallest size. The noc_en bench on that cell at the five corners (`signoff sim signoff/primitives.toml noc_en` on a copy with the patch) read overlaps of 21.7 to 26.7 ns, with S2's shifter left on VIN until the end of the run.

## Crossings

`signoff sim signoff/crossings.toml noc run --samples 0` on the cells of commit e6ba418, outside CI, single runs on 2026-12-25:

| Crossing | noc gap (ns) | enter gap (ns) | leave gap (ns) | wait (ns) | run_off (ns) | order (ns) | run_on (ns) | running (uA) | stress (V) | RUN in the ramp (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, VDDL 1.08 V | 1.50 | 1.64 | 1.89 | 2.29 | 109 | 4.5 | 54 | 3.01 | 3.23 | 0.035 |
| ff, 125 C, 3.0 V, VDDL 1.32 V | 1.13 | 1.14 | 1.32 | 0.99 | 160 | 5.8 | 25 | 2.15 | 3.22 | **1.07** |
| tt, VDDL 1.08 V, VIN 3.6 V | 1.48 | 1.53 | 1.76 | 1.74 | 121 | 5.2 | 27 | 2.42 | 3.23 | 0.039 |

Both cells work at every crossing and every row holds there but the ramp: at ff and 125 C RUN reaches 1.07 V while VIN ramps, and the forces come up late as everywhere. Both were mended later (RUN in the VIN ramp, above).

## Energy and static current

The noc bench prints the energy per transition from VDDL over one running period, as half of the charge drawn in the period times VDDL, with the four loads included: 211 fJ at tt and 261 fJ at fast_cold in the run of commit fd32ac1 (170 fJ at slow_hot). The hand check takes every node that switches while running (extracted wiring, gates and junctions from the process specification) and the four loads, charged to VDDL once a period, and leaves out the nets of the flip-flop, of the wait and of T2's keeper, which do not move while the unit runs: 225 fJ at tt, so the simulated figure is 0.94 of it; over the corners the ratio is 0.93 to 0.99 (row noc_energy_check, held between 0.8 and 1.5). Eight units at 15 MHz draw 8 x 2 x 15 MHz x 211 fJ = 0.051 mW from VDDL at tt.

cc_run draws from VIN 0.0002 to 1.2 nA with EN low (the cell has no VDDL pin, so this is also the case with VDDL absent) and 1.8 to 3.4 uA with EN high, over the corners of the lock (run_disabled_current, run_running_current). The running current flows through the weak pull-up MPW and through MNZ.

## Second measurement

tests/test_timing_benches.py runs the schematic of each cell at tt in ngspice with ngspice's own `meas` on the same run, and holds our measurement to it: the running gap at PHASE's fall (the last of T1 and B1 falling to the first of T2 and B2 rising) and the order of the two forces at the middle of their swing, within a few picoseconds. A swapped edge, a swapped sense or a factor of 2 in either measurement fails there.
