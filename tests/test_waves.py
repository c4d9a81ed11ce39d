import numpy
import pytest

from carpetcap import waves
from carpetcap.measure import MeasureError

NS = 1e-9


def square(time, period, high, low=0.0, start=0.0, delay=0.0):
    shifted = time - start - delay
    wave = numpy.where((shifted % period) < period / 2, high, low)
    return numpy.where(shifted < 0, low, wave)


def stage(time, period, rise, fall, high=3.3, low=1.65):
    """A non-inverting stage on a square wave that starts high at 0.5 period: rise and fall delays apart."""
    out = numpy.full_like(time, low)
    for start in numpy.arange(period / 2, time[-1], period):
        out[(time >= start + rise) & (time < start + period / 2 + fall)] = high
    return out


@pytest.fixture
def time():
    return numpy.linspace(0, 100 * NS, 100001)


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")
    return path


def test_read_gives_each_vector(tmp_path):
    data = waves.read(write(tmp_path / "w.txt", " time v(a) i(v1)", [(0, 1, 2), (1e-9, 3, 4)]))
    assert list(data) == ["time", "v(a)", "i(v1)"]
    assert data["v(a)"].tolist() == [1, 3]


@pytest.mark.parametrize("text, problem", [
    ("time v(a)\n0 1\n1e-9 x\n", "other than numbers"),
    ("v(a) time\n0 1\n1e-9 2\n", "header"),
    ("time v(a)\n0 1\n1e-9\n", "values for"),
    ("time v(a)\n0 1\n1e-9 nan\n", "not finite"),
    ("time v(a)\n1e-9 1\n0 2\n", "goes backwards"),
    ("time v(a)\n0 1\n0 2\n", "too few"),
    ("time v(a)\n0 1\n", "too few"),
    ("", "header"),
])
def test_read_refuses_a_garbled_file(tmp_path, text, problem):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=problem):
        waves.read(path)


def test_read_keeps_the_last_of_a_repeated_time(tmp_path):
    data = waves.read(write(tmp_path / "w.txt", "time v(a)", [(0, 1), (1e-9, 2), (1e-9, 3), (2e-9, 4)]))
    assert data["time"].tolist() == [0, 1e-9, 2e-9]
    assert data["v(a)"].tolist() == [1, 3, 4]


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        waves.read(tmp_path / "none.txt")


def test_crossing_in_each_sense(time):
    wave = square(time, 20 * NS, 1.2, start=10 * NS)
    assert waves.crossing(time, wave, 0.6, True) == pytest.approx(10 * NS, abs=2e-12)
    assert waves.crossing(time, wave, 0.6, False) == pytest.approx(20 * NS, abs=2e-12)
    assert waves.crossing(time, wave, 0.6, True, 11 * NS) == pytest.approx(30 * NS, abs=2e-12)
    with pytest.raises(MeasureError, match="no rising"):
        waves.crossing(time, wave, 1.5, True)


@pytest.mark.parametrize("rise, fall", [(0.5 * NS, 0.8 * NS), (0.8 * NS, 0.5 * NS)])
def test_delays_keep_rise_and_fall_apart(time, rise, fall):
    driven = square(time, 20 * NS, 1.2, start=10 * NS)
    response = stage(time, 20 * NS, rise, fall)
    found = waves.delays(time, driven, response, 0.6, 2.475, 10 * NS, 90 * NS)
    assert found == pytest.approx((rise, fall), abs=2e-12)
    assert waves.skew(*found) == pytest.approx(0.3 * NS, abs=4e-12)


def test_delays_take_the_worst_edge(time):
    driven = square(time, 20 * NS, 1.2, start=10 * NS)
    response = stage(time, 20 * NS, 0.5 * NS, 0.5 * NS)
    late = (time >= 50 * NS) & (time < 50.9 * NS)
    response[late] = 1.65
    assert waves.delays(time, driven, response, 0.6, 2.475, 10 * NS, 90 * NS)[0] == pytest.approx(0.9 * NS, abs=2e-12)


def test_delays_with_a_sample_exactly_on_the_input_level():
    # a falling input edge with a time point right at its midpoint, as ngspice's breakpoints give
    time = numpy.array([0, 10.0, 10.05, 10.1, 20.0, 20.05, 20.1, 30.0]) * NS
    driven = numpy.array([0, 0, 0.6, 1.2, 1.2, 0.6, 0, 0])
    response = numpy.array([1.65, 1.65, 1.65, 1.65, 3.3, 3.3, 3.3, 1.65])
    rise, fall = waves.delays(time, driven, response, 0.6, 2.475, 0, 30 * NS)
    assert rise == pytest.approx(10.1 * NS - 10.05 * NS + (2.475 - 1.65) / 1.65 * 9.9 * NS, rel=1e-6)
    assert fall == pytest.approx(20.1 * NS - 20.05 * NS + (3.3 - 2.475) / 1.65 * 9.9 * NS, rel=1e-6)


def test_delays_fail_on_an_output_that_stops(time):
    driven = square(time, 20 * NS, 1.2, start=10 * NS)
    response = stage(time, 20 * NS, 0.5 * NS, 0.5 * NS)
    response[time > 55 * NS] = 3.3
    with pytest.raises(MeasureError):
        waves.delays(time, driven, response, 0.6, 2.475, 10 * NS, 90 * NS)


def test_delays_fail_without_edges(time):
    with pytest.raises(MeasureError, match="no rising or no falling"):
        waves.delays(time, numpy.zeros_like(time), numpy.zeros_like(time), 0.6, 2.475, 10 * NS, 90 * NS)


NETLIST = """\
.subckt other A
X0 A A A A sg13_hv_nmos w=1u l=0.45u
.ends
.subckt dut IN OUT VIN VSS
X0 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 OUT IN VIN VIN sg13_hv_pmos ad=0.3p w=2u l=0.4u
Cw0 IN OUT 1f
.ends
"""


def test_devices_of_one_subcircuit():
    ports, parts = waves.devices(NETLIST, "dut")
    assert ports == ["IN", "OUT", "VIN", "VSS"]
    assert [(part.name, part.model, part.thick) for part in parts] == [("0", "sg13_lv_nmos", False),
                                                                        ("1", "sg13_hv_pmos", True)]


def test_devices_refuse_a_missing_or_empty_cell():
    with pytest.raises(MeasureError, match="no subcircuit"):
        waves.devices(NETLIST, "nothing")
    with pytest.raises(MeasureError, match="holds no MOS"):
        waves.devices(".subckt empty A\nR1 A 0 1k\n.ends\n", "empty")


def stress_case(gate_low, gate_high):
    parts = waves.devices(NETLIST, "dut")[1]
    names = waves.node_names(["IN", "OUT", "VIN", "VSS"], ["in", "out", "vin", "0"], "x1", ["IN", "OUT", "VIN", "VSS"])
    data = {"v(in)": numpy.array([gate_low, gate_high]), "v(out)": numpy.array([1.0, 1.0]),
            "v(vin)": numpy.array([3.3, 3.3])}
    return waves.stress(parts, data, names)


@pytest.mark.parametrize("low, high", [(0.0, 1.2), (1.2, 0.0)])
def test_stress_takes_the_largest_either_way_round(low, high):
    found = stress_case(low, high)
    assert found[False] == (pytest.approx(1.2), "0")
    assert found[True] == (pytest.approx(3.3), "1")


def test_stress_needs_every_net():
    parts = waves.devices(NETLIST, "dut")[1]
    names = {"IN": "in", "OUT": "out", "VIN": "vin", "VSS": "0"}
    with pytest.raises(MeasureError, match="no vector for net VIN"):
        waves.stress(parts, {"v(in)": numpy.zeros(2), "v(out)": numpy.zeros(2)}, names)


def test_node_names_inside_and_outside():
    names = waves.node_names(["A", "B"], ["top", "0"], "xdut", ["A", "B", "N1"])
    assert names == {"A": "top", "B": "0", "N1": "xdut.n1"}
    with pytest.raises(MeasureError):
        waves.node_names(["A", "B"], ["top"], "xdut", ["A"])


def test_charge_of_a_known_current(time):
    current = numpy.where(time < 50 * NS, 1e-3, -2e-3)
    assert waves.charge(time, current, 10 * NS, 40 * NS) == pytest.approx(30e-12, rel=1e-6)
    assert waves.charge(time, current, 60 * NS, 70 * NS) == pytest.approx(-20e-12, rel=1e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        waves.charge(time, current, 90 * NS, 101 * NS)


def test_settled_finds_the_last_entry(time):
    wave = numpy.where(time < 30 * NS, 0.0, 1.0)
    wave[(time > 40 * NS) & (time < 41 * NS)] = 0.5
    assert waves.settled(time, wave, 0.9, 1.1) == pytest.approx(41 * NS, abs=2e-12)
    assert waves.settled(time, numpy.ones_like(time), 0.9, 1.1, 5 * NS) == 5 * NS
    with pytest.raises(MeasureError, match="still outside"):
        waves.settled(time, wave, 1.5, 2.0)


def test_device_stress_lists_every_device():
    parts = waves.devices(NETLIST, "dut")[1]
    names = {"IN": "in", "OUT": "out", "VIN": "vin", "VSS": "0"}
    data = {"v(in)": numpy.array([0.0, 1.2]), "v(out)": numpy.array([1.0, 0.2]), "v(vin)": numpy.array([3.3, 3.3])}
    found = {device.name: (gate_source, gate_drain) for device, gate_source, gate_drain in
             waves.device_stress(parts, data, names)}
    assert found["0"] == pytest.approx((1.2, 1.0))
    assert found["1"] == pytest.approx((3.3, 1.0))


@pytest.mark.parametrize("rise, fall", [(0.3 * NS, 0.6 * NS), (0.6 * NS, 0.3 * NS)])
def test_transition_takes_the_slower_edge(rise, fall):
    time = numpy.linspace(0, 60 * NS, 60001)
    wave = numpy.full_like(time, 1.5)
    for start in (10 * NS, 30 * NS):
        up = (time >= start) & (time < start + rise / 0.6)
        wave[up] = 1.5 + 1.5 * (time[up] - start) / (rise / 0.6)
        wave[(time >= start + rise / 0.6) & (time < start + 10 * NS)] = 3.0
        down = (time >= start + 10 * NS) & (time < start + 10 * NS + fall / 0.6)
        wave[down] = 3.0 - 1.5 * (time[down] - start - 10 * NS) / (fall / 0.6)
    assert waves.transition(time, wave, 1.5, 3.0, 5 * NS, 55 * NS) == pytest.approx(max(rise, fall), rel=1e-3)


def test_transition_needs_edges():
    time = numpy.linspace(0, 60 * NS, 601)
    with pytest.raises(MeasureError, match="fewer than two"):
        waves.transition(time, numpy.full_like(time, 3.0), 1.5, 3.0, 5 * NS, 55 * NS)
