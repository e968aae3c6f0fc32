import numpy as np
import pytest

from luatap import bulk, linearity, model, resistor
from luatap.cells import SwitchSize, UnitSize
from luatap.ngspice import Corner

SWITCH = SwitchSize(n_width=24.0, n_fingers=4, p_width=72.0, p_fingers=4)
SHUNT = SwitchSize(n_width=97.88, n_fingers=5, p_width=97.88, p_fingers=15)
UNIT = UnitSize(width=5.73, length=5.59, parallel=2)
TT = Corner("tt", "tt", 2.7, 27.0)


def flat(ohm, width=SWITCH.wn):
    return model.Curve((0.0, 5.5), (ohm, ohm), width)


def network(string=None):
    return model.Network(string or bulk.b_string(4, 4), UNIT, {"dpp_switch": SWITCH, "dpp_shunt": SHUNT})


def r0(condition=resistor.Condition()):
    return resistor.model(UNIT.device).unit(UNIT.width, UNIT.length, UNIT.parallel, condition)


def test_ideal_switches_step_one_lsb():
    result = model.solve(network(), TT, flat(1e-3))
    lsb = 2.7 / 256
    assert np.max(np.abs(result.vw / lsb - np.arange(256))) < 1e-4
    assert np.allclose(result.rhl, 256 * r0(), rtol=1e-6)


def test_closed_shunts_set_the_end_errors():
    ron = 40.0
    result = model.solve(network(), TT, flat(ron))
    shunt = ron * SWITCH.wn / SHUNT.wn
    # each closed shunt bridges its block, at code 0 the four lower ones and at 255 the upper ones
    bridged = sum(shunt * block / (shunt + block) for block in (16 * 2**k * r0() for k in range(4)))
    total = bridged + 256 * r0()
    lsb = 2.7 / 256
    figures = linearity.figures(result)
    assert figures.zse_lsb == pytest.approx(256 * bridged / total, rel=1e-9)
    assert result.vw[255] == pytest.approx(2.7 * 255 * r0() / total, rel=1e-12)
    assert figures.fse_lsb == pytest.approx(abs(result.vw[255] - (2.7 - lsb)) / lsb, rel=1e-9)
    assert np.allclose(result.rw, ron, rtol=1e-9)
    assert result.rhl[0] == pytest.approx(total, rel=1e-9)
    assert result.rhl[255] == pytest.approx(total, rel=1e-9)


def test_each_switch_takes_its_own_voltage():
    # R_on rising with the terminal voltage, so that the shunts near H are weaker than those near L
    curve = model.Curve((0.0, 2.7), (20.0, 80.0), SWITCH.wn)
    result = model.solve(network(), TT, curve)
    lsb = 2.7 / 256
    # 10 uA into W lifts the tap by its Thevenin resistance, and R_W is taken there
    loaded = result.vtap + model.WIPER_CURRENT * result.rwl * result.rhw / (result.rwl + result.rhw)
    assert np.allclose(result.rw, 20.0 + 60.0 * loaded / 2.7, rtol=1e-3)
    # the closed upper shunts sit near H, so FSE is larger than ZSE
    figures = linearity.figures(result)
    assert figures.fse_lsb > 2 * figures.zse_lsb
    assert result.passes >= 3
    assert np.max(np.abs(result.rwl + result.rhw - result.rhl) / result.rhl) < 1e-9


def test_wire_gives_a_dnl_step_of_its_resistance_over_r0():
    wire = 3.4
    plain = linearity.curves(model.solve(network(), TT, flat(40.0)))
    wired = linearity.curves(model.solve(network(bulk.b_string(4, 4, [0.0] * 5 + [wire] + [0.0] * 10)),
                                         TT, flat(40.0)))
    step = wired.dnl - plain.dnl
    hand = wire / r0()
    # the wire sits between unit 5 and tap 6, so codes 16k + 6 step up by the wire
    for code in (6, 22, 134, 246):
        assert step[code - 1] == pytest.approx(hand, rel=0.01)
    assert abs(step[99]) < 0.01 * hand


def test_stage_deviation_against_the_closed_form():
    delta = 0.01
    string = bulk.b_string(4, 4)
    result = model.solve(network(string), TT, flat(1e-3), model.Variation(stages={"lower2": delta}))
    unit = r0()
    for code in (0, 63, 64, 100, 255):
        coarse = code >> 4
        below = (code & 15) * unit + sum(16 * 2**k * unit * (1 + delta * (k == 2))
                                         for k in range(4) if coarse >> k & 1)
        total = 256 * unit + (64 * unit * delta if coarse >> 2 & 1 else 0.0)
        assert result.vw[code] == pytest.approx(2.7 * below / total, rel=1e-6, abs=1e-6)


def test_unknown_stage_is_refused():
    with pytest.raises(model.ModelError, match="no stage middle"):
        model.solve(network(), TT, flat(40.0), model.Variation(stages={"middle": 0.01}))


def test_unit_mismatch_follows_the_device_sigma():
    net = network()
    values = net.unit_values(resistor.Condition(), model.Variation(seed=3))
    sigma_u = resistor.model(UNIT.device).unit_sigma(UNIT.width, UNIT.length, UNIT.parallel)
    assert np.std(values) / np.mean(values) == pytest.approx(sigma_u, rel=0.15)
    again = net.unit_values(resistor.Condition(), model.Variation(seed=3))
    other = net.unit_values(resistor.Condition(), model.Variation(seed=4))
    assert np.array_equal(values, again)
    assert not np.array_equal(values, other)


def test_carry_step_follows_the_units_that_change_sides():
    # Linearised, the 127 to 128 step is half the sum of the unit deviations that change sides,
    # counted with their sign, and the wiper units below tap 15 count twice.
    net = network()
    string = net.string
    plain = model.wiper_voltage(net, TT, flat(1e-3))
    seeded = model.wiper_voltage(net, TT, flat(1e-3), model.Variation(seed=11))
    values = net.unit_values(resistor.Condition(), model.Variation(seed=11)) / r0() - 1
    weight = {"lower3": 1, "upper3": 1, "lower0": -1, "lower1": -1, "lower2": -1,
              "upper0": -1, "upper1": -1, "upper2": -1}
    expected = 0.0
    for unit, deviation in zip(string.units, values):
        if unit.stage == "wiper":
            expected += -2 * deviation if unit.name != "RW_15" else 0.0
        else:
            expected += weight[unit.stage] * deviation
    expected *= 0.5

    def carry(vw):
        return (vw[128] - vw[127]) / ((vw[255] - vw[0]) / 255) - 1

    assert carry(seeded) - carry(plain) == pytest.approx(expected, rel=0.05)


def test_unsettled_passes_raise(monkeypatch):
    monkeypatch.setattr(model, "MAX_PASSES", 1)
    with pytest.raises(model.ModelError, match="do not settle"):
        model.solve(network(), TT, flat(40.0))


@pytest.mark.parametrize("va, ron", [((0.0,), (1.0,)), ((0.0, 1.0), (1.0, float("nan"))),
                                      ((1.0, 0.0), (1.0, 2.0)), ((0.0, 1.0, 2.0), (1.0, 2.0))])
def test_garbled_curve_is_refused(va, ron):
    class Point:
        corner, temp, vdd = "tt", 27.0, 2.7

    point = Point()
    point.va, point.ron = list(va), list(ron)
    with pytest.raises(model.ModelError, match="unusable"):
        model.Curve.from_point(point, SWITCH)


def test_missing_switch_size_is_refused():
    with pytest.raises(model.ModelError, match="dpp_shunt"):
        model.Network(bulk.b_string(4, 4), UNIT, {"dpp_switch": SWITCH})


def test_string_counts():
    string = bulk.b_string(4, 4)
    assert len(string.units) == 496
    assert len(string.switches) == 24
    assert string.taps == tuple(f"tap{j}" for j in range(16))
    for code in range(256):
        closed = string.closed(code)
        assert sum(name.startswith("SW") for name in closed) == 1
        assert sum(name.startswith("S") and not name.startswith("SW") for name in closed) == 4
    assert string.tap(37) == "tap5"


@pytest.mark.parametrize("fine, coarse", [(2, 6), (3, 5), (5, 3), (6, 2)])
def test_every_split_steps_one_lsb(fine, coarse):
    string = bulk.b_string(fine, coarse)
    result = model.solve(network(string), TT, flat(1e-3))
    assert np.max(np.abs(result.vw / (2.7 / 256) - np.arange(256))) < 1e-4


def test_wire_list_must_match_the_stage():
    with pytest.raises(ValueError, match="15 wire resistances for 16"):
        bulk.b_string(4, 4, [0.0] * 15)
    with pytest.raises(ValueError, match="negative or not a finite"):
        bulk.b_string(4, 4, [-1.0] + [0.0] * 15)


def test_planted_w_probe_breaks_the_sum(tmp_path):
    from planted import copy_with, run_copy

    folder = copy_with("model_probe_w.patch", tmp_path)
    script = """
import json
import luatap.model as model
from luatap import bulk, invariants
from luatap.cells import SwitchSize, UnitSize
from luatap.ngspice import Corner
assert model.__file__.startswith({folder!r})
switch = SwitchSize(n_width=24.0, n_fingers=4, p_width=72.0, p_fingers=4)
shunt = SwitchSize(n_width=32.0, n_fingers=17, p_width=96.0, p_fingers=17)
network = model.Network(bulk.b_string(4, 4), UnitSize(width=5.73, length=5.59, parallel=2),
                        dict(dpp_switch=switch, dpp_shunt=shunt))
result = model.solve(network, Corner("tt", "tt", 2.7, 27.0), model.Curve((0.0, 5.5), (40.0, 40.0), switch.wn))
outcome = invariants.resistance_sum(result.rwl, result.rhw, result.rhl, invariants.SUM_MODEL)
print(json.dumps(dict(passed=outcome.passed, worst=outcome.worst, rw=float(result.rw[0]), rhl=float(result.rhl[0]))))
""".format(folder=str(tmp_path))
    found = run_copy(folder, script)
    assert not found["passed"]
    assert found["worst"] == pytest.approx(2 * found["rw"] / found["rhl"], rel=0.05)


def test_unpatched_model_holds_the_sum():
    result = model.solve(network(), TT, flat(40.0))
    from luatap import invariants

    assert invariants.resistance_sum(result.rwl, result.rhw, result.rhl, invariants.SUM_MODEL).passed
