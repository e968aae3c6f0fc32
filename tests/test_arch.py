import math

import numpy as np
import pytest

from luatap import arch, bulk, invariants, linearity, model, netlist, resistor, spec as specification
from luatap.cells import LONG_CELL, SHUNT_CELL, SWITCH_CELL, UNIT_CELL
from luatap.characterise import characterise_switch
from conftest import BW_SHUNT, BW_WIRE_OHM, COMPARED, GENERATORS, LONG, SHUNT, SS_BITS, UNIT, WIPER

TT = COMPARED["tt"]
DEVICE = resistor.model(UNIT.device)


def flat(ohm):
    return model.Curve((0.0, 5.5), (ohm, ohm), WIPER.wn)


def r0(condition=resistor.Condition()):
    return DEVICE.unit(UNIT.width, UNIT.length, UNIT.parallel, condition)


def network(string, shunt=SHUNT, long=None, codes=None):
    resistors = {UNIT_CELL: UNIT} if long is None else {UNIT_CELL: UNIT, LONG_CELL: long}
    switches = {SWITCH_CELL: WIPER, SHUNT_CELL: shunt}
    return model.Network(string, resistors, switches, codes=codes)


# binary weighted

def active_units(string, code):
    """Units below and above the junction whose shunts are open at the code, with every closed shunt a short."""
    closed = set(string.closed(code))
    below = above = 0
    for switch in string.switches:
        units = 2**switch.bit
        if switch.name not in closed:
            if switch.name.startswith("SL"):
                below += units
            else:
                above += units
    return below, above + 1  # the fixed unit next to H


def test_ideal_binary_weighted_string_is_256_units_and_the_last_code_sits_one_lsb_below_h():
    string = arch.bw_string(8, 1.0)
    # two chains of 255 units and the fixed one, of which 256 are active at every code
    assert len(string.units) == 2 * 255 + 1
    for code in range(256):
        below, above = active_units(string, code)
        assert (below, above) == (code, 256 - code)
    # the model with near-ideal shunts (1 mOhm at the curve's width, eight closed of 0.2 mOhm each, about
    # 1e-5 LSB) puts code 255 one LSB below H
    result = model.solve(network(string), TT, flat(1e-3))
    lsb = TT.vdd / 256
    assert result.vw[255] == pytest.approx(TT.vdd - lsb, abs=1e-4 * lsb)
    assert np.max(np.abs(result.vw / lsb - np.arange(256))) < 1e-4
    assert linearity.figures(result).fse_lsb < 1e-4


def test_binary_weighted_dnl_at_the_carry_from_the_closed_shunt_change():
    """DNL at 127 to 128 in closed form, where the lower chain goes from one closed shunt to seven."""
    # a 40 Ohm shunt, small against the unit, where the first-order form holds
    shunt = 40.0
    ron = shunt * BW_SHUNT.wn / WIPER.wn
    string = arch.bw_string(8, 1.0)
    result = model.solve(network(string, BW_SHUNT), TT, flat(ron))
    unit = r0(resistor.Condition(TT.res, TT.process, TT.temp))

    def chain(code):
        below = above = 0.0
        for k in range(8):
            block = 2**k * unit
            bridged = shunt * block / (shunt + block)
            bit = (code >> k) & 1
            below += block if bit else bridged
            above += bridged if bit else block
        return below, above + unit

    vw = {code: TT.vdd * chain(code)[0] / sum(chain(code)) for code in (0, 127, 128, 255)}
    lsbe = (vw[255] - vw[0]) / 255
    exact = (vw[128] - vw[127]) / lsbe - 1
    dnl = linearity.curves(result).dnl
    assert dnl[127] == pytest.approx(exact, rel=1e-9)
    # first order: six more closed shunts below W, against one unit step
    assert dnl[127] == pytest.approx(6 * shunt / unit, rel=0.05)
    assert dnl[127] > 0


def test_binary_weighted_r_w_is_its_wiring():
    string = arch.bw_string(8, BW_WIRE_OHM)
    result = model.solve(network(string, BW_SHUNT), TT, flat(40.0))
    assert np.allclose(result.rw, BW_WIRE_OHM, rtol=1e-9)


@pytest.mark.parametrize("ohm", [0.0, -1.0, math.nan, math.inf])
def test_binary_weighted_string_needs_wiring_to_w(ohm):
    with pytest.raises(ValueError, match="W"):
        arch.bw_string(8, ohm)


# single stage

def test_single_stage_zse_is_the_lead_over_r0():
    unit = r0(resistor.Condition(TT.res, TT.process, TT.temp))
    plain = linearity.figures(model.solve(network(arch.ss_string(8)), TT, flat(40.0)))
    assert plain.zse_lsb == 0.0
    assert plain.fse_lsb < 1e-9
    lead = 2.0
    figures = linearity.figures(model.solve(network(arch.ss_string(8, lead)), TT, flat(40.0)))
    # the wiper switch carries no current, so W sits at the bottom tap, lead above L
    assert figures.zse_lsb == pytest.approx(256 * lead / (256 * unit + lead), rel=1e-9)
    assert figures.fse_lsb == pytest.approx(lead / (256 * unit + lead), rel=1e-6)
    assert 0.9 * lead / unit < figures.zse_lsb < 1.1 * lead / unit


def test_single_stage_code_zero_has_no_resistance_below_the_tap():
    result = model.solve(network(arch.ss_string(8)), TT, flat(40.0))
    assert result.rwl[0] == 0.0
    assert result.rhw[0] == pytest.approx(result.rhl[0], rel=1e-12)
    assert np.all(result.rwl[1:] > 0)


def test_single_stage_ports_hold_l_once():
    string = arch.ss_string(4)
    assert string.ports.count("L") == 1
    text = netlist.render_string(string)
    header = " ".join(line[2:] for line in text.splitlines() if line.startswith("+ "))
    assert header.split().count("L") == 1
    assert "XSW0 L W" in text


@pytest.mark.parametrize("bits", [0, -1, 2.5])
def test_a_string_needs_a_bit(bits):
    with pytest.raises(ValueError):
        arch.ss_string(bits)
    with pytest.raises(ValueError):
        arch.bw_string(bits, 1.0)


@pytest.mark.parametrize("ohm", [-1.0, math.nan])
def test_single_stage_lead_must_be_a_resistance(ohm):
    with pytest.raises(ValueError, match="lead"):
        arch.ss_string(8, ohm)


def test_unknown_architecture_is_refused():
    with pytest.raises(ValueError, match="architecture"):
        arch.generate("nokit", 8, 4)


# long bulk blocks

def test_long_device_is_the_bulk_block_at_the_nominal_condition():
    for fine in range(2, 7):
        long = bulk.long_size(UNIT, fine)
        ratio = DEVICE.resistance(long.width, long.length) / DEVICE.resistance(UNIT.width, UNIT.length)
        # within half a length-grid step of the body
        step = DEVICE.body_sheet() * resistor.LENGTH_GRID / DEVICE.effective_width(UNIT.width) / 2
        assert abs(ratio - 2**fine) * DEVICE.resistance(UNIT.width, UNIT.length) <= step * (1 + 1e-9)


def test_long_blocks_move_the_carry_with_temperature_by_the_head_share():
    """The heads have no tempco, so at 85 C the long device's ratio to its units rises by the head share."""
    hot = resistor.Condition("nom", "tt", 85.0)
    cold = resistor.Condition()

    def factor(length):
        head = DEVICE.head(UNIT.width, cold)
        body = DEVICE.body(UNIT.width, length, cold)
        return (head + body * DEVICE.body_sheet(hot) / DEVICE.body_sheet(cold)) / (head + body)

    ratio = (DEVICE.resistance(LONG.width, LONG.length) / (16 * DEVICE.resistance(UNIT.width, UNIT.length))
             * factor(LONG.length) / factor(UNIT.length))
    # with ideal switches the carry step is (16 r - 15) 255 / (240 r + 15) - 1
    hand = (16 * ratio - 15) * 255 / (240 * ratio + 15) - 1
    corner = TT.at(temp=85.0)
    result = model.solve(network(bulk.b_string(4, 4, long=True), long=LONG), corner, flat(1e-3))
    assert linearity.curves(result).dnl[127] == pytest.approx(hand, rel=1e-3)
    assert 0.05 < hand < 0.1


def test_long_string_needs_the_long_size():
    with pytest.raises(model.ModelError, match=LONG_CELL):
        model.Network(bulk.b_string(4, 4, long=True), UNIT, {SWITCH_CELL: WIPER, SHUNT_CELL: SHUNT})


# the invariants on every generator at tt, 2.7 V, 27 C

@pytest.fixture(scope="module")
def tt_curve(tmp_path_factory):
    point = characterise_switch(WIPER, [TT], tmp_path_factory.mktemp("switch"), jobs=1)[0]
    return model.Curve.from_point(point, WIPER)


EVERY = [("SS", arch.ss_string(8), None), ("BW", arch.bw_string(8, BW_WIRE_OHM), None)] + [
    (f"b{f}{8 - f}{' long' if long else ''}", bulk.b_string(f, 8 - f, long=long), bulk.long_size(UNIT, f) if long else None)
    for f in range(2, 7) for long in (False, True)]


@pytest.mark.parametrize("name,string,long", EVERY, ids=[entry[0] for entry in EVERY])
def test_model_invariants_hold_on_every_generator(tt_curve, name, string, long):
    result = model.solve(network(string, long=long), TT, tt_curve)
    rises = invariants.monotonic(result.vw, linearity.curves(result).lsb)
    assert rises.passed, str(rises)
    summed = invariants.resistance_sum(result.rwl, result.rhw, result.rhl, invariants.SUM_MODEL)
    assert summed.passed, str(summed)


def generator_prediction(tt_curve, name):
    string, shunt, long = GENERATORS[name]
    return model.solve(network(string, shunt, long), TT, tt_curve)


@pytest.mark.parametrize("name", list(GENERATORS))
def test_ngspice_invariants_hold_on_every_generator(string_runs, name):
    run = string_runs[name]
    rises = invariants.monotonic(run.vw, linearity.curves(run).lsb)
    assert rises.passed, str(rises)
    summed = invariants.resistance_sum(run.rwl, run.rhw, run.rhl, invariants.SUM_NGSPICE)
    assert summed.passed, str(summed)


def test_model_agrees_with_ngspice_on_a_6_bit_single_stage(tt_curve, string_runs):
    assert GENERATORS["ss6"][0].bits == SS_BITS == 6
    for outcome in invariants.agreement(generator_prediction(tt_curve, "ss6"), string_runs["ss6"]):
        assert outcome.passed, str(outcome)


@pytest.mark.parametrize("name", ["bw8", "b44_long"])
def test_model_agrees_with_ngspice_on_the_other_generators(tt_curve, string_runs, name):
    for outcome in invariants.agreement(generator_prediction(tt_curve, name), string_runs[name]):
        assert outcome.passed, str(outcome)


def test_the_default_specification_names_a_bulk_split():
    spec = specification.load("specs/dpp_50k.toml")
    names = [entry[0] for entry in arch.candidates(spec.bits)]
    assert f"b{spec.fine_bits}{spec.coarse_bits}" in names
    assert names[:2] == ["SS", "BW"] and len(names) == 12
