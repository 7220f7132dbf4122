"""Model sweeps over temperature and supply at each corner, from the model bench's fits."""

import argparse
import csv
import datetime
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model, runs, trim

CORNERS = ["tt", "slow_cold", "fast_hot"]
TEMPERATURES = list(range(-25, 106))
SUPPLIES = [1.62] + [round(0.1 * step, 2) for step in range(17, 37)]
SUPPLY_TEMPERATURES = [-25, 27, 105]
OUTPUT = runs.ROOT / "model" / "sweep"
BUILD = runs.ROOT / "build" / "sweep"


def fit_folder(corner):
    return runs.ROOT / "build" / "signoff" / f"sweep_model_{corner}"


def run_bench(corner):
    """The model bench at one corner through signoff, which leaves fit.json in its run folder."""
    command = ["signoff", "sim", "signoff/azotick.toml", "model", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(fit_folder(corner).relative_to(runs.ROOT))]
    done = subprocess.run(command, cwd=runs.ROOT, capture_output=True, text=True)
    log = fit_folder(corner).with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    return " ".join(command), done.returncode


def read_fit(corner):
    path = fit_folder(corner) / "spec" / "model" / corner / "fit.json"
    if not path.is_file():
        raise model.ModelError(f"{path}: no fit; the model bench did not finish at {corner}")
    try:
        return json.loads(path.read_text())["parameters"]
    except (ValueError, KeyError):
        raise model.ModelError(f"{path}: not a fit file of the model bench") from None


def corner_supplies(corner):
    """VDD and VDDD of a corner, as the model bench ran it."""
    header = fit_folder(corner) / "spec" / "model" / corner / "header.spice"
    values = {}
    for line in header.read_text().splitlines():
        if line.lower().startswith(".param"):
            name, _, value = line.split(None, 1)[1].partition("=")
            values[name.strip().lower()] = float(value)
    if "vdd" not in values or "vddd" not in values:
        raise model.ModelError(f"{header}: no vdd or vddd parameter")
    return values["vdd"], values["vddd"]


def sweep_corner(osdi, corner, jobs):
    parameters = read_fit(corner)
    vdd, vddd = corner_supplies(corner)
    place = BUILD / corner

    def at(temp, volts):
        name = runs.folder_name("model", temp, vdd=volts)
        return model.model_frequency(place / name, osdi, parameters, temp, volts, vddd)

    with ThreadPoolExecutor(jobs) as pool:
        over_temperature = list(pool.map(lambda temp: at(temp, vdd), TEMPERATURES))
        points = [(temp, volts) for temp in SUPPLY_TEMPERATURES for volts in SUPPLIES]
        over_supply = list(pool.map(lambda point: at(*point), points))
    residuals = trim.residuals(TEMPERATURES, over_temperature)
    with open(OUTPUT / f"temperature_{corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "freq_khz", "residual_c"])
        for temp, frequency, residual in zip(TEMPERATURES, over_temperature, residuals):
            writer.writerow([temp, f"{frequency / 1e3:.5f}", f"{residual:+.4f}"])
    with open(OUTPUT / f"supply_{corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "vdd_v", "freq_khz"])
        for (temp, volts), frequency in zip(points, over_supply):
            writer.writerow([temp, f"{volts:g}", f"{frequency / 1e3:.5f}"])
    worst, where = trim.worst(residuals, TEMPERATURES)
    return f"{corner}: VDD {vdd:g} V, VDDD {vddd:g} V, worst trimmed residual {worst:+.3f} C at {where:g} C"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="model runs side by side")
    parser.add_argument("--reuse", action="store_true", help="take the fits of an earlier make sweep")
    options = parser.parse_args(argv)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=runs.ROOT, capture_output=True, text=True).stdout.strip()
    lines = [f"date: {datetime.date.today().isoformat()}", f"commit: {commit}", "command: make sweep"]

    if not options.reuse:
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            for corner, (command, code) in zip(CORNERS, pool.map(run_bench, CORNERS)):
                lines.append(f"model bench at {corner}: {command}, exit {code}")
    failed = False
    osdi = model.compile_model(BUILD / "openvaf")
    for corner in CORNERS:
        try:
            lines.append(sweep_corner(osdi, corner, options.jobs))
        except (model.ModelError, runs.SimulationError, trim.TrimError) as error:
            lines.append(f"{corner}: failed, {error}")
            failed = True
    (OUTPUT / "record.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
