import sys
from pathlib import Path

import numpy
import pytest

from carpetcap.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import force  # noqa: E402

TIME = numpy.linspace(0, 10e-9, 101)


@pytest.mark.parametrize("level, starts_high", [(3.2, True), (1.7, False)])
def test_a_latch_on_the_side_it_was_set_to_passes(level, starts_high):
    force.check_start(TIME, numpy.full_like(TIME, level), 5e-9, 1.65, 3.3, starts_high, "case")


@pytest.mark.parametrize("level, starts_high", [(3.2, False), (1.7, True), (2.46, True), (2.49, False)])
def test_a_latch_on_the_other_side_voids_the_run(level, starts_high):
    # the middle of the swing from 1.65 V to 3.3 V is 2.475 V
    with pytest.raises(MeasureError, match="not on the side"):
        force.check_start(TIME, numpy.full_like(TIME, level), 5e-9, 1.65, 3.3, starts_high, "case")
