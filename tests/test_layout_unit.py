import stat
from dataclasses import replace

import pytest

from luatap.cells import UNIT_PORTS, UnitSize
from luatap.layout import magic, tech, unit


def on_grid(value):
    return value % tech.MFG_GRID == 0


@pytest.mark.parametrize("metal", sorted(tech.PITCH))
def test_tracks_meet_width_and_space(metal):
    rule = tech.METALS[metal]
    width, pitch = tech.WIDTH[metal], tech.PITCH[metal]
    assert width >= rule.width
    assert pitch >= width + rule.space
    assert on_grid(pitch) and on_grid(width // 2)
    for via, pad in tech.pads_for(metal):
        cross = tech.across(metal, pad)
        # pads on neighbouring tracks, and a pad beside a wire
        assert pitch >= cross + rule.space, (via.name, pad)
        assert pitch >= (cross + width) / 2 + rule.space, (via.name, pad)


@pytest.mark.parametrize("name", sorted(tech.VIAS))
def test_via_pads_cover_the_contact(name):
    via = tech.VIAS[name]
    for metal, pad in ((via.bottom, via.bottom_pad), (via.top, via.top_pad)):
        assert min(pad) >= via.size
        assert all(on_grid(side // 2) for side in pad)


def test_routing_grid_draws_on_the_manufacturing_grid():
    grids = tech.grids()
    r12 = grids["routing_12"]
    wire = r12.route(mn=[[1, 2], [7, 2]])
    assert wire.layer[0] == "metal2"
    assert 2 * wire.vextension == tech.WIDTH["metal2"]
    assert wire.hextension == tech.EXTENSION["metal2"]
    (x0, y0), (x1, y1) = wire.xy
    assert all(on_grid(v) for v in (x0 - wire.hextension, y0 - wire.vextension, x1 + wire.hextension,
                                    y1 + wire.vextension))
    via = r12.via(mn=[3, 4])
    assert set(via.native_elements) == {"bottom", "top", "cut"}
    assert via.native_elements["cut"].layer[0] == "via1"


def test_tap_strip_needs_its_width():
    with pytest.raises(ValueError):
        tech.tap_strip(0, 0, 1000, tech.TAP_WIDTH - 10)
    layers = [shape.layer[0] for shape in tech.tap_strip(0, 0, 2000, tech.TAP_WIDTH)]
    assert layers == ["psd", "locali", "psc", "metal1", "viali"]


def fake_device(size):
    # as the kit's generator draws a 5.73 um resistor: heads of metal1 at both ends
    height = 9730
    terminals = {
        "P": magic.Terminal("P", "metal1", (20, 7625, 5710, 9670)),
        "N": magic.Terminal("N", "metal1", (20, 60, 5710, 2105)),
    }
    return magic.DeviceCell(f"{unit.LIBNAME}_res_high_po_5p73_l5p57", None, (0, 0, 5730, height), terminals)


def test_emitted_tcl_labels_every_port(tmp_path):
    size = UnitSize()
    dsn, bbox = unit.design(size, fake_device(size))
    tcl = unit.emit_tcl(dsn, tmp_path)
    cell = tcl[tcl.index("# exporting"):]  # after laygo2's own procedures and their example
    pins = [line.split()[1:3] for line in cell.splitlines() if line.startswith("_laygo2_generate_pin")]
    assert sorted(pins) == [["GND", "metal1"], ["N", "metal2"], ["P", "metal2"]]
    for index, port in enumerate(UNIT_PORTS, start=1):
        assert f"port {port} index {index}" in tcl
    assert f"cellname rename {unit.LIBNAME}_{unit.CELL} {unit.CELL}" in tcl
    assert cell.count("_laygo2_generate_instance R") == size.parallel
    assert bbox[2] > 0 and bbox[3] > 0


def test_tcl_with_dropped_coordinates_is_refused():
    with pytest.raises(magic.MagicError):
        magic.check_tcl_numbers("_laygo2_generate_rect metal1 { { } { 1.0 2.0 } } ; # x\n")


@pytest.mark.parametrize("bad, match", [
    ({"device": "sky130_fd_pr__res_generic_po"}, "no resistor model"),
    ({"device": "sky130_fd_pr__res_xhigh_po", "width": 5.0}, "not a drawn width"),
    ({"device": "sky130_fd_pr__res_xhigh_po", "length": 0.49}, "minimum"),
])
def test_builder_refuses_what_the_kit_does_not_draw(tmp_path, monkeypatch, bad, match):
    # refused before Magic would start
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    with pytest.raises(ValueError, match=match):
        unit.build(replace(UnitSize(), **bad), tmp_path)


def test_missing_magic_fails_the_builder(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    with pytest.raises(magic.MagicError, match="not on PATH"):
        unit.build(UnitSize(), tmp_path)


def fake_magic(tmp_path, monkeypatch, script):
    path = tmp_path / "bin" / "magic"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    rc = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("MAGIC", str(path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_magic_run_that_writes_no_gds_fails(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(magic.MagicError, match="wrote no"):
        magic.write_cell("dpp_unit", "# nothing\n", tmp_path / "build")


def test_magic_exit_status_and_script_errors_fail(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(magic.MagicError, match="exit 1"):
        magic.run("# nothing\n", tmp_path / "work")


def test_magic_script_error_is_reported(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, f"echo '{magic.ERROR_MARK}: boom'\nexit 0\n")
    with pytest.raises(magic.MagicError, match="boom"):
        magic.run("# nothing\n", tmp_path / "work")


def test_real_magic_error_and_device(tmp_path):
    with pytest.raises(magic.MagicError):
        magic.run("error boom\n", tmp_path / "work")
    device = unit.draw_resistor(UnitSize(), tmp_path / "mag", tmp_path / "work")
    assert device.bbox[:2] == (0, 0) and device.width == 5730
    assert device.terminals["P"].box[1] > device.terminals["N"].box[3]


def test_generator_draws_xhigh_po_as_high_po_but_for_its_resistor_layer(tmp_path):
    cells = {}
    for device in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"):
        size = UnitSize(length=11.04, device=device)
        cells[device] = unit.draw_resistor(size, tmp_path / "mag", tmp_path / "work" / device)
    high, xhigh = cells.values()
    assert xhigh.name == f"{unit.LIBNAME}_res_xhigh_po_5p73_l11p04"
    assert xhigh.bbox == high.bbox
    assert {name: term.box for name, term in xhigh.terminals.items()} == \
        {name: term.box for name, term in high.terminals.items()}
    assert "xpolyres" in xhigh.rects and "ppolyres" not in xhigh.rects
    assert "ppolyres" in high.rects and "xpolyres" not in high.rects


def test_gds_bbox_of_a_written_unit_against_the_generator(tmp_path):
    built = unit.build(UnitSize(length=5.59), tmp_path)
    x0, y0, x1, y1 = magic.gds_bbox("dpp_unit", built["gds"], tmp_path / "bbox")
    g0, h0, g1, h1 = built["bbox_um"]
    # the GDS holds the tap's implant as well, a little beyond the generator's outline
    assert x0 <= g0 and y0 <= h0 and x1 >= g1 and y1 >= h1
    assert (x1 - x0) * (y1 - y0) == pytest.approx((g1 - g0) * (h1 - h0), rel=0.05)


def test_gds_bbox_of_a_missing_file_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="missing"):
        magic.gds_bbox("dpp_unit", tmp_path / "absent.gds", tmp_path)


@pytest.mark.parametrize("printed", ["", f"{magic.DUMP_MARK} bbox a b c d", f"{magic.DUMP_MARK} bbox 0 0 0 5",
                                     f"{magic.DUMP_MARK} bbox 1 2 3"])
def test_gds_bbox_refuses_what_it_cannot_read(tmp_path, monkeypatch, printed):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\0")
    monkeypatch.setattr(magic, "run", lambda *args, **kwargs: printed + "\n")
    with pytest.raises(magic.MagicError, match="no bbox"):
        magic.gds_bbox("dpp_unit", gds, tmp_path)
