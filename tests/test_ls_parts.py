import sys
from pathlib import Path

import pytest

from carpetcap import bench
from carpetcap.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ls  # noqa: E402


def run(corner, vdd, temp):
    return bench.Setting({"CORNER": corner, "VDD": str(vdd), "TEMP": str(temp)})


@pytest.mark.parametrize("corner, vdd, temp, parts", [
    ("tt", 3.3, 27, {"timing"}),
    ("tt", 3.3, 125, {"static"}),
    ("tt", 3.0, 27, {"stress"}),
    ("tt", 3.6, 27, {"stress"}),
    ("slow_hot", 3.0, 125, {"timing", "stress", "static"}),
    ("fast_cold", 3.6, -40, {"timing", "stress"}),
    ("fast_cold", 3.6, 125, {"static"}),
])
def test_each_run_measures_what_its_rows_need(corner, vdd, temp, parts):
    assert ls.parts_to_run(run(corner, vdd, temp), everything=False) == parts


def test_a_run_with_nothing_to_measure_fails():
    with pytest.raises(MeasureError, match="nothing to measure"):
        ls.parts_to_run(run("tt", 3.3, 85), everything=False)


def test_everything_on_request():
    assert ls.parts_to_run(run("anything", 3.1, 0), everything=True) == {"timing", "stress", "static"}


def test_own_corner_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="no single corner 'ss_cold'"):
        bench.own_corner(ls.LIMITS, "ss_cold")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(MeasureError, match="can't read"):
        bench.own_corner(garbled, "tt")
