#!/usr/bin/env python3
"""Draws the datasheet's plots from the spec folder of a sign-off run and the model's sweeps."""

import argparse
import csv
import io
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azotick import trim  # noqa: E402
from azotick.waveform import WaveformError, read_columns  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
SAMPLES = [f"tt_sample_{index}" for index in range(1, 11)]
SUPPLY_TEMPERATURES = [-25.0, 27.0, 105.0]
# supply changes are taken from the lower end of the range, which every sweep of every corner holds
SUPPLY_REFERENCE = 1.62
TRIM_COLUMNS = ["temp_c", "freq_khz", "residual_c"]
SUPPLY_COLUMNS = ["temp_c", "vdd_v", "freq_khz", "shift_c", "step_c_per_v"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LINES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
RANGE = (-25.0, 105.0)

# the logs round residuals to 1 mC and frequencies to 0.1 Hz
RESIDUAL_TOLERANCE = 0.0015


class PlotError(Exception):
    """A plot's data is missing or cannot be read."""


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def logged_table(text, columns, required=None):
    """Rows of the commented table in a bench log whose header line names columns.

    Each row is a list of floats, with None for trailing columns left blank. A row needs at least
    required fields.
    """
    required = len(columns) if required is None else required
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.startswith("#") and line[1:].split() == columns), None)
    if start is None:
        raise PlotError(f"no table headed {' '.join(columns)}")

    rows, index = [], start + 1
    while index < len(lines):
        words = lines[index][1:].split() if lines[index].startswith("#") else []
        if not words or not is_number(words[0]):
            break
        if not required <= len(words) <= len(columns):
            raise PlotError(f"line {index + 1}: {len(words)} fields, not {required} to {len(columns)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"line {index + 1}: not a row of numbers: {lines[index]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"line {index + 1}: not a finite number: {lines[index]!r}")
        rows.append(row + [None] * (len(columns) - len(row)))
        index += 1

    # a row that does not parse ends the table, so a later numeric row means a broken one
    for later in range(index, len(lines)):
        words = lines[later][1:].split() if lines[later].startswith("#") else []
        if words and is_number(words[0]):
            raise PlotError(f"line {later + 1}: table row after the end of the table: {lines[later]!r}")
    if not rows:
        raise PlotError(f"the table headed {' '.join(columns)} has no rows")
    return rows


def logged_value(text, name):
    """The figure printed as 'name = value' in a bench log."""
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            try:
                return float(value)
            except ValueError:
                raise PlotError(f"{name} is not a number: {value.strip()!r}") from None
    raise PlotError(f"no figure {name}")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text()


def parse_trim(text):
    """Temperatures, frequencies (kHz) and residuals (C) of a trim bench log, checked against their own trim."""
    rows = logged_table(text, TRIM_COLUMNS)
    temperatures = [row[0] for row in rows]
    frequencies = [row[1] for row in rows]
    residuals = [row[2] for row in rows]
    try:
        trim.check_grid(temperatures)
    except trim.TrimError as error:
        raise PlotError(f"trim table: {error}") from None
    if any(frequency <= 0 for frequency in frequencies):
        raise PlotError("trim table holds a frequency that is not positive")
    try:
        expected = trim.residuals(temperatures, frequencies)
    except trim.TrimError as error:
        raise PlotError(str(error)) from None
    for temperature, logged, computed in zip(temperatures, residuals, expected):
        if abs(logged - computed) > RESIDUAL_TOLERANCE:
            raise PlotError(f"residual {logged:+.3f} C at {temperature:g} C, but the frequencies give {computed:+.3f} C")
    return temperatures, frequencies, residuals


def parse_supply(text):
    """{temperature: [(vdd, frequency in kHz)]} of a supply bench log, in supply order."""
    sweeps = {}
    for row in logged_table(text, SUPPLY_COLUMNS, required=4):
        sweeps.setdefault(row[0], []).append((row[1], row[2]))
    for temperature, points in sweeps.items():
        supplies = [volts for volts, _ in points]
        if supplies != sorted(set(supplies)):
            raise PlotError(f"supplies at {temperature:g} C are not in rising order")
        if SUPPLY_REFERENCE not in supplies:
            raise PlotError(f"no point at {SUPPLY_REFERENCE:g} V at {temperature:g} C")
    missing = [temperature for temperature in SUPPLY_TEMPERATURES if temperature not in sweeps]
    if missing:
        raise PlotError(f"no supply sweep at {', '.join(f'{value:g}' for value in missing)} C")
    return sweeps


def read_sweep(path, columns):
    """Columns of a model sweep CSV as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no model sweep; the model's sweeps must run before the plots")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in columns):
            raise PlotError(f"{path}: columns {reader.fieldnames}, not {','.join(columns)}")
        values = {name: [] for name in columns}
        for number, record in enumerate(reader, 2):
            for name in columns:
                try:
                    value = float(record[name])
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{number}: {name} is not a number: {record[name]!r}") from None
                if not math.isfinite(value):
                    raise PlotError(f"{path}:{number}: {name} is not finite")
                values[name].append(value)
    if len(values[columns[0]]) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return values


def read_temperature_sweep(path):
    values = read_sweep(path, ["temp_c", "freq_khz"])
    temperatures = values["temp_c"]
    if any(high <= low for low, high in zip(temperatures, temperatures[1:])):
        raise PlotError(f"{path}: temperatures are not in rising order")
    if temperatures[0] > RANGE[0] or temperatures[-1] < RANGE[1]:
        raise PlotError(f"{path}: spans {temperatures[0]:g} to {temperatures[-1]:g} C, not {RANGE[0]:g} to {RANGE[1]:g} C")
    return temperatures, values["freq_khz"]


def read_supply_sweep(path):
    """{temperature: [(vdd, frequency in kHz)]} of a model supply sweep CSV."""
    values = read_sweep(path, ["temp_c", "vdd_v", "freq_khz"])
    sweeps = {}
    for temperature, volts, frequency in zip(values["temp_c"], values["vdd_v"], values["freq_khz"]):
        sweeps.setdefault(temperature, []).append((volts, frequency))
    for points in sweeps.values():
        points.sort()
    return sweeps


def ppm_from_reference(points):
    """Frequency change from the value at SUPPLY_REFERENCE, in ppm, at each supply of one sweep."""
    supplies = [volts for volts, _ in points]
    frequencies = [frequency for _, frequency in points]
    if len(points) < 2:
        raise PlotError(f"a supply sweep needs two supplies, not {len(points)}")
    if not supplies[0] <= SUPPLY_REFERENCE <= supplies[-1]:
        raise PlotError(f"the sweep from {supplies[0]:g} to {supplies[-1]:g} V does not hold {SUPPLY_REFERENCE:g} V")
    for (low, f_low), (high, f_high) in zip(points, points[1:]):
        if low <= SUPPLY_REFERENCE <= high:
            reference = f_low if high == low else f_low + (f_high - f_low) * (SUPPLY_REFERENCE - low) / (high - low)
            break
    return supplies, [1e6 * (frequency / reference - 1) for frequency in frequencies]


def bench_table(run, bench, corner, parse):
    path = Path(run) / bench / corner / "command.log"
    try:
        return parse(read_text(path))
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None


def trim_table(run, corner):
    return bench_table(run, "trim", corner, parse_trim)


def supply_table(run, corner):
    return bench_table(run, "supply", corner, parse_supply)


def figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return pyplot.subplots(1, columns, figsize=(6, 4), dpi=100, sharey=True)


def save(plot, path, bottom=0.0):
    from matplotlib import pyplot
    from PIL import Image

    plot.tight_layout(rect=(0, bottom, 1, 1))
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=100)
    pyplot.close(plot)

    # a 64-colour palette keeps each plot near 20 kB, where full colour took up to 70 kB
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def frequency_temperature(run, sweeps, path):
    tables = {corner: trim_table(run, corner) for corner in CORNERS}
    models = {corner: read_temperature_sweep(Path(sweeps) / f"temperature_{corner}.csv") for corner in CORNERS}

    plot, axes = figure()
    for corner in CORNERS:
        temperatures, frequencies = models[corner]
        axes.plot(temperatures, frequencies, LINES[corner], color=COLOURS[corner], label=f"{corner}, model")
        temperatures, frequencies, _ = tables[corner]
        axes.plot(temperatures, frequencies, "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner}, transistors")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("frequency of OUT (kHz)")
    axes.set_title("Untrimmed frequency, each corner at its own supply")
    axes.legend(ncol=3, loc="upper left")
    save(plot, path)


def trim_residual(run, sweeps, path):
    corners = {corner: trim_table(run, corner) for corner in CORNERS}
    samples = {sample: trim_table(run, sample) for sample in SAMPLES}
    models = {}
    for corner in CORNERS:
        temperatures, frequencies = read_temperature_sweep(Path(sweeps) / f"temperature_{corner}.csv")
        try:
            models[corner] = temperatures, trim.residuals(temperatures, frequencies)
        except trim.TrimError as error:
            raise PlotError(f"model sweep at {corner}: {error}") from None

    plot, axes = figure()
    for index, (temperatures, _, residuals) in enumerate(samples.values()):
        axes.plot(temperatures, residuals, "-", color="0.65", linewidth=0.8,
                  label="tt, 10 mismatch samples" if index == 0 else None)
    for corner, (temperatures, _, residuals) in corners.items():
        axes.plot(*models[corner], LINES[corner], color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(temperatures, residuals, "o", markersize=4, color=COLOURS[corner], label=f"{corner}, transistors")
    worst = max(abs(value) for _, _, residuals in list(corners.values()) + list(samples.values()) for value in residuals)
    axes.set_ylim(-1.3 * worst, 1.3 * worst)
    axes.axhline(0, color="black", linewidth=0.6)
    for point in (trim.TRIM_LOW, trim.TRIM_HIGH):
        axes.axvline(point, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("reading minus temperature (°C)")
    axes.set_title("Error after the two-point trim at 0 and 100 °C")
    plot.legend(loc="lower center", ncol=4, fontsize=7)
    save(plot, path, bottom=0.1)


def frequency_supply(run, sweeps, path):
    tables = {corner: supply_table(run, corner) for corner in CORNERS}
    models = {}
    for corner in CORNERS:
        model_path = Path(sweeps) / f"supply_{corner}.csv"
        models[corner] = read_supply_sweep(model_path)
        missing = [value for value in SUPPLY_TEMPERATURES if value not in models[corner]]
        if missing:
            raise PlotError(f"{model_path}: no sweep at {', '.join(f'{value:g}' for value in missing)} C")

    plot, panels = figure(len(SUPPLY_TEMPERATURES))
    for axes, temperature in zip(panels, SUPPLY_TEMPERATURES):
        for corner, table in tables.items():
            supplies, changes = ppm_from_reference(table[temperature])
            axes.plot(supplies, changes, "o", markersize=3.5, color=COLOURS[corner], label=f"{corner}, transistors")
            supplies, changes = ppm_from_reference(models[corner][temperature])
            axes.plot(supplies, changes, LINES[corner], color=COLOURS[corner], linewidth=1.0, label=f"{corner}, model")
        axes.set_title(f"{temperature:g} °C")
        axes.set_xlabel("VDD (V)")
        axes.set_xticks([1.62, 2.5, 3.6])
    panels[0].set_ylabel(f"frequency change from {SUPPLY_REFERENCE:g} V (ppm)")
    handles, labels = panels[0].get_legend_handles_labels()
    plot.legend(handles, labels, loc="lower center", ncol=3, fontsize=7)
    plot.suptitle("Frequency against VDD at each corner", fontsize=9)
    save(plot, path, bottom=0.12)


def startup(run, path):
    folder = Path(run) / "startup" / "tt"
    try:
        times, (_, reference, out) = read_columns(folder / "startup.txt", 3)
    except WaveformError as error:
        raise PlotError(str(error)) from None
    log = folder / "command.log"
    try:
        settled = logged_value(read_text(log), "settle_us")
    except PlotError as error:
        raise PlotError(f"{log}: {error}") from None

    plot, axes = figure()
    microseconds = [1e6 * time for time in times]
    axes.plot(microseconds, out, color="tab:orange", linewidth=0.7, label="OUT")
    axes.plot(microseconds, reference, color="tab:blue", label="VH")
    axes.axvline(settled, color="black", linewidth=0.8, linestyle="--")
    axes.annotate(f"settled, {settled:.1f} µs", (settled, 1.0), xytext=(4, 0), textcoords="offset points")
    axes.set_xlim(0, microseconds[-1])
    axes.set_xlabel("time from the start of the supply ramp (µs)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Start-up at tt, 27 °C, VDD 1.8 V and VDDD 1.2 V ramped together in 10 µs")
    axes.legend(loc="upper left")
    save(plot, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a sign-off run of the sensor (build/signoff/azotick/spec)")
    parser.add_argument("--sweeps", default=str(ROOT / "model" / "sweep"), help="folder of the model's sweep CSVs")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args()
    run, out = Path(options.run), Path(options.out)
    if not (run / "trim").is_dir():
        parser.error(f"{run} is not the spec folder of a sign-off run of the sensor (no trim folder)")

    plots = {
        "frequency_temperature.png": lambda target: frequency_temperature(run, options.sweeps, target),
        "trim_residual.png": lambda target: trim_residual(run, options.sweeps, target),
        "frequency_supply.png": lambda target: frequency_supply(run, options.sweeps, target),
        "startup.png": lambda target: startup(run, target),
    }
    failed = []
    for name, draw in plots.items():
        try:
            draw(out / name)
        except PlotError as error:
            print(f"plots: {name} not made: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{out / name}: {(out / name).stat().st_size / 1000:.1f} kB")
    if failed:
        sys.exit(f"plots: {len(failed)} of {len(plots)} plots not made: {', '.join(failed)}")


if __name__ == "__main__":
    main()
