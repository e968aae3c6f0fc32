import re
import stat
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from luatap import bulk, characterise, decoder, ngspice, stringbench, wellbench
from luatap.cells import SwitchSize, UnitSize
from luatap.netlist import render

ROOT = Path(__file__).resolve().parents[1]
SWITCH = SwitchSize(n_width=32.0, n_fingers=3, p_width=96.0, p_fingers=3)
HOT_SLOW = ngspice.Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high")
TT = ngspice.Corner("tt", "tt", 2.7, 27.0)
# columns of a 'wells' row after V(A) and R_on, by copy and well
WELL_COLUMNS = ("onlo_bn", "onlo_bp", "onhi_bn", "onhi_bp", "off0lo_bn", "off0lo_bp", "off0hi_bn", "off0hi_bp",
                "off1lo_bn", "off1lo_bp", "off1hi_bn", "off1hi_bp")

# a latch of two ideal inverters, to see whether the bench's starting states reach the solution
LATCH = """
.model rvlnm nmos level=1 vto=0.7 kp=100u
.model rvlpm pmos level=1 vto=-0.7 kp=50u
.subckt rvinv i o vcc
mn o i 0 0 rvlnm w=1u l=1u
mp o i vcc vcc rvlpm w=2u l=1u
.ends rvinv
.subckt rvlatch vcc
x1 q qb vcc rvinv
x2 qb q vcc rvinv
.ends rvlatch
xrvlo vcc rvlatch
xrvhi vcc rvlatch
* started as the bench starts the wells
bstart_rvlo xrvlo.q 0 i = pwr(v(rel), 8) * v(xrvlo.q)
bstart_rvhi xrvhi.q 0 i = pwr(v(rel), 8) * (v(xrvhi.q) - {vdd})
"""


def rows_of(vdd=2.7, count=wellbench.POINTS):
    return [[k / (count - 1) * vdd, 40.0] + [1e-6] * (wellbench.COLUMNS - 2) for k in range(count)]


def row_text(rows):
    """The rows of a run, each step with its released start conductance."""
    wells = "\n".join("wells " + " ".join(f"{number:.6g}" for number in row) for row in rows)
    return wells + "\n" + "released 0\n" * len(rows)


def fake_ngspice(folder, printed):
    """An ngspice on PATH that prints the given text and exits 0."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "ngspice"
    binary.write_text("#!/bin/sh\ncat <<'EOF'\n" + printed + "EOF\n")
    binary.chmod(binary.stat().st_mode | stat.S_IXUSR)
    return folder


# starting states

def test_opposite_starts_reach_every_operating_point(tmp_path):
    """Finding 54: where an operating point falls back to gmin stepping, both starts restart from 0 V."""
    bench = wellbench.BENCH.read_text()
    assert bench.count("\n.control") == 1 and bench.count('  echo "wells') == 1
    bench = bench.replace("\n.control", LATCH + "\n.control")
    bench = bench.replace('  echo "wells', '  let rvlo = v(xrvlo.q)[last]\n  let rvhi = v(xrvhi.q)[last]\n'
                                           '  echo "latch $&rvlo $&rvhi"\n  echo "wells')
    deck = tmp_path / "bench.sp"
    deck.write_text(bench)
    text = ngspice.run(characterise.bench_deck(render(characterise.BENCH_CELL, size=SWITCH), HOT_SLOW, bench=deck),
                       tmp_path / "run")
    latch = np.array(ngspice.table(text, "latch"))
    wells = np.array(ngspice.table(text, "wells"))
    assert latch.shape == (wellbench.POINTS, 2)
    lost = [f"{va:.3g} V" for va, (low, high) in zip(wells[:, 0], latch) if not (low < 0.1 and high > 2.6)]
    assert not lost, (f"the two starts met at V_A = {', '.join(lost)} "
                      f"({text.count('Starting dynamic gmin stepping')} dynamic gmin steppings)")


def test_bench_gives_each_copy_opposite_starts():
    """Held: each copy starts both wells at GND (lo) or at VCC (hi), every copy once."""
    text = wellbench.BENCH.read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("bstart_")]
    starts = {words[1]: ("{vdd}" if "{vdd})" in words else "0") for words in lines}
    assert len(starts) == len(lines)
    copies = ("xonlo", "xonhi", "xofflo0", "xoffhi0", "xofflo1", "xoffhi1")
    assert sorted(starts) == sorted(f"{copy}.{well}" for copy in copies for well in ("bn", "bp"))
    for node, value in starts.items():
        assert value == ("0" if "lo" in node.split(".")[0] else "{vdd}"), node


def test_bench_drives_the_ties_as_the_decoder_does():
    """Held: OFF at the ONB level and OFFB at the ON level in both states, B of the open copies at the rails."""
    text = wellbench.BENCH.read_text()
    levels = {name: value for name, value in re.findall(r"^v\w+ (\w+) 0 dc (\S+)$", text, re.M)}
    for state in ("on", "off"):
        assert levels[f"{state}_off"] == levels[f"{state}_p"]
        assert levels[f"{state}_offb"] == levels[f"{state}_n"]
    assert (levels["on_n"], levels["on_p"]) == ("{vdd}", "0")
    assert (levels["off_n"], levels["off_p"]) == ("0", "{vdd}")
    ports = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("xo")}
    for copy in ("xonlo", "xonhi"):
        assert ports[copy][2:6] == ["on_n", "on_p", "on_off", "on_offb"]
    for copy in ("xofflo0", "xoffhi0", "xofflo1", "xoffhi1"):
        assert ports[copy][2:6] == ["off_n", "off_p", "off_off", "off_offb"]
    assert ports["xofflo0"][1] == ports["xoffhi0"][1] == "boff0" and "vb0 boff0 0 dc 0" in text
    assert ports["xofflo1"][1] == ports["xoffhi1"][1] == "boff1" and "vb1 boff1 0 dc {vdd}" in text


# template

def test_tie_devices_sit_in_the_right_wells():
    """Held: drain, gate, source and body of every tie and pass device as doc/cells.rst gives them."""
    text = render("dpp_switch", size=SWITCH)
    ties = {line.split()[0]: line.split()[1:6] for line in text.splitlines() if line.startswith(("XT", "XG"))}
    nfet, pfet = SWITCH.nfet, SWITCH.pfet
    assert ties == {
        "XTN": ["BN", "ON", "A", "BN", nfet], "XTNP": ["BN", "ONB", "A", "BP", pfet],
        "XTP": ["BP", "ONB", "A", "BP", pfet], "XTPN": ["BP", "ON", "A", "BN", nfet],
        "XGN": ["BN", "OFF", "GND", "GND", nfet], "XGP": ["BP", "OFFB", "VCC", "VCC", pfet]}
    for line in text.splitlines():
        if line.startswith(("XMN", "XMP")):
            assert line.split()[4] == ("BN" if line.startswith("XMN") else "BP")


def test_gate_loads_count_every_tie_on_its_phase():
    """Held: gate_loads counts the pass fingers and three tie gates on each of ON and ONB."""
    text = render("dpp_switch", size=SWITCH)
    widths = {"ON": 0.0, "ONB": 0.0}
    phase = {"ON": "ON", "OFFB": "ON", "ONB": "ONB", "OFF": "ONB"}
    for line in text.splitlines():
        if line.startswith("XD"):
            # the dummies' gates lie on their wells, not on a phase
            assert line.split()[2] in ("BN", "BP")
        elif line.startswith("X"):
            width = float(re.search(r"w=(\S+)", line)[1])
            widths[phase[line.split()[2]]] += width
    assert decoder.gate_loads(SWITCH) == pytest.approx((widths["ON"], widths["ONB"]))


# parse and check

@pytest.mark.parametrize("column", range(len(WELL_COLUMNS)))
def test_parse_pairs_every_column(column):
    """Held: a distance in one column lands in the figures of its own copy and well only."""
    rows = rows_of()
    rows[11][2 + column] = 4e-3
    found = wellbench.parse(row_text(rows), "dpp_switch", TT)
    name = WELL_COLUMNS[column]
    well = name[-2:]
    state = "on" if name.startswith("on") else "off"
    # every other distance stays at the 1 uV of the rows, and every other start difference at zero
    expected = {name: 0.0 if name.startswith("start") else 1e-6 for name in wellbench.WellResult.DISTANCES}
    expected.update({f"{state}_{well}_v": 4e-3, f"start_{well}_v": 4e-3 - 1e-6})
    for figure, value in expected.items():
        assert getattr(found, figure) == pytest.approx(value, abs=1e-12), figure


def test_parse_takes_the_larger_start_difference_in_both_orders():
    """Held: lo above hi and hi above lo give the same two-start figure."""
    for low, high in ((3e-3, -2e-3), (-2e-3, 3e-3)):
        rows = rows_of()
        rows[4][2], rows[4][4] = low, high
        assert wellbench.parse(row_text(rows), "dpp_switch", TT).start_bn_v == pytest.approx(5e-3)


def test_check_takes_the_limit_itself():
    """Held: exactly 10 mV passes and the next value above it fails."""
    values = {name: wellbench.WELL_LIMIT_V for name in wellbench.WellResult.DISTANCES}
    result = wellbench.WellResult("dpp_switch", TT, 40.0, **values)
    wellbench.check([result])
    with pytest.raises(wellbench.BenchError, match="start_bp_v"):
        wellbench.check([wellbench.WellResult("dpp_switch", TT, 40.0, **{
            **values, "start_bp_v": float(np.nextafter(wellbench.WELL_LIMIT_V, 1.0))})])


def test_parse_ignores_other_tags_and_refuses_an_extra_row():
    """Held: rows of another tag are not read, and a repeated 'wells' row fails the count."""
    text = row_text(rows_of())
    found = wellbench.parse("wellsx 1 2 3\n# wells 9 9\n" + text + "latch 0 2.7\n", "dpp_switch", TT)
    assert found.on_bn_v == pytest.approx(1e-6)
    with pytest.raises(wellbench.BenchError, match="27 terminal voltages"):
        wellbench.parse(text + text.splitlines()[5] + "\n", "dpp_switch", TT)


@pytest.mark.parametrize("case", ["at_gnd", "half_way", "other_supply"])
def test_parse_refuses_terminal_voltages_that_miss_the_sweep(case):
    """Finding 55: parse never reads V(A), so a sweep that misses GND to VCC passes."""
    rows = rows_of(vdd=5.5 if case == "other_supply" else HOT_SLOW.vdd)
    for k, row in enumerate(rows):
        if case == "at_gnd":
            row[0] = 0.0
        elif case == "half_way":
            row[0] = k / (len(rows) - 1) * HOT_SLOW.vdd / 2
    with pytest.raises(wellbench.BenchError):
        wellbench.parse(row_text(rows), "dpp_switch", HOT_SLOW)


def test_parse_refuses_a_negative_on_resistance():
    """Finding 56: R_on is read as its magnitude, so B below A under the forced current passes."""
    rows = rows_of()
    for row in rows:
        row[1] = -40.0
    with pytest.raises(wellbench.BenchError):
        wellbench.parse(row_text(rows), "dpp_switch", TT)


# compatibility mode

def test_run_refuses_a_run_in_another_compatibility_mode(tmp_path, monkeypatch):
    """Finding 57: ngspice.run accepts a run in which ngspice selected no compatibility mode."""
    folder = fake_ngspice(tmp_path / "bin", "\nNote: No compatibility mode selected!\n\nwells 0 40\n")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("fake\n.end\n", tmp_path / "run")


def test_project_and_signoff_runs_select_spe(tmp_path):
    """Held: the project's start-up file and sign-off's (hsa, then the init of signoff/dpp.toml) give spe."""
    deck = "mode\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    assert "Compatibility modes selected: spe\n" in ngspice.run(deck, tmp_path / "project")
    init = tomllib.loads((ROOT / "signoff" / "dpp.toml").read_text())["spice"]["init"]
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ngbehavior=hsa", *init]) + "\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert "Compatibility modes selected: spe\n" in done.stdout


# string bench

def test_string_deck_has_no_shunt_conductance():
    """Held: neither string bench deck sets rshunt or gshunt."""
    for template in ("stringbench.sp.j2", "stringbench_updown.sp.j2"):
        text = stringbench.deck(bulk.b_string(2, 2), SWITCH, SWITCH, UnitSize(), TT, template=template,
                                outputs=("up.txt", "down.txt"))
        assert not re.search(r"rshunt|gshunt", text, re.I), template
    assert not any(re.search(r"rshunt|gshunt", name, re.I) for name in stringbench.OPTIONS)


def test_iteration_counts_add_up_over_the_sweeps(tmp_path):
    """Held: 'rusage totiter' is a running total, so the down sweep's count is a difference."""
    deck = ("iterations\n.model dm d is=1e-14\nv1 a 0 dc 0\nr1 a b 1k\nd1 b 0 dm\n.control\ndc v1 0 1 0.1\n"
            "rusage totiter\ndc v1 1 0 -0.1\nrusage totiter\ndc v1 1 0 -0.1\nrusage totiter\n.endc\n.end\n")
    counts = [int(value) for value in re.findall(r"Total iterations = (\d+)", ngspice.run(deck, tmp_path))]
    assert len(counts) == 3 and counts[0] < counts[1] < counts[2]
    assert counts[2] - counts[1] == counts[1] - counts[0]


def test_directions_read_the_down_sweep_in_code_order(tmp_path, monkeypatch):
    """Held: the down sweep is put back in code order, its count is a difference and LSB is VCC / 2^bits."""
    string = bulk.b_string(1, 1)

    def run(deck, workdir):
        (Path(workdir) / "up.txt").write_text("0 0.0\n1 0.675\n2 1.35\n3 2.025\n")
        (Path(workdir) / "down.txt").write_text("3 2.025\n2 1.3500675\n1 0.675\n0 0.0\n")
        return "Total iterations = 40\nTotal iterations = 100\n"

    monkeypatch.setattr(ngspice, "run", run)
    found = stringbench.directions(string, SWITCH, SWITCH, UnitSize(), TT, tmp_path)
    assert found.lsb == pytest.approx(2.7 / 4)
    assert (found.iterations_up, found.iterations_down) == (40, 60)
    assert found.worst_code == 2 and found.apart_lsb[2] == pytest.approx(1e-4)
