import math
import shutil
from pathlib import Path

import pytest

from azotick import records

CASES = Path(__file__).parent / "cases"
STAMP = ["--command", "signoff sim test", "--commit", "abc1234", "--changed", "", "--date", "2026-01-01 00:00 UTC", "--status", "1"]


def fields(path):
    return dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line and not line.startswith("#"))


# chi-square bound

def test_chi2_quantile_with_two_degrees_is_closed_form():
    assert records.chi2_quantile(0.05, 2) == pytest.approx(-2 * math.log(0.95), rel=1e-9)


@pytest.mark.parametrize("freedom, expected", [(1, 0.00393214), (4, 0.710723), (9, 3.325113), (29, 17.70837)])
def test_chi2_quantile_matches_tables(freedom, expected):
    assert records.chi2_quantile(0.05, freedom) == pytest.approx(expected, rel=1e-5)


def test_spread_and_bound_by_hand():
    # mean 100, sample sigma 1, n - 1 = 2, chi2(0.05, 2) = -2 ln 0.95
    result = records.spread([101.0, 99.0, 100.0])
    assert result["mean"] == pytest.approx(100)
    assert result["sigma"] == pytest.approx(1)
    assert result["ratio"] == pytest.approx(0.01)
    assert result["upper"] == pytest.approx(0.01 * math.sqrt(2 / (-2 * math.log(0.95))), rel=1e-9)
    assert result["upper"] == pytest.approx(0.0441540, rel=1e-5)


def test_bound_tightens_with_more_samples():
    bounds = [records.sigma_upper(1.0, count) for count in (10, 30, 200)]
    assert bounds[0] > bounds[1] > bounds[2] > 1


def test_spread_needs_two_values():
    with pytest.raises(records.RecordError):
        records.spread([100.0])


# worst picks

@pytest.mark.parametrize("values, expected", [([0.5, -0.8], (-0.8, "b")), ([-0.8, 0.5], (-0.8, "a")), ([0.8, -0.5], (0.8, "a")), ([-0.5, 0.8], (0.8, "b"))])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert records.worst(values, ["a", "b"]) == expected


@pytest.mark.parametrize("steps", [(+0.02, -0.09), (-0.09, +0.02)])
def test_steepest_step_in_both_orders(steps):
    table = {27.0: {1.62: (100.0, None), 2.5: (100.1, steps[0]), 3.6: (100.0, steps[1])}}
    value, (temp, low, high) = records.steepest(table)
    assert value == -0.09
    assert (low, high) == ((1.62, 2.5) if steps[0] == -0.09 else (2.5, 3.6))


# spread record

def test_spread_record(tmp_path):
    out = tmp_path / "spread"
    assert records.main(["spread", str(CASES / "records_spread"), "--samples", "4", "--out", str(out), *STAMP]) == 0
    found = fields(out.with_suffix(".txt"))
    assert found["nominal tt_temp_27.0"] == "100.2 kHz"
    assert (found["values"], found["failed"]) == ("3", "1")
    assert float(found["mean_khz"]) == pytest.approx(100)
    assert float(found["spread"]) == pytest.approx(0.01)
    assert float(found["spread_upper_95"]) == pytest.approx(0.04415, abs=1e-5)
    assert "timestep too small" in out.with_suffix(".txt").read_text()
    assert out.with_suffix(".csv").read_text().splitlines()[1] == "1,99,"


def test_spread_record_counts_missing_samples(tmp_path):
    out = tmp_path / "spread"
    assert records.main(["spread", str(CASES / "records_spread"), "--samples", "6", "--out", str(out), *STAMP]) == 0
    text = out.with_suffix(".txt").read_text()
    assert fields(out.with_suffix(".txt"))["failed"] == "3"
    assert "failed sample 6: not run" in text


def test_spread_record_checks_signoff_figure(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "records_spread", run)
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write("freq_spread,\"tt temp=27.0, sigma/mean of 3 samples\",0.02,,layout\n")
    assert records.main(["spread", str(run), "--samples", "4", "--out", str(tmp_path / "spread"), *STAMP]) == 1
    assert not (tmp_path / "spread.txt").exists()


def test_spread_record_needs_signoff_figure_when_no_sample_failed(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "records_spread", run)
    shutil.rmtree(run / "spec" / "osc" / "tt_temp_27.0_sample_4")
    assert records.main(["spread", str(run), "--samples", "3", "--out", str(tmp_path / "spread"), *STAMP]) == 1


# trim record

def test_trim_record(tmp_path):
    out = tmp_path / "trim"
    assert records.main(["trim", str(CASES / "records_trim"), "--samples", "7", "--out", str(out), *STAMP]) == 0
    found = fields(out.with_suffix(".txt"))
    assert found["nominal tt"] == "-0.0920 C at -25 C"
    assert (found["values"], found["failed"]) == ("3", "4")
    assert found["worst_c"] == "-2.2500"
    assert found["worst_at"] == "sample 1, 50 C"
    assert float(found["mean_c"]) == pytest.approx(1.9)
    assert (found["over_1c"], found["over_2c"]) == ("3", "2")
    text = out.with_suffix(".txt").read_text()
    assert "failed sample 4: the table's worst residual -0.6000 C disagrees with error_c = 0.9" in text
    assert "failed sample 5: trim: no run at the trim point 100 C" in text
    assert "failed sample 6: the temperatures -25, 0, 25, 50, 75, 100, 105 C are not the specification's grid of 15" in text
    assert "failed sample 7: not run" in text
    assert "over -25, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100 and 105 C" in text
    rows = out.with_suffix(".csv").read_text().splitlines()
    assert rows[1:3] == ["1,-2.2500,50,", "2,-2.2500,-25,"]


# supply record

def test_supply_record(tmp_path):
    out = tmp_path / "supply"
    assert records.main(["supply", str(CASES / "records_supply"), "--out", str(out), *STAMP]) == 0
    text = out.with_suffix(".txt").read_text()
    assert "steepest fast_hot = -0.0803 C/V at -25 C between 3.3 and 3.6 V" in text
    assert "   105  154.8266  154.8256  154.8144  154.8058  154.8114" in text
    assert "failed tt: supply: build/signoff/record_supply/spec/supply/tt/supply_tm25_vdd1.8/run.log: timestep too small" in text
    assert "failed slow_cold: no command.log" in text


# unreadable runs fail

@pytest.mark.parametrize("record", ["spread", "trim", "supply"])
def test_missing_values_fails(tmp_path, record):
    run = tmp_path / "run"
    shutil.copytree(CASES / f"records_{record}", run)
    (run / "spec" / "values.csv").unlink()
    assert records.main([record, str(run), "--samples", "4", "--out", str(tmp_path / record), *STAMP]) == 1
    assert not (tmp_path / f"{record}.txt").exists()


@pytest.mark.parametrize("record", ["spread", "trim", "supply"])
def test_garbled_values_fails(tmp_path, record):
    run = tmp_path / "run"
    shutil.copytree(CASES / f"records_{record}", run)
    shutil.copy(CASES / "records_garbled_values.csv", run / "spec" / "values.csv")
    assert records.main([record, str(run), "--samples", "4", "--out", str(tmp_path / record), *STAMP]) == 1


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row;where;value\nfreq_spread;tt;0.01\n")
    with pytest.raises(records.RecordError, match="header"):
        records.read_values(path)


def test_missing_run_folder_fails(tmp_path):
    assert records.main(["spread", str(tmp_path / "none"), "--samples", "200", "--out", str(tmp_path / "spread"), *STAMP]) == 1


def test_no_sample_with_a_value_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "records_spread", run)
    for sample in (1, 2, 3):
        (run / "spec" / "osc" / f"tt_temp_27.0_sample_{sample}" / "command.log").write_text("osc: no settled period\n")
    assert records.main(["spread", str(run), "--samples", "4", "--out", str(tmp_path / "spread"), *STAMP]) == 1
