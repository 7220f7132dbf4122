"""Start-up time of the sensor: both loops within 1 % of their final values, then one whole output period."""

import argparse
import os
import sys
from pathlib import Path

from .waveform import WaveformError, crossings

BAND = 0.01
FINAL_SHARE = 0.1


def read_columns(path, count):
    """Time and count vectors from a wrdata file, which repeats the time before every vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file; the simulation wrote none")
    times, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(numbers) != 2 * count:
            raise WaveformError(f"{path}:{number}: {len(numbers)} columns, not {2 * count}")
        if times and numbers[0] < times[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        times.append(numbers[0])
        for index in range(count):
            vectors[index].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, vectors


def settle_time(times, values, band=BAND, final_share=FINAL_SHARE):
    """Time after which values stay within band of their mean over the last final_share of the run."""
    tail_start = times[-1] - final_share * (times[-1] - times[0])
    tail = [value for time, value in zip(times, values) if time >= tail_start]
    final = sum(tail) / len(tail)
    if final == 0:
        raise WaveformError("final value is zero, so a relative band has no meaning")
    limit = band * abs(final)
    outside = [time for time, value in zip(times, values) if abs(value - final) > limit]
    if outside and outside[-1] >= tail_start:
        raise WaveformError(f"not settled within {100 * band:g} % by the end of the run")
    return outside[-1] if outside else times[0]


def startup_time(times, loops, output, level):
    """End of the first whole output period that starts after every loop has settled."""
    settled = max(settle_time(times, values) for values in loops)
    edges = [edge for edge in crossings(times, output, level) if edge[0] > settled]
    if len(edges) < 3:
        raise WaveformError(f"loops settled at {settled * 1e6:.3g} us, but no whole output period follows")
    return edges[2][0], settled


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up time from a wrdata file of loop signals and OUT")
    parser.add_argument("file", help="wrdata columns: the loop signals, then OUT last")
    parser.add_argument("--loops", type=int, default=2, help="how many loop signals precede OUT")
    parser.add_argument("--level", type=float, help="OUT threshold in volts (default: half of $SIGNOFF_VDDD)")
    options = parser.parse_args(argv)
    level = options.level
    try:
        if level is None:
            level = float(os.environ["SIGNOFF_VDDD"]) / 2
        times, vectors = read_columns(options.file, options.loops + 1)
        end, settled = startup_time(times, vectors[:-1], vectors[-1], level)
    except (KeyError, ValueError):
        print("startup: no --level and no $SIGNOFF_VDDD", file=sys.stderr)
        return 1
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"# loops within {100 * BAND:g} % at {settled * 1e6:.3f} us")
    print(f"settle_us = {end * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
