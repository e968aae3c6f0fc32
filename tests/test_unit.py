import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from luatap import ngspice, netlist, resistor, size
from luatap.cells import UnitSize
from luatap.ngspice import Corner

SAMPLES = 30

PROBE = """
xu p 0 0 dpp_unit
vp p 0 dc 1
.control
op
let r = 1 / abs(i(vp))
echo "r_ohm = $&r"
.endc
.end
"""


def unit_resistance(unit, corner, workdir, mismatch=False, seed=None):
    deck = ("dpp_unit resistance\n" + ngspice.header(corner, mismatch=mismatch, seed=seed)
            + netlist.render("dpp_unit", size=unit) + PROBE)
    return ngspice.figures(ngspice.run(deck, workdir), ["r_ohm"])["r_ohm"][0]


# hand figures of the kit model

def test_single_device_matches_plan_figures():
    # a 195 Ohm single 5.73 um device has about 0.9 % sigma
    length = resistor.length_for(5.73, 195.3)
    assert resistor.device_sigma(5.73, length) == pytest.approx(0.009, rel=0.05)


def test_length_rejects_other_widths_and_short_devices():
    with pytest.raises(ValueError):
        resistor.length_for(5.0, 390.0)
    with pytest.raises(ValueError):
        resistor.length_for(5.73, 50.0)


# unit choice

def test_unit_choice_just_inside_and_past_the_limit():
    two = resistor.unit_sigma(5.73, resistor.length_for(5.73, 2 * 195.3125), 2)
    assert size.choose_unit(195.3125, two * 1.001) == (5.73, 2)
    assert size.choose_unit(195.3125, two * 0.999)[1] > 2


def test_unit_choice_fails_when_nothing_meets():
    with pytest.raises(RuntimeError):
        size.choose_unit(195.3125, 0.0005)


def test_unit_is_centred_for_rhl_row():
    unit = size.size_unit(50e3, 40e3, 60e3, 8, 4, 0.006)
    assert unit.sigma_u <= 0.006
    assert unit.rhl_max_ohm - 60e3 == pytest.approx(40e3 - unit.rhl_min_ohm, abs=300)
    assert unit.rhl_nominal_ohm == pytest.approx(50e3, rel=0.01)


# model against ngspice

@pytest.mark.parametrize("corner", [Corner("tt"), Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high")])
def test_unit_resistance_matches_ngspice(tmp_path, corner):
    unit = UnitSize()
    condition = resistor.Condition(corner.res, corner.process, corner.temp)
    predicted = resistor.unit(unit.width, unit.length, unit.parallel, condition)
    assert unit_resistance(unit, corner, tmp_path) == pytest.approx(predicted, rel=0.005)


def test_sigma_u_matches_mismatch_run(tmp_path):
    unit = UnitSize()
    with ThreadPoolExecutor(max_workers=4) as pool:
        values = list(pool.map(
            lambda seed: unit_resistance(unit, Corner("tt"), tmp_path / f"s{seed}", mismatch=True, seed=seed),
            range(1, SAMPLES + 1)))
    measured = statistics.stdev(values) / statistics.mean(values)
    predicted = resistor.unit_sigma(unit.width, unit.length, unit.parallel)
    assert 0.6 < measured / predicted < 1.6
