import re
from dataclasses import replace

import numpy as np
import pytest

from luatap import bulk, compare, linearity, model, predict, spec as specification, stringbench
from luatap.cells import SHUNT_CELL, SWITCH_CELL, SwitchSize, UnitSize
from luatap.characterise import SwitchPoint
from luatap.ngspice import Corner

from conftest import SHUNT, UNIT, WIPER

SPEC = specification.load("specs/dpp_50k.toml")
TT = Corner("tt", "tt", 2.7, 27.0)
SLOW = Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high")
PORTS = "A B ON ONB OFF OFFB VCC GND"


def flat(ohm, width):
    return model.Curve((0.0, 5.5), (ohm, ohm), width)


def network():
    return model.Network(bulk.b_string(4, 4), UNIT, {SWITCH_CELL: WIPER, SHUNT_CELL: SHUNT})


def extracted_text(cell, ports=PORTS, extra="", size=None):
    """An extracted switch cell with the pass fingers and dummies of its size, and one tie."""
    size = size or {SWITCH_CELL: WIPER, SHUNT_CELL: SHUNT}.get(cell, WIPER)
    lines = [f"X{k} A ON B BN {size.nfet} w={size.n_width:g} l=0.5" for k in range(size.n_fingers)]
    lines += [f"X{k + 100} A ONB B BP {size.pfet} w={size.p_width:g} l=0.5" for k in range(size.p_fingers)]
    lines += [f"X{k + 200} A BN A BN {size.nfet} w={size.n_width:g} l=0.5" for k in range(2)]
    lines += [f"X{k + 300} B BP B BP {size.pfet} w={size.p_width:g} l=0.5" for k in range(2)]
    lines.append(f"X400 BN ON A BN {size.nfet} w=1 l=0.5")
    return (f"* {cell}, extracted by Magic\n.subckt {cell} {ports}\n{extra}" + "\n".join(lines)
            + f"\nRw0 A A__1 0.5\nC0 A GND 1e-15\n.ends {cell}\n")


TEXTS = {SWITCH_CELL: extracted_text(SWITCH_CELL), SHUNT_CELL: extracted_text(SHUNT_CELL)}


# curves by cell

def test_a_mapping_of_scaled_curves_equals_one_curve():
    one = model.solve(network(), TT, flat(40.0, WIPER.wn))
    mapped = model.solve(network(), TT, {SWITCH_CELL: flat(40.0, WIPER.wn),
                                         SHUNT_CELL: flat(40.0 * WIPER.wn / SHUNT.wn, SHUNT.wn)})
    assert np.allclose(mapped.vw, one.vw, rtol=0, atol=1e-12)
    assert np.allclose(mapped.rw, one.rw, rtol=1e-12)


def test_each_switch_takes_the_curve_of_its_own_cell():
    one = model.solve(network(), TT, flat(40.0, WIPER.wn))
    # the shunt's own curve at twice the R_on that scaling the wiper's curve gives it
    mapped = model.solve(network(), TT, {SWITCH_CELL: flat(40.0, WIPER.wn),
                                         SHUNT_CELL: flat(80.0 * WIPER.wn / SHUNT.wn, SHUNT.wn)})
    assert np.allclose(mapped.rw, one.rw, rtol=1e-9)
    assert linearity.figures(mapped).zse_lsb > 1.5 * linearity.figures(one).zse_lsb
    assert np.max(np.abs(mapped.vw - one.vw)) / (2.7 / 256) > 0.05


def test_an_extracted_curve_is_taken_at_its_own_width():
    mapped = model.solve(network(), TT, {SWITCH_CELL: flat(55.0, WIPER.wn), SHUNT_CELL: flat(10.0, SHUNT.wn)})
    assert np.allclose(mapped.rw, 55.0, rtol=1e-9)


def test_the_wiper_voltage_of_a_mapping_equals_the_solution():
    curves = {SWITCH_CELL: flat(55.0, WIPER.wn), SHUNT_CELL: flat(10.0, SHUNT.wn)}
    assert np.allclose(model.wiper_voltage(network(), TT, curves), model.solve(network(), TT, curves).vw,
                       rtol=0, atol=1e-12)


@pytest.mark.parametrize("curves, match", [({SWITCH_CELL: flat(40.0, WIPER.wn)}, SHUNT_CELL),
                                           ({SHUNT_CELL: flat(10.0, SHUNT.wn)}, SWITCH_CELL),
                                           ({SWITCH_CELL: flat(40.0, WIPER.wn), SHUNT_CELL: 10.0}, SHUNT_CELL),
                                           ([flat(40.0, WIPER.wn)], "Curve")])
def test_a_switch_without_a_curve_of_its_cell_is_refused(curves, match):
    with pytest.raises(model.ModelError, match=match):
        model.solve(network(), TT, curves)
    with pytest.raises(model.ModelError, match=match):
        model.wiper_voltage(network(), TT, curves)


# sources

def test_an_unknown_source_is_refused(tmp_path):
    with pytest.raises(ValueError, match="'layout'"):
        predict.switch_curves(SPEC, WIPER, tmp_path, source="layout")
    with pytest.raises(ValueError, match="'layout'"):
        predict.curve_source_text("layout", "build")
    with pytest.raises(ValueError, match="'layout'"):
        predict.predict(SPEC, WIPER, SHUNT, UNIT, [], source="layout")


def test_source_text_names_the_extracted_netlists():
    assert predict.curve_source_text("extracted", "build") == \
        "switch curves: extracted (build/extracted/dpp_switch.spice, build/extracted/dpp_shunt.spice)"
    assert predict.curve_source_text("schematic", "build").startswith("switch curves: schematic (")


@pytest.mark.parametrize("cell", [SWITCH_CELL, SHUNT_CELL])
def test_a_missing_extracted_netlist_is_refused(tmp_path, cell):
    given = {name: text for name, text in TEXTS.items() if name != cell}
    with pytest.raises(ValueError, match=f"extracted/{cell}.spice.*make extract|make extract.*extracted/{cell}"):
        predict.curves_at([TT], WIPER, tmp_path, source="extracted", shunt=SHUNT, extracted=given)
    (tmp_path / "extracted").mkdir()
    for name, text in given.items():
        (tmp_path / "extracted" / f"{name}.spice").write_text(text)
    with pytest.raises(ValueError, match=f"{tmp_path}/extracted/{cell}.spice is missing, run 'make extract'"):
        predict.extracted_netlists(tmp_path, (SWITCH_CELL, SHUNT_CELL))


@pytest.mark.parametrize("text, match", [
    ("", "0 subcircuits"),
    (extracted_text(SWITCH_CELL).replace(".ends", "* end"), "does not end"),
    (extracted_text(SHUNT_CELL), "subcircuit 'dpp_shunt'"),
    (extracted_text(SWITCH_CELL, "A B ON ONB OFF OFFB GND VCC"), "ports"),
    (extracted_text(SWITCH_CELL, extra=".include /kit/models.spice\n"), "file of its own"),
    (extracted_text(SWITCH_CELL) + extracted_text(SHUNT_CELL), "2 subcircuits"),
])
def test_a_garbled_extracted_netlist_is_refused(tmp_path, text, match):
    with pytest.raises(ValueError, match=match):
        predict.curves_at([TT], WIPER, tmp_path, source="extracted", shunt=SHUNT,
                          extracted={**TEXTS, SWITCH_CELL: text})
    with pytest.raises(ValueError, match=match):
        stringbench.cells(bulk.b_string(4, 4), WIPER, SHUNT, UNIT, extracted={SWITCH_CELL: text})


@pytest.mark.parametrize("other", [
    SwitchSize(n_width=74.92, n_fingers=2, p_width=74.92, p_fingers=3),
    SwitchSize(n_width=74.93, n_fingers=1, p_width=74.92, p_fingers=3),
    SwitchSize(n_width=74.92, n_fingers=1, p_width=74.92, p_fingers=2),
])
def test_an_extracted_cell_of_another_size_is_refused(tmp_path, other):
    stale = extracted_text(SWITCH_CELL, size=other)
    with pytest.raises(ValueError, match="holds .* where its size asks for 1 and 3 with 2 dummies each"):
        predict.curves_at([TT], WIPER, tmp_path, source="extracted", shunt=SHUNT,
                          extracted={**TEXTS, SWITCH_CELL: stale})


def test_extracted_curves_are_by_cell_at_each_cells_width(monkeypatch, tmp_path):
    runs = []

    def characterise_switch(size, corners, workdir, jobs, netlist, cell):
        assert netlist == TEXTS[cell] and size == {SWITCH_CELL: WIPER, SHUNT_CELL: SHUNT}[cell]
        ohm = {SWITCH_CELL: 55.0, SHUNT_CELL: 10.0}[cell]
        runs.extend((cell, corner.name) for corner in corners)
        return [SwitchPoint(corner.name, corner.temp, corner.vdd, ohm, 1.0, 0.0, 0.0, [0.0, corner.vdd], [ohm, ohm])
                for corner in corners]

    monkeypatch.setattr(predict, "characterise_switch", characterise_switch)
    curves = predict.curves_at([TT, SLOW], WIPER, tmp_path, source="extracted", shunt=SHUNT, extracted=TEXTS)
    assert sorted(runs) == sorted((cell, corner) for cell in TEXTS for corner in ("tt", "ss_res_high"))
    assert [corner for corner, _ in curves] == [TT, SLOW]
    for _, mapping in curves:
        assert mapping[SWITCH_CELL].width == WIPER.wn and mapping[SHUNT_CELL].width == SHUNT.wn
        assert mapping[SHUNT_CELL].ron == (10.0, 10.0)
    with pytest.raises(ValueError, match="shunt"):
        predict.curves_at([TT], WIPER, tmp_path, source="extracted", extracted=TEXTS)


def test_predictions_name_their_source():
    curves = {SWITCH_CELL: flat(55.0, WIPER.wn), SHUNT_CELL: flat(10.0, SHUNT.wn)}
    results = predict.predict(SPEC, WIPER, SHUNT, UNIT, [(TT, curves)], source="extracted")
    assert results[0][1].source == "extracted"
    assert predict.figures_dict(results)[0]["source"] == "extracted"
    schematic = predict.predict(SPEC, WIPER, SHUNT, UNIT, [(TT, flat(40.0, WIPER.wn))])
    assert schematic[0][1].source == "schematic"
    # curves of the other kind than the source named
    with pytest.raises(ValueError, match="not extracted curves"):
        predict.predict(SPEC, WIPER, SHUNT, UNIT, [(TT, flat(40.0, WIPER.wn))], source="extracted")
    with pytest.raises(ValueError, match="not schematic curves"):
        predict.predict(SPEC, WIPER, SHUNT, UNIT, [(TT, curves)])


# string deck

def test_extracted_cells_take_the_place_of_the_schematic():
    string = bulk.b_string(4, 4)
    schematic = stringbench.cells(string, WIPER, SHUNT, UNIT)
    assert stringbench.cells(string, WIPER, SHUNT, UNIT, extracted={}) == schematic
    text = stringbench.cells(string, WIPER, SHUNT, UNIT, extracted=TEXTS)
    assert "extracted by Magic" in text and "\nC0 " not in text and "\nRw0 A A__1 0.5" in text
    assert text.count(".subckt dpp_unit") == 1 and "written by luatap.netlist from templates/dpp_unit" in text
    deck = stringbench.deck(string, WIPER, SHUNT, UNIT, TT, extracted=TEXTS)
    assert deck.splitlines()[0].startswith("dpp_string extracted dpp_shunt dpp_switch bench")
    assert stringbench.deck(string, WIPER, SHUNT, UNIT, TT).splitlines()[0].startswith("dpp_string schematic bench")


# the extracted comparison

LSB = 2.7 / 256


def string_result(vw_shift=0.0, rw=40.0, rhl=5e4, code=100):
    count = 256
    codes = np.arange(count)
    vw = codes * LSB
    vw[code] += vw_shift * LSB
    rw_row = np.full(count, 40.0)
    rw_row[code] = rw
    return stringbench.StringFigures(np.full(count, 2.7), np.zeros(count), vw, codes * LSB, np.full(count, 2.7 / rhl),
                                     np.full(count, rhl), rw_row, codes * rhl / 256, (256 - codes) * rhl / 256,
                                     seconds=1.0, times={"iterations": 4096})


def outcome(name, results):
    return next(item for item in results if item.name == name)


@pytest.mark.parametrize("name, inside, past", [
    ("V(W) agrees", dict(vw_shift=0.0499), dict(vw_shift=0.0501)),
    ("R_W agrees", dict(rw=40.0 * 1.0499), dict(rw=40.0 * 1.0501)),
])
def test_extracted_agreement_just_inside_and_past_each_limit(name, inside, past):
    simulation = string_result()
    held = compare.extracted_outcomes(string_result(**inside), simulation)
    missed = compare.extracted_outcomes(string_result(**past), simulation)
    assert outcome(name, held).passed and outcome(name, held).judged
    assert not outcome(name, missed).passed and outcome(name, missed).code == 100
    compare.check_extracted([(TT, None, simulation, held)])
    with pytest.raises(compare.CompareError, match=re.escape(name)):
        compare.check_extracted([(TT, None, simulation, missed)])


def test_extracted_r_hl_is_reported_only():
    outcomes = compare.extracted_outcomes(string_result(rhl=5.1e4), string_result())
    assert not outcome("R_HL agrees", outcomes).passed and not outcome("R_HL agrees", outcomes).judged
    compare.check_extracted([(TT, None, None, outcomes)])


def test_worst_outcome_over_the_conditions_in_both_orders():
    simulation = string_result()
    small = (TT, None, simulation, compare.extracted_outcomes(string_result(vw_shift=0.01), simulation))
    large = (SLOW, None, simulation, compare.extracted_outcomes(string_result(vw_shift=0.03), simulation))
    for rows in ([small, large], [large, small]):
        corner, worst = compare.worst_outcomes(rows)["V(W) agrees"]
        assert corner == SLOW and worst.worst == pytest.approx(0.03, rel=1e-6)
    missed = (SLOW, None, simulation, compare.extracted_outcomes(string_result(rw=45.0), simulation))
    for rows in ([small, missed], [missed, small]):
        with pytest.raises(compare.CompareError, match="R_W agrees fails.*ss_res_high 85 C 2.7 V"):
            compare.check_extracted(rows)


@pytest.mark.parametrize("garble", ["nan", "short", "terminal"])
def test_a_garbled_string_run_is_refused(garble):
    simulation = string_result()
    if garble == "nan":
        simulation.vw[7] = np.nan
    elif garble == "short":
        simulation = replace(simulation, vw=simulation.vw[:-1])
    else:
        simulation = replace(simulation, vh=np.full(256, 2.6))
    with pytest.raises(ValueError):
        compare.extracted_outcomes(string_result(), simulation)


def test_missing_outcomes_are_refused():
    simulation = string_result()
    outcomes = compare.extracted_outcomes(string_result(), simulation)
    with pytest.raises(compare.CompareError, match="no compared conditions"):
        compare.check_extracted([])
    with pytest.raises(compare.CompareError, match="R_W agrees"):
        compare.check_extracted([(TT, None, simulation, [item for item in outcomes if item.name != "R_W agrees"])])
    broken = [replace(item, worst=float("nan")) if item.name == "V(W) agrees" else item for item in outcomes]
    with pytest.raises(compare.CompareError, match="not a number at tt 27 C 2.7 V"):
        compare.check_extracted([(TT, None, simulation, broken)])


def test_iterations_a_code_need_the_count():
    assert compare.iterations_a_code(string_result(), 256) == pytest.approx(4.0)
    with pytest.raises(compare.CompareError, match="iteration"):
        compare.iterations_a_code(replace(string_result(), times={}), 256)


@pytest.mark.parametrize("shift, status", [(0.01, 0), (0.06, 1)])
def test_compare_cli_names_the_extracted_source(monkeypatch, tmp_path, capsys, shift, status):
    monkeypatch.setattr(compare.cli, "sized", lambda spec, build: (SPEC, (WIPER, SHUNT, UNIT)))
    simulation = string_result()
    rows = [(TT, None, simulation, compare.extracted_outcomes(string_result(vw_shift=shift), simulation))]
    monkeypatch.setattr(compare, "compare_extracted", lambda *args: rows)
    assert compare.main(["--build", str(tmp_path), "--source", "extracted"]) == status
    out = capsys.readouterr().out
    assert f"switch curves: extracted ({tmp_path}/extracted/dpp_switch.spice" in out
    assert "4.0 Newton iterations a code" in out and "R_HL agrees holds" in out


def test_compare_cli_fails_without_extracted_netlists(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(compare.cli, "sized", lambda spec, build: (SPEC, (WIPER, SHUNT, UNIT)))
    assert compare.main(["--build", str(tmp_path), "--source", "extracted"]) == 1
    assert f"{tmp_path}/extracted/dpp_switch.spice is missing" in capsys.readouterr().err
