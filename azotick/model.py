"""Model bench: transistor runs fitted as polynomials in temperature and supply, then the Verilog-A model against the transistors."""

import argparse
import json
import subprocess
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import fit, runs, trim
from .waveform import WaveformError, crossings, last_cycle, mean, read_columns, read_wrdata

TEMPERATURES = [-25, -10, 0, 20, 40, 60, 80, 100, 105]
DEGREE = 3
TNOM = 27.0
# supply terms: runs at these supplies besides the corner's own, at two temperatures of the sweep
SUPPLY_POINTS = (1.62, 2.5, 3.6)
SUPPLY_FIT_TEMPERATURES = (0, 80)
# the supply row: the frequency change between the range's ends where the supply terms are not fitted
SUPPLY_ENDS = (1.62, 3.6)
SUPPLY_CHECK_TEMPERATURES = (-25, 105)
MODEL_SOURCE = runs.ROOT / "model" / "azotick.va"
# a settled run's last capacitor cycle lies 0 to 15 ppm from its period (tt, nine temperatures and
# three periods); a cycle that still carries the drift of VH after the start lies about 100 ppm out
CYCLE_TOLERANCE = 50e-6

# the model starts at phase zero, so its third rising edge ends its second whole period
MODEL_PERIODS = 3.5
TERMS = ("dv", "slope", "delay")
SUPPLY_POWERS = (1, 2)


class ModelError(Exception):
    """The model could not be built, fitted or run."""


@dataclass(frozen=True)
class Block:
    """One run's terms: VH - VL, the capacitor's ramp slope and the loop delay, in its last whole capacitor cycle."""

    temp: float
    vdd: float
    dv: float
    slope: float
    delay: float


def terms(passed, temp, vdd, period):
    """The model's three terms in the last whole capacitor cycle of a settled run.

    ΔV is the mean of VH - VL over the cycle, kickback included. The slope is 2 ΔV over the time
    that both ramps spend between the thresholds, and the loop delay a quarter of the rest of the
    settled period, so 2 ΔV / slope + 4 delay is the period itself. The cycle, timed against the
    thresholds as they move, must agree with the period within CYCLE_TOLERANCE: early in a run the
    thresholds' filters still carry the start's charge and VH drifts, which moves the crossings of
    a cycle by about 100 ppm but not the period.
    """
    try:
        times, (out, vh, vl, ramp, reset, set_, _) = read_columns(Path(passed) / "out.txt", runs.OSC_COLUMNS)
        cycle = last_cycle(times, ramp, vh, vl)
    except WaveformError as error:
        raise ModelError(f"{passed}: {error}") from None
    length = cycle.end - cycle.begin
    if abs(length / period.seconds - 1.0) > CYCLE_TOLERANCE:
        raise ModelError(f"{passed}: the last capacitor cycle lasts {length * 1e6:.5f} us against a settled period of "
                         f"{period.seconds * 1e6:.5f} us, more than {CYCLE_TOLERANCE * 1e6:g} ppm apart")
    dv = mean(times, [high - low for high, low in zip(vh, vl)], cycle.begin, cycle.end)
    between = (cycle.low_down - cycle.high_down) + (cycle.end - cycle.low_up)
    return Block(temp=temp, vdd=vdd, dv=dv, slope=2.0 * dv / between, delay=(period.seconds - between) / 4.0)


def supply_coefficients(base, others):
    """Relative change of each term against VDD at one temperature, c1 u + c2 u^2 with u = VDD - base.vdd, least squares."""
    us = [item.vdd - base.vdd for item in others]
    if len(set(us)) < len(SUPPLY_POWERS) or 0.0 in us:
        raise fit.FitError(f"{len(set(us))} other supplies at {base.temp:g} C cannot fix a quadratic through the corner's own")
    rows = [[u ** power for power in SUPPLY_POWERS] for u in us]
    return {name: tuple(fit.least_squares(rows, [getattr(item, name) / getattr(base, name) - 1.0 for item in others]))
            for name in TERMS}


def fitted(blocks, vdd, supply_blocks=()):
    """Model parameters: a polynomial in temperature about TNOM for each term, and its supply quadratic.

    blocks are runs at the corner's own supply. A supply block at a temperature of blocks adds a
    supply point there; with two such temperatures the quadratic's coefficients move linearly in
    temperature between and beyond them, with one they are the same at every temperature.
    """
    at_tnom = [item.temp - TNOM for item in blocks]
    parameters = {"tnom": TNOM, "vdd0": vdd}
    for name in TERMS:
        coefficients = fit.polyfit(at_tnom, [getattr(item, name) for item in blocks], DEGREE)
        parameters.update({f"{name}{power}": value for power, value in enumerate(coefficients)})
        for power in SUPPLY_POWERS:
            parameters[f"{name}_vdd{power}"] = 0.0
            parameters[f"{name}_vdd{power}_t"] = 0.0
    own = {item.temp: item for item in blocks}
    found = {}
    for temp in sorted({item.temp for item in supply_blocks}):
        if temp not in own:
            raise fit.FitError(f"supply runs at {temp:g} C, where no run at the corner's own supply was made")
        found[temp] = supply_coefficients(own[temp], [item for item in supply_blocks if item.temp == temp])
    if len(found) > 2:
        raise fit.FitError(f"supply runs at {len(found)} temperatures; the model's supply terms take one or two")
    temps = sorted(found)
    for name in TERMS:
        for index, power in enumerate(SUPPLY_POWERS):
            if len(temps) == 1:
                parameters[f"{name}_vdd{power}"] = found[temps[0]][name][index]
            elif len(temps) == 2:
                (low, high), values = temps, [found[temp][name][index] for temp in temps]
                per_kelvin = (values[1] - values[0]) / (high - low)
                parameters[f"{name}_vdd{power}"] = values[0] + per_kelvin * (TNOM - low)
                parameters[f"{name}_vdd{power}_t"] = per_kelvin
    return parameters


def term(parameters, name, temp, vdd=None):
    x = temp - parameters["tnom"]
    value = fit.polyval([parameters[f"{name}{power}"] for power in range(DEGREE + 1)], x)
    if vdd is not None:
        u = vdd - parameters["vdd0"]
        value *= 1.0 + sum((parameters[f"{name}_vdd{power}"] + parameters[f"{name}_vdd{power}_t"] * x) * u ** power
                           for power in SUPPLY_POWERS)
    return value


def frequency(parameters, temp, vdd=None):
    """The model's equation: two ramps across VH - VL, and four loop delays, in each period."""
    dv, slope, delay = (term(parameters, name, temp, vdd) for name in TERMS)
    return 1.0 / (2.0 * dv / slope + 4.0 * delay)


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "azotick.osdi"
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"{folder / 'openvaf.log'}: openvaf failed with exit code {done.returncode}")
    return target


def model_deck(osdi, parameters, temp, vdd, vddd):
    card = " ".join(f"{name}={value:.12g}" for name, value in sorted(parameters.items()))
    tstop = MODEL_PERIODS / frequency(parameters, temp, vdd)
    return "\n".join([
        "azotick behavioural model at one temperature",
        ".control", f"pre_osdi {osdi}", ".endc",
        f"vsupply vdd 0 {vdd:g}", f"vdigital vddd 0 {vddd:g}",
        "nmodel vdd vddd 0 out fitted",
        f".model fitted azotick {card}",
        f".temp {temp:g}",
        f".tran {tstop / 2000:.4g} {tstop:.6g} uic",
        ".control", "run", "wrdata out.txt v(out)", ".endc", ".end", ""])


def model_frequency(folder, osdi, parameters, temp, vdd, vddd):
    """Frequency of the compiled model's OUT over its last whole period in an ngspice run."""
    runs.ngspice(folder, model_deck(osdi, parameters, temp, vdd, vddd))
    try:
        times, values = read_wrdata(Path(folder) / "out.txt")
    except WaveformError as error:
        raise ModelError(f"{folder}: {error}") from None
    rises = [time for time, direction in crossings(times, values, vddd / 2) if direction > 0]
    if len(rises) < 3:
        raise ModelError(f"{folder}: {len(rises)} rising edges of the model's OUT; two whole periods need three")
    return 1.0 / (rises[-1] - rises[-2])


def residual_gap(temperatures, transistor, model):
    """Largest difference between the two trimmed residual curves, and the residuals themselves."""
    ours, theirs = trim.residuals(temperatures, transistor), trim.residuals(temperatures, model)
    gaps = [abs(a - b) for a, b in zip(ours, theirs)]
    return max(gaps), ours, theirs


def supply_changes(transistor, model):
    """Relative frequency change from the lower to the upper supply, of transistors and model, at each temperature.

    Both map (temp, vdd) to a frequency; the result maps temp to (transistor, model, gap), all in ppm.
    """
    low, high = SUPPLY_ENDS
    found = {}
    for temp in sorted({temp for temp, _ in transistor}):
        ours = 1e6 * (transistor[temp, high] / transistor[temp, low] - 1.0)
        theirs = 1e6 * (model[temp, high] / model[temp, low] - 1.0)
        found[temp] = (ours, theirs, abs(theirs - ours))
    return found


def figures(parameters):
    """The fitted terms at TNOM, their temperature coefficients and their supply slopes at vdd0, in the units printed."""
    found = {}
    for name, scale, unit in (("dv", 1e3, "mv"), ("slope", 1e-3, "v_per_ms"), ("delay", 1e9, "ns")):
        value = parameters[f"{name}0"]
        found[f"{name}_{unit}"] = value * scale
        found[f"{name}_tc_ppm"] = 1e6 * parameters[f"{name}1"] / value
        found[f"{name}_vdd_ppm"] = 1e6 * parameters[f"{name}_vdd1"]
    return found


def bench():
    header, netlist, folder = runs.bench_paths()
    vdd, vddd = runs.corner_value("vdd"), runs.corner_value("vddd")

    # the temperature terms come from the last capacitor cycle of each settled run at the corner's supply
    periods, blocks = [], []
    for temp in TEMPERATURES:
        guess = runs.scaled(periods[-1], TEMPERATURES[len(periods) - 1], temp) if periods else None
        place = folder / runs.folder_name("transistor", temp)
        measured, _, passed = runs.settled_run(place, header, netlist, temp, vdd, vddd, guess)
        periods.append(measured)
        blocks.append(terms(passed, temp, vdd, measured))
    own = dict(zip(TEMPERATURES, periods))

    # the other supplies, each run guessed from the run at the same temperature and the corner's supply;
    # a run whose terms are fitted takes three whole periods, since over two the last capacitor cycle
    # can still carry the drift of VH after the start (see terms)
    def at_supply(prefix, temp, volts, fewest=0):
        place = folder / runs.folder_name(prefix, temp, vdd=volts)
        guess = runs.scaled(own[temp], temp, temp)
        return runs.settled_run(place, header, netlist, temp, volts, vddd, replace(guess, rises=max(guess.rises, fewest)))

    supply_blocks = []
    for temp in SUPPLY_FIT_TEMPERATURES:
        for volts in SUPPLY_POINTS:
            if volts != vdd:
                measured, _, passed = at_supply("supply", temp, volts, fewest=runs.THREE_PERIODS)
                supply_blocks.append(terms(passed, temp, volts, measured))
    parameters = fitted(blocks, vdd, supply_blocks)
    (folder / "fit.json").write_text(json.dumps({"parameters": parameters, "blocks": [asdict(item) for item in blocks],
                                                 "supply_blocks": [asdict(item) for item in supply_blocks]}, indent=1))
    check = {(temp, volts): own[temp].frequency if volts == vdd else at_supply("check", temp, volts)[0].frequency
             for temp in SUPPLY_CHECK_TEMPERATURES for volts in SUPPLY_ENDS}

    osdi = compile_model(folder / "openvaf")
    model = [model_frequency(folder / runs.folder_name("model", temp), osdi, parameters, temp, vdd, vddd)
             for temp in TEMPERATURES]
    modelled = {(temp, volts): model_frequency(folder / runs.folder_name("model", temp, vdd=volts), osdi, parameters,
                                               temp, volts, vddd) for temp, volts in check}
    transistor = [period.frequency for period in periods]
    gap, ours, theirs = residual_gap(TEMPERATURES, transistor, model)
    changes = supply_changes(check, modelled)

    print(f"# runs on the extracted core, VDDD {vddd:g} V; supply terms fitted at "
          f"{' and '.join(f'{temp:g}' for temp in SUPPLY_FIT_TEMPERATURES)} C")
    print("# temp_c  vdd_v  dv_mv  slope_v_per_ms  delay_ns")
    for item in sorted(blocks + supply_blocks, key=lambda item: (item.temp, item.vdd)):
        print(f"# {item.temp:6g}  {item.vdd:5.2f}  {item.dv * 1e3:8.3f}  {item.slope * 1e-3:8.4f}  {item.delay * 1e9:7.2f}")
    for name in TERMS:
        miss, where = fit.worst_residual([parameters[f"{name}{power}"] for power in range(DEGREE + 1)],
                                         [item.temp - TNOM for item in blocks], [getattr(item, name) for item in blocks])
        print(f"# {name}: degree {DEGREE} about {TNOM:g} C, largest miss {miss:.3g} at {where + TNOM:g} C")
    print(f"# trim at {trim.TRIM_LOW:g} and {trim.TRIM_HIGH:g} C, both curves, VDD {vdd:g} V")
    print("# temp_c  transistor_khz  model_khz  transistor_c  model_c")
    for temp, ftr, fmo, rtr, rmo in zip(TEMPERATURES, transistor, model, ours, theirs):
        print(f"# {temp:6g}  {ftr / 1e3:10.4f}  {fmo / 1e3:10.4f}  {rtr:+8.3f}  {rmo:+8.3f}")
    low, high = SUPPLY_ENDS
    print(f"# frequency change from {low:g} to {high:g} V where the supply terms are not fitted")
    print("# temp_c  transistor_ppm  model_ppm  gap_ppm")
    for temp, (ftr, fmo, miss) in changes.items():
        print(f"# {temp:6g}  {ftr:+10.1f}  {fmo:+10.1f}  {miss:8.1f}")
    print(f"residual_gap_c = {gap:.4f}")
    print(f"supply_gap_ppm = {max(miss for _, _, miss in changes.values()):.2f}")
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argparse.ArgumentParser(description="fits the Verilog-A model to block runs and compares it with the transistors").parse_args(argv)
    try:
        bench()
    except (runs.SimulationError, trim.TrimError, fit.FitError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
