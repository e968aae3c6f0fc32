from pathlib import Path

import pytest

from luatap import bulk, decoder, decoderbench, netlist, ngspice, spec as specification

from conftest import SHUNT, UNIT, WIPER

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decoder"
SPEC = specification.load(ROOT / "specs" / "dpp_50k.toml")
B44 = decoder.default(WIPER, SHUNT)
COLD_HIGH = ngspice.Corner("tt", "tt", 5.5, -40.0)
WIRING = {"c_wiper_on": 0.0, "c_wiper_onb": 0.0, "c_shunt_on": 0.0, "c_shunt_onb": 0.0}
CELLS = [switch.name.lower() for switch in bulk.b_string(4, 4).switches]


def with_lines(bench, lines):
    text = Path(bench).read_text()
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def test_step_bench_reads_the_off_tie_junctions(tmp_path):
    """The step bench misses the off-tie drains: BN under GND in the substrate, BP over VCC in the VCC n-well."""
    lines = []
    for cell in CELLS:
        lines += [f"let below = vecmax(-v(xstring.x{cell}.bn))",
                  f"let above = vecmax(v(xstring.x{cell}.bp) - v(vcc))",
                  f'echo "offtie {cell} $&below $&above"']
    bench = tmp_path / "decoder_tran.sp"
    bench.write_text(with_lines(decoderbench.STEP_BENCH, lines))
    cells = [netlist.render_decoder(B44)] + decoderbench.string_cells(SPEC, WIPER, SHUNT, UNIT)
    text = ngspice.run(decoderbench.deck(bench, COLD_HIGH, cells, WIRING), tmp_path / "run")
    result = decoderbench.parse_step(text, COLD_HIGH)
    ties = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "offtie":
            ties[words[1]] = max(float(words[2]), float(words[3]))
    assert set(ties) == set(CELLS)
    missed = {cell: (result.junctions[cell], forward) for cell, forward in ties.items()
              if forward > result.junctions[cell] + 1e-3}
    assert not missed
    assert result.junction_v >= max(ties.values()) - 1e-3


def test_static_check_judges_both_supplies_at_the_hottest():
    """The locked iq row holds at 2.7 V and 5.5 V at 85 C, but the static check judges 5.5 V alone."""
    hot_low = decoderbench.StaticResult(ngspice.Corner("sf", "sf", 2.7, 85.0), 0.0, 9e-7)
    hot_high = decoderbench.StaticResult(ngspice.Corner("sf", "sf", 5.5, 85.0), 0.0, 1e-8)
    with pytest.raises(decoderbench.BenchError, match="share"):
        decoderbench.check_static([hot_low, hot_high], 5e-7, 5.5, 85.0)


def test_wiring_loads_drop_the_capacitance_between_shared_phases():
    """A capacitor between ON and OFFB (ONB and OFF) joins nets the bench ties together, yet counts twice."""
    text = "\n".join([
        ".subckt dpp_switch A B ON ONB OFF OFFB VCC GND",
        "C0 ON GND 1f",
        "C1 ON__label2xt0 OFFB__label5xt0 4f",
        "C2 OFFB GND 1f",
        "C3 ONB GND 2f",
        "C4 ONB__label3xt0 OFF__label4xt0 8f",
        "C5 OFF GND 2f",
        ".ends",
    ])
    loads = decoderbench.wiring_loads(text, text)
    assert loads["c_wiper_on"] == pytest.approx(2e-15, abs=1e-18)
    assert loads["c_wiper_onb"] == pytest.approx(4e-15, abs=1e-18)


def test_failed_run_leaves_no_report_of_an_earlier_pass(tmp_path):
    """A run that stops before its checks keeps the report of an earlier pass."""
    (tmp_path / "size").mkdir()
    (tmp_path / "size" / "dpp_b44.json").write_text((CASES / "report.json").read_text())
    (tmp_path / "extracted").mkdir()
    for cell in ("dpp_decoder", "dpp_switch", "dpp_shunt"):
        (tmp_path / "extracted" / f"{cell}.spice").write_text(f"* {cell} without capacitors\n")
    report = tmp_path / "decoder" / "report.md"
    report.parent.mkdir()
    report.write_text("# Decoder benches\n\nLeast non-overlap 2.79 ns.\n")
    with pytest.raises(decoderbench.BenchError):
        decoderbench.run(SPEC, tmp_path, 1)
    assert not report.exists()


def test_spice_values_with_a_unit_after_the_scale():
    """A value with its unit after the scale letter (1.5fF), which ngspice reads as 1.5e-15, is refused."""
    assert decoderbench.value("1.5fF") == pytest.approx(1.5e-15, abs=1e-21)
    assert decoderbench.value("2pF") == pytest.approx(2e-12, abs=1e-18)
