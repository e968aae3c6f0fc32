from types import SimpleNamespace

import numpy as np
import pytest

from luatap import invariants, linearity


def result(vw, vh=1.0, vl=0.0, rw=None, rhl=None):
    count = len(vw)
    return SimpleNamespace(vh=np.full(count, vh), vl=np.full(count, vl), vw=np.asarray(vw, float),
                           vtap=np.asarray(vw, float), rw=np.full(count, 50.0) if rw is None else np.asarray(rw),
                           rhl=np.full(count, 5e4) if rhl is None else np.asarray(rhl))


def test_definitions_against_a_worked_example():
    # 4 codes, LSB 0.25 V; LSBe = 0.73/3
    shape = linearity.curves(result([0.01, 0.26, 0.52, 0.74]))
    lsbe = 0.73 / 3
    assert shape.lsb == 0.25
    assert shape.zse == pytest.approx(0.04)
    assert shape.fse == pytest.approx(-0.04)
    assert shape.inl == pytest.approx([0.0, 0.25 / lsbe - 1, 0.51 / lsbe - 2, 0.0])
    assert shape.dnl == pytest.approx([0.25 / lsbe - 1, 0.26 / lsbe - 1, 0.22 / lsbe - 1])
    figures = linearity.figures(result([0.01, 0.26, 0.52, 0.74], rhl=[5e4, 4.9e4, 5.1e4, 5e4]))
    assert figures.dnl_code == 3 and figures.dnl_lsb == pytest.approx(1 - 0.22 / lsbe)
    assert figures.inl_code == 2
    assert (figures.rhl_min_ohm, figures.rhl_min_code, figures.rhl_max_ohm, figures.rhl_max_code) == \
        (4.9e4, 1, 5.1e4, 2)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], (0.3, 1)), ([0.2, -0.3, 0.1], (0.3, 1)),
                                              ([0.3, 0.1, -0.3], (0.3, 0)), ([-0.3, 0.1, 0.3], (0.3, 0))])
def test_worst_magnitude_in_both_orders(values, expected):
    assert linearity.worst_magnitude(values) == pytest.approx(expected)


def test_worst_rhl_in_both_orders():
    for rhl, low, high in (([4e4, 6e4, 5e4, 5e4], 0, 1), ([6e4, 4e4, 5e4, 5e4], 1, 0)):
        figures = linearity.figures(result([0.0, 0.25, 0.5, 0.75], rhl=rhl))
        assert (figures.rhl_min_code, figures.rhl_max_code) == (low, high)


@pytest.mark.parametrize("bad", [
    dict(vw=[0.0, 0.25, float("nan"), 0.75]),
    dict(vw=[0.0, 0.25, 0.5]),
    dict(vw=[0.75, 0.5, 0.25, 0.0]),
    dict(vw=[0.0, 0.25, 0.5, 0.75], rw=[50.0, 50.0]),
    dict(vw=[0.0, 0.25, 0.5, 0.75], vh=0.0),
])
def test_garbled_results_fail(bad):
    with pytest.raises(ValueError):
        linearity.figures(result(**bad))


def test_missing_field_fails():
    partial = result([0.0, 0.25, 0.5, 0.75])
    del partial.rw
    with pytest.raises(ValueError, match="no rw"):
        linearity.figures(partial)


def test_monotonic_just_rising_and_flat():
    assert invariants.monotonic([0.0, 1e-9, 2e-9], 1.0).passed
    flat = invariants.monotonic([0.0, 1e-9, 1e-9], 1.0)
    assert not flat.passed and flat.code == 2
    falling = invariants.monotonic([0.0, 1e-9, 0.9e-9, 2e-9], 1.0)
    assert not falling.passed and falling.code == 2


@pytest.mark.parametrize("vw, code", [([0.0, 0.1, 0.15, 0.3], 2), ([0.0, 0.05, 0.2, 0.3], 1)])
def test_monotonic_reports_the_smallest_step_in_both_orders(vw, code):
    outcome = invariants.monotonic(vw, 0.1)
    assert outcome.passed and outcome.code == code and outcome.worst == pytest.approx(0.5)


def test_monotonic_refuses_garbled_input():
    with pytest.raises(ValueError):
        invariants.monotonic([0.0, float("nan"), 1.0], 1.0)
    with pytest.raises(ValueError):
        invariants.monotonic([0.0], 1.0)


def test_sum_just_inside_and_past_the_limit():
    rhl = np.array([5e4, 5e4])
    inside = invariants.resistance_sum([2e4, 2e4], [3e4 * (1 + 0.9e-4 * 5 / 3), 3e4], rhl, 1e-4)
    past = invariants.resistance_sum([2e4, 2e4], [3e4 * (1 + 1.1e-4 * 5 / 3), 3e4], rhl, 1e-4)
    assert inside.passed and inside.worst == pytest.approx(0.9e-4)
    assert not past.passed and past.worst == pytest.approx(1.1e-4)


@pytest.mark.parametrize("rwl, code", [([2e4 + 1, 2e4 + 3], 1), ([2e4 + 3, 2e4 + 1], 0)])
def test_sum_picks_the_larger_residue_in_both_orders(rwl, code):
    outcome = invariants.resistance_sum(rwl, [3e4, 3e4], [5e4, 5e4], 1e-3)
    assert outcome.code == code and outcome.worst == pytest.approx(3 / 5e4)


def test_sum_refuses_garbled_input():
    with pytest.raises(ValueError):
        invariants.resistance_sum([2e4], [3e4, 3e4], [5e4, 5e4], 1e-4)
    with pytest.raises(ValueError):
        invariants.resistance_sum([2e4, float("inf")], [3e4, 3e4], [5e4, 5e4], 1e-4)
    with pytest.raises(ValueError):
        invariants.resistance_sum([2e4, 2e4], [3e4, 3e4], [5e4, 0.0], 1e-4)


def agreement(shift_lsb, rw_scale, rhl_scale=1.0, code=2):
    simulation = result([0.0, 0.25, 0.5, 0.75])
    vw = simulation.vw.copy()
    vw[code] += shift_lsb * 0.25
    rw = simulation.rw.copy()
    rw[code] *= rw_scale
    rhl = simulation.rhl.copy()
    rhl[code] *= rhl_scale
    return invariants.agreement(result(vw, rw=rw, rhl=rhl), simulation)


def test_agreement_just_inside_and_past_each_limit():
    vw, rw, rhl = agreement(0.049, 1.049, 1.0099)
    assert vw.passed and rw.passed and rhl.passed
    vw, rw, rhl = agreement(0.051, 1.051, 1.0101)
    assert not vw.passed and not rw.passed and not rhl.passed
    assert vw.worst == pytest.approx(0.051) and rw.worst == pytest.approx(0.051) and rhl.worst == pytest.approx(0.0101)
    vw, rw, rhl = agreement(-0.051, 0.949, 0.9899)
    assert not vw.passed and not rw.passed and not rhl.passed


@pytest.mark.parametrize("scales, code", [((1.002, 1.006), 2), ((1.006, 1.002), 1)])
def test_agreement_picks_the_worst_rhl_in_both_orders(scales, code):
    simulation = result([0.0, 0.25, 0.5, 0.75])
    rhl = simulation.rhl * np.array([1.0, scales[0], scales[1], 1.0])
    outcome = invariants.agreement(result(simulation.vw, rhl=rhl), simulation)[2]
    assert outcome.code == code and outcome.worst == pytest.approx(0.006)


def test_agreement_refuses_other_terminal_voltages():
    simulation = result([0.0, 0.25, 0.5, 0.75])
    with pytest.raises(ValueError, match="vh"):
        invariants.agreement(result([0.0, 0.25, 0.5, 0.75], vh=1.001), simulation)


def test_agreement_picks_the_worst_code_in_both_orders():
    simulation = result([0.0, 0.25, 0.5, 0.75])
    for first, second, code in ((0.01, 0.03, 2), (0.03, 0.01, 1)):
        vw = simulation.vw + np.array([0.0, first, second, 0.0]) * 0.25
        outcome = invariants.agreement(result(vw), simulation)[0]
        assert outcome.code == code and outcome.worst == pytest.approx(0.03)


def test_agreement_refuses_garbled_input():
    simulation = result([0.0, 0.25, 0.5, 0.75])
    with pytest.raises(ValueError):
        invariants.agreement(result([0.0, 0.25]), simulation)
    with pytest.raises(ValueError):
        invariants.agreement(result([0.0, 0.25, float("nan"), 0.75]), simulation)
    with pytest.raises(ValueError):
        invariants.agreement(result([0.0, 0.25, 0.5, 0.75]), result([0.0, 0.25, 0.5, 0.75], rw=[50, 0, 50, 50]))
