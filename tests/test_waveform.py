import math
from pathlib import Path

import pytest

from azotick.waveform import (PERIOD_TOLERANCE, TooShort, Unsettled, WaveformError, at, halfway_down, period, read_columns,
                              read_wrdata, remaining_drift, settled_period, threshold_timing)

CASES = Path(__file__).parent / "cases"


def measure(name):
    return period(*read_wrdata(CASES / name), 0.6)


def test_known_square_wave():
    measured = measure("square_10us_50pct.txt")
    assert measured.seconds == pytest.approx(10e-6, rel=1e-6)
    assert measured.frequency == pytest.approx(100e3, rel=1e-6)
    assert measured.duty == pytest.approx(0.5, abs=1e-6)
    assert measured.cycles == 2


def test_swapped_edges_give_the_same_period_and_duty():
    measured = measure("square_10us_50pct_inverted.txt")
    assert measured.seconds == pytest.approx(10e-6, rel=1e-6)
    assert measured.duty == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("name, duty", [("square_10us_30pct.txt", 0.3), ("square_10us_70pct.txt", 0.7)])
def test_unequal_edge_intervals_in_both_orders(name, duty):
    measured = measure(name)
    assert measured.seconds == pytest.approx(10e-6, rel=1e-6)
    assert measured.duty == pytest.approx(duty, abs=1e-6)


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match=r"garbled_wave.txt:4: not a time and a value"):
        read_wrdata(CASES / "garbled_wave.txt")


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="no waveform file"):
        read_wrdata(CASES / "no_such_wave.txt")


def test_edges_before_the_settling_time_are_ignored():
    times, values = read_wrdata(CASES / "square_10us_30pct.txt")
    measured = period(times, values, 0.6, after=4e-6)
    assert measured.seconds == pytest.approx(10e-6, rel=1e-6)
    assert measured.duty == pytest.approx(0.3, abs=1e-6)
    assert measured.cycles == 1


def test_too_few_edges_fail():
    with pytest.raises(WaveformError, match="a whole period needs three"):
        period([0.0, 1e-6, 2e-6, 3e-6], [0.0, 1.2, 1.2, 1.2], 0.6)


def settling_wave(periods, high=0.5, level=1.2, step=100e-9):
    """OUT as a square wave, starting high, whose successive periods are given, sampled at its edges and every step."""
    edges, time = [], 0.0
    for length in periods:
        edges += [time + high * length, time + length]
        time += length
    times = sorted({index * step for index in range(int(time / step) + 1)} | set(edges) | {edge + 1e-9 for edge in edges})
    values = []
    for at in times:
        passed = sum(1 for edge in edges if edge < at)
        values.append(level if passed % 2 == 0 else 0.0)
    return times, values


def geometric(ratio, first, count=5, final=10e-6):
    return [final * (1 + first * ratio**index) for index in range(count)]


def test_remaining_drift_of_a_geometric_decay():
    periods = geometric(0.25, 1e-3, count=3)
    assert remaining_drift(periods) == pytest.approx(1e-3 * 0.25**2 / (1 + 1e-3 * 0.25**2), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_remaining_drift_is_the_same_for_rising_and_falling_periods(sign):
    assert remaining_drift(geometric(0.5, sign * 2e-4, count=3)) == pytest.approx(2e-4 * 0.25, rel=1e-3)


def test_growing_or_steady_change_never_counts_as_settled():
    assert remaining_drift([10e-6, 10.0002e-6, 10.0006e-6]) == math.inf
    assert remaining_drift([10e-6, 10.0002e-6, 10.0004e-6]) == math.inf


def test_steps_within_the_solver_scatter_count_as_settled():
    assert remaining_drift([10e-6, 10.00003e-6, 10.00002e-6]) == pytest.approx(1e-6, rel=1e-3)
    assert remaining_drift([10e-6, 10.000002e-6, 10.000092e-6]) == pytest.approx(9e-6, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_settles_within_the_last_step(sign):
    decaying = [10e-6, 10e-6 * (1 + sign * 100e-6), 10e-6 * (1 + sign * 50e-6)]
    assert remaining_drift(decaying) == pytest.approx(50e-6 * 0.5 / 1.5, rel=1e-3)
    scattered = [10e-6, 10e-6 * (1 - sign * 80e-6), 10e-6 * (1 + sign * 10e-6)]
    assert remaining_drift(scattered) == pytest.approx(90e-6 / 2, rel=1e-3)


@pytest.mark.parametrize("periods", [[10e-6, 10e-6], [10e-6, math.nan, 10e-6], [10e-6, -10e-6, 10e-6]])
def test_remaining_drift_refuses_a_garbled_series(periods):
    with pytest.raises(WaveformError, match="three positive values"):
        remaining_drift(periods)


def test_settled_period_and_the_rising_edge_where_it_settled():
    times, values = settling_wave([10.5e-6] + geometric(0.2, 2e-4, count=5))
    measured = settled_period(times, values, 0.6)
    assert measured.seconds == pytest.approx(10e-6 * (1 + 2e-4 * 0.2**4), rel=1e-7)
    assert measured.duty == pytest.approx(0.5, abs=1e-6)
    assert measured.rises == 5
    # the third and fourth whole periods, which the check compared at the fifth rising edge
    assert measured.change == pytest.approx(2e-4 * (0.2**2 - 0.2**3), rel=1e-3)


def test_slow_decay_fails_though_the_last_change_is_small():
    times, values = settling_wave([10.5e-6] + geometric(0.9, 2e-4, count=5))
    change = 2e-4 * 0.9**3 * 0.1
    assert change < PERIOD_TOLERANCE
    with pytest.raises(Unsettled, match=r"leaves 1[0-9]{2}\.[0-9] ppm to come"):
        settled_period(times, values, 0.6)


def test_two_rising_edges_are_too_short():
    times, values = settling_wave([10.5e-6, 10e-6])
    with pytest.raises(TooShort, match="2 rising edges; the first period and two whole periods after it need three"):
        settled_period(times, values, 0.6)


def test_two_whole_periods_within_the_noise_settle():
    times, values = settling_wave([10.5e-6, 10e-6, 10e-6 * (1 + 4e-6)])
    measured = settled_period(times, values, 0.6)
    assert measured.seconds == pytest.approx(10e-6 * (1 + 4e-6), rel=1e-9)
    assert measured.rises == 3
    assert measured.change == pytest.approx(4e-6, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_two_whole_periods_beyond_the_noise_fail_in_both_orders(sign):
    times, values = settling_wave([10.5e-6, 10e-6, 10e-6 * (1 + sign * 12e-6)])
    with pytest.raises(Unsettled, match=r"the two whole periods differ by 12\.0 ppm, above the 10 ppm"):
        settled_period(times, values, 0.6)


def test_a_third_whole_period_is_judged_by_its_decay_once_two_differ():
    times, values = settling_wave([10.5e-6] + geometric(0.1, 30e-6, count=3))
    measured = settled_period(times, values, 0.6)
    assert measured.rises == 4
    assert measured.change == pytest.approx(30e-6 * 0.09, rel=1e-2)


def test_vh_is_not_judged_over_two_whole_periods():
    times, values = settling_wave([10.5e-6, 10e-6, 10e-6])
    drifting = [0.6 * (1 - 1e-4 * time / times[-1]) for time in times]
    assert settled_period(times, values, 0.6, reference=drifting).rises == 3


def triangle(top=0.6, bottom=0.3, slope=0.06e6, cycles=2):
    """A ramp that starts at the top, falls to the bottom and climbs back, with its time as the probe."""
    times, values, time, value = [0.0], [top], 0.0, top
    for _ in range(cycles):
        for target in (bottom, top):
            time += abs(target - value) / slope
            times.append(time)
            values.append(target)
            value = target
    return times, values


def test_halfway_down_known_answer():
    times, ramp = triangle()
    high, low = [0.6] * len(times), [0.3] * len(times)
    # the second fall passes 0.45 V a quarter cycle after the second cycle starts
    assert halfway_down(times, ramp, high, low, times) == pytest.approx(10e-6 + 2.5e-6, rel=1e-9)


def test_halfway_down_without_a_fall_fails():
    times = [0.0, 1e-6, 2e-6]
    with pytest.raises(TooShort, match="never falls through halfway"):
        halfway_down(times, [0.3, 0.45, 0.6], [0.6] * 3, [0.3] * 3, times)


def test_a_value_outside_the_waveform_fails():
    with pytest.raises(WaveformError, match="no sample around 3 us"):
        at([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], 3e-6)


def relaxation(name):
    times, (out, high, low, ramp, reset, set_) = read_columns(CASES / name, 6)
    return settled_period(times, out, 0.6, reference=high), threshold_timing(times, ramp, high, low, reset, set_, 0.6)


@pytest.mark.parametrize("name, high, low, overshoot", [
    ("relaxation_high_slower.txt", 200.5e-9, 150.5e-9, 0.2e-6 * 2.2 + 0.15e-6 * (1 + 1 / 1.2)),
    ("relaxation_low_slower.txt", 150.5e-9, 200.5e-9, 0.15e-6 * 2.2 + 0.2e-6 * (1 + 1 / 1.2)),
])
def test_known_comparator_delays_in_both_orders(name, high, low, overshoot):
    measured, timing = relaxation(name)
    assert timing.delay_high == pytest.approx(high, abs=1e-12)
    assert timing.delay_low == pytest.approx(low, abs=1e-12)
    assert timing.ramp == pytest.approx(0.3 / 0.06e6 + 0.3 / 0.05e6, rel=1e-9)
    assert timing.overshoot == pytest.approx(overshoot, rel=1e-6)
    assert timing.cycle == pytest.approx(measured.seconds, rel=1e-9)
    assert max(timing.delay_high, timing.delay_low) == pytest.approx(200.5e-9, abs=1e-12)


def test_garbled_relaxation_file_fails():
    with pytest.raises(WaveformError, match=r"relaxation_garbled.txt:3: 6 columns, not 12"):
        read_columns(CASES / "relaxation_garbled.txt", 6)


def test_capacitor_that_never_reaches_vh_fails():
    times, (out, high, low, ramp, reset, set_) = read_columns(CASES / "relaxation_high_slower.txt", 6)
    flat = [0.5] * len(times)
    with pytest.raises(TooShort, match="0 upward crossings of VH"):
        threshold_timing(times, flat, high, low, reset, set_, 0.6)


def test_comparator_that_never_trips_fails():
    times, (out, high, low, ramp, reset, set_) = read_columns(CASES / "relaxation_high_slower.txt", 6)
    with pytest.raises(WaveformError, match="reset does not rise"):
        threshold_timing(times, ramp, high, low, [0.0] * len(times), set_, 0.6)
