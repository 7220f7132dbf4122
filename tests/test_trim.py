import math
from pathlib import Path

import pytest

from azotick import benches, trim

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


SLOPE = 370.0
SUPPLIES = [1.62, 1.8, 2.5, 3.3, 3.6]


def sweep_with_steps(temperature, steps):
    """Frequencies over SUPPLIES whose reading moves by the given C/V between each pair of neighbours."""
    frequencies, frequency = {}, 90e3 + SLOPE * temperature
    for index, volts in enumerate(SUPPLIES):
        if index:
            frequency += steps[index - 1] * SLOPE * (volts - SUPPLIES[index - 1])
        frequencies[volts] = frequency
    return frequencies


def linear_trim():
    return trim.fit([0.0, 100.0], [90e3, 90e3 + 100 * SLOPE])


def test_known_neighbour_slopes():
    steps = [0.1, 0.3, -0.2, 0.05]
    slopes = trim.supply_slopes(sweep_with_steps(27, steps), linear_trim())
    assert [pair for pair, _ in slopes] == list(zip(SUPPLIES, SUPPLIES[1:]))
    assert [slope for _, slope in slopes] == pytest.approx(steps, abs=1e-9)
    value, where = trim.supply_sensitivity({27: sweep_with_steps(27, steps)}, linear_trim())
    assert value == pytest.approx(0.3, abs=1e-9)
    assert where == (27, 1.8, 2.5)


def test_a_step_that_reverses_is_caught_between_equal_end_points():
    steps = [1.5, 0.0, 0.0, -0.9]
    frequencies = sweep_with_steps(-25, steps)
    assert frequencies[3.6] == pytest.approx(frequencies[1.62], rel=1e-12)
    value, where = trim.supply_sensitivity({-25: frequencies}, linear_trim())
    assert value == pytest.approx(1.5, abs=1e-9)
    assert where == (-25, 1.62, 1.8)


@pytest.mark.parametrize("cold, hot, expected", [
    ([0.2, -0.6, 0.1, 0.0], [0.4, 0.0, 0.0, 0.1], (-0.6, (-25, 1.8, 2.5))),
    ([0.4, 0.0, 0.0, 0.1], [0.2, -0.6, 0.1, 0.0], (-0.6, (105, 1.8, 2.5))),
    ([-0.2, 0.6, 0.1, 0.0], [-0.4, 0.0, 0.0, -0.1], (0.6, (-25, 1.8, 2.5))),
    ([-0.4, 0.0, 0.0, -0.1], [-0.2, 0.6, 0.1, 0.0], (0.6, (105, 1.8, 2.5))),
])
def test_steepest_step_in_both_orders(cold, hot, expected):
    sweeps = {-25: sweep_with_steps(-25, cold), 105: sweep_with_steps(105, hot)}
    value, where = trim.supply_sensitivity(sweeps, linear_trim())
    assert value == pytest.approx(expected[0], abs=1e-9)
    assert where == expected[1]


def test_supply_order_of_the_sweep_does_not_matter():
    frequencies = sweep_with_steps(27, [0.1, 0.3, -0.2, 0.05])
    backwards = dict(reversed(list(frequencies.items())))
    assert trim.supply_slopes(backwards, linear_trim()) == trim.supply_slopes(frequencies, linear_trim())


@pytest.mark.parametrize("frequencies, message", [
    ({1.62: 90e3, 1.8: math.nan}, "not a number"),
    ({1.62: 90e3, 1.8: "90.1e3"}, "not a number"),
    ({1.62: 90e3, 1.8: None}, "not a number"),
    ({1.62: 90e3, 1.8: 0.0}, "no frequency at 1.8 V"),
    ({1.62: 90e3}, "needs two supplies"),
    ({}, "needs two supplies"),
])
def test_garbled_or_missing_frequency_fails(frequencies, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.supply_slopes(frequencies, linear_trim())


def test_a_supply_missing_at_one_temperature_fails():
    sweeps = {-25: sweep_with_steps(-25, [0.1] * 4), 27: sweep_with_steps(27, [0.1] * 4)}
    del sweeps[27][2.5]
    with pytest.raises(trim.TrimError, match=r"the sweep at 27 C holds 1.62, 1.8, 3.3, 3.6 V"):
        trim.supply_sensitivity(sweeps, linear_trim())
    with pytest.raises(trim.TrimError, match="no supply sweep"):
        trim.supply_sensitivity({}, linear_trim())


# the specification takes the period at -25, -20, -10 ... 100 and 105 C
SPECIFICATION_GRID = [-25, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 105]


def test_the_trim_bench_reads_the_specification_grid():
    assert benches.TRIM_TEMPERATURES == SPECIFICATION_GRID
    trim.check_grid(benches.TRIM_TEMPERATURES)


@pytest.mark.parametrize("grid", [
    [-25, 0, 25, 50, 75, 100, 105],
    SPECIFICATION_GRID[:-1],
    SPECIFICATION_GRID[1:],
    SPECIFICATION_GRID[:7] + [35] + SPECIFICATION_GRID[8:],
    list(reversed(SPECIFICATION_GRID)),
])
def test_another_grid_fails(grid):
    with pytest.raises(trim.TrimError, match="not the specification's grid of 15"):
        trim.check_grid(grid)


@pytest.mark.parametrize("vdd, cold, warm", [
    (1.8, [1.8, 1.62, 3.6], [1.8, 1.62, 2.5, 3.3, 3.6]),
    (1.62, [1.62, 3.6], [1.62, 1.8, 2.5, 3.3, 3.6]),
    (3.6, [3.6, 1.62], [3.6, 1.62, 1.8, 2.5, 3.3]),
])
def test_supply_plan_keeps_five_supplies_at_27_c_and_the_ends_with_the_own_supply_elsewhere(vdd, cold, warm):
    plan = benches.supply_plan(vdd)
    assert plan == {-25: cold, 27: warm, 105: cold}


def test_the_supply_record_takes_every_supply_at_every_temperature():
    assert benches.supply_plan(1.62, every=True) == {temp: [1.62, 1.8, 2.5, 3.3, 3.6] for temp in (-25, 27, 105)}


def test_a_sweep_with_fewer_supplies_at_the_ends_passes_with_its_plan():
    sweeps = {-25: sweep_with_steps(-25, [0.1] * 4), 27: sweep_with_steps(27, [0.2, 0.4, 0.1, 0.3])}
    sweeps[-25] = {volts: sweeps[-25][volts] for volts in (1.62, 1.8, 3.6)}
    plan = {-25: [1.8, 1.62, 3.6], 27: SUPPLIES}
    value, where = trim.supply_sensitivity(sweeps, linear_trim(), plan)
    assert value == pytest.approx(0.4, abs=1e-9) and where == (27, 1.8, 2.5)
    del sweeps[-25][1.8]
    with pytest.raises(trim.TrimError, match=r"the sweep at -25 C holds 1.62, 3.6 V, not 1.62, 1.8, 3.6 V"):
        trim.supply_sensitivity(sweeps, linear_trim(), plan)
