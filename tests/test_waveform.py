from pathlib import Path

import pytest

from azotick.waveform import WaveformError, period, read_wrdata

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
