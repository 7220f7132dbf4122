import json

import pytest

from azotick import model, sweep


def test_the_supply_sweep_runs_from_1_62_to_3_6_v_in_0_1_v_steps():
    assert sweep.SUPPLIES[:3] == [1.62, 1.7, 1.8]
    assert sweep.SUPPLIES[-1] == 3.6
    assert len(sweep.SUPPLIES) == 21


def test_the_temperature_sweep_holds_1_c_steps_and_both_trim_points():
    assert sweep.TEMPERATURES[0] == -25 and sweep.TEMPERATURES[-1] == 105
    assert len(sweep.TEMPERATURES) == 131 and 0 in sweep.TEMPERATURES and 100 in sweep.TEMPERATURES


def place(monkeypatch, tmp_path, corner):
    monkeypatch.setattr(sweep, "fit_folder", lambda name: tmp_path / name)
    folder = tmp_path / corner / "spec" / "model" / corner
    folder.mkdir(parents=True)
    return folder


def test_a_corner_without_a_fit_fails(monkeypatch, tmp_path):
    place(monkeypatch, tmp_path, "tt")
    with pytest.raises(model.ModelError, match="no fit"):
        sweep.read_fit("tt")


def test_a_garbled_fit_fails(monkeypatch, tmp_path):
    (place(monkeypatch, tmp_path, "tt") / "fit.json").write_text("{not json")
    with pytest.raises(model.ModelError, match="not a fit file"):
        sweep.read_fit("tt")


def test_the_fit_and_the_corner_supplies_are_read(monkeypatch, tmp_path):
    folder = place(monkeypatch, tmp_path, "fast_hot")
    (folder / "fit.json").write_text(json.dumps({"parameters": {"dv0": 0.3}}))
    (folder / "header.spice").write_text("* fast_hot\n.temp 105\n.param vdd=3.6\n.param vddd=1.32\n")
    assert sweep.read_fit("fast_hot") == {"dv0": 0.3}
    assert sweep.corner_supplies("fast_hot") == (3.6, 1.32)


def test_a_header_without_its_supplies_fails(monkeypatch, tmp_path):
    (place(monkeypatch, tmp_path, "tt") / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    with pytest.raises(model.ModelError, match="no vdd or vddd"):
        sweep.corner_supplies("tt")
