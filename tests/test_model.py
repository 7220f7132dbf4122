import pytest

from azotick import model, trim, waveform

FLAT = {"tnom": 27.0, "vdd0": 1.8, "dv0": 0.3, "slope0": 62e3, "delay0": 150e-9}
for name in model.TERMS:
    FLAT.update({f"{name}{power}": FLAT.get(f"{name}{power}", 0.0) for power in range(model.DEGREE + 1)})
    FLAT[f"{name}_vdd"] = 0.0


def test_the_model_equation_holds_two_ramps_and_four_delays():
    assert model.frequency(FLAT, 27) == pytest.approx(1 / (2 * 0.3 / 62e3 + 4 * 150e-9))


def blocks_from(dv, slope, delay, temperatures=model.TEMPERATURES, vdd=1.8):
    return [model.Block(temp=t, vdd=vdd, dv=dv(t), slope=slope(t), delay=delay(t)) for t in temperatures]


def test_fitted_terms_recover_their_polynomials_and_the_supply_step():
    dv = lambda t: 0.3 * (1 - 50e-6 * (t - 27)) + 1e-9 * (t - 27) ** 3
    slope = lambda t: 62e3 * (1 + 3.3e-3 * (t - 27))
    delay = lambda t: 150e-9 * (1 - 2e-3 * (t - 27)) + 5e-13 * (t - 27) ** 2
    ends = [model.Block(temp=27, vdd=1.62, dv=0.3, slope=62e3, delay=150e-9),
            model.Block(temp=27, vdd=3.6, dv=0.3 * (1 + 1.98 * 1e-4), slope=62e3, delay=150e-9)]
    parameters = model.fitted(blocks_from(dv, slope, delay), 1.8, ends)
    assert parameters["dv1"] == pytest.approx(-0.3 * 50e-6, rel=1e-6)
    assert parameters["dv3"] == pytest.approx(1e-9, rel=1e-5)
    assert parameters["slope1"] == pytest.approx(62e3 * 3.3e-3, rel=1e-6)
    assert parameters["delay2"] == pytest.approx(5e-13, rel=1e-5)
    assert parameters["dv_vdd"] == pytest.approx(1e-4, rel=1e-6)
    assert parameters["slope_vdd"] == 0.0
    assert model.term(parameters, "dv", 60) == pytest.approx(dv(60), rel=1e-9)


def test_without_supply_blocks_the_supply_terms_are_zero():
    parameters = model.fitted(blocks_from(lambda t: 0.3, lambda t: 62e3, lambda t: 150e-9), 1.8)
    assert all(parameters[f"{name}_vdd"] == 0.0 for name in model.TERMS)


def test_figures_give_the_terms_and_their_coefficients_at_tnom():
    parameters = dict(FLAT, dv1=-0.3 * 50e-6, delay_vdd=2e-3)
    found = model.figures(parameters)
    assert found["dv_mv"] == pytest.approx(300)
    assert found["dv_tc_ppm"] == pytest.approx(-50)
    assert found["slope_v_per_ms"] == pytest.approx(62)
    assert found["delay_ns"] == pytest.approx(150)
    assert found["delay_vdd_ppm"] == pytest.approx(2000)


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


@pytest.mark.parametrize("rise, fall", [(62e3, 31e3), (31e3, 62e3)])
def test_ramp_slopes_give_charge_and_discharge_apart(rise, fall):
    times, values, high, low = triangle(rise, fall)
    charge, discharge = waveform.ramp_slopes(times, values, high, low)
    assert charge == pytest.approx(rise * 0.32 / 0.3, rel=1e-3)
    assert discharge == pytest.approx(fall * 0.32 / 0.3, rel=1e-3)


def test_ramp_slopes_of_a_waveform_too_coarse_fail():
    times, values, high, low = triangle(62e3, 62e3, step=2e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.ramp_slopes(times, values, high, low)
