"""Saturation and gate-oxide margins of the sensor's MOS in steady state, with the devices found by their nets."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import loop, netlist, runs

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

# a sample counts while the device carries this share of its largest current, so a steered cascode is
# judged in its own half period and not while it turns off; a device that enters triode still shows a
# negative margin before its current falls this far
ON_SHARE = 0.9

NO_BIAS = "gate on no bias net"

# a stage whose inputs move further than this is a comparator, judged where its inputs cross
SWING_VOLTS = 10e-3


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
        return self.values[f"v({net})"]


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


def window_margin(waveforms, transistor, start):
    """Smallest vds - vdss over the window while the device carries current, or None for an idle device.

    PSP gives vds and vdss in the device's own polarity and orientation, so the difference is the
    margin for both types and for swapped ends.
    """
    vds, vdss, ids = quantities(waveforms, transistor)
    largest = max((abs(current) for time, current in zip(waveforms.times, ids) if time >= start), default=0.0)
    if largest < IDLE_AMPS:
        return None
    worst = None
    for time, drain, saturation, current in zip(waveforms.times, vds, vdss, ids):
        if time >= start and abs(current) >= ON_SHARE * largest and (worst is None or drain - saturation < worst.volts):
            worst = Margin(drain - saturation, transistor, time)
    return worst


def crossings(times, difference, start):
    """Times after start where difference changes sign, interpolated."""
    found = []
    for index in range(1, len(times)):
        if times[index - 1] < start:
            continue
        before, after = difference[index - 1], difference[index]
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((index - 1, share, times[index - 1] + share * (times[index] - times[index - 1])))
    return found


def crossing_margin(waveforms, transistor, inputs, start):
    """Smallest vds - vdss at the crossings of a comparator's inputs while the device carries current."""
    vds, vdss, ids = quantities(waveforms, transistor)
    plus, minus = (waveforms.voltage(net) for net in inputs)
    difference = [first - second for first, second in zip(plus, minus)]
    found = crossings(waveforms.times, difference, start)
    if not found:
        raise HeadroomError(f"the inputs {inputs[0]} and {inputs[1]} of the stage of {transistor.path} never cross after {start * 1e6:g} us")
    worst = None
    for index, share, time in found:
        at = lambda values: values[index] + share * (values[index + 1] - values[index])
        if abs(at(ids)) >= IDLE_AMPS and (worst is None or at(vds) - at(vdss) < worst.volts):
            worst = Margin(at(vds) - at(vdss), transistor, time, f"at the crossing of {inputs[0]} and {inputs[1]}")
    return worst


def margins(held, waveforms, start, rails=RAILS):
    """The margin of every held MOS that carries current; comparator stages are judged at their input crossings."""
    judged_at = {}
    for inputs, members, others in stages(held, rails):
        plus, minus = (waveforms.voltage(net) for net in inputs)
        difference = [first - second for first, second, time in zip(plus, minus, waveforms.times) if time >= start]
        if difference and max(difference) - min(difference) > SWING_VOLTS:
            for transistor in members + others:
                judged_at[transistor.path] = inputs
    found = []
    for transistor in held:
        if transistor.path in judged_at:
            margin = crossing_margin(waveforms, transistor, judged_at[transistor.path], start)
        else:
            margin = window_margin(waveforms, transistor, start)
        if margin is None:
            transistor.reason = f"idle, under {IDLE_AMPS * 1e9:g} nA"
        else:
            found.append(margin)
    return found


def worst_margin(found):
    if not found:
        raise HeadroomError("no held MOS carries current, so there is no saturation margin")
    return min(found, key=lambda margin: (margin.volts, margin.transistor.path))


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
        found = sorted(margins(held, waveforms, start), key=lambda margin: (margin.volts, margin.transistor.path))
        worst = worst_margin(found)
        stress = largest_stress(mos, waveforms, start)
    except (runs.SimulationError, netlist.NetlistError, HeadroomError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    print(f"# saturation margin from {start * 1e6:.3g} us, {len(found)} MOS held, worst first")
    for cell, shorted in sorted(dropped.items()):
        print(f"# {len(shorted)} shorted devices of {cell} left out")
    for margin in found:
        note = f", {margin.note}" if margin.note else ""
        print(f"# {margin.volts * 1e3:9.1f} mV  {describe(margin.transistor)} at {margin.time * 1e6:.2f} us{note}")
    for transistor in mos:
        if transistor.reason and transistor.reason != "outside the held cells":
            print(f"# left out {describe(transistor).split(' (')[0]}: {transistor.reason}")
    print(f"# worst saturation margin {worst.volts * 1e3:.1f} mV on {describe(worst.transistor)}")
    print(f"# largest gate voltage {stress.volts:.3f} V, gate to {stress.terminal} of {describe(stress.transistor).split(' (')[0]} "
          f"at {stress.time * 1e6:.2f} us")
    print(f"sat_margin_mv = {worst.volts * 1e3:.2f}")
    print(f"oxide_v = {stress.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
