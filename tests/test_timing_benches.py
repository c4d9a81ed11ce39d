import sys
from pathlib import Path

import numpy
import pytest

from carpetcap import measure, tech, waves
from carpetcap.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noc  # noqa: E402
import run  # noqa: E402

TIME = numpy.linspace(0, 100e-9, 10001)


def edge(at, rising, high=1.2, width=0.1e-9):
    """A wave that passes from one rail to the other, centred on 'at'."""
    ramp = numpy.clip((TIME - at) / width + 0.5, 0, 1)
    return high * (ramp if rising else 1 - ramp)


# Gaps

@pytest.mark.parametrize("fall, rise, expected", [(10e-9, 10.49e-9, 0.49e-9), (10e-9, 10.51e-9, 0.51e-9),
                                                  (10e-9, 9.8e-9, -0.2e-9)])
def test_gap_just_under_and_over_half_a_nanosecond_and_an_overlap(fall, rise, expected):
    assert waves.gap(TIME, [edge(fall, False)], [edge(rise, True)], 0.6, 5e-9, 20e-9) == pytest.approx(expected, abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_gap_takes_the_last_fall_and_the_first_rise_in_either_order(order):
    falls = [edge(10e-9, False), edge(10.3e-9, False)]
    rises = [edge(12e-9, True), edge(11.5e-9, True)]
    if order:
        falls, rises = falls[::-1], rises[::-1]
    assert waves.gap(TIME, falls, rises, 0.6, 5e-9, 20e-9) == pytest.approx(1.2e-9, abs=2e-12)


def test_gap_fails_on_a_missing_edge_or_one_after_the_window():
    with pytest.raises(MeasureError):
        waves.gap(TIME, [edge(10e-9, False)], [numpy.zeros_like(TIME)], 0.6, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        waves.gap(TIME, [edge(10e-9, False)], [edge(25e-9, True)], 0.6, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        waves.gap(TIME, [], [edge(12e-9, True)], 0.6, 5e-9, 20e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_first_change_takes_the_earliest_in_either_order(order):
    found = [edge(30e-9, True), edge(20e-9, False)]
    if order:
        found = found[::-1]
    assert waves.first_change(TIME, found, 0.6, 10e-9) == pytest.approx(20e-9, abs=2e-12)
    assert waves.first_change(TIME, found, 0.6, 40e-9) == float("inf")


# The non-overlap bench's parts, on a hand-made change: T2 leaves at 10 ns, T1 enters at 11 ns

def change(t1_rise=11e-9, b_moves=None):
    data = {"time": TIME, "v(phase)": edge(50e-9, True), "v(t1)": edge(t1_rise, True), "v(t2)": edge(10e-9, False),
            "v(b1)": numpy.zeros_like(TIME), "v(b2)": numpy.full_like(TIME, 1.2)}
    if b_moves:
        data["v(b2)"] = edge(b_moves, False)
    return data


@pytest.mark.parametrize("rise, expected", [(10.49e-9, 0.49e-9), (10.51e-9, 0.51e-9)])
def test_change_gap_just_past_the_limit(rise, expected):
    assert noc.change_gap(change(rise), 0.6, 5e-9, "t", "b") == pytest.approx(expected, abs=2e-12)


def test_change_gap_fails_when_the_other_pair_moves():
    with pytest.raises(MeasureError, match="the b pair moved"):
        noc.change_gap(change(b_moves=30e-9), 0.6, 5e-9, "t", "b")


def test_change_gap_fails_on_a_missing_waveform():
    data = change()
    del data["v(t1)"]
    with pytest.raises(KeyError):
        noc.change_gap(data, 0.6, 5e-9, "t", "b")


@pytest.mark.parametrize("moved, expected", [(49.9e-9, -0.1e-9), (50.3e-9, 0.3e-9)])
def test_wait_is_negative_when_an_output_moves_before_phase_1(moved, expected):
    data = {"time": TIME, "v(phase)": edge(50e-9, True), "v(t1)": numpy.full_like(TIME, 1.2),
            "v(t2)": numpy.zeros_like(TIME), "v(b1)": edge(moved + 1e-9, True), "v(b2)": edge(moved, False)}
    assert noc.wait(data, 0.6, 20e-9) == pytest.approx(expected, abs=2e-12)


def test_wait_fails_when_nothing_moves():
    data = {"time": TIME, "v(phase)": edge(50e-9, True)}
    data.update({f"v({net})": numpy.zeros_like(TIME) for net in ("t1", "t2", "b1", "b2")})
    with pytest.raises(MeasureError, match="no output moved"):
        noc.wait(data, 0.6, 20e-9)


def test_running_gaps_see_both_edges_of_phase(monkeypatch):
    period = 40e-9
    monkeypatch.setattr(noc, "PERIOD", period)
    monkeypatch.setattr(noc, "RUNNING", ((0.2, 1.8),))
    phase = edge(20e-9, True) - edge(40e-9, True) + edge(60e-9, True)
    # phase 1 outputs follow PHASE 0.2 ns late on the way up and early on the way down; phase 2 the other way
    data = {"time": TIME, "v(phase)": phase,
            "v(t1)": edge(21.0e-9, True) - edge(40.1e-9, True) + edge(61.0e-9, True),
            "v(b1)": edge(21.2e-9, True) - edge(40.2e-9, True) + edge(61.2e-9, True),
            "v(t2)": 1.2 - edge(20.1e-9, True) + edge(41.0e-9, True) - edge(60.1e-9, True),
            "v(b2)": 1.2 - edge(20.2e-9, True) + edge(41.3e-9, True) - edge(60.2e-9, True)}
    gaps = noc.running_gaps(data, 0.6)
    assert [round(at * 1e9, 1) for at, _ in gaps] == [20.0, 40.0, 60.0]
    assert [round(gap * 1e9, 2) for _, gap in gaps] == [0.8, 0.8, 0.8]


# The run cell bench's parts: EN falls at run.FALL; FORCE_S2 and FORCE_S1 rise, RUN falls

def disabling_case(fs2, fs1, run_off, vin=3.3, vbp=0.3):
    time = numpy.linspace(0, 600e-9, 60001)
    ramp = lambda at, rising, low, high: low + (high - low) * numpy.clip((time - at) / 1e-9 + 0.5, 0, 1) \
        if rising else high - (high - low) * numpy.clip((time - at) / 1e-9 + 0.5, 0, 1)
    return {"time": time, "v(en)": ramp(run.FALL + 0.5e-9, False, 0, 1.2), "v(fs2)": ramp(fs2, True, vbp, vin),
            "v(fs1)": ramp(fs1, True, vbp, vin), "v(run)": ramp(run_off, False, 0, vin)}


@pytest.mark.parametrize("fs2, fs1, expected", [(200e-9, 201.1e-9, 1.1e-9), (201.1e-9, 200e-9, -1.1e-9)])
def test_force_order_keeps_its_sense(fs2, fs1, expected):
    _, order = run.disabling(disabling_case(fs2, fs1, 150e-9), 3.3, 0.3)
    assert order == pytest.approx(expected, abs=2e-12)


@pytest.mark.parametrize("late", ["fs2", "fs1", "run"])
def test_disabling_waits_for_the_last_of_the_three(late):
    times = {"fs2": 150e-9, "fs1": 152e-9, "run": 151e-9}
    times[late] = 300e-9
    off, _ = run.disabling(disabling_case(times["fs2"], times["fs1"], times["run"]), 3.3, 0.3)
    # EN passes 0.3 V three quarters of the way down its 1 ns fall
    assert off == pytest.approx(300e-9 + 0.5e-9 - (run.FALL + 0.75e-9), abs=0.2e-9)


def test_disabling_fails_when_a_force_never_comes():
    data = disabling_case(150e-9, 152e-9, 151e-9)
    data["v(fs1)"] = numpy.full_like(data["time"], 0.3)
    with pytest.raises(MeasureError):
        run.disabling(data, 3.3, 0.3)


# Second measurement: ngspice's own .meas on the schematic at tt against our functions on the same run

MODELS = tech.kit_root() / "libs.tech" / "ngspice" / "models"


def simulate(tmp_path, name, body, vectors, analysis, meas):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n.lib \"{MODELS}/cornerMOSlv.lib\" mos_tt\n.lib \"{MODELS}/cornerMOShv.lib\" mos_tt\n"
                    f".temp 27\n{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                    f"option numdgt=12\n{analysis}\n" + "\n".join(meas) +
                    f"\nwrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
    text = measure.run_ngspice(deck, tmp_path / f"{name}.log")
    return text, waves.read(tmp_path / f"{name}.txt")


def test_running_gap_against_ngspice_meas(tmp_path, monkeypatch):
    period, vddl = 20e-9, 1.2
    monkeypatch.setattr(noc, "PERIOD", period)
    monkeypatch.setattr(noc, "RUNNING", ((0.9, 1.2),))
    body = "\n".join([
        (ROOT / "views" / "cc_nonoverlap.spice").read_text(),
        "xdut phase en t1 t2 b1 b2 vddl 0 cc_nonoverlap",
        f"vvddl vddl 0 {vddl}", f"vphase phase 0 pulse(0 {vddl} {period / 2} 0.1n 0.1n {period / 2 - 0.1e-9} {period})",
        f"ven en 0 pwl(0 0 {period / 4} 0 {period / 4 + 0.1e-9} {vddl})",
        "ct1 t1 0 10f", "ct2 t2 0 10f", "cb1 b1 0 12f", "cb2 b2 0 12f",
    ])
    # at PHASE's fall at one period: the last of T1, B1 falling and the first of T2, B2 rising
    meas = [f"meas tran t1_off when v(t1)={vddl / 2} fall=1 td={0.9 * period}",
            f"meas tran b1_off when v(b1)={vddl / 2} fall=1 td={0.9 * period}",
            f"meas tran t2_on when v(t2)={vddl / 2} rise=1 td={0.9 * period}",
            f"meas tran b2_on when v(b2)={vddl / 2} rise=1 td={0.9 * period}"]
    text, data = simulate(tmp_path, "noc_meas", body, ["v(phase)", "v(t1)", "v(t2)", "v(b1)", "v(b2)"],
                          f"tran 5p {1.3 * period} 0 5p", meas)
    meas = {name: measure.figure(text, name) for name in ("t1_off", "b1_off", "t2_on", "b2_on")}
    by_meas = min(meas["t2_on"], meas["b2_on"]) - max(meas["t1_off"], meas["b1_off"])
    [(_, ours)] = noc.running_gaps(data, vddl / 2)
    assert ours == pytest.approx(by_meas, abs=2e-12)
    # the schematic gap at tt is of the order the plan designs for (1.1 to 1.4 ns after extraction)
    assert 0.5e-9 < ours < 2.5e-9


def test_force_order_against_ngspice_meas(tmp_path):
    vin, vbp, vbr = 3.3, 0.3, 2.2
    middle = (vin + vbp) / 2
    body = "\n".join([
        (ROOT / "views" / "cc_run.spice").read_text(),
        "xdut en run fs1 fs2 vin vbr vbp 0 cc_run",
        f"vvin vin 0 {vin}", f"vvbr vbr 0 {vbr}", f"vvbp vbp 0 {vbp}",
        f"ven en 0 pwl(0 1.2 {run.FALL} 1.2 {run.FALL + 1e-9} 0)",
        "cfs1 fs1 0 500f", "cfs2 fs2 0 500f", "crun run 0 700f",
    ])
    meas = [f"meas tran fs2_on when v(fs2)={middle} rise=1 td={run.FALL}",
            f"meas tran fs1_on when v(fs1)={middle} rise=1 td={run.FALL}"]
    text, data = simulate(tmp_path, "run_meas", body, ["v(en)", "v(run)", "v(fs1)", "v(fs2)"], "tran 0.1n 400n 0 0.1n",
                          meas)
    by_meas = measure.figure(text, "fs1_on") - measure.figure(text, "fs2_on")
    _, ours = run.disabling(data, vin, vbp)
    assert ours == pytest.approx(by_meas, abs=5e-12)
    assert by_meas > 1e-9


def test_hand_energy_counts_switching_nodes_and_loads(monkeypatch):
    netlist = "\n".join([
        ".subckt cc_nonoverlap PHASE EN T1 T2 B1 B2 VDDL VSS",
        "XA T1 PHASE VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0 as=0",
        "XB Q EN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0 as=0",
        "C1 t1n VSS 10f", "C2 q VSS 40f",
        ".ends",
    ])
    monkeypatch.setattr(noc, "loads", lambda netlist: {"t1": 100e-15})
    # PHASE's gate and Q's wiring do not switch while running; t1n's 10 fF and the 100 fF load do, VSS never
    assert noc.hand_energy(netlist, 1.2) == pytest.approx((10e-15 + 100e-15) * 1.44 / 2)


@pytest.mark.parametrize("lead", [0.99e-9, 1.01e-9])
def test_force_order_just_either_side_of_its_row(lead):
    _, order = run.disabling(disabling_case(200e-9, 200e-9 + lead, 150e-9), 3.3, 0.3)
    assert order == pytest.approx(lead, abs=2e-12)


@pytest.mark.parametrize("off", [199.5e-9, 200.5e-9])
def test_disabling_time_just_either_side_of_its_row(off):
    # EN passes 0.3 V at FALL + 0.75 ns; the last force is on for good half an edge after its middle
    last = run.FALL + 0.75e-9 + off - 0.5e-9
    measured, _ = run.disabling(disabling_case(last - 2e-9, last, last - 1e-9), 3.3, 0.3)
    assert measured == pytest.approx(off, abs=0.2e-9)


# The release of both forces after EN rises again at run.FALL + run.EDGE + run.RISE

def releasing_case(fs2, fs1, vin=3.3, vbp=0.3):
    time = numpy.linspace(0, 1100e-9, 110001)
    step = lambda at: numpy.clip((time - at) / 1e-9 + 0.5, 0, 1)
    back = run.FALL + run.EDGE + run.RISE
    force = lambda fall: vbp + (vin - vbp) * (step(run.FALL + 50e-9) - step(fall))
    return {"time": time, "v(en)": 1.2 * (1 - step(run.FALL + 0.5e-9) + step(back + 0.5e-9)),
            "v(fs2)": force(fs2), "v(fs1)": force(fs1)}


def released_at(release):
    """Where a force's falling middle must be for it to be released 'release' after EN passes 0.3 V: EN passes it
    a quarter of the way up its 1 ns rise, and a force is within 10 % of VBP 0.4 ns after its middle."""
    return run.FALL + run.EDGE + run.RISE + 0.25e-9 + release - 0.4e-9


@pytest.mark.parametrize("release", [199.5e-9, 200.5e-9])
def test_release_time_just_either_side_of_its_row(release):
    last = released_at(release)
    measured = run.releasing(releasing_case(last - 2e-9, last), 3.3, 0.3, run.FALL + run.EDGE)
    assert measured == pytest.approx(release, abs=20e-12)
    assert (measured <= 200e-9) == (release < 200e-9)


@pytest.mark.parametrize("late", ["fs2", "fs1"])
def test_release_waits_for_the_later_force(late):
    times = {"fs2": released_at(30e-9), "fs1": released_at(30e-9)}
    times[late] = released_at(120e-9)
    measured = run.releasing(releasing_case(times["fs2"], times["fs1"]), 3.3, 0.3, run.FALL + run.EDGE)
    assert measured == pytest.approx(120e-9, abs=20e-12)


def test_release_fails_when_a_force_stays_applied():
    data = releasing_case(released_at(30e-9), released_at(40e-9))
    data["v(fs2)"] = numpy.where(data["time"] > run.FALL + 50e-9, 3.3, 0.3)
    with pytest.raises(MeasureError):
        run.releasing(data, 3.3, 0.3, run.FALL + run.EDGE)
