# Switch on-resistance and MIM unit capacitance

## On-resistance of S1 to S4

The switches are drawn at the provisional widths of the sizing study. S1 and S3 are sg13_hv_pmos 60 / 0.40 um in 12 fingers, S4 is sg13_hv_nmos 30 / 0.45 um in 12 fingers, and S2 is a switching device of 50 / 0.45 um in 10 fingers in series with a blocking device of 100 / 0.45 um in 10 fingers (see the blocking device below). Every width and finger count is a parameter of `switch_top` and `switch_bottom`, and these are the defaults.

Each switch is on at its split-rail operating point with 50 mV across its channel, and the other switch of its pair is off. S2 is measured from TOP to VOUT across both of its devices, with G2 and RUN at VIN. All four rows bound the on-resistance at 420 ohm.

| Corner | VIN (V) | S1 (ohm) | S2 (ohm) | S3 (ohm) | S4 (ohm) | R1 + R2 + R3 + R4 (ohm) | R_FSL for N = 8 (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 146.7 | 114.8 | 146.7 | 89.2 | 497 | 31.1 |
| slow_hot | 3.0 | 220.8 | 232.8 | 220.8 | 165.5 | 840 | 52.5 |
| fast_cold | 3.6 | 99.5 | 65.4 | 99.5 | 54.4 | 319 | 19.9 |
| sf_cold | 3.6 | 107.7 | 79.9 | 107.7 | 61.2 | 357 | 22.3 |
| fs_hot | 3.0 | 205.2 | 179.7 | 205.2 | 139.9 | 730 | 45.6 |

These are from the extracted layouts of cc_switch_top and cc_switch_bottom (Magic, parasitics "c", so no wiring resistance) at commit d46faee, made by

    make all views
    signoff sim signoff/primitives.toml ron_top ron_bottom run -j 2 --out build/signoff/sw

`signoff run signoff/primitives.toml -j 2` on the same commit gave the same figures, passed DRC, LVS and extraction of both cells, and ended SIGNOFF OPEN with only rows that signoff/pending already lists. Every row ron_s1 to ron_s4 is met at every corner, the closest being S2 at slow_hot (233 ohm against 420 ohm). S1 and S3 are unchanged from commit 5ed3c38. S4 fell from 248.2 to 165.5 ohm at slow_hot, in the ratio of its widths. S2 fell only from 250.2 to 232.8 ohm, because the blocking device now carries the same current in series. The ron_top decks of the same run, rerun with the middle node printed, put 157.1 ohm of S2 in the switching device and 75.6 ohm in the blocking device at slow_hot (76.7 and 38.1 ohm at tt).

Each bench takes a switch's current at its own source pin (VIN for S1, VOUT for S2 and S3, VSS for S4), which carries nothing of the other device of the pair. tests/test_ron_bench.py runs both benches through `signoff sim` with plain resistors of unequal values in place of the two switches, S2's resistor from TOP to VOUT, in both orders and just either side of 420 ohm, and checks that each figure is its own resistor and that an open switch gives no value.

## MIM unit capacitance

The unit cell is 73 um square since the sizing study (doc/sizing.md), three of them to a flying capacitor of 24.0 pF at typical cap.

| Corner | Cap setting | Hand value (pF) | Extracted (pF) | Deviation (%) |
|---|---|---|---|---|
| tt | typical | 8.0052 | 8.0208 | 0.20 |
| slow_hot | bcs | 7.2058 | 7.2241 | 0.25 |
| fast_cold | wcs | 8.8045 | 8.8181 | 0.15 |
| sf_cold | typical | 8.0052 | 8.0190 | 0.17 |
| fs_hot | typical | 8.0052 | 8.0238 | 0.23 |

These are from the extracted layout of cc_cmim_unit (Magic, parasitics "c"), from `signoff run signoff/primitives.toml -j 8` on commit 1c3a7d3, which passed DRC, LVS and extraction of cc_cmim_unit and cc_cmim_array. Row cmim_cap (at most 5 %) was met at every corner, with 0.25 % at slow_hot as the worst. The 70 um cell of commit 5ed3c38 gave 0.16 to 0.26 % in the same bench.

The hand value is the process specification's area capacitance (1.5 fF/um2) times 73 um x 73 um plus its perimeter capacitance (40 aF/um) along 292 um. The kit's cornerCAP.lib scales the area term by 0.9 for cap bcs and by 1.1 for cap wcs and leaves the perimeter term alone, so the hand value does the same with the corner's own cap setting. The bench reads the 73 um from the package's own subcircuit of the signed-off cell.

The bench drives TOP with 1 V at 1 MHz, holds BOT at 0 V and takes C = |I| / (2 pi f V) from the current into TOP. The extracted figure therefore holds the MIM itself, the wiring capacitance from TOP to BOT and the top plate's capacitance to the substrate (10.4 fF), which make up most of the 0.2 % over the hand value. The bottom plate's 47.5 fF to the substrate (`signoff extract signoff/primitives.toml cc_cmim_unit` on the same commit) is not in the figure, because BOT and the substrate are both at 0 V. In the converter that capacitance is charged through the bottom switches and counts as a loss, not as flying capacitance.

## The budget behind 420 ohm

The undershoot row leaves the tile at most 105 ohm of output resistance at slow_hot. Whatever the sizing does with capacitance and frequency, the fast-switching limit R_FSL = (R1 + R2 + R3 + R4) / 2N can never exceed that on its own. With N = 8 the four switches may add up to 1680 ohm, and each row takes an equal quarter, 420 ohm. The bound catches a switch that lost half its fingers at slow_hot, and it stays true when the sizing moves.

It is a necessary bound, not a sizing target. With today's R_SSL of 104 ohm at slow_hot (8 x 22.3 pF at 15 MHz, cap bcs) and the two limits combined as R_out = sqrt(R_SSL^2 + R_FSL^2), R_FSL may only be 14.5 ohm. The drawn switches give R_FSL = 52.5 ohm at slow_hot and R_out = sqrt(104^2 + 52.5^2) = 116 ohm, over the 105 ohm budget (58.8 ohm and 119 ohm with the switches of commit 5ed3c38). The schematic study measured 108 ohm with the earlier switches at the same point, so the square-root sum is somewhat pessimistic. Either the switches get about 3.6 times their present width and gate charge, or R_SSL comes down to sqrt(105^2 - 52.5^2) = 91 ohm, which takes 1.14 times the present C·f. The sizing study (doc/sizing.md) took the second way with 73 um MIM cells, 1.09 times the capacitance: R_SSL is 96.4 ohm at cap bcs, the root-sum-square 110 ohm, and the 8-unit tile with the extracted cells measured 100.7 ohm at slow_hot and 3.0 V.

## The blocking device of S2

S2 is two sg13_hv_nmos in series. The switching device (XS2) sits at TOP with its gate on G2, and the blocking device (XS2B) sits at VOUT with its gate on RUN. Both have their body on VSS. RUN is at VIN while the tile runs, so the blocking device stays on through both phases and has the same VIN - VOUT of gate drive as the switching device when S2 closes. In the safe state RUN is at VSS, and the blocking device keeps VOUT off the top plate, which S1 pins to VIN (architecture, "Safe state, power-up and enable").

| Port | Net |
|---|---|
| VIN | source and well of S1 |
| TOP | drains of S1 and of the switching device, the flying capacitor's top plate |
| VOUT | source of the blocking device |
| G1, G2 | gates of S1 and of the switching device |
| RUN | gate of the blocking device, VIN while running and VSS in the safe state |
| VSS | substrate tie |

The blocking device is drawn under the switching device and is not flipped, so the source buses of the two devices face each other and are drawn as one Metal1 bus. That bus and the contact columns into it are the whole middle node. It carries no via and no port, and the extracted cell gives it 19.0 fF of wiring capacitance. TOP is one Metal2 strap over the drains of S1 and of the switching device, as before, and VOUT a second strap over the blocking device. The substrate tie runs under the blocking device's gate bar, and the farthest point of the switching device's diffusion is 17.0 um from it, inside the 20 um of LU.b (tests/test_switches.py measures it). The cell is 12.70 x 26.86 um, against 12.70 x 13.63 um with the single 30 um S2.

The blocking gate is static, so it costs no gate charge per period (carpetcap/budget.py counts the switching device alone). It loads RUN instead: 315 fF per unit in the extracted cell, gate area, overlap and wiring together (`carpetcap.energy.node_capacitance`), or 2.52 pF for eight units, where the eight 30 um S2 gates that stood in for it before came to 0.78 pF. The run bench now loads RUN with eight blocking gates, and its figures are in doc/timing.md.

### Off-state operating point

benches/off_state.sp holds eight instances of the extracted cc_switch_top in the safe state at VIN = 3.6 V: RUN at 0 V, G1 and G2 at VIN - 3.0 V = 0.6 V (S1 closed, S2's switching device on the floor), each unit's TOP a node of its own held only by its devices, 1.5 kohm from VOUT to VSS and VSS at 0 V. benches/off_state.py copies the deck and the extracted netlist into a run folder, sets the deck to tt at 27 C and to ff at 125 C, runs `op` and reads the figures. It runs outside signoff and CI, and tests/test_off_state.py holds its reading of the output. At commit d46faee:

    signoff extract signoff/primitives.toml cc_switch_top --to build/off_state/extracted
    python3 benches/off_state.py build/off_state/extracted/cc_switch_top.spice --out build/off_state

The prediction was scaled from the third review's operating points (design review T1), which gave 11 pA at tt and 22 nA at ff and 125 C into the 1.5 kohm for eight units. The widths of the fix's run are not recorded, so we assumed 30 um blocking devices, as in that review's single-S2 run, and scaled the current by the blocking width (100 / 30). The prediction was written down before the ff run. The tt deck had already been run once, to see how ngspice prints an operating point.

| Point | Predicted into 1.5 kohm | Into 1.5 kohm | VOUT | From VIN | Middle node |
|---|---|---|---|---|---|
| tt, 27 C | 36.7 pA | 15.3 pA | 22.9 nV | 16.1 pA | 0.487 V |
| ff, 125 C | 73.3 nA | 31.9 nA | 47.8 uV | 32.3 nA | 0.463 V |

| Device | tt: \|VGS\| (V) | tt: \|VGD\| (V) | ff, 125 C: \|VGS\| (V) | ff, 125 C: \|VGD\| (V) |
|---|---|---|---|---|
| S1 | 3.00 | 3.00 | 3.00 | 3.00 |
| S2, switching | 0.11 | 3.00 | 0.14 | 3.00 |
| S2, blocking | 0.00 | 0.49 | 0.00 | 0.46 |

The source is the lower channel terminal of an NMOS and the higher one of a PMOS, and each figure is the largest over the eight units, which came out equal. The currents are 0.42 (tt) and 0.43 (ff, 125 C) times the prediction, so the review's figure does not scale with the blocking width alone. The middle node rises until the switching device, with 0.6 V on its gate, passes no more than the blocking device leaks with its gate at 0 V. The blocking device therefore holds only about 0.5 V, and the current is its leakage at that drain voltage. The current from VIN is at most 5 % more than the current into the load (junction leakage to the substrate), and at ff and 125 C it is 3 % of the 1 uA that row disabled_current allows the whole tile. The largest stress is VIN - 0.6 V = 3.00 V across S1 and from the switching device's gate to TOP, under the 3.3 V of the process specification, and the blocking device sees at most 0.49 V.

## Hand check of the hv devices

tests/test_ron_hand.py runs one operating point of the plain kit devices at tt (S4 as sg13_hv_nmos 30 um / 0.45 um at VGS = 1.65 V, S1 as sg13_hv_pmos 60 um / 0.4 um at VSG = 1.65 V, both with 50 mV across the channel and one finger). The hand estimate fits Idsat = W Cox vsat Vov^2 / (Vov + Esat L) to the specification's saturation current and threshold (IDSNHV045 560 uA/um and VTNHV10x045 0.70 V, IDSPHV04 240 uA/um and VTPHV10x04 0.65 V), with the hv gate oxide of the specification (7.5 nm and 7.3 nm) and vsat of 1e5 m/s for electrons and 8e4 m/s for holes, and takes it to deep triode. The figures below come from the test's own functions hand_ohm and simulated_ohm, run at commit d46faee.

| Switch | Hand (ohm) | ngspice (ohm) | Ratio |
|---|---|---|---|
| S4 | 113 | 89 | 0.79 |
| S1 | 185 | 153 | 0.82 |

The test accepts a ratio from 0.6 to 1.4, so a factor of 2 either way fails. A plain square law fitted to the same two figures gives 212 ohm for S4, a ratio of 0.42, because velocity saturation lowers the 3.3 V saturation current much more than the low-field conductance. The single 30 um device gives the same 89 ohm as the extracted S4 at tt, as expected without wiring resistance.

