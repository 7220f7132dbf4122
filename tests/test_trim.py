from pathlib import Path

import pytest

from azotick import trim

CASES = Path(__file__).parent / "cases"
KELVIN = 273.15


def sweep():
    temperatures, frequencies = [], []
    for line in (CASES / "ptat_sweep.csv").read_text().splitlines():
        if line.startswith("#"):
            continue
        temp, frequency = line.split(",")
        temperatures.append(float(temp))
        frequencies.append(float(frequency))
    return temperatures, frequencies


def test_frequency_proportional_to_temperature_trims_exactly():
    temperatures, frequencies = sweep()
    errors = trim.residuals(temperatures, frequencies)
    assert max(abs(error) for error in errors) < 1e-4


def test_period_linear_trim_would_be_wrong():
    temperatures, frequencies = sweep()
    periods = [1 / frequency for frequency in frequencies]
    fit = trim.fit(temperatures, periods)
    assert fit.reading(periods[0]) == pytest.approx(-37.6, abs=0.05)
    assert trim.worst(trim.residuals(temperatures, frequencies), temperatures)[0] == pytest.approx(0, abs=1e-4)


def test_known_bow():
    temperatures = [-25.0, 0.0, 50.0, 100.0, 105.0]
    frequencies = [80e3 + 400 * temp + 0.2 * temp**2 for temp in temperatures]
    errors = trim.residuals(temperatures, frequencies)
    slope = 400 + 0.2 * 100
    expected = [0.2 * temp * (temp - 100) / slope for temp in temperatures]
    assert errors == pytest.approx(expected, abs=1e-9)
    assert trim.worst(errors, temperatures) == pytest.approx((expected[0], -25.0))


@pytest.mark.parametrize("values, expected", [([1.5, -2.0], (-2.0, 2)), ([-2.0, 1.5], (-2.0, 1)), ([2.0, -1.5], (2.0, 1)), ([-1.5, 2.0], (2.0, 2))])
def test_worst_keeps_the_largest_magnitude_in_both_orders(values, expected):
    assert trim.worst(values, [1, 2]) == expected


def test_missing_trim_point_fails():
    with pytest.raises(trim.TrimError, match="no run at the trim point 100"):
        trim.fit([0.0, 50.0], [1.0, 2.0])


def test_supply_sensitivity_uses_the_trim_slope():
    fit = trim.fit([0.0, 100.0], [90e3, 127e3])
    low = {-25: (1.62, 80e3), 27: (1.62, 100e3)}
    high = {-25: (3.6, 80e3 + 370 * 1.98 * 0.5), 27: (3.6, 100e3 - 370 * 1.98 * 2)}
    value, where = trim.supply_sensitivity(low, high, fit)
    assert where == 27
    assert value == pytest.approx(-2.0, rel=1e-9)
