# Level shifters and the VBN bias

Every unit takes its two phases from the 1.2 V logic into two driver domains. The top switches (S1, S2) are driven between VIN and the top floor VTF, which is VOUT in operation and VIN - 3.0 V once a load has pulled VOUT down. The bottom switches (S3, S4) are driven between VSS and VOUT. Four cells do this:

| Cell | Ports | Output | Devices |
|---|---|---|---|
| cc_level_shifter | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VTF | 29: 5 sg13_lv, 24 sg13_hv |
| cc_level_shifter_safe_high | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | VTF to VIN, FORCE puts OUT on VIN | 27: 5 sg13_lv, 22 sg13_hv |
| cc_level_shifter_bottom | IN OUT VOUT VDDL VSS | VSS to VOUT | 12: 2 sg13_lv, 10 sg13_hv |
| cc_vbn_bias | VIN VBN VBR VSS | VBN = VIN / 2, VBR = 2 VIN / 3 | 101 sg13_hv (72 in the two diode stacks, 29 as decoupling) |

The two top cells are one function, `level_shifter(layout, safe="low" | "high")`. Which one a driver chain needs depends on its number of inversions: in the safe state S1 is closed and S2 open, so both switch gates sit on VTF, and a chain with an odd number of inverters needs the safe-high cell. Any other value of `safe` is refused with a SizeError.

## Port levels

| Port | Level |
|---|---|
| IN | VDDL logic, 0 to 1.08..1.32 V, about 10 fF (top cells) and 12 fF (bottom cell) after extraction |
| FORCE | top-domain logic from the run cell: released between VBP and VBP + 0.3 V, asserted at VIN |
| OUT | VTF to VIN (top cells), VSS to VOUT (bottom cell), 50 fF of load in every bench |
| VTF | VOUT in operation, at least VIN - 3.0 V (floor clamp, not built yet) |
| VBN | cc_vbn_bias, VIN / 2, the gate of the sink cascodes |
| VBP | the floor clamp's reference, VIN - 3.0 V and not below 0 V (not built yet; the benches drive it) |

## Top shifter

The top shifter is a pulse-triggered set/reset shifter, as high-side gate drivers use. The latch in the top domain never sees the input level, only a short current pulse for each edge, so between edges no current flows and only a few nodes swing.

An edge detector on VDDL makes the pulses. N1 is IN inverted, with a fast lv PMOS pull-up and a leak-free hv NMOS pull-down, and three hv inverters delay it into N2, N3 and N4. The up sink opens while IN and N3 are both high, for three inverter delays after IN rises, and the down sink while N1 and N4 are both high, after IN falls. Each sink is two lv NMOS in series (the prompt device on IN or N1, the late device on N3 or N4) under an hv NMOS cascode with its gate on VBN. The cascode keeps VIN off the lv devices. With the sink off, its source creeps up to about VBN - 0.4 V, so VBN is half of VIN and its window ends at 1.85 V.

Above each NMOS cascode sits an hv PMOS cascode with its gate on VBP, in a well on its own source, the pulsed node (PU for the up side, PD for the down side). A weak PMOS with its gate on VBP pulls the pulsed node up to VIN. When the sink opens, the pulsed node falls until the PMOS cascode cuts off, a PMOS threshold above VBP. This is the clamp of the fourth review's U2: the pulsed node stops near VIN - 2.0 V in the running state and in the floor state alike, no device above it sees more than VIN - VBP less a threshold, and the clamp draws no current. A clamp to VTF alone would let the node fall to about 0.2 V in the floor state (3.4 V across the devices above it at VIN = 3.6 V), and a diode clamp to a reference would take the sink current from that reference for the rest of each pulse.

PD low pulls the latch node Q up through MQP. PU low turns on an inverter whose output UB pulls Q down through MQN. Q drives the output stage directly, so OUT is the inverse of Q and follows IN, and a weak inverter from OUT holds Q between pulses. FORCE pulls Q to its safe level: in the safe-high cell an NMOS pulls Q to VTF, in cc_level_shifter a PMOS pulls it to VIN, gated by a small inverter of FORCE. Both win against the hold inverter and need no VDDL, so the cells keep their safe side while VIN comes up before VDDL.

A latch set by pulses cannot read its input level again. An edge that comes while FORCE is asserted is lost, so the run cell must release the force quickly and well before the first edge (row run_release, doc/timing.md), and a disturbance that flips the latch stays until the next edge. The rows of our own in the next section hold the cell against both.

The pulses are as long as three hv inverter delays on VDDL, from IN's edge to N3's, 4.4 ns at slow_hot and 1.2 ns at fast_cold (the ls bench's energy runs on commit 5b6156e). A shorter pulse of one inverter delay did not pull PU low enough at slow_hot to flip the latch (the ls bench failed to find the output edge). The pulsed node recovers through the weak pull-up within a few nanoseconds, which limits the input to about 50 MHz at slow_hot; the ls bench toggles at that rate, the unit at 15 MHz.

## Rows of our own for the pulse-triggered latch

| Row | What it holds |
|---|---|
| ls_toggle, ls_toggle_mismatch | no missed and no extra output edge over the second and third periods of a 15 MHz input, at the corner's VIN with VTF at VIN/2, at 3.0 V with VTF at 0.45 VIN and at 3.6 V with VTF at 0.55 VIN; at every corner and in 30 mismatch samples at tt |
| ls_vtf_hold | no missed and no extra edge while VTF carries a 60 mV square ripple midway between input edges and steps by 150 mV in 10 ns, down and up, with the output low and with it high |
| ls_unpowered_hold | no output edge while VDDL falls to 0 V in 1 ns or in 1 us with IN held low or tied to VDDL, up to FORCE being asserted 200 ns later |
| ls_lv_stress | at most 1.65 V across the gate of any lv device, in the runs of ls_stress |
| ls_high_* | the same rows and every row of the lock for the safe-high cell, ls_high_energy included |

The ls_toggle bench also prints the largest delay of those two periods, an analog figure beside the counts, so that the mismatch samples show that mismatch acts on the cell. Over the 30 samples at tt it spans 1.09 to 1.13 ns for cc_level_shifter and 1.13 to 1.18 ns for the safe-high cell (commit 0717a29).

## Short input pulses

The latch acts on the edges of IN, and the two sinks do not see a short pulse alike. The up sink opens on IN itself and on N3, while the down sink needs N4, IN delayed through four stages of the detector. A high pulse shorter than the detector chain therefore opens the up sink, which sets the latch with a pulse as short as 0.5 ns at tt, and is filtered out before N4 rises, so the down sink never opens and OUT stays high. A low pulse is the same with the roles swapped and needs only N3 to rise, two hv stages, before IN returns.

The ls_pulse bench (`make pulses`, `signoff/pulses.toml`, outside CI) drives each top cell with pulses of 0.25 to 6 ns in steps of 0.25 ns, reads OUT 15 ns after each pulse and then sets the latch again with a long excursion of IN. A pulse is taken when OUT makes both edges and ends on IN's level. The shortest pulse taken, such that every longer one is taken too, on the cells of commit fd32ac1 with the bench of commit b228d8d, equal for both cells:

| Corner | High pulse (ns) | Second edge at that width (ns) | Second edge of a 6 ns pulse (ns) | Low pulse (ns) |
|---|---|---|---|---|
| tt | 2.5 | 3.28 | 1.13 | 1.25 |
| slow_hot | 4.75 | 4.53 | 3.36 | 1.75 |
| fast_cold | 1.25 | 3.09 | 0.76 | 0.75 |
| sf_cold | 3.25 | 2.30 | 1.29 | 1.5 |
| fs_hot | 2.5 | 5.13 | 1.30 | 1.0 |

The second-edge figures are the delay of OUT's second edge after IN's, for cc_level_shifter. Every pulse from 0.5 ns (0.75 ns at slow_hot) up to 0.25 ns under the figure left OUT on the pulse's level until the latch was set again, and 0.25 ns pulses were ignored. Just over the figure the second edge comes late, because the pulse of the second sink starts only when the delayed copy of IN catches up. At slow_hot even a 6 ns pulse gives its second edge 3.4 ns after IN, against the 1.85 ns of ls_delay. The non-overlap cell never gives the top shifters such pulses: once EN has fallen, a T2 that has risen stays high for at least 4.3 ns at fast_cold and 12.0 ns at slow_hot, and a T1 that has fallen stays low until the wait is over (doc/timing.md, "EN falling near a PHASE edge").

## Bottom shifter

VOUT is at most 0.55 x 3.6 V = 1.98 V, so the bottom shifter needs no cascodes, but every device that can see VOUT is sg13_hv, because an lv gate takes only 1.65 V. The cell is a PMOS latch on VOUT, set by hv NMOS pull-downs that are driven straight from VDDL logic, with a current limiter in each latch branch and two inverters after it:

| Device | Model | W / L (um), fingers | Drain | Gate | Source |
|---|---|---|---|---|---|
| MPI, MNI | sg13_lv_pmos, sg13_lv_nmos | 0.6 / 0.13, 0.36 / 0.13 | INB | IN | VDDL, VSS |
| MN1 | sg13_hv_nmos | 1.08 / 0.45 | A1 | IN | VSS |
| ML1 | sg13_hv_pmos | 0.4 / 0.4 | A1 | IN | C1 |
| MP1 | sg13_hv_pmos | 0.4 / 0.4 | C1 | A2 | VOUT |
| MN2 | sg13_hv_nmos | 2.0 / 0.45, 2 | A2 | INB | VSS |
| ML2 | sg13_hv_pmos | 3.0 / 0.4, 2 | A2 | INB | C2 |
| MP2 | sg13_hv_pmos | 2.5 / 0.4, 2 | C2 | A1 | VOUT |
| MNB, MPB | sg13_hv_nmos, sg13_hv_pmos | 1.8 / 0.45, 2 and 1.5 / 0.4 | B | A2 | VSS, VOUT |
| MNO, MPO | sg13_hv_nmos, sg13_hv_pmos | 3.0 / 0.45, 2 and 6.0 / 0.4, 2 | OUT | B | VSS, VOUT |

The lv inverter on VDDL makes INB, and the lv devices touch only IN, INB, VDDL and VSS. MN1 pulls A1 low while IN is high and MN2 pulls A2 low while IN is low. The limiter of each latch PMOS has its gate on the same input as the pull-down of its node, so while that pull-down is on the stack above the node has only VOUT - VDDL of gate drive (0.03 to 0.9 V over the corners) and hardly fights it. When the input turns back, the limiter's gate goes to 0 V before the latch PMOS above it turns on, and from then on it only adds its resistance to the pull-up. The earlier cell had no limiters, so its 8 um pull-downs had to overpower 2.2 um latch PMOS that had the whole of VOUT as gate drive, and its latch nodes and the node before the output inverter carried 35 to 37 fF each. A2 follows IN and drives B, and B drives the output inverter.

The rising output takes the longer path: MN1 pulls A1 down, MP2 and ML2 pull A2 up, then B falls and OUT rises. The falling output goes from INB through A2 and B. A2's side is therefore wide, with its devices in two fingers so that each drain on A2, B and C2 is one strip between two gates, while A1's side is as small as the kit allows, because A1 rising only completes the latch. MN2 and ML2 sit on INB, so their size loads VDDL and not IN. IN sees MN1, ML1 and the lv inverter, 11.9 fF after extraction (34.2 fF before). At slow_hot and VOUT = 1.35 V each hv stage takes 0.3 to 0.6 ns, and the rising output comes 1.80 ns and the falling one 1.78 ns after the input. At VOUT = 1.98 V the limiter of A2 has 0.9 V of gate drive while MN2 pulls A2 down, so there the falling output is the slower one, 1.57 ns against 1.23 ns, which sets lsb_skew. The output inverter is sized for lsb_edge at VOUT = 1.35 V, where the PMOS has only 1.35 V of gate drive: 0.44 ns for the rising edge and 0.42 ns for the falling one from 20 to 80 % at slow_hot. The devices are placed in signal order, the NMOS and the lv PMOS in the lower row and the hv PMOS in the upper one, so that most nets join neighbours.

### Results

`signoff sim signoff/primitives.toml ls_bottom` on the extracted cell. After is commit f6b0534. Before is the cell of commit 64785c7 under the bench of commit f6b0534. Delay, skew and edge are the worst of VOUT = 0.45 x 3.0 V and 0.55 x 3.6 V, stress the worst of both runs, energy at VOUT = VIN/2 over one whole period of the 50 MHz input, and IN is the extracted capacitance of the input net (gates, junctions and wiring) that the noc bench loads B1 and B2 with.

| Figure | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| lsb_delay (ns), after | 2 | 1.25 | 1.80 | 0.89 | 1.18 | 1.36 |
| before | | 1.13 | 1.61 | 0.81 | 1.04 | 1.24 |
| lsb_skew (ns), after | 0.5 | 0.10 | 0.33 | 0.11 | 0.19 | 0.14 |
| before | | 0.20 | 0.34 | 0.19 | 0.26 | 0.27 |
| lsb_edge, 20 to 80 % (ns), after | 0.5 | 0.35 | 0.44 | 0.27 | 0.30 | 0.40 |
| before | | 0.31 | 0.39 | 0.24 | 0.27 | 0.35 |
| lsb_hv_stress (V), after | 3.3 | 2.15 | 2.14 | 2.16 | 2.13 | 2.17 |
| before | | 2.20 | 2.17 | 2.20 | 2.17 | 2.22 |
| lsb_lv_stress (V), after | 1.65 | 1.21 | 1.09 | 1.33 | 1.09 | 1.33 |
| before | | 1.21 | 1.08 | 1.33 | 1.08 | 1.33 |
| energy from VOUT (fJ), after | | 143.9 | 117.7 | 174.5 | 173.9 | 119.7 |
| before | | 262.3 | 228.1 | 309.8 | 362.6 | 212.3 |
| energy from VDDL (fJ), after | | 11.7 | 9.3 | 14.5 | 9.8 | 14.0 |
| before | | 17.0 | 13.2 | 21.7 | 13.3 | 21.5 |
| lsb_energy (fJ), after | 200 | 155.5 | 127.0 | 189.0 | 183.7 | 133.7 |
| before | | 279.3 | 241.3 | 331.5 | 375.9 | 233.8 |
| lsb_energy_check (x), after | 0.8 to 1.5 | 0.89 | 0.88 | 0.90 | 0.90 | 0.90 |
| before | | 1.15 | 1.21 | 1.14 | 1.33 | 1.12 |
| IN (fF), after | | 11.9 | | | | |
| before | | 34.2 | | | | |
| static current (nA), after | | 0.03 | 0.29 | 0.02 | 0.006 | 1.47 |

The cell is 24.18 x 18.46 um (446 um2, 495 um2 before), and DRC, LVS and extraction pass on it (`signoff run signoff/primitives.toml --only drc,lvs,pex` on commit f6b0534). Per unit and period the two bottom shifters now take 4 x 155.5 fJ = 0.62 pJ at tt, against 1.12 pJ before and the 0.4 pJ of the architecture's budget. With the lighter IN the noc bench still meets every noc row at every corner (working tree of commit f6b0534): noc_gap_tt is 1.16 ns, the smallest gap 0.76 ns at fast_cold, and the non-overlap cell's energy from VDDL fell to 489 fJ per transition at tt and 606 fJ at fast_cold.

### Energy of the bottom shifter

The ls_bottom bench prints the energy per transition from VOUT and from VDDL over one whole period with VOUT at VIN/2, as half of the charge drawn from each rail times its voltage, and their sum energy_fj, which row lsb_energy holds under 200 fJ. The 50 fF load alone costs 68 fJ at tt and 81 fJ at VIN = 3.6 V, and nearly all the rest is the charge into the cell's own nodes. At fast_cold, where lsb_energy is worst, the hand figure of 193 fJ splits into OUT with its load 54.4 fF (88 fJ), B 30.5 fF (49 fJ), of which 24 fF are the output inverter's gates, A2 18.3 fF (30 fJ), A1 13.0 fF (21 fJ) and the limiter nodes C1 and C2 (5 fJ, because they swing about 0.65 V). INB's 21.8 fF are charged from VDDL. The extracted wiring of the cell is 36 fF, 3 to 8 fF on each switching net. A probe of the PMOS source currents of an earlier sizing found about 7 fJ of crowbar current in the output inverter and none worth counting in the latch.

The hand check (row lsb_energy_check) takes every node that VOUT charges, that is every net of the cell but IN, INB and the rails, with its capacitance from `carpetcap.energy.node_capacitance` on the extracted netlist and the 50 fF on OUT, times its swing in the same period, times VOUT / 2. The swing is taken between VSS and VOUT. A gate overlap kicks A1 and A2 0.1 to 0.2 V past the rails at each input edge, and that charge comes from the input and not from VOUT. With the raw swing the hand figure of an earlier sizing came out about 20 % high, and the ratio stood at 0.80 to 0.85, on the edge of the row. The simulated energy is 0.88 to 0.90 of the hand figure over the corners, mostly because the channel charge of a PMOS flows back to VOUT through its own source when its gate rises. The earlier cell read 1.12 to 1.33, the excess being its contention.

### What was tried

Each attempt is a `signoff sim` of the ls_bottom bench on the extracted cell of a working copy, at the corners named.

| Attempt | slow_hot delay (ns) | fast_cold energy (fJ) | Outcome |
|---|---|---|---|
| Limiters with everything small: pull-downs 1.5 um, latch PMOS and limiters 0.6 um, output 3.0 / 5.6 um | 3.65 (skew 1.84) | 179 | A2 rose through two 0.6 um PMOS in 1.3 ns at tt |
| A2's side 2 um, output 3.4 / 6.0 um | 2.09 | 195 | over lsb_delay |
| Two stages: OUT from A1 through the output inverter, A1's pull-down and limiter on a second lv inverter | 2.09 (skew 0.71) | 202 | the falling output waits for A1 to be pulled up through its limiter stack with the output inverter on it, and the energy from VDDL rose to 36 fJ |
| Limiters above the latch PMOS, sources on VOUT | 1.96 (skew 0.62) | 198 | when A2 falls, MN2 must also discharge C2 through MP2 |
| No limiter on A1's side, MP1 0.36 / 1.5 um | 1.94 | 199 | A1 rises slowly, and ML2 and MP2 conduct meanwhile |
| 250 random orders of the two rows (extraction only), one row, three rows | | | nothing beat the signal order: the wiring is mostly within and next to each device (1 to 2 fF a terminal) and moves little with the order |
| Every size group 0.75 and 1.3 times its value in an earlier sizing | 1.83 to 2.04 | 187 to 196 | flat; smaller output devices miss lsb_edge (0.53 to 0.57 ns, 20 to 80 %) |
| MPI 0.5 / 0.18 um, for less leakage | 1.95 (skew 0.55) | 189 | over lsb_skew |
| MPI 0.55 / 0.15 um | 1.85 (skew 0.42) | | 6.2 nA at ff and 125 C against 10.7 nA; not taken, for the delay margin |

## VBN bias

The bias cell makes two levels from VIN. VBN, half of VIN, is the gate of the top shifters' sink cascodes. VBR, two thirds of VIN, is the cascode bias of cc_run, which was signed with that level when it was still called VBN: RUN's PMOS cascode on it stays off while VIN ramps through its first thresholds. With VBN moved to VIN / 2 for the run cell too, RUN rose to 0.97 V during the 10 us VIN ramp at tt (`signoff sim` of the run bench on the schematic of a working copy, 30 samples), against 0.3 V of run_ramp_low.

Each level comes from its own stack of equal long PMOS diodes, each diode twelve (VBR) or eighteen (VBN) devices of 0.355 / 20 um in series in a well on its own source. Three diodes make VBR two diodes down and two diodes make VBN. The two levels cannot share one stack of six diodes: each diode then holds only 0.5 to 0.6 V, the stack carries picoamperes, and the operating point of the extracted cell did not converge at tt. MOS capacitance from each output to VIN and to VSS, in the ratio of its voltage to VIN less it (7 to 7 on VBN, 10 to 5 on VBR), makes both follow VIN on a ramp, which the 20 to 38 nA of the two stacks could not do alone.

## VBN and VBP windows

Both top cells hold every row for any VBN from 1.45 to 1.85 V and any VBP from VIN - 3.1 V to VIN - 2.8 V (never below 0 V). The ls bench runs each case at all four corners of the two windows, and the windows are `VBN_WINDOW` and `vbp_window()` in carpetcap/primitives/shifters.py, which the rows vbn_low, vbn_high, vbn_toggle_low and vbn_toggle_high repeat.

| Bound | Set by |
|---|---|
| VBN at least 1.45 V | the cascode's current, and with it the delay at slow_hot, which is worst at this end (1.93 ns against 1.82 ns at 1.85 V in the cell of commit 5b6156e). cc_vbn_bias gives 1.50 V at VIN = 3.0 V, and 16 shifters switching together pull it down to 1.486 V at slow_hot and fs_hot |
| VBN at most 1.85 V | the lv NMOS under the cascode. With the sink off the cascode's source creeps up to about VBN - 0.4 V. At 1.95 V the late lv NMOS had 1.68 V from gate to drain at fast_cold after extraction. At 1.85 V it still had 1.69 V at fs_hot and 3.6 V, because a fast IN edge kicked N3 0.21 V below VSS through the wiring; with the detector nets kept a pitch apart from IN and from the cascode drains it has 1.58 V. The bias gives 1.80 V at VIN = 3.6 V |
| VBP at least VIN - 3.1 V | VIN - VBP across the gates of the pull-ups and the PMOS cascodes, 3.11 V at most |
| VBP at most VIN - 2.8 V | the pulsed node stops a threshold above VBP, so a higher VBP gives less gate drive to MQP and to the inverter of PU |

VBR has the window that cc_run was signed with, 1.85 to 2.55 V (rows vbr_low and vbr_high). Before this change VBN was two thirds of VIN with a window of 1.85 to 2.55 V, because no lv device sat under the cascode of the earlier cell. The lv sinks brought the bound of the plan back, and the rows vbn_low, vbn_high, vbn_toggle_low and vbn_toggle_high moved to the new window.

A hand check of the bias: two equal diodes in series put VBN at VIN / 2 and three put VBR at 2 VIN / 3, and the vbn bench reads 1.500 and 1.800 V, 2.000 and 2.400 V at VIN 3.0 and 3.6 V at every corner.

## Results

`signoff run signoff/primitives.toml` on commit 0717a29, Magic extraction with parasitics "c". Delay, skew, edge and energy are at each corner's own VIN with VTF at VIN/2, the delay, skew and edge the worst of the four bias corners and the energy at the nominal biases. Stress is the worst of VIN 3.0 and 3.6 V, with VTF at VIN/2 and again at VIN - 3.0 V. Static current is at 125 C, the worst of VIN 3.0 and 3.6 V.

| Row | Limit | tt | slow_hot | fast_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| ls_delay (ns) | 2 | 1.15 | 1.85 | 0.78 | 1.32 | 1.28 |
| ls_skew (ns) | 0.5 | 0.07 | 0.09 | 0.06 | 0.17 | 0.07 |
| ls_static (nA) | 10 | 2.0 | 0.4 | 8.8 | 1.8 | 3.3 |
| ls_stress (V) | 3.3 | 3.10 | 3.10 | 3.11 | 3.10 | 3.10 |
| ls_lv_stress (V) | 1.65 | 1.52 | 1.46 | 1.56 | 1.46 | 1.58 |
| ls_energy (fJ) | 400 | 397 | 359 | 444 | 496 | 334 |
| ls_edge, 20 to 80 % (ns) | 0.5 | 0.26 | 0.40 | 0.17 | 0.18 | 0.36 |
| ls_high_delay (ns) | 2 | 1.19 | 1.92 | 0.81 | 1.39 | 1.29 |
| ls_high_skew (ns) | 0.5 | 0.11 | 0.15 | 0.08 | 0.23 | 0.04 |
| ls_high_energy (fJ) | 400 | 402 | 363 | 449 | 501 | 338 |
| ls_vtf_static (nA) | 10 | 0.31 | 0.11 | 0.99 | 0.55 | 0.18 |
| force_time (ns) | 5 | 1.75 | 3.12 | 1.08 | 1.28 | 2.50 |
| ls_energy_check (x) | 0.8 to 1.5 | 0.99 | 1.03 | 0.96 | 1.08 | 0.94 |
| vbn_toggle_low (V) | 1.45 | 1.63 | 1.49 | 1.78 | 1.78 | 1.49 |
| vbn_current (nA) | 50 | 27.6 | 20.6 | 37.9 | 35.1 | 22.1 |

The safe-high cell's static current, stress and 20 to 80 % edge (ls_high_edge) are within 2 % of those of cc_level_shifter. The output swings fully in the floor state at every corner (ls_floor_swing, at least 101 %). Every toggle, hold and unpowered row reads 0 edges at every corner and in the 30 samples. With VDDL at 0 V and FORCE on VIN both top cells hold their safe side within 0.007 % of their swing while VIN ramps, and draw at most 0.1 nA from VIN after it, in 30 mismatch samples (force_ramp_hold, force_ramp_current). VBN is inside its window before VIN reaches 3.0 V on a 10 us ramp at every corner (vbn_settle reads 0 us). VBR is not: as VIN passes 3.0 V it is still under the 1.85 V at which its window starts, and it enters the window only after the ramp has ended.

Every row of this page is met except ls_energy and ls_high_energy, which stand in signoff/pending. The rows with the least margin are ls_high_delay (1.92 ns against 2 ns at slow_hot, at the low end of the VBN window) and ls_static (8.8 nA against 10 nA at ff and 125 C, most of it the two lv sink devices that are off in either state).

## Energy per transition

Printed by the ls bench over one whole period at the nominal biases, as half of the charge drawn from each rail times its voltage, from the run of the Results section. A negative figure is charge returned into that rail. ls_energy is the sum of the VIN, VTF and VDDL columns.

| Cell | Corner | VIN (fJ) | VTF (fJ) | VDDL (fJ) | Sum (fJ) |
|---|---|---|---|---|---|
| cc_level_shifter, pulse-triggered (commit 0717a29) | tt | 510 | -146 | 33 | 397 |
| | fast_cold | 582 | -178 | 41 | 444 |
| | sf_cold | 644 | -175 | 27 | 496 |
| cc_level_shifter_safe_high, pulse-triggered | tt | 515 | -147 | 34 | 402 |
| | sf_cold | 650 | -176 | 27 | 501 |
| cc_level_shifter, latched through 3 V (commit d910787) | tt | 2477 | -737 | 48 | 1788 |
| | fast_cold | 2892 | -871 | 60 | 2081 |
| cc_level_shifter_safe_high, latched through 3 V | tt | 2155 | -561 | 48 | 1642 |
| cc_level_shifter_bottom, current-limited latch (commit f6b0534) | tt | | | 11.7 (and 143.9 from VOUT) | 155.5 |
| | fast_cold | | | 14.5 (and 174.5 from VOUT) | 189.0 |
| cc_level_shifter_bottom, latch without limiters (commit 64785c7) | tt | | | 17.0 (and 262.3 from VOUT) | 279.3 |

VBN and VBP draw under 0.02 fJ. The pulse-triggered cell takes 4.5 times less from all rails together than the cell it replaces, and 4.9 times less from VIN. Sixteen of them at 15 MHz take about 0.19 mW at tt against the 0.86 mW of the earlier cells.

The hand check takes every node's capacitance (its extracted wiring, the gates on it from the oxide thickness of the process specification, and its junctions) times the node's measured swing, plus the 50 fF load, times VIN, and leaves out the detector nets N1 to N4, which VDDL charges. The simulated VIN energy is 0.94 to 1.08 of that figure over the corners (row ls_energy_check), so neither figure is off by a factor of 2. The rest is crowbar current, mostly through the weak pull-up of the pulsed node while its sink is open.

### Where the energy goes, and what was tried

At sf_cold, where ls_energy is worst, the charge split as follows in the cell of commit 5b6156e (capacitance of the extracted cell times its swing, from the ls bench's energy run): the output and its 50 fF about 108 fJ, Q with the output stage's gates about 75 fJ, UB 23 fJ, the two pulsed nodes 98 fJ, the two cascode drains KU and KD 61 fJ (they swing the whole of VIN), the nodes under the cascodes 35 fJ, VDDL 27 fJ and crowbar about 60 fJ. The wiring of the row generator's channels was 96 fF on the switching nets, a coupling capacitor between two of them counted on both (Q alone 14.7 fF, 5.8 fF of it to VIN and 2.3 fF to OUT, the pulsed nodes about 7 fF each, each cascode drain about 4 fF). Each node's wiring times its swing, as in the hand check, came to roughly 200 fJ of the 506 fJ. Keeping Q a pitch apart from OUT and VIN (commit 0717a29) took Q's wiring to 11.5 fF and the switching nets' to 92 fF. In a schematic run of an earlier sizing of the same circuit (a scratch deck outside the repository, with 1 to 3 fF of estimated wiring per node) the sum was 321 fJ at sf_cold.

Each attempt below is a `signoff sim` of the ls bench on the extracted cell of a working copy with that change, at slow_hot and at the corner named, or the sign-off run of the commit named. Figures in parentheses are the safe-high cell's.

| Attempt | sf_cold sum (fJ) | slow_hot delay (ns) | Outcome |
|---|---|---|---|
| First layout: sinks, detector, pulse nodes and latch in four rows 55 um wide | 547 at tt | 5.07 | Q and PU carried 18 and 19 fF of wiring; dropped |
| Rows reordered so that each sink sits next to the detector nets that open it, the latch in two rows over them | 481 at fast_cold | 2.05 to 2.11 | delay over the row |
| Delay inverters and the inverter of PU widened, MQP 3 um, prompt devices 0.6 um (commit 5b6156e) | 506 | 1.93 (1.97) | every row met but the two energy rows |
| The same with Q kept apart from OUT and VIN, the present cell (commit 0717a29) | 496 (501) | 1.85 (1.92) | every row met but the two energy rows |
| The present cell with cascodes and PMOS cascodes of 1.0 um | 478 (482) | 1.92 (1.99) | 13 ps of margin on ls_high_delay; not taken |
| Pull-up 0.36 / 3.0 um and cascodes 1.0 um, on the cell of 5b6156e | 464 (481 for the safe-high cell) | 1.99 (2.05) | safe-high delay over the row |
| Late sink devices hv, 2 to 3 um, prompt 0.9 um | 519 to 536 | 2.17 to 2.34 | slower: an hv NMOS gated from VDDL is the weak device of the stack |
| Pull-ups gated from VTF instead of VBP, 0.36 / 0.8 and 0.36 / 1.2 um | 477 to 524 | 3.47 to 4.24 | with 1.5 V of gate drive at slow_hot the pulsed nodes do not recover between the bench's edges |

A faster cell costs energy at this layout and a leaner one misses ls_delay at slow_hot, so the energy rows need a denser layout rather than other sizes: the sinks drawn as stacks that share diffusion, and the latch and output stage next to the pulsed nodes they are driven from. That layout work is listed in signoff/pending with the two rows.

## How the earlier cell looked

The first signed top shifter (commit d910787) latched through a 3 V swing, between VIN and VBP, with 20 um hv pull-downs gated straight from IN and an hv inverter on VDDL, hv NMOS cascodes on a VBN of two thirds of VIN and hv PMOS cascodes on VBP. A self-timed assist pulled the rising latch node up, a K stage and a final inverter drove OUT, and FORCE closed a keeper and forced the output stage. Every device was thick-oxide because an lv device leaks about 7 nA/um at ff and 125 C. It met every ls row, at 1.78 ns at slow_hot and 8.7 nA of static current, but it drew 2.48 pJ from VIN per transition at tt, and its input presented 157 fF to the non-overlap cell.

| | Latched through 3 V (d910787) | Pulse-triggered (0717a29) |
|---|---|---|
| Devices | 30 sg13_hv | 24 sg13_hv, 5 sg13_lv |
| Area | 3167 um2 | 1392 um2 |
| Input capacitance (extracted) | 157 fF | 10 fF |
| ls_delay at slow_hot | 1.78 ns | 1.85 ns |
| ls_static at ff, 125 C | 8.7 nA | 8.8 nA |
| ls_stress | 3.25 V | 3.11 V |
| Energy, all rails, tt | 1788 fJ | 397 fJ |
| Energy, all rails, fast_cold | 2081 fJ | 444 fJ |

## Crossings

`signoff/crossings.toml` holds the crossings that the lock's corners leave out, and `make crossings` runs the benches there. These figures are from single runs with the cells of commit 0717a29 and the ls bench of commit a30298d, whose static current comes from one operating point for each input level (the sweep from one level to the other left the safe-low cell on the metastable point of Q and OUT at ss and -40 C, 52 nA; see idle_levels). The ls bench runs with `--all`, so every part at the crossing's own supply and temperature.

| Crossing | ls_delay (ns) | ls_skew (ns) | high delay (ns) | edge, 20 to 80 % (ns) | static (nA) | hv / lv stress (V) | energy (fJ) | force (ns), cells of 5b6156e | toggle and hold edges |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, VDDL 1.08 V | 1.62 | 0.10 | 1.70 | 0.35 | 0.003 | 3.03 / 1.38 | 422 | 2.64 | 0 |
| ff, 125 C, 3.0 V, VDDL 1.32 V | 1.09 | 0.04 | 1.09 | 0.28 | 8.8 | 3.04 / 1.53 | 337 | 2.07 | 0 |
| tt, VDDL 1.08 V, VIN 3.6 V | 1.32 | 0.18 | 1.37 | 0.22 | 0.03 | 3.10 / 1.51 | 479 | 1.54 | 0 |

No cell stops working at a crossing, and every row holds there but the energy, which is over 400 fJ at two of them as at three corners of the lock. VBN stays between 1.486 and 1.801 V with 16 shifters toggling at every crossing.

The bottom shifter of commit f6b0534 at the crossings (`signoff sim signoff/crossings.toml ls_bottom --out build/crossings/ls_bottom`, single runs), with the cell of commit 64785c7 under the same bench for comparison:

| Crossing | delay (ns) | skew (ns) | edge, 20 to 80 % (ns) | hv / lv stress (V) | lsb_energy (fJ) | lsb_energy_check (x) | static (nA) | before: delay, energy, static |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, VDDL 1.08 V | 1.59 | 0.23 | 0.44 | 2.13 / 1.09 | 124.4 | 0.86 | 0.001 | 1.41 ns, 225.0 fJ, 0.003 nA |
| ff, 125 C, 3.0 V, VDDL 1.32 V | 1.08 | 0.09 | 0.30 | 2.17 / 1.32 | 136.6 | 0.91 | 10.7 | 0.98 ns, 242.0 fJ, 6.2 nA |
| tt, VDDL 1.08 V, VIN 3.6 V | 1.32 | 0.20 | 0.35 | 2.14 / 1.09 | 185.9 | 0.91 | 0.03 | 1.18 ns, 363.8 fJ, 0.03 nA |

Every bottom-shifter row holds at the three crossings. The static current at ff and 125 C is the leakage of the lv PMOS of the input inverter, 0.6 / 0.13 um, with IN high; at 0.55 / 0.15 um it fell to 6.2 nA but the delay at slow_hot grew to 1.85 ns and the skew to 0.42 ns (What was tried).
