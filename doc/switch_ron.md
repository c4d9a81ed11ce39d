# Switch on-resistance and MIM unit capacitance

## On-resistance of S1 to S4

Each switch is on at its split-rail operating point with 50 mV across its channel, and the other switch of its pair is off. All four rows bound the on-resistance at 57.8 ohm.

| Corner | VIN (V) | S1 (ohm) | S2 (ohm) | S3 (ohm) | S4 (ohm) | R1 + R2 + R3 + R4 (ohm) | R_FSL for N = 8 (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 149.8 | 131.0 | 149.8 | 133.7 | 564 | 35.3 |
| slow_hot | 3.0 | 224.9 | 263.1 | 224.9 | 244.5 | 957 | 59.8 |
| fast_cold | 3.6 | 101.9 | 75.3 | 101.9 | 82.6 | 362 | 22.6 |
| sf_cold | 3.6 | 110.2 | 93.0 | 110.2 | 94.5 | 408 | 25.5 |
| fs_hot | 3.0 | 209.2 | 201.8 | 209.2 | 205.3 | 825 | 51.6 |

These figures are from the schematic, not from extracted layout, because cc_switch_top and cc_switch_bottom had no layout and no view in the repository when they were run (2026-12-25). The commands were

    signoff sim CONFIG ron_top --schematic -j 2
    signoff sim CONFIG ron_bottom --schematic -j 2

where CONFIG is signoff/primitives.toml with the two cells added to library.cells and given `layout = ""` and a stand-in schematic each, written from the planned device list (fingers of 10 um are our own choice):

    .subckt cc_switch_top VIN TOP VOUT G1 G2 VSS
    XS1 TOP G1 VIN VIN sg13_hv_pmos w=60u l=0.4u ng=6
    XS2 TOP G2 VOUT VSS sg13_hv_nmos w=30u l=0.45u ng=3
    .ends cc_switch_top
    .subckt cc_switch_bottom VOUT BOT VSS G3 G4
    XS3 BOT G3 VOUT VOUT sg13_hv_pmos w=60u l=0.4u ng=6
    XS4 BOT G4 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
    .ends cc_switch_bottom

The rows ron_s1 to ron_s4 have not been run on the extracted layout yet. Every one of them misses its bound at every corner on the schematic.

Each bench takes a switch's current at its own source pin (VIN for S1, VOUT for S2 and S3, VSS for S4), which carries nothing of the other device of the pair. tests/test_ron_hand.py runs both benches through `signoff sim` with plain resistors of unequal values in place of the two switches, in both orders and just either side of 57.8 ohm, and checks that each figure is its own resistor and that an open switch gives no value.

## MIM unit capacitance

| Corner | Cap setting | Hand value (pF) | Extracted (pF) | Deviation (%) |
|---|---|---|---|---|
| tt | typical | 7.3612 | 7.3762 | 0.20 |
| slow_hot | bcs | 6.6262 | 6.6437 | 0.26 |
| fast_cold | wcs | 8.0962 | 8.1093 | 0.16 |
| sf_cold | typical | 7.3612 | 7.3745 | 0.18 |
| fs_hot | typical | 7.3612 | 7.3789 | 0.24 |

These are from the extracted layout of cc_cmim_unit (Magic, parasitics "c"), made on 2026-12-25 by

    python3 -m carpetcap.build cc_cmim_unit --gds build/gds --spice build/spice
    signoff sim signoff/primitives.toml cmim -j 2 --out build/signoff/cmim

Row cmim_cap (at most 5 %) was met at every corner, with 0.26 % at slow_hot as the worst.

The hand value is the process specification's area capacitance (1.5 fF/um2) times 70 um x 70 um plus its perimeter capacitance (40 aF/um) along 280 um. The kit's cornerCAP.lib scales the area term by 0.9 for cap bcs and by 1.1 for cap wcs and leaves the perimeter term alone, so the hand value does the same with the corner's own cap setting. The bench reads the 70 um from the package's own subcircuit of the signed-off cell.

The bench drives TOP with 1 V at 1 MHz, holds BOT at 0 V and takes C = |I| / (2 pi f V) from the current into TOP. The extracted figure therefore holds the MIM itself, the wiring capacitance from TOP to BOT (5.0 fF) and the top plate's capacitance to the substrate (10.0 fF), which make up most of the 0.2 % over the hand value. The bottom plate's 44 fF to the substrate is not in the figure, because BOT and the substrate are both at 0 V. In the converter that capacitance is charged through the bottom switches and counts as a loss, not as flying capacitance.

## The budget behind 57.8 ohm

The output resistance must be at most 105 ohm at slow_hot, and R_SSL is 104 ohm of it with the present 8 x 22.3 pF at 15 MHz (cap bcs). We combine the two limits as R_out = sqrt(R_SSL^2 + R_FSL^2), which leaves R_FSL = sqrt(105^2 - 104^2) = 14.5 ohm. With R_FSL = (R1 + R2 + R3 + R4) / 2N and N = 8, the four switches may add up to 231 ohm, and each row takes an equal quarter of it.

The planned sizes give R_FSL = 59.8 ohm at slow_hot, four times the budget, and R_out = sqrt(104^2 + 59.8^2) = 120 ohm. Meeting the bound with wider switches would take about four times their width and gate charge. Holding the switch sizes, R_SSL would have to come down to sqrt(105^2 - 59.8^2) = 86 ohm, which is 1.21 times the present C·f. The bounds stay at 57.8 ohm until the sizing study sets a new R_SSL.

## Hand check of the hv devices

tests/test_ron_hand.py runs one operating point of the plain kit devices at tt (S4 as sg13_hv_nmos 20 um / 0.45 um at VGS = 1.65 V, S1 as sg13_hv_pmos 60 um / 0.4 um at VSG = 1.65 V, both with 50 mV across the channel and one finger). The hand estimate fits Idsat = W Cox vsat Vov^2 / (Vov + Esat L) to the specification's saturation current and threshold (IDSNHV045 560 uA/um and VTNHV10x045 0.70 V, IDSPHV04 240 uA/um and VTPHV10x04 0.65 V), with the hv gate oxide of the specification (7.5 nm and 7.3 nm) and vsat of 1e5 m/s for electrons and 8e4 m/s for holes, and takes it to deep triode.

| Switch | Hand (ohm) | ngspice (ohm) | Ratio |
|---|---|---|---|
| S4 | 169 | 133 | 0.79 |
| S1 | 185 | 153 | 0.82 |

The test accepts a ratio from 0.6 to 1.4, so a factor of 2 either way fails. A plain square law fitted to the same two figures gives 318 ohm for S4, a ratio of 0.42, because velocity saturation lowers the 3.3 V saturation current much more than the low-field conductance.
