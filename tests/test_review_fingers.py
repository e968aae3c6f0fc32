import copy
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.physical import Rect

from luatap import cli, netlist, predict, size, spec
from luatap.cells import SHUNT_CELL, SWITCH_CELL, SwitchSize, UnitSize
from luatap.characterise import SwitchPoint

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "dpp_50k.toml"
WIPER = SwitchSize(n_width=74.92, n_fingers=1, p_width=74.92, p_fingers=3)
SHUNT = SwitchSize(n_width=97.88, n_fingers=5, p_width=97.88, p_fingers=15)
UNIT = UnitSize(width=5.73, length=5.59, parallel=2)
PORTS = "A B ON ONB OFF OFFB VCC GND"


def edited(**edits):
    data = copy.deepcopy(tomllib.loads(DEFAULT.read_text()))
    for dotted, value in edits.items():
        section, key = dotted.split("__")
        data[section][key] = value
    return spec.from_dict(data, source="case")


def switch_of(wn, loaded=None):
    return size.switch_for_width(wn, (loaded or spec.load(DEFAULT)).switch)


def refusal(loaded, wiper_wn, shunt_wn):
    with pytest.raises(spec.SpecError) as caught:
        size.check_string_instances(loaded, size.budget(loaded), switch_of(wiper_wn, loaded),
                                    switch_of(shunt_wn, loaded))
    return caught.value


def named(text):
    """The fields that a refusal lists after its colon, each given as 'field (...'."""
    return set(re.findall(r"(targets\.\w+|switch\.\w+|supply\.\w+) \(", text))


# switch sizes

def test_widest_finger_and_just_past_in_n_and_p():
    """Held: 100 um is one n finger of 100 um and three p fingers of 100 um; 100.00001 and 100.004 um take two
    n fingers, while a width within 1e-6 um of 100 um stays one; 33.33 um at ratio 3 is one 99.99 um p finger and
    33.333334 um two; no finger ever passes 100 um."""
    loaded = spec.load(DEFAULT)
    at = switch_of(100.0)
    assert (at.n_fingers, at.n_width, at.p_fingers, at.p_width) == (1, 100.0, 3, 100.0)
    assert switch_of(100.0000001).n_fingers == 1
    for past in (100.00001, 100.004):
        assert (switch_of(past).n_fingers, switch_of(past).n_width) == (2, 50.01)
    assert (switch_of(33.33).p_fingers, switch_of(33.33).p_width) == (1, 99.99)
    assert switch_of(33.333334).p_fingers == 2
    for wn in np.concatenate([np.linspace(0.5, 2000, 4001), 100 * np.arange(1, 21) + 1e-5,
                              100 * np.arange(1, 21) - 1e-7]):
        chosen = size.switch_for_width(float(wn), loaded.switch)
        assert chosen.n_width <= size.MAX_FINGER_WIDTH and chosen.p_width <= size.MAX_FINGER_WIDTH, wn
        assert chosen.wn >= wn - 1e-6, wn
        assert chosen.n_fingers == max(1, math.ceil(round(chosen.wn, 6) / size.MAX_FINGER_WIDTH - 1e-9)), wn
        wp = loaded.switch.wp_wn_ratio * chosen.wn
        assert chosen.p_fingers == max(1, math.ceil(wp / size.MAX_FINGER_WIDTH - 1e-9)), wn


@pytest.mark.parametrize("wn", [400.00000005, 900.0000001, 1900.0000002])
def test_a_width_a_hair_over_whole_fingers_takes_no_extra_finger(wn):
    """Finding: 900.0000001 um (and 400.00000005, 1900.0000002 um) is drawn as 10 n fingers of 90 um, 900 um in
    all, where 9 fingers of 100 um draw the same 900 um, because the finger count allows 1e-7 um over whole
    fingers while the snap of each finger allows 1e-8 um; one n finger (and its instance) more than needed."""
    chosen = switch_of(wn)
    assert chosen.n_fingers == max(1, math.ceil(round(chosen.wn, 6) / size.MAX_FINGER_WIDTH - 1e-9))


@pytest.mark.parametrize("wn", [0.5, 30.0, 100.0, 100.01, 200.0, 333.0, 900.01])
def test_instances_are_the_devices_of_the_schematic(wn):
    """Held: instances() equals the kit devices of the rendered cell, pass fingers, four dummies and six ties,
    and each dummy's source and drain sit on the net that the layout gives its outer contact."""
    from luatap.layout import switch as layout

    chosen = switch_of(wn)
    text = netlist.render(SWITCH_CELL, size=chosen)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == size.instances(chosen)
    params = layout.device_params(chosen)
    assert params["XMN"][3]["nf"] == chosen.n_fingers + 2 and params["XMP"][3]["nf"] == chosen.p_fingers + 2
    for kind, count in (("N", chosen.n_fingers), ("P", chosen.p_fingers)):
        outer = "A" if count % 2 == 0 else "B"
        (left,) = [d for d in devices if d[0] == f"XD{kind}0"]
        (right,) = [d for d in devices if d[0] == f"XD{kind}1"]
        assert left[1] == left[3] == "A" and right[1] == right[3] == outer
        assert left[2] == left[4] == right[2] == right[4] == f"B{kind}"


def test_growth_at_the_target_still_widens():
    """Held: grown() at a measured R_on equal to the target, or just over it, adds at least the 2 % margin."""
    loaded = spec.load(DEFAULT)
    for start in (switch_of(74.92), switch_of(100.0), switch_of(0.42), switch_of(900.0)):
        for measured in (70.0, 70.0000001):
            bigger = size.grown(start, measured, 70.0, loaded)
            assert bigger.wn >= start.wn * (1 + size.GROWTH_MARGIN) - 1e-9
            assert bigger.n_width <= size.MAX_FINGER_WIDTH


# refusals of the string's switches

@pytest.mark.parametrize("wiper, shunt", [(74.92, 900.01), (350.0, 450.0)])
def test_together_refusal_names_only_the_fields_that_bind(wiper, shunt):
    """Finding: where no limit alone asks for more than 600 instances (a 74.92 um wiper switch with a 900.01 um
    shunt, the shunt part larger; a 350 um wiper switch with a 450 um shunt, the wiper part larger), the
    refusal names targets.dnl_lsb and targets.inl_lsb, whose shunt limits (14.6 and 47 Ohm) are looser than
    the 11 Ohm end error budget and set no shunt width, so that relaxing either changes nothing."""
    error = refusal(spec.load(DEFAULT), wiper, shunt)
    text = str(error)
    assert "together" in text
    assert {"targets.zse_lsb", "targets.fse_lsb", "targets.wiper_ron_ohm"} <= named(text)
    assert "targets.dnl_lsb" not in named(text)
    assert "targets.inl_lsb" not in named(text)


@pytest.mark.parametrize("wiper, shunt", [(600.0, 450.0), (600.0, 1100.0)])
def test_equal_wiper_rows_are_both_named(wiper, shunt):
    """Finding: with targets.wiper_ron_ohm equal to targets.switch_ron_ohm (both 100 Ohm), both set the wiper
    budget, as zse_lsb and fse_lsb both set the end budget when equal, but a refusal in which the 600 um wiper
    switch binds names targets.wiper_ron_ohm alone, so that relaxing it as told leaves the block refused."""
    text = str(refusal(edited(targets__wiper_ron_ohm=100), wiper, shunt))
    assert "targets.wiper_ron_ohm" in named(text)
    assert "targets.switch_ron_ohm" in named(text)


@pytest.mark.parametrize("wiper, shunt, field, absent", [
    (74.92, 1100.0, "targets.zse_lsb", "targets.wiper_ron_ohm"),
    (600.0, 450.0, "targets.wiper_ron_ohm", "targets.zse_lsb"),
])
def test_alone_refusal_in_both_orders(wiper, shunt, field, absent):
    """Held: where one part alone asks for more than 600 instances, in both orders of which part is larger,
    the refusal is under that part's field and leaves the other part's field out."""
    error = refusal(spec.load(DEFAULT), wiper, shunt)
    assert error.field == field and "alone" in str(error)
    assert absent not in named(str(error))
    if field == "targets.zse_lsb":
        assert "targets.fse_lsb" in named(str(error))


def test_fse_alone_sets_the_end_budget():
    """Held: with FSE tighter than ZSE, the refusal names targets.fse_lsb and leaves out targets.zse_lsb."""
    text = str(refusal(edited(targets__fse_lsb=0.4), 74.92, 1100.0))
    assert "targets.fse_lsb" in named(text) and "targets.zse_lsb" not in named(text)


# stale extracted netlists

def extracted_text(cell, cell_size, pass_gate_on_dummies=False, length=None):
    """An extracted switch cell as Magic writes it: pass fingers, dummies and the six ties."""
    n, p = cell_size.nfet, cell_size.pfet
    length = cell_size.length if length is None else length
    tie = f"w={cell_size.tie_width:g} l={cell_size.tie_length:g}"
    dummy_n = "ON" if pass_gate_on_dummies else "BN"
    dummy_p = "ONB" if pass_gate_on_dummies else "BP"
    lines = [f"X{k} A ON B BN {n} w={cell_size.n_width:g} l={length:g}" for k in range(cell_size.n_fingers)]
    lines += [f"X{k + 100} A ONB B BP {p} w={cell_size.p_width:g} l={length:g}" for k in range(cell_size.p_fingers)]
    lines += [f"X{k + 200} A {dummy_n} A BN {n} w={cell_size.n_width:g} l={length:g}" for k in range(2)]
    lines += [f"X{k + 300} A {dummy_p} A BP {p} w={cell_size.p_width:g} l={length:g}" for k in range(2)]
    lines += [f"X400 BN ON A BN {n} {tie}", f"X401 BN ONB A BP {p} {tie}", f"X402 BP ONB A BP {p} {tie}",
              f"X403 BP ON A BN {n} {tie}", f"X404 BN OFF GND GND {n} {tie}", f"X405 BP OFFB VCC VCC {p} {tie}"]
    return f"* {cell}, extracted by Magic\n.subckt {cell} {PORTS}\n" + "\n".join(lines) + f"\n.ends {cell}\n"


def test_a_fresh_cell_of_its_own_size_is_taken():
    """Held: an extracted cell of the size's fingers with its dummies and ties passes the size check."""
    for cell, cell_size in ((SWITCH_CELL, WIPER), (SHUNT_CELL, SHUNT)):
        predict.check_extracted_size(extracted_text(cell, cell_size), cell, cell_size)


def test_a_fresh_cell_whose_ties_are_as_wide_as_its_fingers_is_taken():
    """Finding: a fresh extracted dpp_switch of two 1 um n fingers (the tie width), with its dummies and ties,
    is refused as holding 7 n fingers where its size asks for 4, because check_extracted_size counts the
    three n ties of the same width as fingers."""
    narrow = SwitchSize(n_width=1.0, n_fingers=2, p_width=3.0, p_fingers=2)
    predict.check_extracted_size(extracted_text(SWITCH_CELL, narrow), SWITCH_CELL, narrow)


def test_a_stale_cell_that_the_ties_make_up_is_refused():
    """Finding: a stale extracted dpp_switch of one 1 um n finger is taken for a size of four 1 um n fingers,
    because its three n ties of the tie width make up the count (1 + 2 + 3 = 4 + 2)."""
    wanted = SwitchSize(n_width=1.0, n_fingers=4, p_width=3.0, p_fingers=4)
    stale = SwitchSize(n_width=1.0, n_fingers=1, p_width=3.0, p_fingers=4)
    with pytest.raises(ValueError, match="run 'make extract' again"):
        predict.check_extracted_size(extracted_text(SWITCH_CELL, stale), SWITCH_CELL, wanted)


def test_a_stale_cell_of_another_length_is_refused():
    """Finding: an extracted dpp_switch whose fingers are 0.5 um long is taken for a size of 1 um fingers of
    the same widths and counts, because check_extracted_size never reads l=."""
    longer = SwitchSize(n_width=74.92, n_fingers=1, p_width=74.92, p_fingers=3, length=1.0)
    with pytest.raises(ValueError):
        predict.check_extracted_size(extracted_text(SWITCH_CELL, longer, length=0.5), SWITCH_CELL, longer)


def test_a_stale_cell_without_dummies_is_refused():
    """Finding: an extracted dpp_shunt of 7 n and 17 p pass fingers of 97.88 um without dummies (every gate
    on ON or ONB, as a layout from before the dummies) is taken for a size of 5 and 15 fingers, because
    check_extracted_size counts devices of the finger width and never looks at the dummies' gates."""
    with pytest.raises(ValueError):
        predict.check_extracted_size(extracted_text(SHUNT_CELL, SHUNT, pass_gate_on_dummies=True), SHUNT_CELL,
                                     SHUNT)


# the predict command

def fake_point(corner, ohm):
    return SwitchPoint(corner.name, corner.temp, corner.vdd, ohm, 1.0, 0.0, 0.0, [0.0, corner.vdd], [ohm, ohm])


@pytest.fixture
def recorded(monkeypatch, tmp_path):
    """The predict command on a build folder of the default sizes, with every switch run recorded."""
    runs = []

    def characterise_switch(switch, corners, workdir, jobs=4, netlist=None, cell=SWITCH_CELL):
        if netlist is None:
            runs.append(("schematic", cell))
            return [fake_point(corner, 40.0 * WIPER.wn / switch.wn) for corner in corners]
        runs.extend(("extracted", cell) for _ in corners)
        return [fake_point(corner, {SWITCH_CELL: 40.0, SHUNT_CELL: 40.0 * WIPER.wn / SHUNT.wn}[cell])
                for corner in corners]

    monkeypatch.setattr(predict, "characterise_switch", characterise_switch)
    monkeypatch.setattr(cli, "sized", lambda spec_path, build: (spec.load(DEFAULT), (WIPER, SHUNT, UNIT)))
    return runs, tmp_path


def write_extracted(build, cells=(SWITCH_CELL, SHUNT_CELL)):
    (build / "extracted").mkdir(exist_ok=True)
    for cell in cells:
        cell_size = {SWITCH_CELL: WIPER, SHUNT_CELL: SHUNT}[cell]
        (build / "extracted" / f"{cell}.spice").write_text(extracted_text(cell, cell_size))


@pytest.mark.parametrize("asked, written, used", [
    ("schematic", (SWITCH_CELL, SHUNT_CELL), "schematic"),
    ("extracted", (SWITCH_CELL, SHUNT_CELL), "extracted"),
    ("auto", (SWITCH_CELL, SHUNT_CELL), "extracted"),
    ("auto", (SWITCH_CELL,), "schematic"),
])
def test_predict_uses_the_source_asked(recorded, capsys, asked, written, used):
    """Held: luatap predict runs on the curves asked, or under auto on the extracted cells only where both are
    in the build, and prints that source."""
    runs, build = recorded
    write_extracted(build, written)
    assert cli.main(["--build", str(build), "predict", "--curves", asked]) == 0
    assert {kind for kind, _ in runs} == {used}
    if used == "extracted":
        assert {cell for _, cell in runs} == {SWITCH_CELL, SHUNT_CELL}
    assert f"switch curves: {used} (" in capsys.readouterr().out


@pytest.mark.parametrize("written", [(), (SWITCH_CELL,), (SHUNT_CELL,)])
def test_predict_refuses_extracted_curves_it_cannot_find(recorded, capsys, written):
    """Held: --curves extracted without both extracted netlists fails with status 2 and runs nothing."""
    runs, build = recorded
    write_extracted(build, written)
    assert cli.main(["--build", str(build), "predict", "--curves", "extracted"]) == 2
    assert runs == []
    assert "make extract" in capsys.readouterr().err


def test_predict_refuses_a_stale_extracted_cell_under_auto(recorded, capsys):
    """Held: under auto, an extracted dpp_shunt of another size is refused, not replaced by schematic curves."""
    runs, build = recorded
    write_extracted(build)
    stale = SwitchSize(n_width=97.88, n_fingers=4, p_width=97.88, p_fingers=15)
    (build / "extracted" / f"{SHUNT_CELL}.spice").write_text(extracted_text(SHUNT_CELL, stale))
    assert cli.main(["--build", str(build), "predict"]) == 2
    assert runs == [] and "make extract' again" in capsys.readouterr().err


# layout of the widest fingers

def objects(dsn):
    return [obj for _, obj in dsn.items()]


def box_of(shape):
    (x0, y0), (x1, y1) = np.sort(np.asarray(shape.bbox), axis=0)
    return int(x0), int(y0), int(x1), int(y1)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


@pytest.fixture(scope="module")
def widest(tmp_path_factory):
    """Designs at the widest n and p fingers, odd and even counts, with the kit generators."""
    from luatap.layout import switch as layout

    built = {}
    for name, wn in (("odd", 100.0), ("even", 200.0)):
        chosen = switch_of(wn)
        folder = tmp_path_factory.mktemp(name)
        devices = layout.draw_devices(chosen, folder / "mag", folder / "magic")
        dsn, _, placed, _ = layout.design(chosen, devices)
        built[name] = (chosen, dsn, placed)
    return built


@pytest.mark.parametrize("case", ["odd", "even"])
def test_widest_fingers_keep_dummy_nets_and_cuts_off_the_pass_pads(widest, case):
    """Held: at 100 um n and p fingers (1 n and 3 p, or 2 n and 6 p), each dummy's outer contact takes the net
    of the schematic's dummy, each cut around a dummy pad holds its own mcon alone and no pass pad, and the
    pad's metal1 meets no A or B metal1."""
    from luatap.layout import switch as layout

    chosen, dsn, placed = widest[case]
    rects = [o for o in objects(dsn) if isinstance(o, Rect)]
    text = netlist.render(SWITCH_CELL, size=chosen)
    for name, kind, count in (("XMN", "N", chosen.n_fingers), ("XMP", "P", chosen.p_fingers)):
        device = placed[name]
        nets = device.nets()
        assert len(nets) == count + 3
        outer = re.search(rf"^XD{kind}1 (\w+) ", text, re.M).group(1)
        assert nets[0] == nets[1] == "A" and nets[-1] == nets[-2] == outer
        for strip, net in zip(device.strips, nets):
            assert any(o.netname == net and o.layer[0] == "metal2" and overlaps(box_of(o), strip) for o in rects)
            assert not any(o.netname not in (net, None) and o.layer[0] == "metal2" and overlaps(box_of(o), strip)
                           for o in rects)
    ab_metal1 = [box_of(o) for o in rects if o.layer[0] == "metal1" and o.netname in ("A", "B")]
    pads = {name: placed[name].gate_pads() for name in ("XMN", "XMP")}
    for around, metal in layout.dummy_pads(placed):
        owner = "XMN" if any(overlaps(around, pad) for pad in pads["XMN"]) else "XMP"
        mcon = [b for b in placed[owner].rects("viali") if overlaps(around, b)]
        assert len(mcon) == 1
        assert not any(overlaps(around, pad) for pad in pads[owner][1:-1])
        assert not any(overlaps(metal, b) for b in ab_metal1)


# the extracted comparison

def string_result(count=256, vw_at=None):
    from luatap import stringbench

    codes = np.arange(count)
    lsb = 2.7 / 256
    vw = codes * lsb
    if vw_at is not None:
        vw[vw_at[0]] = vw_at[1]
    return stringbench.StringFigures(np.full(count, 2.7), np.zeros(count), vw, codes * lsb, np.full(count, 2.7 / 5e4),
                                     np.full(count, 5e4), np.full(count, 40.0), codes * 5e4 / 256,
                                     (256 - codes) * 5e4 / 256, seconds=1.0, times={"iterations": 4096})


@pytest.mark.parametrize("prediction", [string_result(vw_at=(17, float("nan"))), string_result(count=255)])
def test_extracted_check_refuses_a_prediction_with_a_nan_or_a_missing_code(prediction):
    """Held: a model prediction with NaN at one code, or without the last code, is refused before any outcome
    is judged, so the extracted check cannot pass on it."""
    from luatap import compare

    with pytest.raises(ValueError):
        compare.extracted_outcomes(prediction, string_result())
