import math

import numpy as np
import pytest

from azotick import noise


def flat(level, low=0.1, high=1e8):
    frequencies = np.geomspace(low, high, 200)
    return frequencies, np.full_like(frequencies, level)


def test_period_per_kelvin():
    assert noise.period_per_kelvin(100.64e3, 310.7) == pytest.approx(30.68e-9, rel=1e-3)


def test_white_count():
    assert noise.white_count(6.136e-9, 3.068e-9) == 4
    assert noise.white_count(3.0e-9, 3.068e-9) == 1


def test_band_rms_of_white_noise():
    frequencies, density = flat(100e-9)
    assert noise.band_rms(frequencies, density, 1e3, 1e6) == pytest.approx(100e-9 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_sampled_sum_of_white_noise_grows_with_count():
    # band of two sample rates, so the samples are independent
    period, high, level = 10e-6, 2 / 10e-6, 1e-6
    frequencies, density = flat(level)
    single = level ** 2 * high
    for count in (1, 10, 40):
        variance = noise.sampled_sum_variance(frequencies, density, period, count, high)
        assert variance == pytest.approx(count * single, rel=0.02)


def test_integral_of_white_noise():
    frequencies, density = flat(1e-5)
    length = 1e-3
    assert noise.integrated_variance(frequencies, density, length, 1e6) == pytest.approx(1e-10 * length / 2, rel=0.02)


def test_white_part_drops_flicker():
    frequencies = np.geomspace(1, 1e6, 61)
    density = 1e-7 * np.sqrt(1 + 1e4 / frequencies)
    _, white = noise.white_part(frequencies, density, corner=1e5)
    assert white[0] == pytest.approx(1e-7 * math.sqrt(1.1), rel=1e-3)
    assert white[-1] == density[-1]


def test_threshold_noise_counts_twice():
    period, high = 10e-6, 2 / 10e-6
    frequencies, density = flat(1e-6)
    ramp, per_kelvin = 64.6e3, 30e-9
    error = noise.reading_error([1], period, ramp, per_kelvin, [(frequencies, density)], None, high)[0]
    assert error * per_kelvin == pytest.approx(2 * 1e-6 * math.sqrt(high) / ramp, rel=0.02)
