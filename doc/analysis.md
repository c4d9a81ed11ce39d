# Charge bookkeeping

`carpetcap.analysis` describes a converter as capacitors and switches between nodes, with VIN, VOUT and VSS as sources, and a list of phases, each the set of switches closed in it. In each phase the closed switches join nodes into islands. An island without a source keeps its charge, so the charges the capacitors take at a phase boundary, dQ = C (Vf - Vi) ("Design of Mixed-Signal Systems", the switched-capacitor charge amplifier section, premise on the charge through a capacitor), sum to zero over its plates. With the phases repeating and a given charge delivered into VOUT each period, that fixes VOUT and every capacitor's voltage at the end of every phase in the slow-switching limit (`Converter.steady_state`, the initial conditions for the load bench). Per unit of output charge, the same solution gives the charge multipliers of every capacitor, and the charge of each island splits between its closed switches as their conductances share it, which gives the switches' multipliers (`Converter.multipliers`).

| Figure | Formula |
|---|---|
| R_SSL | sum over capacitors and phases of a_c^2 / (2 C f), the charge-sharing loss per period as a resistance; for two phases the sum of a_c^2 / (C f) with one phase's a_c |
| R_FSL | sum over switches of R a_r^2 / D, D the share of the period the switch conducts |
| R_out | the root of the sum of the squares of R_SSL and R_FSL |
| N interleaved units | each resistance over N; the unit count must be 1 or a multiple of the phase count |

A converter whose description cannot be solved is refused with an `AnalysisError` that names the fault: a switch closed in no phase, a capacitor plate left floating in a phase, two sources joined, an unknown switch, a phase count that does not divide the units, an island that nothing fixes, bad duty shares and non-positive values.

## Comparisons

1. By hand (tests/test_analysis.py): the 2:1 series-parallel unit gives a ratio of 1/2, multipliers of 1/2, R_SSL = 1/(4 N C f) and R_FSL = (R1 + R2 + R3 + R4)/(2N), and 93.4 ohm for 8 units of 22.3 pF at 15 MHz, the architecture's figure at nominal C. The 3:2 series-parallel converter gives 2/3, multipliers of 1/3 on both capacitors and all seven switches, R_SSL = 2/(9 C f) and R_FSL = 14 R / 9, exactly. Unequal parallel capacitors and unequal parallel switches are checked in both orders.
2. Against ngspice (tests/test_analysis_ngspice.py): one 2:1 unit with the signed-off schematics of cc_switch_top and cc_switch_bottom at tt, an ideal 22.3 pF capacitor, ideal split-rail gate drive with 1 % dead time, and VOUT held 50 mV under VIN/2; R_out is the 50 mV over the mean current into VOUT over the last 10 of 40 periods. The prediction uses the on-resistances of doc/switch_ron.md at tt. Each point must be within 30 % of the prediction; a factor of 2 or a swapped limit fails.
3. The charge-share measurement `charge_share` against synthetic waveforms with known steps, rising and falling, in both orders (tests/test_analysis.py).

A run of the sweep on 2026-12-25 (the test's `simulated_rout`, code of commit 4c17057):

| f (MHz) | R_SSL (ohm) | R_FSL (ohm) | predicted R_out (ohm) | simulated (ohm) | simulated / predicted |
|---|---|---|---|---|---|
| 1 | 11211 | 273.5 | 11214 | 11161 | 0.995 |
| 8 | 1401 | 273.5 | 1428 | 1398 | 0.979 |
| 40 | 280.3 | 273.5 | 391.6 | 360.2 | 0.920 |
| 150 | 74.7 | 273.5 | 283.5 | 276.1 | 0.974 |
| 600 | 18.7 | 273.5 | 274.1 | 270.3 | 0.986 |

The root-sum-square R_out is 8 % high near the corner frequency, where the two limits are equal, as expected of that approximation. The sweep's deck and its reading now live in `carpetcap.sizing.unit_run` and `unit_rout`, which the test and the sizing study's plot share.

## Efficiency prediction

`efficiency(converter, units, vin, current, frequency, per_period)` takes VOUT as the unloaded ratio times VIN less the current through R_out, the conduction loss as current^2 R_out, and every other loss as an energy per period of one unit: `gate_loss` (a charge times the swing between its two rails, since the charge drawn from the upper rail is handed to the lower one), `plate_loss` (a parasitic plate capacitance times its swing squared) and `transition_loss` (a cell's measured energies per transition by rail, twice a period, with the energy returned into VTF, which is VOUT in operation, counting as delivered). Tests check each against a hand figure.

`gate_charge` runs one kit device in ngspice through a whole period: the gate steps from off to on, the drain then moves as the plate does when the switch closes, the gate steps back and the drain returns. The figure is the net charge the gate's source gives while the gate sits at its upper level, rising edge included, because a driver draws exactly that from its upper rail and hands everything else to its lower one. The charge that the drain's swing couples in through the overlap while the gate is held high is therefore counted. A net charge over an interval also ignores the step-to-step ringing in an ideal source's current, which made a sum of the positive current read twice the gate charge in a first try. At tt S4 (30 um) takes 86.1 fC with its drain held and 98.3 fC with BOT moving from VOUT to VSS, and S1 (60 um) 151.6 and 168.2 fC. The extra is held between 0.5 and 2 times the overlap capacitance of the process specification's figure times the drain's swing, and the held figures between 0.6 and 1.4 times the hand figure of the channel above threshold and both overlaps (tests/test_analysis_ngspice.py).

`carpetcap.budget.plate_junctions` adds a line the plan had left out: the charge each plate takes through the junctions and overlaps of its open switches as it swings by VIN/2 (TOP from VOUT to VIN with S1 and S2 open, BOT from VSS to VOUT with S3 and S4 open), from a short run of the signed-off switch cells. At tt and 3.3 V it is 63.4 fC on TOP and 52.1 fC on BOT, 0.19 pJ per unit and period. `plate_capacitance` reads a net's capacitance to the substrate from an extracted subcircuit: the extracted cc_cmim_unit of `signoff run signoff/primitives.toml` on the cells of commit e6ba418 (tt) holds 44.0 fF from BOT and 10.0 fF from TOP to the substrate, the 44 fF the architecture expects from the kit's RF MIM model.

The prediction's last check is against ngspice at the sizing point (tests/test_analysis_ngspice.py): one unit of the signed-off switch cells at tt, 3.3 V and 15 MHz with an ideal 24.0 pF capacitor (three 73 um cells at typical cap) and ideal split-rail gate sources, and VOUT held 0.1 V under VIN/2, which draws about the unit's share of 1 mA. The simulated efficiency counts VIN's power and each gate source's net charge while it is high times its swing (`carpetcap.sizing.driven_power`). The prediction takes the simulated current, the on-resistances of doc/switch_ron.md at tt, the four switches' gate charges and the plates' junction charge. The two must agree within 5 points. At commit ddc0f05 they gave 87.1 % simulated and 87.3 % predicted. A first run with 22.3 pF, on the working tree of commit 90a231a, gave 86.6 and 86.9 %; without the junction line the prediction read 88.0 %, and with the gate sources' charge summed over positive current alone the simulation read 83.1 %.

The gate charges of the driver stages (`carpetcap.sizing.driver_charges`) and the shifters' bench load corrected to the first driver stage (`carpetcap.sizing.load_correction`) come with the sizing study (doc/sizing.md). The phase generator is not drawn yet, so its energy is not in the prediction; signoff/pending lists it under carpetcap:analysis:bookkeeping.
