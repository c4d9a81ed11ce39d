# Switch on-resistance and MIM unit capacitance

## On-resistance of S1 to S4

Each switch is on at its split-rail operating point with 50 mV across its channel, and the other switch of its pair is off. All four rows bound the on-resistance at 420 ohm.

| Corner | VIN (V) | S1 (ohm) | S2 (ohm) | S3 (ohm) | S4 (ohm) | R1 + R2 + R3 + R4 (ohm) | R_FSL for N = 8 (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 146.7 | 119.8 | 146.7 | 133.7 | 547 | 34.2 |
| slow_hot | 3.0 | 220.8 | 250.2 | 220.8 | 248.2 | 940 | 58.8 |
| fast_cold | 3.6 | 99.5 | 66.5 | 99.5 | 81.5 | 347 | 21.7 |
| sf_cold | 3.6 | 107.7 | 78.9 | 107.7 | 91.8 | 386 | 24.1 |
| fs_hot | 3.0 | 205.2 | 195.7 | 205.2 | 209.8 | 816 | 51.0 |

These are from the extracted layouts of cc_switch_top and cc_switch_bottom (Magic, parasitics "c", so no wiring resistance), made on 2026-12-25 at commit 5ed3c38 by

    python3 -m carpetcap.build cc_switch_top cc_switch_bottom --gds build/gds --spice build/spice
    signoff sim signoff/primitives.toml ron_top -j 2 --out build/signoff/ron_top
    signoff sim signoff/primitives.toml ron_bottom -j 2 --out build/signoff/ron_bottom

The same commands with `--schematic` gave the same figures to every printed digit, as expected for a DC point without wiring resistance. Every row ron_s1 to ron_s4 is met at every corner, the closest being S2 at slow_hot (250 ohm against 420 ohm).

Each bench takes a switch's current at its own source pin (VIN for S1, VOUT for S2 and S3, VSS for S4), which carries nothing of the other device of the pair. tests/test_ron_bench.py runs both benches through `signoff sim` with plain resistors of unequal values in place of the two switches, in both orders and just either side of 420 ohm, and checks that each figure is its own resistor and that an open switch gives no value.

## MIM unit capacitance

| Corner | Cap setting | Hand value (pF) | Extracted (pF) | Deviation (%) |
|---|---|---|---|---|
| tt | typical | 7.3612 | 7.3762 | 0.20 |
| slow_hot | bcs | 6.6262 | 6.6437 | 0.26 |
| fast_cold | wcs | 8.0962 | 8.1093 | 0.16 |
| sf_cold | typical | 7.3612 | 7.3745 | 0.18 |
| fs_hot | typical | 7.3612 | 7.3789 | 0.24 |

These are from the extracted layout of cc_cmim_unit (Magic, parasitics "c"), made on 2026-12-25 at commit 5ed3c38 by

    python3 -m carpetcap.build cc_cmim_unit --gds build/gds --spice build/spice
    signoff sim signoff/primitives.toml cmim -j 2 --out build/signoff/cmim

Row cmim_cap (at most 5 %) was met at every corner, with 0.26 % at slow_hot as the worst.

The hand value is the process specification's area capacitance (1.5 fF/um2) times 70 um x 70 um plus its perimeter capacitance (40 aF/um) along 280 um. The kit's cornerCAP.lib scales the area term by 0.9 for cap bcs and by 1.1 for cap wcs and leaves the perimeter term alone, so the hand value does the same with the corner's own cap setting. The bench reads the 70 um from the package's own subcircuit of the signed-off cell.

The bench drives TOP with 1 V at 1 MHz, holds BOT at 0 V and takes C = |I| / (2 pi f V) from the current into TOP. The extracted figure therefore holds the MIM itself, the wiring capacitance from TOP to BOT (5.0 fF) and the top plate's capacitance to the substrate (10.0 fF), which make up most of the 0.2 % over the hand value. The bottom plate's 44 fF to the substrate is not in the figure, because BOT and the substrate are both at 0 V. In the converter that capacitance is charged through the bottom switches and counts as a loss, not as flying capacitance.

## The budget behind 420 ohm

The undershoot row leaves the tile at most 105 ohm of output resistance at slow_hot. Whatever the sizing does with capacitance and frequency, the fast-switching limit R_FSL = (R1 + R2 + R3 + R4) / 2N can never exceed that on its own. With N = 8 the four switches may add up to 1680 ohm, and each row takes an equal quarter, 420 ohm. The bound catches a switch that lost half its fingers at slow_hot, and it stays true when the sizing moves.

It is a necessary bound, not a sizing target. With today's R_SSL of 104 ohm at slow_hot (8 x 22.3 pF at 15 MHz, cap bcs) and the two limits combined as R_out = sqrt(R_SSL^2 + R_FSL^2), R_FSL may only be 14.5 ohm, or about 58 ohm a switch. The drawn switches give R_FSL = 58.8 ohm at slow_hot and R_out = sqrt(104^2 + 58.8^2) = 119 ohm, over the 105 ohm budget. The schematic study measured 108 ohm at the same point, so the square-root sum is somewhat pessimistic. Either the switches get about four times their width and gate charge, or R_SSL comes down to sqrt(105^2 - 58.8^2) = 87 ohm, which takes 1.20 times the present C·f. This is the input to the sizing study, which is listed in signoff/pending.

## Hand check of the hv devices

tests/test_ron_hand.py runs one operating point of the plain kit devices at tt (S4 as sg13_hv_nmos 20 um / 0.45 um at VGS = 1.65 V, S1 as sg13_hv_pmos 60 um / 0.4 um at VSG = 1.65 V, both with 50 mV across the channel and one finger). The hand estimate fits Idsat = W Cox vsat Vov^2 / (Vov + Esat L) to the specification's saturation current and threshold (IDSNHV045 560 uA/um and VTNHV10x045 0.70 V, IDSPHV04 240 uA/um and VTPHV10x04 0.65 V), with the hv gate oxide of the specification (7.5 nm and 7.3 nm) and vsat of 1e5 m/s for electrons and 8e4 m/s for holes, and takes it to deep triode. The figures below come from the test's own functions hand_ohm and simulated_ohm, run on 2026-12-25 at commit 5ed3c38.

| Switch | Hand (ohm) | ngspice (ohm) | Ratio |
|---|---|---|---|
| S4 | 169 | 133 | 0.79 |
| S1 | 185 | 153 | 0.82 |

The test accepts a ratio from 0.6 to 1.4, so a factor of 2 either way fails. A plain square law fitted to the same two figures gives 318 ohm for S4, a ratio of 0.42, because velocity saturation lowers the 3.3 V saturation current much more than the low-field conductance.
