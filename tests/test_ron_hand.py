import pytest

from carpetcap import measure, tech

# Hand model: Idsat = W Cox vsat Vov^2 / (Vov + Esat L), fitted to the process specification's Idsat at VGS = VDS = 3.3 V
# and Vt, with the hv gate oxide of its section 2.16 and textbook vsat, then taken to deep triode at the on-state gate drive.
EPSILON_OX = 3.9 * 8.854e-12

DEVICES = {
    # switch: model, W um, L um, VGS on, spec Idsat A/um, spec Vt, Tox m, vsat m/s
    "S4": ("sg13_hv_nmos", 30, 0.45, 1.65, 560e-6, 0.70, 7.5e-9, 1.0e5),  # IDSNHV045, VTNHV10x045, TGOX1PW
    "S1": ("sg13_hv_pmos", 60, 0.40, 1.65, 240e-6, 0.65, 7.3e-9, 0.8e5),  # IDSPHV04, VTPHV10x04, TGOX1NW
}
DROP = 0.05

# The model leaves out the higher mobility at the lower gate field of the on-state (simulated R lower)
# and the source and drain series resistance (simulated R higher), each worth up to about 30 %.
BAND = (0.6, 1.4)

DECK = """\
* {name} on-resistance at tt, {drop} V across the channel
.lib "{models}/cornerMOShv.lib" mos_tt
.temp 27
Vgate gate 0 {gate}
Vdrain drain 0 {drain}
Vsource source 0 {source}
Xdut drain gate source source {model} w={width}u l={length}u ng=1
.control
set num_threads=1
op
let ohm = (v(drain) - v(source)) / i(vsource)
print ohm
.endc
.end
"""


def hand_ohm(width, on_overdrive, idsat_per_um, threshold, tox, vsat):
    cox = EPSILON_OX / tox
    overdrive = 3.3 - threshold
    square_law = overdrive ** 2 / (2 * idsat_per_um * width * on_overdrive)
    saturation = overdrive / (2 * vsat * cox * width * 1e-6 * on_overdrive)
    return square_law - saturation


def in_band(ratio):
    return BAND[0] <= ratio <= BAND[1]


def simulated_ohm(tmp_path, name):
    model, width, length, gate_on, *_ = DEVICES[name]
    if model.endswith("pmos"):
        terminals = dict(source=3.3, drain=3.3 - DROP, gate=3.3 - gate_on)
    else:
        terminals = dict(source=0, drain=DROP, gate=gate_on)
    deck = tmp_path / f"ron_{name}.sp"
    deck.write_text(DECK.format(name=name, drop=DROP, models=tech.kit_root() / "libs.tech" / "ngspice" / "models",
                                model=model, width=width, length=length, **terminals))
    return measure.figure(measure.run_ngspice(deck, tmp_path / f"ron_{name}.log"), "ohm")


def test_hand_value_of_s4():
    _, width, _, gate_on, idsat, threshold, tox, vsat = DEVICES["S4"]
    assert hand_ohm(width, gate_on - threshold, idsat, threshold, tox, vsat) == pytest.approx(112.7, abs=0.5)


@pytest.mark.parametrize("ratio, inside", [(0.59, False), (0.61, True), (1.39, True), (1.41, False), (0.5, False), (2.0, False)])
def test_band_catches_a_factor_of_two(ratio, inside):
    assert in_band(ratio) == inside


@pytest.mark.parametrize("name", DEVICES)
def test_simulated_against_hand(tmp_path, name):
    _, width, _, gate_on, idsat, threshold, tox, vsat = DEVICES[name]
    expected = hand_ohm(width, gate_on - threshold, idsat, threshold, tox, vsat)
    ratio = simulated_ohm(tmp_path, name) / expected
    assert in_band(ratio), f"{name}: simulated / hand = {ratio:.3f}, outside {BAND}"
