import pytest

from azotick import model, trim, waveform

FLAT = {"tnom": 27.0, "vdd0": 1.8, "dv0": 0.3, "slope0": 62e3, "delay0": 150e-9}
for name in model.TERMS:
    FLAT.update({f"{name}{power}": FLAT.get(f"{name}{power}", 0.0) for power in range(model.DEGREE + 1)})
    for power in model.SUPPLY_POWERS:
        FLAT[f"{name}_vdd{power}"] = FLAT[f"{name}_vdd{power}_t"] = 0.0


def test_the_model_equation_holds_two_ramps_and_four_delays():
    assert model.frequency(FLAT, 27) == pytest.approx(1 / (2 * 0.3 / 62e3 + 4 * 150e-9))


def blocks_from(dv, slope, delay, temperatures=model.TEMPERATURES, vdd=1.8):
    return [model.Block(temp=t, vdd=vdd, dv=dv(t), slope=slope(t), delay=delay(t)) for t in temperatures]


def test_fitted_terms_recover_their_temperature_polynomials():
    dv = lambda t: 0.3 * (1 - 50e-6 * (t - 27)) + 1e-9 * (t - 27) ** 3
    slope = lambda t: 62e3 * (1 + 3.3e-3 * (t - 27))
    delay = lambda t: 150e-9 * (1 - 2e-3 * (t - 27)) + 5e-13 * (t - 27) ** 2
    parameters = model.fitted(blocks_from(dv, slope, delay), 1.8)
    assert parameters["dv1"] == pytest.approx(-0.3 * 50e-6, rel=1e-6)
    assert parameters["dv3"] == pytest.approx(1e-9, rel=1e-5)
    assert parameters["slope1"] == pytest.approx(62e3 * 3.3e-3, rel=1e-6)
    assert parameters["delay2"] == pytest.approx(5e-13, rel=1e-5)
    assert model.term(parameters, "dv", 60) == pytest.approx(dv(60), rel=1e-9)


def supplied(temp, factor):
    """Runs at the supply points at one temperature, each term scaled by factor(name, vdd) from the flat blocks."""
    return [model.Block(temp=temp, vdd=volts, dv=0.3 * factor("dv", volts), slope=62e3 * factor("slope", volts),
                        delay=150e-9 * factor("delay", volts)) for volts in model.SUPPLY_POINTS]


def quadratic(temp):
    """A supply shape whose coefficients move linearly with temperature, as the model's do."""
    return lambda name, volts: 1 + (1e-4 + 2e-6 * (temp - 27)) * (volts - 1.8) - (3e-5 + 1e-6 * (temp - 27)) * (volts - 1.8) ** 2 \
        if name == "dv" else 1 + {"slope": -5e-5, "delay": -1.2e-3}[name] * (volts - 1.8)


def test_the_supply_quadratic_and_its_temperature_slope_are_recovered_from_two_temperatures():
    flat = blocks_from(lambda t: 0.3, lambda t: 62e3, lambda t: 150e-9)
    runs = supplied(0, quadratic(0)) + supplied(80, quadratic(80))
    parameters = model.fitted(flat, 1.8, runs)
    assert parameters["dv_vdd1"] == pytest.approx(1e-4, rel=1e-6)
    assert parameters["dv_vdd1_t"] == pytest.approx(2e-6, rel=1e-6)
    assert parameters["dv_vdd2"] == pytest.approx(-3e-5, rel=1e-6)
    assert parameters["dv_vdd2_t"] == pytest.approx(-1e-6, rel=1e-6)
    assert parameters["delay_vdd1"] == pytest.approx(-1.2e-3, rel=1e-6)
    assert parameters["slope_vdd2"] == pytest.approx(0.0, abs=1e-12)
    # beyond the fitted temperatures the coefficients go on in a straight line
    assert model.term(parameters, "dv", 105, 3.6) == pytest.approx(0.3 * quadratic(105)("dv", 3.6), rel=1e-9)


def test_one_supply_temperature_gives_coefficients_that_do_not_move_with_temperature():
    flat = blocks_from(lambda t: 0.3, lambda t: 62e3, lambda t: 150e-9)
    parameters = model.fitted(flat, 1.8, supplied(80, quadratic(80)))
    assert parameters["dv_vdd1"] == pytest.approx(1e-4 + 2e-6 * 53, rel=1e-6)
    assert parameters["dv_vdd1_t"] == 0.0


def test_without_supply_blocks_the_supply_terms_are_zero():
    parameters = model.fitted(blocks_from(lambda t: 0.3, lambda t: 62e3, lambda t: 150e-9), 1.8)
    assert all(parameters[f"{name}_vdd{power}"] == 0.0 and parameters[f"{name}_vdd{power}_t"] == 0.0
               for name in model.TERMS for power in model.SUPPLY_POWERS)


def test_supply_runs_where_the_corner_supply_was_not_run_fail():
    flat = blocks_from(lambda t: 0.3, lambda t: 62e3, lambda t: 150e-9)
    with pytest.raises(model.fit.FitError, match="no run at the corner's own supply"):
        model.fitted(flat, 1.8, supplied(27, quadratic(27)))


def test_one_other_supply_cannot_fix_a_quadratic():
    flat = blocks_from(lambda t: 0.3, lambda t: 62e3, lambda t: 150e-9)
    with pytest.raises(model.fit.FitError, match="cannot fix a quadratic"):
        model.fitted(flat, 1.8, supplied(80, quadratic(80))[:1])


def test_figures_give_the_terms_and_their_coefficients_at_tnom():
    parameters = dict(FLAT, dv1=-0.3 * 50e-6, delay_vdd1=2e-3)
    found = model.figures(parameters)
    assert found["dv_mv"] == pytest.approx(300)
    assert found["dv_tc_ppm"] == pytest.approx(-50)
    assert found["slope_v_per_ms"] == pytest.approx(62)
    assert found["delay_ns"] == pytest.approx(150)
    assert found["delay_vdd_ppm"] == pytest.approx(2000)


def test_supply_changes_are_relative_to_the_lower_supply_and_their_gap_has_no_sign():
    transistor = {(-25, 1.62): 100.0, (-25, 3.6): 100.015, (105, 1.62): 125.0, (105, 3.6): 125.04}
    model_runs = {(-25, 1.62): 90.0, (-25, 3.6): 89.991, (105, 1.62): 120.0, (105, 3.6): 120.036}
    found = model.supply_changes(transistor, model_runs)
    assert found[-25] == pytest.approx((150.0, -100.0, 250.0))
    assert found[105] == pytest.approx((320.0, 300.0, 20.0))


def write_run(folder, times, ramp, high, low):
    """An osc bench's out.txt with the given ramp and thresholds, and OUT and the comparator outputs at 0."""
    columns = [[0.0] * len(times), high, low, ramp, [0.0] * len(times), [0.0] * len(times), [0.0] * len(times)]
    (folder / "out.txt").write_text("".join(" ".join(f"{time:.9e} {column[index]:.9e}" for column in columns) + "\n"
                                            for index, time in enumerate(times)))


def test_terms_make_up_the_cycle_and_take_the_threshold_mean(tmp_path):
    times, values, high, low = triangle(62e3, 31e3, step=5e-9)
    high = [0.6 + 0.0001 * (index % 2) for index in range(len(times))]
    write_run(tmp_path, times, values, high, low)
    cycle = waveform.last_cycle(times, values, high, low)
    period = waveform.Period(seconds=(cycle.end - cycle.begin) * (1 + 10e-6), duty=0.5, cycles=2)
    found = model.terms(tmp_path, 27, 1.8, period)
    assert found.dv == pytest.approx(0.30005, rel=1e-5)
    assert 2 * found.dv / found.slope + 4 * found.delay == pytest.approx(period.seconds, rel=1e-9)
    assert found.delay > 0


def test_terms_refuse_a_cycle_that_has_not_settled_to_the_period(tmp_path):
    times, values, high, low = triangle(62e3, 31e3, step=5e-9)
    write_run(tmp_path, times, values, high, low)
    cycle = waveform.last_cycle(times, values, high, low)
    with pytest.raises(model.ModelError, match="more than 50 ppm apart"):
        model.terms(tmp_path, 27, 1.8, waveform.Period(seconds=(cycle.end - cycle.begin) * (1 + 97e-6), duty=0.5, cycles=2))


LINEAR = [1e3 * (t + 273.15) for t in model.TEMPERATURES]


@pytest.mark.parametrize("bent", [0, 4])
def test_the_residual_gap_is_the_largest_difference_in_either_order(bent):
    bowed = list(LINEAR)
    bowed[bent] *= 1.001
    gap, flat, curve = model.residual_gap(model.TEMPERATURES, LINEAR, bowed)
    assert max(abs(value) for value in flat) < 1e-9
    assert gap == pytest.approx(max(abs(value) for value in curve))
    assert gap > 0.2
    assert model.residual_gap(model.TEMPERATURES, bowed, LINEAR)[0] == pytest.approx(gap)


def test_the_residual_gap_needs_the_trim_points():
    with pytest.raises(trim.TrimError):
        model.residual_gap([-25, 27, 105], [1.0, 2.0, 3.0], [1.0, 2.0, 3.0])


def test_a_model_run_without_its_waveform_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model.runs, "ngspice", lambda folder, text: "")
    with pytest.raises(model.ModelError, match="no waveform file"):
        model.model_frequency(tmp_path, "azotick.osdi", FLAT, 27, 1.8, 1.2)


def test_a_model_run_with_too_few_edges_fails(monkeypatch, tmp_path):
    def ngspice(folder, text):
        (folder / "out.txt").write_text("0 0\n1e-6 1.2\n2e-6 0\n")
    monkeypatch.setattr(model.runs, "ngspice", ngspice)
    with pytest.raises(model.ModelError, match="1 rising edges"):
        model.model_frequency(tmp_path, "azotick.osdi", FLAT, 27, 1.8, 1.2)


def test_a_source_that_openvaf_refuses_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(; endmodule\n")
    monkeypatch.setattr(model, "MODEL_SOURCE", broken)
    with pytest.raises(model.ModelError, match="openvaf failed"):
        model.compile_model(tmp_path / "openvaf")


@pytest.mark.parametrize("temp", [-25, 105])
def test_the_compiled_model_runs_at_the_equations_frequency(tmp_path, temp):
    parameters = dict(FLAT, slope1=62e3 * 3.3e-3, delay1=-3e-10)
    osdi = model.compile_model(tmp_path / "openvaf")
    found = model.model_frequency(tmp_path / "run", osdi, parameters, temp, 1.8, 1.2)
    assert found == pytest.approx(model.frequency(parameters, temp), rel=2e-4)


def triangle(up, down, low=0.3, high=0.6, cycles=3, step=10e-9):
    """A capacitor ramp with the given slopes in V/s, and its thresholds."""
    times, values, time = [], [], 0.0
    period = (high - low) / up + (high - low) / down
    while time < cycles * period:
        phase = time % period
        rising = phase < (high - low) / up
        values.append(low + up * phase if rising else high - down * (phase - (high - low) / up))
        times.append(time)
        time += step
    # the ramp overshoots each threshold a little, as the loop delay makes it
    values = [low - 0.01 + (value - low) * (high - low + 0.02) / (high - low) for value in values]
    return times, values, [high] * len(times), [low] * len(times)
