import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from luatap import characterise, ngspice, wellbench
from luatap.cells import SwitchSize
from luatap.netlist import render

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wells"
SWITCH = SwitchSize(n_width=32.0, n_fingers=3, p_width=96.0, p_fingers=3)
# where the review found the single-device ties let both wells of a closed switch float
HOT_SLOW = ngspice.Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high")
TT = ngspice.Corner("tt", "tt", 2.7, 27.0)


def result(**figures):
    values = {name: 1e-3 for name in wellbench.WellResult.DISTANCES}
    values.update(figures)
    return wellbench.WellResult("dpp_switch", ngspice.Corner("tt", "tt", 2.7, 27.0), 40.0, **values)


def row_text(rows):
    """The rows of a run, each step with its released start conductance."""
    wells = "\n".join("wells " + " ".join(f"{number:g}" for number in row) for row in rows)
    return wells + "\n" + "released 0\n" * len(rows)


def rows_of(count=wellbench.POINTS):
    return [[k / (count - 1) * 2.7, 40.0] + [1e-6] * (wellbench.COLUMNS - 2) for k in range(count)]


@pytest.mark.parametrize("name", wellbench.WellResult.DISTANCES)
def test_check_limit_just_inside_and_just_past(name):
    wellbench.check([result(**{name: 0.99 * wellbench.WELL_LIMIT_V})])
    with pytest.raises(wellbench.BenchError, match=name):
        wellbench.check([result(**{name: 1.01 * wellbench.WELL_LIMIT_V})])


def test_check_takes_the_largest_in_both_orders():
    low, high = result(on_bn_v=2e-3), result(on_bn_v=5e-3)
    assert wellbench.check([low, high])["on_bn_v"] is high
    assert wellbench.check([high, low])["on_bn_v"] is high


def test_check_refuses_nothing_and_not_a_number():
    with pytest.raises(wellbench.BenchError, match="no well bench runs"):
        wellbench.check([])
    with pytest.raises(wellbench.BenchError, match="not a number"):
        wellbench.check([result(off_bp_v=math.nan)])


def test_parse_reads_a_recorded_run():
    found = wellbench.parse((CASES / "switch_tt_27_2v7.out").read_text(), "dpp_switch", TT)
    assert 30 < found.ron_max_ohm < 60
    assert all(0 <= getattr(found, name) < wellbench.WELL_LIMIT_V for name in wellbench.WellResult.DISTANCES)


def test_parse_pairs_the_two_starts():
    rows = rows_of()
    # closed BP from the low start 3 mV above A, from the high start 1 mV below
    rows[7][3], rows[7][5] = 3e-3, -1e-3
    # open BN with B at VCC from the high start 4 mV above GND
    rows[9][12] = 4e-3
    found = wellbench.parse(row_text(rows), "dpp_switch", HOT_SLOW)
    assert found.on_bp_v == pytest.approx(3e-3)
    assert found.start_bp_v == pytest.approx(4e-3)
    assert found.off_bn_v == pytest.approx(4e-3)
    assert found.start_bn_v == pytest.approx(4e-3 - 1e-6)
    assert found.on_bn_v == pytest.approx(1e-6)


@pytest.mark.parametrize("broken", ["", row_text(rows_of(50)), row_text(rows_of())[:-40] + "\n",
                                    row_text(rows_of()).replace("wells 0 40", "wells nan 40", 1),
                                    row_text(rows_of()).replace("wells 0 40", "wells zero 40", 1)])
def test_garbled_output_fails(broken):
    with pytest.raises((wellbench.BenchError, ngspice.SimulationError)):
        wellbench.parse(broken, "dpp_switch", HOT_SLOW)


def test_start_conductances_must_be_released_at_every_step():
    text = row_text(rows_of())
    wellbench.parse(text, "dpp_switch", HOT_SLOW)
    with pytest.raises(wellbench.BenchError, match="released"):
        wellbench.parse(text.replace("released 0\n", "released 0.25\n", 1), "dpp_switch", HOT_SLOW)
    with pytest.raises(wellbench.BenchError, match="released"):
        wellbench.parse(text.replace("released 0\n", "", 1), "dpp_switch", HOT_SLOW)
    with pytest.raises(wellbench.BenchError, match="released"):
        wellbench.parse(text.replace("released 0\n", ""), "dpp_switch", HOT_SLOW)


def test_run_without_a_size_report_fails(tmp_path, capsys):
    assert wellbench.main(["specs/dpp_50k.toml", "--build", str(tmp_path), "--jobs", "1"]) == 2
    assert "size specs/dpp_50k.toml' first" in capsys.readouterr().err
    assert wellbench.main(["specs/dpp_50k.toml", "--build", str(tmp_path), "--jobs", "0"]) == 2


def single_device_ties(netlist):
    return "\n".join(line for line in netlist.splitlines() if not line.startswith(("XTNP", "XTPN"))) + "\n"


@pytest.fixture(scope="module")
def hot_slow_runs(tmp_path_factory):
    """The well bench on the switch at ss_res_high, 85 C, 2.7 V, and on a patched copy with single-device ties."""
    from concurrent.futures import ThreadPoolExecutor

    from planted import copy_with, run_copy

    folder = tmp_path_factory.mktemp("wells")
    script = (
        "import json\nfrom luatap import ngspice, wellbench\nfrom luatap.cells import SwitchSize\n"
        "from luatap.netlist import render\n"
        f"given = json.loads({json.dumps(json.dumps({'size': SWITCH.as_dict(), 'corner': HOT_SLOW.__dict__}))})\n"
        "corner = ngspice.Corner(**given['corner'])\n"
        "found = wellbench.run_one(render('dpp_switch', size=SwitchSize(**given['size'])), 'dpp_switch', corner, "
        f"{str(folder / 'planted_run')!r})\n"
        "print(json.dumps({name: getattr(found, name) for name in wellbench.WellResult.DISTANCES}))\n")

    def planted():
        copy = copy_with("single_device_ties.patch", folder / "planted")
        # the copied package finds its benches beside it
        (copy / "benches").symlink_to(ROOT / "benches")
        return run_copy(copy, script)

    with ThreadPoolExecutor(max_workers=2) as pool:
        clean = pool.submit(wellbench.run_one, render("dpp_switch", size=SWITCH), "dpp_switch", HOT_SLOW,
                            folder / "clean")
        return clean.result(), pool.submit(planted).result(), folder


def test_wells_held_at_the_hot_slow_corner(hot_slow_runs):
    clean, _, _ = hot_slow_runs
    wellbench.check([clean])


def test_planted_single_device_ties_fail_the_check(hot_slow_runs):
    _, planted, _ = hot_slow_runs
    assert planted["on_bn_v"] > 0.05 and planted["on_bp_v"] > 0.05
    with pytest.raises(wellbench.BenchError, match="on_bn_v"):
        wellbench.check([replace(result(), **planted)])


def test_ron_agrees_with_the_switch_bench(hot_slow_runs, tmp_path):
    """R_on of the well bench against the switch bench's curve at the same terminal voltages."""
    clean, _, folder = hot_slow_runs
    rows = np.array(ngspice.table((folder / "clean" / "dpp_switch" / "ss_res_high_t85_v2.7" / "run.out").read_text(),
                                  "wells"))
    point = characterise.run_point(render("dpp_switch", size=SWITCH), HOT_SLOW, tmp_path)
    for va, ron in rows[::5, :2]:
        assert ron == pytest.approx(point.ron_at(va), rel=0.01)
    assert clean.ron_max_ohm == pytest.approx(point.ron_max, rel=0.02)


def test_floating_well_read_again_from_one_operating_point(tmp_path):
    """With single-device ties and A at VCC, the bench's BN and BP columns against a plain operating point."""
    netlist = single_device_ties(render(characterise.BENCH_CELL, size=SWITCH))
    found = ngspice.table(ngspice.run(characterise.bench_deck(netlist, HOT_SLOW, bench=wellbench.BENCH),
                                      tmp_path / "bench"), "wells")[-1]
    deck = characterise.bench_deck(netlist, HOT_SLOW, bench=CASES / "closed_at_vcc.sp")
    figures = ngspice.figures(ngspice.run(deck, tmp_path / "op"), ["bn_minus_a", "bp_minus_a"])
    assert found[0] == pytest.approx(HOT_SLOW.vdd)
    assert found[2] == pytest.approx(figures["bn_minus_a"][-1], abs=1e-3)
    assert found[3] == pytest.approx(figures["bp_minus_a"][-1], abs=1e-3)
    # the n tie is off with A at VCC, so BN sits below A, and BP, tied through the p device, at A
    assert found[2] < -0.05 and abs(found[3]) < 1e-3


def test_crossings_run_at_the_crossing_conditions_and_report_apart(tmp_path, monkeypatch):
    from luatap import crossings, size as sizing, spec as specification

    loaded = specification.load(ROOT / "specs" / "dpp_50k.toml")
    monkeypatch.setattr(sizing, "read_report", lambda path, spec: (SWITCH, SWITCH, None))
    seen = []

    def fake(netlist, cell, corner, workdir):
        seen.append(corner)
        return wellbench.WellResult(cell, corner, 40.0, *[1e-6] * len(wellbench.WellResult.DISTANCES))

    monkeypatch.setattr(wellbench, "run_one", fake)
    wellbench.run(loaded, tmp_path, 1, crossings=True)
    assert set(seen) == set(crossings.switch_crossings(loaded)) and len(seen) == 2 * len(set(seen))
    assert (tmp_path / "wells" / "crossings" / "crossings.md").is_file()
    assert not (tmp_path / "wells" / "report.md").exists()


@pytest.mark.parametrize("scale, passes", [(0.9, True), (1.1, False)])
def test_terminal_voltage_and_release_just_inside_and_past(scale, passes):
    shifted = rows_of()
    shifted[7][0] += scale * wellbench.VA_TOLERANCE
    released = row_text(rows_of()).replace("released 0\n", f"released {scale * wellbench.RELEASED:g}\n", 1)
    for text in (row_text(shifted), released):
        if passes:
            wellbench.parse(text, "dpp_switch", HOT_SLOW)
        else:
            with pytest.raises(wellbench.BenchError):
                wellbench.parse(text, "dpp_switch", HOT_SLOW)
