import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from azotick import benches, runs, waveform

CASES = Path(__file__).resolve().parent / "cases"


def test_deck_puts_corner_settings_behind_the_header(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\nx1 a b cell\n.end\n")
    text = runs.deck(template, "header.spice", "cells.spice", temp=-25, vdd=1.62)
    assert text.splitlines() == [
        "title line", ".include header.spice", ".include cells.spice", "x1 a b cell", ".temp -25", ".param vdd=1.62", ".end"]


def test_missing_signoff_variables_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runs.SimulationError, match=r"\$SIGNOFF_HEADER is not set"):
        runs.signoff_paths()


def test_a_deck_that_ngspice_refuses_fails_without_a_retry(tmp_path):
    deck = "broken deck\nx1 a 0 no_such_subcircuit\n.tran 1n 10n\n.end\n"
    with pytest.raises(runs.SimulationError):
        runs.ngspice_retried(tmp_path / "run", deck)
    assert not (tmp_path / "run" / "retry").exists()


def test_a_clean_deck_passes(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert runs.ngspice_retried(tmp_path / "run", deck) == tmp_path / "run"
    assert "v(b) = 5.0" in (tmp_path / "run" / "run.log").read_text()


def test_fallbacks_change_only_the_integration():
    text = "title\n.tran 50n {tstop}\n.control\nrun\n.endc\n.end\n"
    changed = dict((name, change(text)) for name, change in runs.FALLBACKS)
    assert changed["trap"].endswith(".endc\n.options method=trap\n.end\n")
    assert ".tran 50n {tstop} 0 20n\n" in changed["step"]


def test_the_step_fallback_limits_a_run_whose_length_is_an_expression():
    text = "title\n.tran 200n {tstop + abs(vddd_delay)}\n.control\nrun\n.endc\n.end\n"
    step = dict(runs.FALLBACKS)["step"]
    assert ".tran 200n {tstop + abs(vddd_delay)} 0 20n\n" in step(text)


def test_a_deck_whose_run_the_step_fallback_cannot_limit_fails():
    with pytest.raises(runs.SimulationError, match="needs one .tran line"):
        dict(runs.FALLBACKS)["step"]("title\n.control\nrun\n.endc\n.end\n")


@pytest.mark.parametrize("line, fails", [
    ("Warning: singular matrix:  check node xdut.xcore.xptat.xamp.zero", False),
    ("Warning: Dynamic gmin stepping failed", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 7.3e-05", True),
    ("Error: measure  trip  when(WHEN) : out of interval", True),
])
def test_only_errors_and_collapsed_steps_fail_a_run(line, fails):
    assert bool(runs.FAILURE.search(f"header\n{line}\nfooter")) == fails


def fake_runs(monkeypatch, outcomes):
    """Whole-circuit runs that record their folder and length, and measurements that give outcomes in turn."""
    made = []
    monkeypatch.setattr(runs, "whole_circuit", lambda folder, template, header, netlist, **settings: made.append((folder, settings["tstop"])) or folder)

    def measure(folder, vddd, timing):
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome, None

    monkeypatch.setattr(runs, "measure", measure)
    return made


SETTLED = waveform.Period(seconds=10e-6, duty=0.5, cycles=1, rises=5)


def test_a_guessed_run_stops_past_the_edge_where_the_period_should_have_settled(monkeypatch, tmp_path):
    made = fake_runs(monkeypatch, [SETTLED])
    assert runs.oscillation(tmp_path, "h", "n", 27, 1.8, 1.2, runs.Guess(10e-6, 5, 0.42))[0] is SETTLED
    # four whole periods after the first rising edge at 0.26 periods, and 0.1 periods of margin
    assert made == [(tmp_path, pytest.approx(43.6e-6))]


@pytest.mark.parametrize("temp, periods", [(27, 3.36), (-25, 3.36), (105, 3.36)])
def test_a_run_without_a_guess_expects_the_slowest_period_and_the_fewest_edges(monkeypatch, tmp_path, temp, periods):
    made = fake_runs(monkeypatch, [SETTLED])
    runs.oscillation(tmp_path, "h", "n", temp, 1.8, 1.2)
    assert made == [(tmp_path, pytest.approx(periods * 12.5e-6 * 300 / (temp + 273.15)))]


def test_a_run_starts_halfway_down_with_the_dummy_node_of_its_guess(monkeypatch, tmp_path):
    starts = []
    monkeypatch.setattr(runs, "whole_circuit", lambda folder, template, header, netlist, **settings: starts.append(settings["start"]) or folder)
    monkeypatch.setattr(runs, "measure", lambda folder, vddd, timing: (SETTLED, None))
    runs.oscillation(tmp_path, "h", "n", 27, 1.8, 1.2, runs.Guess(10e-6, 4, 0.4321))
    runs.oscillation(tmp_path, "h", "n", 77, 1.8, 1.2)
    assert starts == [{"midway": True, "dummy_side": 0.4321}, {"midway": True, "dummy_side": pytest.approx(0.376 + 0.0425)}]


def test_start_lines_halfway_between_the_thresholds():
    core = {"vh": 0.6, "vl": 0.3, **{port: 0.5 for port in runs.CORE_PORTS if port not in ("vh", "vl")}}
    lines = runs.start_lines(core, 1.2, midway=True, dummy_side=0.41)
    assert ".ic v(xdut.xosc.vc)=0.45" in lines and ".ic v(xdut.xosc.dummy_side)=0.41" in lines
    assert ".ic v(xdut.q)=0 v(xdut.xosc.qb)=1.2" in lines
    above = runs.start_lines(core, 1.2)
    assert ".ic v(xdut.xosc.vc)=0.62" in above and not any("dummy_side" in line for line in above)


@pytest.mark.parametrize("failure", [waveform.TooShort("3 rising edges"), waveform.Unsettled("not settled")])
def test_a_guessed_run_that_falls_short_is_made_again_at_full_length(monkeypatch, tmp_path, failure):
    made = fake_runs(monkeypatch, [failure, SETTLED])
    runs.oscillation(tmp_path, "h", "n", 27, 1.8, 1.2, runs.Guess(10e-6, 4, 0.42))
    assert made == [(tmp_path, pytest.approx(33.6e-6)), (tmp_path / "full", pytest.approx(runs.full_length(27)))]


@pytest.mark.parametrize("failure", [waveform.TooShort("3 rising edges"), waveform.Unsettled("not settled")])
def test_a_full_length_run_that_falls_short_fails(monkeypatch, tmp_path, failure):
    made = fake_runs(monkeypatch, [failure, failure])
    with pytest.raises(runs.SimulationError, match=str(failure)):
        runs.oscillation(tmp_path, "h", "n", 27, 1.8, 1.2)
    assert made == [(tmp_path, pytest.approx(runs.run_length(runs.first_guess(27)))),
                    (tmp_path / "full", pytest.approx(runs.full_length(27)))]


def test_a_guess_as_long_as_the_full_run_is_not_made_twice(monkeypatch, tmp_path):
    made = fake_runs(monkeypatch, [waveform.Unsettled("not settled")])
    with pytest.raises(runs.SimulationError, match="not settled"):
        runs.oscillation(tmp_path, "h", "n", 27, 1.8, 1.2, runs.Guess(runs.slowest_period(27), 5, 0.42))
    assert made == [(tmp_path, pytest.approx(runs.full_length(27)))]


@pytest.mark.parametrize("temp_from, temp_to", [(-25, 105), (105, -25)])
def test_a_scaled_guess_errs_long_where_the_frequency_follows_t_to_the_0_93(temp_from, temp_to):
    ratio = ((temp_to + 273.15) / (temp_from + 273.15)) ** 0.93
    guess = runs.scaled(SETTLED, temp_from, temp_to)
    truth = SETTLED.seconds / ratio
    assert truth < guess.seconds < 1.04 * truth
    assert guess.rises == 5


@pytest.mark.parametrize("change, rises", [(9e-6, 5), (11e-6, 6)])
def test_a_like_run_that_settled_close_to_the_tolerance_asks_for_one_more_edge(change, rises):
    measured = waveform.Period(seconds=1e-5, duty=0.5, cycles=1, rises=5, change=change)
    assert runs.scaled(measured, 27, 52).rises == rises


@pytest.mark.parametrize("temp", [27, -25, 105])
def test_a_scaled_guess_at_the_same_temperature_expects_at_least_two_whole_periods(temp):
    assert runs.scaled(waveform.Period(seconds=1e-5, duty=0.5, cycles=1, rises=0), temp, temp).rises == 3
    assert runs.scaled(waveform.Period(seconds=1e-5, duty=0.5, cycles=1, rises=4), temp, temp).rises == 4


@pytest.mark.parametrize("temp_from, temp_to", [(20, 30), (30, 20), (27, 28)])
def test_a_scaled_guess_at_another_temperature_expects_three_whole_periods(temp_from, temp_to):
    measured = waveform.Period(seconds=1e-5, duty=0.5, cycles=1, rises=3, change=1e-6)
    assert runs.scaled(measured, temp_from, temp_to).rises == 4


@pytest.mark.parametrize("change, rises", [(4e-6, 3), (6e-6, 4)])
def test_a_like_run_that_settled_close_to_the_noise_over_two_periods_asks_for_one_more_edge(change, rises):
    measured = waveform.Period(seconds=1e-5, duty=0.5, cycles=1, rises=3, change=change)
    assert runs.scaled(measured, 27, 27).rises == rises


@pytest.mark.parametrize("temp_to, expected", [(37, 0.4285), (17, 0.4115)])
def test_a_scaled_guess_moves_the_dummy_node_of_its_like_run_with_temperature(temp_to, expected):
    measured = waveform.Period(seconds=1e-5, duty=0.5, cycles=1, rises=4, dummy_side=0.42)
    assert runs.scaled(measured, 27, temp_to).dummy_side == pytest.approx(expected, abs=1e-9)
    assert runs.scaled(replace(measured, dummy_side=None), 27, temp_to).dummy_side == pytest.approx(0.376 + 0.00085 * (temp_to - 27))


def write_netlist(path):
    path.write_text(".subckt core a b vss\nx1 a b vss vss sg13_hv_nmos w=1u l=1u\nx2 vss vss vss vss npn13g2 nx=1\n"
                    "x3 vss vss vss vss sg13_hv_nmos w=1u l=1u\n.ends core\n")


def test_bench_paths_leave_out_shorted_devices(monkeypatch, tmp_path, capsys):
    write_netlist(tmp_path / "cells.spice")
    (tmp_path / "header.spice").write_text("* tt\n")
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", "run")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / value))
    header, simulated, folder = runs.bench_paths()
    assert simulated == tmp_path / "run" / "simulated.spice"
    text = simulated.read_text()
    assert "x1 a b vss" in text and "npn13g2" not in text and "x3 " not in text
    assert "# 2 shorted devices left out" in capsys.readouterr().out


def test_bench_paths_fail_without_a_netlist(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", "run")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / value))
    with pytest.raises(runs.SimulationError, match="cells.spice does not exist"):
        runs.bench_paths()


def test_measure_fails_without_a_waveform(tmp_path):
    with pytest.raises(runs.SimulationError, match="no waveform file"):
        runs.measure(tmp_path, 1.2)


# ramps of 0.06 and 0.05 V/us between VL = 0.3 V and VH = 0.6 V: 150 ns and 200 ns of delay give a period of
# 0.319 V over both slopes, and a low comparator that trips 20 ns early turns the ramp 1 mV above VL
@pytest.mark.parametrize("case, period", [("relaxation_seven_columns.txt", 0.319 / 0.06e6 + 0.319 / 0.05e6),
                                          ("relaxation_low_early.txt", 0.308 / 0.06e6 + 0.308 / 0.05e6)])
def test_a_comparator_that_trips_before_its_threshold_leaves_the_period_without_delays(tmp_path, case, period):
    shutil.copy(CASES / case, tmp_path / "out.txt")
    measured, timing = runs.measure(tmp_path, 1.2, timing=True)
    assert measured.seconds == pytest.approx(period, rel=1e-6)
    assert measured.dummy_side == pytest.approx(0.4)
    if "early" in case:
        assert isinstance(timing, runs.Untimed)
        assert "does not cross VH down, VL down and VL up" in timing.reason
    else:
        assert timing.delay_high == pytest.approx(150.5e-9, abs=1e-9)
        assert timing.delay_low == pytest.approx(200.5e-9, abs=1e-9)


def test_the_osc_bench_prints_no_delay_figures_for_an_untimed_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(runs, "bench_paths", lambda: ("h", "n", tmp_path))
    monkeypatch.setattr(runs, "corner_value", lambda name: {"temp": 27.0, "vdd": 1.8, "vddd": 1.2}[name])
    settled = waveform.Period(seconds=10e-6, duty=0.5, cycles=2)
    monkeypatch.setattr(runs, "oscillation", lambda *args, **kwargs: (settled, runs.Untimed("the ramp turns above VL")))
    benches.osc_bench()
    printed = capsys.readouterr().out
    assert "freq_khz = 100" in printed and "duty_pct = 50" in printed
    assert "delay_pct" not in printed and "delay_ns" not in printed
    assert "# comparator delays not measured: the ramp turns above VL" in printed


def fake_solver(monkeypatch, collapses):
    """ngspice runs that collapse in the named folders and pass elsewhere, recording each folder."""
    ran = []

    def ngspice(folder, text):
        ran.append(folder.name)
        if folder.name in collapses:
            raise runs.SimulationError(f"{folder}/run.log: doAnalyses: TRAN:  Timestep too small")
        return ""

    monkeypatch.setattr(runs, "ngspice", ngspice)
    return ran


def judge(unsettled):
    """An accept that finds the periods of the named folders unsettled, recording each folder judged."""
    judged = []

    def accept(place):
        judged.append(place.name)
        if place.name in unsettled:
            raise waveform.Unsettled(f"{place}: the last two periods differ by 6840.7 ppm")

    return accept, judged


def test_an_unsettled_step_fallback_gives_way_to_the_trap_fallback(monkeypatch, tmp_path):
    ran = fake_solver(monkeypatch, {"run"})
    accept, judged = judge({"step"})
    assert runs.ngspice_retried(tmp_path / "run", ".tran 50n 66u\n.end\n", accept) == tmp_path / "run" / "trap"
    assert ran == ["run", "step", "trap"] and judged == ["step", "trap"]


def test_a_settled_step_fallback_stops_the_chain(monkeypatch, tmp_path):
    ran = fake_solver(monkeypatch, {"run"})
    accept, judged = judge({"trap"})
    assert runs.ngspice_retried(tmp_path / "run", ".tran 50n 66u\n.end\n", accept) == tmp_path / "run" / "step"
    assert ran == ["run", "step"] and judged == ["step"]


def test_a_collapsed_step_fallback_gives_way_to_the_trap_fallback(monkeypatch, tmp_path):
    ran = fake_solver(monkeypatch, {"run", "step"})
    accept, judged = judge(set())
    assert runs.ngspice_retried(tmp_path / "run", ".tran 50n 66u\n.end\n", accept) == tmp_path / "run" / "trap"
    assert ran == ["run", "step", "trap"] and judged == ["trap"]


def test_the_run_as_written_is_left_to_its_caller(monkeypatch, tmp_path):
    ran = fake_solver(monkeypatch, set())
    accept, judged = judge({"run"})
    assert runs.ngspice_retried(tmp_path / "run", ".tran 50n 66u\n.end\n", accept) == tmp_path / "run"
    assert ran == ["run"] and judged == []


def test_every_fallback_unsettled_fails(monkeypatch, tmp_path):
    fake_solver(monkeypatch, {"run"})
    accept, _ = judge({"trap", "step"})
    with pytest.raises(waveform.Unsettled, match="trap: the last two periods"):
        runs.ngspice_retried(tmp_path / "run", ".tran 50n 66u\n.end\n", accept)


def test_every_control_block_gets_one_thread():
    text = "deck\n.tran 50n 66u\n.control\nrun\n.endc\n.control\nop\n.endc\n.end\n"
    assert runs.single_threaded(text) == text.replace(".control\n", ".control\nset num_threads=1\n")


def test_a_deck_without_control_fails(tmp_path):
    with pytest.raises(runs.SimulationError, match="no .control block"):
        runs.ngspice(tmp_path / "run", "deck\n.tran 50n 66u\n.end\n")
