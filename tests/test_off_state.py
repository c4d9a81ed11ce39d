import sys
from pathlib import Path

import pytest

from carpetcap.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import off_state  # noqa: E402

PAIR = (CASES / "off_state_pair.spice").read_text()


def values(tops, middles, vin=3.6, vout=0.0, g1=0.6, g2=0.6, run=0.0, current=-1e-9):
    found = {"v(vin)": vin, "v(vout)": vout, "v(g1)": g1, "v(g2)": g2, "v(run)": run, "i(vvin)": current}
    for unit in range(1, off_state.UNITS + 1):
        found[f"v(top{unit})"] = tops[unit - 1] if unit <= len(tops) else tops[-1]
        found[f"v(xu{unit}.mid)"] = middles[unit - 1] if unit <= len(middles) else middles[-1]
    return found


def test_deck_is_set_to_the_point():
    text = off_state.at_corner(off_state.DECK.read_text(), "ff", 125)
    assert ".lib cornerMOShv.lib mos_ff\n" in text and ".temp 125\n" in text
    assert "mos_tt" not in text and ".temp 27\n" not in text


def test_deck_without_its_corner_line_fails():
    with pytest.raises(MeasureError, match="exactly once"):
        off_state.at_corner(".temp 27\n", "ff", 125)


def test_print_output_is_read():
    text = "i(vvin) = -1.60588e-11\nv(vout) = 2.289263e-08\nNote: Simulation executed\n"
    assert off_state.printed(text, ["i(vvin)", "v(vout)"]) == {"i(vvin)": -1.60588e-11, "v(vout)": 2.289263e-08}


@pytest.mark.parametrize("text, problem", [("i(vvin) = -1.6e-11\n", "no figure v\\(vout\\)"),
                                           ("i(vvin) = nan\nv(vout) = 0\n", "can't read"),
                                           ("i(vvin) = 1\ni(vvin) = 2\nv(vout) = 0\n", "printed twice")])
def test_missing_garbled_or_repeated_print_fails(text, problem):
    with pytest.raises(MeasureError, match=problem):
        off_state.printed(text, ["i(vvin)", "v(vout)"])


def test_every_vector_of_every_unit_is_asked_for():
    wanted = off_state.vectors(PAIR)
    assert {"v(vin)", "v(vout)", "v(g1)", "v(g2)", "v(run)", "i(vvin)", "v(top8)", "v(xu8.mid)"} <= set(wanted)
    assert "v(0)" not in wanted and "0" not in wanted


@pytest.mark.parametrize("middles", [(0.5, 0.4), (0.4, 0.5)])
def test_largest_over_units_in_either_order(middles):
    worst = off_state.stress(PAIR, values([3.6], list(middles)))
    assert worst["s2b"] == pytest.approx((0.0, 0.5))
    assert worst["s2"] == pytest.approx((0.2, 3.0))
    assert worst["s1"] == pytest.approx((3.0, 3.0))


def test_source_is_the_lower_end_of_an_nmos_and_the_higher_of_a_pmos():
    worst = off_state.stress(PAIR, values([3.0], [3.3], g2=3.5))
    assert worst["s2"] == pytest.approx((0.5, 0.2))
    assert worst["s1"] == pytest.approx((3.0, 2.4))


def test_missing_voltage_fails():
    found = values([3.6], [0.5])
    del found["v(xu3.mid)"]
    with pytest.raises(MeasureError, match="xu3.mid"):
        off_state.stress(PAIR, found)


def test_device_on_another_gate_fails():
    with pytest.raises(MeasureError, match="no switch's gate"):
        off_state.stress((CASES / "off_state_stray_gate.spice").read_text(), values([3.6], [0.5]))


def test_figures_take_the_current_out_of_vin():
    found = off_state.figures(PAIR, values([3.6], [0.5, 0.45], vout=3e-5, current=-32e-9))
    assert found["vin_current_na"] == pytest.approx(32.0)
    assert found["load_current_na"] == pytest.approx(20.0)
    assert found["mid_v"] == pytest.approx(0.5)
