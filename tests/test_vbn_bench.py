import sys
from pathlib import Path

import numpy
import pytest

from carpetcap.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vbn  # noqa: E402

SWEEP = numpy.array([3.0, 3.3, 3.6])
LEVELS = numpy.array([1.50, 1.65, 1.80])


def test_the_ends_of_the_sweep_are_its_first_and_last_points():
    assert vbn.end_points(SWEEP) == [0, 2]
    assert vbn.end_points(SWEEP[::2]) == [0, 1]


@pytest.mark.parametrize("last, good", [(3.6 + 0.5e-6, True), (3.6 + 2e-6, False), (3.6 - 2e-6, False)])
def test_an_end_just_inside_and_just_past_its_tolerance(last, good):
    sweep = numpy.array([3.0, 3.3, last])
    if good:
        assert vbn.end_points(sweep) == [0, 2]
    else:
        with pytest.raises(MeasureError, match="expected VIN from 3.0 to 3.6 V"):
            vbn.end_points(sweep)


@pytest.mark.parametrize("sweep", [SWEEP[:2], SWEEP[1:], SWEEP[::-1], numpy.array([3.0]), numpy.array([])],
                         ids=["no top", "no bottom", "reversed", "one point", "empty"])
def test_a_sweep_without_both_ends_fails(sweep):
    with pytest.raises(MeasureError, match="expected VIN"):
        vbn.end_points(sweep)


@pytest.mark.parametrize("vin, level", [(3.0, 1.50), (3.3, 1.65), (3.6, 1.80), (3.3 + 0.5e-6, 1.65)])
def test_the_start_level_is_the_sweep_point_at_the_corners_vin(vin, level):
    assert vbn.swept_level(SWEEP, LEVELS, vin) == level


@pytest.mark.parametrize("vin", [3.15, 3.3 + 2e-6, 3.7])
def test_a_vin_off_the_sweep_asks_for_its_own_run(vin):
    assert vbn.swept_level(SWEEP, LEVELS, vin) is None
