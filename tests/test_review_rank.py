import json
import re
from pathlib import Path

import pytest

from luatap import arch, bulk, linearity, model, rank, size, spec as specification
from luatap.cells import SHUNT_CELL, SWITCH_CELL, SwitchSize, UnitSize
from luatap.characterise import spec_conditions
from conftest import SHUNT, UNIT, WIPER

CASES = Path(__file__).parent / "cases" / "review_rank"
SPEC = specification.load("specs/dpp_50k.toml")
SAMPLES = 20


def flat(ohm):
    return model.Curve((0.0, 5.5), (ohm, ohm), WIPER.wn)


def tt_curves(spec):
    return [(corner, flat(40.0)) for corner in spec_conditions(spec) if corner.name == "tt"]


@pytest.fixture(scope="module")
def ranked(areas, budget):
    # tt alone keeps the rows short, every figure below is read from them
    return rank.rank(SPEC, WIPER, SHUNT, UNIT, *budget, tt_curves(SPEC), areas, samples=SAMPLES,
                     fine_bits=[3, 4])


def by_name(rows):
    return {row.name: row for row in rows}


# temperature reference

def test_tcr_refuses_results_without_the_27_c_reference():
    """With 27 C inside the range, a TCR must be referred to R_HL at 27 C or refused, never to the coldest point."""
    network = model.Network(arch.ss_string(8), UNIT, {SWITCH_CELL: WIPER})
    results = []
    for temp in (SPEC.temperature.min_c, SPEC.temperature.max_c):
        condition = next(c for c, _ in tt_curves(SPEC) if c.vdd == SPEC.supply.vcc_min and c.temp == temp)
        results.append((condition, model.solve(network, condition, flat(40.0)), None))
    with pytest.raises(rank.RankError, match="27"):
        rank.tcr_ppm(SPEC, results, 128)


def test_ranking_file_names_the_reference_temperature_of_a_range_without_27_c(areas, budget):
    """Where the range leaves out 27 C, the file must state the temperature that sigma and TCR were taken at."""
    warm = specification.load(CASES / "warm.toml")
    rows = rank.rank(warm, WIPER, SHUNT, UNIT, *budget, tt_curves(warm), areas, samples=SAMPLES, fine_bits=[4])
    text = rank.rst(warm, CASES / "warm.toml", rows, rank.choose(rows))
    sigma = next(line for line in text.splitlines() if line.startswith("* DNL sigma"))
    tcr = next(line for line in text.splitlines() if line.startswith("* TCR"))
    assert "30 C" in sigma and "30 C" in tcr
    assert "27 C" not in text


# what the file states

def test_ranking_file_states_the_sample_count_it_used(ranked):
    """The DNL sigma bullet must give the count and seeds of the samples that made the column."""
    text = rank.rst(SPEC, "specs/dpp_50k.toml", ranked, rank.choose(ranked))
    sigma = next(line for line in text.splitlines() if line.startswith("* DNL sigma"))
    assert f"over {SAMPLES} seeded samples" in sigma
    assert f"seeds {rank.MC_FIRST_SEED} to {rank.MC_FIRST_SEED + SAMPLES - 1}" in sigma


def test_rhl_column_names_the_unit_of_each_figure(ranked):
    """Both R_HL figures of a row must read in the unit that each of them names."""
    column = next(i for i, text in enumerate(rank.HEADERS) if text.startswith("R_HL"))
    row = ranked[0]
    cell = rank.columns(row)[column]
    found = re.findall(r"(\d+\.?\d*) (k?)Ohm", cell)
    assert len(found) == 2, cell
    low, high = (float(number) * (1e3 if prefix else 1.0) for number, prefix in found)
    assert low == pytest.approx(row.summary["rhl_min_ohm"]["value"], rel=2e-3)
    assert high == pytest.approx(row.summary["rhl_max_ohm"]["value"], rel=2e-3)


def test_reason_compares_long_blocks_with_the_units_of_their_own_split(ranked):
    """The long-block sentence of a chosen b35 long must quote the carry of b35 with units, not of b44."""
    rows = by_name(ranked)
    chosen, units, signed = rows["b35 long"], rows["b35"], rows["b44"]
    assert f"{units.carry_dnl_lsb:.3f}" != f"{signed.carry_dnl_lsb:.3f}"
    sentence = next(part for part in rank.reason(SPEC, ranked, chosen).split(". ") if "long bulk blocks" in part)
    assert f"from {units.carry_dnl_lsb:.3f}" in sentence


# judging

def test_dnl_mc_is_judged_at_the_conditions_of_its_own_row(areas, budget):
    """dnl_mc holds at the lowest supply and 27 C, so a carry step at 85 C must not fail it."""
    tight = specification.load(CASES / "tight_dnl.toml")
    r0 = budget[0]
    # shunt budget of the split itself, so that the shunt stays the sized one
    target = size.budget(tight, r0, tight.coarse_bits).shunt_ron_ohm
    curves = [(corner, flat(40.0)) for corner in spec_conditions(tight)]
    row = rank.candidate(tight, "b44 long", "B", 4, True, WIPER, SHUNT, UNIT, r0, target)
    assert row.shunt == SHUNT
    rank.evaluate(tight, row, UNIT, curves, areas, samples=300)

    resistors, switches = rank._sizes(row, UNIT)
    network = model.Network(row.string, resistors, switches)
    own = max(abs(linearity.curves(model.solve(network, corner, curve)).dnl[row.carry_code - 1])
              for corner, curve in curves if corner.vdd == tight.supply.vcc_min and corner.temp == 27.0)
    assert row.meets["dnl"]
    assert own + size.CARRY_SIGMAS * row.dnl_sigma_lsb <= tight.targets.dnl_lsb
    assert row.meets["dnl_mc"]


# drawn areas

def test_areas_refuse_a_shunt_cell_smaller_than_the_switch_cell():
    """A shunt drawn with more fingers but less area than the switch gives no area per finger and must be refused."""
    with pytest.raises(rank.RankError):
        rank.read_areas(CASES / "areas_shrinking_shunt.json", SPEC, WIPER, SHUNT, UNIT)


@pytest.mark.parametrize("part", ["switch length", "resistor device"])
def test_areas_refuse_a_cell_that_was_not_drawn(areas, part):
    """An area scaled from a drawn cell must be refused for a gate length or resistor device that was never drawn."""
    with pytest.raises(rank.RankError):
        if part == "switch length":
            areas.switch(SwitchSize(n_width=24.0, n_fingers=8, p_width=72.0, p_fingers=8, length=1.0))
        else:
            areas.resistor(UnitSize(width=UNIT.width, length=UNIT.length, parallel=UNIT.parallel,
                                    device="sky130_fd_pr__res_xhigh_po"))


def test_ranking_takes_the_areas_of_a_legal_wide_p_switch(tmp_path):
    """A legal wp_wn_ratio of 5 splits the p fingers, and the drawn cells must still give every candidate an area."""
    wide = specification.load(CASES / "wide_p.toml")
    wiper = size.switch_for_width(WIPER.wn, wide.switch)
    shunt = size.switch_for_width(SHUNT.wn, wide.switch)
    data = {"specification": size.specification_entry(wide),
            SWITCH_CELL: {"size_um": [20.0, 80.0], "area_um2": 1600.0, "drawn": wiper.as_dict()},
            SHUNT_CELL: {"size_um": [50.0, 80.0], "area_um2": 4000.0, "drawn": shunt.as_dict()},
            "dpp_unit": {"size_um": [15.18, 12.23], "area_um2": 185.6514, "drawn": UNIT.as_dict()}}
    path = tmp_path / "areas.json"
    path.write_text(json.dumps(data))
    areas = rank.read_areas(path, wide, wiper, shunt, UNIT)
    binary_weighted = size.switch_for_width(48 * 24.0, wide.switch)
    assert areas.switch(binary_weighted) > areas.switch(shunt) > areas.switch(wiper) > 0


# generators and the model

@pytest.mark.parametrize("arguments", [("B", 8, 8, False), ("B", 8, 9, False), ("SS", 8, 8, True),
                                      ("BW", 8, 0, True)], ids=["b80", "b9-1", "SS long", "BW long"])
def test_generate_refuses_a_string_it_cannot_build(arguments):
    """A split without coarse bits, or long blocks where the architecture has none, must be refused, not built otherwise."""
    architecture, bits, fine_bits, long = arguments
    with pytest.raises(ValueError):
        arch.generate(architecture, bits, fine_bits, long, wiper_ohm=5.0)


def test_binary_weighted_generator_names_its_missing_wiring():
    """generate of BW without wiring must refuse by naming the wiring, not crash on its own default."""
    with pytest.raises(ValueError, match="W"):
        arch.generate("BW", 8, 0)


def test_network_refuses_codes_that_are_not_whole_numbers():
    """codes= must hold whole codes; 127.5 must be refused, not solved as 127."""
    with pytest.raises(model.ModelError, match="codes"):
        model.Network(bulk.b_string(4, 4), UNIT, {SWITCH_CELL: WIPER, SHUNT_CELL: SHUNT}, codes=(0, 127.5, 255))
