"""Records of the long runs that CI leaves out: frequency spread, trimmed residuals of many samples, supply sweeps."""

import argparse
import csv
import datetime
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from . import trim

CONFIDENCE = 0.95
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIM_LINE = re.compile(rf"^#\s+({NUMBER})\s+({NUMBER})\s+([-+]{NUMBER})\s*$")
SUPPLY_LINE = re.compile(rf"^#\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([-+]{NUMBER})(?:\s+([-+]{NUMBER}))?\s*$")


class RecordError(Exception):
    """A run folder or its values cannot be summarised."""


# chi-square quantile

def lower_gamma(shape, x):
    """Regularized lower incomplete gamma function P(shape, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(-x + shape * math.log(x) - math.lgamma(shape))
    if x < shape + 1:
        term = total = 1 / shape
        for step in range(1, 10000):
            term *= x / (shape + step)
            total += term
            if abs(term) < abs(total) * 1e-16:
                break
        return total * scale

    # continued fraction of the upper part (modified Lentz)
    tiny = 1e-300
    b = x + 1 - shape
    c, d = 1 / tiny, 1 / b
    fraction = d
    for step in range(1, 10000):
        a = -step * (step - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return 1 - fraction * scale


def chi2_quantile(probability, freedom):
    """x with P(chi-square of freedom degrees < x) = probability, by bisection on the exact distribution."""
    if not 0 < probability < 1 or freedom < 1:
        raise RecordError(f"no chi-square quantile for p = {probability}, {freedom} degrees of freedom")
    low, high = 0.0, float(freedom) + 10
    while lower_gamma(freedom / 2, high / 2) < probability:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_upper(sigma, count, confidence=CONFIDENCE):
    """One-sided upper confidence bound on a normal sigma from the sample sigma of count values."""
    if count < 2:
        raise RecordError(f"a spread needs two values or more, not {count}")
    freedom = count - 1
    return sigma * math.sqrt(freedom / chi2_quantile(1 - confidence, freedom))


def spread(values, confidence=CONFIDENCE):
    """Mean, sample sigma, sigma/mean and its upper bound, the mean taken as exact."""
    if len(values) < 2:
        raise RecordError(f"a spread needs two values or more, not {len(values)}")
    mean = statistics.fmean(values)
    if mean == 0:
        raise RecordError("the mean is zero, so a relative spread has no meaning")
    sigma = statistics.stdev(values)
    return {"count": len(values), "mean": mean, "sigma": sigma, "ratio": sigma / abs(mean),
            "upper": sigma_upper(sigma, len(values), confidence) / abs(mean)}


def worst(values, keys):
    """The value of largest magnitude with its key, sign kept; the first one wins a tie."""
    if not values or len(values) != len(keys):
        raise RecordError("no values to pick a worst from")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return values[index], keys[index]


# run folders

def read_values(path):
    """Rows of a values.csv that signoff wrote, as (row, where, value, unit, netlist) tuples."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    with open(path, newline="", encoding="utf-8") as stream:
        lines = list(csv.reader(stream))
    if not lines or tuple(lines[0]) != VALUE_COLUMNS:
        raise RecordError(f"{path} does not start with the header {','.join(VALUE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise RecordError(f"{path}, line {number}: {len(line)} fields, not {len(VALUE_COLUMNS)}")
        try:
            value = float(line[2])
        except ValueError:
            raise RecordError(f"{path}, line {number}: the value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}, line {number}: the value is {line[2]}")
        rows.append((line[0], line[1], value, line[3], line[4]))
    return rows


def printed(text, name):
    """The last 'name = number' line of a bench log, or None."""
    found = re.findall(rf"(?m)^{re.escape(name)} = ({NUMBER})\s*$", text)
    return float(found[-1]) if found else None


def failure(log):
    """Why a run gave no value: the last line of its log that is not a comment."""
    if not log.is_file():
        return "no command.log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    said = [line for line in lines if not line.startswith("#")] or lines
    return said[-1][:200] if said else "empty command.log"


def sample_logs(run, bench, count):
    """The command.log of each mismatch sample 1 to count, None where the sample has no folder."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist")
    found = {}
    for place in folder.iterdir():
        match = SAMPLE_FOLDER.search(place.name)
        if place.is_dir() and match:
            found[int(match[1]) % 10_000] = place / "command.log"
    if not found:
        raise RecordError(f"{folder} holds no sample folders")
    return {sample: found.get(sample) for sample in range(1, count + 1)}


def plain_logs(run, bench):
    """The command.log of each run without a sample, by folder name."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist")
    return {place.name: place / "command.log" for place in sorted(folder.iterdir())
            if place.is_dir() and not SAMPLE_FOLDER.search(place.name)}


def netlists(rows):
    # signoff says schematic where any cell of the bench was simulated from its schematic
    words = {row[4] for row in rows}
    if not words:
        return "none listed"
    return "schematic for at least one cell" if "schematic" in words else ", ".join(sorted(words))


# record text

def heading(title, options, rows):
    lines = [f"# {title}", f"target = make {options.target}" if options.target else "target = none",
             f"command = {options.command}", f"commit = {options.commit}", f"changed = {options.changed or 'none'}",
             f"date = {options.date}", f"signoff_exit = {options.status}", f"netlist = {netlists(rows)}"]
    if options.log:
        lines += [f"signoff: {line.strip()}" for line in Path(options.log).read_text(errors="replace").splitlines() if line.strip()]
    return lines + [f"note = {options.note}"] * bool(options.note)


def failures(failed):
    return [f"failed {name}: {reason}" for name, reason in failed] or ["failed none"]


def write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(header)
        table.writerows(rows)


# frequency spread

def spread_record(options):
    rows = read_values(Path(options.run) / "spec" / "values.csv")
    frequencies, failed, table = [], [], []
    for sample, log in sample_logs(options.run, "osc", options.samples).items():
        value = None
        if log is None:
            reason = "not run"
        elif not log.is_file():
            reason = "no command.log"
        else:
            value = printed(log.read_text(errors="replace"), "freq_khz")
            reason = "" if value is not None and math.isfinite(value) else failure(log)
        if reason:
            failed.append((f"sample {sample}", reason))
            table.append((sample, "", reason))
        else:
            frequencies.append(value)
            table.append((sample, f"{value:.6g}", ""))

    if len(frequencies) < 2:
        raise RecordError(f"{len(frequencies)} of {options.samples} samples gave a value" + f"; {failed[0][0]}: {failed[0][1]}" * bool(failed))
    result = spread(frequencies)
    given = [row for row in rows if row[0] == "freq_spread"]
    lines = heading("untrimmed frequency at 27 C, mismatch samples", options, rows)
    for name, log in plain_logs(options.run, "osc").items():
        value = printed(log.read_text(errors="replace"), "freq_khz") if log.is_file() else None
        if value is None:
            failed.append((name, failure(log)))
        else:
            lines.append(f"nominal {name} = {value:.6g} kHz")
    lines += [f"samples = {options.samples}", f"values = {result['count']}", f"failed = {len(failed)}"]
    lines += [f"mean_khz = {result['mean']:.5f}", f"sigma_khz = {result['sigma']:.5f}",
              f"spread = {result['ratio']:.5f}", f"spread_upper_95 = {result['upper']:.5f}"]
    lines.append("# spread is sigma/mean with the sample sigma (n - 1); its bound is the one-sided 95 % chi-square bound "
                 "sigma * sqrt((n - 1) / chi2(0.05, n - 1)) over the mean, with the quantile from the exact distribution "
                 "and the mean taken as exact")
    if given:
        lines.append(f"signoff_freq_spread = {given[0][2]:.5f}")
        if abs(given[0][2] - result["ratio"]) > 1e-4 * max(result["ratio"], 1e-9) + 1e-7:
            raise RecordError(f"signoff gives a spread of {given[0][2]:.6g}, the samples {result['ratio']:.6g}")
    elif failed:
        lines.append("# values.csv holds no freq_spread row, as signoff judges no statistic once a sample has failed")
    else:
        raise RecordError("values.csv holds no freq_spread row, though every sample gave a frequency")
    lines += failures(failed)
    write(options.out.with_suffix(".txt"), lines)
    write_csv(options.out.with_suffix(".csv"), ("sample", "freq_khz", "failure"), table)
    return lines


# trimmed residuals

def trim_residuals(text):
    """(temperature, frequency, residual) of each row of a trim bench's table."""
    return [tuple(map(float, match.groups())) for match in map(TRIM_LINE.match, text.splitlines()) if match]


def trim_worst(text):
    """Signed worst residual and its temperature; it must agree with the error_c that the bench printed."""
    rows = trim_residuals(text)
    error = printed(text, "error_c")
    if not rows or error is None:
        raise RecordError("no residual table or no error_c")
    try:
        trim.check_grid([row[0] for row in rows])
    except trim.TrimError as problem:
        raise RecordError(str(problem)) from None
    value, where = worst([row[2] for row in rows], [row[0] for row in rows])
    if abs(abs(value) - error) > 1e-3:
        raise RecordError(f"the table's worst residual {value:+.4f} C disagrees with error_c = {error}")
    return value, where


def trim_record(options):
    rows = read_values(Path(options.run) / "spec" / "values.csv")
    found, failed, table = [], [], []
    for sample, log in sample_logs(options.run, "trim", options.samples).items():
        try:
            if log is None:
                raise RecordError("not run")
            if not log.is_file():
                raise RecordError("no command.log")
            text = log.read_text(errors="replace")
            if printed(text, "error_c") is None:
                raise RecordError(failure(log))
            value, where = trim_worst(text)
        except RecordError as error:
            failed.append((f"sample {sample}", str(error)))
            table.append((sample, "", "", str(error)))
            continue
        found.append((sample, value, where))
        table.append((sample, f"{value:+.4f}", f"{where:g}", ""))

    if not found:
        raise RecordError(f"no sample gave a residual; sample 1: {failed[0][1]}")

    lines = heading("trimmed residuals at 0 and 100 C, -25 to 105 C, mismatch samples", options, rows)
    for name, log in plain_logs(options.run, "trim").items():
        text = log.read_text(errors="replace") if log.is_file() else ""
        try:
            if printed(text, "error_c") is None:
                raise RecordError(failure(log))
            value, where = trim_worst(text)
        except RecordError as error:
            failed.append((name, str(error)))
            continue
        lines.append(f"nominal {name} = {value:+.4f} C at {where:g} C")
    lines += [f"samples = {options.samples}", f"values = {len(found)}", f"failed = {len(failed)}"]
    sizes = [abs(value) for _, value, _ in found]
    value, (sample, where) = worst([value for _, value, _ in found], [(sample, where) for sample, _, where in found])
    lines += [f"worst_c = {value:+.4f}", f"worst_at = sample {sample}, {where:g} C", f"mean_c = {statistics.fmean(sizes):.4f}",
              f"over_1c = {sum(size > 1 for size in sizes)}", f"over_2c = {sum(size > 2 for size in sizes)}"]
    grid = ", ".join(f"{temperature:g}" for temperature in trim.GRID[:-1])
    lines.append(f"# each sample's worst is its residual of largest magnitude over {grid} and {trim.GRID[-1]:g} C; "
                 "mean_c is the mean of their magnitudes")
    lines += failures(failed)
    write(options.out.with_suffix(".txt"), lines)
    write_csv(options.out.with_suffix(".csv"), ("sample", "worst_c", "at_c", "failure"), table)
    return lines


# supply sweeps

def supply_table(text):
    """{temperature: {vdd: (frequency, step)}} from a supply bench's table, step None at the lowest supply."""
    table = {}
    for match in map(SUPPLY_LINE.match, text.splitlines()):
        if match:
            temp, vdd, frequency, _, step = match.groups()
            table.setdefault(float(temp), {})[float(vdd)] = (float(frequency), float(step) if step else None)
    return table


def steepest(table):
    """Steepest step between neighbouring supplies, signed, with (temperature, low, high)."""
    slopes, places = [], []
    for temp in sorted(table):
        supplies = sorted(table[temp])
        for low, high in zip(supplies, supplies[1:]):
            step = table[temp][high][1]
            if step is None:
                raise RecordError(f"no step between {low:g} and {high:g} V at {temp:g} C")
            slopes.append(step)
            places.append((temp, low, high))
    return worst(slopes, places)


def supply_record(options):
    rows = read_values(Path(options.run) / "spec" / "values.csv")
    lines = heading("supply sweeps, frequency against VDD at -25, 27 and 105 C", options, rows)
    failed, shown = [], 0
    for corner in options.corners:
        log = Path(options.run) / "spec" / "supply" / corner / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        sensitivity = printed(text, "sens_c_per_v")
        table = supply_table(text)
        if sensitivity is None or not table:
            failed.append((corner, failure(log)))
            continue
        value, (temp, low, high) = steepest(table)
        if abs(abs(value) - sensitivity) > 1e-3:
            raise RecordError(f"{corner}: the table's steepest step {value:+.4f} C/V disagrees with sens_c_per_v = {sensitivity}")
        supplies = sorted({vdd for sweep in table.values() for vdd in sweep})
        lines += ["", f"## {corner}, freq_khz", "temp_c " + " ".join(f"{vdd:>9.2f}" for vdd in supplies)]
        for temperature in sorted(table):
            cells = [f"{table[temperature][vdd][0]:9.4f}" if vdd in table[temperature] else f"{'-':>9}" for vdd in supplies]
            lines.append(f"{temperature:6g} " + " ".join(cells))
        lines.append(f"steepest {corner} = {value:+.4f} C/V at {temp:g} C between {low:g} and {high:g} V")
        shown += 1
    if not shown:
        raise RecordError("no corner gave a supply sweep" + f"; {failed[0][0]}: {failed[0][1]}" * bool(failed))
    lines += [""] + failures(failed)
    write(options.out.with_suffix(".txt"), lines)
    return lines


# command line

def git(*words):
    done = subprocess.run(["git", *words], capture_output=True, text=True)
    if done.returncode:
        raise RecordError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="summary records of long signoff sim runs")
    parser.add_argument("record", choices=("spread", "trim", "supply"))
    parser.add_argument("run", help="the --out folder of the signoff sim run")
    parser.add_argument("--out", type=Path, required=True, help="record path without its suffix")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--target", default="", help="the make target that ran it")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples asked for")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--status", default="not given", help="exit status of signoff sim")
    parser.add_argument("--commit", help="default: git rev-parse --short HEAD now")
    parser.add_argument("--changed", help="tracked files that differed from the commit")
    parser.add_argument("--date", help="default: now, in UTC")
    parser.add_argument("--note", default="", help="a line on what the run was for")
    parser.add_argument("--log", help="what signoff sim printed")
    options = parser.parse_args(argv)
    options.corners = [corner for corner in options.corners.split(",") if corner]
    try:
        if options.record != "supply" and options.samples < 2:
            raise RecordError("--samples must give the 2 or more samples that the run asked for")
        if options.commit is None:
            options.commit = git("rev-parse", "--short", "HEAD")
        if options.changed is None:
            options.changed = " ".join(git("diff", "--name-only", "HEAD").split())
        options.date = options.date or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        lines = {"spread": spread_record, "trim": trim_record, "supply": supply_record}[options.record](options)
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
