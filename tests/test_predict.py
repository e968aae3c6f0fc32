import csv
import tomllib
import json

import numpy as np
import pytest

from luatap import cli, linearity, model, predict, spec as specification
from luatap.ngspice import Corner
from luatap.spec import SpecError

SPEC = specification.load("specs/dpp_50k.toml")
LOW = Corner("tt", "tt", 2.7, 27.0)
HIGH = Corner("tt", "tt", 5.5, 27.0)


def figures(**values):
    base = dict(inl_lsb=0.1, inl_code=1, dnl_lsb=0.1, dnl_code=2, zse_lsb=0.1, fse_lsb=0.1, rw_ohm=50.0, rw_code=3,
                rhl_min_ohm=45e3, rhl_min_code=4, rhl_max_ohm=55e3, rhl_max_code=5)
    base.update(values)
    return linearity.Figures(**base)


def test_worst_picks_the_larger_in_both_orders():
    first = (LOW, None, figures(inl_lsb=0.2, inl_code=7))
    second = (Corner("sf", "sf", 2.7, 85.0), None, figures(inl_lsb=0.3, inl_code=9))
    for results in ([first, second], [second, first]):
        entry = predict.worst(SPEC, results)["inl_lsb"]
        assert entry == {"value": 0.3, "at": "sf 85 C 2.7 V", "code": 9}


def test_worst_rhl_in_both_orders():
    low = (LOW, None, figures(rhl_min_ohm=41e3, rhl_max_ohm=50e3))
    high = (HIGH, None, figures(rhl_min_ohm=48e3, rhl_max_ohm=59e3))
    for results in ([low, high], [high, low]):
        summary = predict.worst(SPEC, results)
        assert summary["rhl_min_ohm"]["value"] == 41e3 and summary["rhl_max_ohm"]["value"] == 59e3


def test_wiper_resistance_is_judged_at_the_lowest_supply():
    results = [(LOW, None, figures(rw_ohm=60.0)), (HIGH, None, figures(rw_ohm=150.0))]
    assert predict.worst(SPEC, results)["rw_ohm"]["value"] == 60.0
    with pytest.raises(ValueError, match="rw_ohm"):
        predict.worst(SPEC, [(HIGH, None, figures())])


@pytest.mark.parametrize("name, field, limit", [("inl_lsb", "targets.inl_lsb", 1.0), ("dnl_lsb", "targets.dnl_lsb", 0.5),
                                                ("zse_lsb", "targets.zse_lsb", 0.5), ("fse_lsb", "targets.fse_lsb", 0.5),
                                                ("rw_ohm", "targets.rw_ohm", 100.0)])
def test_check_just_inside_and_past_each_limit(name, field, limit):
    predict.check(SPEC, predict.worst(SPEC, [(LOW, None, figures(**{name: limit}))]))
    with pytest.raises(SpecError, match=field.replace(".", r"\.")):
        predict.check(SPEC, predict.worst(SPEC, [(LOW, None, figures(**{name: limit * 1.001}))]))


@pytest.mark.parametrize("values", [dict(rhl_min_ohm=39.9e3), dict(rhl_max_ohm=60.1e3)])
def test_check_refuses_rhl_outside_the_row(values):
    predict.check(SPEC, predict.worst(SPEC, [(LOW, None, figures(rhl_min_ohm=40e3, rhl_max_ohm=60e3))]))
    with pytest.raises(SpecError, match="targets.rhl_ohm"):
        predict.check(SPEC, predict.worst(SPEC, [(LOW, None, figures(**values))]))


def test_csv_holds_every_code_of_every_condition(tmp_path):
    count = 256
    codes = np.arange(count)
    prediction = model.Prediction(np.full(count, 2.7), np.zeros(count), codes * 2.7 / 256, codes * 2.7 / 256,
                                  np.full(count, 5e-5), np.full(count, 5.4e4), np.full(count, 40.0),
                                  np.full(count, 2e4), np.full(count, 3.4e4), 2)
    path = predict.write_csv(tmp_path / "p.csv", SPEC, [(LOW, prediction, None), (HIGH, prediction, None)])
    with path.open() as handle:
        assert handle.readline() == f"# specification {SPEC.source}, digest {specification.digest(SPEC)}\n"
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 * count
    assert rows[300]["condition"] == "tt" and float(rows[300]["vcc_v"]) == 5.5 and rows[300]["code"] == "44"
    assert float(rows[5]["vw_v"]) == pytest.approx(5 * 2.7 / 256)


def test_cli_predict_needs_the_size_report(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "predict"]) == 2
    assert "size specs/dpp_50k.toml' first" in capsys.readouterr().err
    report = tmp_path / "size" / "dpp_b44.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"specification": {"source": SPEC.source, "digest": specification.digest(SPEC)},
                                  "switch": {}, "unit": {}}))
    assert cli.main(["--build", str(tmp_path), "predict"]) == 2
    assert "not a size report" in capsys.readouterr().err


def test_compared_conditions_follow_the_specification():
    from luatap import compare

    chosen = [(corner.name, corner.vdd, corner.temp) for corner in compare.conditions(SPEC)]
    assert chosen == [("tt", 2.7, 27.0), ("ss_res_high", 2.7, 85.0), ("ff_res_low", 5.5, -40.0)]
    cold = specification.from_dict({**tomllib.loads(open("specs/dpp_50k.toml").read()),
                                     "temperature": {"min_c": -40, "max_c": 0}})
    assert [corner.temp for corner in compare.conditions(cold)] == [-40.0, 0.0, -40.0]


@pytest.mark.parametrize("judged, status", [(True, 1), (False, 0)])
def test_compare_fails_only_on_a_judged_miss(monkeypatch, tmp_path, capsys, judged, status):
    from luatap import compare, invariants

    monkeypatch.setattr(compare.cli, "sized", lambda spec, build: (SPEC, (None, None, None)))
    miss = invariants.Outcome("R_WL + R_HW = R_HL", 2e-4, 0, 1e-4, False, judged)
    held = invariants.Outcome("V(W) agrees", 0.01, 3, 0.05, True)
    run = type("Run", (), {"seconds": 1.0})
    monkeypatch.setattr(compare, "compare", lambda *args: [(LOW, run, [held, miss])])
    monkeypatch.setattr(compare, "switch_curves", lambda *args: {})
    monkeypatch.setattr(compare, "compare_generators", lambda *args: [])
    assert compare.main(["--build", str(tmp_path)]) == status
    assert ("reported only" in capsys.readouterr().out) is not judged


@pytest.mark.parametrize("passed, status", [(False, 1), (True, 0)])
def test_compare_fails_on_a_miss_of_another_generator(monkeypatch, tmp_path, passed, status):
    from luatap import compare, invariants

    monkeypatch.setattr(compare.cli, "sized", lambda spec, build: (SPEC, (None, None, None)))
    held = invariants.Outcome("V(W) agrees", 0.01, 3, 0.05, True)
    other = invariants.Outcome("R_W agrees", 0.06 if not passed else 0.01, 5, 0.05, passed)
    run = type("Run", (), {"seconds": 1.0})
    monkeypatch.setattr(compare, "compare", lambda *args: [(LOW, run, [held])])
    monkeypatch.setattr(compare, "switch_curves", lambda *args: {})
    monkeypatch.setattr(compare, "compare_generators", lambda *args: [("ss6", LOW, run, [held, other])])
    assert compare.main(["--build", str(tmp_path)]) == status
