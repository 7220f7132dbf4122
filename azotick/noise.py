"""Period jitter and reading noise estimated from .noise spectra of the comparators, the reference and the charge current.

ngspice's devices are silent in transient, so these figures are estimates. A threshold noise v on
one crossing moves the capacitor's turning point by v, which lengthens both ramps of that cycle, so
N periods accumulate (2 / S) times the sum of the threshold noise sampled once a period at each
threshold. Current noise changes the slope and is integrated over the whole interval.
"""

import argparse
import math
from pathlib import Path

import numpy as np

KELVIN = 273.15


def read_spectrum(path):
    """Frequencies and densities (per root hertz) from a wrdata file, whose second column is the first vector."""
    columns = np.loadtxt(path)
    return columns[:, 0], columns[:, 1]


def white_part(frequencies, density, corner=10e3):
    """The spectrum with its density below corner held at the value at corner, which drops the flicker noise."""
    level = np.exp(np.interp(math.log(corner), np.log(frequencies), np.log(density)))
    return frequencies, np.where(frequencies < corner, level, density)


def band_rms(frequencies, density, low, high):
    """Root of the integrated power between low and high, on the simulated grid."""
    grid = np.geomspace(low, high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def power_on(grid, frequencies, density, high):
    """Spectral power interpolated in log-log onto grid, cut off above high."""
    power = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density ** 2)))
    return np.where(grid <= high, power, 0.0)


def sampled_sum_variance(frequencies, density, period, count, high):
    """Variance of the sum of count samples taken one period apart, from the one-sided spectrum up to high."""
    low = frequencies[0]
    step = 1 / (16 * count * period)
    grid = np.unique(np.concatenate([np.geomspace(low, min(high, 1 / (count * period)), 2000),
                                     np.arange(low, high, step), [high]]))
    denominator = np.sin(math.pi * grid * period)
    numerator = np.sin(math.pi * grid * count * period)
    kernel = np.where(np.abs(denominator) > 1e-9, (numerator / np.where(denominator == 0, 1, denominator)) ** 2, count ** 2)
    return float(np.trapezoid(power_on(grid, frequencies, density, high) * kernel, grid))


def integrated_variance(frequencies, density, length, high):
    """Variance of the integral over length of a process with the given one-sided spectrum."""
    low = frequencies[0]
    grid = np.unique(np.concatenate([np.geomspace(low, high, 4000), np.arange(low, high, 1 / (16 * length)), [high]]))
    kernel = (np.sin(math.pi * grid * length) / (math.pi * grid)) ** 2
    return float(np.trapezoid(power_on(grid, frequencies, density, high) * kernel, grid))


def white_count(jitter, resolution):
    """Periods to average for a given resolution (seconds of period) when period jitter is white."""
    return math.ceil((jitter / resolution) ** 2)


def period_per_kelvin(frequency, slope):
    """Change of period for one kelvin, from the frequency and its slope in Hz/K."""
    return slope / frequency ** 2


def reading_error(counts, period, slope_ramp, per_kelvin, thresholds=(), current=None, high=None):
    """Reading error (kelvin, one sigma) after each count of periods.

    thresholds holds spectra of noise sampled once a period on a threshold (V per root hertz);
    current is the relative spectrum of the charge current (per root hertz).
    """
    errors = []
    for count in counts:
        variance = sum(sampled_sum_variance(f, d, period, count, high) for f, d in thresholds) * (2 / slope_ramp) ** 2
        if current is not None:
            variance += integrated_variance(*current, count * period, 1 / (2 * period))
        errors.append(math.sqrt(variance) / (count * per_kelvin))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter and reading noise from .noise spectra")
    parser.add_argument("comparator", type=Path, help="run folder of benches/noise_comparator.sp")
    parser.add_argument("reference", type=Path, help="run folder of benches/noise_reference.sp")
    parser.add_argument("--frequency", type=float, default=100.64e3)
    parser.add_argument("--slope", type=float, default=310.7, help="Hz/K")
    parser.add_argument("--ramp", type=float, default=64.6e3, help="V/s")
    parser.add_argument("--delay", type=float, default=150e-9)
    parser.add_argument("--charge", type=float, default=103e-9, help="A at the ichg pin")
    parser.add_argument("--resolution", type=float, default=0.1, help="K")
    options = parser.parse_args(argv)

    period = 1 / options.frequency
    high = 1 / (2 * options.delay)
    per_kelvin = period_per_kelvin(options.frequency, options.slope)
    comparators = [read_spectrum(options.comparator / name) for name in ("noise_high.txt", "noise_low.txt")]
    window = read_spectrum(options.reference / "noise_window.txt")
    charge_f, charge_d = read_spectrum(options.reference / "noise_charge.txt")
    current = (charge_f, charge_d * 1e-6 / options.charge)

    print(f"period {period * 1e6:.4f} us, {per_kelvin * 1e9:.3f} ns/K, {options.resolution:g} K is {options.resolution * per_kelvin * 1e9:.3f} ns")
    for name, (f, d) in zip(("vh comparator", "vl comparator"), comparators):
        rms = band_rms(f, d, 1e3, high)
        print(f"{name}: {rms * 1e6:.1f} uV rms from 1 kHz to {high / 1e6:.2f} MHz, {rms / options.ramp * 1e9:.2f} ns a crossing")
    for name in ("vh", "vl", "window"):
        f, d = read_spectrum(options.reference / f"noise_{name}.txt")
        print(f"reference {name}: {band_rms(f, d, 1e3, high) * 1e6:.1f} uV rms from 1 kHz to {high / 1e6:.2f} MHz, "
              f"{band_rms(f, d, f[0], 1e3) * 1e6:.1f} uV rms from {f[0]:g} Hz to 1 kHz")
    print(f"charge current: {band_rms(*current, 1e3, 1 / (2 * period)) * 1e6:.1f} ppm rms from 1 kHz to {0.5 / period / 1e3:.0f} kHz, "
          f"{band_rms(*current, current[0][0], 1e3) * 1e6:.1f} ppm from {current[0][0]:g} Hz to 1 kHz")

    # white-equivalent period jitter: the accumulated error of many periods over root N
    many = 2000
    parts = {"comparators": (comparators, None), "reference": ([window], None), "charge current": ([], current)}
    total = 0.0
    for name, (thresholds, slope_noise) in parts.items():
        white = [white_part(*spectrum) for spectrum in thresholds]
        white_current = white_part(*slope_noise) if slope_noise else None
        error = reading_error([many], period, options.ramp, per_kelvin, white, white_current, high)[0]
        jitter = error * many * per_kelvin / math.sqrt(many)
        total += jitter ** 2
        print(f"{name}: {jitter * 1e9:.2f} ns white period jitter, flicker dropped below 10 kHz")
    total = math.sqrt(total)
    print(f"white period jitter {total * 1e9:.2f} ns, {white_count(total, options.resolution * per_kelvin)} periods for {options.resolution:g} K")

    counts = [1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000]
    errors = reading_error(counts, period, options.ramp, per_kelvin, comparators + [window], current, high)
    print("periods  reading_error_k  jitter_ns_per_period")
    for count, error in zip(counts, errors):
        print(f"{count:7d}  {error:15.4f}  {error * count * per_kelvin / math.sqrt(count) * 1e9:20.2f}")


if __name__ == "__main__":
    main()
