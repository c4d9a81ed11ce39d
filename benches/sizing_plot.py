#!/usr/bin/env python3
"""R_out of the chosen sizing against frequency at slow_hot and 3.0 V: both limits, their root-sum-square, one unit
simulated with ideal gate drive, and the 8-unit study run; writes doc/sizing_rout.png. Run outside CI."""

import argparse
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from carpetcap import analysis, budget, sizing  # noqa: E402

POINT = "slow_hot_3v0"
SWEEP = (1e6, 4e6, 15e6, 40e6, 150e6, 600e6)
# VOUT held this far under VIN/2 in the one-unit runs
DROP = 0.05


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ron", default="build/energy", help="signoff sim --out folder with the ron benches")
    parser.add_argument("--runs", required=True, help="folder of benches/sizing_tile.py runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "sizing_rout.png"))
    args = parser.parse_args(argv)
    design, where = sizing.DESIGN, sizing.point(POINT)
    ron = {bench: budget.run_figures(args.ron, bench, POINT) for bench in ("ron_top", "ron_bottom")}
    ohms = (ron["ron_top"]["s1_ohm"], ron["ron_top"]["s2_ohm"], ron["ron_bottom"]["s3_ohm"], ron["ron_bottom"]["s4_ohm"])
    farad = sizing.unit_farad(design, where["process"])
    converter = analysis.series_parallel_2to1(farad, ohms)
    units = design.units

    # one unit at each frequency, as an N-unit tile
    simulated = []
    with tempfile.TemporaryDirectory() as scratch:
        for freq in SWEEP:
            folder = Path(scratch) / f"{freq:g}"
            folder.mkdir()
            simulated.append(sizing.unit_rout(folder, freq, DROP, where["vin"], farad, where["process"],
                                              where["temp"]) / units)
    tile = json.loads((Path(args.runs) / POINT / "figures.json").read_text())["r_out_ohm"]

    freqs = numpy.logspace(6, 9, 200)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.loglog(freqs / 1e6, [converter.r_ssl(f, units) for f in freqs], "--", label="R_SSL")
    axes.loglog(freqs / 1e6, [converter.r_fsl(units)] * len(freqs), ":", label="R_FSL")
    axes.loglog(freqs / 1e6, [converter.r_out(f, units) for f in freqs], "-", label="R_out, root-sum-square")
    axes.loglog([f / 1e6 for f in SWEEP], simulated, "o", label="one unit, ideal drive, ngspice, / N")
    axes.loglog([design.frequency / 1e6], [tile], "s", label="8-unit study run")
    axes.axhline(105.0, color="grey", linewidth=0.8)
    axes.text(1.1, 110.0, "binding 105 ohm", fontsize=8)
    axes.set_xlabel("switching frequency (MHz)")
    axes.set_ylabel("R_out (ohm)")
    axes.set_title(f"{units} units of {farad * 1e12:.1f} pF, slow_hot, 3.0 V", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": "benches/sizing_plot.py"})
    for freq, value in zip(SWEEP, simulated):
        print(f"{freq / 1e6:g} MHz: predicted {converter.r_out(freq, units):.1f} ohm, one unit / N {value:.1f} ohm")
    print(f"8-unit run at {design.frequency / 1e6:g} MHz: {tile:.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
