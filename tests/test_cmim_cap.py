import importlib.util
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from carpetcap import measure
from carpetcap.primitives.mim import UNIT_SIDE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "cmim_cap.py"

def bench_module():
    spec = importlib.util.spec_from_file_location("cmim_cap", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cmim_cap = bench_module()


def row_max():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "cmim_cap"]
    assert len(rows) == 1
    return rows[0]["max"]


def run(tmp_path, netlist, corner="tt", **changes):
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(CASES / "cmim_header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    environment.pop("SPICE_USERINIT_DIR", None)
    environment.update(changes)
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def ideal(tmp_path, picofarads):
    netlist = tmp_path / "cmim_scaled.spice"
    netlist.write_text(f".subckt cc_cmim_unit TOP BOT\nC1 TOP BOT {picofarads:.6f}p\n.ends cc_cmim_unit\n")
    return netlist


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: measure.figure(done.stdout, name) for name in ("hand_pf", "cap_pf", "cap_error_pct")}


# Hand value

def test_unit_size_from_view():
    assert cmim_cap.unit_size((ROOT / "views" / "cc_cmim_unit.spice").read_text()) == (UNIT_SIDE, UNIT_SIDE)


def test_unit_size_needs_exactly_one_device():
    one = "XC1 TOP BOT cap_cmim w=70u l=70u\n"
    with pytest.raises(measure.MeasureError):
        cmim_cap.unit_size(one * 2)
    with pytest.raises(measure.MeasureError):
        cmim_cap.unit_size("XC1 TOP BOT cap_cmim l=70u\n")


@pytest.mark.parametrize("cap, picofarads", [("typ", 7.3612), ("bcs", 6.6262), ("wcs", 8.0962)])
def test_hand_value(cap, picofarads):
    assert cmim_cap.hand_pf(70, 70, cap) == pytest.approx(picofarads, rel=1e-9)


@pytest.mark.parametrize("corner, cap", [("tt", "typ"), ("slow_hot", "bcs"), ("fast_cold", "wcs"),
                                         ("sf_cold", "typ"), ("fs_hot", "typ")])
def test_corner_cap_from_limits(corner, cap):
    assert cmim_cap.corner_cap((ROOT / "signoff" / "primitives.limits.toml").read_text(), corner) == cap


def test_unknown_corner_and_cap_fail():
    limits = '[[corner]]\nname = "odd"\ncap = "nominal"\n'
    with pytest.raises(measure.MeasureError):
        cmim_cap.corner_cap(limits, "tt")
    with pytest.raises(measure.MeasureError):
        cmim_cap.corner_cap(limits, "odd")


# Reading ngspice's output

@pytest.mark.parametrize("text", [
    "",
    "top_current = 4.6e-05\ntop_current = 4.6e-05\n",
    "top_current = 4.6e-05x\n",
    "top_current =\n",
    "top_current = nan\n",
    "top_current = inf\n",
    "top_current = 4.6e-05, 1.0e-09\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.figure(text, "top_current")


def test_figure_read():
    assert measure.figure("x\n top_current = 4.625053e-05\n", "top_current") == 4.625053e-05


@pytest.mark.parametrize("measured, expected", [(105.0, 100.0), (95.0, 100.0)])
def test_deviation_is_absolute(measured, expected):
    assert measure.deviation_pct(measured, expected) == pytest.approx(5.0)


@pytest.mark.parametrize("expected", [0.0, -1.0, math.nan])
def test_deviation_refuses_bad_reference(expected):
    with pytest.raises(measure.MeasureError):
        measure.deviation_pct(1.0, expected)


# The bench end to end, on ideal capacitors

def test_ideal_capacitor_reads_back(tmp_path):
    found = figures(run(tmp_path, CASES / "cmim_ideal.spice"))
    assert found["cap_pf"] == pytest.approx(8.005, rel=1e-3)
    assert found["hand_pf"] == pytest.approx(1.5e-3 * 73 * 73 + 40e-6 * 4 * 73, rel=1e-9)
    assert found["cap_error_pct"] < 0.1


def test_corner_cap_setting_is_used(tmp_path):
    bcs = cmim_cap.hand_pf(UNIT_SIDE, UNIT_SIDE, "bcs")
    assert figures(run(tmp_path, ideal(tmp_path, bcs), "slow_hot"))["cap_error_pct"] < 0.1
    assert figures(run(tmp_path, ideal(tmp_path, bcs), "tt"))["cap_error_pct"] > 9


@pytest.mark.parametrize("scale, passes", [(1.0505, False), (0.9495, False), (1.0495, True), (0.9505, True)])
def test_limit_edge_both_sides(tmp_path, scale, passes):
    typical = cmim_cap.hand_pf(UNIT_SIDE, UNIT_SIDE, "typ")
    error = figures(run(tmp_path, ideal(tmp_path, typical * scale)))["cap_error_pct"]
    assert error == pytest.approx(abs(scale - 1) * 100, abs=0.01)
    assert (error <= row_max()) == passes


@pytest.mark.parametrize("netlist", ["cmim_wrong_cell.spice", "cmim_open.spice"])
def test_failed_simulation_fails_the_bench(tmp_path, netlist):
    done = run(tmp_path, CASES / netlist)
    assert done.returncode != 0
    assert "cap_pf" not in done.stdout and "cap_error_pct" not in done.stdout


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "cap_pf" not in done.stdout


def test_unknown_corner_fails_the_bench(tmp_path):
    done = run(tmp_path, CASES / "cmim_ideal.spice", corner="nocorner")
    assert done.returncode != 0 and "cap_pf" not in done.stdout


def test_cap_setting_disagreeing_with_signoff_fails(tmp_path):
    done = run(tmp_path, CASES / "cmim_ideal.spice", corner="slow_hot", SIGNOFF_CAP="wcs")
    assert done.returncode != 0 and "cap_pf" not in done.stdout
