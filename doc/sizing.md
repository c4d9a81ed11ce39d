# Sizing of the converter unit

The unit keeps the plan's topology and frequency and takes a larger flying capacitor. Eight units run at 15 MHz, each with three MIM cells of 73 um (24.0 pF at typical cap, 21.6 pF at cap bcs), and the switches stay as cc_switch_top and cc_switch_bottom draw them. The compiler reads these figures from `carpetcap.sizing.DESIGN`, the switch cells from the defaults of `switch_top` and `switch_bottom`, and the MIM cell from `UNIT_SIDE` in carpetcap/primitives/mim.py.

| Part | Size |
|---|---|
| Units, switching frequency | 8, 15 MHz (CLK at 120 MHz) |
| Flying capacitor | 3 cells of cap_cmim, 73 x 73 um, 24.0 pF typical, 21.6 pF cap bcs, 26.4 pF cap wcs |
| S1 | sg13_hv_pmos 60 / 0.40 um, 12 fingers |
| S2 | sg13_hv_nmos 50 / 0.45 um, 10 fingers (switching), in series with 100 / 0.45 um, 10 fingers (blocking, gate on RUN) |
| S3 | sg13_hv_pmos 60 / 0.40 um, 12 fingers |
| S4 | sg13_hv_nmos 30 / 0.45 um, 12 fingers |
| Decap on VOUT | 20 pF |
| Driver chains (sketch) | hv inverters, NMOS / PMOS width in um: S1 and S3 three stages, 0.5/1.0, 1.2/2.4, 4/8 (S3: 0.5/1.0, 1.5/3, 5/10); S2 and S4 two stages, 0.8/1.6, 3/6 |

The drivers are not drawn yet. They are sketched as tapered chains with a fan-out near 4, the top ones between VOUT and VIN and the bottom ones between VSS and VOUT, so that the study pays for their gate charge and crowbar current. Their real sizes come with the driver issue, which also sets the order of the bottom and top edges.

## Method

Each point is first predicted by the charge bookkeeping and then simulated, and both are recorded side by side in doc/sizing_results.md.

The prediction (`carpetcap.sizing.point_prediction`) takes R_SSL and R_FSL from `carpetcap.analysis` with the hand value of the MIM at the point's cap setting and the on-resistances of the extracted switch cells at the point's own VIN (the ron benches of signoff/energy.toml). Every other loss is an energy per unit and period:

| Line | Source |
|---|---|
| top and bottom shifters, non-overlap cell, PHASE input | the cells' own benches after extraction, at the point (`make energy`, doc/energy.md) |
| switch gates | `analysis.gate_charge` of S1, S2's switching device, S3 and S4, the drain moving as the plate does |
| plates | the extracted plates of cc_cmim_unit to the substrate, swinging VIN/2 |
| switch junctions | the charge each plate takes through its open switches (`budget.plate_junctions`) |
| drivers | the gate charge of every driver stage after the first |
| shifter load | a negative line: the shifter figures are taken into the 50 fF of their benches, and here they drive the first driver stage |

The phase generator is not drawn, so its own energy is missing from both the prediction and the simulation. The prediction of the first attempt (70 um cells) was computed while its runs were still going and before their figures were read, and it gave 69.8 to 71.5 % at the six points. The schematic runs then read about 5 points more, and looking for the gap found two things the prediction had wrong: the shifters' bench load, which the shifter load line now corrects, and the schematic cells' missing wiring, which is why the extracted set is the one judged. The predictions in doc/sizing_results.md were computed by the report's generator after the last runs, by code that does not read them.

The simulation (benches/sizing_tile.py) is the 8-unit tile at schematic level: every unit has its cc_nonoverlap, both top shifters, two bottom shifters, the four sketched driver chains, cc_switch_top, cc_switch_bottom, three cap_cmim cells with their extracted plate capacitance to the substrate, and the tile has one cc_vbn_bias and one cc_run. PHASE of unit k comes from an ideal VDDL source shifted by (k + 1/2)/8 of a period, because the phase generator is not drawn. VBP comes from a source at VIN - 3.0 V and VTF is VOUT, as the floor clamp is not drawn either. The decap is one cap_cmim of 116 um (20 pF at typical cap). The study runs each point twice, once with the extracted netlists of the cells (`signoff extract`, wiring capacitance included) and once with their schematics from views/. The extracted set is the one judged against the binding quantities.

The run starts from the bookkeeping's steady state at 0.1 mA: VOUT, every plate, and every node of the cells as a second deck holds them, with one unit in each phase and its plates and VOUT on sources. ngspice finds no operating point for the tile alone, because VOUT and the plates form islands of capacitors that only the switching defines. The load is 0.1 mA for 6 periods and then steps to 1 mA in 10 ns, and the run lasts 10 periods more. R_out is the fall of the mean VOUT between the last two periods before the step and the last two of the run, over 0.9 mA. Undershoot is the mean before the step less the lowest VOUT in the 500 ns after it starts. Ripple, VOUT and efficiency come from the last two periods at 1 mA. Efficiency counts every input power: VIN, VDDL with EN, VBP and each PHASE input as its net charge while high times VDDL. The mean VOUT of the two periods before the last two differs from the last two by less than 0.01 mV at every point, so the window is settled.

## Results

doc/sizing_results.md is written by `make sizing` (here its steps, the runs on commit cca7f83 and the report on commit 8fbe154, which changed no cell) and holds both sets of runs, the prediction beside each, and the energy lines of the prediction point by point. With the extracted cells every binding quantity of the study but the tile's area is held at its worst point:

| Quantity | Worst point | Simulated | Predicted | Binding | Our aim |
|---|---|---|---|---|---|
| R_out | slow_hot, 3.0 V | 100.7 ohm | 109.7 ohm | at most 105 ohm | at most 80 ohm |
| Ripple | tt, 3.6 V | 30.2 mV | | at most 60 mV | at most 40 mV |
| Efficiency at 1 mA | fast_cold, 3.6 V | 71.4 % | 72.4 % | at least 70 % | at least 82 % |
| Undershoot | slow_hot, 3.0 V | 113.3 mV | at least 99 mV | at most 150 mV | at most 120 mV |
| MIM area | | 144,800 um2 | | at most 150,000 um2 | |
| Tile area | | 286,600 um2, estimate | | at most 195,000 um2 | |

The margins are thin. R_out has 4 % and efficiency 1.4 points, and neither the efficiency aim (82 %) nor the stretch row (78 %) is in reach with today's cells. The efficiency is set by the energy per period, 3.4 to 4.8 pJ a unit in the prediction, of which the top shifters take 1.4 to 1.9 pJ against their budget of 1.0 pJ (the missed ls_energy row). The schematic set reads 75 to 77 % at the same points, about 4 points more, because the cells' wiring is left out. VOUT is 0.465 to 0.478 VIN at 1 mA.

The prediction and the simulation agree at every point within the bookkeeping's tolerances: the simulated R_out is 0.92 to 0.94 of the root-sum-square prediction, as the one-unit sweep found near the corner frequency, and the simulated efficiency is 0.6 to 0.9 points below the prediction. The undershoot prediction is only the step times R_out; the simulation adds the ripple trough and the dip of the first periods, 14 mV at slow_hot, 3.0 V.

## Attempts

Each attempt ran benches/sizing_tile.py at the points named, with 15 MHz and the switches above. The first four used the bench of the working tree between commits 90a231a and 3a6eedd with the cells of commit a567f9e, the last one the steps of `make sizing` on commit cca7f83. Side 73 and 75 in the first attempts came from the bench's --side option, with the plates scaled from the extracted 70 um cell.

| Attempt | Cells | MIM side | R_out, slow_hot, 3.0 V | Lowest efficiency | Other |
|---|---|---|---|---|---|
| A, six points | schematic | 70 um | 103.8 ohm | 74.9 % (fast_cold, 3.6 V) | ripple at most 29.7 mV, undershoot 112 mV |
| B, two points | schematic | 75 um | 93.0 ohm | 75.3 % (fast_cold, 3.6 V) | MIM 152,500 um2, over 150,000 |
| A, six points | extracted | 70 um | 107.7 ohm | 71.3 % (fast_cold and slow_hot, 3.6 V) | R_out over 105 ohm, undershoot 119 mV |
| C, two points | extracted | 73 um | 100.7 ohm | 71.6 % (slow_hot, 3.6 V) | |
| chosen, six points | extracted | 73 um | 100.7 ohm | 71.4 % (fast_cold, 3.6 V) | doc/sizing_results.md |

The bookkeeping ranked the other handles before these runs, with the cells' energies of doc/energy.md at commit 82277f5 and gate charges taken with the drain held. With R_SSL dominating, widening the switches buys little: 1.5 times the width takes R_FSL from 53 to 36 ohm and the root-sum-square at 70 um only from 117 to 110 ohm, while the gate, driver and junction lines grow by half and cost about 2 points. Raising the frequency costs about 0.8 points a megahertz, because every line of the energy budget scales with it. A larger capacitor costs only its plates (0.03 to 0.04 pJ from 70 to 73 um), so the flying capacitor grew to the largest cell that keeps the MIM under 150,000 um2 with a few percent to spare. 75 um cells would have given R_out 93 ohm but 152,500 um2 of MIM. The blocking device of S2 costs no energy, and widening it from 100 to 200 um would take about 1 ohm off R_out, which was not worth the area.

## R_out against frequency

![R_out against frequency at slow_hot and 3.0 V](sizing_rout.png)

The plot is written by benches/sizing_plot.py from the ron benches of `make energy` and the extracted run at slow_hot, 3.0 V. The limits and their root-sum-square are `carpetcap.analysis` with 21.6 pF (cap bcs) and the extracted switches' on-resistances at slow_hot and 3.0 V (R_FSL 52.5 ohm). The round points are one unit of the signed-off switch cells with an ideal 21.6 pF capacitor and ideal split-rail gate drive (`carpetcap.sizing.unit_rout`, VOUT held 50 mV under VIN/2), divided by eight. They follow the prediction within 2 % in the slow-switching limit, read 0.91 and 0.93 of it near the corner (15 and 40 MHz) and 15 % above it at 600 MHz, where the ideal gate edges are 3 ps and the dead time 17 ps; we did not look further at that point. The square is the 8-unit run, 100.7 ohm, on the one-unit curve.

## Figures of the plan that change

| Figure | Plan (architecture) | This sizing |
|---|---|---|
| Flying capacitor | 3 cells of 70 um, 22.3 pF | 3 cells of 73 um, 24.0 pF typical, 21.6 pF cap bcs |
| R_SSL = 1/(4 N C f), 15 MHz | 93 ohm typical, 104 ohm cap bcs | 86.7 ohm typical, 96.4 ohm cap bcs |
| R_FSL = (R1 + R2 + R3 + R4)/(2N), slow_hot, 3.0 V | 58.8 ohm | 52.5 ohm (S2 across both devices, S4 at 30 um) |
| R_out, slow_hot, 3.0 V | 110 ohm, root-sum-square | 109.7 ohm predicted, 100.7 ohm simulated |
| Energy per unit and period besides conduction, tt, 3.3 V | 3.3 pJ budget, 10.8 pJ at commit 135041b | 4.27 pJ of the cells (doc/energy.md), 3.4 to 4.8 pJ at the six points with drivers and the shifters' real load |
| Efficiency at 1 mA, worst point | 84.0 % in the schematic study without shifters | 72.4 % predicted, 71.4 % simulated (fast_cold, 3.6 V) |

Two lines of the energy budget were missing from the plan and are now counted. The plates take charge through their open switches' junctions (0.16 to 0.23 pJ), and a switch's gate takes 11 to 14 % more charge than with its drain held, because the plate on its drain moves while the gate is held high (doc/analysis.md).

## Area

The study cannot hold the tile's area with today's cells, whatever it does with C. `carpetcap.sizing.area` estimates the tile before any placement from the drawn cells: the MIM array of one column a unit with its dummy frame, a foot under each column holding that unit's cells and sketched drivers at 75 % utilisation, the bias and run cells beside the feet at the end of the row, a 15 um VOUT bus and a 6 um guard-ring band on every side. It gives 286,600 um2 against the 195,000 um2 of the study and the 200,000 um2 of the lock's area row.

| Part | Area (um2) |
|---|---|
| MIM array, 24 cells of 73 um with the dummy frame | 157,800 |
| Eight feet, 6,257 um2 of cells a unit (cc_nonoverlap 2,069, two top shifters 2,784, two bottom shifters 893, the switch pairs 511) at 75 % | 68,000 |
| cc_vbn_bias (21,928) and cc_run (4,323) at 75 % | 35,000 |
| Bus and rings | the rest |

The array alone leaves about 17,000 um2 for the feet and the end cells once the bus and rings are paid, against 103,000 um2 today. Smaller cells would not close this either: at 70 um the array is 146,400 um2 and R_out misses its binding 105 ohm. The area has to come from the cells. The feet need to come down to about 1,000 um2 a unit and the bias and run cells to a few thousand um2 together, which the issues of the unit and of the tile take up. The 20 pF of decap is assumed to be hv MOS capacitance under the VOUT bus (about 4,400 um2 of gate), as the plan has it, and adds no area to the estimate. In the study deck it is one cap_cmim of 116 um.

## Not run

Mismatch, the crossing corners and start-up were not run, and the tile was not extracted, since no tile is drawn. The phase generator's own energy is in neither the prediction nor the simulation. The shifters' bench figures are into 50 fF, and the prediction's shifter-load line corrects them to the first driver stage by hand (carpetcap:energy:ls_driver_load in signoff/pending). The drivers are a sketch, so the gap between the bottom and the top edges, the gate_gap row and the order of the bottom and top switches were not looked at. The study runs outside CI; its tests (tests/test_sizing.py, tests/test_analysis_ngspice.py) run in CI.
