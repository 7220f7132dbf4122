"""Loop gain of an error-amplifier loop, broken at the amplifier's output by a series ac source."""

import argparse
import cmath
import math
import sys
from pathlib import Path

from . import runs

LOOP_DECK = runs.ROOT / "benches" / "loop.sp"
AMPLIFIER = "xamp"
VH_WINDOW = (0.5, 0.7)


class LoopError(Exception):
    """The netlist cannot be broken, or the loop gain has no unity crossing."""


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(text, cell, instance=AMPLIFIER, node="loopbreak", load="loopload"):
    """The netlist with the amplifier's OUT pin in cell moved to node, and a 0 V ac probe from node to load.

    load joins the net that the amplifier drove through a plain 0 V source, so that both sides of the
    probe have names inside cell even where that net is a port. Returns the new text and that net.
    """
    lines = _logical_lines(text)
    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [port.lower() for port in fields[2:] if "=" not in port]
    inside, found, result = False, [], []
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = fields[1].lower() == cell.lower()
        elif head.startswith(".ends"):
            inside = False
        elif inside and head == instance.lower():
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1].lower()
            if model not in ports or "out" not in ports[model]:
                raise LoopError(f"{instance} in {cell} is an instance of {model}, which has no OUT port")
            position = 1 + ports[model].index("out")
            driven = fields[position]
            fields[position] = node
            line = " ".join(fields)
            found.append(driven)
            result.append(line)
            result.append(f"vloopbreak {load} {node} dc 0 ac 1")
            result.append(f"vloopload {driven} {load} dc 0")
            continue
        result.append(line)
    if len(found) != 1:
        raise LoopError(f"{len(found)} instances named {instance} in subcircuit {cell}; exactly one is needed")
    return "\n".join(result) + "\n", found[0]


def read_ac(path):
    """Frequencies and complex values of the first vector in a wrdata file of real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no loop-gain file; the simulation wrote none")
    frequencies, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            frequency, real, _, imaginary = (float(field) for field in fields[:4])
        except ValueError:
            raise LoopError(f"{path}:{number}: not a frequency with real and imaginary parts: {line[:60]!r}") from None
        if len(fields) < 4:
            raise LoopError(f"{path}:{number}: not a frequency with real and imaginary parts: {line[:60]!r}")
        frequencies.append(frequency)
        values.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    return frequencies, values


def phase_margin(frequencies, gains):
    """Phase margin in degrees and unity-gain frequency of a loop gain that is positive at low frequency."""
    if abs(gains[0]) <= 1:
        raise LoopError(f"loop gain {abs(gains[0]):.3g} at {frequencies[0]:g} Hz is not above unity")
    if gains[0].real <= 0:
        raise LoopError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    phases, unwrapped = [cmath.phase(gain) for gain in gains], []
    for phase in phases:
        if unwrapped:
            phase += 2 * math.pi * round((unwrapped[-1] - phase) / (2 * math.pi))
        unwrapped.append(phase)
    for index in range(1, len(gains)):
        before, after = abs(gains[index - 1]), abs(gains[index])
        if before > 1 >= after:
            share = math.log(before) / (math.log(before) - math.log(after))
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            unity = math.exp(low + share * (high - low))
            phase = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return 180 + math.degrees(phase), unity
    raise LoopError(f"loop gain stays above unity up to {frequencies[-1]:g} Hz")


def last_point(path):
    """Node voltages at the last time point of an ascii raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:") + 1
        values = lines.index("Values:")
    except ValueError:
        raise LoopError(f"{path}: not an ascii raw file") from None
    names = [line.split()[1] for line in lines[start:values]]
    blocks = []
    for line in lines[values + 1:]:
        fields = line.split()
        if len(fields) == 2:
            blocks.append([float(fields[1])])
        elif len(fields) == 1 and blocks:
            blocks[-1].append(float(fields[0]))
    if not blocks or len(blocks[-1]) != len(names):
        raise LoopError(f"{path}: the last time point is incomplete")
    return {name[2:-1]: value for name, value in zip(names, blocks[-1])
            if name.startswith("v(") and "#" not in name}


def supplies(ramp):
    if ramp:
        return ["vsupply supply 0 pwl(0 0 10u {vdd})", "vdigital vddd 0 pwl(0 0 10u {vddd})"]
    return ["vsupply supply 0 {vdd}", "vdigital vddd 0 {vddd}"]


def with_lines(text, lines):
    body = text.splitlines()
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    return "\n".join(body[:end] + lines + body[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of one error-amplifier loop of the sensor core")
    parser.add_argument("cell", help="subcircuit that holds the amplifier instance xamp")
    parser.add_argument("path", help="instance path of that subcircuit in the loop deck, such as xdut.xptat")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = runs.signoff_paths()
        text, driven = break_loop(netlist.read_text(), options.cell)
        work = folder / "loop"
        work.mkdir(parents=True, exist_ok=True)
        (work / "cells.spice").write_text(text)
        template = runs.deck(LOOP_DECK, header, work / "cells.spice")

        # settle from power-up, because the core's plain operating point does not converge
        settle = supplies(True) + [".control", "set filetype=ascii", "tran 0.5u 150u", "write settle.raw", ".endc"]
        settled = runs.ngspice_retried(work / "settle", with_lines(template, settle))
        guesses = last_point(settled / "settle.raw")
        if not VH_WINDOW[0] < guesses.get("vh", 0.0) < VH_WINDOW[1]:
            raise LoopError(f"vh is {guesses.get('vh', 0.0):.4g} V after settling, outside {VH_WINDOW[0]:g} to {VH_WINDOW[1]:g} V")
        nodeset = [f".nodeset v({node})={value:.9g}" for node, value in guesses.items() if node not in ("supply", "vddd")]

        control = [".control", "op", "ac dec 40 1 1e9",
                   f"let loopgain = -v({options.path}.loopbreak) / v({options.path}.loopload)",
                   "wrdata loop.txt real(loopgain) imag(loopgain)", ".endc"]
        runs.ngspice(work / "ac", with_lines(template, supplies(False) + nodeset + control))
        margin, unity = phase_margin(*read_ac(work / "ac" / "loop.txt"))
    except (runs.SimulationError, LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"# {options.cell} loop broken at {AMPLIFIER} OUT ({driven}); unity gain at {unity:.4g} Hz")
    print(f"pm_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
