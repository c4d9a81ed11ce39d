import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from carpetcap import bench, energy
from carpetcap.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ls_bottom  # noqa: E402

NETLIST = (Path(__file__).parent / "cases" / "lsb_energy.spice").read_text()
VOUT, VDDL = 1.8, 1.32
PERIOD = ls_bottom.PERIOD
START, END = (ls_bottom.PERIODS - 2) * PERIOD, (ls_bottom.PERIODS - 1) * PERIOD


def row(name):
    found = [spec for spec in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
             if spec["name"] == name]
    assert len(found) == 1
    return found[0]


def dut():
    return bench.Dut(NETLIST, ls_bottom.CELL, "xdut", ls_bottom.OUTER)


def run(vout_fj=150.0, vddl_fj=10.0, a1_first_high=True):
    """A synthetic run: each rail delivers one 1 ns pulse of current inside the measured period, sized for the
    given energy per transition, and A1 and OUT swing opposite, both kicked past the rails."""
    time = numpy.linspace(0, ls_bottom.PERIODS * PERIOD, 8001)
    pulse = (time >= START + 5e-9) & (time < START + 6e-9)
    data = {"time": time}
    for rail, figure, volts in (("vout", vout_fj, VOUT), ("vddl", vddl_fj, VDDL)):
        amps = figure * 1e-15 * 2 / volts / 1e-9
        data[f"i(v{rail})"] = numpy.where(pulse, -amps, 0.0)
    first = (time % PERIOD) < PERIOD / 2
    high, low = VOUT + 0.2, -0.15
    a1 = numpy.where(first, high, low) if a1_first_high else numpy.where(first, low, high)
    data["v(xdut.a1)"] = a1
    data["v(out)"] = VOUT - a1
    data["v(in)"] = numpy.where(first, 0.0, VDDL)
    data["v(xdut.inb)"] = VDDL - data["v(in)"]
    return data


def hand_fj():
    capacitance = energy.node_capacitance(NETLIST, ls_bottom.CELL)
    return (capacitance["A1"] + capacitance["OUT"] + ls_bottom.LOAD) * VOUT * VOUT / 2 * 1e15


@pytest.mark.parametrize("vout_fj, past", [(190.5, True), (189.5, False)])
def test_energy_just_either_side_of_lsb_energy(vout_fj, past):
    limit = row("lsb_energy")["max"]
    figures = ls_bottom.energies(run(vout_fj=vout_fj, vddl_fj=10.0), NETLIST, dut(), VOUT, VDDL)
    assert figures["vout_fj"] == pytest.approx(vout_fj, rel=1e-6)
    assert figures["energy_fj"] == pytest.approx(vout_fj + 10.0, rel=1e-6)
    assert (figures["energy_fj"] > limit) == past


@pytest.mark.parametrize("a1_first_high", [True, False])
def test_hand_figure_takes_each_swing_between_the_rails_in_either_order(a1_first_high):
    figures = ls_bottom.energies(run(a1_first_high=a1_first_high), NETLIST, dut(), VOUT, VDDL)
    # INB and IN are left out, and the kicks past VSS and VOUT are not charge from VOUT
    assert figures["vout_hand_fj"] == pytest.approx(hand_fj(), rel=1e-9)
    assert figures["energy_ratio"] == pytest.approx(150.0 / hand_fj(), rel=1e-6)
    assert figures["in_ff"] == pytest.approx(energy.node_capacitance(NETLIST, ls_bottom.CELL)["IN"] * 1e15)


@pytest.mark.parametrize("vector", ["i(vvout)", "i(vvddl)", "v(xdut.a1)", "v(out)", "time"])
def test_a_missing_vector_fails(vector):
    data = run()
    del data[vector]
    with pytest.raises(MeasureError):
        ls_bottom.energies(data, NETLIST, dut(), VOUT, VDDL)


def test_a_garbled_or_short_run_fails():
    data = run()
    data["i(vvddl)"] = data["i(vvddl)"] * numpy.nan
    with pytest.raises(MeasureError, match="not a number"):
        ls_bottom.energies(data, NETLIST, dut(), VOUT, VDDL)
    short = {name: wave[:4000] for name, wave in run().items()}
    with pytest.raises(MeasureError, match="outside the run"):
        ls_bottom.energies(short, NETLIST, dut(), VOUT, VDDL)
    with pytest.raises(MeasureError, match="no subcircuit"):
        ls_bottom.energies(run(), NETLIST.replace("cc_level_shifter_bottom", "other"), dut(), VOUT, VDDL)
