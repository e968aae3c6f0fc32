import re
from collections import Counter
from dataclasses import replace

import numpy as np
import pytest
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from luatap import decoder as decoders
from luatap import netlist
from luatap.cells import SwitchSize
from luatap.layout import decoder as layout
from luatap.layout import magic, tech

WIPER = SwitchSize(n_width=74.92, n_fingers=1, p_width=74.92, p_fingers=3)
SHUNT = SwitchSize(n_width=97.88, n_fingers=5, p_width=97.88, p_fingers=15)
DECODER = decoders.default(WIPER, SHUNT)
# the latch-up reach of a tap contact (LU.2, LU.3)
LATCHUP = 15000


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decoder")
    cells = layout.draw_devices(DECODER, folder / "mag", folder / "magic")
    dsn, outline, placed, rows = layout.design(DECODER, cells)
    return dsn, outline, placed, rows


def objects(dsn):
    return [obj for _, obj in dsn.items()]


def edges(obj):
    (x0, y0), (x1, y1) = np.sort(np.asarray(obj.xy), axis=0)
    if isinstance(obj, Rect):
        x0, x1 = x0 - obj.hextension, x1 + obj.hextension
        y0, y1 = y0 - obj.vextension, y1 + obj.vextension
    return int(x0), int(y0), int(x1), int(y1)


def test_every_port_has_one_pin(drawn):
    dsn = drawn[0]
    pins = Counter(obj.netname for obj in objects(dsn) if isinstance(obj, Pin))
    assert set(pins) == set(DECODER.ports)
    assert set(pins.values()) == {1}


def test_one_instance_for_each_schematic_device(drawn):
    dsn = drawn[0]
    instances = {obj.name: obj for obj in objects(dsn) if isinstance(obj, Instance)
                 and not isinstance(obj, VirtualInstance)}
    schematic = [line for line in netlist.render_decoder(DECODER).splitlines() if line.startswith("X")]
    assert len(instances) == len(schematic) == len(DECODER.devices()) == 208
    for device in DECODER.devices():
        cell = instances[device.name].cellname
        assert f"_w{layout.fmt(device.width)}_l{layout.fmt(device.length)}" in cell
        assert cell.startswith(f"dec_{device.kind}")


def test_everything_is_on_the_manufacturing_grid(drawn):
    dsn = drawn[0]
    for obj in objects(dsn):
        if isinstance(obj, (Rect, Pin)):
            values = edges(obj)
        else:
            values = tuple(int(v) for v in np.asarray(obj.xy).ravel())
        assert all(value % tech.MFG_GRID == 0 for value in values), (obj.name, values)


def test_every_diffusion_is_within_latchup_reach_of_a_tap(drawn):
    dsn, _, placed, _ = drawn
    contacts = {kind: [edges(obj) for obj in objects(dsn) if isinstance(obj, Rect) and obj.layer[0] == layer]
                for kind, layer in (("n", "mvpsc"), ("p", "mvnsc"))}
    for name, device in placed.items():
        x0, y0, x1, y1 = device.diff
        for x, y in ((x0, y0), (x0, y1), (x1, y0), (x1, y1)):
            assert any(max(c[0] - x, x - c[2], c[1] - y, y - c[3]) <= LATCHUP for c in contacts[device.device.kind]), \
                (name, x, y)


def test_rows_share_no_signal_net(drawn):
    rows = drawn[3]
    nets = [{net for gate in row.gates for net in gate.inputs + (gate.output,)} for row in rows]
    assert len(rows) == 2 and not nets[0] & nets[1]
    # the shunt drivers' 20 um p devices reach too far from the VCC tap alone
    assert [kind for kind, _ in rows[1].columns] == ["p"] * len(rows[1].columns) and rows[1].columns


def test_written_cell_numbers_ports_in_schematic_order(tmp_path):
    built = layout.build(DECODER, tmp_path)
    text = built["mag"].read_text()
    found = re.findall(r"^flabel \S+ .* (\S+)\nport (\d+) ", text, flags=re.M)
    assert sorted((int(index), name) for name, index in found) == list(enumerate(DECODER.ports, start=1))
    width, height = built["size_um"]
    assert built["area_um2"] == pytest.approx(width * height)
    assert built["area_um2"] < 10000


def garbled(gate=None, **size):
    gates = DECODER.gates
    if gate:
        name, changes = gate
        gates = tuple(replace(g, **changes) if g.name == name else g for g in gates)
    return replace(DECODER, gates=gates, size=replace(DECODER.size, **size))


@pytest.mark.parametrize("bad, match", [
    (garbled(("PRE0_0", {"kind": "xor2"})), "no layout for a xor2"),
    (garbled(("WON3", {"inputs": ("pre0_3",)})), "no layout for a nor2 of 1 inputs"),
    (garbled(("LONB2", {"wn": 0.3})), "under the 0.42 um minimum"),
    (garbled(("LFB1", {"lp": 0.25})), "under the 0.5 um minimum"),
    (garbled(("WONB7", {"output": "VCC"})), "ties a rail"),
    (garbled(("WONB7", {"output": "wonb_7"})), "are on no gate"),
    (garbled(nfet="sky130_fd_pr__nfet_01v8"), "not thick-oxide devices"),
    (replace(DECODER, gates=()), "has no gates"),
])
def test_garbled_decoder_is_refused_before_magic_starts(tmp_path, monkeypatch, bad, match):
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    with pytest.raises(ValueError, match=match):
        layout.build(bad, tmp_path)


def test_missing_magic_fails_the_builder(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    with pytest.raises(magic.MagicError, match="not on PATH"):
        layout.build(DECODER, tmp_path)
