import tomllib
from pathlib import Path

import numpy as np
import pytest

from luatap import characterise, netlist, ngspice, size, spec
from luatap.cells import SwitchSize
from luatap.characterise import SwitchPoint, worst

CASES = Path(__file__).parent / "cases" / "switch"
DEFAULT = Path(__file__).resolve().parents[1] / "specs" / "dpp_50k.toml"


def point(corner, ron, ioff=1e-9, temp=27.0, ivcc=1e-10):
    return SwitchPoint(corner, temp, 2.7, ron, 1.0, ioff, ivcc, [0.0, 2.7], [ron, ron])


# worst-case pick

def test_worst_picks_largest_ron_in_both_orders():
    low, high = point("tt", 58.3), point("ss", 68.5)
    assert worst([low, high]).corner == "ss"
    assert worst([high, low]).corner == "ss"


def test_worst_picks_largest_leakage_in_both_orders():
    low, high = point("tt", 60, ioff=2e-9), point("sf", 55, ioff=1.8e-8)
    assert worst([low, high], "ioff_max").corner == "sf"
    assert worst([high, low], "ioff_max").corner == "sf"


def test_worst_picks_largest_supply_current_in_both_orders():
    low, high = point("tt", 60, ivcc=2e-10), point("ff", 55, ivcc=1.3e-9)
    assert worst([low, high], "ivcc_max").corner == "ff"
    assert worst([high, low], "ivcc_max").corner == "ff"


def test_worst_separates_close_values():
    a, b = point("fs", 61.095), point("sf", 61.096)
    assert worst([a, b]).corner == "sf"
    assert worst([b, a]).corner == "sf"


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([point("tt", 50.0), point("ss", float("nan"))])


# output parsing

def test_parse_run_reads_figures_and_curve():
    result = characterise.parse_run((CASES / "good.out").read_text(), CASES / "good_curve.txt",
                                    ngspice.Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high"))
    assert result.ron_max == pytest.approx(68.4842)
    assert result.ioff_max == pytest.approx(7.11852e-9)
    assert result.ivcc_max == pytest.approx(4.2e-12)
    assert result.v_at_max == pytest.approx(0.0216)
    assert result.ron_at(0.0108) == pytest.approx(43.6)


@pytest.mark.parametrize("output", ["garbled_figure.out", "missing_figure.out"])
def test_bad_figures_fail(output):
    with pytest.raises(ngspice.SimulationError):
        characterise.parse_run((CASES / output).read_text(), CASES / "good_curve.txt", ngspice.Corner("tt"))


@pytest.mark.parametrize("curve", ["garbled_curve.txt", "short_curve.txt", "absent_curve.txt"])
def test_bad_curves_fail(curve):
    with pytest.raises(ngspice.SimulationError):
        characterise.parse_run((CASES / "good.out").read_text(), CASES / curve, ngspice.Corner("tt"))


def test_empty_output_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures("", ["ron_max_ohm"])


# corners

def test_locked_corners_cover_switch_row():
    corners = characterise.locked_corners()
    assert len(corners) == 15
    assert {corner.vdd for corner in corners} == {2.7}
    assert {corner.temp for corner in corners} == {-40, 27, 85}
    assert {corner.process for corner in corners} == {"tt", "ss", "ff", "sf", "fs"}


def test_missing_row_fails(tmp_path):
    with pytest.raises(KeyError):
        characterise.locked_corners(row="nokit_row")


# prediction against the bench

def test_predicted_ron_matches_bench(tmp_path):
    corner = ngspice.Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high")
    reference_size = size.reference_switch(spec.load(DEFAULT).switch)
    reference = characterise.characterise_switch(reference_size, [corner], tmp_path / "reference", jobs=1)[0]
    chosen = SwitchSize()
    predicted = size.predict_ron(reference, reference_size, chosen, 1.8)
    bench = characterise.characterise_switch(chosen, [corner], tmp_path / "chosen", jobs=1)[0]
    assert predicted == pytest.approx(bench.ron_at(1.8), rel=0.15)
    assert bench.ron_max == pytest.approx(max(bench.ron), rel=1e-3)


OFF_SWITCH = """
xs a 0 0 vcc vcc 0 vcc 0 dpp_switch
va a 0 dc 0
vcc vcc 0 dc {vdd}
.control
op
let ivcc = abs(i(vcc))
echo "ivcc_a = $&ivcc"
.endc
.end
"""


def test_supply_current_matches_a_second_simulation(tmp_path):
    # the bench's off switch with B at GND, at its first point (V_A = 0), against one operating point
    corner = ngspice.Corner("ff_res_low", "ff", 5.5, 85.0, "low", "low")
    text = netlist.render("dpp_switch", size=SwitchSize())
    ngspice.run(characterise.bench_deck(text, corner), tmp_path / "bench")
    curve = np.loadtxt(tmp_path / "bench" / characterise.CURVE)
    deck = "one off switch\n" + f".param vdd={corner.vdd}\n" + ngspice.header(corner) + text + OFF_SWITCH
    single = ngspice.figures(ngspice.run(deck, tmp_path / "single"), ["ivcc_a"])["ivcc_a"][0]
    assert single > 0
    assert curve[0, 15] == pytest.approx(single, rel=0.05)


# closing the size on the extracted layout

def fake_extraction(monkeypatch, wiring_ohm, calls, cells=None, corners_seen=None):
    def extract(switch, build, jobs=1, cell="dpp_switch"):
        calls.append(switch.wn)
        if cells is not None:
            cells.append(cell)
        return f"* n width {switch.wn}\n"

    def characterise(switch, corners, workdir, jobs, netlist=None, cell="dpp_switch"):
        if corners_seen is not None:
            corners_seen.append((cell, sorted({corner.vdd for corner in corners})))
        schematic = 68.5 * 72 / float(netlist.split()[-1])
        return [point("tt", schematic * 0.8 + wiring_ohm), point("ss_res_high", schematic + wiring_ohm)]

    def measure(spec, switch, target, reference, predicted, passes, workdir, jobs, cell="dpp_switch"):
        return size_for(switch, target, cell)

    monkeypatch.setattr(size, "extract_switch", extract)
    monkeypatch.setattr(size, "characterise_switch", characterise)
    monkeypatch.setattr(size, "measure_switch", measure)


def size_for(switch, target=70.0, cell="dpp_switch"):
    return size.SwitchSizing(switch, target, 123.3, 68.5, 68.5 * 72 / switch.wn, "ss_res_high", 85, 2.7,
                             1.84, 1e-8, "sf 85 C 5.5 V", 1e-9, "ff 85 C 5.5 V", 1, [], cell=cell)


def test_extracted_pass_keeps_a_size_just_inside(monkeypatch):
    calls = []
    fake_extraction(monkeypatch, 1.49, calls)
    closed = size.close_on_layout(spec.load(DEFAULT), size.budget(spec.load(DEFAULT)), size_for(SwitchSize()), jobs=1)
    assert calls == [72]
    assert closed.size.wn == 72
    assert closed.extracted_worst_ohm == pytest.approx(69.99)
    assert closed.extracted_corner.startswith("ss_res_high")


def test_extracted_pass_adds_fingers_just_past(monkeypatch):
    calls = []
    fake_extraction(monkeypatch, 1.51, calls)
    closed = size.close_on_layout(spec.load(DEFAULT), size.budget(spec.load(DEFAULT)), size_for(SwitchSize()), jobs=1)
    # 70.01 Ohm at 72 um, so 72 x 70.01 / 70 x 1.02 = 73.46 um in one finger
    assert calls == [72, 73.46]
    assert (closed.size.n_fingers, closed.size.n_width) == (1, 73.46)
    assert closed.extracted_worst_ohm <= 70.0


def test_extracted_pass_gives_up_after_its_count(monkeypatch):
    calls = []
    fake_extraction(monkeypatch, 75.0, calls)
    with pytest.raises(spec.SpecError, match="passes") as caught:
        size.close_on_layout(spec.load(DEFAULT), size.budget(spec.load(DEFAULT)), size_for(SwitchSize()), jobs=1)
    assert caught.value.field == "targets.wiper_ron_ohm"
    assert len(calls) == size.MAX_PASSES


def test_extracted_pass_names_the_binding_wiper_field(monkeypatch):
    fake_extraction(monkeypatch, 75.0, [])
    tight = spec.from_dict({**tomllib.loads(DEFAULT.read_text()), "targets": {
        **tomllib.loads(DEFAULT.read_text())["targets"], "switch_ron_ohm": 65.0}})
    with pytest.raises(spec.SpecError) as caught:
        size.close_on_layout(tight, size.budget(tight), size_for(SwitchSize(), 65.0), jobs=1)
    assert caught.value.field == "targets.switch_ron_ohm"


def test_extracted_shunt_names_the_shunt_field(monkeypatch):
    calls, cells, corners = [], [], []
    fake_extraction(monkeypatch, 75.0, calls, cells, corners)
    loaded = spec.load(DEFAULT)
    allowance = size.budget(loaded)
    with pytest.raises(spec.SpecError) as caught:
        size.close_on_layout(loaded, allowance, size_for(SwitchSize(), allowance.shunt_ron_ohm, "dpp_shunt"), jobs=1)
    assert caught.value.field == allowance.shunt_field == "targets.zse_lsb"
    assert "shunt" in str(caught.value)
    assert set(cells) == {"dpp_shunt"}


@pytest.mark.parametrize("worst_vdd", [2.7, 5.5])
def test_extracted_shunt_runs_at_the_supply_of_its_schematic_worst(monkeypatch, worst_vdd):
    calls, cells, corners = [], [], []
    fake_extraction(monkeypatch, 75.0, calls, cells, corners)
    loaded = spec.load(DEFAULT)
    allowance = size.budget(loaded)
    sizing = size_for(SwitchSize(), allowance.shunt_ron_ohm, "dpp_shunt")
    sizing.worst_vdd = worst_vdd
    with pytest.raises(spec.SpecError):
        size.close_on_layout(loaded, allowance, sizing, jobs=1)
    assert set(map(tuple, (vdds for _, vdds in corners))) == {(worst_vdd,)}


def test_extraction_runs_in_any_build_folder(tmp_path):
    text = size.extract_switch(SwitchSize(n_fingers=1, p_fingers=1), tmp_path / "other", cell="dpp_shunt")
    assert ".subckt dpp_shunt" in text.lower()
    assert (tmp_path / "other" / "extracted" / "dpp_shunt.spice").is_file()
    assert (tmp_path / "other" / "gds" / "dpp_shunt.gds").is_file()
    assert not (tmp_path / "other" / "gds" / "dpp_switch.gds").exists()


def test_bench_runs_on_the_shunt_under_its_own_name(tmp_path):
    corner = ngspice.Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high")
    one = SwitchSize(n_fingers=1, p_fingers=1)
    deck = characterise.bench_deck(netlist.render("dpp_shunt", size=one), corner, cell="dpp_shunt")
    assert ".subckt dpp_shunt " in deck and "xcell A B ON ONB OFF OFFB VCC GND dpp_shunt" in deck
    shunt = characterise.characterise_switch(one, [corner], tmp_path / "shunt", 1, cell="dpp_shunt")[0]
    switch = characterise.characterise_switch(one, [corner], tmp_path / "switch", 1)[0]
    assert shunt.ron_max == pytest.approx(switch.ron_max, rel=1e-6)


def test_bench_refuses_a_cell_without_the_switch_ports():
    with pytest.raises(ValueError, match="dpp_unit"):
        characterise.bench_deck("", ngspice.Corner("tt"), cell="dpp_unit")
