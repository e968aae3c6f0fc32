import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from luatap import cli, compare, crossings, decoderbench, kit, rank, size, spec as specification, wellbench
from luatap.characterise import SwitchPoint
from luatap.units import eng, figure
from conftest import SHUNT, UNIT, WIPER

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "dpp_50k.toml"
SPEC = specification.load(DEFAULT)


def write_report(build, loaded=SPEC):
    path = size.report_path(build, loaded)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"specification": size.specification_entry(loaded),
                                "budget": {"r0_ohm": 194.7, "shunt_ron_ohm": 10.95},
                                "switch": {"size": WIPER.as_dict()}, "shunt": {"size": SHUNT.as_dict()},
                                "unit": {"size": UNIT.as_dict()}}))
    return path


def spec_file(folder, name, *changes):
    """The default specification with each (old, new) text of changes replaced."""
    text = DEFAULT.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = Path(folder) / name
    path.write_text(text)
    return path


def one_line(stream):
    lines = stream.strip().splitlines()
    assert len(lines) == 1, stream
    assert "Traceback" not in stream
    return lines[0]


# bad command-line values

@pytest.mark.parametrize("arguments, named", [
    (["size", "--jobs", "0"], "--jobs"),
    (["size", "--jobs", "-1"], "--jobs"),
    (["predict", "--jobs", "two"], "--jobs"),
    (["predict", "--curves", "drawn"], "--curves"),
    (["size", "--fast"], "--fast"),
    (["sizes"], "sizes"),
    ([], "command"),
])
def test_a_bad_value_stops_with_status_2_and_one_line(capsys, arguments, named):
    assert cli.main(arguments) == 2
    captured = capsys.readouterr()
    assert named in one_line(captured.err) and captured.out == ""


def test_a_build_that_is_a_file_is_refused(tmp_path, capsys):
    taken = tmp_path / "build"
    taken.write_text("")
    for command in ("size", "netlist", "layout", "predict", "rank", "digest"):
        assert cli.main(["--build", str(taken), command]) == 2
        assert "is a file" in one_line(capsys.readouterr().err)
    assert cli.main(["--build", str(taken / "below"), "size"]) == 2
    assert "cannot be written" in one_line(capsys.readouterr().err)


@pytest.mark.parametrize("module", [crossings, decoderbench, wellbench, compare])
@pytest.mark.parametrize("value", ["0", "-1", "x"])
def test_the_bench_modules_refuse_a_bad_job_count(module, value, capsys):
    assert module.main(["--jobs", value]) == 2
    assert "--jobs" in one_line(capsys.readouterr().err)


def test_the_command_line_prints_no_traceback(tmp_path):
    taken = tmp_path / "file"
    taken.write_text("")
    for arguments in (["--build", str(taken), "size"], ["size", "--jobs", "-1"], ["size", "nothing.toml"]):
        done = subprocess.run([sys.executable, "-m", "luatap.cli", *arguments], cwd=ROOT, capture_output=True,
                              text=True)
        assert done.returncode == 2
        one_line(done.stderr)


# reports of another specification

def test_predict_refuses_the_report_of_another_specification(tmp_path, capsys):
    """A 100 kOhm specification of the same block name on a build sized for 10 kOhm."""
    ten = spec_file(tmp_path, "ten.toml", ("rhl_nominal_ohm = 50e3", "rhl_nominal_ohm = 10e3"),
                    ("min = 40e3, max = 60e3", "min = 8e3, max = 12e3"))
    hundred = spec_file(tmp_path, "hundred.toml", ("rhl_nominal_ohm = 50e3", "rhl_nominal_ohm = 100e3"),
                        ("min = 40e3, max = 60e3", "min = 80e3, max = 120e3"))
    build = tmp_path / "build"
    write_report(build, specification.load(ten))
    for command in ("netlist", "layout", "predict", "rank"):
        assert cli.main(["--build", str(build), command, str(hundred)]) == 2
        line = one_line(capsys.readouterr().err)
        assert f"was made from {ten}" in line and f"run 'luatap --build {build} size {hundred}'" in line
    assert not (build / "predict").exists() and not (build / "netlist").exists()


def test_the_bench_modules_refuse_the_report_of_another_specification(tmp_path, capsys):
    other = spec_file(tmp_path, "other.toml", ("rhl_nominal_ohm = 50e3", "rhl_nominal_ohm = 55e3"))
    write_report(tmp_path)
    for module in (crossings, decoderbench, wellbench, compare):
        assert module.main([str(other), "--build", str(tmp_path)]) == 2
        assert f"size {other}'" in one_line(capsys.readouterr().err)


def test_a_report_that_names_no_specification_is_refused(tmp_path, capsys):
    path = write_report(tmp_path)
    data = json.loads(path.read_text())
    del data["specification"]
    path.write_text(json.dumps(data))
    assert cli.main(["--build", str(tmp_path), "netlist"]) == 2
    assert "names no specification" in one_line(capsys.readouterr().err)


def test_the_digest_follows_every_field_but_not_the_text(tmp_path):
    reordered = tmp_path / "comment.toml"
    reordered.write_text("# the same fields\n" + DEFAULT.read_text().replace(" = ", "  =  "))
    assert specification.digest(specification.load(reordered)) == specification.digest(SPEC)
    changed = spec_file(tmp_path, "changed.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.5001"))
    assert specification.digest(specification.load(changed)) != specification.digest(SPEC)


def test_digest_names_the_report_that_the_build_holds(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "digest"]) == 0
    assert capsys.readouterr().out == f"specification {specification.digest(SPEC)}\nreport none\n"
    other = specification.load(spec_file(tmp_path, "other.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.4")))
    write_report(tmp_path, other)
    assert cli.main(["--build", str(tmp_path), "digest"]) == 0
    assert capsys.readouterr().out.splitlines()[1].startswith(f"report {specification.digest(other)} ")
    size.report_path(tmp_path, SPEC).write_text("{garbled")
    assert cli.main(["--build", str(tmp_path), "digest"]) == 0
    assert capsys.readouterr().out.splitlines()[1] == "report none"


# make's stamps

FAKE_PYTHON = """#!{python}
import json, sys
from pathlib import Path
from luatap import cli, size, spec as specification
args = sys.argv[3:]
build, command, spec_path = Path(args[1]), args[2], args[3]
if command == "size":
    loaded = specification.load(spec_path)
    with open(build.parent / "runs", "a") as runs:
        runs.write(spec_path + "\\n")
    if "refused" in spec_path:
        sys.exit(2)
    path = size.report_path(build, loaded)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({{"specification": size.specification_entry(loaded)}}))
    sys.exit(0)
sys.exit(cli.main(args))
"""


def make_size(fake, build, spec_path):
    done = subprocess.run(["make", "-s", "size", f"PYTHON={fake}", f"BUILD={build}", f"SPEC={spec_path}"],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode


def test_make_runs_size_again_for_another_specification(tmp_path):
    """The stamps follow the digest of the specification and of the size report that the build holds."""
    fake = tmp_path / "python"
    fake.write_text(FAKE_PYTHON.format(python=sys.executable))
    fake.chmod(0o755)
    build = tmp_path / "build"
    runs = tmp_path / "runs"
    first = spec_file(tmp_path, "first.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.5"))
    second = spec_file(tmp_path, "second.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.45"))
    refused = spec_file(tmp_path, "refused.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.01"))

    def count():
        return runs.read_text().splitlines() if runs.exists() else []

    assert make_size(fake, build, first) == 0 and count() == [str(first)]
    assert make_size(fake, build, first) == 0 and len(count()) == 1
    assert make_size(fake, build, second) == 0 and count()[-1] == str(second)
    assert make_size(fake, build, first) == 0 and count()[-1] == str(first) and len(count()) == 3

    # a report of another specification written outside make
    write_report(build, specification.load(second))
    assert make_size(fake, build, first) == 0 and len(count()) == 4
    assert make_size(fake, build, first) == 0 and len(count()) == 4

    # a report of the same specification written again outside make
    path = size.report_path(build, SPEC)
    data = json.loads(path.read_text())
    data["note"] = "sized again outside make"
    path.write_text(json.dumps(data))
    assert make_size(fake, build, first) == 0 and len(count()) == 5
    assert make_size(fake, build, first) == 0 and len(count()) == 5

    # a refused run keeps the report and is tried again
    kept = size.report_path(build, SPEC).read_text()
    assert make_size(fake, build, refused) != 0 and len(count()) == 6
    assert size.report_path(build, SPEC).read_text() == kept
    assert make_size(fake, build, refused) != 0 and len(count()) == 7


# device names

@pytest.mark.parametrize("field, short", [("resistor.device", "res_high_po"), ("resistor.device", "res_xhigh_po"),
                                          ("switch.nfet", "nfet_g5v0d10v5"), ("switch.pfet", "pfet_g5v0d10v5")])
def test_a_device_takes_its_short_name_and_keeps_the_full_one(tmp_path, field, short):
    section, key = field.split(".")
    full = kit.PREFIX + short
    text = DEFAULT.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} = ") and "sky130_fd_pr__" in line)
    path = tmp_path / "short.toml"
    path.write_text(text.replace(line, f'{key} = "{short}"'))
    loaded = specification.load(path)
    assert getattr(getattr(loaded, section), key) == full


@pytest.mark.parametrize("value", ["res_low_po", "sky130_fd_pr__res_high", "nokit__res_high_po", ""])
def test_an_unknown_device_is_refused_with_its_field(tmp_path, value):
    path = spec_file(tmp_path, "bad.toml", ('device = "sky130_fd_pr__res_high_po"', f'device = "{value}"'))
    with pytest.raises(specification.SpecError, match="resistor.device.*expected one of res_high_po, res_xhigh_po"):
        specification.load(path)


# printed figures

@pytest.mark.parametrize("value, unit, digits, text", [
    (41746.0, "Ohm", 3, "41.7 kOhm"),
    (51.3, "Ohm", 3, "51.3 Ohm"),
    (2.35e-8, "A", 3, "23.5 nA"),
    (999.6, "Ohm", 3, "1 kOhm"),
    (999.4, "Ohm", 3, "999 Ohm"),
    (1.0e-3, "A", 3, "1 mA"),
    (-0.0123, "V", 3, "-12.3 mV"),
    (10.95, "Ohm", 4, "10.95 Ohm"),
    (0.0, "A", 3, "0 A"),
    (1.5e-20, "A", 3, "1.5e-20 A"),
])
def test_engineering_notation(value, unit, digits, text):
    assert eng(value, unit, digits) == text


@pytest.mark.parametrize("value", [math.nan, math.inf, "51.3", None, True])
def test_engineering_notation_refuses_what_is_not_a_number(value):
    with pytest.raises(ValueError):
        eng(value, "Ohm")


def test_figures_take_their_unit_from_their_name():
    assert figure("rhl_min_ohm", 41746.0) == "41.7 kOhm"
    assert figure("inl_lsb", 0.04454) == "0.0445 LSB"
    assert figure("iq_a", 2.35e-8) == "23.5 nA"
    with pytest.raises(ValueError):
        figure("inl", 0.04)
    with pytest.raises(ValueError):
        figure("dnl_lsb", math.nan)


def test_the_size_report_prints_one_format(capsys):
    from test_size import sizing_of

    allowance, unit = size.size_unit(SPEC)
    wiper, shunt = sizing_of(WIPER), sizing_of(SHUNT, 2e-9, "dpp_shunt", allowance.shunt_ron_ohm, 10.3)
    cli.print_sizing(allowance, wiper, shunt, unit, 1.23e-7, 464)
    lines = {line.split(":")[0]: line for line in capsys.readouterr().out.splitlines()}
    assert "string switches 123 nA" in lines["switch, off"]
    assert " kOhm typical" in lines["R_HL"] and " Ohm of closed shunts" in lines["R_HL"]
    assert "e+0" not in lines["R_HL"] and "e-0" not in lines["switch, off"]


# progress

def test_size_prints_a_progress_line_before_and_after_each_pass(monkeypatch, tmp_path, capsys):
    def run(switch, corners, workdir, jobs, netlist=None, cell="dpp_switch"):
        ron = 40.0 * 20.0 / switch.wn if netlist is None else 80.0 * 20.0 / switch.wn
        return [SwitchPoint(c.name, c.temp, c.vdd, ron, 1.0, 1e-9, 1e-10, [0.0, c.vdd], [ron, ron]) for c in corners]

    monkeypatch.setattr(size, "characterise_switch", run)
    monkeypatch.setattr(size, "extract_switch", lambda *args: "extracted")
    sizing = size.size_switch(SPEC, size.budget(SPEC), tmp_path)
    size.close_on_layout(SPEC, size.budget(SPEC), sizing, tmp_path, 1)
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("size: reference switch 2 x 20 um n") and lines[0].endswith("ngspice runs")
    assert lines[1].startswith("size: switch pass 1, ") and lines[2].startswith("size: switch pass 1, worst R_on")
    layout = [line for line in lines if "layout pass" in line]
    assert len(layout) >= 4 and "extracted R_on" in layout[1] and "against 70 Ohm" in layout[1]


# the ranking's file

def test_rank_writes_under_the_build_unless_told(monkeypatch, tmp_path):
    written = []
    monkeypatch.setattr(rank, "run", lambda *args: written.append(Path(args[-1])))
    write_report(tmp_path)
    assert cli.main(["--build", str(tmp_path), "rank"]) == 0
    assert written[-1] == tmp_path / "rank" / "dpp_b44.rst"
    assert cli.main(["--build", str(tmp_path), "rank", "--out", str(tmp_path / "mine.rst")]) == 0
    assert written[-1] == tmp_path / "mine.rst"


def test_ranking_doc_refuses_another_specification(tmp_path):
    done = subprocess.run(["make", "-s", "ranking-doc", "SPEC=specs/other.toml", f"BUILD={tmp_path}"], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "MAKEFLAGS": ""})
    assert done.returncode != 0 and "from specs/dpp_50k.toml only" in done.stderr


def test_predict_stops_with_one_line_on_a_figure_that_is_not_a_number(monkeypatch, tmp_path, capsys):
    from test_review_model import TT, figures

    write_report(tmp_path)
    monkeypatch.setattr(cli, "model_results", lambda *args: [(TT, None, figures(inl_lsb=math.nan))])
    assert cli.main(["--build", str(tmp_path), "predict", "--curves", "schematic"]) == 2
    assert "inl_lsb is not a number" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "predict").exists()


def test_a_bench_failure_stops_with_status_1_and_one_line(tmp_path, capsys):
    def failing(args):
        raise wellbench.BenchError("wells further than 10 mV")

    parser = cli.bench_parser("luatap.test")
    assert cli.run(parser, failing, ["--build", str(tmp_path)], (wellbench.BenchError,)) == 1
    assert one_line(capsys.readouterr().err) == "luatap.test: wells further than 10 mV"
    with pytest.raises(wellbench.BenchError):
        cli.run(parser, failing, ["--build", str(tmp_path)])
    assert cli.run(parser, failing, ["--build", str(tmp_path / "x"), "--jobs", "0"], (wellbench.BenchError,)) == 2
