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


# The EN bench's parts: overlap of two shifter outputs, the gap of a pair, the time to the safe code

import ls_pulse  # noqa: E402
import noc_en  # noqa: E402


def level(at_rise, at_fall, high=1.0):
    """A wave that rises at at_rise and falls at at_fall, 0.1 ns edges centred on each; None leaves out an edge."""
    wave = numpy.zeros_like(TIME)
    if at_rise is not None:
        wave = wave + edge(at_rise, True, high)
    if at_fall is not None:
        wave = wave - edge(at_fall, True, high)
    return wave


@pytest.mark.parametrize("order", [0, 1])
def test_overlap_is_the_shared_time_in_either_order(order):
    first = noc_en.above(TIME, level(10e-9, 20e-9), 0.0, 1.0)
    second = noc_en.above(TIME, level(18e-9, 30e-9), 0.0, 1.0)
    if order:
        first, second = second, first
    assert noc_en.overlap(first, second) == pytest.approx(2e-9, abs=2e-12)


@pytest.mark.parametrize("apart, expected", [(-1e-12, 1e-12), (1e-12, 0.0)])
def test_overlap_just_either_side_of_none(apart, expected):
    first = noc_en.above(TIME, level(10e-9, 20e-9), 0.0, 1.0)
    second = noc_en.above(TIME, level(20e-9 + apart, 30e-9), 0.0, 1.0)
    assert noc_en.overlap(first, second) == pytest.approx(expected, abs=0.2e-12)


@pytest.mark.parametrize("after, expected", [(14e-9, 6e-9), (25e-9, 0.0), (5e-9, 10e-9)])
def test_overlap_counts_only_after_its_start(after, expected):
    first = noc_en.above(TIME, level(10e-9, 20e-9), 0.0, 1.0)
    second = noc_en.above(TIME, level(5e-9, 30e-9), 0.0, 1.0)
    assert noc_en.overlap(first, second, after) == pytest.approx(expected, abs=2e-12)


def test_overlap_counts_an_output_that_stays_on_to_the_end_of_the_run():
    stuck = noc_en.above(TIME, level(10e-9, None), 0.0, 1.0)
    assert stuck == [(pytest.approx(10e-9, abs=2e-12), TIME[-1])]
    assert noc_en.overlap(stuck, noc_en.above(TIME, level(40e-9, None), 0.0, 1.0)) == pytest.approx(60e-9, abs=2e-12)


def test_overlap_judges_against_the_middle_of_the_rails():
    # an output that swings from 1.65 V to 3.15 V passes the middle of 1.65 V to 3.3 V, 2.475 V, off the middle of
    # its own edge
    wave = 1.65 + level(10e-9, 20e-9, 1.5)
    assert noc_en.above(TIME, wave, 1.65, 3.3) == [(pytest.approx(10e-9 + 0.1e-9 * (0.825 / 1.5 - 0.5), abs=2e-12),
                                                    pytest.approx(20e-9 - 0.1e-9 * (0.825 / 1.5 - 0.5), abs=2e-12))]
    with pytest.raises(MeasureError):
        noc_en.above(TIME, wave, 3.3, 1.65)


@pytest.mark.parametrize("rise, expected", [(20.49e-9, 0.49e-9), (20.51e-9, 0.51e-9)])
def test_pair_gap_just_either_side_of_half_a_nanosecond(rise, expected):
    one, two = level(None, 20e-9), level(rise, None)
    one = one + 1.0
    assert noc_en.pair_gap(TIME, one, two, 0.5, 5e-9) == pytest.approx(expected, abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_pair_gap_is_negative_while_the_other_is_still_high_in_either_order(order):
    # the first output rises at 20 ns while the second, high until then, falls only at 20.6 ns
    one, two = level(20e-9, None), 1.0 + level(None, 20.6e-9)
    if order:
        one, two = two, one
    assert noc_en.pair_gap(TIME, one, two, 0.5, 5e-9) == pytest.approx(-0.6e-9, abs=2e-12)


def test_pair_gap_takes_the_worst_change():
    # T1 falls at 20 ns, T2 rises at 21.5 ns, falls at 40 ns, and T1 rises back at 40.7 ns
    one = 1.0 - edge(20e-9, True) + edge(40.7e-9, True)
    two = edge(21.5e-9, True) - edge(40e-9, True)
    assert noc_en.pair_gap(TIME, one, two, 0.5, 5e-9) == pytest.approx(0.7e-9, abs=2e-12)


def test_pair_gap_of_a_pair_that_never_rises_is_inf():
    assert noc_en.pair_gap(TIME, numpy.ones_like(TIME), numpy.zeros_like(TIME), 0.5, 5e-9) == float("inf")


def en_case(vin=3.3, vddl=1.2, gap=1.3e-9, wait=6e-9):
    """Waves of a fall case as the repaired cell gives them: PHASE falls, the top pair enters phase 2, EN falls
    1.5 ns later and after the wait the top pair returns to the safe code; shifters 1 ns behind their inputs."""
    time = numpy.linspace(0, 60e-9, 60001)
    step = lambda at: numpy.clip((time - at) / 0.1e-9 + 0.5, 0, 1)
    at = noc_en.edge_at(False)
    en, t2_fall = at + 1.5e-9, at + 1.5e-9 + wait
    waves_of = {"phase": vddl * (step(noc_en.FIRST) - step(at)), "en": vddl * (1 - step(en)),
                "t1": vddl * (1 - step(at + 0.3e-9) + step(t2_fall + gap)),
                "t2": vddl * (step(at + 0.3e-9 + gap) - step(t2_fall)),
                "b1": vddl * (step(noc_en.FIRST + 2e-9) - step(at + 0.3e-9)),
                "b2": vddl * (1 - step(noc_en.FIRST + 0.5e-9) + step(at + 0.3e-9 + gap)),
                "fs1": numpy.full_like(time, 0.3), "fs2": numpy.full_like(time, 0.3)}
    data = {"time": time}
    data.update({f"v({net})": wave for net, wave in waves_of.items()})
    shifted = {"s1": ("t1", vin / 2, vin), "s2": ("t2", vin / 2, vin), "s3": ("b1", 0.0, vin / 2),
               "s4": ("b2", 0.0, vin / 2)}
    for output, (net, low, high) in shifted.items():
        share = numpy.interp(time - 1e-9, time, waves_of[net] / vddl)
        data[f"v({output})"] = low + (high - low) * share
    return data


def test_case_figures_of_a_clean_case():
    figures = noc_en.case_figures(en_case(), "x", False, 3.3, 1.2)
    assert figures["x_s1s2_overlap_ns"] == 0 and figures["x_s3s4_overlap_ns"] == 0
    assert figures["x_gap_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["x_output_gap_ns"] == pytest.approx(1.3, abs=0.01)
    # the last output to reach the safe code is S1's, 1 ns behind T1, which rises a gap after T2 falls
    assert figures["x_safe_ns"] == pytest.approx(6 + 1.3 + 1 + 0.04, abs=0.02)


def test_case_figures_count_an_overlap_of_the_shifter_outputs():
    data = en_case()
    # S2's shifter loses its falling edge and stays on VIN
    data["v(s2)"] = numpy.where(data["time"] > noc_en.edge_at(False) + 2e-9, 3.3, data["v(s2)"])
    figures = noc_en.case_figures(data, "x", False, 3.3, 1.2)
    assert figures["x_s1s2_overlap_ns"] > 30
    assert figures["x_output_gap_ns"] < -30
    assert figures["x_safe_ns"] == pytest.approx(60 - (noc_en.edge_at(False) + 1.5e-9) * 1e9, abs=0.1)


def test_case_figures_refuse_a_force_inside_the_window():
    data = en_case()
    data["v(fs2)"] = numpy.where(data["time"] > 30e-9, 3.3, 0.3)
    with pytest.raises(MeasureError, match="fs2 moved"):
        noc_en.case_figures(data, "x", False, 3.3, 1.2)


def test_case_figures_refuse_a_start_off_the_case():
    data = en_case()
    data["v(t2)"] = 1.2 - data["v(t2)"]
    with pytest.raises(MeasureError, match="t2 in case x"):
        noc_en.case_figures(data, "x", False, 3.3, 1.2)


def test_case_figures_ignore_the_operating_point_before_the_first_edges():
    data = en_case()
    # both top latches start high from the operating point and are set by PHASE's first rise
    start = data["time"] < noc_en.FIRST + 2e-9
    data["v(s1)"] = numpy.where(start, 3.3, data["v(s1)"])
    data["v(s2)"] = numpy.where(start, 3.3, data["v(s2)"])
    assert noc_en.case_figures(data, "x", False, 3.3, 1.2)["x_s1s2_overlap_ns"] == 0


def test_case_figures_fail_on_a_missing_wave():
    data = en_case()
    del data["v(s3)"]
    with pytest.raises(KeyError):
        noc_en.case_figures(data, "x", False, 3.3, 1.2)


@pytest.mark.parametrize("settle, expected", [(19.9e-9, 19.9e-9), (20.1e-9, 20.1e-9)])
def test_safe_time_just_either_side_of_a_limit(settle, expected):
    high, low = 1.0 - edge(5e-9, True) + edge(settle, True), edge(8e-9, True) - edge(settle - 1e-9, True)
    outputs = [(high, 0.0, 1.0, True), (low, 0.0, 1.0, False)]
    # a wave with a 0.1 ns edge is within 10 % of its rail 0.04 ns after its middle; the time is read at the first
    # sample inside the band, so within one 10 ps step
    assert noc_en.safe_time(TIME, outputs, 0.0) == pytest.approx(expected + 0.04e-9, abs=11e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_safe_time_waits_for_the_last_output_in_either_order(order):
    outputs = [(edge(12e-9, True), 0.0, 1.0, True), (edge(30e-9, True), 0.0, 1.0, True)]
    if order:
        outputs = outputs[::-1]
    assert noc_en.safe_time(TIME, outputs, 10e-9) == pytest.approx(20.04e-9, abs=11e-12)


def test_safe_time_of_a_run_that_ends_off_the_safe_code_is_the_run_itself():
    outputs = [(numpy.zeros_like(TIME), 0.0, 1.0, True)]
    assert noc_en.safe_time(TIME, outputs, 10e-9) == pytest.approx(TIME[-1] - 10e-9)


def test_the_en_cases_hold_the_issue_offsets_after_both_edges_and_one_before():
    found = noc_en.cases()
    assert len(found) == 2 * len(noc_en.OFFSETS)
    after = sorted(round(offset * 1e9, 3) for _, rising, offset in found if not rising and offset > 0)
    assert after == [1.5, 2.0, 3.0, 4.0]
    assert len({name for name, _, _ in found}) == len(found)
    assert all("." not in name for name, _, _ in found)


def test_phase_source_makes_the_case_edge_last_and_in_its_sense():
    for rising in (False, True):
        text = noc_en.phase_source(rising, 1.2)
        values = [float(word) for word in text[4:-1].split()]
        times, levels = values[0::2], values[1::2]
        assert times[-1] == pytest.approx(noc_en.edge_at(rising) + noc_en.SOURCE_EDGE)
        assert levels[-1] == (1.2 if rising else 0.0) and levels[-3] == (0.0 if rising else 1.2)


def test_overlap_and_safe_time_against_ngspice_meas(tmp_path):
    # two outputs that share 0.8 ns above their middle, the second reaching its safe level last
    body = "\n".join(["va a 0 pulse(0 1 5n 0.1n 0.1n 10n 100n)", "vb b 0 pulse(0 1 14.3n 0.1n 0.1n 10n 100n)",
                      "ra a 0 1k", "rb b 0 1k"])
    meas = ["meas tran a_off when v(a)=0.5 fall=1", "meas tran b_on when v(b)=0.5 rise=1",
            "meas tran b_safe when v(b)=0.1 fall=1"]
    text, data = simulate(tmp_path, "en_meas", body, ["v(a)", "v(b)"], "tran 5p 40n 0 5p", meas)
    by_meas = {name: measure.figure(text, name) for name in ("a_off", "b_on", "b_safe")}
    ours = noc_en.overlap(noc_en.above(data["time"], data["v(a)"], 0.0, 1.0),
                          noc_en.above(data["time"], data["v(b)"], 0.0, 1.0))
    assert ours == pytest.approx(by_meas["a_off"] - by_meas["b_on"], abs=2e-12)
    assert ours == pytest.approx(0.8e-9, abs=5e-12)
    safe = noc_en.safe_time(data["time"], [(data["v(a)"], 0.0, 1.0, False), (data["v(b)"], 0.0, 1.0, False)], 0.0)
    assert safe == pytest.approx(by_meas["b_safe"], abs=6e-12)


# The short-pulse bench's parts

def pulse_results(widths, stuck=(), single=()):
    return [(width, 1 if width in single else (1 if width in stuck else 2), width not in stuck) for width in widths]


@pytest.mark.parametrize("order", [0, 1])
def test_shortest_pulse_taken_in_either_order(order):
    results = pulse_results([0.5, 1.0, 1.5, 2.0, 2.5], stuck=[0.5, 1.0])
    if order:
        results = results[::-1]
    assert ls_pulse.shortest(results) == (1.5, 1.0)


def test_shortest_pulse_counts_a_lost_edge_below_a_taken_one():
    # 2.0 ns is taken, 2.5 ns is lost again: only what every longer pulse gives counts
    results = [(1.5, 2, True), (2.0, 2, True), (2.5, 1, False), (3.0, 2, True)]
    assert ls_pulse.shortest(results) == (3.0, 2.5)


def test_an_ignored_pulse_is_neither_taken_nor_stuck():
    assert ls_pulse.shortest([(0.25, 0, True), (0.5, 2, True)]) == (0.5, 0.0)


def test_shortest_pulse_fails_when_even_the_longest_is_lost():
    with pytest.raises(MeasureError):
        ls_pulse.shortest([(1.0, 2, True), (6.0, 1, False)])


def test_pulse_judge_reads_edges_and_the_level_after_each_pulse():
    slots = [(10e-9, 1e-9), (40e-9, 2e-9)]
    # the first pulse gives both edges, the second only the first
    out = level(11e-9, 12.5e-9) + level(41e-9, None)
    results = ls_pulse.judge(TIME, out, 0.0, 1.0, False, slots)
    assert results == [(pytest.approx(1.0), 2, True), (pytest.approx(2.0), 1, False)]


def test_pulse_second_delay_reads_the_late_edge_and_fails_on_a_lost_one():
    slots = [(10e-9, 1e-9), (40e-9, 2e-9)]
    out = level(11e-9, 13.5e-9) + level(41e-9, None)
    assert ls_pulse.second_delay(TIME, out, 0.0, 1.0, slots, 1.0) == pytest.approx(2.5, abs=0.002)
    with pytest.raises(MeasureError, match="two output edges"):
        ls_pulse.second_delay(TIME, out, 0.0, 1.0, slots, 2.0)
    with pytest.raises(MeasureError, match="no pulse"):
        ls_pulse.second_delay(TIME, out, 0.0, 1.0, slots, 3.0)
