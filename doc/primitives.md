# Primitives

Each primitive is a Python function of its sizes. It draws the cell with klayout.db from the kit's layer table (read from the kit's KLayout layer properties at run time) and our rule table in `carpetcap/tech.py`, and it writes the SPICE subcircuit from the same data. No kit cell or PCell is used. `make all` builds the signed-off instance of each one into `build/gds` and `build/spice`, and `make views` copies the netlists into `views/`.

## Signed-off cells

| Cell | Ports | Devices | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| cc_cmim_unit | TOP BOT | cap_cmim 73 x 73 um | 74.2 x 74.2 | 5506 | 63.1 |
| cc_cmim_array | TOP BOT VSS | 4 x cc_cmim_unit, 4 dummy cap_cmim on VSS | 176.8 x 176.8 | 31258 | 385.9 |
| cc_switch_top | VIN TOP VOUT G1 G2 RUN VSS | S1 sg13_hv_pmos 60 / 0.40 um in 12 fingers, S2 sg13_hv_nmos 50 / 0.45 um in 10 fingers in series with the blocking device, sg13_hv_nmos 100 / 0.45 um in 10 fingers | 12.70 x 26.86 | 341.1 | 50.8 |
| cc_switch_bottom | VOUT BOT VSS G3 G4 | S3 sg13_hv_pmos 60 / 0.40 um in 12 fingers, S4 sg13_hv_nmos 30 / 0.45 um in 12 fingers | 12.70 x 13.41 | 170.3 | 24.6 |
| cc_ptap_ring | VSS | none (p+ ties, 1 um wide, around a 20 um box) | 22.2 x 22.2 | 492.8 | 0 |
| cc_nwell_ring | VIN | none (n+ ties in an n-well, 1 um wide, around a 20 um box) | 22.48 x 22.48 | 505.4 | 5.9 |
| cc_level_shifter | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | 5 sg13_lv, 24 sg13_hv | 36.01 x 38.65 | 1392 | 114.9 |
| cc_level_shifter_safe_high | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | 5 sg13_lv, 22 sg13_hv | 36.01 x 38.65 | 1392 | 109.2 |
| cc_level_shifter_bottom | IN OUT VOUT VDDL VSS | 2 sg13_lv, 10 sg13_hv | 24.18 x 18.46 | 446.4 | 35.6 |
| cc_vbn_bias | VIN VBN VBR VSS | 101 sg13_hv | 169.16 x 129.63 | 21928 | 1933.9 |
| cc_nonoverlap | PHASE EN T1 T2 B1 B2 VDDL VSS | 79 sg13_lv | 48.48 x 67.57 | 3276 | 370.3 |
| cc_run | EN RUN FORCE_S1 FORCE_S2 VIN VBR VBP VSS | 21 sg13_hv | 144.77 x 31.06 | 4497 | 325.2 |

Areas and wiring capacitances of the MIM cells are the figures of `signoff run signoff/primitives.toml -j 8` on commit 1c3a7d3, those of the rings of the same command on commit 3c21fc1, those of the two switch pairs of the same command on commit d46faee, those of the two top shifters of the same command on commit 0717a29, that of the bias on commit 5b6156e, that of the bottom shifter of `signoff run signoff/primitives.toml --only drc,lvs,pex` and the ls_bottom bench's extracted netlist on commit f6b0534, that of cc_nonoverlap of `signoff run signoff/primitives.toml` on the cells of commit fd32ac1, and that of cc_run of the run recorded in doc/timing.md (Magic extraction, parasitics "c"; the wiring is the sum of the extracted capacitors). DRC and extraction pass for all twelve cells, and LVS passes for the ten that hold devices. signoff's LVS refuses a schematic with no device, so the two rings stand in signoff/pending with a 'tool:' reason, and `carpetcap.rules.check_ring` (tested in tests/test_rings.py) checks instead that each ring is one closed loop of tie diffusion under one Metal1 loop, with no point more than 1 um from a contact and the net's label on it.

## MIM capacitors

The unit cell is a MIM square on a Metal5 bottom plate that reaches 0.6 um beyond it (MIM.c). The top plate is a TopMetal1 sheet 0.2 um inside the MIM, tied down through a Vmim array at a 1.26 um pitch. The top plate is the first port, as LVS expects. The largest unit the code takes is 75 x 75 um, the 5625 um2 of MIM.g.

The array places unit cells 2 um apart, joins their bottom plates on Metal5 and their top plates with 10 um TopMetal1 straps across the gaps. A frame of four dummy MIM strips, 10 um wide and 2 um from the active cells, gives every cell the same edge. Each dummy has both plates on VSS through a TopVia1 row on its own Metal5 ring, and the schematic holds them as capacitors with both terminals on VSS.

The unit cell is 73 um square since the sizing study (doc/sizing.md). The extracted unit gives 8.021 pF at tt against 8.005 pF from the process specification (doc/switch_ron.md).

## Switch pairs

Each pair stacks its hv PMOS over its hv NMOS, the NMOS flipped so that both drains meet on one Metal2 strap (TOP or BOT). The PMOS sits in an n-well tied to its source by an n+ tie along the top edge, and a p+ substrate tie runs along the bottom edge under the NMOS. In cc_switch_top, S2's blocking device sits under its switching device, unflipped, so that the two source buses are one Metal1 bus (the middle node), and VOUT is a second Metal2 strap over the blocking device. Every NMOS lies within the 20 um of LU.b (17.0 um at the far edge of S2's switching device, 3.5 um in cc_switch_bottom). The cell boundary (prBoundary) keeps half of NW.b1 beyond the well, so two cells can abut without a well spacing error.

The on-resistance of the four switches at their split-rail operating points is in doc/switch_ron.md.

## Small transistor cells

The shifters and the bias are drawn by one generator, `carpetcap.primitives.rows.row_cell`, from a list of devices in rows. Each device is the multi-finger MOS of the switch pairs with its own body tie over its source bus, joined to the bus where body and source are one net. Every terminal drops on a Metal2 stub into a channel of Metal3 tracks under its row, tracks are packed so that nets that do not overlap share one, and a net that is a port or spans two channels gets a Metal4 trunk that carries its label. Neighbouring PMOS with one body net share a merged well; other neighbours keep the well spacing of NW.b1. Pairs of nets listed as `apart` (in the top shifter, the detector nets against IN and the cascode drains, and Q against OUT and VIN) keep a free pitch between their trunks and between their tracks where these overlap. The generator refuses a device placed twice, an NMOS whose body is not VSS and a port that reaches no device.

The layouts are correct rather than small. The top shifter's 115 fF of wiring comes mostly from the channels and costs it the energy row (doc/level_shifters.md), so a denser placement of its sinks and latch is open.

## Level shifters and VBN bias

The circuits, their windows and their figures are in doc/level_shifters.md. In short:

| Cell | Ports | Function |
|---|---|---|
| cc_level_shifter | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | pulse-triggered: OUT follows IN between VTF and VIN; FORCE at VIN puts OUT on VTF, FORCE released sits between VBP and VBP + 0.3 V |
| cc_level_shifter_safe_high | the same | the same, FORCE puts OUT on VIN |
| cc_level_shifter_bottom | IN OUT VOUT VDDL VSS | OUT follows IN between VSS and VOUT |
| cc_vbn_bias | VIN VBN VBR VSS | VBN = VIN / 2 from two diodes of 18 hv PMOS, VBR = 2 VIN / 3 from three diodes of 12, each with MOS decoupling to VIN and VSS |

| Window | Range |
|---|---|
| VBN | 1.45 to 1.85 V |
| VBR | 1.85 to 2.55 V |
| VBP | VIN - 3.1 V to VIN - 2.8 V, not below 0 V |

## Non-overlapping clock and run cell

The circuits and their figures are in doc/timing.md. In short:

| Cell | Ports | Function |
|---|---|---|
| cc_nonoverlap | PHASE EN T1 T2 B1 B2 VDDL VSS | T1 and B1 high in phase 1 (PHASE high), T2 and B2 in phase 2, with a gap on every change; EN falling gives the safe code (T1 and B2 high) after a wait of a few nanoseconds in which T2 and B1 start no change, and EN rising takes effect as PHASE next enters phase 1 |
| cc_run | EN RUN FORCE_S1 FORCE_S2 VIN VBR VBP VSS | RUN on VIN and both forces on VBP while EN is high; EN low or absent puts RUN on VSS and the forces on VIN, FORCE_S2 first |

cc_run has devices up to 80 um long in one row, which makes it long and thin; the tile issue places it.

## Refused sizes

Every refusal is a `carpetcap.SizeError` whose message begins with the parameter's name, and nothing is drawn.

| Primitive | Refused |
|---|---|
| cmim_unit | a side off the 5 nm grid, under 1.14 um (MIM.a) or too small for a Vmim, and a MIM area over 5625 um2 (MIM.g) |
| cmim_array | a row or column count that is not a whole number of at least 1 |
| switch pairs | a width under 0.30 um, a length under 0.40 um (PMOS) or 0.45 um (NMOS), a size off the grid, a finger count under 1 or not whole, and a finger width off the grid or under 0.355 um |
| rings | a box or ring width off the grid, a ring too narrow for a contact, and a box under 1 um |
| level_shifter | a safe side other than "low" or "high", an unknown size group, and any device size that the switch pairs refuse, named by the device (MHP.width) |
| level_shifter_bottom, vbn_bias | an unknown size group, device sizes as above, and a device count that is not a whole number of at least 1 |
| nonoverlap, run_cell | an unknown size group, device sizes as above, and for nonoverlap a delay_stages that is not an odd whole number |
| build | a kit other than ihp-sg13g2, and an unknown cell name |
