"""Comparison 2 of the charge bookkeeping: R_out of one 2:1 unit with the signed-off switches and ideal gate drive,
simulated over a frequency sweep that reaches well into both limits, against R_SSL and R_FSL, and its efficiency at
the sizing point against the prediction."""

import pytest

from carpetcap import budget, sizing
from carpetcap.analysis import efficiency, gate_loss, series_parallel_2to1

VIN = 3.3
C = 22.3e-12
# on-resistance at tt, split-rail gate drive, 50 mV across the channel (doc/switch_ron.md, commit d46faee)
OHMS = (146.7, 114.8, 146.7, 89.2)
# VOUT held this far under VIN/2; the output current over it gives R_out
DROP = 0.05
TOLERANCE = 0.30


def simulated_rout(tmp_path, freq):
    return sizing.unit_rout(tmp_path, freq, DROP, VIN, C)


def predicted_rout(freq):
    return series_parallel_2to1(C, OHMS).r_out(freq)


def within(simulated, predicted):
    return abs(simulated / predicted - 1) <= TOLERANCE


@pytest.mark.parametrize("ratio, inside", [(1.29, True), (1.31, False), (0.71, True), (0.69, False), (2.0, False),
                                           (0.5, False)])
def test_tolerance_catches_a_factor_of_two(ratio, inside):
    assert within(ratio * 100.0, 100.0) == inside


def test_the_sweep_reaches_well_into_both_limits():
    unit = series_parallel_2to1(C, OHMS)
    assert unit.r_ssl(FREQUENCIES[0]) > 5 * unit.r_fsl()
    assert unit.r_fsl() > 5 * unit.r_ssl(FREQUENCIES[-1])


FREQUENCIES = (1e6, 8e6, 40e6, 150e6, 600e6)


@pytest.mark.parametrize("freq", FREQUENCIES)
def test_rout_against_ngspice(tmp_path, freq):
    simulated, predicted = simulated_rout(tmp_path, freq), predicted_rout(freq)
    assert within(simulated, predicted), f"{freq:g} Hz: simulated {simulated:.1f} ohm, predicted {predicted:.1f} ohm"


# Gate charge of single devices at their terminal voltages, against a hand figure: the channel's charge above
# threshold (oxide of the process specification) and both overlaps over the whole swing

from carpetcap.analysis import gate_charge  # noqa: E402
from carpetcap.energy import MILLER, gate_farad_per_um2  # noqa: E402

# switch: model, size, off, on, drain, source, body, threshold of the process specification (V)
GATES = {
    "S4": ("sg13_hv_nmos", (20.0, 0.45, 8), 0.0, 1.65, 0.0, 0.0, 0.0, 0.70),
    "S1": ("sg13_hv_pmos", (60.0, 0.4, 12), 3.3, 1.65, 3.3, 3.3, 3.3, 0.65),
}


def hand_gate_charge(model, size, off, on, threshold):
    width, length, _ = size
    channel = gate_farad_per_um2(model) * width * length * max(0.0, abs(on - off) - threshold)
    overlap = 2 * MILLER[model] * width * 1e-15 * abs(on - off)
    return channel + overlap


def test_a_moving_drain_adds_its_overlap_charge(tmp_path):
    # S4 closing pulls its drain from VOUT to VSS while the gate is held high; the overlap gives the gate that swing
    model, size, off, on, drain, source, body, _ = GATES["S4"]
    held = gate_charge(tmp_path, model, size, off, on, drain, source, body)
    moving = gate_charge(tmp_path, model, size, off, on, (on, drain), source, body)
    overlap = MILLER[model] * size[0] * 1e-15 * on
    assert 0.5 <= (moving - held) / overlap <= 2.0


@pytest.mark.parametrize("switch", GATES)
def test_gate_charge_against_hand(tmp_path, switch):
    model, size, off, on, drain, source, body, threshold = GATES[switch]
    simulated = abs(gate_charge(tmp_path, model, size, off, on, drain, source, body))
    assert 0.6 <= simulated / hand_gate_charge(model, size, off, on, threshold) <= 1.4


# Efficiency of one unit at the sizing point: VOUT held low enough for the unit's share of 1 mA, every gate from an
# ideal source whose net charge while high counts at its swing, as a driver between the domain's rails would draw it

SIZING_DROP = 0.1


def sizing_point_efficiencies(tmp_path):
    """(simulated, predicted) efficiency of one unit at the sizing point."""
    freq, farad = sizing.DESIGN.frequency, sizing.unit_farad(sizing.DESIGN, "tt")
    data, window = sizing.unit_run(tmp_path, freq, SIZING_DROP, VIN, farad)
    time = data["time"]
    current = sizing.mean(time, data["i(vvout)"], *window)
    out = (VIN / 2 - SIZING_DROP) * current
    taken = sizing.drawn(time, data["i(vvin)"], VIN, *window)
    period = 1 / freq
    dead, edge = 0.01 * period, 0.002 * period
    on = period / 2 - dead - 2 * edge
    # each gate's high interval: G1 and G3 are high while S1 and S3 are open, G2 and G4 while S2 and S4 are closed
    highs = {"g1": (dead + edge + on, period + dead), "g3": (dead + edge + on, period + dead),
             "g2": (period / 2 + dead, period / 2 + dead + edge + on),
             "g4": (period / 2 + dead, period / 2 + dead + edge + on)}
    taken += sum(sizing.driven_power(time, data[f"i(v{gate})"], VIN / 2, rise, fall, period, *window)
                 for gate, (rise, fall) in highs.items())
    simulated = out / taken

    charges = budget.switch_charges(tmp_path, "tt", 27.0, VIN)
    junctions = budget.plate_junctions(tmp_path, "tt", 27.0, VIN)
    per_period = {"gates": sum(gate_loss(charge, 0.0, VIN / 2) for charge in charges.values()),
                  "junctions": sum(gate_loss(charge, 0.0, VIN / 2) for charge in junctions.values())}
    predicted, _, _ = efficiency(series_parallel_2to1(farad, OHMS), 1, VIN, current, freq, per_period)
    return simulated, predicted


def test_efficiency_against_ngspice_at_the_sizing_point(tmp_path):
    simulated, predicted = sizing_point_efficiencies(tmp_path)
    assert sizing.close_in_points(simulated, predicted), f"simulated {simulated:.4f}, predicted {predicted:.4f}"
