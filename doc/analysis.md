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

The root-sum-square R_out is 8 % high near the corner frequency, where the two limits are equal, as expected of that approximation. ## Efficiency prediction

`efficiency(converter, units, vin, current, frequency, per_period)` takes VOUT as the unloaded ratio times VIN less the current through R_out, the conduction loss as current^2 R_out, and every other loss as an energy per period of one unit: `gate_loss` (a gate's charge times its swing between its two rails, since the charge drawn from the upper rail is handed to the lower one), `plate_loss` (a parasitic plate capacitance times its swing squared) and `transition_loss` (a cell's measured energies per transition by rail, twice a period, with the energy returned into VTF, which is VOUT in operation, counting as delivered). Tests check each against a hand figure. `gate_charge` runs one kit device in ngspice with its gate stepped between two levels and its other terminals held, and integrates the gate source's current: at tt S4 (20 um, 0 to 1.65 V) takes 57.7 fC and S1 (60 um, 3.3 to 1.65 V) 151.6 fC, 0.82 and 0.84 of the hand figure of the channel above threshold and both overlaps (tests/test_analysis_ngspice.py, held between 0.6 and 1.4). `plate_capacitance` reads a net's capacitance to the substrate from an extracted subcircuit: the extracted cc_cmim_unit of `signoff run signoff/primitives.toml` on the cells of commit e6ba418 (tt) holds 44.0 fF from BOT and 10.0 fF from TOP to the substrate, the 44 fF the architecture expects from the kit's RF MIM model. Not built yet: the gate charges of the driver stages, which are not drawn, and the comparison of the prediction with a simulation within 5 points at the sizing point; they stand in signoff/pending under carpetcap:analysis:bookkeeping.
