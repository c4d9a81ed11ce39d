"""Comparison 2 of the charge bookkeeping: R_out of one 2:1 unit with the signed-off switches and ideal gate drive,
simulated over a frequency sweep that reaches well into both limits, against R_SSL and R_FSL."""

from pathlib import Path

import pytest

from carpetcap import measure, tech, waves
from carpetcap.analysis import series_parallel_2to1

ROOT = Path(__file__).resolve().parents[1]
MODELS = tech.kit_root() / "libs.tech" / "ngspice" / "models"

VIN = 3.3
C = 22.3e-12
# on-resistance at tt, split-rail gate drive, 50 mV across the channel (doc/switch_ron.md, commit 5ed3c38)
OHMS = (146.7, 119.8, 146.7, 133.7)
# VOUT held this far under VIN/2; the output current over it gives R_out
DROP = 0.05
TOLERANCE = 0.30
PERIODS, AVERAGED = 40, 10

DECK = """\
* one 2:1 unit at {freq:g} Hz, ideal gate drive
.lib "{models}/cornerMOShv.lib" mos_tt
.temp 27
{switches}
xtop vin top vout g1 g2 vin 0 cc_switch_top
xbot vout bot 0 g3 g4 cc_switch_bottom
cfly top bot {cap:g}
vvin vin 0 {vin:g}
vvout vout 0 {vout:g}
* phase 1 (S1, S3 closed) in the first half of the period, phase 2 (S2, S4) in the second, with dead time
vg1 g1 0 pulse({vin:g} {mid:g} {dead:g} {edge:g} {edge:g} {on:g} {period:g})
vg3 g3 0 pulse({mid:g} 0 {dead:g} {edge:g} {edge:g} {on:g} {period:g})
vg2 g2 0 pulse({mid:g} {vin:g} {half_dead:g} {edge:g} {edge:g} {on:g} {period:g})
vg4 g4 0 pulse(0 {mid:g} {half_dead:g} {edge:g} {edge:g} {on:g} {period:g})
.ic v(top)={top:g} v(bot)={bot:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step:g} {stop:g} 0 {step:g} uic
wrdata rout.txt i(vvout)
.endc
.end
"""


def simulated_rout(tmp_path, freq):
    period = 1 / freq
    dead, edge = 0.01 * period, 0.002 * period
    on = period / 2 - dead - 2 * edge
    mid = VIN / 2
    switches = "\n".join((ROOT / "views" / f"{cell}.spice").read_text() for cell in ("cc_switch_top", "cc_switch_bottom"))
    deck = tmp_path / "rout.sp"
    deck.write_text(DECK.format(freq=freq, models=MODELS, switches=switches, cap=C, vin=VIN, vout=mid - DROP, mid=mid,
                                dead=dead, half_dead=period / 2 + dead, edge=edge, on=on, period=period,
                                top=VIN, bot=mid, step=period / 400, stop=PERIODS * period))
    measure.run_ngspice(deck, tmp_path / "rout.log")
    data = waves.read(tmp_path / "rout.txt")
    end = float(data["time"][-1])
    # the source's current is positive into its plus terminal, so charge into VOUT from the unit counts positive
    delivered = waves.charge(data["time"], data["i(vvout)"], end - AVERAGED * period, end) / (AVERAGED * period)
    return DROP / delivered


def predicted_rout(freq):
    return series_parallel_2to1(C, OHMS).r_out(freq)


def within(simulated, predicted):
    return abs(simulated / predicted - 1) <= TOLERANCE


@pytest.mark.parametrize("ratio, inside", [(1.29, True), (1.31, False), (0.71, True), (0.69, False), (2.0, False),
                                           (0.5, False)])
def test_tolerance_catches_a_factor_of_two(ratio, inside):
    assert within(ratio * 100.0, 100.0) == inside


def test_the_sweep_reaches_well_into_both_limits():
    unit = series_parallel_2to1(C, OHMS)
    assert unit.r_ssl(FREQUENCIES[0]) > 5 * unit.r_fsl()
    assert unit.r_fsl() > 5 * unit.r_ssl(FREQUENCIES[-1])


FREQUENCIES = (1e6, 8e6, 40e6, 150e6, 600e6)


@pytest.mark.parametrize("freq", FREQUENCIES)
def test_rout_against_ngspice(tmp_path, freq):
    simulated, predicted = simulated_rout(tmp_path, freq), predicted_rout(freq)
    assert within(simulated, predicted), f"{freq:g} Hz: simulated {simulated:.1f} ohm, predicted {predicted:.1f} ohm"


# Gate charge of single devices at their terminal voltages, against a hand figure: the channel's charge above
# threshold (oxide of the process specification) and both overlaps over the whole swing

from carpetcap.analysis import gate_charge  # noqa: E402
from carpetcap.energy import MILLER, gate_farad_per_um2  # noqa: E402

# switch: model, size, off, on, drain, source, body, threshold of the process specification (V)
GATES = {
    "S4": ("sg13_hv_nmos", (20.0, 0.45, 8), 0.0, 1.65, 0.0, 0.0, 0.0, 0.70),
    "S1": ("sg13_hv_pmos", (60.0, 0.4, 12), 3.3, 1.65, 3.3, 3.3, 3.3, 0.65),
}


def hand_gate_charge(model, size, off, on, threshold):
    width, length, _ = size
    channel = gate_farad_per_um2(model) * width * length * max(0.0, abs(on - off) - threshold)
    overlap = 2 * MILLER[model] * width * 1e-15 * abs(on - off)
    return channel + overlap


@pytest.mark.parametrize("switch", GATES)
def test_gate_charge_against_hand(tmp_path, switch):
    model, size, off, on, drain, source, body, threshold = GATES[switch]
    simulated = abs(gate_charge(tmp_path, model, size, off, on, drain, source, body))
    assert 0.6 <= simulated / hand_gate_charge(model, size, off, on, threshold) <= 1.4
