"""Edge timing of the sensor's square wave, read from an ngspice wrdata file."""

import bisect
import math
import os
from dataclasses import dataclass
from pathlib import Path


# 20 ppm of frequency is 0.008 C at 105 C, or 0.084 C/V over the 0.18 V step of the supply sweep
# VL is a fixed share of VH, so a share of VH moves the window and the frequency by as much
PERIOD_TOLERANCE = 20e-6
VH_TOLERANCE = 20e-6

# steps up to this size are the solver's scatter (9 ppm seen), so their ratio tells nothing about the decay
STEP_NOISE = 10e-6

# rising edges that hold the discarded first period and two or three whole periods after it
TWO_PERIODS, THREE_PERIODS = 3, 4


class WaveformError(Exception):
    """The waveform is missing, garbled or holds no whole period."""


class TooShort(WaveformError):
    """The waveform ends before the edges that a measurement needs."""


class Unsettled(WaveformError):
    """The period is still moving at the end of the waveform."""


@dataclass(frozen=True)
class Period:
    """A settled period; rises and change describe the settling (see settled_period).

    dummy_side is the sink's dummy node halfway down the last discharge, where an oscillator run has it.
    """

    seconds: float
    duty: float
    cycles: int
    rises: int = 0
    change: float = 0.0
    dummy_side: float | None = None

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
        if not all(math.isfinite(number) for number in numbers):
            raise WaveformError(f"{path}:{number}: not a finite number: {line[:60]!r}")
        if times and numbers[0] < times[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        times.append(numbers[0])
        for index in range(count):
            vectors[index].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, vectors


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


def mean(times, values, start, end):
    """Time average of a piecewise linear waveform from start to end."""
    if end <= start or start < times[0] or end > times[-1]:
        raise WaveformError(f"no samples over {start * 1e6:g} to {end * 1e6:g} us")
    area = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], end)
        if high <= low:
            continue
        slope = (values[index] - values[index - 1]) / (times[index] - times[index - 1])
        at = lambda time: values[index - 1] + slope * (time - times[index - 1])
        area += 0.5 * (at(low) + at(high)) * (high - low)
    return area / (end - start)


def remaining_drift(values):
    """How far the settled value may still lie from the last of three successive ones, as a share of it.

    Steps of one sign are taken to decay geometrically with the ratio r of the second to the first,
    so the rest of the series adds the last step times r/(1 - r), and a step that does not shrink
    gives infinity. Steps that change sign ring or scatter about the settled value, which then lies
    within the last step, at most r/(1 + r) of it away or half of it once r reaches 1. A step within
    STEP_NOISE is taken as settled.
    """
    if len(values) != 3 or not all(math.isfinite(value) and value > 0 for value in values):
        raise WaveformError(f"three positive values are needed, not {values!r}")
    first, second, last = values
    earlier, later = (second - first) / last, (last - second) / last
    if abs(later) <= STEP_NOISE:
        return abs(later)
    ratio = abs(later) / abs(earlier) if earlier else math.inf
    if earlier * later < 0:
        ratio = min(ratio, 1.0)
        return abs(later) * ratio / (1 + ratio)
    if ratio >= 1:
        return math.inf
    return abs(later) * ratio / (1 - ratio)


def unsettled(times, rises, tolerance, reference, drift):
    """Why the period that ends at the last of rises has not settled, or None.

    Four or more rising edges give the last three periods, their decay and VH's means over them.
    Three give two whole periods and one step with no decay ratio, which must then lie within
    STEP_NOISE. VH's means are not judged there, because a start halfway down a ramp leaves a
    charge on the thresholds' filters that moves VH and VL together by up to 100 ppm over the first
    period while the period itself moves by a few ppm.
    """
    last = rises[-4:]
    spans = list(zip(last, last[1:]))
    periods = [after - before for before, after in spans]
    if len(periods) == 2:
        step = abs(periods[1] - periods[0]) / periods[1]
        if step > STEP_NOISE:
            return (f"not settled: the two whole periods differ by {step * 1e6:.1f} ppm, above the "
                    f"{STEP_NOISE * 1e6:g} ppm within which a single step is taken as settled")
        return None
    change = abs(periods[2] - periods[1]) / periods[2]
    if change > tolerance:
        return f"not settled: the last two periods differ by {change * 1e6:.1f} ppm, above {tolerance * 1e6:g} ppm"
    series = [("period", periods, tolerance, 1e-9, "ns")]
    if reference is not None:
        series.append(("VH's mean", [mean(times, reference, before, after) for before, after in spans], drift, 1e-6, "uV"))
    for name, values, bound, scale, unit in series:
        left = remaining_drift(values)
        if left > bound:
            steps = ", ".join(f"{(after - before) / scale:+.3g}" for before, after in zip(values, values[1:]))
            return (f"not settled: the {name} steps by {steps} {unit} from one period to the next, which leaves "
                    f"{left * 1e6:.1f} ppm to come, above {bound * 1e6:g} ppm")
    return None


def settled_period(times, values, level, tolerance=PERIOD_TOLERANCE, reference=None, drift=VH_TOLERANCE):
    """The last whole period between rising edges, once the period has settled within tolerance.

    The first rising edge ends the first period, which starts from the held capacitor and is discarded.
    Of the last three whole periods after it, the last two must differ by less than tolerance, and their
    decay must leave less than tolerance still to come. reference, when given, is VH, whose means
    over the same periods must leave less than drift to come; a plain sample of VH would carry the
    comparator kickback. Two whole periods are enough where they differ by no more than STEP_NOISE
    (see unsettled). The result's rises is the fewest rising edges after which all this held,
    so a like run can stop there, and its change is the relative step between the last two periods
    that the check compared at that edge.
    """
    rises = [time for time, direction in crossings(times, values, level) if direction > 0]
    if len(rises) < TWO_PERIODS:
        raise TooShort(f"{len(rises)} rising edges; the first period and two whole periods after it need three")
    problem = unsettled(times, rises, tolerance, reference, drift)
    if problem:
        raise Unsettled(problem)
    falls = [time for time, direction in crossings(times, values, level) if direction < 0 and rises[-2] < time < rises[-1]]
    if len(falls) != 1:
        raise WaveformError(f"{len(falls)} falling edges within the last period, not one")
    fewest = next(count for count in range(TWO_PERIODS, len(rises) + 1)
                  if not unsettled(times, rises[:count], tolerance, reference, drift))
    length = rises[-1] - rises[-2]
    before, last = (after - start for start, after in zip(rises[fewest - 3:fewest - 1], rises[fewest - 2:fewest]))
    return Period(seconds=length, duty=(falls[0] - rises[-2]) / length, cycles=1, rises=fewest,
                  change=abs(last - before) / last)


def at(times, values, time):
    """A piecewise linear waveform's value at time."""
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"no sample around {time * 1e6:g} us")
    index = max(1, bisect.bisect_left(times, time))
    before, after = times[index - 1], times[index]
    share = (time - before) / (after - before) if after > before else 0.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def halfway_down(times, ramp, high, low, probe):
    """probe's value where the ramp last falls through halfway between low and high."""
    middle = [value - (top + bottom) / 2 for value, top, bottom in zip(ramp, high, low)]
    downs = [time for time, direction in crossings(times, middle, 0.0) if direction < 0]
    if not downs:
        raise TooShort("the ramp never falls through halfway between its thresholds")
    return at(times, probe, downs[-1])


@dataclass(frozen=True)
class Thresholds:
    """Timing of one capacitor cycle against VH and VL."""

    cycle: float
    ramp: float
    delay_high: float
    delay_low: float

    @property
    def overshoot(self):
        """Time that the loop delays add to the cycle beyond the two ramps."""
        return self.cycle - self.ramp


@dataclass(frozen=True)
class Cycle:
    """Crossing times of the last whole capacitor cycle: VH up (begin), VH down, VL down, VL up and VH up (end)."""

    begin: float
    high_down: float
    low_down: float
    low_up: float
    end: float


def last_cycle(times, ramp, high, low):
    over_high = crossings(times, [value - threshold for value, threshold in zip(ramp, high)], 0.0)
    over_low = crossings(times, [value - threshold for value, threshold in zip(ramp, low)], 0.0)
    ups = [time for time, direction in over_high if direction > 0]
    if len(ups) < 2:
        raise TooShort(f"{len(ups)} upward crossings of VH; a whole capacitor cycle needs two")
    begin, end = ups[-2], ups[-1]
    inside = lambda edges, direction: [time for time, step in edges if step == direction and begin < time < end]
    high_down, low_down, low_up = inside(over_high, -1), inside(over_low, -1), inside(over_low, 1)
    if not (len(high_down) == len(low_down) == len(low_up) == 1 and high_down[0] < low_down[0] < low_up[0]):
        raise WaveformError(f"the capacitor cycle from {begin * 1e6:.4f} to {end * 1e6:.4f} us does not cross "
                            f"VH down, VL down and VL up once each in that order")
    return Cycle(begin, high_down[0], low_down[0], low_up[0], end)


def threshold_timing(times, ramp, high, low, reset, set_, level):
    """Comparator delays and ramp time in the last whole capacitor cycle, from VH crossed upwards to the next crossing.

    Each delay runs from the capacitor crossing a threshold to the comparator's output (reset or
    set) rising through level. The ramp time is what the capacitor spends between the thresholds,
    so the rest of the cycle is the overshoot that the whole loop delay adds.
    """
    cycle = last_cycle(times, ramp, high, low)

    def trip(signal, after, name):
        rising = [time for time, direction in crossings(times, signal, level) if direction > 0 and after < time < cycle.end]
        if not rising:
            raise WaveformError(f"{name} does not rise through {level:g} V between {after * 1e6:.4f} and {cycle.end * 1e6:.4f} us")
        return rising[0] - after

    return Thresholds(cycle=cycle.end - cycle.begin, ramp=(cycle.low_down - cycle.high_down) + (cycle.end - cycle.low_up),
                      delay_high=trip(reset, cycle.begin, "reset"), delay_low=trip(set_, cycle.low_down, "set"))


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
