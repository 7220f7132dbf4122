"""Whole-circuit simulations for the command benches, one ngspice process and folder a run."""

import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from .netlist import NetlistError, write_without_shorted
from .waveform import (PERIOD_TOLERANCE, STEP_NOISE, THREE_PERIODS, TWO_PERIODS, TooShort, Unsettled, WaveformError,
                       halfway_down, read_columns, settled_period, threshold_timing)

ROOT = Path(__file__).resolve().parent.parent
OSC_DECK = ROOT / "benches" / "osc.sp"
SETTLE_DECK = ROOT / "benches" / "settle.sp"
CORE_PORTS = ("vh", "vl", "ichg", "idis", "itailh", "itaill", "iloadh", "iloadl")

# the decks other than the settled oscillation runs (power, headroom, the model's supply blocks) start the
# capacitor this far above VH with the latch reset, so it discharges first
START_ABOVE_VH = 0.02
FAILURE = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|no such vector).*$")


class SimulationError(Exception):
    """A run failed, or gave no usable result."""


def signoff_paths():
    """The header, netlist and work folder that signoff hands a command bench."""
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SimulationError(f"${missing.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def bench_paths():
    """signoff_paths, with the netlist written again without its shorted devices.

    The layout's dummies have every terminal on one net, so they carry no current and hold no
    charge, but their 600 extra equations cost a quarter of every run (see netlist.without_shorted).
    """
    header, given, folder = signoff_paths()
    try:
        simulated, dropped = write_without_shorted(given, folder)
    except NetlistError as error:
        raise SimulationError(str(error)) from None
    names = [name for subcircuit in dropped.values() for name in subcircuit]
    print(f"# {len(names)} shorted devices left out of the simulated netlist {simulated}")
    return header, simulated, folder


def corner_value(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise SimulationError(f"$SIGNOFF_{name.upper()} is not set to a number") from None


INNER_CORE_NODE = re.compile(r"(xcore\.x\w+)\.(?=\w)")


def flat_core(netlist):
    """True where the netlist holds the extracted core, which has no ptat subcircuit under it."""
    return not re.search(r"(?im)^\.subckt\s+ptat\s", Path(netlist).read_text())


def core_names(text):
    """Probes of inner core nodes as the flat extracted core names them (xcore.xptat.top1 becomes xcore.xptat_top1)."""
    while INNER_CORE_NODE.search(text):
        text = INNER_CORE_NODE.sub(r"\1_", text)
    return text


def deck(template, header, netlist, extra=(), **parameters):
    """The template deck behind the corner's header and cells, with extra lines, temperature and parameters at its end.

    A later .param or .temp line overrides an earlier one, so the settings go last. Probes of inner core
    nodes are renamed when the netlist holds the flat extracted core.
    """
    text = Path(template).read_text()
    if Path(netlist).is_file() and flat_core(netlist):
        text = core_names(text)
    lines = text.splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    settings = [f".temp {parameters.pop('temp'):g}"] if "temp" in parameters else []
    settings += [f".param {name}={value:g}" for name, value in parameters.items()]
    body = [lines[0], f".include {header}", f".include {netlist}", *lines[1:end], *extra, *settings, *lines[end:]]
    return "\n".join(body) + "\n"


def operating_point(path):
    """Node voltages of an ascii raw file that holds one operating point."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no operating point; the simulation wrote none")
    lines = path.read_text().splitlines()
    try:
        start, values = lines.index("Variables:") + 1, lines.index("Values:")
        names = [line.split()[1] for line in lines[start:values]]
        numbers = [float(line.split()[-1]) for line in lines[values + 1:] if line.strip()]
    except (ValueError, IndexError):
        raise SimulationError(f"{path}: not an ascii raw file of one point") from None
    if len(numbers) != len(names):
        raise SimulationError(f"{path}: {len(names)} variables but {len(numbers)} values")
    return {name[2:-1]: value for name, value in zip(names, numbers) if name.startswith("v(") and "#" not in name}


def settle_core(folder, header, netlist, **parameters):
    """Operating point of the core alone under its loads, as a map of node voltages.

    The core reaches it through a pseudo-transient (optran), because gmin and source stepping fail on
    its self-biased loops. The whole circuit has no operating point of its own while the oscillator runs.
    """
    ngspice(folder, deck(SETTLE_DECK, header, netlist, **parameters))
    return operating_point(Path(folder) / "settle.raw")


def start_lines(core, vddd, midway=False, dummy_side=None):
    """.ic lines that start the whole circuit from the core's operating point.

    Core ports are nets of the top level, inner nodes sit under xdut.xcore, and the rppd thermal nodes
    (.dt) are left free. The latch starts reset, so the capacitor discharges first, from just above VH
    or, with midway, from halfway between the thresholds. dummy_side, when given, starts the floating
    node between the sink's dummy switch and its cascode where a running oscillator has it at that point.
    """
    lines = []
    for node, value in sorted(core.items()):
        if node in CORE_PORTS:
            lines.append(f".ic v(xdut.{node})={value:.9g}")
        elif node.startswith("xdut.") and not node.endswith(".dt"):
            lines.append(f".ic v(xdut.xcore.{node[5:]})={value:.9g}")
    missing = [port for port in CORE_PORTS if port not in core]
    if missing:
        raise SimulationError(f"the core's operating point lacks {', '.join(missing)}")
    start = (core["vh"] + core["vl"]) / 2 if midway else core["vh"] + START_ABOVE_VH
    lines.append(f".ic v(xdut.xosc.vc)={start:.6g}")
    lines.append(f".ic v(xdut.q)=0 v(xdut.xosc.qb)={vddd:g}")
    if dummy_side is not None:
        lines.append(f".ic v(xdut.xosc.dummy_side)={dummy_side:.6g}")
    return lines


VH_WINDOW = (0.5, 0.7)


def whole_circuit(folder, template, header, netlist, accept=None, start=None, **parameters):
    """Run a whole-circuit deck from the core's operating point; returns the folder of the run that passed.

    Parameters left out are the corner's, from the header. accept judges a fallback run (see ngspice_retried).
    """
    folder = Path(folder)
    vddd = parameters["vddd"] if "vddd" in parameters else corner_value("vddd")
    core = settle_core(folder / "core", header, netlist, **{name: value for name, value in parameters.items()
                                                              if name in ("temp", "vdd", "vddd")})
    if not VH_WINDOW[0] < core["vh"] < VH_WINDOW[1]:
        raise SimulationError(f"{folder / 'core'}: VH is {core['vh']:.4g} V at the core's operating point, "
                              f"outside {VH_WINDOW[0]:g} to {VH_WINDOW[1]:g} V")
    return ngspice_retried(folder, deck(template, header, netlist, start_lines(core, vddd, **(start or {})), **parameters), accept)


CONTROL = re.compile(r"(?im)^\.control[ \t]*$")
ONE_THREAD = "set num_threads=1"


def single_threaded(text):
    """The deck with one solver thread set at the head of each .control block.

    ngspice otherwise runs two OpenMP threads a run, while signoff already runs benches side by side.
    """
    if not CONTROL.search(text):
        raise SimulationError("the deck has no .control block, so its thread count cannot be set")
    return CONTROL.sub(lambda match: f"{match.group(0)}\n{ONE_THREAD}", text)


def ngspice(folder, text):
    """Run one deck in its own folder, with one solver thread, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = single_threaded(text)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise SimulationError(f"{folder / 'run.log'}: {reason}")
    return log


# solver settings tried in turn when the time step collapses; see doc/design_notes.rst
TRAN = re.compile(r"(?im)^(\.tran\s+\S+\s+(?:\{[^}\n]*\}|\S+))[ \t]*$")
def trapezoidal(text):
    if "\n.end\n" not in text:
        raise SimulationError("the trapezoidal fallback needs an .end line to put its option before")
    return text.replace("\n.end\n", "\n.options method=trap\n.end\n")


def step_limited(text):
    changed, count = TRAN.subn(r"\1 0 20n", text)
    if count != 1:
        raise SimulationError(f"the step fallback needs one .tran line of a step and a length, and the deck has {count}")
    return changed


# the step-limited run keeps gear integration and lands within 12 ppm of an uncollapsed run, where
# trapezoidal runs came out 46 to 50 ppm slow, so it goes first (design notes)
FALLBACKS = [("step", step_limited), ("trap", trapezoidal)]


def ngspice_retried(folder, text, accept=None):
    """Run a deck, and again under each fallback while the time step collapses.

    Returns the folder of the run that passed. The PTAT core's npn devices stall the step at
    some comparator edges under one set of tolerances and pass under another. A step-limited run
    lands within about 12 ppm of the run as written, a trapezoidal one within about 50 ppm. A fallback
    run that completes is handed to accept, when given, which raises Unsettled where its periods
    disagree, and the next fallback is then tried: one trapezoidal run gave a last period 0.68 % short
    where the step-limited run of the same deck settled (design notes). The run as written is judged
    by its caller alone.
    """
    attempts = [(Path(folder), lambda text: text)] + [(Path(folder) / name, change) for name, change in FALLBACKS]
    failure = None
    for number, (place, change) in enumerate(attempts):
        try:
            ngspice(place, change(text))
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            failure = error
            continue
        if number and accept is not None:
            try:
                accept(place)
            except Unsettled as error:
                failure = error
                continue
        return place
    raise failure


# the slowest corner's period at 300 K; periods scale near 1/T, so this bounds a run's period
SLOWEST_PERIOD = 12.5e-6
# a run starts halfway down a discharge, so the first rising edge comes after a quarter period (0.250 to 0.251)
FIRST_RISE = 0.26
# a run stops this far past its last expected rising edge, in periods, which holds a guess 3 % short;
# guesses scaled from a like run err 0.3 to 1 % long, and a first guess takes the slowest corner
RUN_MARGIN = 0.1
# rising edges of the longest run that a bench makes when its guess falls short
MOST_RISES = 5
# a like run whose last compared periods still differed by more than this share of what the settled
# check allowed at that edge is expected to need one more edge, since a miss costs a whole second run
CLOSE_SHARE = 0.5
# the frequency rises as about T^0.93 at every corner; guesses take a smaller exponent toward a hotter
# run and a larger one toward a colder run, so that both err toward longer runs
HOTTER_EXPONENT, COLDER_EXPONENT = 0.85, 1.0
# the sink's dummy node halfway down a discharge: 0.376 V at 27 C, rising 0.85 mV/K, within 3 mV of
# this line at tt, slow_cold and fast_hot from -25 to 105 C (trim benches of the circuit with VL at 0.6 VH)
TNOM, DUMMY_SIDE_TNOM, DUMMY_SIDE_SLOPE = 27.0, 0.376, 0.85e-3


@dataclass(frozen=True)
class Guess:
    """What a run expects: its settled period, the rising edges after which the settled check holds, and
    the sink's dummy node halfway down a discharge, where the run starts."""

    seconds: float
    rises: int
    dummy_side: float


def slowest_period(temp):
    return SLOWEST_PERIOD * 300 / (temp + 273.15)


def first_guess(temp):
    """The guess of a run with no like run before it: the slowest corner's period and three whole periods.

    The first whole period after a midway start lies 4 to 22 ppm from the settled one at the corners at
    27 C, 18 to 68 ppm in mismatch samples and up to 75 ppm elsewhere, so two whole periods rarely hold.
    """
    return Guess(slowest_period(temp), THREE_PERIODS, DUMMY_SIDE_TNOM + DUMMY_SIDE_SLOPE * (temp - TNOM))


def scaled(measured, temp_from, temp_to):
    """The guess for a run at temp_to from the settled Period of a like run at temp_from (same circuit and corner)."""
    exponent = HOTTER_EXPONENT if temp_to > temp_from else COLDER_EXPONENT
    ratio = ((temp_from + 273.15) / (temp_to + 273.15)) ** exponent
    allowed = STEP_NOISE if measured.rises == TWO_PERIODS else PERIOD_TOLERANCE
    close = measured.change > CLOSE_SHARE * allowed
    if measured.dummy_side is None:
        dummy_side = first_guess(temp_to).dummy_side
    else:
        dummy_side = measured.dummy_side + DUMMY_SIDE_SLOPE * (temp_to - temp_from)
    # the first period's offset moves by up to 0.7 ppm/K, so only a like run at the same temperature
    # tells whether two whole periods will hold, and a miss costs a second run at full length
    fewest = TWO_PERIODS if temp_to == temp_from else THREE_PERIODS
    return Guess(measured.seconds * ratio, max(measured.rises + close, fewest), dummy_side)


def run_length(guess):
    """Length of a run that stops just past the rising edge at which guess expects the period to have settled."""
    return (guess.rises - 1 + FIRST_RISE + RUN_MARGIN) * guess.seconds


def full_length(temp):
    """Length that holds the most rising edges that a settled check needs, at the slowest corner's period."""
    return run_length(Guess(slowest_period(temp), MOST_RISES, 0.0))


OSC_COLUMNS = 7


def oscillation(folder, header, netlist, temp, vdd, vddd, guess=None, timing=False):
    """Settled period of OUT from one whole-circuit run, with the threshold timing of its last capacitor cycle if asked."""
    measured, thresholds, _ = settled_run(folder, header, netlist, temp, vdd, vddd, guess, timing)
    return measured, thresholds


def settled_run(folder, header, netlist, temp, vdd, vddd, guess=None, timing=False):
    """As oscillation, with the folder of the run that passed.

    The run stops where guess expects the period to have settled; without a guess it expects the
    slowest corner's period. If it is too short or not settled there, it is made again at the full
    length in its own folder.
    """
    guess = guess or first_guess(temp)
    settings = {"temp": temp, "vdd": vdd, "vddd": vddd, "accept": lambda place: measure(place, vddd, timing),
                "start": {"midway": True, "dummy_side": guess.dummy_side}}
    length = run_length(guess)
    try:
        place = whole_circuit(folder, OSC_DECK, header, netlist, tstop=length, **settings)
        return (*measure(place, vddd, timing), place)
    except (TooShort, Unsettled) as error:
        if length >= full_length(temp):
            raise SimulationError(str(error)) from None
    try:
        place = whole_circuit(Path(folder) / "full", OSC_DECK, header, netlist, tstop=full_length(temp), **settings)
        return (*measure(place, vddd, timing), place)
    except (TooShort, Unsettled) as error:
        raise SimulationError(str(error)) from None


@dataclass(frozen=True)
class Untimed:
    """Why a settled run gave no comparator delays, as where the ramp turns before it crosses a threshold."""

    reason: str


def measure(folder, vddd, timing=False):
    """The settled Period of a run, with its threshold timing if asked.

    A comparator whose offset exceeds the overshoot trips before the ramp crosses its threshold, as in
    some mismatch samples. The period then stands, and the timing is an Untimed that says why.
    """
    try:
        times, (out, vh, vl, ramp, reset, set_, dummy_side) = read_columns(Path(folder) / "out.txt", OSC_COLUMNS)
        settled = replace(settled_period(times, out, vddd / 2, reference=vh),
                          dummy_side=halfway_down(times, ramp, vh, vl, dummy_side))
        if not timing:
            return settled, None
        try:
            return settled, threshold_timing(times, ramp, vh, vl, reset, set_, vddd / 2)
        except (TooShort, Unsettled):
            raise
        except WaveformError as error:
            return settled, Untimed(f"{folder}: {error}")
    except (TooShort, Unsettled) as error:
        raise type(error)(f"{folder}: {error}") from None
    except WaveformError as error:
        raise SimulationError(f"{folder}: {error}") from None


def folder_name(prefix, temp, vdd=None, vddd=None):
    name = f"{prefix}_t{temp:+g}".replace("+", "p").replace("-", "m")
    if vdd is not None:
        name += f"_vdd{vdd:g}"
    if vddd is not None:
        name += f"_vddd{vddd:g}"
    return name
