import math
from pathlib import Path

import pytest

from azotick.startup import read_columns, settle_time, startup_time
from azotick.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_known_settling():
    times, (fast, slow, out) = read_columns(CASES / "startup_tau5us.txt", 3)
    final_slow = sum(value for time, value in zip(times, slow) if time >= 90e-6) / len([time for time in times if time >= 90e-6])
    expected = -10e-6 * math.log((0.01 * final_slow + 0.6 - final_slow) / 0.6)
    assert settle_time(times, slow) == pytest.approx(expected, abs=0.2e-6)
    assert settle_time(times, fast) < settle_time(times, slow)
    end, settled = startup_time(times, [fast, slow], out, 0.6)
    assert settled == pytest.approx(expected, abs=0.2e-6)
    assert end == pytest.approx(57.0123e-6, abs=0.2e-6)


def test_loop_order_does_not_matter():
    times, (fast, slow, out) = read_columns(CASES / "startup_tau5us.txt", 3)
    assert startup_time(times, [slow, fast], out, 0.6) == startup_time(times, [fast, slow], out, 0.6)


def test_unsettled_run_fails():
    times = [index * 1e-6 for index in range(100)]
    ramp = [0.01 * index for index in range(1, 101)]
    with pytest.raises(WaveformError, match="not settled"):
        settle_time(times, ramp)


def test_no_period_after_settling_fails():
    times = [index * 1e-6 for index in range(100)]
    flat = [0.6] * 100
    with pytest.raises(WaveformError, match="no whole output period"):
        startup_time(times, [flat], [0.0] * 100, 0.6)


def test_wrong_column_count_and_missing_file_fail(tmp_path):
    with pytest.raises(WaveformError, match="6 columns, not 4"):
        read_columns(CASES / "startup_tau5us.txt", 2)
    with pytest.raises(WaveformError, match="no waveform file"):
        read_columns(tmp_path / "startup.txt", 3)
