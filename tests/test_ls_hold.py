import sys
from pathlib import Path

import numpy
import pytest

from carpetcap import waves
from carpetcap.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ls_hold  # noqa: E402
import ls_toggle  # noqa: E402

TIME = numpy.linspace(0, 200e-9, 20001)
VDDL, VTF, VIN = 1.2, 1.65, 3.3

# the input rises at 20 ns and toggles every 20 ns; the last edge, at 180 ns, rises
EDGES = [20e-9 * number for number in range(1, 10)]
DELAY = 1e-9
WITHIN = 5e-9


def step(at, width=0.1e-9):
    """0 to 1, half way at 'at'."""
    return numpy.clip((TIME - at) / width + 0.5, 0, 1)


def toggled(edges):
    """A wave between 0 and 1 that starts low and changes at each of the edges."""
    wave = numpy.zeros_like(TIME)
    for number, at in enumerate(edges):
        wave += step(at) if number % 2 == 0 else -step(at)
    return wave


def follower(edges, low=VTF, high=VIN):
    return low + (numpy.asarray(high) - low) * toggled(edges)


def errors(response, edges=EDGES, low=VTF, high=VIN, start=10e-9, end=200e-9, within=WITHIN, **options):
    return waves.edge_errors(TIME, VDDL * toggled(edges), response, VDDL / 2, low, high, start, end, within,
                             **options)


# Followed and missed edges

def test_a_clean_follower_has_no_error():
    assert errors(follower([at + DELAY for at in EDGES])) == (0, 0)


@pytest.mark.parametrize("edges", [EDGES, EDGES[:-1]], ids=["rising", "falling"])
def test_a_missed_last_edge_of_either_sense(edges):
    assert errors(follower([at + DELAY for at in edges[:-1]]), edges) == (1, 0)


@pytest.mark.parametrize("delay, expected", [(WITHIN - 50e-12, (0, 0)), (WITHIN + 50e-12, (9, 9))])
def test_an_output_edge_just_inside_and_just_outside_within(delay, expected):
    assert errors(follower([at + delay for at in EDGES])) == expected


def test_an_answer_after_the_next_input_edge_does_not_follow():
    # the answer to the last edge would come at 205 ns, past the run
    assert errors(follower([at + 25e-9 for at in EDGES]), within=30e-9) == (9, 8)


def test_an_answer_to_an_edge_before_the_window_is_not_extra():
    assert errors(follower([at + DELAY for at in EDGES]), start=20.5e-9) == (0, 0)


# Extra edges

def test_a_flip_between_input_edges_is_one_extra():
    edges = EDGES[:-1]
    assert errors(follower([at + DELAY for at in edges] + [170e-9]), edges) == (0, 1)


@pytest.mark.parametrize("glitch", [(50e-9, 55e-9), (70e-9, 75e-9)], ids=["while low", "while high"])
def test_a_glitch_on_either_side_is_two_extra(glitch):
    assert errors(follower(sorted([at + DELAY for at in EDGES] + list(glitch)))) == (0, 2)


def test_an_output_that_follows_a_moving_low_rail_has_no_extra_edge():
    # VTF rides up by 1 V while the output is low, and a ripple and a step while it is high
    low = VTF + 1.0 * (step(45e-9, 10e-9) - step(55e-9, 10e-9)) + 0.06 * (step(65e-9) - step(75e-9)) \
        - 0.15 * (step(105e-9, 10e-9) - step(125e-9, 10e-9))
    out = follower([at + DELAY for at in EDGES], low)
    assert errors(out, low=low) == (0, 0)
    # judged against VTF at rest, the ride counts two extra edges
    assert errors(out) == (0, 2)


def test_a_window_without_input_counts_every_output_edge_when_allowed():
    out = follower([50e-9, 60e-9])
    assert errors(out, [], need_input=False) == (0, 2)
    assert waves.swing_crossings(TIME, out, VTF, VIN, 10e-9, 200e-9) == 2
    assert waves.swing_crossings(TIME, out, VTF, VIN, 55e-9, 200e-9) == 1


# Garbled input

def test_a_window_without_input_fails_unless_allowed():
    with pytest.raises(MeasureError, match="no input edge"):
        errors(numpy.full_like(TIME, VTF), [])


@pytest.mark.parametrize("garble", ["short time", "short response", "nan response", "nan low", "inf input",
                                    "reversed window", "no within", "rails crossed"])
def test_garbled_input_fails(garble):
    time, driven, out = TIME, VDDL * toggled(EDGES), follower([at + DELAY for at in EDGES])
    low, start, end, within = numpy.full_like(TIME, VTF), 10e-9, 200e-9, WITHIN
    if garble == "short time":
        time = TIME[:-1]
    elif garble == "short response":
        out = out[:-1]
    elif garble == "nan response":
        out[100] = numpy.nan
    elif garble == "nan low":
        low[100] = numpy.nan
    elif garble == "inf input":
        driven[100] = numpy.inf
    elif garble == "reversed window":
        start, end = end, start
    elif garble == "no within":
        within = 0.0
    elif garble == "rails crossed":
        low = VIN + 0.1
    with pytest.raises(MeasureError):
        waves.edge_errors(time, driven, out, VDDL / 2, low, VIN, start, end, within)


# The benches' sums over their cases

@pytest.mark.parametrize("order", [0, 1])
def test_toggle_figures_sum_every_case_in_either_order(order):
    cases = [(2, 0), (0, 3), (0, 0)]
    if order:
        cases = cases[::-1]
    found = ls_toggle.figures({"cc_level_shifter": cases, "cc_level_shifter_safe_high": [(0, 0)] * 3})
    assert found == {"missed_edges": 2, "extra_edges": 3, "edges": 5,
                     "high_missed_edges": 0, "high_extra_edges": 0, "high_edges": 0}


@pytest.mark.parametrize("order", [0, 1])
def test_hold_totals_sum_every_case_in_either_order(order):
    cases = [0, 4, 1, 0]
    if order:
        cases = cases[::-1]
    found = ls_hold.totals({"cc_level_shifter": [0] * 4, "cc_level_shifter_safe_high": cases}, "unpowered_edges")
    assert found == {"unpowered_edges": 0, "high_unpowered_edges": 5}
