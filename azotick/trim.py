"""Two-point trim of the sensor's frequency and its residual error."""

import math
from dataclasses import dataclass

TRIM_LOW = 0.0
TRIM_HIGH = 100.0

# the specification's temperatures for the period; a coarser grid can step over the top of the bow
GRID = (-25.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0, 100.0, 105.0)


class TrimError(Exception):
    """The sweep cannot be trimmed."""


@dataclass(frozen=True)
class Trim:
    """Reading linear in frequency through the two trim points, since f is proportional to T."""

    low: float
    high: float
    f_low: float
    f_high: float

    @property
    def slope(self):
        return (self.f_high - self.f_low) / (self.high - self.low)

    def reading(self, frequency):
        return self.low + (frequency - self.f_low) / self.slope


def fit(temperatures, frequencies, low=TRIM_LOW, high=TRIM_HIGH):
    table = dict(zip(temperatures, frequencies))
    if len(table) != len(temperatures) or len(temperatures) != len(frequencies):
        raise TrimError("temperatures and frequencies do not pair up one to one")
    for point in (low, high):
        if point not in table:
            raise TrimError(f"no run at the trim point {point:g} C")
    if table[high] == table[low]:
        raise TrimError("equal frequency at both trim points")
    return Trim(low, high, table[low], table[high])


def check_grid(temperatures):
    """Fails unless temperatures are the specification's grid, in order."""
    if [float(temperature) for temperature in temperatures] != list(GRID):
        held = ", ".join(f"{temperature:g}" for temperature in temperatures)
        raise TrimError(f"the temperatures {held} C are not the specification's grid of {len(GRID)}")


def residuals(temperatures, frequencies, low=TRIM_LOW, high=TRIM_HIGH):
    """Reading minus temperature at every point, in C."""
    trim = fit(temperatures, frequencies, low, high)
    return [trim.reading(frequency) - temperature for temperature, frequency in zip(temperatures, frequencies)]


def worst(values, keys):
    """The value of largest magnitude, with its key; the sign is kept."""
    if not values:
        raise TrimError("no values")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return values[index], keys[index]


def supply_slopes(frequencies, trim):
    """Reading change per volt between each pair of neighbouring supplies at one temperature, in C/V.

    frequencies maps supply volts to frequency. Returns ((low, high), slope) pairs in supply order.
    """
    if len(frequencies) < 2:
        raise TrimError(f"a supply slope needs two supplies, not {len(frequencies)}")
    for volts, frequency in frequencies.items():
        for value in (volts, frequency):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"not a number in the supply sweep: {value!r}")
        if frequency <= 0:
            raise TrimError(f"no frequency at {volts:g} V: {frequency!r}")
    supplies = sorted(frequencies)
    return [((low, high), (frequencies[high] - frequencies[low]) / trim.slope / (high - low))
            for low, high in zip(supplies, supplies[1:])]


def supply_sensitivity(sweeps, trim, plan=None):
    """Steepest reading change per volt between neighbouring supplies, with (temperature, low, high).

    sweeps maps temperature to {volts: frequency}. plan maps each temperature to the supplies that its
    sweep must hold; without it, every sweep must hold the supplies of the coldest. Judging each step
    keeps a steep or reversing step between the end points from being averaged away.
    """
    if not sweeps:
        raise TrimError("no supply sweep")
    if plan is None:
        plan = {temperature: list(sweeps[min(sweeps)]) for temperature in sweeps}
    slopes, places = [], []
    for temperature in sorted(sweeps):
        frequencies = sweeps[temperature]
        steps = supply_slopes(frequencies, trim)
        expected = sorted(plan.get(temperature, ()))
        if sorted(frequencies) != expected:
            held = ", ".join(f"{volts:g}" for volts in sorted(frequencies))
            raise TrimError(f"the sweep at {temperature:g} C holds {held} V, not {', '.join(f'{volts:g}' for volts in expected)} V")
        for (low, high), slope in steps:
            slopes.append(slope)
            places.append((temperature, low, high))
    return worst(slopes, places)
