"""Whole-circuit simulations for the command benches, one ngspice process and folder a run."""

import os
import re
import subprocess
from pathlib import Path

from .waveform import WaveformError, period, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSC_DECK = ROOT / "benches" / "osc.sp"
SETTLED = 110e-6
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


def corner_value(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise SimulationError(f"$SIGNOFF_{name.upper()} is not set to a number") from None


def deck(template, header, netlist, **parameters):
    """The template deck behind the corner's header and cells, with temperature and parameters set at its end.

    A later .param or .temp line overrides an earlier one, so the settings go last.
    """
    lines = Path(template).read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    settings = [f".temp {parameters.pop('temp'):g}"] if "temp" in parameters else []
    settings += [f".param {name}={value:g}" for name, value in parameters.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:end], *settings, *lines[end:]]) + "\n"


def ngspice(folder, text):
    """Run one deck in its own folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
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
TRAN = re.compile(r"(?im)^(\.tran\s+\S+\s+\S+)\s*$")
FALLBACKS = [
    ("trap", lambda text: text.replace("\n.end\n", "\n.options method=trap\n.end\n")),
    ("step", lambda text: TRAN.sub(r"\1 0 20n", text)),
]


def ngspice_retried(folder, text):
    """Run a deck, and again under each fallback while the time step collapses.

    Returns the folder of the run that passed. The PTAT core's npn devices stall the step at
    some comparator edges under one set of tolerances and pass under another, and the periods
    of runs that pass agree within 0.02 %.
    """
    attempts = [(Path(folder), text)] + [(Path(folder) / name, change(text)) for name, change in FALLBACKS]
    for place, attempt in attempts:
        try:
            ngspice(place, attempt)
            return place
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            failure = error
    raise failure


def stop_time(temp):
    """Run length: the settling time and 2.4 of the slowest corner's periods at temp, which scale near 1/T."""
    return SETTLED + 2.4 * 15e-6 * 248.15 / (temp + 273.15)


def frequency(folder, header, netlist, temp, vdd, vddd):
    """Frequency of OUT in Hz from one whole-circuit run of the oscillation deck."""
    text = deck(OSC_DECK, header, netlist, temp=temp, vdd=vdd, vddd=vddd, tstop=stop_time(temp))
    folder = ngspice_retried(folder, text)
    try:
        return period(*read_wrdata(Path(folder) / "out.txt"), vddd / 2, SETTLED).frequency
    except WaveformError as error:
        raise SimulationError(f"{folder}: {error}") from None


def folder_name(prefix, temp, vdd=None, vddd=None):
    name = f"{prefix}_t{temp:+g}".replace("+", "p").replace("-", "m")
    if vdd is not None:
        name += f"_vdd{vdd:g}"
    if vddd is not None:
        name += f"_vddd{vddd:g}"
    return name
