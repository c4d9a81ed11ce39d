import numpy
import pytest

from carpetcap.analysis import (AnalysisError, Capacitor, Converter, Switch, charge_share, efficiency, gate_loss,
                                plate_capacitance, plate_loss, series_parallel_2to1, series_parallel_3to2,
                                transition_loss)

C, F, N = 22.3e-12, 15e6, 8


# Hand values: the 2:1 series-parallel unit

def test_two_to_one_ratio_and_multipliers():
    unit = series_parallel_2to1(C, (50, 60, 70, 80))
    assert unit.ratio() == pytest.approx(0.5)
    caps, switches, sources = unit.multipliers()
    assert caps["C"] == pytest.approx([0.5, -0.5])
    assert {name: abs(next(iter(phases.values()))) for name, phases in switches.items()} == pytest.approx(
        {"S1": 0.5, "S2": 0.5, "S3": 0.5, "S4": 0.5})
    # half the output charge comes from VIN in phase 1, half from VSS through the capacitor in phase 2
    assert sources["VIN"] == pytest.approx([0.5, 0.0])
    assert sum(sources["VOUT"]) == pytest.approx(-1.0)


def test_two_to_one_resistances_for_n_units():
    ohms = (50, 60, 70, 80)
    unit = series_parallel_2to1(C, ohms)
    assert unit.r_ssl(F, units=N) == pytest.approx(1 / (4 * N * C * F))
    assert unit.r_fsl(units=N) == pytest.approx(sum(ohms) / (2 * N))
    assert unit.r_out(F, units=N) == pytest.approx(((1 / (4 * N * C * F)) ** 2 + (sum(ohms) / (2 * N)) ** 2) ** 0.5)


def test_the_architecture_figures():
    # R_SSL = 1/(4 N C f) at nominal C: 93 ohm for 8 units of 22.3 pF at 15 MHz (architecture, Starting point)
    assert series_parallel_2to1(C, (1, 1, 1, 1)).r_ssl(F, units=N) == pytest.approx(93.4, abs=0.1)


# Hand values: the 3:2 series-parallel converter

def test_three_to_two_ratio_multipliers_and_resistances():
    converter = series_parallel_3to2(1e-9, 10.0)
    assert converter.ratio() == pytest.approx(2 / 3)
    caps, switches, _ = converter.multipliers()
    for name in ("C1", "C2"):
        assert caps[name] == pytest.approx([1 / 3, -1 / 3])
    assert all(abs(a) == pytest.approx(1 / 3) for phases in switches.values() for a in phases.values())
    assert converter.r_ssl(1e6) == pytest.approx(2 / (9 * 1e-9 * 1e6))
    assert converter.r_fsl() == pytest.approx(7 * 10.0 * (1 / 3) ** 2 / 0.5)


def test_unequal_capacitors_in_parallel_share_by_capacitance_in_either_order():
    for first, second in ((1e-9, 3e-9), (3e-9, 1e-9)):
        caps = {"C1": Capacitor("T1", "B1", first), "C2": Capacitor("T2", "B2", second)}
        switches = {"A1": Switch("VIN", "T1", 1), "A2": Switch("VIN", "T2", 1), "A3": Switch("B1", "VOUT", 1),
                    "A4": Switch("B2", "VOUT", 1), "B1": Switch("B1", "VSS", 1), "B2": Switch("T1", "B2", 1),
                    "B3": Switch("T2", "VOUT", 1)}
        converter = Converter(caps, switches, [{"A1", "A2", "A3", "A4"}, {"B1", "B2", "B3"}])
        multipliers, _, _ = converter.multipliers()
        # in series in phase 2 both carry the same charge, so they take the same in phase 1 too
        assert multipliers["C1"] == pytest.approx(multipliers["C2"])
        assert converter.ratio() == pytest.approx(2 / 3)


@pytest.mark.parametrize("ohms", [(10.0, 30.0), (30.0, 10.0)])
def test_parallel_switches_share_by_conductance_in_either_order(ohms):
    switches = {"S1": Switch("VIN", "TOP", ohms[0]), "S1B": Switch("VIN", "TOP", ohms[1]),
                "S2": Switch("TOP", "VOUT", 1), "S3": Switch("BOT", "VOUT", 1), "S4": Switch("BOT", "VSS", 1)}
    unit = Converter({"C": Capacitor("TOP", "BOT", C)}, switches, [{"S1", "S1B", "S3"}, {"S2", "S4"}])
    _, flows, _ = unit.multipliers()
    share = {name: flows[name][0] for name in ("S1", "S1B")}
    assert share["S1"] / share["S1B"] == pytest.approx(ohms[1] / ohms[0])
    assert share["S1"] + share["S1B"] == pytest.approx(0.5)


def test_steady_state_voltages_under_load():
    unit = series_parallel_2to1(C, (1, 1, 1, 1))
    charge = 1e-3 / F
    volts, vout = unit.steady_state(3.3, charge)
    assert vout == pytest.approx(3.3 / 2 - charge / (4 * C))
    # phase 1 ends with the capacitor between VIN and VOUT, phase 2 across VOUT
    assert volts["C"] == pytest.approx([3.3 - vout, vout])


# Refusals, each naming what is wrong

def good_parts():
    return ({"C": Capacitor("TOP", "BOT", C)},
            {"S1": Switch("VIN", "TOP", 1), "S2": Switch("TOP", "VOUT", 1), "S3": Switch("BOT", "VOUT", 1),
             "S4": Switch("BOT", "VSS", 1)})


@pytest.mark.parametrize("change, message", [
    (lambda caps, sw, ph: (caps, {**sw, "S5": Switch("TOP", "VSS", 1)}, ph), "switch S5 is closed in no phase"),
    (lambda caps, sw, ph: (caps, sw, [{"S1", "S3"}, {"S2"}]), "switch S4 is closed in no phase"),
    (lambda caps, sw, ph: (caps, sw, [{"S1", "S3"}, {"S2", "S4"}, {"S2"}]), "capacitor C is left floating at BOT"),
    (lambda caps, sw, ph: (caps, sw, [{"S1", "S3", "S2"}, {"S2", "S4"}]), "VIN and VOUT are joined"),
    (lambda caps, sw, ph: (caps, sw, [{"S1", "S3", "S9"}, {"S2", "S4"}]), "no switch named S9"),
    (lambda caps, sw, ph: (caps, sw, [{"S1", "S2", "S3", "S4"}]), "at least two phases"),
    (lambda caps, sw, ph: ({"C": Capacitor("TOP", "BOT", 0.0)}, sw, ph), "capacitor C: 0.0 F is not positive"),
    (lambda caps, sw, ph: ({"C": Capacitor("TOP", "TOP", C)}, sw, ph), "both plates on TOP"),
    (lambda caps, sw, ph: (caps, {**sw, "S1": Switch("VIN", "TOP", -1)}, ph), "switch S1: -1 ohm is not positive"),
])
def test_garbled_converters_are_refused(change, message):
    caps, switches = good_parts()
    caps, switches, phases = change(caps, switches, [{"S1", "S3"}, {"S2", "S4"}])
    with pytest.raises(AnalysisError, match=message):
        Converter(caps, switches, phases)


@pytest.mark.parametrize("duty", [[0.5], [0.6, 0.6], [1.0, 0.0]])
def test_bad_duty_is_refused(duty):
    caps, switches = good_parts()
    with pytest.raises(AnalysisError, match="duty"):
        Converter(caps, switches, [{"S1", "S3"}, {"S2", "S4"}], duty=duty)


@pytest.mark.parametrize("units, refused", [(1, False), (8, False), (3, True), (7, True), (0, True), (True, True)])
def test_a_phase_count_that_does_not_divide_the_units_is_refused(units, refused):
    unit = series_parallel_2to1(C, (1, 1, 1, 1))
    if refused:
        with pytest.raises(AnalysisError, match="units"):
            unit.r_out(F, units=units)
    else:
        assert unit.r_out(F, units=units) > 0


def test_an_island_that_nothing_fixes_is_refused():
    # a second capacitor hangs between two nodes that only ever join each other: its voltage is undetermined
    caps, switches = good_parts()
    caps["D"] = Capacitor("X", "Y", C)
    switches["SX"] = Switch("X", "Y", 1)
    unit = Converter(caps, switches, [{"S1", "S3", "SX"}, {"S2", "S4", "SX"}])
    with pytest.raises(AnalysisError, match="undetermined"):
        unit.steady_state(3.3, 1e-12)


# The charge-share measurement: dQ = C (Vf - Vi) at the phase boundaries

TIME = numpy.linspace(0, 40e-9, 4001)


def steps(levels, at):
    volts = numpy.full_like(TIME, levels[0])
    for level, when in zip(levels[1:], at):
        volts[TIME >= when] = level
    return volts


@pytest.mark.parametrize("levels", [(1.0, 1.5, 1.2, 1.9), (1.9, 1.2, 1.5, 1.0)])
def test_charge_share_of_known_steps_rising_and_falling(levels):
    volts = steps(levels, (10e-9, 20e-9, 30e-9))
    charges = charge_share(TIME, volts, 2e-12, [5e-9, 15e-9, 25e-9, 35e-9])
    expected = [2e-12 * (b - a) for a, b in zip(levels, levels[1:])]
    assert charges == pytest.approx(expected)


@pytest.mark.parametrize("boundaries, message", [([15e-9, 5e-9, 25e-9], "do not rise"), ([5e-9], "at least two"),
                                                  ([5e-9, 50e-9], "outside"), ([-1e-9, 5e-9], "outside")])
def test_charge_share_refuses_bad_boundaries(boundaries, message):
    with pytest.raises(AnalysisError, match=message):
        charge_share(TIME, steps((1.0, 2.0), (10e-9,)), 1e-12, boundaries)


# Efficiency prediction


def test_losses_by_hand():
    assert gate_loss(100e-15, 1.65, 3.3) == pytest.approx(165e-15)
    assert plate_loss(44e-15, 1.65) == pytest.approx(44e-15 * 1.65 ** 2)
    # a top shifter: 2477 fJ from VIN and 737 fJ back into VTF (VOUT) per transition, 47.6 fJ from VDDL
    assert transition_loss({"VIN": 2477e-15, "VTF": -737e-15, "VDDL": 47.6e-15}) == pytest.approx(2 * 1787.6e-15)


@pytest.mark.parametrize("call", [lambda: gate_loss(-1e-15, 0, 1), lambda: gate_loss(1e-15, 2, 1),
                                  lambda: plate_loss(-1e-15, 1)])
def test_bad_loss_inputs_are_refused(call):
    with pytest.raises(AnalysisError):
        call()


def test_efficiency_by_hand():
    unit = series_parallel_2to1(C, (50, 60, 70, 80))
    r_out = unit.r_out(F, units=N)
    eta, vout, losses = efficiency(unit, N, 3.3, 1e-3, F, {"gates": 1e-12})
    assert vout == pytest.approx(1.65 - 1e-3 * r_out)
    assert losses == pytest.approx({"conduction": 1e-6 * r_out, "gates": 1e-12 * F * N})
    assert eta == pytest.approx(vout * 1e-3 / (vout * 1e-3 + 1e-6 * r_out + 1e-12 * F * N))


@pytest.mark.parametrize("current, frequency", [(0.0, F), (-1e-3, F), (1e-3, 0.0), (1.0, F)])
def test_efficiency_refuses_a_load_it_cannot_take(current, frequency):
    with pytest.raises(AnalysisError):
        efficiency(series_parallel_2to1(C, (50, 60, 70, 80)), N, 3.3, current, frequency, {})


EXTRACTED = """\
.subckt cc_cmim_unit TOP BOT
X0 TOP BOT cap_cmim l=70u w=70u
Cw0 BOT TOP 5.02195e-15
Cw1 BOT untied_substrate 4.40152e-14
Cw2 TOP untied_substrate 9.9599e-15
Cw3 untied_substrate BOT 1f
Rsubstrate untied_substrate 0 1m
.ends cc_cmim_unit
"""


def test_plate_capacitance_from_an_extracted_cell():
    assert plate_capacitance(EXTRACTED, "cc_cmim_unit", "BOT") == pytest.approx(45.0152e-15)
    assert plate_capacitance(EXTRACTED, "cc_cmim_unit", "TOP") == pytest.approx(9.9599e-15)
    with pytest.raises(AnalysisError, match="no net"):
        plate_capacitance(EXTRACTED, "cc_cmim_unit", "MID")
    with pytest.raises(AnalysisError, match="no capacitor"):
        plate_capacitance(EXTRACTED.replace("untied_substrate", "elsewhere"), "cc_cmim_unit", "TOP")


def test_two_capacitors_in_series_on_a_node_no_switch_touches_are_refused():
    # node M keeps whatever charge it started with, so its voltage has no steady state
    caps = {"C1": Capacitor("TOP", "M", 2 * C), "C2": Capacitor("M", "BOT", 2 * C)}
    _, switches = good_parts()
    with pytest.raises(AnalysisError, match="left floating at M"):
        Converter(caps, switches, [{"S1", "S3"}, {"S2", "S4"}])
