# carpetcap

carpetcap draws layout primitives for the IHP SG13G2 process (ihp-sg13g2) with klayout.db and will compile them into an N-phase interleaved 2:1 series-parallel step-down converter. The converter takes the 3.0 to 3.6 V pad supply and gives a rail near VIN/2 for analog blocks. Every cell is written twice from the same data, as GDS and as a SPICE subcircuit with the same ports in the same order, and both are signed off on the extracted layout over corners.

The primitives so far:

| Cell | Ports | Contents |
|---|---|---|
| cc_cmim_unit | TOP BOT | one cap_cmim, 70 um square (Metal5 bottom plate, TopMetal1 top plate) |
| cc_cmim_array | TOP BOT VSS | 2 x 2 unit cells in parallel, framed by 10 um dummy MIM strips on VSS |
| cc_switch_top | VIN TOP VOUT G1 G2 RUN VSS | S1 sg13_hv_pmos 60 um in an n-well on VIN, S2 as an sg13_hv_nmos 50 um switching device in series with a 100 um blocking device gated by RUN |
| cc_switch_bottom | VOUT BOT VSS G3 G4 | S3 sg13_hv_pmos 60 um in an n-well on VOUT, S4 sg13_hv_nmos 30 um with substrate ties |
| cc_ptap_ring | VSS | closed p+ substrate guard ring around a 20 um box |
| cc_nwell_ring | VIN | closed n-well ring with n+ ties around a 20 um box |
| cc_level_shifter | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | pulse-triggered set/reset shifter from 1.2 V logic to an output between VTF and VIN, FORCE puts the output low |
| cc_level_shifter_safe_high | IN FORCE OUT VIN VTF VBN VBP VDDL VSS | the same with FORCE putting the output high |
| cc_level_shifter_bottom | IN OUT VOUT VDDL VSS | 1.2 V logic to an output between VSS and VOUT |
| cc_vbn_bias | VIN VBN VBR VSS | VBN = VIN / 2 for the top shifters' sink cascodes and VBR = 2 VIN / 3 for cc_run, with their own decoupling |
| cc_nonoverlap | PHASE EN T1 T2 B1 B2 VDDL VSS | a unit's two phases for the top pair and the bottom pair, with gaps, the safe code a short wait after EN falls, and phase 1 first after EN rises |
| cc_run | EN RUN FORCE_S1 FORCE_S2 VIN VBR VBP VSS | RUN and the top shifters' forces from EN, on VIN, disabled whenever EN is low or VDDL is absent |

Each primitive is a Python function of its sizes (see `carpetcap/primitives/`). A size the kit cannot take is refused with a `SizeError` that names the parameter, and nothing is drawn.

## Setting up

The project needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout's Python module and the sign-off command `signoff`. Set `PDK=ihp-sg13g2` (the Makefile does this for its own targets).

Build the main job, which for now is every primitive's GDS and netlist (in `build/`):

    python3 -m pip install -e '.[test]' && make all

Run the tests (build, sign-off, pytest):

    make check

`make views` copies the netlists into `views/`, where they are committed, and `make signoff` runs the sign-off alone. `make crossings` runs the shifters', the bias cell's, the non-overlap cell's and the run cell's benches once at the crossing corners of `signoff/crossings.toml` (ss at -40 C, ff at 125 C at 3.0 V, VDDL 1.08 V against VIN 3.6 V); it is not part of CI. `make pulses` runs the top shifters' short-pulse bench at the corners of the lock (`signoff/pulses.toml`), for doc/level_shifters.md, outside CI too. `make energy` runs the shifters', the non-overlap cell's and the switches' benches at the six points of the sizing study (`signoff/energy.toml`) and writes doc/energy.md, the energy per unit and period line by line and the efficiency it predicts; it is not part of CI either. `make sizing` runs `make energy` and then the sizing study: the 8-unit tile of `benches/sizing_tile.py` at the six points, once with the extracted cells and once with their schematics, against the prediction of `carpetcap.sizing`, and writes doc/sizing_results.md and doc/sizing_rout.png (about an hour on 6 cores, outside CI; `python3 -m pip install -e '.[study]'` brings matplotlib for the plot). The chosen sizing and its reasons are in doc/sizing.md. The shifters and the bias are described in doc/level_shifters.md.

## Sign-off

`signoff run signoff/primitives.toml` is the project's sign-off. It runs the kit's DRC, Magic and Netgen LVS, extraction and the benches of `benches/` at every corner of `signoff/primitives.limits.toml`, the locked specification. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. `make check` prints that list first.
