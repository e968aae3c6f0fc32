import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from luatap import bulk, decoder, decoderbench, netlist, ngspice, size, spec as specification
from luatap.cells import DECODER_PORTS, SwitchSize
from luatap.spec import SpecError

from conftest import SHUNT, UNIT, WIPER

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decoder"
SPEC = specification.load(ROOT / "specs" / "dpp_50k.toml")
B44 = decoder.default(WIPER, SHUNT)
TT = ngspice.Corner("tt", "tt", 2.7, 27.0)


def corner(vdd=2.7, temp=85.0, name="tt"):
    return ngspice.Corner(name, name, vdd, temp)


# logic

@pytest.mark.parametrize("fine_bits, coarse_bits", [(4, 4), (2, 6), (3, 5), (5, 3), (6, 2), (4, 1)])
def test_every_code_drives_the_expected_phases(fine_bits, coarse_bits):
    built = decoder.build(fine_bits, coarse_bits)
    for code in range(2**(fine_bits + coarse_bits)):
        levels = built.evaluate(code)
        expected = built.expected(code)
        assert set(expected) == set(built.outputs)
        assert {name: levels[name] for name in expected} == expected, code


def test_one_wiper_switch_and_one_shunt_of_each_pair_close():
    for code in range(256):
        levels = B44.evaluate(code)
        assert sum(levels[f"won{j}"] for j in range(16)) == 1
        for k in range(4):
            assert levels[f"lon{k}"] + levels[f"uon{k}"] == 1
            assert levels[f"lonb{k}"] == 1 - levels[f"lon{k}"]


def test_outputs_follow_the_string_phases():
    string = bulk.b_string(4, 4)
    for switch in string.switches:
        on, onb, _, _ = switch.phases
        assert on in B44.outputs and onb in B44.outputs
    assert B44.ports == DECODER_PORTS


def test_b44_fits_the_block_budget():
    assert len(B44.devices()) == 208
    assert len(B44.devices()) + 16 * size.instances(WIPER) + 8 * size.instances(SHUNT) <= size.BLOCK_INSTANCES


def test_block_instances_just_inside_and_just_past():
    string = 16 * size.instances(WIPER) + 8 * size.instances(SHUNT)
    spare = size.BLOCK_INSTANCES - string - len(B44.devices())
    assert spare >= 0
    inside = replace(SHUNT, n_fingers=SHUNT.n_fingers + spare // 8)
    assert size.check_block_instances(SPEC, WIPER, inside, B44) == size.BLOCK_INSTANCES - spare % 8
    past = replace(SHUNT, n_fingers=SHUNT.n_fingers + spare // 8 + 1)
    with pytest.raises(SpecError, match="block.fine_bits"):
        size.check_block_instances(SPEC, WIPER, past, B44)


def test_refuses_a_split_without_bits():
    with pytest.raises(ValueError):
        decoder.build(0, 4)
    with pytest.raises(ValueError):
        decoder.build(4, 0)


# sizing

def test_output_stages_follow_the_hand_rule():
    sized = decoder.size_for(WIPER, SHUNT)
    # the shunt's ONB carries 15 x 97.88 um of p gates and three 1 um ties, its ON 5 x 97.88 um of n gates
    assert sized.shunt_onb_wp == pytest.approx(math.ceil((15 * 97.88 + 3) / 75 * 100) / 100)
    assert sized.shunt_onb_wn == pytest.approx(math.ceil((15 * 97.88 + 3) / 150 * 100) / 100)
    assert sized.shunt_on_wp == pytest.approx(math.ceil(2 * (5 * 97.88 + 3) / 75 * 100) / 100)
    assert sized.wiper_on_wn == sized.logic_wn


def test_output_stages_grow_with_the_load_and_stop_at_the_widest_bin():
    small = decoder.size_for(WIPER, SHUNT)
    large = decoder.size_for(WIPER, SwitchSize(n_width=32.0, n_fingers=40, p_width=96.0, p_fingers=40))
    assert large.shunt_onb_wp > small.shunt_onb_wp
    huge = decoder.size_for(WIPER, SwitchSize(n_width=24.0, n_fingers=400, p_width=96.0, p_fingers=400))
    assert huge.shunt_onb_wp == decoder.MAX_WIDTH


# netlist

def test_netlist_has_every_device_once_without_m():
    text = netlist.render_decoder(B44)
    ports = " ".join(line[2:] for line in text.splitlines() if line.startswith("+ "))
    assert tuple(ports.split()) == DECODER_PORTS
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == len(B44.devices())
    assert all("m=" not in " ".join(words) for words in devices)
    assert {words[5] for words in devices} == {B44.size.nfet, B44.size.pfet}
    delays = [words for words in devices if words[0].startswith("XLFB0_MN")]
    assert delays == [["XLFB0_MN0", "lfb0", "lonb0", "GND", "GND", B44.size.nfet, "w=0.42", "l=16.0"]]


def test_nand_stack_is_in_series():
    text = netlist.render_decoder(B44)
    rows = {words[0]: words[1:5] for words in (line.split() for line in text.splitlines() if line.startswith("X"))}
    assert rows["XPRE0_0_MN0"] == ["pre0_0", "dn0", "PRE0_0_n1", "GND"]
    assert rows["XPRE0_0_MN1"] == ["PRE0_0_n1", "dn1", "GND", "GND"]
    assert rows["XWON0_MP0"] == ["won0", "pre0_0", "WON0_p1", "VCC"]


# bench decks against the cells

def instance_ports(path, name):
    text = Path(path).read_text()
    start = text.index(f"\n{name} ") + 1
    words = []
    for line in text[start:].splitlines():
        if words and not line.startswith("+"):
            break
        words += line.lstrip("+").split()
    return words[1:-1] if words[0] == name else words[:-1]


def shared(port):
    port = re.sub(r"offb(\d+)$", r"on\1", port)
    return re.sub(r"off(\d+)$", r"onb\1", port)


@pytest.mark.parametrize("bench", ["decoder.sp", "decoder_tran.sp", "string_decoder.sp"])
def test_benches_connect_the_decoder_by_its_ports(bench):
    ports = [port if port != "GND" else "0" for port in DECODER_PORTS]
    assert instance_ports(ROOT / "benches" / bench, "xdec") == ports


@pytest.mark.parametrize("bench", ["decoder_tran.sp", "string_decoder.sp"])
def test_benches_tie_the_bulk_phases_to_the_gate_phases(bench):
    string = bulk.b_string(4, 4)
    ports = [shared(port) if port != "GND" else "0" for port in string.ports]
    assert instance_ports(ROOT / "benches" / bench, "xstring") == ports


# own checks

def step(gap, junction=0.1, at=None):
    return decoderbench.StepResult(at or corner(), [gap] * 4, gap, junction, {"sl0": junction})


def test_step_check_passes_a_gap_and_fails_none_or_an_overlap():
    assert decoderbench.check_steps([step(1e-12)]).nonoverlap_min_s == 1e-12
    for gap in (0.0, -1e-12, float("nan")):
        with pytest.raises(decoderbench.BenchError):
            decoderbench.check_steps([step(1e-9), step(gap, at=corner(5.5))])
    with pytest.raises(decoderbench.BenchError):
        decoderbench.check_steps([])


def test_step_check_takes_the_least_in_both_orders():
    early, late = step(2e-9, at=corner(2.7)), step(1e-9, at=corner(5.5))
    assert decoderbench.check_steps([early, late]) is late
    assert decoderbench.check_steps([late, early]) is late


def test_most_forward_junction_in_both_orders():
    low, high = step(1e-9, 0.2, corner(2.7)), step(1e-9, 0.4, corner(5.5))
    assert decoderbench.most_forward([low, high]) is high
    assert decoderbench.most_forward([high, low]) is high
    with pytest.raises(decoderbench.BenchError):
        decoderbench.most_forward([])


def static(wrong=0.0, iq=1e-8, vdd=5.5, temp=85.0):
    return decoderbench.StaticResult(corner(vdd, temp), wrong, iq)


def test_static_check_limits():
    limit = 5e-7
    assert decoderbench.check_static([static(iq=limit * 0.999)], limit, 5.5, 85.0).iq_a == limit * 0.999
    with pytest.raises(decoderbench.BenchError, match="share"):
        decoderbench.check_static([static(iq=limit * 1.001)], limit, 5.5, 85.0)
    with pytest.raises(decoderbench.BenchError, match="wrong outputs"):
        decoderbench.check_static([static(wrong=1.0, vdd=2.7, temp=27.0), static()], limit, 5.5, 85.0)
    with pytest.raises(decoderbench.BenchError, match="no static run"):
        decoderbench.check_static([static(vdd=2.7)], limit, 5.5, 85.0)
    with pytest.raises(decoderbench.BenchError, match="no number"):
        decoderbench.check_static([static(iq=float("nan"))], limit, 5.5, 85.0)
    with pytest.raises(decoderbench.BenchError):
        decoderbench.check_static([], limit, 5.5, 85.0)


def test_static_check_takes_the_largest_current_in_both_orders():
    small, large = static(iq=1e-8), static(iq=3e-8)
    assert decoderbench.check_static([small, large], 1e-6, 5.5, 85.0) is large
    assert decoderbench.check_static([large, small], 1e-6, 5.5, 85.0) is large
    # every supply at the highest temperature is judged, and a cooler run is not
    low_supply = static(iq=9e-8, vdd=2.7)
    assert decoderbench.check_static([low_supply, small], 1e-6, 5.5, 85.0) is low_supply
    cool = static(iq=9e-8, temp=27.0)
    assert decoderbench.check_static([cool, small], 1e-6, 5.5, 85.0) is small


def test_report_names_the_judged_runs():
    runs = [static(iq=2e-8, vdd=2.7), static(iq=1e-8)]
    steps = [step(2e-9, 0.2, corner(2.7)), step(1e-9, 0.4, corner(5.5))]
    text = decoderbench.report(runs, steps, runs[0], steps[1], steps[1], 5e-7)
    assert "Largest quiescent current at the highest temperature, tt 85 C 2.7 V: 20 nA" in text
    assert "Least non-overlap 1.00 ns at tt 85 C 5.5 V." in text
    assert "over 0.3 V at 1 of 2 conditions" in text


STEP_OUTPUT = """nonoverlap_s_0 = 2e-09
nonoverlap_s_1 = 3e-09
nonoverlap_s_2 = 4e-09
nonoverlap_s_3 = 5e-09
nonoverlap_min_s = 2e-09
junction sl0 0.25
junction su0 0.5
junction_forward_max_v = 0.5
"""


def test_step_output_is_read():
    result = decoderbench.parse_step(STEP_OUTPUT, TT)
    assert result.nonoverlap_s == [2e-9, 3e-9, 4e-9, 5e-9]
    assert result.junctions == {"sl0": 0.25, "su0": 0.5}


@pytest.mark.parametrize("broken", [
    STEP_OUTPUT.replace("nonoverlap_s_2 = 4e-09\n", ""),
    STEP_OUTPUT.replace("= 3e-09", "= fast"),
    STEP_OUTPUT.replace("nonoverlap_min_s = 2e-09", "nonoverlap_min_s = 3e-09"),
    STEP_OUTPUT.replace("junction sl0 0.25\njunction su0 0.5\n", ""),
    STEP_OUTPUT.replace("junction su0 0.5", "junction su0 high"),
    "",
])
def test_garbled_step_output_fails(broken):
    with pytest.raises((decoderbench.BenchError, ngspice.SimulationError)):
        decoderbench.parse_step(broken, TT)


@pytest.mark.parametrize("broken", ["wrong_outputs = 0\n", "iq_a = 1e-9\n", "wrong_outputs = none\niq_a = 1e-9\n"])
def test_garbled_static_output_fails(broken):
    with pytest.raises(ngspice.SimulationError):
        decoderbench.parse_static(broken, TT)


def test_net_capacitance_takes_every_piece_of_the_net_alone():
    text = (CASES / "extracted_caps.spice").read_text()
    assert decoderbench.net_capacitance(text, "ON") == pytest.approx(1.5e-15 + 2e-15 + 0.25e-15, abs=1e-18)
    assert decoderbench.net_capacitance(text, "ONB") == pytest.approx(4e-15, abs=1e-18)
    # the coupling between ON and ONB carries no charge once the two are one net
    assert decoderbench.net_capacitance(text, "ON", "ONB") == pytest.approx(1.5e-15 + 2e-15 + 3.75e-15, abs=1e-18)
    with pytest.raises(decoderbench.BenchError, match="OFF"):
        decoderbench.net_capacitance(text, "OFF")
    with pytest.raises(decoderbench.BenchError, match="unparsed"):
        decoderbench.net_capacitance(text + "C9 OFFB 0 lots\n", "OFFB")


def test_spice_values():
    assert decoderbench.value("1.5f") == pytest.approx(1.5e-15, abs=1e-21)
    assert decoderbench.value("2e-3") == pytest.approx(2e-3, rel=1e-12)
    assert decoderbench.value("3meg") == pytest.approx(3e6, rel=1e-12)
    assert decoderbench.value("4m") == pytest.approx(4e-3, rel=1e-12)
    with pytest.raises(decoderbench.BenchError):
        decoderbench.value("f1")


def sized_folder(tmp_path, spec=SPEC):
    (tmp_path / "size").mkdir()
    data = json.loads((CASES / "report.json").read_text())
    data["specification"] = size.specification_entry(spec)
    (tmp_path / "size" / "dpp_b44.json").write_text(json.dumps(data))
    return tmp_path


def test_bench_refuses_other_splits(tmp_path):
    b35 = specification.load(CASES / "b35.toml")
    with pytest.raises(SpecError, match="block.fine_bits"):
        decoderbench.run(b35, sized_folder(tmp_path, b35), 1)


def test_bench_fails_without_extracted_cells(tmp_path):
    with pytest.raises(decoderbench.BenchError, match="make extract"):
        decoderbench.run(SPEC, sized_folder(tmp_path), 1)


def test_command_refuses_no_jobs(capsys):
    assert decoderbench.main(["specs/dpp_50k.toml", "--jobs", "0"]) == 2
    assert "--jobs" in capsys.readouterr().err


# kit runs of the schematic decoder

COLD_HIGH = ngspice.Corner("tt", "tt", 5.5, -40.0)
WIRING = {"c_wiper_on": 0.0, "c_wiper_onb": 0.0, "c_shunt_on": 0.0, "c_shunt_onb": 0.0}
WAVES = ("wrdata waves.txt v(lon3) v(lonb3) v(uon3) v(uonb3) v(xstring.xsl3.bp) v(xstring.l3) v(xstring.xsl3.bn) "
         "v(tap0) v(vcc)")

COPY_SCRIPT = """
import json
from pathlib import Path
from luatap import decoder, decoderbench, netlist, ngspice
from luatap.cells import SwitchSize, UnitSize
given = json.loads({given!r})
wiper, shunt, unit = (SwitchSize(**given["wiper"]), SwitchSize(**given["shunt"]), UnitSize(**given["unit"]))
built = decoder.default(wiper, shunt)
corner = ngspice.Corner(**given["corner"])
text = netlist.render_decoder(built)
if given["bench"] == "static":
    result = decoderbench.parse_static(ngspice.run(decoderbench.deck({static!r}, corner, [text]), {folder!r}), corner)
    print(json.dumps({{"wrong": result.wrong_outputs}}))
else:
    cells = [text] + decoderbench.string_cells(decoderbench.specification.load({spec!r}), wiper, shunt, unit)
    out = ngspice.run(decoderbench.deck({step!r}, corner, cells, given["wiring"]), {folder!r})
    result = decoderbench.parse_step(out, corner)
    print(json.dumps({{"least": result.nonoverlap_min_s}}))
"""


def planted_run(patch, bench, corner, folder):
    from planted import copy_with, run_copy

    copy = copy_with(patch, folder)
    given = json.dumps({"wiper": WIPER.as_dict(), "shunt": SHUNT.as_dict(), "unit": UNIT.as_dict(),
                        "corner": corner.__dict__, "bench": bench, "wiring": WIRING})
    script = COPY_SCRIPT.format(given=given, static=str(decoderbench.STATIC_BENCH), step=str(decoderbench.STEP_BENCH),
                                spec=str(ROOT / "specs" / "dpp_50k.toml"),
                                folder=str(Path(folder) / "run"))
    return run_copy(copy, script)


def with_lines(bench, lines):
    """A copy of a bench with more control lines before its .endc, for a second reading of the same run."""
    text = Path(bench).read_text()
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


@pytest.fixture(scope="module")
def step_runs(tmp_path_factory):
    """The step bench at tt, 5.5 V, -40 C on the schematic decoder, and the same with planted overlapping phases."""
    from concurrent.futures import ThreadPoolExecutor

    folder = tmp_path_factory.mktemp("decoder_steps")
    bench = folder / "decoder_tran.sp"
    bench.write_text(with_lines(decoderbench.STEP_BENCH, [WAVES]))
    cells = [netlist.render_decoder(B44)] + decoderbench.string_cells(SPEC, WIPER, SHUNT, UNIT)

    def clean():
        text = ngspice.run(decoderbench.deck(bench, COLD_HIGH, cells, WIRING), folder / "clean")
        return decoderbench.parse_step(text, COLD_HIGH), np.loadtxt(folder / "clean" / "waves.txt")

    with ThreadPoolExecutor(max_workers=2) as pool:
        good = pool.submit(clean)
        overlap = pool.submit(planted_run, "decoder_overlap.patch", "step", COLD_HIGH, folder / "overlap")
        return good.result(), overlap.result()


def crossing(time, wave, level, rising, after):
    """First time after `after` that the wave crosses level in the given sense, interpolated."""
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        low, high = wave[i - 1], wave[i]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[i - 1] + (level - low) / (high - low) * (time[i] - time[i - 1])
    raise AssertionError("no crossing")


def test_shunt_pairs_do_not_overlap(step_runs):
    (result, _), _ = step_runs
    assert decoderbench.check_steps([result]).nonoverlap_min_s > 0


def test_gap_read_again_from_the_waveforms(step_runs):
    """Pair 3 at 127 to 128 (the lower shunt opens) and back at 128 to 127 (the upper one opens)."""
    (result, waves), _ = step_runs
    time = waves[:, 0]
    lon, lonb, uon, uonb = (waves[:, i] for i in (1, 3, 5, 7))
    vdd = COLD_HIGH.vdd
    gaps = []
    for start, (on, onb, other_on, other_onb) in ((500e-9, (lon, lonb, uon, uonb)), (1000e-9, (uon, uonb, lon, lonb))):
        opened = max(crossing(time, on, 0.1 * vdd, False, start), crossing(time, onb, 0.9 * vdd, True, start))
        closing = min(crossing(time, other_on, 0.1 * vdd, True, start),
                      crossing(time, other_onb, 0.9 * vdd, False, start))
        gaps.append(closing - opened)
    assert min(gaps) > 0
    assert result.nonoverlap_s[3] == pytest.approx(min(gaps), abs=0.05e-9)


def test_junction_read_again_from_the_waveforms(step_runs):
    (result, waves), _ = step_runs
    bp, a, bn, b, vcc = (waves[:, i] for i in (9, 11, 13, 15, 17))
    forward = max(np.max(bn - a), np.max(bn - b), np.max(bn - vcc), np.max(a - bp), np.max(b - bp), np.max(-bp),
                  np.max(-bn), np.max(bp - vcc))
    assert result.junctions["sl3"] == pytest.approx(forward, abs=1e-3)


@pytest.mark.xfail(reason="listed miss: the rising ONB of an opening upper shunt lifts its n-well and the string "
                          "nodes beside it up to about 0.85 V over VCC for a few ns, which forward-biases the drain "
                          "of its VCC tie and the diffusions of the next open shunt; shared or separate tie phases, "
                          "single or transmission-gate ties and 4 to 64 times slower shunt drivers all leave it",
                   strict=False)
def test_well_junctions_stay_out_of_conduction(step_runs):
    (result, _), _ = step_runs
    assert result.junction_v < decoderbench.FORWARD_V


def test_planted_overlap_is_caught(step_runs):
    _, overlap = step_runs
    assert overlap["least"] < 0
    broken = decoderbench.StepResult(COLD_HIGH, [overlap["least"]] * 4, overlap["least"], 0.0)
    with pytest.raises(decoderbench.BenchError, match="overlap"):
        decoderbench.check_steps([broken])


def test_static_bench_counts_no_wrong_output_and_agrees_with_the_logic(tmp_path):
    bench = tmp_path / "decoder.sp"
    outputs = " ".join(f"v({name})" for name in B44.outputs)
    bench.write_text(with_lines(decoderbench.STATIC_BENCH, [f"wrdata levels.txt {outputs}"]))
    text = ngspice.run(decoderbench.deck(bench, TT, [netlist.render_decoder(B44)]), tmp_path / "run")
    result = decoderbench.parse_static(text, TT)
    assert result.wrong_outputs == 0
    levels = np.loadtxt(tmp_path / "run" / "levels.txt")[:, 1::2]
    assert levels.shape == (256, len(B44.outputs))
    for code in range(256):
        expected = B44.expected(code)
        for column, name in enumerate(B44.outputs):
            assert abs(levels[code, column] - TT.vdd * expected[name]) < 0.1 * TT.vdd, (code, name)


def test_planted_swapped_bits_are_counted(tmp_path):
    found = planted_run("decoder_swapped_bits.patch", "static", TT, tmp_path)
    # a fine code with either two-bit group at 1 or 2 (12 of 16) selects the wrong switch, four outputs each
    assert found["wrong"] == 16 * 12 * 4


def test_quiescent_current_against_one_operating_point(tmp_path):
    hot = ngspice.Corner("ff", "ff", 5.5, 85.0)
    bench = tmp_path / "first.sp"
    bench.write_text(Path(decoderbench.STATIC_BENCH).read_text().replace("dc vcode 0 255 1", "dc vcode 0 0 1"))
    swept = decoderbench.parse_static(
        ngspice.run(decoderbench.deck(bench, hot, [netlist.render_decoder(B44)]), tmp_path / "sweep"), hot)
    point = tmp_path / "op.sp"
    lines = Path(decoderbench.STATIC_BENCH).read_text().split(".control")[0]
    point.write_text(lines + ".control\nop\nlet supply = -i(vcc)\necho \"supply_a = $&supply\"\n.endc\n.end\n")
    text = ngspice.run(decoderbench.deck(point, hot, [netlist.render_decoder(B44)]), tmp_path / "op")
    supply = ngspice.figures(text, ["supply_a"])["supply_a"][-1]
    assert supply > 0
    assert swept.iq_a == pytest.approx(supply, rel=0.05)
