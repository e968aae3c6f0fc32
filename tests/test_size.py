import copy
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from luatap import characterise, cli, crossings, netlist, size, spec
from luatap.cells import SwitchSize
from luatap.characterise import SwitchPoint

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "dpp_50k.toml"
CASES = Path(__file__).resolve().parent / "cases"


def edited(**edits):
    data = tomllib.loads(DEFAULT.read_text())
    data = copy.deepcopy(data)
    for dotted, value in edits.items():
        section, key = dotted.split("__")
        data[section][key] = value
    return spec.from_dict(data, source="case")


def point(corner, ron, vdd=2.7, temp=27.0, ioff=1e-9, ivcc=1e-10):
    return SwitchPoint(corner, temp, vdd, ron, 1.0, ioff, ivcc, [0.0, vdd], [ron, ron])


def no_simulation(*args, **kwargs):
    raise AssertionError("simulated")


# characterisation conditions

def test_conditions_cover_every_locked_switch_and_linearity_condition():
    conditions = {(c.name, c.process, c.res, c.vdd, c.temp) for c in characterise.spec_conditions(spec.load(DEFAULT))}
    limits = tomllib.loads((ROOT / "signoff" / "dpp.limits.toml").read_text())
    rows = [row["name"] for row in limits["spec"] if row["figure"].split(".")[0] in ("switch", "linearity")]
    assert {"switch_ron", "switch_ioff", "inl", "dnl", "zse", "fse", "rhl", "iq", "rw"} <= set(rows)
    for row in rows:
        for corner in characterise.locked_corners(row=row):
            assert (corner.name, corner.process, corner.res, corner.vdd, corner.temp) in conditions, (row, corner)


def test_conditions_follow_supply_and_temperature():
    conditions = characterise.spec_conditions(edited(supply__vcc_min=1.8, temperature__max_c=125))
    assert {c.vdd for c in conditions} == {1.8, 5.5}
    assert {c.temp for c in conditions} == {-40, 27, 125}
    assert len(conditions) == 5 * 2 * 3


def test_conditions_leave_out_27_c_outside_the_range():
    conditions = characterise.spec_conditions(edited(temperature__min_c=40, temperature__max_c=125))
    assert {c.temp for c in conditions} == {40, 125}


# error budget

def test_shunt_budget_of_the_default_block():
    allowance = size.budget(spec.load(DEFAULT))
    # 0.5 of the 0.5 LSB end error of R0 = 50 kOhm / 256, less 10 % for wiring, over 4 closed shunts
    assert allowance.shunt_ron_ohm == pytest.approx(0.5 * 0.5 * 195.3125 * 0.9 / 4)
    assert allowance.shunt_ron_ohm == pytest.approx(10.99, abs=0.01)
    assert allowance.shunt_field == "targets.zse_lsb"


def test_shunt_budget_follows_the_resistance():
    allowance = size.budget(edited(block__rhl_nominal_ohm=10e3, targets__rhl_ohm={"min": 8e3, "max": 12e3}))
    assert allowance.shunt_ron_ohm == pytest.approx(0.5 * 0.5 * 10e3 / 256 * 0.9 / 4)
    assert allowance.shunt_ron_ohm == pytest.approx(2.20, abs=0.01)


@pytest.mark.parametrize("zse, fse, field", [(0.4, 0.5, "targets.zse_lsb"), (0.5, 0.4, "targets.fse_lsb")])
def test_tighter_end_error_sets_the_shunt_in_both_orders(zse, fse, field):
    allowance = size.budget(edited(targets__zse_lsb=zse, targets__fse_lsb=fse))
    assert allowance.shunt_field == field
    assert allowance.shunt_ron_ohm == pytest.approx(0.5 * 0.4 * 195.3125 * 0.9 / 4)


def test_dnl_sets_the_shunt_just_past_the_end_error():
    # the carry at 127 to 128 closes two more lower shunts, so 2 R_s / R0 may use 0.3 of the DNL limit
    end = 0.5 * 0.5 * 0.9 / 4
    crossing = end * 2 / 0.3
    inside = size.budget(edited(targets__dnl_lsb=crossing * 1.01))
    past = size.budget(edited(targets__dnl_lsb=crossing * 0.99))
    assert inside.shunt_field == "targets.zse_lsb"
    assert past.shunt_field == "targets.dnl_lsb"
    assert past.shunt_ron_ohm == pytest.approx(0.3 * crossing * 0.99 * 195.3125 / 2)


def test_inl_sets_the_shunt_when_tight():
    allowance = size.budget(edited(targets__inl_lsb=0.05))
    assert allowance.shunt_field == "targets.inl_lsb"
    assert allowance.shunt_ron_ohm == pytest.approx(0.3 * 0.05 * 195.3125 / size.largest_shunt_inl(8, 4))


def test_coarse_code_arithmetic():
    assert [size.largest_carry_change(c) for c in (1, 2, 3, 4, 5)] == [1, 1, 1, 2, 3]
    # code 48 has two lower shunts closed, against 4 (1 - 48/255) = 3.247 on the endpoint line
    assert size.largest_shunt_inl(8, 4) == pytest.approx(abs(2 - 4 * (1 - 48 / 255)))


def test_sigma_limit_from_dnl_just_inside_and_past():
    # 0.7 of the DNL limit over 3.5 sigma at the carry, where 255 units change sides
    limit = 0.7 * 0.5 / 3.5 / 255**0.5
    assert size.budget(edited(targets__sigma_u=limit * 0.999)).sigma_field == "targets.sigma_u"
    past = size.budget(edited(targets__sigma_u=limit * 1.001))
    assert past.sigma_field == "targets.dnl_lsb"
    assert past.sigma_limit == pytest.approx(limit)


@pytest.mark.parametrize("wiper, switch, field, value", [
    (70, 80, "targets.wiper_ron_ohm", 70),
    (80, 70, "targets.switch_ron_ohm", 70),
])
def test_wiper_budget_takes_the_tighter_row_in_both_orders(wiper, switch, field, value):
    allowance = size.budget(edited(targets__wiper_ron_ohm=wiper, targets__switch_ron_ohm=switch))
    assert (allowance.wiper_field, allowance.wiper_ron_ohm) == (field, value)


# unit resistor

def test_default_unit_is_centred_inside_the_band():
    loaded = spec.load(DEFAULT)
    unit = size.size_unit(loaded)[1]
    assert unit.size.width == 5.73 and unit.size.parallel == 2
    assert unit.sigma_u <= 0.006
    assert unit.rhl_max_ohm - 60e3 == pytest.approx(40e3 - unit.rhl_min_ohm, abs=300)
    assert unit.rhl_nominal_ohm == pytest.approx(50e3, rel=0.01)


def test_wide_row_keeps_the_nominal_band():
    loaded = edited(targets__rhl_ohm={"min": 40e3, "max": 70e3})
    unit = size.size_unit(loaded)[1]
    assert unit.rhl_nominal_ohm == pytest.approx(50e3 * 1.01, rel=1e-3)
    assert unit.rhl_min_ohm > 40e3 and unit.rhl_max_ohm < 70e3


def test_unit_follows_the_widths():
    loaded = edited(resistor__widths_um=[2.85])
    unit = size.size_unit(loaded)[1]
    assert unit.size.width == 2.85
    assert unit.sigma_u <= 0.006


def test_narrow_widths_are_refused_before_simulation(monkeypatch):
    monkeypatch.setattr(size, "characterise_switch", no_simulation)
    loaded = edited(resistor__widths_um=[0.35])
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)[1]
    assert caught.value.field == "resistor.widths_um"


def test_tight_sigma_is_refused_before_simulation(monkeypatch):
    monkeypatch.setattr(size, "characterise_switch", no_simulation)
    loaded = edited(targets__sigma_u=0.001)
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)[1]
    assert caught.value.field == "targets.sigma_u"


def test_narrow_row_is_refused_by_the_device_spread():
    loaded = edited(targets__rhl_ohm={"min": 45e3, "max": 55e3})
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)[1]
    assert caught.value.field == "resistor.device"


def test_band_pushed_out_of_the_row_is_refused():
    loaded = edited(block__rhl_nominal_ohm=45e3)
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)[1]
    assert caught.value.field == "block.rhl_nominal_ohm"


def test_hot_range_moves_the_rhl_maximum():
    loaded = edited(temperature__max_c=125)
    unit = size.size_unit(loaded)[1]
    assert unit.rhl_max_at == "ss, res high, 125 C"
    # res_high_po at ss, res high, 125 C: sheet 370 Ohm/sq with tc1 0.514e-3 and tc2 1.22e-6 about 30 C,
    # body width 5.73 - 0.001 + 2 x 0.0055 um, body length l + 0.247 um, one head pair 345.8312 x 1.125 /
    # (w_body + 0.1558) Ohm
    w = 5.73 - 0.001 + 2 * 0.0055
    dt = 125 - 30
    sheet = 370 * (1 + 0.514e-3 * dt + 1.22e-6 * dt**2)
    device = sheet * (unit.size.length + 0.247) / w + 345.8312 * 1.125 / (w + 0.1558)
    assert unit.rhl_max_ohm == pytest.approx(256 * device / 2 + unit.shunts_ohm, rel=1e-6)
    assert unit.temperatures == [-40, 27, 125]


XHIGH = "sky130_fd_pr__res_xhigh_po"


def test_xhigh_unit_is_refused_for_the_default_block():
    loaded = edited(resistor__device=XHIGH)
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)[1]
    assert caught.value.field == "targets.sigma_u"
    assert XHIGH in str(caught.value)


def test_xhigh_unit_follows_the_device():
    loaded = edited(resistor__device=XHIGH, block__rhl_nominal_ohm=500e3,
                    targets__rhl_ohm={"min": 300e3, "max": 800e3})
    unit = size.size_unit(loaded)[1]
    assert unit.size.device == XHIGH
    assert f"{XHIGH}_5p73" in netlist.render("dpp_unit", size=unit.size)
    # the negative body tempco puts the highest R_HL at the cold end
    assert unit.rhl_max_at == "ss, res high, -40 C"
    assert unit.rhl_min_at == "ff, res low, 85 C"


def test_xhigh_spread_is_refused_by_a_narrow_row():
    loaded = edited(resistor__device=XHIGH, block__rhl_nominal_ohm=500e3,
                    targets__rhl_ohm={"min": 400e3, "max": 600e3})
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)[1]
    assert caught.value.field == "resistor.device"


# switch

def test_switch_follows_length_and_ratio():
    loaded = edited(switch__length_um=1.0, switch__wp_wn_ratio=1)
    chosen = size.switch_for_width(96, loaded.switch)
    assert (chosen.n_fingers, chosen.p_fingers, chosen.p_width, chosen.length) == (1, 1, 96.0, 1.0)
    assert chosen.tie_length == 0.5
    # the pass fingers and the four dummies
    text = netlist.render("dpp_switch", size=chosen)
    assert text.count("l=1.0") == 6


def test_switch_fingers_widen_before_they_are_added():
    default = spec.load(DEFAULT).switch
    assert size.switch_for_width(100.0, default).n_fingers == 1
    assert size.switch_for_width(99.99, default).n_width == 99.99
    wider = size.switch_for_width(100.01, default)
    assert (wider.n_fingers, wider.n_width) == (2, 50.01)
    chosen = size.switch_for_width(100.0, default)
    assert (chosen.n_width, chosen.p_fingers, chosen.p_width) == (100.0, 3, 100.0)
    assert size.instances(chosen) == 1 + 3 + 6 + 4


def test_finger_width_rounds_up_to_the_grid():
    chosen = size.switch_for_width(300.001, spec.load(DEFAULT).switch)
    assert (chosen.n_fingers, chosen.n_width) == (4, 75.01)
    assert chosen.wn >= 300.001


def test_odd_ratio_keeps_the_p_width():
    chosen = size.switch_for_width(96, edited(switch__wp_wn_ratio=2.5).switch)
    assert (chosen.p_fingers, chosen.p_width) == (3, 80.0)
    assert chosen.wp == pytest.approx(2.5 * 96)


def test_p_finger_splits_just_past_the_widest():
    widest = size.MAX_FINGER_WIDTH / 25
    inside = size.switch_for_width(25, edited(switch__wp_wn_ratio=widest).switch)
    assert (inside.p_fingers, inside.p_width) == (1, size.MAX_FINGER_WIDTH)
    past = size.switch_for_width(25, edited(switch__wp_wn_ratio=widest * 1.01).switch)
    assert past.p_fingers == 2
    assert past.p_width == pytest.approx(size.MAX_FINGER_WIDTH * 1.01 / 2, abs=0.01)
    split = size.switch_for_width(96, edited(switch__wp_wn_ratio=4.5).switch)
    assert (split.n_fingers, split.p_fingers, split.p_width) == (1, 5, 86.4)


def fake_characterise(table):
    """R_on by supply, so that the worst shows which supply was used."""
    def run(switch, corners, workdir, jobs, netlist=None, cell="dpp_switch"):
        scale = 40.0 / switch.wn
        return [point(c.name, table[c.vdd] * scale * (1.1 if c.temp > 50 else 1.0), c.vdd, c.temp,
                      ioff=1e-9 * (2 if c.name == "sf" else 1), ivcc=1e-10) for c in corners]
    return run


@pytest.mark.parametrize("low, high", [(100.0, 50.0), (50.0, 100.0)])
def test_switch_is_sized_at_the_lowest_supply_in_both_orders(monkeypatch, tmp_path, low, high):
    monkeypatch.setattr(size, "characterise_switch", fake_characterise({2.7: low, 5.5: high}))
    loaded = spec.load(DEFAULT)
    sizing = size.size_switch(loaded, size.budget(loaded), tmp_path)
    assert sizing.worst_vdd == 2.7
    assert sizing.worst_temp == 85
    assert sizing.reference_worst_ohm == pytest.approx(low * 1.1)
    assert sizing.measured_worst_ohm <= 70
    assert sizing.ioff_corner.startswith("sf 85 C")


def test_wiper_stage_instance_budget_names_the_field_to_mend(monkeypatch, tmp_path):
    # 400 instances over 16 wiper switches leave 25 each, so 15 pass fingers beside the 6 ties and 4 dummies:
    # 366.64 um of n is 4 x 91.66 um and 11 x 99.99 um of p, 366.65 um needs 12 p fingers. 2 fine bits would
    # leave 100 each (23 n and 67 p fingers up to 2233.3 um), and over that the length or the supply.
    def run(switch, corners, workdir, jobs, netlist=None, cell="dpp_switch"):
        return [point(c.name, ron * 40.0 / switch.wn, c.vdd, c.temp) for c in corners]

    monkeypatch.setattr(size, "characterise_switch", run)
    cases = [(366.64, DEFAULT, None), (366.65, DEFAULT, "block.fine_bits"), (2233.3, DEFAULT, "block.fine_bits"),
             (2233.31, DEFAULT, "supply.vcc_min")]
    for width, source, field in cases:
        ron = 70.0 * width / 40.0
        loaded = spec.load(source)
        allowance = size.budget(loaded)
        if field is None:
            assert size.instances(size.size_switch(loaded, allowance, tmp_path).size) == 25
            continue
        with pytest.raises(spec.SpecError) as caught:
            size.size_switch(loaded, allowance, tmp_path)
        assert caught.value.field == field, width
    ron = 70.0 * 2233.31 / 40.0
    loaded = edited(switch__length_um=1.0)
    with pytest.raises(spec.SpecError) as caught:
        size.size_switch(loaded, size.budget(loaded), tmp_path)
    assert caught.value.field == "switch.length_um"


def test_narrow_p_finger_is_refused():
    # one 24 um n finger: 0.42 um of p at the kit's least width, 0.41 um under it
    assert size.switch_for_width(24, edited(switch__wp_wn_ratio=0.0175).switch).p_width == 0.42
    with pytest.raises(spec.SpecError) as caught:
        size.switch_for_width(24, edited(switch__wp_wn_ratio=0.0171).switch)
    assert caught.value.field == "switch.wp_wn_ratio"


def test_zero_band_that_the_length_grid_misses_is_refused():
    loaded = edited(block__rhl_tolerance=0.0)
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)
    assert caught.value.field == "block.rhl_tolerance"


def test_unit_too_small_to_draw_is_refused():
    loaded = edited(block__rhl_nominal_ohm=1e3, targets__rhl_ohm={"min": 0.8e3, "max": 1.2e3})
    with pytest.raises(spec.SpecError) as caught:
        size.size_unit(loaded)
    assert caught.value.field == "block.rhl_nominal_ohm"
    assert "below what up to 4" in str(caught.value)


def test_budgets_follow_the_centred_r0():
    # a wide band lets the centre move R0 far from nominal / 256, and the budgets follow it
    loaded = edited(block__rhl_tolerance=0.2, targets__rhl_ohm={"min": 20e3, "max": 60e3}, targets__dnl_lsb=0.3)
    allowance, unit = size.size_unit(loaded)
    assert unit.unit_ohm < 0.9 * loaded.r0_ohm
    assert allowance.r0_ohm == pytest.approx(unit.unit_ohm, rel=1e-3)
    assert unit.sigma_u <= allowance.sigma_limit
    assert 2 * allowance.shunt_ron_ohm / unit.unit_ohm <= 0.3 * 0.3 * (1 + 1e-3)


def test_low_supply_is_refused_on_the_kit_models(tmp_path):
    loaded = edited(supply__vcc_min=1.8)
    with pytest.raises(spec.SpecError) as caught:
        size.size_switch(loaded, size.budget(loaded), tmp_path, jobs=2)
    assert caught.value.field == "supply.vcc_min"
    assert "1.8 V" in str(caught.value)


def sizing_of(switch, ivcc=1e-9, cell="dpp_switch", target=70.0, ron=68.0):
    return size.SwitchSizing(switch, target, 100, target, ron, "ss", 85, 2.7, 1.0, 1e-9, "sf", ivcc, "ff", 1, [],
                             cell=cell)


@pytest.mark.parametrize("wiper_share", [0.25, 0.75])
def test_switch_supply_current_just_inside_and_past(wiper_share):
    # 16 wiper switches and 8 shunts, each at its own current, in both orders of the larger part
    loaded = spec.load(DEFAULT)
    wiper = sizing_of(SwitchSize(), wiper_share * 0.5e-6 / 16 * 0.999)
    shunt = sizing_of(SwitchSize(n_fingers=21, p_fingers=21), (1 - wiper_share) * 0.5e-6 / 8 * 0.999, "dpp_shunt")
    assert size.check_supply_current(loaded, wiper, shunt) == pytest.approx(0.999 * 0.5e-6)
    wiper.ivcc_max_a *= 1.002 / 0.999
    shunt.ivcc_max_a *= 1.002 / 0.999
    with pytest.raises(spec.SpecError) as caught:
        size.check_supply_current(loaded, wiper, shunt)
    assert caught.value.field == "targets.iq_a"


# shunt switch

def shunt_characterise(ohm_metre, table=None, cells=None):
    """R_on as ohm_metre / W_n at 85 C, times table[vdd] where given."""
    def run(switch, corners, workdir, jobs, netlist=None, cell="dpp_switch"):
        if cells is not None:
            cells.append(cell)
        return [point(c.name, ohm_metre / switch.wn * (table or {}).get(c.vdd, 1.0) * (1.0 if c.temp > 50 else 0.8),
                      c.vdd, c.temp) for c in corners]
    return run


def test_shunt_fingers_follow_the_budget(monkeypatch, tmp_path):
    cells = []
    monkeypatch.setattr(size, "characterise_switch", shunt_characterise(205.5 * 24, cells=cells))
    wiper = sizing_of(SwitchSize(n_fingers=4, p_fingers=4), ron=51.4)
    default = spec.load(DEFAULT)
    shunt = size.size_shunt(default, size.budget(default), wiper, tmp_path)
    # 96 um x 51.4 / 10.986 Ohm is 449.15 um, five n fingers of 89.83 um and 14 p fingers for 1347.45 um
    assert (shunt.size.n_fingers, shunt.size.n_width, shunt.size.p_fingers, shunt.size.p_width) == (5, 89.83, 14, 96.25)
    assert shunt.measured_worst_ohm <= shunt.target_ohm == size.budget(default).shunt_ron_ohm
    assert shunt.cell == "dpp_shunt" and set(cells) == {"dpp_shunt"}
    assert shunt.predicted_worst_ohm == pytest.approx(51.4 * 96 / (5 * 89.83))
    # a 9.89 Ohm budget needs 499 um, the same fingers wider
    tight = edited(targets__zse_lsb=0.45)
    wide = size.size_shunt(tight, size.budget(tight), wiper, tmp_path).size
    assert (wide.n_fingers, wide.n_width, wide.p_fingers) == (5, 99.81, 15)


def test_shunt_adds_fingers_where_the_prediction_misses(monkeypatch, tmp_path):
    monkeypatch.setattr(size, "characterise_switch", shunt_characterise(230 * 24))
    default = spec.load(DEFAULT)
    shunt = size.size_shunt(default, size.budget(default), sizing_of(SwitchSize(n_fingers=4, p_fingers=4), ron=51.4),
                            tmp_path)
    # 12.29 Ohm at 449.15 um, so 449.15 x 12.29 / 10.986 x 1.02 = 512.5 um in six fingers
    assert shunt.passes == 2
    assert (shunt.size.n_fingers, shunt.size.n_width) == (6, 85.42)


@pytest.mark.parametrize("low, high", [(1.0, 1.2), (1.2, 1.0)])
def test_shunt_is_judged_at_both_supplies_in_both_orders(monkeypatch, tmp_path, low, high):
    monkeypatch.setattr(size, "characterise_switch", shunt_characterise(180 * 24, {2.7: low, 5.5: high}))
    default = spec.load(DEFAULT)
    shunt = size.size_shunt(default, size.budget(default), sizing_of(SwitchSize(n_fingers=4, p_fingers=4), ron=51.4),
                            tmp_path)
    assert shunt.worst_vdd == (2.7 if low > high else 5.5)
    assert shunt.worst_temp == 85
    assert shunt.measured_worst_ohm == pytest.approx(180 * 24 / shunt.size.wn * 1.2)


def test_shunt_refusal_names_the_binding_field(monkeypatch, tmp_path):
    # a shunt that stays just over its budget at every size runs out of passes
    allowance = size.budget(edited(targets__dnl_lsb=0.2))
    assert allowance.shunt_field == "targets.dnl_lsb"

    def run(switch, corners, workdir, jobs, netlist=None, cell="dpp_switch"):
        return [point(c.name, allowance.shunt_ron_ohm * 1.001, c.vdd, c.temp) for c in corners]

    monkeypatch.setattr(size, "characterise_switch", run)
    loaded = edited(targets__dnl_lsb=0.2)
    with pytest.raises(spec.SpecError, match="passes") as caught:
        size.size_shunt(loaded, allowance, sizing_of(SwitchSize(n_fingers=4, p_fingers=4), ron=10.0), tmp_path)
    assert caught.value.field == "targets.dnl_lsb"


def test_shunt_over_the_string_share_is_refused_before_simulation(monkeypatch, tmp_path):
    monkeypatch.setattr(size, "characterise_switch", no_simulation)
    loaded = edited(targets__zse_lsb=0.1, targets__fse_lsb=0.1)
    with pytest.raises(spec.SpecError) as caught:
        size.size_shunt(loaded, size.budget(loaded), sizing_of(SwitchSize(n_fingers=4, p_fingers=4), ron=51.4),
                        tmp_path)
    assert caught.value.field == "targets.zse_lsb"
    assert "600" in str(caught.value) and "targets.fse_lsb (" in str(caught.value)


# instances of the string's switches

def switch_of(wn):
    return size.switch_for_width(wn, spec.load(DEFAULT).switch)


def test_string_instances_just_inside_and_past():
    # a 74.92 um wiper switch is 14 instances, 16 of them 224; a 900 um shunt is 9 + 27 + 10 = 46 and
    # 900.01 um is 10 + 28 + 10 = 48, so 592 and 608 in all
    loaded = spec.load(DEFAULT)
    allowance = size.budget(loaded)
    assert size.check_string_instances(loaded, allowance, switch_of(74.92), switch_of(900)) == 592
    with pytest.raises(spec.SpecError) as caught:
        size.check_string_instances(loaded, allowance, switch_of(74.92), switch_of(900.01))
    assert caught.value.field == "targets.zse_lsb"
    assert "at least 608 kit MOSFET instances" in str(caught.value)
    assert "together" in str(caught.value)


@pytest.mark.parametrize("wiper, shunt, field", [
    (74.92, 1100, "targets.zse_lsb"),
    (600, 450, "targets.wiper_ron_ohm"),
])
def test_string_instances_name_the_binding_part_in_both_orders(wiper, shunt, field):
    # alone with the other part at 12 instances a switch: a 1100 um shunt (54) makes 192 + 432 = 624, a 600 um
    # wiper switch (34) 544 + 96 = 640; a 74.92 um wiper switch (320) and a 450 um shunt (424) fit
    loaded = spec.load(DEFAULT)
    with pytest.raises(spec.SpecError) as caught:
        size.check_string_instances(loaded, size.budget(loaded), switch_of(wiper), switch_of(shunt))
    assert caught.value.field == field
    assert "alone" in str(caught.value)
    other = {"targets.zse_lsb": "targets.wiper_ron_ohm", "targets.wiper_ron_ohm": "targets.zse_lsb"}[field]
    assert f"{other} (" not in str(caught.value)


def test_string_instances_name_every_binding_field_at_once():
    # both parts bind alone, the wiper stage more, and ZSE and FSE share the end budget
    loaded = spec.load(DEFAULT)
    with pytest.raises(spec.SpecError) as caught:
        size.check_string_instances(loaded, size.budget(loaded), switch_of(600), switch_of(1100))
    assert caught.value.field == "targets.wiper_ron_ohm"
    text = str(caught.value)
    assert "at least 976 kit MOSFET instances" in text
    for name in ("targets.wiper_ron_ohm (", "targets.zse_lsb (", "targets.fse_lsb ("):
        assert name in text


def test_string_instances_fall_back_to_length_and_supply():
    # 64 wiper switches and 4 shunts at one finger each are 68 x 12 = 816 instances
    for loaded, field in ((edited(block__fine_bits=6), "supply.vcc_min"),
                          (edited(block__fine_bits=6, switch__length_um=1.0), "switch.length_um")):
        with pytest.raises(spec.SpecError) as caught:
            size.check_string_instances(loaded, size.budget(loaded), switch_of(50), switch_of(100))
        assert caught.value.field == field


def test_thirty_kilohm_part_fits_only_through_wide_fingers(monkeypatch, tmp_path):
    # R_on as 1/W from the default wiper switch; the 6.57 Ohm shunt is 749 um, 8 n and 23 p fingers
    loaded = spec.load(CASES / "size" / "dpp_30k.toml")
    allowance = size.size_unit(loaded)[0]
    monkeypatch.setattr(size, "characterise_switch", shunt_characterise(65.7 * 74.92))
    wiper = sizing_of(REPORT_WIPER, ron=65.7)
    shunt = size.size_shunt(loaded, allowance, wiper, tmp_path).size
    assert (shunt.n_fingers, shunt.p_fingers) == (8, 23)
    assert size.check_string_instances(loaded, allowance, wiper.size, shunt) == 552
    # in fingers of 32 um n and 96 um p the same widths would take 24 and 24, 16 x 14 + 8 x 58 = 688
    narrow = math.ceil(shunt.wn / 32) + math.ceil(shunt.wp / 96) + size.TIES_PER_SWITCH + size.DUMMIES_PER_SWITCH
    assert 16 * size.instances(wiper.size) + 8 * narrow > size.STRING_SWITCH_INSTANCES


def test_ten_kilohm_part_is_refused_with_every_binding_field(monkeypatch, tmp_path):
    loaded = spec.load(CASES / "size" / "dpp_10k.toml")
    allowance = size.size_unit(loaded)[0]
    monkeypatch.setattr(size, "characterise_switch", no_simulation)
    with pytest.raises(spec.SpecError) as caught:
        size.size_shunt(loaded, allowance, sizing_of(REPORT_WIPER, ron=65.7), tmp_path)
    text = str(caught.value)
    assert caught.value.field == "targets.zse_lsb"
    assert "at least 1032 kit MOSFET instances" in text
    for name in ("targets.zse_lsb (", "targets.fse_lsb (", "targets.dnl_lsb ("):
        assert name in text
    assert "targets.inl_lsb" not in text


def test_longer_switch_has_about_twice_the_on_resistance(tmp_path):
    corner = [characterise.spec_conditions(spec.load(DEFAULT))[0]]
    short = SwitchSize(n_fingers=1, p_fingers=1)
    long = SwitchSize(n_fingers=1, p_fingers=1, length=1.0)
    ratio = (characterise.characterise_switch(long, corner, tmp_path, 1)[0].ron_max
             / characterise.characterise_switch(short, corner, tmp_path, 1)[0].ron_max)
    assert 1.5 < ratio < 3.0


# command line

def test_cli_refuses_a_tight_sigma_with_its_field(tmp_path):
    done = subprocess.run([sys.executable, "-m", "luatap.cli", "--build", str(tmp_path), "size",
                           str(CASES / "size" / "tight_sigma.toml")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "targets.sigma_u" in done.stderr
    assert "Traceback" not in done.stderr + done.stdout
    assert not (tmp_path / "characterise").exists()


def test_crossings_read_the_report_of_their_block(tmp_path, monkeypatch, capsys):
    other = CASES / "size" / "other_name.toml"
    assert crossings.main([str(other), "--build", str(tmp_path)]) == 2
    assert "dpp_other.json" in capsys.readouterr().err

    loaded = spec.load(other)
    allowance = size.budget(loaded)
    shunt = sizing_of(SwitchSize(n_fingers=21, p_fingers=21), cell="dpp_shunt")
    size.write_report(tmp_path / "size" / "dpp_other.json", loaded, allowance, sizing_of(SwitchSize()), shunt,
                      size.size_unit(loaded)[1], 1e-8, 560)
    seen = []

    def run(switch, corners, workdir, jobs):
        seen.append(switch)
        return [point(c.name, 50.0, c.vdd, c.temp) for c in corners]

    monkeypatch.setattr(crossings, "characterise_switch", run)
    assert crossings.main([str(other), "--build", str(tmp_path)]) == 0
    assert "ss_res_low_hot_low_vcc" in (tmp_path / "crossings" / "switch.md").read_text()
    assert seen == [SwitchSize()]


# size report

# the sizes of the default specification
REPORT_WIPER = SwitchSize(n_width=74.92, n_fingers=1, p_width=74.92, p_fingers=3)
REPORT_SHUNT = SwitchSize(n_width=97.88, n_fingers=5, p_width=97.88, p_fingers=15)


def write_default_report(path):
    loaded = spec.load(DEFAULT)
    allowance, unit = size.size_unit(loaded)
    wiper = sizing_of(REPORT_WIPER)
    shunt = sizing_of(REPORT_SHUNT, 2e-9, "dpp_shunt", allowance.shunt_ron_ohm, 10.3)
    shunt.extracted_worst_ohm, shunt.extracted_corner, shunt.extracted_passes = 10.7, "ss_res_high 85 C 2.7 V", 2
    return size.write_report(path, loaded, allowance, wiper, shunt, unit, 3e-8, 544)


def test_report_round_trips_the_shunt(tmp_path):
    data = write_default_report(tmp_path / "size" / "dpp_b44.json")
    assert set(data["shunt"]) == set(data["switch"])
    assert data["shunt"]["cell"] == "dpp_shunt" and data["shunt"]["extracted_worst_ohm"] == 10.7
    switch, shunt, unit = size.read_report(tmp_path / "size" / "dpp_b44.json", spec.load(DEFAULT))
    assert switch == REPORT_WIPER
    assert shunt == REPORT_SHUNT
    assert unit.parallel == 2


@pytest.mark.parametrize("damage", ["no_shunt", "garbled"])
def test_a_damaged_report_fails(tmp_path, capsys, damage):
    path = tmp_path / "size" / "dpp_b44.json"
    data = write_default_report(path)
    if damage == "no_shunt":
        del data["shunt"]
        path.write_text(json.dumps(data))
    else:
        path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError, match="not a size report"):
        size.read_report(path, spec.load(DEFAULT))
    assert cli.main(["--build", str(tmp_path), "netlist"]) == 2
    assert "size specs/dpp_50k.toml'" in capsys.readouterr().err
    assert crossings.main(["--build", str(tmp_path)]) == 2
    assert "not a size report" in capsys.readouterr().err


def test_netlists_follow_the_report(tmp_path, capsys):
    write_default_report(tmp_path / "size" / "dpp_b44.json")
    assert cli.main(["--build", str(tmp_path), "netlist"]) == 0
    text = (tmp_path / "netlist" / "dpp_shunt.spice").read_text()
    assert text.count("XMN") == 5 and text.count("XMP") == 15 and "w=97.88" in text
    assert text.count("XDN") == 2 and text.count("XDP") == 2
    assert (tmp_path / "netlist" / "dpp_switch.spice").read_text().count("XMN") == 1


def test_size_prints_the_shunt_against_its_budget(tmp_path, capsys):
    loaded = spec.load(DEFAULT)
    allowance, unit = size.size_unit(loaded)
    wiper = sizing_of(SwitchSize(n_fingers=4, p_fingers=4))
    shunt = sizing_of(SwitchSize(n_fingers=21, p_fingers=21), 2e-9, "dpp_shunt", allowance.shunt_ron_ohm, 10.3)
    shunt.extracted_worst_ohm, shunt.extracted_corner, shunt.extracted_passes = 10.7, "ss_res_high 85 C 2.7 V", 2
    cli.print_sizing(allowance, wiper, shunt, unit, 3e-8, 560)
    lines = {line.split(":")[0]: line for line in capsys.readouterr().out.splitlines()}
    assert lines["shunt"].startswith("shunt: 21 x 24 um n, 21 x 72 um p")
    assert "worst R_on 10.3 Ohm at ss 85 C 2.7 V against 10.95 Ohm" in lines["shunt"]
    assert lines["shunt, extracted"].startswith("shunt, extracted: worst R_on 10.7 Ohm at ss_res_high 85 C 2.7 V "
                                                "against 10.95 Ohm, 2 layout passes")
    assert lines["instances"].startswith("instances: 560 ")


# unit centring on the length grid

@pytest.mark.parametrize("device, nominal", [("sky130_fd_pr__res_high_po", 50731.49211533758),
                                             ("sky130_fd_pr__res_high_po", 13987.34),
                                             ("sky130_fd_pr__res_xhigh_po", 99011.91)])
def test_a_unit_that_flips_between_two_lengths_settles_on_the_tighter_budget(device, nominal):
    """The budget and the centred unit flip between two grid lengths at these nominals. The pass whose budget
    was taken at no more than its unit's R0 is kept, within one length step of it."""
    data = tomllib.loads(DEFAULT.read_text())
    data["block"]["rhl_nominal_ohm"] = nominal
    spread = 0.4 if "xhigh" in device else 0.2
    data["targets"]["rhl_ohm"] = {"min": (1 - spread) * nominal, "max": (1 + spread) * nominal}
    data["resistor"]["device"] = device
    allowance, unit = size.size_unit(spec.from_dict(data))
    assert allowance.r0_ohm <= unit.unit_ohm <= allowance.r0_ohm * 1.005
    assert unit.sigma_u <= allowance.sigma_limit


def test_a_unit_that_settles_keeps_its_own_budget():
    allowance, unit = size.size_unit(spec.load(DEFAULT))
    assert unit.unit_ohm == pytest.approx(allowance.r0_ohm, rel=size.R0_SETTLED)
