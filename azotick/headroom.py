"""Saturation and gate-oxide margins of the sensor's MOS in steady state, with the devices found by their nets."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import loop, netlist, runs
from .waveform import at

HEADROOM_DECK = runs.ROOT / "benches" / "headroom.sp"
TOP = "xdut"
RAILS = frozenset({"0", "vdd", "vddd"})
HELD_CELLS = {"core", "relaxosc"}
CHUNK = 40

# a run of 4.82 periods of the slowest corner, which starts above VH; its first 30 %, the first period, is discarded
RUN_PERIODS = 4.82
WINDOW_START = 0.3

# a device that never carries this much is idle (start-up devices and keepers that are off)
IDLE_AMPS = 1e-9

# a device is on in a half period of the ramp where its current halfway through carries this share of the
# largest such current, so a steered cascode is judged in its own half periods; there a sample counts while
# the device carries this share of that current, so it is not judged while its switch turns it off, and a
# device that enters triode still shows a negative margin before its current falls this far
ON_SHARE = 0.9

NO_BIAS = "gate on no bias net"

# a stage whose inputs move further than this is a comparator, judged where its inputs cross
SWING_VOLTS = 10e-3

# the figures, and the rows of signoff/azotick.toml and its locked limits that judge them
AMPLIFIERS = "sat_margin_mv"
RECOVERY = "recovery_margin_mv"
SOURCES = "source_margin_mv"
FIGURES = {
    AMPLIFIERS: ("rows saturation, saturation_slow_cold_3v6 and saturation_fast_hot",
                 "the amplifier transistors: each error amplifier over whole half periods of the ramp, "
                 "each comparator's pair, tail and mirror at the crossing it decides"),
    RECOVERY: ("row saturation_recovery", "each comparator's pair, tail and mirror at its other crossing, "
               "while it recovers from overdrive"),
    SOURCES: ("row saturation_sources", "every other current source, sink, mirror, cascode and diode, "
              "from one turning point of the ramp to the next while it is on"),
}


class HeadroomError(Exception):
    """The netlist gives no devices to judge, or the run gave no usable waveforms."""


@dataclass
class Transistor:
    device: netlist.Device
    polarity: str
    reason: str = ""
    role: str = ""
    drain: str = ""
    source: str = ""
    schematic: tuple = ()

    @property
    def path(self):
        return self.device.path

    @property
    def gate(self):
        return self.device.nodes[1]

    @property
    def bulk(self):
        return self.device.nodes[3]

    @property
    def diffusions(self):
        return (self.device.nodes[0], self.device.nodes[2])


@dataclass
class Margin:
    volts: float
    transistor: Transistor
    time: float
    note: str = ""
    figure: str = ""


@dataclass(frozen=True)
class Half:
    """The ramp from one turning point to the next: a discharge starts at a maximum, a charge at a minimum."""

    start: float
    stop: float
    kind: str


@dataclass
class Stage:
    """A differential stage: plus is the input on its mirror diode's side, which lifts the output as it rises."""

    plus: str
    minus: str
    output: str
    devices: list


@dataclass
class Stress:
    volts: float
    transistor: Transistor
    terminal: str
    time: float


@dataclass
class Waveforms:
    times: list
    values: dict = field(default_factory=dict)

    def voltage(self, net):
        if net == "0":
            return [0.0] * len(self.times)
        try:
            return self.values[f"v({net})"]
        except KeyError:
            raise HeadroomError(f"the run gave no vector v({net})") from None


def transistors(devices):
    found = []
    for device in devices:
        if not device.is_mos:
            continue
        polarity = "pmos" if "pmos" in device.model else "nmos"
        found.append(Transistor(device, polarity))
    return found


def logic_nets(mos, rails=RAILS):
    """Outputs of CMOS gates: nets on a diffusion of an NMOS and of a PMOS that share a gate net."""
    sides = {}
    for transistor in mos:
        for net in transistor.diffusions:
            sides.setdefault((net, transistor.gate), set()).add(transistor.polarity)
    return {net for (net, _), polarities in sides.items() if len(polarities) == 2 and net not in rails}


def bias_nets(mos, rails=RAILS):
    """Nets that set currents: the gate of a diode-connected MOS, and an amplifier output.

    An amplifier output is a net on the drains of an NMOS and a PMOS with different gates, one of
    them on a diode's net, as in a gain stage with a current-source load.
    """
    diodes = {transistor.gate for transistor in mos if transistor.gate in transistor.diffusions} - rails
    sides = {}
    for transistor in mos:
        for net in transistor.diffusions:
            sides.setdefault(net, []).append(transistor)
    outputs = set()
    for net, members in sides.items():
        nmos = [member for member in members if member.polarity == "nmos" and member.gate != net]
        pmos = [member for member in members if member.polarity == "pmos" and member.gate != net]
        if any(first.gate != second.gate and diodes & {first.gate, second.gate} for first in nmos for second in pmos):
            outputs.add(net)
    return diodes | (outputs - rails)


def series_stacks(mos, devices, rails=RAILS):
    """Chains of MOS of one type and one gate, joined by nets that nothing else touches, listed from the rail end.

    Capacitors do not count, since an extraction adds wiring capacitance to every joint. A chain with no
    end on a rail is not returned.
    """
    touches = {}
    for device in devices:
        if device.is_capacitor:
            continue
        for net in device.nodes:
            touches[net] = touches.get(net, 0) + 1
    joined = {}
    for transistor in mos:
        for net in set(transistor.diffusions):
            joined.setdefault(net, []).append(transistor)
    links = {}
    for net, pair in joined.items():
        if net in rails or len(pair) != 2 or touches.get(net, 0) != 2:
            continue
        first, second = pair
        if first.polarity == second.polarity and first.gate == second.gate:
            links.setdefault(first.path, {})[net] = second
            links.setdefault(second.path, {})[net] = first
    stacks, placed = [], set()
    for transistor in mos:
        if transistor.path in placed or len(links.get(transistor.path, {})) != 1:
            continue
        chain, net = [transistor], None
        while True:
            onward = [(joint, other) for joint, other in links[chain[-1].path].items() if joint != net]
            if not onward:
                break
            net, following = onward[0]
            chain.append(following)
        placed.update(member.path for member in chain)
        outer = lambda member: [net for net in member.diffusions if net not in links[member.path]]
        if set(outer(chain[-1])) & rails:
            chain.reverse()
        if set(outer(chain[0])) & rails:
            stacks.append(chain)
    return stacks


def classify(devices, rails=RAILS, cells=HELD_CELLS):
    """Every MOS of the devices, with the reason it is left out of the saturation check, if any.

    Switches and logic are left out: a MOS with its gate on a supply rail, a MOS with its gate or a
    diffusion on a logic net, and a MOS whose diffusion net gates nothing but such devices (the
    comparator gain stage and the ready detector). A MOS in parallel with a switch, or feeding a net
    that only a stage driving switches shares, is left out too, because it carries only leakage once the switch or
    gate has settled (the VDDD-off copy of the replica switch and the release limit of the hold). The lower parts of a series stack of one gate are
    left out, because only the whole long device needs saturation, and its top part stands for it.
    What remains counts where it is a diode or has its gate on a bias net (current sources, mirror
    outputs, cascodes and amplifier stages); the rest are start-up devices and switches, apart from
    differential pairs, which admit_pairs takes back once the run gives each MOS its source.
    """
    mos = transistors(devices)
    logic = logic_nets(mos, rails)
    for transistor in mos:
        if not cells & set(transistor.device.cells):
            transistor.reason = "outside the held cells"
        elif transistor.gate in rails:
            transistor.reason = "switch, gate on a rail"
        elif transistor.gate in logic or logic & set(transistor.diffusions):
            transistor.reason = "logic or switch"
    gated = {}
    for transistor in mos:
        gated.setdefault(transistor.gate, []).append(transistor)
    for net, loads in gated.items():
        if net in rails or not all(load.reason for load in loads):
            continue
        for transistor in mos:
            if not transistor.reason and net in transistor.diffusions:
                transistor.reason = "drives only switches"
    switched = [transistor for transistor in mos if transistor.reason]
    for transistor in mos:
        if transistor.reason:
            continue
        if any(set(other.diffusions) == set(transistor.diffusions) for other in switched):
            transistor.reason = "in parallel with a switch"
            continue
        # a source whose net feeds only a stage that drives switches limits that stage's current; a source
        # or cascode beside a steering switch carries the ramp current and is held
        for net in set(transistor.diffusions) - rails:
            others = [other for other in mos if other is not transistor and net in other.diffusions]
            if others and all(other.reason == "drives only switches" for other in others):
                transistor.reason = "current limit of a logic stage"
    for stack in series_stacks(mos, devices, rails):
        for transistor in stack[:-1]:
            if not transistor.reason:
                transistor.reason = f"lower part of the stack under {stack[-1].path}"
    bias = bias_nets(mos, rails)
    for transistor in mos:
        if not transistor.reason and transistor.gate not in bias and transistor.gate not in transistor.diffusions:
            transistor.reason = NO_BIAS
    return mos


def admit_pairs(mos, rails=RAILS):
    """Take the differential pairs back into the check; needs the sources from orient."""
    candidates = [transistor for transistor in mos if transistor.reason in ("", NO_BIAS)]
    for _, members, _ in stages(candidates, rails):
        for member in members:
            member.reason = ""


def orient(mos, waveforms, start):
    """Drain and source of each MOS from its voltages, since an extraction may swap them."""
    for transistor in mos:
        first, second = (mean(waveforms.voltage(net), waveforms.times, start) for net in transistor.diffusions)
        lower, upper = (transistor.diffusions if first <= second else transistor.diffusions[::-1])
        transistor.source, transistor.drain = (lower, upper) if transistor.polarity == "nmos" else (upper, lower)


def stages(held, rails=RAILS):
    """Differential stages: two MOS of one type on one source net with different gates, with their tail and loads."""
    by_source = {}
    for transistor in held:
        if transistor.source not in rails:
            by_source.setdefault((transistor.polarity, transistor.source), []).append(transistor)
    found = []
    for (_, source), members in by_source.items():
        gates = sorted({member.gate for member in members})
        if len(gates) != 2:
            continue
        drains = {member.drain for member in members}
        others = [transistor for transistor in held if transistor not in members
                  and (transistor.drain == source or transistor.drain in drains)]
        found.append((tuple(gates), members, others))
    return found


def roles(held, rails=RAILS):
    paired = {id(member) for _, members, _ in stages(held, rails) for member in members}
    for transistor in held:
        if transistor.gate in transistor.diffusions:
            transistor.role = "diode"
        elif id(transistor) in paired:
            transistor.role = "pair"
        elif transistor.source not in rails:
            transistor.role = "cascode"
        else:
            transistor.role = "common source"


def mean(values, times, start):
    kept = [value for value, time in zip(values, times) if time >= start]
    if not kept:
        raise HeadroomError(f"no samples after {start * 1e6:g} us")
    return sum(kept) / len(kept)


def quantities(waveforms, transistor):
    names = [transistor.device.probe(name) for name in ("vds", "vdss", "ids")]
    try:
        return [waveforms.values[name] for name in names]
    except KeyError as missing:
        raise HeadroomError(f"the run gave no vector {missing.args[0]}") from None


def sides(held, rails=RAILS):
    """Each differential stage as a Stage, with its second stage where one follows it.

    The mirror diode sits on one side of the pair; the other side's drain is the stage's output, which
    rises as the diode side's gate rises above the other gate, for a pair of either type. A second stage
    is a held MOS with its gate on that output and the held MOS of the other type on its drain.
    """
    diodes = {transistor.drain for transistor in held if transistor.gate in transistor.diffusions}
    found = []
    for inputs, members, others in stages(held, rails):
        mirrored = {member.gate for member in members if member.drain in diodes}
        if len(mirrored) != 1:
            names = ", ".join(sorted(member.path for member in members))
            raise HeadroomError(f"the stage of {names} has {len(mirrored)} sides on a mirror diode, not one")
        plus = mirrored.pop()
        minus = next(net for net in inputs if net != plus)
        outputs = {member.drain for member in members if member.gate == minus}
        if len(outputs) != 1:
            raise HeadroomError(f"the stage on {plus} and {minus} has {len(outputs)} output nets, not one")
        output = outputs.pop()
        second = [transistor for transistor in held if transistor.gate == output and transistor.drain not in rails]
        loads = [transistor for transistor in held for driver in second
                 if transistor.drain == driver.drain and transistor.polarity != driver.polarity]
        devices = members + others + [transistor for transistor in second + loads if transistor not in members + others]
        found.append(Stage(plus, minus, output, devices))
    return found


def difference(waveforms, stage):
    plus, minus = waveforms.voltage(stage.plus), waveforms.voltage(stage.minus)
    return [first - second for first, second in zip(plus, minus)]


def swings(waveforms, stage, start):
    kept = [value for value, time in zip(difference(waveforms, stage), waveforms.times) if time >= start]
    return bool(kept) and max(kept) - min(kept) > SWING_VOLTS


def turning_points(times, ramp, high, low, start):
    """The ramp's maxima above high and minima below low after start, as (time, +1 for a maximum or -1)."""
    found = []
    for threshold, sign in ((high, 1), (low, -1)):
        over = [sign * (value - level) for value, level in zip(ramp, threshold)]
        edges = [(index, direction) for index, _, time, direction in signed_crossings(times, over, start)]
        for (enter, inward), (leave, outward) in zip(edges, edges[1:]):
            if inward > 0 > outward:
                index = max(range(enter, leave + 2), key=lambda k: sign * ramp[k])
                found.append((times[index], sign))
    found.sort()
    if len(found) < 2:
        raise HeadroomError(f"the ramp has {len(found)} turning points after {start * 1e6:g} us; a half period needs two")
    for (_, first), (time, second) in zip(found, found[1:]):
        if first == second:
            raise HeadroomError(f"the ramp turns the same way twice in a row at {time * 1e6:.3f} us")
    return found


def halves(points):
    """Half periods of the ramp between successive turning points."""
    return [Half(start, stop, "discharge" if sign > 0 else "charge")
            for (start, sign), (stop, _) in zip(points, points[1:])]


def ramp_of(comparators, waveforms):
    """The net that the comparators share, and the higher and lower of their other inputs."""
    shared = set.intersection(*({stage.plus, stage.minus} for stage in comparators)) if comparators else set()
    if len(comparators) != 2 or len(shared) != 1:
        raise HeadroomError(f"{len(comparators)} comparators share {len(shared)} inputs; the ramp needs two sharing one")
    ramp = shared.pop()
    others = [stage.minus if stage.plus == ramp else stage.plus for stage in comparators]
    others.sort(key=lambda net: mean(waveforms.voltage(net), waveforms.times, waveforms.times[0]), reverse=True)
    return ramp, others[0], others[1]


def span_margin(waveforms, transistor, spans):
    """Smallest vds - vdss over the half periods in which the device is on, or None for an idle device.

    PSP gives vds and vdss in the device's own polarity and orientation, so the difference is the
    margin for both types and for swapped ends.
    """
    vds, vdss, ids = quantities(waveforms, transistor)
    times = waveforms.times
    first, last = min((half.start for half in spans), default=0.0), max((half.stop for half in spans), default=-1.0)
    inside = [abs(current) for time, current in zip(times, ids) if first <= time <= last]
    if max(inside, default=0.0) < IDLE_AMPS:
        return None
    middles = [abs(at(times, ids, (half.start + half.stop) / 2)) for half in spans]
    largest = max(middles)
    if largest < IDLE_AMPS:
        raise HeadroomError(f"{transistor.path} carries current only away from the middles of the half periods")
    worst = None
    for half, middle in zip(spans, middles):
        if middle < ON_SHARE * largest:
            continue
        for time, drain, saturation, current in zip(times, vds, vdss, ids):
            if (half.start <= time <= half.stop and abs(current) >= ON_SHARE * middle
                    and (worst is None or drain - saturation < worst.volts)):
                worst = Margin(drain - saturation, transistor, time,
                               f"in the {half.kind} from {half.start * 1e6:.3f} to {half.stop * 1e6:.3f} us")
    return worst


def signed_crossings(times, difference, start):
    """(index, share, time, +1 rising or -1 falling) where difference changes sign after start, interpolated."""
    found = []
    for index in range(1, len(times)):
        if times[index - 1] < start:
            continue
        before, after = difference[index - 1], difference[index]
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((index - 1, share, times[index - 1] + share * (times[index] - times[index - 1]),
                          1 if after > before else -1))
    return found


def crossing_margin(waveforms, transistor, stage, start, deciding):
    """Smallest vds - vdss at the stage's deciding crossings (plus rising through minus) or at its other ones."""
    vds, vdss, ids = quantities(waveforms, transistor)
    direction = 1 if deciding else -1
    found = [crossing for crossing in signed_crossings(waveforms.times, difference(waveforms, stage), start)
             if crossing[3] == direction]
    which = "deciding" if deciding else "recovery"
    if not found:
        raise HeadroomError(f"the inputs {stage.plus} and {stage.minus} of the stage of {transistor.path} "
                            f"have no {which} crossing after {start * 1e6:g} us")
    worst = None
    for index, share, time, _ in found:
        value = lambda values: values[index] + share * (values[index + 1] - values[index])
        if abs(value(ids)) >= IDLE_AMPS and (worst is None or value(vds) - value(vdss) < worst.volts):
            worst = Margin(value(vds) - value(vdss), transistor, time,
                           f"at the {which} crossing, {stage.plus} passing {'above' if deciding else 'below'} {stage.minus}")
    return worst


def check_decides(waveforms, stage, start):
    """The stage's output must stand higher after its deciding crossings than after its recovery crossings."""
    found = signed_crossings(waveforms.times, difference(waveforms, stage), start)
    output = waveforms.voltage(stage.output)
    after = {1: [], -1: []}
    for (_, _, time, direction), (_, _, following, _) in zip(found, found[1:]):
        after[direction].append(at(waveforms.times, output, (time + following) / 2))
    if not after[1] or not after[-1]:
        raise HeadroomError(f"the inputs {stage.plus} and {stage.minus} do not cross both ways with a half period between")
    if min(after[1]) <= max(after[-1]):
        raise HeadroomError(f"the output {stage.output} of the stage on {stage.plus} and {stage.minus} does not stand "
                            f"higher after {stage.plus} rises through {stage.minus} than after it falls")


def margins(held, waveforms, start, rails=RAILS):
    """The margin of every held MOS that carries current, for the figure that judges it.

    Comparators are the stages whose inputs swing, and the ramp is the input they share. The error
    amplifiers' devices and every other held device are judged over the half periods of the ramp.
    """
    stages_found = sides(held, rails)
    comparators = [stage for stage in stages_found if swings(waveforms, stage, start)]
    ramp, high, low = ramp_of(comparators, waveforms)
    spans = halves(turning_points(waveforms.times, waveforms.voltage(ramp), waveforms.voltage(high),
                                  waveforms.voltage(low), start))
    found, placed = [], set()
    for stage in comparators:
        check_decides(waveforms, stage, start)
        for transistor in stage.devices:
            placed.add(transistor.path)
            for figure, deciding in ((AMPLIFIERS, True), (RECOVERY, False)):
                margin = crossing_margin(waveforms, transistor, stage, start, deciding)
                if margin is not None:
                    margin.figure = figure
                    found.append(margin)
    amplifiers = {transistor.path for stage in stages_found if not any(stage is other for other in comparators)
                  for transistor in stage.devices}
    for transistor in held:
        if transistor.path in placed:
            continue
        margin = span_margin(waveforms, transistor, spans)
        if margin is None:
            transistor.reason = f"idle, under {IDLE_AMPS * 1e9:g} nA"
            continue
        margin.figure = AMPLIFIERS if transistor.path in amplifiers else SOURCES
        found.append(margin)
    for transistor in held:
        if transistor.path in placed and not any(margin.transistor is transistor for margin in found):
            transistor.reason = f"idle at both crossings, under {IDLE_AMPS * 1e9:g} nA"
    return found


def worst_margin(found, figure=None):
    kept = [margin for margin in found if figure is None or margin.figure == figure]
    if not kept:
        raise HeadroomError(f"no held MOS carries current for {figure or 'any figure'}, so there is no saturation margin")
    return min(kept, key=lambda margin: (margin.volts, margin.transistor.path))


def largest_stress(mos, waveforms, start):
    """The largest gate-to-drain, gate-to-source or gate-to-bulk voltage of any MOS over the window."""
    worst = None
    for transistor in mos:
        gate = waveforms.voltage(transistor.gate)
        for terminal, net in zip(("drain", "source", "bulk"), transistor.device.nodes[0:1] + transistor.device.nodes[2:4]):
            if net == transistor.gate:
                continue
            for time, first, second in zip(waveforms.times, gate, waveforms.voltage(net)):
                if time >= start and (worst is None or abs(first - second) > worst.volts):
                    worst = Stress(abs(first - second), transistor, terminal, time)
    if worst is None:
        raise HeadroomError("no MOS has a gate voltage to judge")
    return worst


def read_wrdata(path, names):
    """Waveforms from a wrdata file with one time column and a column for each name."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path}: no waveform file; the simulation wrote none")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not (fields[0][0].isdigit() or fields[0][0] in "+-."):
            continue
        try:
            numbers = [float(value) for value in fields]
        except ValueError:
            raise HeadroomError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(numbers) != len(names) + 1 or not all(math.isfinite(value) for value in numbers):
            raise HeadroomError(f"{path}:{number}: {len(numbers)} columns, not {len(names) + 1} finite numbers")
        if times and numbers[0] < times[-1]:
            raise HeadroomError(f"{path}:{number}: time runs backwards")
        times.append(numbers[0])
        for column, value in zip(columns, numbers[1:]):
            column.append(value)
    if len(times) < 2:
        raise HeadroomError(f"{path}: fewer than two samples")
    return times, dict(zip(names, columns))


def merge(parts):
    """One set of waveforms from the wrdata files of one run, which share their time points."""
    times, values = parts[0]
    for other, columns in parts[1:]:
        if other != times:
            raise HeadroomError("the waveform files of one run have different time points")
        values.update(columns)
    return Waveforms(times, values)


def vectors(mos, held):
    nets = sorted({net for transistor in mos for net in transistor.device.nodes if net != "0"} | {f"{TOP}.vh"})
    return [f"v({net})" for net in nets] + [transistor.device.probe(name) for transistor in held
                                            for name in ("vds", "vdss", "ids")]


def control(names):
    chunks = [names[index:index + CHUNK] for index in range(0, len(names), CHUNK)]
    lines = [".control", "set wr_singlescale"]
    lines += [f"save {' '.join(chunk)}" for chunk in chunks]
    lines.append("run")
    lines += [f"wrdata headroom{index}.txt {' '.join(chunk)}" for index, chunk in enumerate(chunks)]
    return lines + [".endc"], len(chunks)


def describe(transistor):
    named = transistor.schematic if transistor.path not in transistor.schematic else ()
    alias = f" = {' + '.join(named)}" if named else ""
    return (f"{transistor.path}{alias} ({transistor.polarity} {transistor.role}, d={transistor.drain} "
            f"g={transistor.gate} s={transistor.source})")


def simulate(folder, header, given, mos, held):
    temp, vddd = runs.corner_value("temp"), runs.corner_value("vddd")
    core = loop.settle(folder / "core", header, given)
    if not runs.VH_WINDOW[0] < core["vh"] < runs.VH_WINDOW[1]:
        raise HeadroomError(f"VH is {core['vh']:.4g} V at the core's operating point, outside "
                            f"{runs.VH_WINDOW[0]:g} to {runs.VH_WINDOW[1]:g} V")
    names = vectors(mos, held)
    lines, count = control(names)
    tstop = RUN_PERIODS * runs.slowest_period(temp)
    text = runs.deck(HEADROOM_DECK, header, given, runs.start_lines(core, vddd) + lines, tstop=tstop)
    passed = runs.ngspice_retried(folder / "run", text)
    chunks = [names[index:index + CHUNK] for index in range(0, len(names), CHUNK)]
    waveforms = merge([read_wrdata(passed / f"headroom{index}.txt", chunk) for index, chunk in enumerate(chunks)])
    return waveforms, WINDOW_START * tstop


def main(argv=None):
    argparse.ArgumentParser(description="saturation and gate-oxide margins of the sensor at the corner that signoff sets").parse_args(argv)
    try:
        header, given, folder = runs.signoff_paths()
        given, dropped = netlist.write_without_shorted(given, folder)
        top = netlist.instance(HEADROOM_DECK, TOP, runs.ROOT, deck=True)
        devices = netlist.flatten(netlist.deck_circuit(HEADROOM_DECK, given, runs.ROOT), top)
        mos = classify(devices)
        names = netlist.schematic_names(devices, top, loop.schematic())
        for transistor in mos:
            transistor.schematic = tuple(names[transistor.path])
        candidates = [transistor for transistor in mos if transistor.reason in ("", NO_BIAS)]
        if not candidates:
            raise HeadroomError(f"no MOS of {', '.join(sorted(HELD_CELLS))} is held to saturation")
        waveforms, start = simulate(folder, header, given, mos, candidates)
        vh = mean(waveforms.voltage(f"{TOP}.vh"), waveforms.times, start)
        if not runs.VH_WINDOW[0] < vh < runs.VH_WINDOW[1]:
            raise HeadroomError(f"VH averages {vh:.4g} V in the window, outside {runs.VH_WINDOW[0]:g} to {runs.VH_WINDOW[1]:g} V")
        orient(mos, waveforms, start)
        admit_pairs(mos)
        held = [transistor for transistor in mos if not transistor.reason]
        roles(held)
        found = margins(held, waveforms, start)
        worst = {figure: worst_margin(found, figure) for figure in FIGURES}
        stress = largest_stress(mos, waveforms, start)
    except (runs.SimulationError, netlist.NetlistError, HeadroomError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    print(f"# saturation margins from {start * 1e6:.3g} us, {len(held)} MOS held, by figure, worst first")
    for cell, shorted in sorted(dropped.items()):
        print(f"# {len(shorted)} shorted devices of {cell} left out")
    for figure, (rows, devices) in FIGURES.items():
        kept = sorted((margin for margin in found if margin.figure == figure),
                      key=lambda margin: (margin.volts, margin.transistor.path))
        print(f"# {figure}, {rows}: {devices}; {len(kept)} judgements")
        for margin in kept:
            print(f"# {margin.volts * 1e3:9.1f} mV  {describe(margin.transistor)} at {margin.time * 1e6:.3f} us, {margin.note}")
    for transistor in mos:
        if transistor.reason and transistor.reason != "outside the held cells":
            print(f"# left out {describe(transistor).split(' (')[0]}: {transistor.reason}")
    for figure, margin in worst.items():
        print(f"# worst {figure} {margin.volts * 1e3:.1f} mV on {describe(margin.transistor)} at {margin.time * 1e6:.3f} us, "
              f"{margin.note}")
    print(f"# largest gate voltage {stress.volts:.3f} V, gate to {stress.terminal} of {describe(stress.transistor).split(' (')[0]} "
          f"at {stress.time * 1e6:.2f} us")
    for figure, margin in worst.items():
        print(f"{figure} = {margin.volts * 1e3:.2f}")
    print(f"oxide_v = {stress.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
