"""Waveforms from ngspice's wrdata, and the figures our benches take from them."""

import dataclasses
import math
import re

import numpy

from .measure import MeasureError

DEVICE = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\b", re.I)


def read(path, scale="time"):
    """{vector name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"waveform: can't read {path}: {error.strerror}") from None
    names = lines[0].split() if lines else []
    if not names or names[0] != scale:
        raise MeasureError(f"waveform: {path} does not start with a header of vector names beginning with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"waveform: {path} line {number} holds something other than numbers") from None
        if len(values) != len(names):
            raise MeasureError(f"waveform: {path} line {number} has {len(values)} values for {len(names)} vectors")
        rows.append(values)
    if len(rows) < (2 if scale == "time" else 1):
        raise MeasureError(f"waveform: {path} holds too few points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"waveform: {path} holds a value that is not finite")
    if scale == "time":
        steps = numpy.diff(table[:, 0])
        if numpy.any(steps < 0):
            raise MeasureError(f"waveform: time in {path} goes backwards")
        # ngspice repeats a time point at some breakpoints; keep the last value written for it
        table = table[numpy.concatenate((steps > 0, [True]))]
        if len(table) < 2:
            raise MeasureError(f"waveform: {path} holds too few points")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def crossing(time, wave, level, rising, after=0.0):
    """First time after 'after' that the wave passes level in the given sense, interpolated."""
    above = wave >= level
    changes = numpy.nonzero(above[1:] != above[:-1])[0] + 1
    for index in changes:
        if time[index] <= after or above[index] != rising:
            continue
        low, high = wave[index - 1], wave[index]
        when = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
        if when > after:
            return float(when)
    raise MeasureError(f"waveform: no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")


def next_edge(time, wave, level, after):
    """(time, rising) of the first crossing of level after 'after' in either sense, or (inf, None)."""
    found = []
    for rising in (True, False):
        try:
            found.append((crossing(time, wave, level, rising, after), rising))
        except MeasureError:
            pass
    return min(found) if found else (math.inf, None)


def delays(time, driven, response, driven_level, response_level, start, end):
    """Rise and fall delays (s) of a non-inverting stage: the worst of each over every input edge in [start, end).

    An edge of the input whose response does not come before the next input edge fails, so a stage that stops
    switching can't pass on stale edges."""
    rise, fall = [], []
    edge, rising = next_edge(time, driven, driven_level, start)
    while edge < end:
        following, following_rising = next_edge(time, driven, driven_level, edge)
        answer = crossing(time, response, response_level, rising, edge)
        if answer > following:
            raise MeasureError(f"waveform: the output did not follow the input edge at {edge:.4g} s")
        (rise if rising else fall).append(answer - edge)
        edge, rising = following, following_rising
    if not rise or not fall:
        raise MeasureError("waveform: the window holds no rising or no falling input edge")
    return max(rise), max(fall)


def transition(time, wave, low, high, start, end):
    """Largest time (s) that the wave takes to pass from 20 % to 80 % of [low, high] or back, over edges in
    [start, end). A wave with no full edge in the window fails."""
    bottom, top = low + 0.2 * (high - low), low + 0.8 * (high - low)
    worst, when, edges = 0.0, start, 0
    while True:
        edge, rising = next_edge(time, wave, (low + high) / 2, when)
        if edge >= end:
            break
        first = bottom if rising else top
        last = top if rising else bottom
        entered = previous_crossing(time, wave, first, rising, edge)
        left = crossing(time, wave, last, rising, edge)
        worst = max(worst, left - entered)
        edges += 1
        when = edge
    if edges < 2:
        raise MeasureError("waveform: the window holds fewer than two full edges")
    return worst


def previous_crossing(time, wave, level, rising, before):
    """Last time before 'before' that the wave passes level in the given sense, interpolated."""
    above = wave >= level
    changes = numpy.nonzero(above[1:] != above[:-1])[0] + 1
    for index in changes[::-1]:
        if time[index - 1] >= before or above[index] != rising:
            continue
        low, high = wave[index - 1], wave[index]
        return float(time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1]))
    raise MeasureError(f"waveform: no {'rising' if rising else 'falling'} crossing of {level:.4g} before {before:.4g} s")


def gap(time, leaving, entering, level, after, before):
    """Time (s) from the last of the leaving waves falling through level to the first of the entering waves rising
    through it, both in (after, before); negative where they overlap. A wave that makes no such edge in the window
    fails."""
    falls = [crossing(time, wave, level, False, after) for wave in leaving]
    rises = [crossing(time, wave, level, True, after) for wave in entering]
    if not falls or not rises:
        raise MeasureError("waveform: a gap needs a leaving and an entering wave")
    late = max(falls + rises)
    if late >= before:
        raise MeasureError(f"waveform: an edge of the change after {after:.4g} s comes only at {late:.4g} s")
    return min(rises) - max(falls)


def first_change(time, waves, level, after):
    """First time after 'after' that any of the waves passes level in either sense, or inf."""
    return min(next_edge(time, wave, level, after)[0] for wave in waves)


def skew(rise, fall):
    return abs(rise - fall)


@dataclasses.dataclass
class MosDevice:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def thick(self):
        return "_hv_" in self.model


def subckt(netlist, cell):
    """The port list of one subcircuit of a netlist and the lines between its .subckt and .ends."""
    lines, ports, inside = [], None, False
    for line in netlist.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if ports is None:
        raise MeasureError(f"netlist: no subcircuit {cell}")
    return ports, lines


def devices(netlist, cell):
    """The MOS devices of one subcircuit of a netlist, and its port list."""
    ports, lines = subckt(netlist, cell)
    body = [MosDevice(*match.groups()) for line in lines if (match := DEVICE.match(line))]
    if not body:
        raise MeasureError(f"netlist: {cell} holds no MOS device")
    return ports, body


def node_names(ports, outer, instance, nets):
    """ngspice's name of each net of an instance: its outer net for a port, instance.net inside."""
    if len(ports) != len(outer):
        raise MeasureError(f"netlist: {len(outer)} nets for {len(ports)} ports")
    joined = dict(zip(ports, outer))
    return {net: joined.get(net, f"{instance}.{net}").lower() for net in nets}


def device_stress(parts, waves, names):
    """[(device, largest |VGS|, largest |VGD|)] over the run; names maps each net to its vector, '0' reads 0 V."""
    found = []
    for device in parts:
        def volts(net):
            vector = names[net]
            if vector == "0":
                return 0.0
            if f"v({vector})" in waves:
                return waves[f"v({vector})"]
            raise MeasureError(f"waveform: no vector for net {net} ({vector}) of {device.name}")
        gate = volts(device.gate)
        found.append((device, float(numpy.max(numpy.abs(gate - volts(device.source)))),
                       float(numpy.max(numpy.abs(gate - volts(device.drain))))))
    return found


def stress(parts, waves, names):
    """Largest |VGS| or |VGD| over the run, thick and thin devices apart: {True: (volts, device), False: ...}."""
    worst = {}
    for device, gate_source, gate_drain in device_stress(parts, waves, names):
        value = max(gate_source, gate_drain)
        if value > worst.get(device.thick, (-1.0, None))[0]:
            worst[device.thick] = (value, device.name)
    return worst


def charge(time, current, start, end):
    """Charge (C) through a current vector between two times, trapezoidal, with the end points interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"waveform: [{start:.4g}, {end:.4g}] s is outside the run")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.interp(points, time, current)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2)


def settled(time, wave, low, high, after=0.0):
    """First time after 'after' from which the wave stays inside [low, high] to the end of the run."""
    outside = (wave < low) | (wave > high)
    index = numpy.nonzero(outside & (time >= after))[0]
    if len(index) == 0:
        return max(after, time[0])
    if index[-1] == len(time) - 1:
        raise MeasureError(f"waveform: still outside [{low:.4g}, {high:.4g}] at the end of the run")
    return float(time[index[-1] + 1])


def aligned(time, *waves):
    """The time and the waves as float arrays of one length with every value finite; a number is a flat wave."""
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("waveform: a time vector needs two points or more")
    if not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("waveform: time is not finite and rising")
    found = []
    for wave in waves:
        wave = numpy.asarray(wave, dtype=float)
        if wave.ndim == 0:
            wave = numpy.full_like(time, wave)
        if wave.shape != time.shape:
            raise MeasureError(f"waveform: a wave of {wave.size} points against {len(time)} times")
        if not numpy.all(numpy.isfinite(wave)):
            raise MeasureError("waveform: a wave holds a value that is not finite")
        found.append(wave)
    return time, found


def level_edges(time, wave, level):
    """(times, rising) of every crossing of level by the wave, interpolated, as arrays."""
    above = wave >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0] + 1
    before, after = wave[index - 1], wave[index]
    times = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    return times, above[index]


def swing_edges(time, response, low, high):
    """(times, rising) of every crossing of half the swing from low to high, which may be numbers or waves."""
    time, (response, low, high) = aligned(time, response, low, high)
    if numpy.any(high <= low):
        raise MeasureError("waveform: the high rail is not above the low rail throughout")
    return level_edges(time, (response - low) / (high - low), 0.5)


def swing_crossings(time, response, low, high, start, end):
    """How many times the response crosses half its swing, in either sense, in [start, end)."""
    if not (math.isfinite(start) and math.isfinite(end)) or start >= end:
        raise MeasureError(f"waveform: [{start:.4g}, {end:.4g}) s is not a window")
    times, _ = swing_edges(time, response, low, high)
    return int(numpy.count_nonzero((times >= start) & (times < end)))


def edge_errors(time, driven, response, driven_level, low, high, start, end, within, need_input=True):
    """(missed, extra) edges of a non-inverting stage over the window [start, end).

    An input edge (a crossing of driven_level) in the window is missed unless the response crosses half its swing
    from low to high in the same sense within 'within' and before the next input edge. Only the first such crossing
    follows the edge, and every other crossing in the window is extra, wherever the input edge it answers lies. A
    window without an input edge fails unless need_input is false."""
    if not all(math.isfinite(value) for value in (driven_level, start, end, within)) or start >= end or within <= 0:
        raise MeasureError(f"waveform: [{start:.4g}, {end:.4g}) s within {within:.4g} s is not a window")
    time, (driven,) = aligned(time, driven)
    inputs, input_rising = level_edges(time, driven, driven_level)
    outputs, output_rising = swing_edges(time, response, low, high)
    judged = (inputs >= start) & (inputs < end)
    if need_input and not judged.any():
        raise MeasureError(f"waveform: no input edge in [{start:.4g}, {end:.4g}) s")

    followed = numpy.zeros(len(outputs), dtype=bool)
    missed = 0
    for number, (edge, rising) in enumerate(zip(inputs, input_rising)):
        following = inputs[number + 1] if number + 1 < len(inputs) else math.inf
        answers = numpy.nonzero((outputs > edge) & (outputs <= edge + within) & (outputs < following)
                                & (output_rising == rising))[0]
        if len(answers):
            followed[answers[0]] = True
        elif judged[number]:
            missed += 1
    inside = (outputs >= start) & (outputs < end)
    return missed, int(numpy.count_nonzero(inside & ~followed))
