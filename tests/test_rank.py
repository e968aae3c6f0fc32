import io
import math
from pathlib import Path

import docutils.core
import numpy as np
import pytest

from luatap import arch, bulk, cli, model, rank, resistor, size, spec as specification
from luatap.cells import SHUNT_CELL, SWITCH_CELL, UNIT_CELL, SwitchSize
from luatap.characterise import spec_conditions
from luatap.ngspice import Corner
from conftest import SHUNT, UNIT, WIPER

CASES = Path(__file__).parent / "cases" / "rank"
SPEC = specification.load("specs/dpp_50k.toml")
DEVICE = resistor.model(UNIT.device)
SIGMA_U = DEVICE.unit_sigma(UNIT.width, UNIT.length, UNIT.parallel)
TT = Corner("tt", "tt", 2.7, 27.0)


def flat(ohm):
    return model.Curve((0.0, 5.5), (ohm, ohm), WIPER.wn)


CURVES = [(corner, flat(40.0)) for corner in spec_conditions(SPEC)]


# decoder and area estimates

def test_decoder_estimate_against_its_gate_count():
    # b44: 8 address bits of 4, a 4-to-16 one-hot predecoded from two 2-to-4 (4 x 6 each) and 16 outputs
    # of 6, and 4 shunt bits of 12
    assert rank.decoder_devices(bulk.b_string(4, 4)) == 8 * 4 + (2 * 4 * 6 + 16 * 6) + 4 * 12 == 224
    # b26: a 2-to-4 one-hot directly (4 x 6) and 6 shunt bits
    assert rank.decoder_devices(bulk.b_string(2, 6)) == 32 + 24 + 72
    # single stage: two 4-to-16 predecoders of 144 each and 256 outputs of 6
    assert rank.decoder_devices(arch.ss_string(8)) == 32 + 2 * 144 + 256 * 6
    # binary weighted: no wiper switch, 8 shunt bits
    assert rank.decoder_devices(arch.bw_string(8, 1.0)) == 32 + 8 * 12
    assert rank.one_hot_devices(3) == 8 * 8 and rank.one_hot_devices(0) == 0


def test_switch_area_runs_through_both_drawn_cells(areas):
    assert areas.switch(WIPER) == pytest.approx(1507.9)
    assert areas.switch(SHUNT) == pytest.approx(3279.8248)
    # 800 um of pass width between the drawn 299.68 um and 1957.6 um
    middle = SwitchSize(n_width=50.0, n_fingers=4, p_width=75.0, p_fingers=8)
    assert areas.switch(middle) == pytest.approx(1507.9 + (800 - 299.68) * (3279.8248 - 1507.9) / (1957.6 - 299.68))
    # the same total width in other fingers gives the same estimate
    other = SwitchSize(n_width=40.0, n_fingers=5, p_width=100.0, p_fingers=6)
    assert areas.switch(other) == pytest.approx(areas.switch(middle))


def test_resistor_area_scales_the_drawn_unit_by_footprint(areas):
    assert areas.resistor(UNIT) == pytest.approx(185.6514)
    long = bulk.long_size(UNIT, 4)
    hand = 185.6514 * (long.length + 4.2) / (UNIT.length + 4.2)
    assert areas.resistor(long) == pytest.approx(hand, rel=1e-9)
    # a long device of 16 R0 takes less than the 16 units that it replaces
    assert areas.resistor(long) < 16 * areas.resistor(UNIT)


@pytest.mark.parametrize("case", ["garbled", "no_unit", "negative", "text", "other_size", "same_fingers", "absent"])
def test_a_bad_areas_file_is_refused(case):
    with pytest.raises(rank.RankError):
        rank.read_areas(CASES / f"areas_{case}.json", SPEC, WIPER, SHUNT, UNIT)


@pytest.mark.parametrize("case", ["no_budget", "zero_r0", "absent"])
def test_a_bad_size_report_is_refused(case):
    with pytest.raises(ValueError, match="size report|positive|missing"):
        size.read_budget(CASES / f"report_{case}.json", SPEC)


# judging and choosing

def summary(**values):
    base = {"inl_lsb": 0.1, "dnl_lsb": 0.1, "zse_lsb": 0.1, "fse_lsb": 0.1, "rw_ohm": 50.0, "rhl_min_ohm": 45e3,
            "rhl_max_ohm": 55e3}
    base.update(values)
    return {name: {"value": value, "at": "tt 27 C 2.7 V", "code": None} for name, value in base.items()}


@pytest.mark.parametrize("row, name, limit, past", [
    ("inl", "inl_lsb", 1.0, 1.001), ("dnl", "dnl_lsb", 0.5, 0.5005), ("zse", "zse_lsb", 0.5, 0.5005),
    ("fse", "fse_lsb", 0.5, 0.5005), ("rw", "rw_ohm", 100.0, 100.1), ("rhl", "rhl_min_ohm", 40e3, 39.99e3),
    ("rhl", "rhl_max_ohm", 60e3, 60.01e3)])
def test_judge_just_inside_and_past_each_limit(row, name, limit, past):
    assert rank.judge(SPEC, summary(**{name: limit}), 0.1, 0.01)[row]
    met = rank.judge(SPEC, summary(**{name: past}), 0.1, 0.01)
    assert not met[row]
    assert all(met[other] for other in rank.ROWS if other != row)


def test_judge_carry_with_its_sigma_just_inside_and_past():
    # 0.15 LSB of systematic carry step and 3.5 sigma fill the 0.5 LSB row at sigma 0.1
    assert rank.judge(SPEC, summary(), 0.15, 0.1)["dnl_mc"]
    assert not rank.judge(SPEC, summary(), 0.15, 0.1001)["dnl_mc"]
    assert not rank.judge(SPEC, summary(), -0.1501, 0.1)["dnl_mc"]


@pytest.mark.parametrize("name", ["inl_lsb", "rhl_max_ohm"])
def test_judge_refuses_a_figure_that_is_not_a_number(name):
    with pytest.raises(rank.RankError, match="not a number"):
        rank.judge(SPEC, summary(**{name: math.nan}), 0.1, 0.01)
    with pytest.raises(rank.RankError, match="not a number"):
        rank.judge(SPEC, summary(), 0.1, math.nan)


def row(name, area, instances=700, misses=()):
    entry = rank.Row(name, "B", 4, False, None, WIPER, SHUNT, None, 10.0, "targets.zse_lsb")
    entry.area_mm2, entry.string_instances = area, instances
    entry.meets = {key: key not in misses for key in rank.ROWS}
    return entry


def test_choose_takes_the_smallest_in_both_orders():
    small, large = row("small", 0.15), row("large", 0.18)
    assert rank.choose([small, large]) is small
    assert rank.choose([large, small]) is small


def test_choose_skips_a_miss_and_the_instance_budget():
    small, large = row("small", 0.10, misses=("dnl",)), row("large", 0.18)
    assert rank.choose([small, large]) is large
    over = row("over", 0.05, instances=801)
    assert rank.choose([over, large]) is large
    assert rank.choose([row("fits", 0.2, instances=800), over]).name == "fits"
    assert rank.choose([small, over]) is None


def test_choose_keeps_the_first_of_a_tie():
    first, second = row("first", 0.15), row("second", 0.15)
    assert rank.choose([first, second]) is first


# carry sigma and TCR

def test_carry_sigma_of_the_ideal_b44_against_the_hand_calculation():
    """Units that change sides at 127 to 128, weighted by how V(W) depends on them (finding 16)."""
    # to first order DNL moves by -257/256 for wiper units 0 to 14, about 0 for unit 15, -129/256 for the 112
    # units of lower blocks 0 to 2, +127/256 for upper block 3, +128/256 for lower block 3 and -128/256 for the
    # 112 units of upper blocks 0 to 2
    weights = [(15, 257 / 256), (112, 129 / 256), (128, 127 / 256), (128, 128 / 256), (112, 128 / 256)]
    hand = math.sqrt(sum(count * weight**2 for count, weight in weights))
    assert hand == pytest.approx(11.62, abs=0.01)
    entry = rank.Row("b44", "B", 4, False, bulk.b_string(4, 4), WIPER, SHUNT, None, 10.0, "")
    entry.carry_code = 128
    sigma = rank.carry_sigma(entry, UNIT, TT, flat(1e-3))
    # 1000 samples hold the sigma to about 2.2 %
    assert sigma / SIGMA_U == pytest.approx(hand, rel=0.08)
    # sigma_u times the square root of the 255 units that change sides overstates it
    assert math.sqrt(255) > 1.2 * sigma / SIGMA_U


def test_carry_sigma_needs_two_samples():
    entry = rank.Row("b44", "B", 4, False, bulk.b_string(4, 4), WIPER, SHUNT, None, 10.0, "")
    entry.carry_code = 128
    with pytest.raises(rank.RankError, match="samples"):
        rank.carry_sigma(entry, UNIT, TT, flat(1e-3), samples=1)


def test_tcr_of_the_single_stage_is_the_unit_tcr():
    network = model.Network(arch.ss_string(8), UNIT, {SWITCH_CELL: WIPER})
    results = [(TT.at(temp=temp), model.solve(network, TT.at(temp=temp), flat(40.0)), None) for temp in (-40.0, 27.0, 85.0)]
    unit = {temp: DEVICE.resistance(UNIT.width, UNIT.length, resistor.Condition("nom", "tt", temp))
            for temp in (-40.0, 27.0, 85.0)}
    hand = (unit[85.0] - unit[-40.0]) / (unit[27.0] * 125.0) * 1e6
    assert rank.tcr_ppm(SPEC, results, 128) == pytest.approx(hand, rel=1e-9)
    assert 300 < hand < 514
    with pytest.raises(rank.RankError, match="TCR"):
        rank.tcr_ppm(SPEC, results[1:], 128)


# candidates and the whole ranking

def test_each_candidate_takes_the_shunt_of_its_own_budget(budget):
    r0, shunt_budget = budget
    b44 = rank.candidate(SPEC, "b44", "B", 4, False, WIPER, SHUNT, UNIT, r0, shunt_budget)
    assert b44.shunt == SHUNT and b44.wiper == WIPER
    bw = rank.candidate(SPEC, "BW", "BW", 0, False, WIPER, SHUNT, UNIT, r0, shunt_budget)
    target = size.budget(SPEC, r0, 8).shunt_ron_ohm
    assert bw.shunt_target_ohm == target
    assert bw.shunt == size.switch_for_width(SHUNT.wn * shunt_budget / target, SPEC.switch)
    assert bw.shunt.n_fingers == math.ceil(SHUNT.wn * shunt_budget / target / size.MAX_FINGER_WIDTH)
    assert bw.wiper is None
    ss = rank.candidate(SPEC, "SS", "SS", 8, False, WIPER, SHUNT, UNIT, r0, shunt_budget)
    assert ss.shunt is None and ss.wiper == WIPER
    long = rank.candidate(SPEC, "b44 long", "B", 4, True, WIPER, SHUNT, UNIT, r0, shunt_budget)
    assert long.long_size == bulk.long_size(UNIT, 4)


def test_unknown_architecture_is_refused(budget):
    with pytest.raises(rank.RankError, match="architecture"):
        rank.candidate(SPEC, "x", "nokit", 4, False, WIPER, SHUNT, UNIT, *budget)


@pytest.fixture(scope="module")
def ranked(areas, budget):
    return rank.rank(SPEC, WIPER, SHUNT, UNIT, *budget, CURVES, areas, samples=50)


def test_ranking_has_a_row_for_each_architecture_and_split(ranked):
    assert [entry.name for entry in ranked] == [entry[0] for entry in arch.candidates(8)]
    by_name = {entry.name: entry for entry in ranked}
    # the single stage's end errors are zero without wiring, and its instances are those of 256 switches
    assert by_name["SS"].summary["zse_lsb"]["value"] < 1e-9
    assert by_name["SS"].string_instances == 256 * size.instances(WIPER)
    assert by_name["b44"].string_instances == 16 * size.instances(WIPER) + 8 * size.instances(SHUNT)
    assert by_name["b44"].switch_count == 24
    assert by_name["b44"].n_width_um == pytest.approx(16 * WIPER.wn + 8 * SHUNT.wn)


def test_ranking_file_is_generated_and_builds(ranked):
    chosen = rank.choose(ranked)
    text = rank.rst(SPEC, "specs/dpp_50k.toml", ranked, chosen)
    assert text.startswith(".. Generated by luatap/rank.py")
    messages = io.StringIO()
    docutils.core.publish_doctree(text, settings_overrides={"warning_stream": messages, "report_level": 2,
                                                           "halt_level": 5})
    assert messages.getvalue() == ""
    assert "Choice" in text and rank.reason(SPEC, ranked, chosen) in text


def test_reason_says_whether_the_specifications_split_remains(ranked):
    own = next(entry for entry in ranked if entry.name == "b44")
    assert "remains the choice" in rank.reason(SPEC, ranked, own)
    other = next(entry for entry in ranked if entry.name == "b35")
    assert "does not change" in rank.reason(SPEC, ranked, other)
    assert "no choice" in rank.reason(SPEC, ranked, None)
    for chosen in (own, other, None):
        assert "signed" not in rank.reason(SPEC, ranked, chosen)
    assert "signed" not in rank.rst(SPEC, "specs/dpp_50k.toml", ranked, other)


def test_committed_ranking_names_its_generator():
    text = (Path(__file__).resolve().parents[1] / "doc" / "ranking.rst").read_text()
    assert text.startswith(".. Generated by luatap/rank.py (`luatap rank specs/dpp_50k.toml`, or `make ranking-doc` "
                           "for doc/ranking.rst) from the specification of digest " + specification.digest(SPEC))


def test_rank_needs_a_size_report(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "rank"]) == 2
    assert "size specs/dpp_50k.toml' first" in capsys.readouterr().err
