import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def bow_log():
    return (CASES / "plots_trim_bow.log").read_text()


def test_known_trim_table():
    temperatures, frequencies, residuals = plots.parse_trim(bow_log())
    assert temperatures == [-25, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 105]
    assert frequencies[0] == 70.125 and frequencies[-1] == 124.205
    assert residuals[:4] == [1.488, 1.143, 0.524, 0] and residuals[8] == -1.19 and residuals[-1] == 0.25


def test_residual_that_disagrees_with_its_frequencies_fails():
    text = bow_log().replace("+1.488\n", "-1.488\n", 1)
    with pytest.raises(plots.PlotError, match=r"residual -1.488 C at -25 C, but the frequencies give \+1.488 C"):
        plots.parse_trim(text)


def test_garbled_trim_row_fails():
    with pytest.raises(plots.PlotError, match="not a row of numbers"):
        plots.parse_trim((CASES / "plots_trim_garbled.log").read_text())


def test_row_after_a_broken_row_fails():
    text = bow_log().replace("#     20 ", "#     2x0 ", 1)
    with pytest.raises(plots.PlotError, match="after the end of the table"):
        plots.parse_trim(text)


def test_short_trim_range_fails():
    text = "\n".join(line for line in bow_log().splitlines() if not line.startswith("#    105"))
    with pytest.raises(plots.PlotError, match="the temperatures -25, .*, 100 C are not the specification's grid of 15"):
        plots.parse_trim(text)


def test_a_thinner_grid_fails():
    text = "\n".join(line for line in bow_log().splitlines()
                     if not any(line.startswith(f"# {temp:6g} ") for temp in (-20, -10, 10, 20, 30, 40, 60, 70, 80, 90)))
    with pytest.raises(plots.PlotError, match="the temperatures -25, 0, 50, 100, 105 C are not the specification's grid"):
        plots.parse_trim(text)


def test_trim_rows_out_of_order_fail():
    lines = bow_log().splitlines()
    lines[4], lines[5] = lines[5], lines[4]
    with pytest.raises(plots.PlotError, match="the temperatures -25, -10, -20, 0, .* are not the specification's grid"):
        plots.parse_trim("\n".join(lines))


def test_log_without_table_fails():
    with pytest.raises(plots.PlotError, match="no table headed temp_c freq_khz residual_c"):
        plots.parse_trim("error_c = 0.1\n")


def test_missing_trim_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.trim_table(tmp_path, "tt")


def test_known_supply_table():
    sweeps = plots.parse_supply((CASES / "plots_supply.log").read_text())
    assert sorted(sweeps) == [-25, 27, 105]
    supplies, changes = plots.ppm_from_reference(sweeps[-25])
    assert supplies == [1.62, 1.8, 3.6]
    assert changes == pytest.approx([0, 1e6 * (90.0 / 90.009 - 1), 1e6 * (89.91 / 90.009 - 1)], abs=1e-6)
    assert plots.ppm_from_reference(sweeps[27])[1] == pytest.approx([0, 0, 500], abs=1e-6)


def test_supply_table_without_a_temperature_fails():
    text = "\n".join(line for line in (CASES / "plots_supply.log").read_text().splitlines()
                     if not line.startswith("#    105"))
    with pytest.raises(plots.PlotError, match="no supply sweep at 105 C"):
        plots.parse_supply(text)


@pytest.mark.parametrize("points", [[(2.5, 100.0), (3.6, 99.0)], [(1.8, 100.0), (3.6, 99.0)]])
def test_reference_supply_outside_the_sweep_fails(points):
    with pytest.raises(plots.PlotError, match="does not hold 1.62 V"):
        plots.ppm_from_reference(points)


def test_known_model_sweep():
    temperatures, frequencies = plots.read_temperature_sweep(CASES / "plots_sweep.csv")
    assert temperatures == [-25, 0, 50, 100, 105]
    assert frequencies[2] == 108.0


def test_garbled_model_sweep_fails():
    with pytest.raises(plots.PlotError, match="freq_khz is not a number: 'fast'"):
        plots.read_temperature_sweep(CASES / "plots_sweep_garbled.csv")


def test_missing_model_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no model sweep"):
        plots.read_temperature_sweep(tmp_path / "temperature_tt.csv")


def test_logged_value():
    assert plots.logged_value("# loops within 1 %\nsettle_us = 86.3205\n", "settle_us") == 86.3205
    with pytest.raises(plots.PlotError, match="no figure settle_us"):
        plots.logged_value("early_edges = 0\n", "settle_us")
