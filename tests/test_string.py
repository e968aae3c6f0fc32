import json
from types import SimpleNamespace

import numpy as np
import pytest

from luatap import bulk, invariants, linearity, model, resistor, spec as specification
from luatap.characterise import characterise_switch, locked_corners, spec_conditions
from conftest import COMPARED, SHUNT, UNIT, WIPER, WIRE_OHM, WIRE_SEGMENT
from planted import copy_with, run_copy

SPEC = specification.load("specs/dpp_50k.toml")


def network(string=None):
    return model.Network(string or bulk.b_string(4, 4), UNIT, {"dpp_switch": WIPER, "dpp_shunt": SHUNT})


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    corners = spec_conditions(SPEC)
    points = characterise_switch(WIPER, corners, tmp_path_factory.mktemp("switch"), jobs=2)
    return {corner.key(): (corner, model.Curve.from_point(point, WIPER)) for corner, point in zip(corners, points)}


def predicted(curves, corner, string=None):
    return model.solve(network(string), corner, curves[corner.key()][1])


def test_every_locked_linearity_condition_is_characterised(curves):
    for corner in locked_corners(row="inl"):
        assert corner.key() in curves


def test_model_rises_at_every_condition(curves):
    net = network()
    for corner, curve in curves.values():
        result = model.solve(net, corner, curve)
        outcome = invariants.monotonic(result.vw, linearity.curves(result).lsb)
        assert outcome.passed, f"{corner}: {outcome}"


def test_model_sum_holds_at_every_condition(curves):
    net = network()
    for corner, curve in curves.values():
        result = model.solve(net, corner, curve)
        outcome = invariants.resistance_sum(result.rwl, result.rhw, result.rhl, invariants.SUM_MODEL)
        assert outcome.passed, f"{corner}: {outcome}"


@pytest.mark.parametrize("name", list(COMPARED))
def test_ngspice_rises(string_runs, name):
    run = string_runs[name]
    outcome = invariants.monotonic(run.vw, linearity.curves(run).lsb)
    assert outcome.passed, str(outcome)


def test_ngspice_sum_holds_at_tt(string_runs):
    run = string_runs["tt"]
    outcome = invariants.resistance_sum(run.rwl, run.rhw, run.rhl, invariants.SUM_NGSPICE)
    assert outcome.passed, str(outcome)


@pytest.mark.xfail(reason="listed miss: at 5.5 V about 27 nA flows from VCC into the string at code 0, most of it "
                          "gate-induced drain leakage of the p devices of the 15 open wiper switches (n-well and gate "
                          "at VCC, terminals near GND), and with L open it leaves through the held tap, so R_HW comes "
                          "out 2.0e-4 low; the transmission-gate ties do not change it", strict=False)
def test_ngspice_sum_holds_at_ff_res_low(string_runs):
    run = string_runs["ff_res_low"]
    outcome = invariants.resistance_sum(run.rwl, run.rhw, run.rhl, invariants.SUM_NGSPICE)
    assert outcome.passed, str(outcome)


# an upward and a downward sweep of every code
DIRECTIONS_LSB = 1e-4


@pytest.mark.parametrize("name", list(COMPARED))
def test_up_and_down_sweeps_agree(string_runs, name):
    run = string_runs[f"{name}_directions"]
    assert run.apart_lsb.max() <= DIRECTIONS_LSB, f"{run.apart_lsb.max():.3g} LSB at code {run.worst_code}"


@pytest.mark.xfail(reason="listed miss: at reltol 1e-5 Newton stops within about 25 uV of V(W), and the two sweeps "
                          "differ by up to 5.3e-4 LSB (5.5 uV) at a few codes; the bench runs at reltol 1e-7 and "
                          "vntol 1e-9", strict=False)
def test_up_and_down_sweeps_agree_at_reltol_1e5(string_runs):
    run = string_runs["tt_directions_reltol_1e-5"]
    assert run.apart_lsb.max() <= DIRECTIONS_LSB, f"{run.apart_lsb.max():.3g} LSB at code {run.worst_code}"


@pytest.mark.parametrize("name", list(COMPARED))
def test_model_agrees_with_ngspice(curves, string_runs, name):
    for outcome in invariants.agreement(predicted(curves, COMPARED[name]), string_runs[name]):
        assert outcome.passed, str(outcome)


def _planted_prediction(tmp_path, patch, corner, curve):
    folder = copy_with(patch, tmp_path)
    (tmp_path / "curve.json").write_text(json.dumps({"va": curve.va, "ron": curve.ron, "width": curve.width}))
    script = f"""
import json
import luatap.model as model
from luatap import bulk
from luatap.cells import SwitchSize, UnitSize
from luatap.ngspice import Corner
assert model.__file__.startswith({str(tmp_path)!r})
data = json.load(open("curve.json"))
curve = model.Curve(tuple(data["va"]), tuple(data["ron"]), data["width"])
network = model.Network(bulk.b_string(4, 4), UnitSize(**{UNIT.as_dict()!r}),
                        dict(dpp_switch=SwitchSize(**{WIPER.as_dict()!r}), dpp_shunt=SwitchSize(**{SHUNT.as_dict()!r})))
result = model.solve(network, Corner(*{tuple(corner.__dict__.values())!r}), curve)
print(json.dumps({{name: getattr(result, name).tolist() for name in ("vh", "vl", "vw", "rw", "rhl")}}))
"""
    found = run_copy(folder, script)
    return SimpleNamespace(**{name: np.array(values) for name, values in found.items()})


@pytest.mark.parametrize("patch", ["model_ron_doubled.patch", "model_swap_hl.patch"])
def test_planted_model_bug_fails_the_comparison(tmp_path, curves, string_runs, patch):
    corner = COMPARED["tt"]
    outcomes = invariants.agreement(_planted_prediction(tmp_path, patch, corner, curves[corner.key()][1]),
                                    string_runs["tt"])
    assert not all(outcome.passed for outcome in outcomes), [str(outcome) for outcome in outcomes]


def test_wire_step_against_the_hand_calculation(curves, string_runs):
    wires = [0.0] * 16
    wires[WIRE_SEGMENT] = WIRE_OHM
    corner = COMPARED["tt"]
    hand = WIRE_OHM / resistor.model(UNIT.device).unit(UNIT.width, UNIT.length, UNIT.parallel,
                                                        resistor.Condition(corner.res, corner.process, corner.temp))
    model_step = (linearity.curves(predicted(curves, corner, bulk.b_string(4, 4, wires))).dnl
                  - linearity.curves(predicted(curves, corner)).dnl)
    ngspice_step = linearity.curves(string_runs["tt_wire"]).dnl - linearity.curves(string_runs["tt"]).dnl
    # the wire lies between unit 5 and tap 6, so the steps into codes 16 k + 6 carry it
    for code in (6, 22, 134, 246):
        assert model_step[code - 1] == pytest.approx(hand, rel=0.1)
        assert ngspice_step[code - 1] == pytest.approx(hand, rel=0.1)
