import json
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from luatap import bulk, cli, invariants, linearity, model, predict, spec as specification
from luatap.ngspice import Corner
from luatap.spec import SpecError

from conftest import SHUNT, UNIT, WIPER

SPEC = specification.load("specs/dpp_50k.toml")
TT = Corner("tt", "tt", 2.7, 27.0)
SLOW = Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high")
HOT = Corner("sf", "sf", 2.7, 85.0)
NAN = float("nan")


def network(string=None):
    return model.Network(string or bulk.b_string(4, 4), UNIT, {"dpp_switch": WIPER, "dpp_shunt": SHUNT})


def peaked(peak, centre=1.8, spread=0.6):
    # R_on with its maximum inside the supply, as the characterised switch has it
    va = np.linspace(0.0, 2.7, 201)
    return model.Curve(tuple(va), tuple(20.0 + peak * np.exp(-((va - centre) / spread) ** 2)), WIPER.wn)


def figures(**values):
    base = dict(inl_lsb=0.1, inl_code=1, dnl_lsb=0.1, dnl_code=2, zse_lsb=0.1, fse_lsb=0.1, rw_ohm=50.0, rw_code=3,
                rhl_min_ohm=45e3, rhl_min_code=4, rhl_max_ohm=55e3, rhl_max_code=5)
    base.update(values)
    return linearity.Figures(**base)


def point(va, ron, vdd=2.7):
    return SimpleNamespace(corner="tt", temp=27.0, vdd=vdd, va=list(va), ron=list(ron))


def refused(check):
    """True when a check raises on its input or returns a failing outcome."""
    try:
        outcome = check()
    except (ValueError, model.ModelError):
        return True
    return not outcome.passed


# agreement

def test_agreement_fails_a_prediction_at_the_wrong_resistor_corner():
    # The string is ratiometric, so V(W) hardly moves when every unit is 12 % low, and R_W does not move at all.
    curve = peaked(30.0)
    simulation = model.solve(network(), SLOW, curve)
    prediction = model.solve(network(), replace(SLOW, res="nom"), curve)
    assert prediction.rhl[0] < 0.9 * simulation.rhl[0]
    outcomes = invariants.agreement(prediction, simulation)
    assert not all(outcome.passed for outcome in outcomes), [str(outcome) for outcome in outcomes]


# worst and check

@pytest.mark.parametrize("name", ["inl_lsb", "dnl_lsb", "zse_lsb", "fse_lsb", "rw_ohm"])
def test_nan_at_one_condition_does_not_hide_a_miss_at_another(name):
    limit = getattr(SPEC.targets, name)
    results = [(TT, None, figures(**{name: NAN})), (HOT, None, figures(**{name: 1.5 * limit}))]
    with pytest.raises((SpecError, ValueError)):
        predict.check(SPEC, predict.worst(SPEC, results))


def test_nan_string_resistance_does_not_hide_a_miss():
    results = [(TT, None, figures(rhl_min_ohm=NAN)), (HOT, None, figures(rhl_min_ohm=30e3))]
    with pytest.raises((SpecError, ValueError)):
        predict.check(SPEC, predict.worst(SPEC, results))


@pytest.mark.parametrize("name", ["inl_lsb", "rhl_max_ohm"])
def test_check_refuses_a_summary_that_is_not_a_number(name):
    summary = predict.worst(SPEC, [(TT, None, figures())])
    summary[name]["value"] = NAN
    with pytest.raises((SpecError, ValueError)):
        predict.check(SPEC, summary)


# monotonic

@pytest.mark.parametrize("vw, lsb", [([0.0, 1.0, 2.0], 0.0), ([2.0, 1.0, 0.0], -1.0)])
def test_monotonic_refuses_a_step_that_is_not_positive(vw, lsb):
    assert refused(lambda: invariants.monotonic(vw, lsb))


# switch curve

def test_curve_that_stops_short_of_the_supply_is_refused():
    # the sweep ends at 1 V, so R_on at the 1.8 V maximum would be held at its 1 V value
    with pytest.raises(model.ModelError):
        model.Curve.from_point(point([0.0, 0.5, 1.0], [20.0, 30.0, 40.0]), WIPER)


@pytest.mark.parametrize("ron", [(0.0, 40.0), (-40.0, -40.0)])
def test_curve_without_a_positive_resistance_is_refused(ron):
    with pytest.raises(model.ModelError):
        model.Curve.from_point(point([0.0, 2.7], ron), WIPER)


def test_figures_refuse_a_negative_wiper_resistance():
    count = 4
    result = SimpleNamespace(vh=np.full(count, 1.0), vl=np.zeros(count), vw=np.array([0.0, 0.25, 0.5, 0.75]),
                             vtap=np.array([0.0, 0.25, 0.5, 0.75]), rw=np.full(count, -40.0),
                             rhl=np.full(count, 5e4))
    with pytest.raises(ValueError):
        linearity.figures(result)


# wire list

@pytest.mark.parametrize("ohm", [NAN, float("inf")])
def test_wire_that_is_not_a_finite_resistance_is_refused(ohm):
    with pytest.raises(ValueError):
        bulk.b_string(4, 4, [ohm] + [0.0] * 15)


# convergence against the sum

def test_sum_holds_with_a_steep_switch_curve():
    # Each part settles to 1 uV on its own, which leaves R_on up to 1 uV times its slope apart between the parts.
    result = model.solve(network(), TT, peaked(3000.0, centre=1.4, spread=0.3))
    outcome = invariants.resistance_sum(result.rwl, result.rhw, result.rhl, invariants.SUM_MODEL)
    assert outcome.passed, str(outcome)


# size report after a refusal

def test_refused_block_keeps_the_report_that_later_steps_refuse(monkeypatch, tmp_path, capsys):
    """A refused size run of another specification of the same block name keeps the earlier report, and the
    later steps refuse that report for the refused specification but still take it for its own."""
    report = tmp_path / "size" / "dpp_b44.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"specification": {"source": SPEC.source, "digest": specification.digest(SPEC)},
                                  "switch": {"size": WIPER.as_dict()}, "shunt": {"size": SHUNT.as_dict()},
                                  "unit": {"size": UNIT.as_dict()}}))
    kept = report.read_text()
    tight = tmp_path / "tight.toml"
    text = open("specs/dpp_50k.toml").read()
    assert "dnl_lsb = 0.5\n" in text
    tight.write_text(text.replace("dnl_lsb = 0.5\n", "dnl_lsb = 0.4\n"))
    monkeypatch.setattr(cli.size, "size_unit", lambda spec: (None, SimpleNamespace(size=UNIT, unit_ohm=194.7)))
    monkeypatch.setattr(cli.size, "size_switch", lambda *args, **kwargs: SimpleNamespace(size=WIPER))
    monkeypatch.setattr(cli.size, "size_shunt", lambda *args, **kwargs: SimpleNamespace(size=SHUNT))
    monkeypatch.setattr(cli.size, "check_string_instances", lambda *args: 0)
    monkeypatch.setattr(cli.size, "check_supply_current", lambda *args: 0.0)
    monkeypatch.setattr(cli, "print_sizing", lambda *args: None)
    monkeypatch.setattr(cli.predict, "switch_curves", lambda *args, **kwargs: [])
    monkeypatch.setattr(cli.predict, "predict", lambda *args, **kwargs: [(TT, SimpleNamespace(source="schematic"),
                                                                          figures(dnl_lsb=0.9))])
    assert cli.main(["--build", str(tmp_path), "size", str(tight), "--schematic-only"]) == 2
    assert report.read_text() == kept
    capsys.readouterr()
    assert cli.main(["--build", str(tmp_path), "netlist", str(tight)]) == 2
    assert f"run 'luatap --build {tmp_path} size {tight}'" in capsys.readouterr().err
    assert cli.main(["--build", str(tmp_path), "netlist"]) == 0
