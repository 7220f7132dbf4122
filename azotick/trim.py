"""Two-point trim of the sensor's frequency and its residual error."""

from dataclasses import dataclass

TRIM_LOW = 0.0
TRIM_HIGH = 100.0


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


def supply_sensitivity(low_supply, high_supply, trim):
    """Reading shift per volt between two supplies, in C/V.

    low_supply and high_supply map (temperature) to (volts, frequency).
    """
    shifts, temperatures = [], []
    for temperature in sorted(low_supply):
        (volts_low, f_low), (volts_high, f_high) = low_supply[temperature], high_supply[temperature]
        if volts_high == volts_low:
            raise TrimError("both supplies are equal")
        shifts.append((f_high - f_low) / trim.slope / (volts_high - volts_low))
        temperatures.append(temperature)
    return worst(shifts, temperatures)
