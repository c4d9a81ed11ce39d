import sys
from pathlib import Path

import pytest

from carpetcap import bench
from carpetcap.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ls  # noqa: E402


def run(folder, title, corner, vdd, temp, seed=""):
    header = folder / "header.spice"
    header.write_text(f"{title}\n.temp {temp}\n")
    return bench.Setting({"CORNER": corner, "VDD": str(vdd), "TEMP": str(temp), "SEED": seed, "HEADER": str(header)})


@pytest.mark.parametrize("title, corner, vdd, temp, parts", [
    ("* tt", "tt", 3.3, 27, {"timing"}),
    ("* tt temp=125", "tt", 3.3, 125, {"static"}),
    ("* tt vdd=3.0", "tt", 3.0, 27, {"stress"}),
    ("* tt vdd=3.6", "tt", 3.6, 27, {"stress"}),
    # slow_hot's own supply and temperature are those of two of its rows' runs
    ("* slow_hot", "slow_hot", 3.0, 125, {"timing"}),
    ("* slow_hot vdd=3.0", "slow_hot", 3.0, 125, {"stress"}),
    ("* slow_hot temp=125", "slow_hot", 3.0, 125, {"static"}),
    ("* fast_cold", "fast_cold", 3.6, -40, {"timing"}),
    ("* fast_cold vdd=3.6", "fast_cold", 3.6, -40, {"stress"}),
    ("* fast_cold temp=125", "fast_cold", 3.6, 125, {"static"}),
])
def test_each_run_measures_what_its_rows_need(tmp_path, title, corner, vdd, temp, parts):
    assert ls.parts_to_run(run(tmp_path, title, corner, vdd, temp), everything=False) == parts


@pytest.mark.parametrize("title, vdd, temp", [
    ("* tt temp=85", 3.3, 85),
    ("* tt vdd=3.3", 3.3, 27),
    ("* tt vdd=3.0 temp=125", 3.0, 125),
    ("* tt vddl=1.1", 3.3, 27),
    # a plain run away from the corner's own conditions
    ("* tt", 3.0, 27),
])
def test_a_run_with_nothing_to_measure_fails(tmp_path, title, vdd, temp):
    with pytest.raises(MeasureError, match="nothing to measure"):
        ls.parts_to_run(run(tmp_path, title, "tt", vdd, temp), everything=False)


def test_everything_on_request():
    assert ls.parts_to_run(bench.Setting({"CORNER": "anything", "VDD": "3.1", "TEMP": "0"}), everything=True) == \
        {"timing", "stress", "static"}


# The run's conditions from its header

@pytest.mark.parametrize("title, seed, changed", [
    ("* slow_hot", "", {}),
    ("* slow_hot vdd=3.0", "", {"vdd": "3.0"}),
    ("* slow_hot temp=125", "", {"temp": "125"}),
    ("* slow_hot temp=125 vddl=1.1", "", {"temp": "125", "vddl": "1.1"}),
    ("* slow_hot sample 7", "7", {}),
])
def test_conditions_read_from_the_title(tmp_path, title, seed, changed):
    assert bench.conditions(run(tmp_path, title, "slow_hot", 3.0, 125, seed)) == changed


@pytest.mark.parametrize("title, seed, problem", [
    ("* tt vdd=3.0", "", "does not name the corner"),
    ("slow_hot", "", "does not name the corner"),
    ("", "", "does not name the corner"),
    ("* slow_hot sample 7", "", "can't read the condition"),
    ("* slow_hot", "7", "does not name sample 7"),
    ("* slow_hot sample 8", "7", "does not name sample 7"),
    ("* slow_hot vdd", "", "can't read the condition"),
    ("* slow_hot vdd=", "", "can't read the condition"),
    ("* slow_hot =3.0", "", "can't read the condition"),
    ("* slow_hot vdd=3.0 vdd=3.0", "", "can't read the condition"),
    ("* slow_hot vdd=three", "", "sets vdd to three"),
    # the run's own supply and temperature are 3.0 V and 125 C
    ("* slow_hot vdd=3.6", "", "sets vdd to 3.6"),
    ("* slow_hot vdd=3.0001", "", "sets vdd to 3.0001"),
    ("* slow_hot temp=124.9", "", "sets temp to 124.9"),
])
def test_a_title_that_does_not_match_the_run_fails(tmp_path, title, seed, problem):
    with pytest.raises(MeasureError, match=problem):
        bench.conditions(run(tmp_path, title, "slow_hot", 3.0, 125, seed))


def test_a_missing_header_fails(tmp_path):
    found = bench.Setting({"CORNER": "tt", "VDD": "3.3", "TEMP": "27", "HEADER": str(tmp_path / "header.spice")})
    with pytest.raises(MeasureError, match="can't read"):
        bench.conditions(found)


def test_own_corner_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="no single corner 'ss_cold'"):
        bench.own_corner(ls.LIMITS, "ss_cold")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(MeasureError, match="can't read"):
        bench.own_corner(garbled, "tt")
