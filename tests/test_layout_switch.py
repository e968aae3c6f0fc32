import numpy as np
import pytest
from laygo2.object.physical import Instance, Pin, Rect

from luatap.cells import SWITCH_PORTS, SwitchSize
from luatap.layout import switch, tech

OTHER = SwitchSize(n_fingers=2, p_fingers=2, tie_width=2.0)
SIZES = {
    "default": SwitchSize(),
    "other": OTHER,
    "quarter": SwitchSize(n_fingers=1, p_fingers=1),
    "long": SwitchSize(length=1.0),
    "ratio_one": SwitchSize(n_fingers=4, p_width=24.0, p_fingers=4),
    "narrow_p": SwitchSize(n_fingers=3, p_width=22.5, p_fingers=8),
    "single": SwitchSize(n_fingers=1, p_width=24.0, p_fingers=1),
    "split_p": SwitchSize(n_fingers=1, p_width=60.0, p_fingers=2),
}
CASES = list(SIZES)


def box_of(shape):
    (x0, y0), (x1, y1) = np.sort(np.asarray(shape.bbox), axis=0)
    return int(x0), int(y0), int(x1), int(y1)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(a, b):
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return float(np.hypot(dx, dy))


def build_design(size, tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    devices = switch.draw_devices(size, folder / "mag", folder / "magic")
    dsn, outline, _, _ = switch.design(size, devices)
    return dsn, outline, devices


@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    built = {}

    def get(case):
        if case not in built:
            built[case] = build_design(SIZES[case], tmp_path_factory)
        return built[case]

    return get


@pytest.fixture(scope="module")
def default(designs):
    return designs("default")


def objects(dsn):
    return [obj for _, obj in dsn.items()]


def shapes(dsn, layer):
    return [box_of(o) for o in objects(dsn) if isinstance(o, Rect) and o.layer[0] == layer]


def net_shapes(dsn, layer, net):
    return [box_of(o) for o in objects(dsn) if isinstance(o, Rect) and o.layer[0] == layer and o.netname == net]


def instances(dsn):
    return {o.name: o for o in objects(dsn) if isinstance(o, Instance)}


def device_boxes(dsn, devices, layer):
    """Boxes of one layer of every device cell, where the design placed it."""
    found = {}
    for name, inst in instances(dsn).items():
        cell, _ = devices[name]
        x, y = (int(v) for v in inst.xy)
        found[name] = [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in cell.rects.get(layer, [])]
    return found


def switched_nwell(dsn, devices):
    """Every n-well shape joined to the p pass device's own well."""
    own = device_boxes(dsn, devices, "nwell")["XMP"]
    drawn = [b for b in shapes(dsn, "nwell") if any(overlaps(b, o) for o in own)]
    return own + drawn


@pytest.mark.parametrize("case", CASES)
def test_ground_tie_stays_out_of_the_deep_nwell(case, designs):
    dsn, _, devices = designs(case)
    (dnwell,) = shapes(dsn, "dnwell")
    tie = box_of(instances(dsn)["XGN"])
    assert not overlaps(tie, dnwell)
    ring = device_boxes(dsn, devices, "mvpsubdiff")["XGN"]
    for well in shapes(dsn, "nwell") + switched_nwell(dsn, devices):
        for part in ring:
            assert gap(part, well) >= switch.PTAP_TO_NWELL


@pytest.mark.parametrize("case", CASES)
def test_vcc_tie_stays_out_of_the_switched_nwell(case, designs):
    dsn, _, devices = designs(case)
    (dnwell,) = shapes(dsn, "dnwell")
    diffusion = device_boxes(dsn, devices, "mvpdiff")["XGP"]
    for well in switched_nwell(dsn, devices):
        assert gap(well, dnwell) >= switch.DNWELL_TO_NWELL
        for part in diffusion:
            assert not overlaps(part, well)
    # its own well is the deep n-well's VCC ring
    vcc_wells = [b for b in shapes(dsn, "nwell") if overlaps(b, dnwell)]
    assert all(any(inside(part, well) for well in vcc_wells) for part in diffusion)


@pytest.mark.parametrize("case", CASES)
def test_on_ties_share_the_pass_devices_wells(case, designs):
    dsn, _, devices = designs(case)
    (dnwell,) = shapes(dsn, "dnwell")
    (pwell,) = shapes(dsn, "pwell")
    nwells = shapes(dsn, "nwell")
    diffusion = device_boxes(dsn, devices, "mvndiff")
    for tie in ("XTN", "XTPN"):
        assert diffusion[tie]
        for part in diffusion[tie]:
            assert inside(part, dnwell) and inside(part, pwell), tie
            assert all(gap(part, well) >= 340 for well in nwells), tie
    switched = switched_nwell(dsn, devices)
    diffusion = device_boxes(dsn, devices, "mvpdiff")
    for tie in ("XTP", "XTNP"):
        assert diffusion[tie]
        for part in diffusion[tie]:
            assert any(inside(part, well) for well in switched), tie


@pytest.mark.parametrize("case", CASES)
def test_gate_count_follows_the_fingers(case, designs):
    dsn, _, devices = designs(case)
    size = SIZES[case]
    gates_n = sum(len(boxes) for boxes in device_boxes(dsn, devices, "mvnmos").values())
    gates_p = sum(len(boxes) for boxes in device_boxes(dsn, devices, "mvpmos").values())
    # the pass fingers, a dummy at each end and three ties
    assert gates_n == size.n_fingers + 2 + 3
    assert gates_p == size.p_fingers + 2 + 3


def test_generators_follow_the_size():
    size = SwitchSize(nfet="nokit_nfet", pfet="nokit_pfet")
    for inst, (_, generator, kind, _) in switch.device_params(size).items():
        assert generator == {"n": "nokit_nfet", "p": "nokit_pfet"}[kind], inst
        assert kind == inst[-1].lower(), inst


def test_shunt_is_written_under_its_own_name(default, tmp_path):
    _, _, devices = default
    dsn = switch.design(SwitchSize(), devices, "dpp_shunt")[0]
    tcl = switch.emit_tcl(dsn, tmp_path, "dpp_shunt")
    assert "flatten dpp_shunt\nload dpp_shunt\n" in tcl
    assert "dpp_switch" not in tcl
    with pytest.raises(ValueError, match="dpp_unit"):
        switch.build(SwitchSize(), tmp_path, "dpp_unit")


def test_every_port_is_labelled_on_metal(default):
    dsn, outline, _ = default
    pins = {o.netname: o for o in objects(dsn) if isinstance(o, Pin)}
    assert set(pins) == set(SWITCH_PORTS)
    for name, pin in pins.items():
        assert pin.layer[0].startswith("metal"), name
        assert inside(box_of(pin), outline), name
    assert pins["A"].layer[0] == pins["B"].layer[0] == "metal3"


def test_cell_starts_at_the_origin(default):
    dsn, outline, _ = default
    assert outline[:2] == (0, 0)
    for inst in instances(dsn).values():
        assert inside(box_of(inst), outline)


def pass_contacts(dsn, devices):
    """Source and drain contacts of both pass devices, each with its net.

    Counted from the outer contact of the left dummy, the pass fingers' contacts are A on odd places and B on even
    ones, and each dummy's outer contact takes the net of the contact that it shares with a pass finger.
    """
    found = []
    for inst, layer in (("XMN", "mvndiffc"), ("XMP", "mvpdiffc")):
        contacts = sorted(device_boxes(dsn, devices, layer)[inst])
        nets = ["A" if k % 2 == 1 else "B" for k in range(len(contacts))]
        nets[0], nets[-1] = nets[1], nets[-2]
        found += list(zip(contacts, nets))
    return found


def placed_pass(dsn, devices):
    """The pass devices where the design placed them."""
    placed = {name: switch.Placed(name, devices[name][0], devices[name][1]) for name in ("XMN", "XMP")}
    for name, inst in instances(dsn).items():
        if name in placed:
            placed[name].move_to(*(int(v) for v in inst.xy))
    return placed


@pytest.mark.parametrize("case", CASES)
def test_dummy_gates_reach_their_ring_on_li_alone(case, designs, tmp_path):
    dsn, _, devices = designs(case)
    placed = placed_pass(dsn, devices)
    for name, net in (("XMN", "BN"), ("XMP", "BP")):
        device = placed[name]
        pads = device.gate_pads()
        assert len(pads) == len(device.strips) - 1
        ring = device.ring_top()
        bars = net_shapes(dsn, "metal1", {"XMN": "ON", "XMP": "ONB"}[name])
        for pad in (pads[0], pads[-1]):
            assert any(b[1] <= pad[1] and b[3] >= ring[3] and b[0] <= pad[0] + 1 and pad[2] - 1 <= b[2]
                       for b in net_shapes(dsn, tech.LAYERS["li"], net)), (name, pad)
        for pad in pads[1:-1]:
            assert any(inside(pad, bar) for bar in bars), (name, pad)
    tcl = switch.emit_tcl(dsn, tmp_path, "dpp_switch", switch.dummy_pads(placed))
    assert tcl.count("erase mcon") == 4


@pytest.mark.parametrize("case", CASES)
def test_every_finger_is_strapped_over_its_length(case, designs):
    dsn, _, devices = designs(case)
    for contact, net in pass_contacts(dsn, devices):
        for layer in ("via1", "metal2"):
            assert any(inside(contact, box) for box in net_shapes(dsn, layer, net)), (layer, contact)


@pytest.mark.parametrize("case", CASES)
def test_metal3_straps_take_every_finger_of_their_net(case, designs):
    dsn, _, devices = designs(case)
    contacts = pass_contacts(dsn, devices)
    for net in ("A", "B"):
        straps = [b for b in net_shapes(dsn, "metal3", net) if b[2] - b[0] > b[3] - b[1]]
        vias = net_shapes(dsn, "via2", net)
        for contact, owner in contacts:
            taken = 0
            for strap in straps:
                crossing = (contact[0], strap[1], contact[2], strap[3])
                hit = [v for v in vias if overlaps(v, crossing)]
                within = contact[1] <= strap[1] and strap[3] <= contact[3]
                assert bool(hit) == (owner == net and within), (net, strap, contact)
                taken += bool(hit)
            if owner == net:
                assert taken >= switch.STRAPS_PER_NET, (net, contact)


@pytest.mark.parametrize("spans", [((0, 24000), (-48000, 24000)), ((-48000, 24000), (0, 24000))])
def test_straps_go_on_over_the_taller_device_in_both_orders(spans):
    rows = switch.strap_rows(spans, 30000)
    inside = [row for row in rows if row[1] >= 0]
    assert [net for net, _, _ in inside] == ["B", "A"] * switch.STRAPS_PER_NET
    assert rows[0][1] >= -48000 and rows[-1][2] <= 24000
    assert all(a[0] != b[0] for a, b in zip(rows, rows[1:]))
    pitch = rows[1][1] - rows[0][1]
    assert all(b[1] - a[1] == pitch for a, b in zip(rows, rows[1:]))
    assert len(rows) == (72000 + switch.STRAP_SPACE) // pitch


def test_straps_stay_under_the_gate_wires():
    rows = switch.strap_rows(((0, 24000), (0, 24000)), 20000)
    assert len(rows) == 2 * switch.STRAPS_PER_NET
    assert rows[0][1] == 0 and rows[-1][2] <= 20000


@pytest.mark.parametrize("case", CASES)
def test_a_and_b_metal3_keep_apart(case, designs):
    dsn, _, _ = designs(case)
    for a in net_shapes(dsn, "metal3", "A"):
        for b in net_shapes(dsn, "metal3", "B"):
            assert gap(a, b) >= switch.STRAP_SPACE


# layers above li and the layers each one joins, with mcon counted as metal1
JOINS = {
    "viali": {"viali", "metal1", "via1"},
    "metal1": {"viali", "metal1", "via1"},
    "via1": {"viali", "metal1", "via1", "metal2"},
    "metal2": {"via1", "metal2", "via2"},
    "via2": {"metal2", "via2", "metal3"},
    "metal3": {"via2", "metal3"},
}


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def reached(dsn, devices, net, start=None):
    """(layer, box, owner) of every shape joined to the net's pin, or to start (layer, box); the owner is a net
    or a device."""
    nodes = [(o.layer[0], box_of(o), o.netname) for o in objects(dsn)
             if isinstance(o, Rect) and o.layer[0] in JOINS]
    for layer in ("viali", "metal1"):
        nodes += [(layer, b, inst) for inst, boxes in device_boxes(dsn, devices, layer).items() for b in boxes]
    if start is None:
        (pin,) = [o for o in objects(dsn) if isinstance(o, Pin) and o.netname == net]
        start = (pin.layer[0], box_of(pin))
    queue = [k for k, (layer, b, _) in enumerate(nodes) if layer == start[0] and overlaps(b, start[1])]
    seen = set(queue)
    while queue:
        layer, b, _ = nodes[queue.pop()]
        for k, (other, c, _) in enumerate(nodes):
            if k not in seen and other in JOINS[layer] and touches(b, c):
                seen.add(k)
                queue.append(k)
    return [nodes[k] for k in seen]


def metal1_of(found):
    return [b for layer, b, _ in found if layer in ("viali", "metal1")]


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("net, insts", [("ON", ("XMN", "XTN", "XTPN")), ("ONB", ("XMP", "XTP", "XTNP"))])
def test_on_nets_reach_every_gate_and_nothing_else(case, net, insts, designs):
    dsn, _, devices = designs(case)
    found = reached(dsn, devices, net)
    metal1 = metal1_of(found)
    gates = device_boxes(dsn, devices, "polycont")
    # the outermost gate pads of a pass device are its dummies', whose li to metal1 contacts the cell's Tcl erases
    dummies = {}
    for inst in insts:
        pads = pads_of(gates[inst])
        if inst in ("XMN", "XMP"):
            dummies[inst] = [pads[0], pads[-1]]
            pads = pads[1:-1]
        assert pads
        for gate in pads:
            assert any(overlaps(gate, b) for b in metal1), (inst, gate)
    assert {owner for _, _, owner in found if owner not in devices} == {net}
    # of the generators' contacts only the gates' own
    for layer, b, owner in found:
        if layer == "viali" and owner in devices:
            assert any(inside(b, gate) for gate in gates[owner]), (owner, b)
            if any(overlaps(b, pad) for pad in dummies.get(owner, [])):
                assert any(inside(b, around) for around, _ in switch.dummy_pads(placed_pass(dsn, devices))), (owner, b)


def pads_of(boxes):
    """Poly contact tiles joined into one pad for each finger, from the left."""
    pads = []
    for box in sorted(boxes):
        if pads and box[0] <= pads[-1][2]:
            pads[-1] = (pads[-1][0], min(pads[-1][1], box[1]), max(pads[-1][2], box[2]), max(pads[-1][3], box[3]))
        else:
            pads.append(box)
    return pads


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("net", ["A", "B"])
def test_fishbone_reaches_every_finger_of_its_net(case, net, designs):
    dsn, _, devices = designs(case)
    found = reached(dsn, devices, net)
    metal1 = metal1_of(found)
    targets = [contact for contact, owner in pass_contacts(dsn, devices) if owner == net]
    if net == "A":
        for tie, layer, side in (("XTN", "mvndiffc", max), ("XTP", "mvpdiffc", max), ("XTPN", "mvndiffc", min),
                                 ("XTNP", "mvpdiffc", max)):
            targets.append(side(device_boxes(dsn, devices, layer)[tie]))
    for contact in targets:
        assert any(overlaps(contact, b) for b in metal1), contact
    assert {owner for _, _, owner in found if owner not in devices} == {net}


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("net, tie, layer, side, device, ring", [
    ("BN", "XTNP", "mvpdiffc", min, "XMN", "mvpsubdiffcont"),
    ("BP", "XTPN", "mvndiffc", max, "XMP", "mvnsubdiffcont"),
])
def test_second_on_ties_reach_the_other_well(case, net, tie, layer, side, device, ring, designs):
    dsn, _, devices = designs(case)
    contact = side(device_boxes(dsn, devices, layer)[tie])
    found = reached(dsn, devices, net, ("viali", contact))
    metal1 = metal1_of(found)
    assert any(overlaps(part, b) for part in device_boxes(dsn, devices, ring)[device] for b in metal1)
    assert {owner for _, _, owner in found if owner not in devices} == {net}
