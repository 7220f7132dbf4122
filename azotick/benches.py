"""Command benches of the sensor: trim, supply and VDDD sensitivity, run by signoff per corner and sample."""

import argparse
import os
import sys

from . import runs, trim

TRIM_TEMPERATURES = list(trim.GRID)
SUPPLY_TEMPERATURES = [-25, 27, 105]
SUPPLIES = [1.62, 1.8, 2.5, 3.3, 3.6]
# CI takes the five supplies at 27 C and only the range's end points and the corner's own supply at
# the temperature ends; the supply record sets this variable to take all five at every temperature
SUPPLY_TNOM = 27
EVERY_SUPPLY = "AZOTICK_EVERY_SUPPLY"
VDDD_LOW, VDDD_HIGH = 1.08, 1.32


def sweep(header, netlist, folder, temperatures, vdd, vddd, prefix="trim"):
    """Settled Periods at the temperatures in turn; each run's length is guessed from the run before it."""
    periods = []
    for temp in temperatures:
        guess = runs.scaled(periods[-1], temperatures[len(periods) - 1], temp) if periods else None
        periods.append(runs.oscillation(folder / runs.folder_name(prefix, temp), header, netlist, temp, vdd, vddd, guess)[0])
    return periods


def osc_bench():
    header, netlist, folder = runs.bench_paths()
    temp, vdd, vddd = runs.corner_value("temp"), runs.corner_value("vdd"), runs.corner_value("vddd")
    measured, timing = runs.oscillation(folder / runs.folder_name("osc", temp), header, netlist, temp, vdd, vddd, timing=True)
    print(f"# settled period {measured.seconds * 1e6:.5f} us at {temp:g} C, VDD {vdd:g} V, VDDD {vddd:g} V")
    print(f"freq_khz = {measured.frequency / 1e3:.6g}")
    print(f"duty_pct = {100 * measured.duty:.6g}")
    # no delay figures where a comparator trips before the ramp crosses its threshold, so a row that needs them has no value
    if isinstance(timing, runs.Untimed):
        print(f"# comparator delays not measured: {timing.reason}")
        return
    print(f"# comparator delay {timing.delay_high * 1e9:.1f} ns at VH, {timing.delay_low * 1e9:.1f} ns at VL")
    print(f"# overshoot {timing.overshoot * 1e9:.1f} ns, {100 * timing.overshoot / timing.cycle:.2f} % of the capacitor cycle")
    print(f"delay_ns = {max(timing.delay_high, timing.delay_low) * 1e9:.4g}")
    print(f"delay_pct = {200 * (timing.delay_high + timing.delay_low) / measured.seconds:.4g}")


def trim_bench():
    header, netlist, folder = runs.bench_paths()
    vdd, vddd = runs.corner_value("vdd"), runs.corner_value("vddd")
    frequencies = [period.frequency for period in sweep(header, netlist, folder, TRIM_TEMPERATURES, vdd, vddd)]
    errors = trim.residuals(TRIM_TEMPERATURES, frequencies)
    print(f"# trim at {trim.TRIM_LOW:g} and {trim.TRIM_HIGH:g} C, VDD {vdd:g} V, VDDD {vddd:g} V")
    print("# temp_c  freq_khz  residual_c")
    for temp, frequency, error in zip(TRIM_TEMPERATURES, frequencies, errors):
        print(f"# {temp:6g}  {frequency / 1e3:9.4f}  {error:+7.3f}")
    value, where = trim.worst(errors, TRIM_TEMPERATURES)
    print(f"# worst residual {value:+.3f} C at {where:g} C")
    print(f"error_c = {abs(value):.4f}")


def supply_sweep(header, netlist, folder, temp, supplies, vddd, guess):
    """Frequencies over the supplies at one temperature, with the settled Period of the first run.

    The first run's length comes from guess, and it sets the length of the others.
    """
    frequencies, first = {}, None
    for volts in supplies:
        place = folder / runs.folder_name("supply", temp, vdd=volts)
        measured, _ = runs.oscillation(place, header, netlist, temp, volts, vddd, runs.scaled(first, temp, temp) if first else guess)
        frequencies[volts] = measured.frequency
        first = first or measured
    return frequencies, first


def supply_plan(vdd, every=False):
    """Supplies at each temperature of the supply bench, the corner's own first, since it sets the others' length."""
    plan = {}
    for temp in SUPPLY_TEMPERATURES:
        chosen = SUPPLIES if every or temp == SUPPLY_TNOM else [SUPPLIES[0], SUPPLIES[-1]]
        plan[temp] = [vdd] + [volts for volts in chosen if volts != vdd]
    return plan


def supply_bench():
    header, netlist, folder = runs.bench_paths()
    vdd, vddd = runs.corner_value("vdd"), runs.corner_value("vddd")
    plan = supply_plan(vdd, every=os.environ.get(EVERY_SUPPLY) == "1")
    sweeps, previous = {}, None
    for temp in SUPPLY_TEMPERATURES:
        guess = runs.scaled(previous[1], previous[0], temp) if previous else None
        sweeps[temp], first = supply_sweep(header, netlist, folder, temp, plan[temp], vddd, guess)
        previous = (temp, first)

    # the chord at the corner's own supply stands in for the 0 and 100 C trim, whose slope
    # differs from it by the trimmed bow (below 0.5 %), and saves two runs
    cold, hot = SUPPLY_TEMPERATURES[0], SUPPLY_TEMPERATURES[-1]
    fit = trim.fit([cold, hot], [sweeps[cold][vdd], sweeps[hot][vdd]], cold, hot)
    value, (temp, low, high) = trim.supply_sensitivity(sweeps, fit, plan)

    print(f"# reading through {cold:g} and {hot:g} C at VDD {vdd:g} V, {fit.slope / 1e3:.5f} kHz/C")
    print("# temp_c  vdd_v  freq_khz  shift_c  step_c_per_v")
    for temperature in SUPPLY_TEMPERATURES:
        steps = dict(trim.supply_slopes(sweeps[temperature], fit))
        own = fit.reading(sweeps[temperature][vdd])
        previous = None
        for volts in sorted(sweeps[temperature]):
            frequency = sweeps[temperature][volts]
            step = f"{steps[previous, volts]:+12.4f}" if previous is not None else ""
            print(f"# {temperature:6g}  {volts:5.2f}  {frequency / 1e3:8.4f}  {fit.reading(frequency) - own:+7.4f}{step}")
            previous = volts
    print(f"# steepest {value:+.4f} C/V at {temp:g} C between {low:g} and {high:g} V")
    print(f"sens_c_per_v = {abs(value):.4f}")


def vddd_bench():
    header, netlist, folder = runs.bench_paths()
    vdd = runs.corner_value("vdd")
    points = [trim.TRIM_LOW, trim.TRIM_HIGH]
    slope = sweep(header, netlist, folder, points, vdd, VDDD_LOW, prefix="slope")
    fit = trim.fit(points, [period.frequency for period in slope])
    readings, guess = {}, runs.scaled(slope[0], points[0], 27)
    for volts in (VDDD_LOW, VDDD_HIGH):
        place = folder / runs.folder_name("vddd", 27, vddd=volts)
        measured, _ = runs.oscillation(place, header, netlist, 27, vdd, volts, guess)
        readings[volts], guess = fit.reading(measured.frequency), runs.scaled(measured, 27, 27)
    shift = readings[VDDD_HIGH] - readings[VDDD_LOW]
    print(f"# trimmed at VDDD {VDDD_LOW:g} V; reading at 27 C: {readings[VDDD_LOW]:.3f} C at {VDDD_LOW:g} V, {readings[VDDD_HIGH]:.3f} C at {VDDD_HIGH:g} V")
    print(f"shift_c = {abs(shift):.4f}")


BENCHES = {"osc": osc_bench, "trim": trim_bench, "supply": supply_bench, "vddd": vddd_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="command benches of the Azotick sensor")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(argv)
    try:
        BENCHES[options.bench]()
    except (runs.SimulationError, trim.TrimError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
