"""Whole-circuit simulations for the command benches, one ngspice process and folder a run."""

import os
import re
import subprocess
from pathlib import Path

from .waveform import WaveformError, period, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSC_DECK = ROOT / "benches" / "osc.sp"
SETTLED = 90e-6
FAILURE = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|singular matrix|no such vector|is not defined).*$")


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
    """The template deck behind the corner's header and cells, with temperature and parameters set after them."""
    lines = Path(template).read_text().splitlines()
    settings = [f".include {header}", f".include {netlist}"]
    if "temp" in parameters:
        settings.append(f".temp {parameters.pop('temp'):g}")
    settings += [f".param {name}={value:g}" for name, value in parameters.items()]
    return "\n".join([lines[0], *settings, *lines[1:]]) + "\n"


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


def ngspice_retried(folder, text):
    """Run a deck, and once more with trapezoidal integration if the time step collapsed.

    Returns the folder of the run that passed. The PTAT core's npn devices can stall the step
    at a comparator edge under one set of tolerances and pass under another, and the periods
    of runs that pass agree within 0.02 %.
    """
    try:
        ngspice(folder, text)
        return Path(folder)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    lines = text.splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    retry = Path(folder) / "retry"
    ngspice(retry, "\n".join(lines[:end] + [".options method=trap"] + lines[end:]) + "\n")
    return retry


def frequency(folder, header, netlist, temp, vdd, vddd):
    """Frequency of OUT in Hz from one whole-circuit run of the oscillation deck."""
    folder = ngspice_retried(folder, deck(OSC_DECK, header, netlist, temp=temp, vdd=vdd, vddd=vddd))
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
