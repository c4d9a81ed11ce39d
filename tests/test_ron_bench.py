import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SWITCHES = {
    "ron_top": ("cc_switch_top", "VIN TOP VOUT G1 G2 RUN VSS", ("s1_ohm", "VIN TOP"), ("s2_ohm", "TOP VOUT")),
    "ron_bottom": ("cc_switch_bottom", "VOUT BOT VSS G3 G4", ("s3_ohm", "VOUT BOT"), ("s4_ohm", "BOT VSS")),
}


def toml_value(value):
    return repr(value) if isinstance(value, (int, float)) else json.dumps(value)


def signoff_config(tmp_path, bench, cell, netlist):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    benches = [entry for entry in config["bench"] if entry["name"] == bench]
    rows = [row for row in config["spec"] if row["figure"].startswith(f"{bench}.")]
    assert len(benches) == 1 and len(rows) == 2
    (tmp_path / f"{cell}.spice").write_text(netlist)
    lines = [f"include = {json.dumps(str(ROOT / config['include']))}", 'name = "ron_test"', "",
             "[library]", f"cells = [{json.dumps(cell)}]", 'layout = ""', f"schematic = {json.dumps(str(tmp_path / '{cell}.spice'))}"]
    for table, entries in (("bench", benches), ("spec", rows)):
        for entry in entries:
            lines += ["", f"[[{table}]]", *(f"{key} = {toml_value(value)}" for key, value in entry.items())]
    path = tmp_path / "ron_test.toml"
    path.write_text("\n".join(lines) + "\n")
    return {row["figure"].split(".")[1]: (row["name"], row["max"]) for row in rows}


def run_bench(tmp_path, bench, resistors):
    """Both switches as plain resistors (None leaves one open), judged at tt on the schematic."""
    cell, ports, *switches = SWITCHES[bench]
    devices = "".join(f"R{index} {nodes} {ohm}\n" for index, ((_, nodes), ohm) in enumerate(zip(switches, resistors)) if ohm)
    rows = signoff_config(tmp_path, bench, cell, f".subckt {cell} {ports}\n{devices}.ends {cell}\n")
    assert shutil.which("signoff"), "signoff is not on the PATH"
    done = subprocess.run(["signoff", "sim", str(tmp_path / "ron_test.toml"), bench, "--schematic", "--corner", "tt", "-j", "1",
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    return rows, done.stdout + done.stderr


@pytest.mark.parametrize("bench", SWITCHES)
@pytest.mark.parametrize("resistors", [(300, 500), (500, 300), (420.1, 419.9), (419.9, 420.1)])
def test_each_figure_is_its_own_switch(tmp_path, bench, resistors):
    rows, output = run_bench(tmp_path, bench, resistors)
    printed = re.search(rf"(?m)^{bench} tt: (.*)$", output)
    assert printed, output
    values = dict(part.split("=") for part in printed[1].split(", "))
    for (figure, _), ohm in zip(SWITCHES[bench][2:], resistors):
        assert float(values[figure]) == pytest.approx(ohm, rel=1e-6)
        name, bound = rows[figure]
        verdict = re.search(rf"(?m)^row {name}, (met|missed)", output)
        assert verdict, output
        assert (verdict[1] == "met") == (ohm <= bound)


@pytest.mark.parametrize("bench", SWITCHES)
@pytest.mark.parametrize("resistors", [(None, 40), (40, None)])
def test_open_switch_gives_no_value(tmp_path, bench, resistors):
    rows, output = run_bench(tmp_path, bench, resistors)
    for name, _ in rows.values():
        assert re.search(rf"(?m)^row {name}, not measured", output), output
