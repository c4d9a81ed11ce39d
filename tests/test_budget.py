import pytest

from carpetcap import budget
from carpetcap.budget import BudgetError

FIGURES = {"ls": {"energy_fj": 400.0, "high_energy_fj": 300.0}, "ls_bottom": {"vout_fj": 150.0, "vddl_fj": 10.0},
           "noc": {"vddl_fj": 250.0, "phase_fj": 30.0}}


def test_printed_reads_the_named_figures_only():
    text = "ngspice note\nenergy_fj = 401.5\nother = nonsense here\nhigh_energy_fj = -2e+02\n"
    assert budget.printed(text, ("energy_fj", "high_energy_fj"), "ls") == {"energy_fj": 401.5, "high_energy_fj": -200.0}


@pytest.mark.parametrize("text, problem", [
    ("energy_fj = 401.5\n", "no figure high_energy_fj"),
    ("energy_fj = 4o1\nhigh_energy_fj = 3\n", "can't read"),
    ("energy_fj = 1\nenergy_fj = 2\nhigh_energy_fj = 3\n", "printed twice"),
    ("", "no figure energy_fj"),
])
def test_printed_refuses_missing_garbled_and_repeated_figures(text, problem):
    with pytest.raises(BudgetError, match=problem):
        budget.printed(text, ("energy_fj", "high_energy_fj"), "ls")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(BudgetError, match="no command.log"):
        budget.run_figures(tmp_path, "noc", "tt_3v3")


def test_unit_energies_by_hand():
    lines = budget.unit_energies(FIGURES, {"S1": 100e-15, "S4": 50e-15}, {"BOT": 44e-15, "TOP": 10e-15}, 3.3)
    assert lines["top shifters"] == pytest.approx(2 * 700e-15)
    assert lines["bottom shifters"] == pytest.approx(4 * 160e-15)
    assert lines["non-overlap cell"] == pytest.approx(500e-15)
    assert lines["PHASE input"] == pytest.approx(60e-15)
    # gate charge times the split-rail swing, and three cells of plates each swinging VIN/2 up and down
    assert lines["switch gates"] == pytest.approx(150e-15 * 1.65)
    assert lines["plates"] == pytest.approx(3 * 54e-15 * 1.65 ** 2)
    assert "switch junctions" not in lines


def test_unit_energies_with_the_plates_junctions_by_hand():
    lines = budget.unit_energies(FIGURES, {"S1": 100e-15}, {"BOT": 44e-15}, 3.0, {"TOP": 60e-15, "BOT": 50e-15})
    assert lines["switch junctions"] == pytest.approx(110e-15 * 1.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_takes_the_lowest_efficiency_in_either_order(order):
    values = {"a": (0.71, 0.70), "b": (0.69, 0.68)}
    assert budget.least({name: values[name] for name in order}) == "b"


def test_least_of_nothing_fails():
    with pytest.raises(BudgetError):
        budget.least({})


def test_prediction_without_losses_is_the_conduction_alone():
    # four equal switches of 100 ohm and 22.3 pF: R_SSL = 1/(4 N C f), R_FSL = 4 R / (2 N)
    efficiency, vout, r_out = budget.prediction({}, (100.0,) * 4, 22.3e-12, 3.3)
    r_ssl = 1 / (4 * 8 * 22.3e-12 * 15e6)
    assert r_out == pytest.approx((r_ssl ** 2 + 25.0 ** 2) ** 0.5, rel=1e-6)
    assert vout == pytest.approx(1.65 - 1e-3 * r_out)
    assert efficiency == pytest.approx(vout / (vout + 1e-3 * r_out))


@pytest.mark.parametrize("extra, below", [(4.73e-12, False), (4.76e-12, True)])
def test_a_per_period_loss_just_either_side_of_seventy_percent(extra, below):
    # the tile gives 1.553 V at 1 mA; 70 % leaves 0.666 mW of loss, of which the conduction takes 0.097 mW and the
    # rest is 4.74 pJ per unit and period at 15 MHz over 8 units
    efficiency, _, _ = budget.prediction({"cells": extra}, (100.0,) * 4, 22.3e-12, 3.3)
    assert (efficiency < 0.70) == below


def test_labels_name_corner_and_supply():
    assert budget.label("slow_hot_3v6") == "slow_hot, 3.6 V"


def test_plate_junctions_without_their_figures_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(budget.measure, "run_ngspice", lambda deck, log: "top_charge = -6e-14 from= 5e-10 to= 3e-09\n")
    with pytest.raises(BudgetError, match="bottom_charge"):
        budget.plate_junctions(tmp_path, "tt", 27.0, 3.3)


def test_plate_junctions_read_the_charge_each_source_gives(tmp_path, monkeypatch):
    text = "top_charge = -6e-14 from= 5e-10 to= 3e-09\nbottom_charge = -5e-14 from= 5e-10 to= 3e-09\n"
    monkeypatch.setattr(budget.measure, "run_ngspice", lambda deck, log: text)
    assert budget.plate_junctions(tmp_path, "tt", 27.0, 3.3) == pytest.approx({"TOP": 6e-14, "BOT": 5e-14})
