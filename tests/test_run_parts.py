import sys
from pathlib import Path

import numpy
import pytest

from carpetcap import bench
from carpetcap.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import run  # noqa: E402

EVERY = {"enable", "held", "ramp", "stress"}


def point(corner, vdd, temp, seed=""):
    return bench.Setting({"CORNER": corner, "VDD": str(vdd), "TEMP": str(temp), "SEED": seed})


@pytest.mark.parametrize("corner, vdd, temp, parts", [
    ("tt", 3.3, 27, {"enable", "held"}),
    ("tt", 3.0, 27, EVERY),
    ("tt", 3.6, 27, EVERY),
    ("slow_hot", 3.0, 125, EVERY),
    ("fast_cold", 3.0, -40, EVERY),
])
def test_each_point_runs_what_its_rows_need(corner, vdd, temp, parts):
    assert run.parts_to_run(point(corner, vdd, temp), everything=False) == parts


@pytest.mark.parametrize("seed", ["1", "30"])
def test_a_mismatch_sample_runs_the_ramp_alone(seed):
    assert run.parts_to_run(point("tt", 3.3, 27, seed), everything=False) == {"ramp"}


@pytest.mark.parametrize("vdd, temp", [(3.59, -40), (3.61, -40), (3.6, -39)])
def test_a_point_just_off_its_corner_fails(vdd, temp):
    with pytest.raises(MeasureError, match="nothing to measure"):
        run.parts_to_run(point("fast_cold", vdd, temp), everything=False)


def test_a_missing_or_garbled_seed_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_SEED is not set"):
        run.parts_to_run(bench.Setting({"CORNER": "tt", "VDD": "3.3", "TEMP": "27"}), everything=False)
    for seed in ("x", " ", "-1"):
        with pytest.raises(MeasureError, match="not a sample number"):
            run.parts_to_run(point("tt", 3.3, 27, seed), everything=False)


def test_a_crossing_needs_everything_on_request():
    assert run.parts_to_run(point("ss_cold", 3.0, -40), everything=True) == EVERY
    with pytest.raises(MeasureError, match="no single corner 'ss_cold'"):
        run.parts_to_run(point("ss_cold", 3.0, -40), everything=False)


# VIN ramps from 0 to 2 V over 200 points, so it reaches bench.JUDGED_FROM at index 100
def ramp_case(run_wave=0.1, fs1_drop=0.0, fs2_drop=0.0):
    vin = numpy.linspace(0.0, 2.0, 201)
    return {"time": numpy.linspace(0.0, 2e-6, 201), "v(vin)": vin, "v(vbp)": numpy.zeros_like(vin),
            "v(run)": numpy.full_like(vin, run_wave) if numpy.isscalar(run_wave) else run_wave,
            "v(fs1)": vin - fs1_drop * vin, "v(fs2)": vin - fs2_drop * vin}


@pytest.mark.parametrize("index, counted", [(99, False), (100, True)])
def test_run_is_judged_from_vin_at_one_volt_on(index, counted):
    wave = numpy.full(201, 0.1)
    wave[index] = 0.5
    assert run.ramp_figures(ramp_case(wave))["ramp_run_v"] == pytest.approx(0.5 if counted else 0.1)


@pytest.mark.parametrize("fs1_drop, fs2_drop", [(0.25, 0.05), (0.05, 0.25)])
def test_the_force_further_below_vin_is_taken(fs1_drop, fs2_drop):
    assert run.ramp_figures(ramp_case(fs1_drop=fs1_drop, fs2_drop=fs2_drop))["ramp_force_pct"] == pytest.approx(25)


def test_a_ramp_short_of_one_volt_or_a_broken_wave_fails():
    short = ramp_case()
    short["v(vin)"] = short["v(vin)"] * 0.49
    with pytest.raises(MeasureError, match="never reached"):
        run.ramp_figures(short)
    broken = ramp_case()
    broken["v(fs2)"] = broken["v(fs2)"].copy()
    broken["v(fs2)"][150] = numpy.nan
    with pytest.raises(MeasureError, match="not finite"):
        run.ramp_figures(broken)
    with pytest.raises(KeyError):
        run.ramp_figures({key: value for key, value in ramp_case().items() if key != "v(run)"})
