"""Edge timing of the sensor's square wave, read from an ngspice wrdata file."""

import math
import os
from dataclasses import dataclass
from pathlib import Path


class WaveformError(Exception):
    """The waveform is missing, garbled or holds no whole period."""


@dataclass(frozen=True)
class Period:
    seconds: float
    duty: float
    cycles: int

    @property
    def frequency(self):
        return 1.0 / self.seconds


def read_wrdata(path):
    """Times and values of the first vector in a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file; the simulation wrote none")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            time, value = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise WaveformError(f"{path}:{number}: not a time and a value: {line[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}:{number}: not a finite number: {line[:60]!r}")
        if times and time < times[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, values


def crossings(times, values, level):
    """(time, +1 or -1) of each crossing of level, linearly interpolated."""
    edges = []
    above = values[0] > level
    for index in range(1, len(times)):
        now = values[index] > level
        if now == above:
            continue
        before, after = values[index - 1], values[index]
        share = (level - before) / (after - before)
        edges.append((times[index - 1] + share * (times[index] - times[index - 1]), 1 if now else -1))
        above = now
    return edges


def period(times, values, level, after=0.0):
    """Mean period and duty cycle over every whole period after the first edge past after.

    The duty cycle is the share of each period spent above level, whichever
    edge comes first.
    """
    edges = [edge for edge in crossings(times, values, level) if edge[0] > after]
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} crossings of {level:g} after {after * 1e6:g} us; a whole period needs three")
    cycles = (len(edges) - 1) // 2
    first, last = edges[0][0], edges[2 * cycles][0]
    high = 0.0
    for index in range(2 * cycles):
        start, direction = edges[index]
        if direction > 0:
            high += edges[index + 1][0] - start
    length = (last - first) / cycles
    return Period(seconds=length, duty=high / (last - first), cycles=cycles)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="frequency and duty cycle of a wrdata square wave")
    parser.add_argument("file")
    parser.add_argument("--level", type=float, help="threshold in volts (default: half of $SIGNOFF_VDDD)")
    parser.add_argument("--after", type=float, default=0.0, help="ignore edges before this time in seconds")
    options = parser.parse_args(argv)
    if options.level is None:
        try:
            options.level = float(os.environ["SIGNOFF_VDDD"]) / 2
        except (KeyError, ValueError):
            raise SystemExit("waveform: no --level and no $SIGNOFF_VDDD")
    try:
        measured = period(*read_wrdata(options.file), options.level, options.after)
    except WaveformError as error:
        raise SystemExit(f"waveform: {error}")
    print(f"freq_khz = {measured.frequency / 1e3:.6g}")
    print(f"duty_pct = {100 * measured.duty:.6g}")


if __name__ == "__main__":
    main()
