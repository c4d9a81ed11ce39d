import numpy
import pytest

from carpetcap import bench
from carpetcap.measure import MeasureError

NETLIST = """\
.subckt cc_inv A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 Y M VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
"""

ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": ".",
               "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27"}


def test_setting_reads_the_corner():
    found = bench.setting(ENVIRONMENT)
    assert (found.vdd, found.vddl, found.temp) == (3.3, 1.2, 27.0)


@pytest.mark.parametrize("missing", ["SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER"])
def test_setting_needs_signoff(missing):
    with pytest.raises(MeasureError, match=missing):
        bench.setting({key: value for key, value in ENVIRONMENT.items() if key != missing})


def test_a_garbled_supply_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_VDDL"):
        bench.setting(dict(ENVIRONMENT, SIGNOFF_VDDL="1.2V")).vddl


def test_dut_names_every_net():
    dut = bench.Dut(NETLIST, "cc_inv", "xdut", {"A": "in", "Y": "out", "VDD": "vin", "VSS": "0"})
    assert dut.line() == "xdut in out vin 0 cc_inv"
    assert dut.vectors() == ["v(in)", "v(out)", "v(vin)", "v(xdut.m)"]


def test_dut_finds_an_inner_net_in_either_case():
    dut = bench.Dut(NETLIST, "cc_inv", "xdut", {"A": "in", "Y": "out", "VDD": "vin", "VSS": "0"})
    assert dut.node("Y") == "out" and dut.node("M") == "xdut.m"
    with pytest.raises(MeasureError, match="no net Q"):
        dut.node("Q")


def test_nodeset_hints_the_nets_the_cell_has():
    dut = bench.Dut(NETLIST, "cc_inv", "xdut", {"A": "in", "Y": "out", "VDD": "vin", "VSS": "0"})
    assert dut.nodeset({"M": 3.3, "K": 1.0, "Y": 0.5}) == ".nodeset v(xdut.m)=3.3 v(out)=0.5"


def test_nodeset_with_no_net_of_the_cell_fails():
    dut = bench.Dut(NETLIST, "cc_inv", "xdut", {"A": "in", "Y": "out", "VDD": "vin", "VSS": "0"})
    with pytest.raises(MeasureError, match="none of the hinted nets"):
        dut.nodeset({"K": 1.0})


def test_dut_needs_every_port():
    with pytest.raises(MeasureError, match="no net for port VDD"):
        bench.Dut(NETLIST, "cc_inv", "xdut", {"A": "in", "Y": "out", "VSS": "0"})


def test_write_stress(tmp_path):
    dut = bench.Dut(NETLIST, "cc_inv", "xdut", {"A": "in", "Y": "out", "VDD": "vin", "VSS": "0"})
    bench.write_stress(tmp_path / "s.csv", [("cc_inv", dut.parts[0], 1.25, 2.5)])
    assert (tmp_path / "s.csv").read_text() == "cell,device,model,vgs_v,vgd_v\ncc_inv,0,sg13_hv_nmos,1.2500,2.5000\n"


def test_square_starts_low_and_rises_at_half_a_period():
    assert bench.square(1.2, 20e-9, 0.1e-9) == "pulse(0 1.2 1e-08 1e-10 1e-10 9.9e-09 2e-08)"


def test_a_ramp_is_judged_from_its_level_and_fails_when_it_never_gets_there():
    import numpy
    supply = numpy.array([0.0, 0.5, 1.0, 2.0])
    assert list(bench.judged("ramp", supply)) == [False, False, True, True]
    with pytest.raises(MeasureError, match="never reached 1.0 V"):
        bench.judged("ramp", supply * 0.4)
    assert bench.floor("vbp") == "bvbp vbp 0 v = max(0, v(vin) - 3)"
    assert bench.vin_ramp(3.3) == "vvin vin 0 pwl(0 0 1e-05 3.3)"


# A latch's starting side, checked before a bench times a force or counts flips

SIDE_TIME = numpy.linspace(0, 10e-9, 101)


@pytest.mark.parametrize("level, starts_high", [(3.2, True), (1.7, False)])
def test_a_latch_on_the_side_it_was_set_to_passes(level, starts_high):
    bench.check_side(SIDE_TIME, numpy.full_like(SIDE_TIME, level), 5e-9, 1.65, 3.3, starts_high, "case")


@pytest.mark.parametrize("level, starts_high", [(3.2, False), (1.7, True), (2.46, True), (2.49, False)])
def test_a_latch_on_the_other_side_voids_the_run(level, starts_high):
    # the middle of the swing from 1.65 V to 3.3 V is 2.475 V
    with pytest.raises(MeasureError, match="not on the side"):
        bench.check_side(SIDE_TIME, numpy.full_like(SIDE_TIME, level), 5e-9, 1.65, 3.3, starts_high, "case")


def test_stepped_source_holds_each_level_until_the_next_change():
    assert bench.stepped(0.0, [(1e-9, 1.2), (3e-9, 0.0)], 0.1e-9) == "pwl(0 0 1e-09 0 1.1e-09 1.2 3e-09 1.2 3.1e-09 0)"
    assert bench.stepped(1.2, [], 0.1e-9) == "pwl(0 1.2)"
