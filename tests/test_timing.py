from pathlib import Path

import pytest

from carpetcap import SizeError
from carpetcap.draw import new_layout
from carpetcap.primitives.timing import nonoverlap, run_cell

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("draw, name", [(nonoverlap, "cc_nonoverlap"), (run_cell, "cc_run")])
def test_netlist(draw, name):
    assert draw(new_layout()).subckt.text() == (CASES / f"{name}.spice").read_text()


def test_ports():
    assert nonoverlap(new_layout()).subckt.ports == ["PHASE", "EN", "T1", "T2", "B1", "B2", "VDDL", "VSS"]
    assert run_cell(new_layout()).subckt.ports == ["EN", "RUN", "FORCE_S1", "FORCE_S2", "VIN", "VBR", "VBP", "VSS"]


def test_nonoverlap_holds_thin_oxide_only_and_run_thick_only():
    lines = nonoverlap(new_layout()).subckt.text().split("\n")[1:-2]
    assert lines and all("sg13_lv_" in line for line in lines)
    lines = run_cell(new_layout()).subckt.text().split("\n")[1:-2]
    assert lines and all("sg13_hv_" in line for line in lines)


def test_en_reaches_the_run_cell_only_through_one_nmos_gate():
    lines = [line.split() for line in run_cell(new_layout()).subckt.text().split("\n")[1:-2]]
    touching = [words for words in lines if "EN" in words[1:5]]
    assert len(touching) == 1
    assert touching[0][2] == "EN" and touching[0][5] == "sg13_hv_nmos"


@pytest.mark.parametrize("draw, sizes, start", [
    (nonoverlap, {"delay": (0.5, 1.0, 1)}, r"^sizes: no device group named 'delay'"),
    (nonoverlap, {"delay_stages": 2}, r"^sizes: delay_stages 2 is not an odd"),
    (nonoverlap, {"delay_stages": 0}, r"^sizes: delay_stages 0"),
    (nonoverlap, {"delay_stages": True}, r"^sizes: delay_stages True"),
    (nonoverlap, {"delay_n": (0.5, 0.1, 1)}, r"length"),
    (run_cell, {"enable": (0.1, 0.45, 1)}, r"width"),
    (run_cell, {"pull_up": (0.5, 0.3, 1)}, r"length"),
    (run_cell, {"nothing": (1.0, 1.0, 1)}, r"^sizes: no device group named 'nothing'"),
])
def test_bad_sizes_are_refused(draw, sizes, start):
    with pytest.raises(SizeError, match=start):
        draw(new_layout(), sizes=sizes)


def test_more_delay_stages_add_inverters():
    one = nonoverlap(new_layout()).subckt.text().count("\n")
    three = nonoverlap(new_layout(), sizes={"delay_stages": 3}).subckt.text().count("\n")
    # two more inverters in each of the four delays
    assert three - one == 4 * 2 * 2
