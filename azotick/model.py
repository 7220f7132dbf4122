"""Model bench: block runs fitted as polynomials in temperature, then the Verilog-A model against the transistors."""

import argparse
import json
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import fit, runs, trim
from .waveform import WaveformError, crossings, read_columns, ramp_slopes, read_wrdata, threshold_timing

TEMPERATURES = [-25, -10, 0, 20, 40, 60, 80, 100, 105]
DEGREE = 3
TNOM = 27.0
SUPPLY_ENDS = (1.62, 3.6)
MODEL_SOURCE = runs.ROOT / "model" / "azotick.va"

# the block run's capacitor cycle runs from the second to the third upward crossing of VH
BLOCK_PERIODS = 3.25
# the model starts at phase zero, so its third rising edge ends its second whole period
MODEL_PERIODS = 3.5
TERMS = ("dv", "slope", "delay")


class ModelError(Exception):
    """The model could not be built, fitted or run."""


@dataclass(frozen=True)
class Block:
    """One block run: VH - VL of the core, the capacitor's mean ramp slope and the mean comparator delay."""

    temp: float
    vdd: float
    dv: float
    slope: float
    delay: float


def block(folder, header, netlist, temp, vdd, vddd, period):
    """The oscillator from the core's operating point over one capacitor cycle after the first."""
    folder = Path(folder)
    passed = runs.whole_circuit(folder, runs.OSC_DECK, header, netlist, tstop=BLOCK_PERIODS * period,
                                temp=temp, vdd=vdd, vddd=vddd)
    return terms(passed, runs.operating_point(folder / "core" / "settle.raw"), temp, vdd, vddd)


def terms(passed, core, temp, vdd, vddd):
    """ΔV from the core's operating point, and slope and delay from the last whole capacitor cycle of a run."""
    try:
        times, (out, vh, vl, ramp, reset, set_, _) = read_columns(Path(passed) / "out.txt", runs.OSC_COLUMNS)
        timing = threshold_timing(times, ramp, vh, vl, reset, set_, vddd / 2)
        charge, discharge = ramp_slopes(times, ramp, vh, vl)
    except WaveformError as error:
        raise ModelError(f"{passed}: {error}") from None
    return Block(temp=temp, vdd=vdd, dv=core["vh"] - core["vl"], slope=2.0 / (1.0 / charge + 1.0 / discharge),
                 delay=(timing.delay_high + timing.delay_low) / 2)


def fitted(blocks, vdd, supply_blocks=()):
    """Model parameters: a polynomial in temperature about TNOM for each term, and its relative change per volt."""
    at = [item.temp - TNOM for item in blocks]
    parameters = {"tnom": TNOM, "vdd0": vdd}
    for term in TERMS:
        coefficients = fit.polyfit(at, [getattr(item, term) for item in blocks], DEGREE)
        parameters.update({f"{term}{power}": value for power, value in enumerate(coefficients)})
        parameters[f"{term}_vdd"] = 0.0
        ends = sorted(supply_blocks, key=lambda item: item.vdd)
        if len(ends) >= 2 and ends[-1].vdd > ends[0].vdd:
            own = fit.polyval(coefficients, ends[0].temp - TNOM)
            step = (getattr(ends[-1], term) - getattr(ends[0], term)) / (ends[-1].vdd - ends[0].vdd)
            parameters[f"{term}_vdd"] = step / own
    return parameters


def term(parameters, name, temp, vdd=None):
    value = fit.polyval([parameters[f"{name}{power}"] for power in range(DEGREE + 1)], temp - parameters["tnom"])
    if vdd is not None:
        value *= 1.0 + parameters[f"{name}_vdd"] * (vdd - parameters["vdd0"])
    return value


def frequency(parameters, temp, vdd=None):
    """The model's equation: two ramps across VH - VL, and four delays, in each period."""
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


def figures(parameters):
    """The fitted terms at TNOM and their first-order coefficients, in the units printed."""
    found = {}
    for name, scale, unit in (("dv", 1e3, "mv"), ("slope", 1e-3, "v_per_ms"), ("delay", 1e9, "ns")):
        value = parameters[f"{name}0"]
        found[f"{name}_{unit}"] = value * scale
        found[f"{name}_tc_ppm"] = 1e6 * parameters[f"{name}1"] / value
        found[f"{name}_vdd_ppm"] = 1e6 * parameters[f"{name}_vdd"]
    return found


def bench():
    header, netlist, folder = runs.bench_paths()
    vdd, vddd = runs.corner_value("vdd"), runs.corner_value("vddd")

    # the transistor runs give the temperature terms from their last capacitor cycle, so the
    # oscillator is not run twice at a temperature; only the core is settled once more for its thresholds
    periods, blocks = [], []
    for temp in TEMPERATURES:
        guess = runs.scaled(periods[-1], TEMPERATURES[len(periods) - 1], temp) if periods else None
        place = folder / runs.folder_name("transistor", temp)
        measured, _, passed = runs.settled_run(place, header, netlist, temp, vdd, vddd, guess)
        periods.append(measured)
        blocks.append(terms(passed, runs.operating_point(place / "core" / "settle.raw"), temp, vdd, vddd))
    near = min(range(len(TEMPERATURES)), key=lambda index: abs(TEMPERATURES[index] - TNOM))
    guess = runs.scaled(periods[near], TEMPERATURES[near], TNOM).seconds
    supply_blocks = [block(folder / runs.folder_name("block", TNOM, vdd=volts), header, netlist, TNOM, volts, vddd, guess)
                     for volts in SUPPLY_ENDS]
    parameters = fitted(blocks, vdd, supply_blocks)
    (folder / "fit.json").write_text(json.dumps({"parameters": parameters, "blocks": [asdict(item) for item in blocks],
                                                 "supply_blocks": [asdict(item) for item in supply_blocks]}, indent=1))

    osdi = compile_model(folder / "openvaf")
    model = [model_frequency(folder / runs.folder_name("model", temp), osdi, parameters, temp, vdd, vddd)
             for temp in TEMPERATURES]
    transistor = [period.frequency for period in periods]
    gap, ours, theirs = residual_gap(TEMPERATURES, transistor, model)

    print(f"# block runs on the extracted core, VDD {vdd:g} V, VDDD {vddd:g} V")
    print("# temp_c  vdd_v  dv_mv  slope_v_per_ms  delay_ns")
    for item in blocks + supply_blocks:
        print(f"# {item.temp:6g}  {item.vdd:5.2f}  {item.dv * 1e3:8.3f}  {item.slope * 1e-3:8.4f}  {item.delay * 1e9:7.2f}")
    for name in TERMS:
        miss, where = fit.worst_residual([parameters[f"{name}{power}"] for power in range(DEGREE + 1)],
                                         [item.temp - TNOM for item in blocks], [getattr(item, name) for item in blocks])
        print(f"# {name}: degree {DEGREE} about {TNOM:g} C, largest miss {miss:.3g} at {where + TNOM:g} C")
    print(f"# trim at {trim.TRIM_LOW:g} and {trim.TRIM_HIGH:g} C, both curves")
    print("# temp_c  transistor_khz  model_khz  transistor_c  model_c")
    for temp, ftr, fmo, rtr, rmo in zip(TEMPERATURES, transistor, model, ours, theirs):
        print(f"# {temp:6g}  {ftr / 1e3:10.4f}  {fmo / 1e3:10.4f}  {rtr:+8.3f}  {rmo:+8.3f}")
    print(f"residual_gap_c = {gap:.4f}")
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
