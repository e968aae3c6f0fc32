import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from luatap import (bench_model, cli, compare, crossings, decoderbench, kit, model, predict, rank, size,
                    spec as specification, wellbench)
from luatap.characterise import SwitchPoint, spec_conditions
from luatap.ngspice import Corner
from luatap.units import eng
from conftest import SHUNT, UNIT, WIPER
from test_cli import FAKE_PYTHON, make_size, one_line, spec_file, write_report

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "dpp_50k.toml"
SPEC = specification.load(DEFAULT)
BENCHES = [crossings, decoderbench, wellbench, compare, bench_model]


def switch_points(switch, corners, workdir, jobs=1, netlist=None, cell="dpp_switch"):
    """Flat switch curves that scale as 1/W, a little higher for an extracted netlist."""
    ron = (43.0 if netlist is not None else 40.0) * 20.0 / switch.wn
    return [SwitchPoint(c.name, c.temp, c.vdd, ron, c.vdd / 2, 1.84e-11, 3e-12, [0.0, c.vdd / 2, c.vdd],
                        [0.8 * ron, ron, 0.9 * ron]) for c in corners]


def extracted_cell(switch, build, jobs=1, cell="dpp_switch"):
    path = Path(build) / "extracted" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* extracted\n")
    return path.read_text()


@pytest.fixture
def no_kit(monkeypatch):
    """`luatap size` and `luatap predict` without ngspice, Magic or signoff."""
    monkeypatch.setattr(size, "characterise_switch", switch_points)
    monkeypatch.setattr(predict, "characterise_switch", switch_points)
    monkeypatch.setattr(size, "extract_switch", extracted_cell)
    monkeypatch.setattr(predict, "check_extracted", lambda *args: None)
    monkeypatch.setattr(predict, "check_extracted_size", lambda *args: None)


def tree(folder):
    """Each file under folder by its path, with its digest."""
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in Path(folder).rglob("*") if path.is_file()}


def fast_ranking(monkeypatch):
    monkeypatch.setattr(rank, "read_areas", lambda *args: None)
    monkeypatch.setattr(predict, "switch_curves", lambda *args, **kwargs: [])
    monkeypatch.setattr(rank, "rank", lambda *args, **kwargs: [])
    monkeypatch.setattr(rank, "choose", lambda rows: None)
    monkeypatch.setattr(rank, "table", lambda rows: "table")
    monkeypatch.setattr(rank, "reason", lambda *args: "reason")
    monkeypatch.setattr(rank, "rst", lambda *args: "ranking\n")


def fake_make_python(folder):
    fake = Path(folder) / "python"
    fake.write_text(FAKE_PYTHON.format(python=sys.executable))
    fake.chmod(0o755)
    return fake


# reports of another specification

@pytest.mark.parametrize("module, report", [(wellbench, "wells/report.md"), (decoderbench, "decoder/report.md")])
def test_a_bench_that_refuses_the_report_keeps_its_earlier_report(tmp_path, capsys, module, report):
    """A refused run leaves every earlier output in place, so a bench that refuses the size report of
    another specification keeps the report that its last run wrote."""
    other = spec_file(tmp_path, "other.toml", ("rhl_nominal_ohm = 50e3", "rhl_nominal_ohm = 55e3"))
    write_report(tmp_path)
    earlier = tmp_path / report
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier run\n")
    assert module.main([str(other), "--build", str(tmp_path)]) == 2
    assert f"size {shlex.quote(str(other))}'" in one_line(capsys.readouterr().err)
    assert earlier.is_file() and earlier.read_text() == "earlier run\n"


def test_the_named_command_runs_as_given_for_paths_with_spaces(tmp_path, capsys):
    """A refusal names the command to run, so a build and a specification whose paths hold spaces are quoted
    and the named command splits into exactly its words."""
    folder = tmp_path / "my specs"
    folder.mkdir()
    other = spec_file(folder, "other block.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.45"))
    build = tmp_path / "my build"
    write_report(build)
    assert cli.main(["--build", str(build), "netlist", str(other)]) == 2
    line = one_line(capsys.readouterr().err)
    command = re.search(r"run '(.*)'$", line).group(1)
    assert shlex.split(command) == ["luatap", "--build", str(build), "size", str(other)]


@pytest.mark.parametrize("areas", ["missing", "other size"])
def test_rank_names_the_layout_command_of_its_own_build_and_specification(tmp_path, capsys, areas):
    """A refusal of the drawn areas names the command to run, which must lay out this build from this
    specification, not the default build."""
    build = tmp_path / "elsewhere"
    write_report(build)
    if areas == "other size":
        path = build / "layout" / "areas.json"
        path.parent.mkdir(parents=True)
        drawn = {cell: {"area_um2": 100.0, "drawn": size_.as_dict()}
                 for cell, size_ in (("dpp_switch", SHUNT), ("dpp_shunt", WIPER), ("dpp_unit", UNIT))}
        path.write_text(json.dumps({"specification": size.specification_entry(SPEC), **drawn}))
    assert cli.main(["--build", str(build), "rank", str(DEFAULT)]) == 2
    line = one_line(capsys.readouterr().err)
    assert f"luatap --build {build} layout {DEFAULT}" in line


def test_ranking_doc_takes_the_default_specification_by_any_spelling():
    """make ranking-doc writes doc/ranking.rst from the default specification, so the same file given as
    ./specs/dpp_50k.toml or by its absolute path is not refused."""
    for spelling, taken in (("./specs/dpp_50k.toml", True), (str(DEFAULT), True), ("tests/cases/size/dpp_30k.toml", False)):
        done = subprocess.run(["make", "-n", "ranking-doc", f"SPEC={spelling}"], cwd=ROOT, capture_output=True,
                              text=True, env={**os.environ, "MAKEFLAGS": ""})
        assert ("from specs/dpp_50k.toml only" in done.stdout) != taken, (spelling, done.stdout)


def test_held_a_refused_size_run_changes_nothing_outside_its_layout_passes(monkeypatch, tmp_path, no_kit, capsys):
    """Held: a size run that the model refuses after its layout passes keeps the report and every cell of the
    build, and draws its passes under BUILD/size/passes only."""
    build = tmp_path / "build"
    write_report(build)
    for folder in ("netlist", "extracted", "mag", "gds", "layout"):
        (build / folder).mkdir(parents=True)
        (build / folder / "dpp_switch.txt").write_text(f"earlier {folder}\n")
    before = tree(build)

    def high(switch, corners, workdir, jobs=1, netlist=None, cell="dpp_switch"):
        points = switch_points(switch, corners, workdir, jobs, netlist, cell)
        factor = 3.0 if cell == "dpp_switch" else 1.0
        return [SwitchPoint(**{**p.__dict__, "ron_max": factor * p.ron_max, "ron": [factor * r for r in p.ron]})
                for p in points]

    monkeypatch.setattr(predict, "characterise_switch", high)
    assert cli.main(["--build", str(build), "size", "--jobs", "1"]) == 2
    assert "targets.rw_ohm" in capsys.readouterr().err.splitlines()[-1]
    after = tree(build)
    assert {name: digest for name, digest in after.items() if not name.startswith("size/passes/")} == before
    assert any(name.startswith("size/passes/extracted/") for name in after)


@pytest.mark.parametrize("damage", ["a list", "a number as digest", "a list at the top"])
def test_held_a_report_that_names_no_specification_is_refused(tmp_path, capsys, damage):
    """Held: a report whose specification entry is a list, whose digest is not a string, or which is no table
    is refused with one line that names the size command."""
    path = write_report(tmp_path)
    data = json.loads(path.read_text())
    if damage == "a list":
        data["specification"] = [data["specification"]["source"], data["specification"]["digest"]]
    elif damage == "a number as digest":
        data["specification"]["digest"] = 49
    else:
        data = [data]
    path.write_text(json.dumps(data))
    for command in ("netlist", "layout", "predict", "rank"):
        assert cli.main(["--build", str(tmp_path), command]) == 2
        line = one_line(capsys.readouterr().err)
        assert "names no specification" in line and f"run 'luatap --build {tmp_path} size specs/dpp_50k.toml'" in line
    assert cli.main(["--build", str(tmp_path), "digest"]) == 0
    assert capsys.readouterr().out.splitlines()[1] == "report none"


def test_held_rank_refuses_the_areas_of_another_specification(tmp_path):
    """Held: areas.json carries the digest of its specification, and the ranking refuses one of another
    specification, naming the layout command."""
    other = specification.load(spec_file(tmp_path, "other.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.45")))
    path = tmp_path / "layout" / "areas.json"
    path.parent.mkdir()
    data = json.loads((ROOT / "tests" / "cases" / "rank" / "areas_good.json").read_text())
    data["specification"] = size.specification_entry(other)
    path.write_text(json.dumps(data))
    with pytest.raises(rank.RankError, match=f"run 'luatap --build {tmp_path} layout {DEFAULT}'"):
        rank.read_areas(path, SPEC, WIPER, SHUNT, UNIT)


def test_held_layout_writes_the_digest_into_its_areas(monkeypatch, tmp_path):
    """Held: BUILD/layout/areas.json names the specification that it was drawn from."""
    from luatap import layout
    from luatap.layout import magic

    monkeypatch.setattr(magic, "gds_bbox", lambda cell, gds, workdir: (0.0, 0.0, 10.0, 20.0))
    cells = {"dpp_switch": WIPER, "dpp_shunt": SHUNT, "dpp_unit": UNIT}
    path = layout.write_areas(tmp_path / "layout" / "areas.json", SPEC, {cell: {"gds": "x"} for cell in cells},
                              cells, tmp_path / "magic")
    assert json.loads(path.read_text())["specification"] == {"source": str(DEFAULT),
                                                              "digest": specification.digest(SPEC)}


def test_held_the_prediction_file_opens_with_its_specification(tmp_path):
    """Held: the prediction CSV's first line names the source and the digest of its specification."""
    path = predict.write_csv(tmp_path / "predict" / "dpp_b44.csv", SPEC, [])
    assert path.read_text().splitlines()[0] == f"# specification {DEFAULT}, digest {specification.digest(SPEC)}"


def test_held_the_digest_follows_the_fields_and_not_their_spelling(monkeypatch, tmp_path):
    """Held: the digest is over the parsed fields, so the path's spelling, short device names and another
    kit path leave it as it is."""
    short = tmp_path / "short.toml"
    short.write_text(DEFAULT.read_text().replace("sky130_fd_pr__", ""))
    assert specification.digest(specification.load(short)) == specification.digest(SPEC)
    assert specification.digest(specification.load("./specs/../specs/dpp_50k.toml")) == specification.digest(SPEC)
    (tmp_path / "kit" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    moved = specification.load(DEFAULT)
    assert moved.kit.path != SPEC.kit.path and specification.digest(moved) == specification.digest(SPEC)


def test_held_a_specification_at_a_unicode_path_is_named_as_given(tmp_path, capsys):
    """Held: a specification whose path holds letters outside ASCII is read and named in a refusal."""
    other = spec_file(tmp_path, "größe_Ω.toml", ("dnl_lsb = 0.5", "dnl_lsb = 0.45"))
    write_report(tmp_path)
    assert cli.main(["--build", str(tmp_path), "netlist", str(other)]) == 2
    assert f"size {shlex.quote(str(other))}'" in one_line(capsys.readouterr().err)


# make's stamps

def test_held_make_runs_nothing_again_for_a_comment_or_another_spelling(tmp_path):
    """Held: the stamps follow the digest, so a comment added to the specification or the same file by another
    spelling runs no step again, and a changed luatap source runs the size step again."""
    fake = fake_make_python(tmp_path)
    build = tmp_path / "build"
    runs = tmp_path / "runs"
    first = spec_file(tmp_path, "first.toml")
    assert make_size(fake, build, first) == 0 and len(runs.read_text().splitlines()) == 1
    first.write_text("# a comment only\n" + first.read_text())
    assert make_size(fake, build, first) == 0 and len(runs.read_text().splitlines()) == 1
    assert make_size(fake, build, f"{tmp_path}/./first.toml") == 0 and len(runs.read_text().splitlines()) == 1
    done = subprocess.run(["make", "-s", "size", f"PYTHON={fake}", f"BUILD={build}", f"SPEC={first}",
                           "-W", "luatap/size.py"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and len(runs.read_text().splitlines()) == 2


def test_held_make_predict_follows_make_extract():
    """Held: make predict depends on make extract, and make extract on the layout."""
    done = subprocess.run(["make", "-n", "-p", "predict", "PYTHON=true", "BUILD=/nonexistent/build"], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "MAKEFLAGS": ""})
    rules = dict(line.split(":", 1) for line in done.stdout.splitlines()
                 if re.match(r"^(predict|extract): ", line))
    assert rules["predict"].split() == ["extract"] and rules["extract"].split() == ["layout"]


# bad command-line values

@pytest.mark.parametrize("build", ["dangling", "empty"])
def test_a_build_that_cannot_be_a_folder_is_refused(monkeypatch, tmp_path, capsys, build):
    """Every bad command-line value stops with status 2 and one line, so --build that names a dangling link
    or nothing at all is refused before any step runs."""
    ran = []
    monkeypatch.setattr(cli, "command_size", lambda args: ran.append(args.build) or 0)
    value = ""
    if build == "dangling":
        link = tmp_path / "build"
        link.symlink_to(tmp_path / "nowhere" / "build")
        value = str(link)
    assert cli.main(["--build", value, "size"]) == 2
    assert "--build" in one_line(capsys.readouterr().err)
    assert ran == []


def test_held_a_build_in_a_place_that_cannot_be_written_is_refused(monkeypatch, capsys):
    """Held: --build below a folder that even root cannot write into stops with status 2 and one line."""
    ran = []
    monkeypatch.setattr(cli, "command_size", lambda args: ran.append(args.build) or 0)
    assert cli.main(["--build", "/proc/1/luatap", "size"]) == 2
    assert "cannot be written" in one_line(capsys.readouterr().err)
    assert ran == []


@pytest.mark.parametrize("out", ["a folder", "below a file", "empty"])
def test_rank_refuses_an_out_that_cannot_be_written(monkeypatch, tmp_path, capsys, out):
    """Every bad command-line value stops with status 2 and one line, never a traceback, so --out that names
    a folder, a path below a file or nothing at all is refused."""
    fast_ranking(monkeypatch)
    write_report(tmp_path)
    (tmp_path / "folder").mkdir()
    (tmp_path / "file").write_text("")
    value = {"a folder": str(tmp_path / "folder"), "below a file": str(tmp_path / "file" / "ranking.rst"),
             "empty": ""}[out]
    assert cli.main(["--build", str(tmp_path), "rank", "--out", value]) == 2
    assert "--out" in one_line(capsys.readouterr().err)


def test_held_rank_out_makes_its_missing_folder(monkeypatch, tmp_path, capsys):
    """Held: --out into a folder that does not exist yet makes the folder and writes the ranking there."""
    fast_ranking(monkeypatch)
    write_report(tmp_path)
    out = tmp_path / "new" / "deeper" / "ranking.rst"
    assert cli.main(["--build", str(tmp_path), "rank", "--out", str(out)]) == 0
    assert out.read_text() == "ranking\n"


@pytest.mark.parametrize("field, value", [("n_fingers", "2"), ("n_width", None)])
def test_a_report_with_a_size_of_the_wrong_kind_stops_with_one_line(tmp_path, capsys, field, value):
    """A bad size report stops with status 2 and one line that names the size command, never a traceback,
    also where a size field holds text or null in place of a number."""
    path = write_report(tmp_path)
    data = json.loads(path.read_text())
    data["switch"]["size"][field] = value
    path.write_text(json.dumps(data))
    assert cli.main(["--build", str(tmp_path), "netlist"]) == 2
    assert "size specs/dpp_50k.toml'" in one_line(capsys.readouterr().err)


@pytest.mark.parametrize("module", BENCHES)
def test_held_every_bench_module_refuses_a_bad_job_count_and_build(module, tmp_path, capsys):
    """Held: every bench module takes cli.bench_parser and cli.run, so it refuses --jobs under 1 and a --build
    that is a file with status 2 and one line."""
    taken = tmp_path / "file"
    taken.write_text("")
    assert module.main(["--jobs", "0"]) == 2
    assert "--jobs" in one_line(capsys.readouterr().err)
    assert module.main(["--build", str(taken)]) == 2
    assert "is a file" in one_line(capsys.readouterr().err)


# device names

@pytest.mark.parametrize("key, wrong", [("nfet", "pfet_g5v0d10v5"), ("pfet", "nfet_g5v0d10v5"),
                                        ("nfet", "nokit__nfet_g5v0d10v5"), ("pfet", "sky130_fd_pr__pfet")])
def test_held_a_switch_device_is_refused_with_the_short_names(tmp_path, key, wrong):
    """Held: a switch device of another kind or with another prefix is refused naming its field and listing
    the short names."""
    short = kit.short_name(getattr(SPEC.switch, key))
    path = spec_file(tmp_path, "bad.toml", (f'{key} = "sky130_fd_pr__{short}"', f'{key} = "{wrong}"'))
    with pytest.raises(specification.SpecError, match=f"switch.{key}: .*expected one of {short} "):
        specification.load(path)


def test_the_size_output_names_the_switch_devices_in_full(capsys):
    """Device fields are printed by the kit's full name, so the size output names the switch's nfet and pfet
    as well as the unit's resistor."""
    from test_size import sizing_of

    allowance, unit = size.size_unit(SPEC)
    wiper, shunt = sizing_of(WIPER), sizing_of(SHUNT, 2e-9, "dpp_shunt", allowance.shunt_ron_ohm, 10.3)
    cli.print_sizing(allowance, wiper, shunt, unit, 1.23e-7, 464)
    printed = capsys.readouterr().out
    assert "sky130_fd_pr__res_high_po" in printed
    assert "sky130_fd_pr__nfet_g5v0d10v5" in printed and "sky130_fd_pr__pfet_g5v0d10v5" in printed


# progress and printed figures

def test_held_size_reports_every_step_and_figure_in_one_format(tmp_path, no_kit, capsys):
    """Held: luatap size prints a progress line for the unit, the reference switch, each switch and shunt pass,
    each layout pass with its R_on, and the model, and no figure in exponent format."""
    assert cli.main(["--build", str(tmp_path), "size", "--jobs", "1"]) == 0
    captured = capsys.readouterr()
    progress = captured.err.splitlines()
    for start in ("size: unit ", "size: reference switch ", "size: switch pass 1, ", "size: switch layout pass 1, ",
                  "size: shunt pass 1, ", "size: shunt layout pass 1, ", "size: the model on extracted curves, "):
        assert any(line.startswith(start) for line in progress), start
    assert any("extracted R_on" in line and "shunt layout pass" in line for line in progress)
    assert not re.search(r"\d[eE][-+]?\d", captured.out + captured.err)
    assert "leakage 18.4 pA" in captured.out


def test_the_unit_line_gives_its_width_and_length_with_their_unit(capsys):
    """Printed figures carry their unit, so the unit's width and length print in um like the switch's."""
    from test_size import sizing_of

    allowance, unit = size.size_unit(SPEC)
    cli.print_sizing(allowance, sizing_of(WIPER), sizing_of(SHUNT, cell="dpp_shunt"), unit, 1.23e-7, 464)
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("unit:"))
    assert f"{unit.size.width:g} um" in line and f"{unit.size.length:g} um" in line


def test_engineering_notation_reaches_attoamperes():
    """Printed figures use engineering notation, so a leakage under a femtoampere prints as aA."""
    assert eng(4.2e-16, "A") == "420 aA"


def test_the_prediction_table_gives_the_unit_of_its_lsb_figures(tmp_path, no_kit, capsys):
    """Printed figures carry their unit, so the INL, DNL, ZSE and FSE of luatap predict name LSB as the R_W and
    R_HL columns name Ohm."""
    write_report(tmp_path)
    assert cli.main(["--build", str(tmp_path), "predict", "--curves", "schematic", "--jobs", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    table = lines[1:2 + len(spec_conditions(SPEC))]
    assert "LSB" in table[0] or all("LSB" in line for line in table[1:])


def test_held_predict_prints_its_figures_in_one_format(tmp_path, no_kit, capsys):
    """Held: the worst figures of luatap predict print in engineering notation with their unit."""
    write_report(tmp_path)
    assert cli.main(["--build", str(tmp_path), "predict", "--curves", "schematic", "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"predicted rhl_min_ohm: \d+(\.\d+)? kOhm at ", printed)
    assert re.search(r"predicted inl_lsb: \d\.\d+ LSB at ", printed)
    assert not re.search(r"\d[eE][-+]?\d", printed)


def test_the_crossing_table_prints_the_leakage_in_engineering_notation(tmp_path, monkeypatch, capsys):
    """Printed figures use engineering notation with the unit, also in the crossing table of the switch."""
    write_report(tmp_path)
    monkeypatch.setattr(crossings, "characterise_switch",
                        lambda switch, corners, workdir, jobs: switch_points(switch, corners, workdir, jobs))
    assert crossings.main(["--build", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "18.4 pA" in printed and not re.search(r"\d[eE][-+]?\d", printed)


def test_the_decoder_current_refusal_prints_in_engineering_notation():
    """Printed figures use engineering notation with the unit, also in the decoder bench's refusal."""
    corner = Corner("ff", "ff", 5.5, 85.0)
    with pytest.raises(decoderbench.BenchError) as caught:
        decoderbench.check_static([decoderbench.StaticResult(corner, 0.0, 2.5e-5)], 5e-7, 5.5, 85.0)
    assert "25 uA" in str(caught.value) and "500 nA" in str(caught.value)


# the ranking

def test_held_rank_writes_under_the_build(monkeypatch, tmp_path, capsys):
    """Held: luatap rank writes BUILD/rank/NAME.rst unless --out names another file."""
    fast_ranking(monkeypatch)
    write_report(tmp_path)
    assert cli.main(["--build", str(tmp_path), "rank"]) == 0
    assert (tmp_path / "rank" / "dpp_b44.rst").read_text() == "ranking\n"
    assert f"wrote {tmp_path / 'rank' / 'dpp_b44.rst'}" in capsys.readouterr().out


def test_held_ranking_doc_says_that_it_writes_the_committed_ranking():
    """Held: make ranking-doc says that it writes doc/ranking.rst before it does so."""
    done = subprocess.run(["make", "-n", "ranking-doc", "PYTHON=true", "BUILD=/nonexistent/build"], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "MAKEFLAGS": ""})
    lines = done.stdout.splitlines()
    said = next(k for k, line in enumerate(lines) if "writing doc/ranking.rst" in line)
    written = next(k for k, line in enumerate(lines) if "--out doc/ranking.rst" in line)
    assert said < written


def test_held_the_ranking_names_the_split_as_the_choice_and_never_as_signed_off(areas, budget):
    """Held: the ranking file carries the digest in its header and names the specification's split as its
    choice, never as signed off."""
    curves = [(corner, model.Curve((0.0, 5.5), (40.0, 40.0), WIPER.wn)) for corner in spec_conditions(SPEC)]
    rows = rank.rank(SPEC, WIPER, SHUNT, UNIT, *budget, curves, areas, samples=5, fine_bits=[4])
    own = next(row for row in rows if row.name == "b44")
    text = rank.rst(SPEC, "specs/dpp_50k.toml", rows, own)
    assert f"from the specification of digest {specification.digest(SPEC)}" in text.splitlines()[0]
    assert "The specification's split, b44, remains the choice." in text
    assert "signed off" not in text.lower() and "sign-off" not in text.lower()
