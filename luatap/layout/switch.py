from pathlib import Path

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..cells import PORTS, SWITCH_PORTS, SwitchSize
from . import magic, tech

CELL = "dpp_switch"
LIBNAME = "luatap"

# n-well ring (nwell.5a, nwell.7)
NWELL_INSIDE = 1030
NWELL_OUTSIDE = 400
DNWELL_TO_NWELL = 4500
# bulk ring to deep n-well, 0.76 um to VCC tap (diff/tap.20)
DNWELL_MARGIN = 1300
# VCC tap overhang past the deep n-well
VCC_TAP_OUT = 50
MV_NTAP_TO_PTAP = 760
PTAP_TO_NWELL = 130
NDIFF_TO_NWELL = 350
NWELL_OVER_PDIFF = 335
# tie poly contact to ring diffusion (licon.14, 0.19 um)
GATE_TO_RING = 240
# stacked tie gate pad to the poly below (poly.2)
POLY_SPACE = 210
VIA_INSET = 100
# via1's metal2 pad, half across
STRAP_HALF = 160
# source and drain fishbone
FINGER_STRAP = 320
STRAPS_PER_NET = 3
STRAP_SPACE = 500
STRAP_END = 100
# on tie jog height
JOG_CLEAR = 200
PIN_LENGTH = 600
# tie jumpers, li and metal1
JUMPER = 300
JUMPER_OUT = 470
LI_WIDTH = 170
M1_HALF = 115
# VCC off tie right of centre, nearer the switched n-well
OFF_TIE_SHIFT = 1000
# dummy fingers per pass device
DUMMIES = 2


def fmt(value):
    return f"{value:.2f}".replace(".", "p")


def union(boxes):
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no shapes")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Placed:
    """A device cell and where its bbox's lower-left corner sits in the switch."""

    def __init__(self, name, device, kind):
        self.name = name
        self.device = device
        self.kind = kind  # "n" or "p"
        self.x = 0
        self.y = 0

    def rects(self, layer):
        return [(x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)
                for x0, y0, x1, y1 in self.device.rects.get(layer, [])]

    def box(self, layer):
        return union(self.rects(layer))

    @property
    def diff(self):
        return self.box("mvndiff" if self.kind == "n" else "mvpdiff")

    @property
    def strips(self):
        return sorted(self.rects("mvndiffc" if self.kind == "n" else "mvpdiffc"))

    @property
    def gate(self):
        return self.box("polycont")

    @property
    def ring(self):
        return self.box("mvpsubdiff" if self.kind == "n" else "mvnsubdiff")

    @property
    def ring_contacts(self):
        return self.rects("mvpsubdiffcont" if self.kind == "n" else "mvnsubdiffcont")

    def ring_top(self):
        return max(self.ring_contacts, key=lambda b: b[3])

    def ring_side(self, side):
        """The ring's contact column on the left or right, which the generator covers with metal1."""
        tall = [b for b in self.ring_contacts if b[3] - b[1] > b[2] - b[0]]
        return min(tall) if side == "left" else max(tall)

    def nets(self):
        """A or B of every source and drain contact of a pass device, from the left.

        The outermost fingers are dummies, each of whose contacts takes the net of the contact that it
        shares with the outer pass finger.
        """
        count = len(self.strips)
        inner = ["A" if k % 2 == 0 else "B" for k in range(count - 2)]
        return [inner[0]] + inner + [inner[-1]]

    def gate_pads(self):
        """Poly contact pads of every finger, from the left, each the union of its tiles."""
        pads = []
        for box in sorted(self.rects("polycont")):
            if pads and box[0] <= pads[-1][2]:
                pads[-1] = union([pads[-1], box])
            else:
                pads.append(box)
        return pads

    def centre_x(self):
        x0, _, x1, _ = self.diff
        return (x0 + x1) // 2

    def move_to(self, x, y):
        if x % tech.MFG_GRID or y % tech.MFG_GRID:
            raise ValueError(f"{self.name} placed off grid at {x}, {y}")
        self.x, self.y = x, y


def device_params(size):
    """(name, generator, kind, params) of every device cell of the switch."""
    # Dummy end fingers, because Magic's resistance extraction puts about 88 Ohm (n) and 190 Ohm (p) between
    # the outermost contact of a finger 20 um or wider and its terminal, but not between two gates.
    pass_n = {"w": size.n_width, "l": size.length, "nf": size.n_fingers + DUMMIES}
    pass_p = {"w": size.p_width, "l": size.length, "nf": size.p_fingers + DUMMIES}
    tie = {"w": size.tie_width, "l": size.tie_length, "nf": 1}
    tag_n = f"w{fmt(size.n_width)}_l{fmt(size.length)}_nf{size.n_fingers}d"
    tag_p = f"w{fmt(size.p_width)}_l{fmt(size.length)}_nf{size.p_fingers}d"
    tag_t = f"w{fmt(size.tie_width)}_l{fmt(size.tie_length)}"
    # only the pass devices and the ground tie keep a guard ring, as their bulk tap
    return {
        "XMN": (f"{LIBNAME}_sw_mn_{tag_n}", size.nfet, "n", dict(pass_n, guard=1, topc=1, botc=0, viagr=100)),
        "XMP": (f"{LIBNAME}_sw_mp_{tag_p}", size.pfet, "p", dict(pass_p, guard=1, topc=1, botc=0, viagl=100)),
        "XTN": (f"{LIBNAME}_sw_tn_{tag_t}", size.nfet, "n", dict(tie, guard=0, topc=0, botc=1)),
        "XTP": (f"{LIBNAME}_sw_tp_{tag_t}", size.pfet, "p", dict(tie, guard=0, topc=0, botc=1)),
        "XTNP": (f"{LIBNAME}_sw_tp_{tag_t}", size.pfet, "p", dict(tie, guard=0, topc=0, botc=1)),
        "XTPN": (f"{LIBNAME}_sw_tn_{tag_t}", size.nfet, "n", dict(tie, guard=0, topc=0, botc=1)),
        "XGN": (f"{LIBNAME}_sw_gn_{tag_t}", size.nfet, "n", dict(tie, guard=1, topc=0, botc=1, viagr=100)),
        "XGP": (f"{LIBNAME}_sw_gp_{tag_t}", size.pfet, "p", dict(tie, guard=0, topc=1, botc=0)),
    }


def draw_devices(size, libdir, workdir):
    devices, cells = {}, {}
    for inst, (name, generator, kind, params) in device_params(size).items():
        if name not in cells:
            cells[name] = magic.draw_device(name, generator, params, libdir, [], workdir=Path(workdir) / name)
        devices[inst] = (cells[name], kind)
    return devices


def floorplan(devices, origin=(0, 0)):
    """Place the device cells, the n pass device's bbox at origin; returns them and the well boxes, in nm."""
    placed = {inst: Placed(inst, cell, kind) for inst, (cell, kind) in devices.items()}
    mn, mp, tn, tp, gn, gp = (placed[k] for k in ("XMN", "XMP", "XTN", "XTP", "XGN", "XGP"))
    tnp, tpn = placed["XTNP"], placed["XTPN"]
    wells = {}

    # isolated p-well
    mn.move_to(*origin)
    ring = mn.ring
    tn.move_to(tech.snap(mn.centre_x() - tn.centre_x() + tn.x), ring[3] + GATE_TO_RING - tn.gate[1])
    tpn.move_to(tn.x, tn.box("poly")[3] + POLY_SPACE - tpn.box("poly")[1])
    well_floor = tpn.diff[3] + NDIFF_TO_NWELL
    gp.move_to(tech.snap(mn.centre_x() + OFF_TIE_SHIFT - gp.centre_x()),
               well_floor + NWELL_OVER_PDIFF - gp.diff[1])
    left, bottom, right = ring[0] - DNWELL_MARGIN, ring[1] - DNWELL_MARGIN, ring[2] + DNWELL_MARGIN
    top = gp.gate[3] + GATE_TO_RING + tech.TAP_WIDTH - VCC_TAP_OUT
    wells["dnwell"] = (left, bottom, right, top)
    wells["pwell"] = (left + NWELL_INSIDE, bottom + NWELL_INSIDE, right - NWELL_INSIDE, well_floor)
    wells["vcc_nwell"] = [
        (left - NWELL_OUTSIDE, bottom - NWELL_OUTSIDE, left + NWELL_INSIDE, top + NWELL_OUTSIDE),
        (right - NWELL_INSIDE, bottom - NWELL_OUTSIDE, right + NWELL_OUTSIDE, top + NWELL_OUTSIDE),
        (left - NWELL_OUTSIDE, bottom - NWELL_OUTSIDE, right + NWELL_OUTSIDE, bottom + NWELL_INSIDE),
        (left - NWELL_OUTSIDE, well_floor, right + NWELL_OUTSIDE, top + NWELL_OUTSIDE),
    ]
    wells["vcc_tap"] = (left - VCC_TAP_OUT, bottom - VCC_TAP_OUT, right + VCC_TAP_OUT, top + VCC_TAP_OUT)

    # switched n-well, strip tops level with the n device's so that both gate bars stay above the metal3
    # straps at any finger width
    nwell = mp.box("nwell")
    mp.move_to(right + DNWELL_TO_NWELL - nwell[0], tech.snap(mn.strips[0][3] - mp.strips[0][3]))
    ring_p = mp.ring
    tp.move_to(tech.snap(mp.centre_x() - tp.centre_x() + tp.x), ring_p[3] + GATE_TO_RING - tp.gate[1])
    tnp.move_to(tp.x, tp.box("poly")[3] + POLY_SPACE - tnp.box("poly")[1])
    nwell = mp.box("nwell")
    wells["bp_nwell"] = (nwell[0], ring_p[3], nwell[2], tnp.diff[3] + NWELL_OVER_PDIFF)

    # substrate ground tie between the wells
    lo = max(wells["vcc_tap"][2] + MV_NTAP_TO_PTAP, right + NWELL_OUTSIDE + PTAP_TO_NWELL)
    hi = min(ring_p[0] - MV_NTAP_TO_PTAP, nwell[0] - PTAP_TO_NWELL)
    ring_g = gn.ring
    width = ring_g[2] - ring_g[0]
    if hi - lo < width:
        raise ValueError(f"ground tie ring {width} nm wide does not fit in {hi - lo} nm of substrate")
    gn.move_to(tech.snap((lo + hi - width) // 2 - ring_g[0]), ring[1] - ring_g[1])
    return placed, wells


def box_rect(layer_name, box, netname=None):
    return tech.rect(layer_name, *box, netname=netname)


def via_stack(x, y, names, netname=None):
    """Pads and cuts of the named vias, centred on (x, y)."""
    shapes = []
    for name in names:
        via = tech.VIAS[name]
        for metal, (w, h) in ((via.bottom, via.bottom_pad), (via.top, via.top_pad)):
            shapes.append(tech.rect(metal, x - w // 2, y - h // 2, x + w // 2, y + h // 2, netname))
        s = via.size // 2
        shapes.append(tech.rect(via.name, x - s, y - s, x + s, y + s, netname))
    return shapes


def strip_via(contact, y0, y1, netname=None):
    """via1 along a source or drain contact, with metal1 widened under it (via.5a)."""
    x = (contact[0] + contact[2]) // 2
    s = tech.VIAS["via1"].size // 2
    return [
        tech.rect("metal1", x - s, y0 - 60, x + s, y1 + 60, netname),
        tech.rect("via1", x - s, y0, x + s, y1, netname),
    ]


def centre(box):
    return (box[0] + box[2]) // 2


def finger_strap(contact, netname):
    """metal1 widened for via1 (via.5a), via1 and metal2 along a source or drain contact's whole length."""
    x = centre(contact)
    s = tech.VIAS["via1"].size // 2
    half = FINGER_STRAP // 2
    y0, y1 = contact[1], contact[3]
    return [
        tech.rect("metal1", x - s, y0 - 30, x + s, y1 + 30, netname),
        tech.rect("via1", x - s, y0, x + s, y1, netname),
        tech.rect("metal2", x - half, y0 - 30, x + half, y1 + 30, netname),
    ]


def tie_strap(tie, device, top):
    """metal2 from an on tie's source to the nearest A finger strap of its pass device.

    The tie's source need not sit over an A finger, so the strap jogs above the finger straps' top.
    Returns the shapes and the strap's left and right edges.
    """
    c = tie.strips[-1]
    sx = centre(c)
    a_fingers = [strip for strip, net in zip(device.strips, device.nets()) if net == "A"]
    finger = min(a_fingers, key=lambda s: (abs(centre(s) - sx), -centre(s)))
    ax = centre(finger)
    half = FINGER_STRAP // 2
    y0 = top + JOG_CLEAR
    y1 = y0 + 2 * STRAP_HALF
    shapes = strip_via(c, c[1] + VIA_INSET, c[3] - VIA_INSET, "A")
    # from the finger's own top, lower when the other device is taller
    shapes += [
        tech.rect("metal2", sx - STRAP_HALF, y0, sx + STRAP_HALF, c[3] - VIA_INSET, "A"),
        tech.rect("metal2", min(sx, ax) - STRAP_HALF, y0, max(sx, ax) + STRAP_HALF, y1, "A"),
        tech.rect("metal2", ax - half, finger[3] - VIA_INSET, ax + half, y1, "A"),
    ]
    return shapes, (min(sx - STRAP_HALF, ax - half), max(sx + STRAP_HALF, ax + half))


def stacked_ties(mn, mp, tn, tp, tnp, tpn):
    """A and well wiring of the second device of each on tie, which stands above the first one.

    XTPN takes A on its left contact, joined by metal2 to XTN's source, and BP on its right contact, by metal1
    to the riser on XMP's ring. XTNP takes A on its right contact, over XTP's source, and BN on its left one,
    by metal2 across the BP metal1 to the top of XMN's ring.
    """
    half = STRAP_HALF
    shapes = []

    # XTPN
    source, a, bp = tn.strips[-1], tpn.strips[0], tpn.strips[-1]
    bridge = source[3] - VIA_INSET
    shapes += strip_via(a, a[1] + VIA_INSET, a[3] - VIA_INSET, "A")
    shapes += [
        tech.rect("metal2", centre(a) - half, bridge - 2 * half, centre(source) + half, bridge, "A"),
        tech.rect("metal2", centre(a) - half, bridge - 2 * half, centre(a) + half, a[3] - VIA_INSET, "A"),
    ]
    column = mp.ring_side("left")
    shapes.append(tech.rect("metal1", bp[0] - 30, bp[3] - 240, column[2] + 30, bp[3] + 60, "BP"))

    # XTNP
    source, a, bn = tp.strips[-1], tnp.strips[-1], tnp.strips[0]
    shapes += strip_via(a, a[1] + VIA_INSET, a[3] - VIA_INSET, "A")
    shapes.append(tech.rect("metal2", centre(a) - half, source[3] - VIA_INSET, centre(a) + half, a[3] - VIA_INSET,
                            "A"))
    shapes += strip_via(bn, bn[1] + VIA_INSET, bn[3] - VIA_INSET, "BN")
    column = mn.ring_side("right")
    x, y = centre(column), column[3] - 300
    middle = tech.snap((bn[1] + bn[3]) // 2)
    shapes += via_stack(x, y, ("via1",), "BN")
    shapes += [
        tech.rect("metal2", x - half, middle - half, centre(bn) + half, middle + half, "BN"),
        tech.rect("metal2", x - half, y, x + half, middle + half, "BN"),
    ]
    return shapes


def strap_rows(spans, ceiling):
    """(net, bottom, top) of every metal3 strap, from the bottom, over the contact spans of both pass devices.

    The shorter device gets STRAPS_PER_NET straps of each net, and straps at the same pitch go on over the
    taller one as far as they fit, so that every finger of either device is taken along its length.
    """
    (short0, short1), (long0, long1) = sorted(((low, min(high, ceiling)) for low, high in spans),
                                              key=lambda span: span[1] - span[0])
    pitch = (short1 - short0 + STRAP_SPACE) // (2 * STRAPS_PER_NET) // tech.MFG_GRID * tech.MFG_GRID
    height = pitch - STRAP_SPACE
    first = -(max(short0 - long0, 0) // pitch)
    last = max((long1 - short0 - height) // pitch, 2 * STRAPS_PER_NET - 1)
    return [("B" if k % 2 == 0 else "A", short0 + k * pitch, short0 + k * pitch + height)
            for k in range(first, last + 1)]


def gate_bar(device):
    """metal1 over the poly contact pads of the pass fingers (pads are the contact plus 0.06 by 0.03 um)."""
    x0, y0, x1, y1 = union(device.gate_pads()[1:-1])
    return (x0 - 60, y0 - 30, x1 + 60, y1 + 30)


def dummy_gates(device, net):
    """li from each dummy finger's poly contact up to the top side of its bulk ring."""
    ring = device.ring_top()
    shapes = []
    for pad in (device.gate_pads()[0], device.gate_pads()[-1]):
        x = centre(pad)
        half = max(LI_WIDTH, pad[2] - pad[0]) // 2
        shapes.append(tech.rect("li", x - half, pad[1], x + half, ring[3], net))
    return shapes


def tie_to_ring(tie, ring_li, netname, up=True):
    """li from the tie's left contact, out to the side and on to the ring's li."""
    c = tie.strips[0]
    x0 = c[0] - JUMPER_OUT
    if up:
        arm = (x0, c[3] - JUMPER, c[2], c[3])
        leg = (x0, ring_li[1], x0 + LI_WIDTH, c[3])
    else:
        arm = (x0, c[1], c[2], c[1] + JUMPER)
        leg = (x0, c[1], x0 + LI_WIDTH, ring_li[3])
    return [box_rect("li", arm, netname), box_rect("li", leg, netname)]


def outline(placed, wells):
    """The cell's box: the wells, and the switched n-well's device, which may stand taller."""
    left, bottom, right, top = wells["dnwell"]
    nwell = placed["XMP"].box("nwell")
    return (left - NWELL_OUTSIDE, min(bottom - NWELL_OUTSIDE, nwell[1]),
            max(nwell[2], wells["bp_nwell"][2]), max(top + NWELL_OUTSIDE, nwell[3], wells["bp_nwell"][3]))


def design(size, devices, cell=CELL):
    placed, wells = floorplan(devices)
    x0, y0, _, _ = outline(placed, wells)
    placed, wells = floorplan(devices, (-x0, -y0))
    mn, mp, tn, tp, gn, gp = (placed[k] for k in ("XMN", "XMP", "XTN", "XTP", "XGN", "XGP"))
    tnp, tpn = placed["XTNP"], placed["XTPN"]
    left, bottom, right, top = wells["dnwell"]
    x0, y0, x1, y1 = outline(placed, wells)
    shapes, pins = [], []

    # wells
    shapes.append(box_rect("dnwell", wells["dnwell"]))
    shapes.append(box_rect("pwell", wells["pwell"]))
    shapes += [box_rect("nwell", b) for b in wells["vcc_nwell"]]
    shapes.append(box_rect("nwell", wells["bp_nwell"]))

    # VCC tap ring, metal1 on the left only so wires can cross
    tx0, ty0, tx1, ty1 = wells["vcc_tap"]
    t = tech.TAP_WIDTH
    sides = [
        (tx0, ty0, tx0 + t, ty1, True),
        (tx1 - t, ty0, tx1, ty1, False),
        (tx0, ty0, tx1, ty0 + t, False),
        (tx0, ty1 - t, tx1, ty1, False),
    ]
    for sx0, sy0, sx1, sy1, metal in sides:
        for shape in tech.tap_strip(sx0, sy0, sx1, sy1, "mvntap", "VCC"):
            if metal or shape.layer[0] not in ("metal1", "viali"):
                shapes.append(shape)
    vcc_li_top = (tx0, ty1 - t + 120, tx1, ty1 - 120)

    # on ties
    contacts = [c for device in (mn, mp) for c in device.strips]
    finger_top = max(c[3] for c in contacts) + 30
    tie_span = {}
    for tie, device, net in ((tn, mn, "BN"), (tp, mp, "BP")):
        strap, tie_span[tie.name] = tie_strap(tie, device, finger_top)
        shapes += strap
        shapes += tie_to_ring(tie, device.ring_top(), net)
    shapes += stacked_ties(mn, mp, tn, tp, tnp, tpn)

    # gate bars
    gate_floor = y1
    for device, tie, upper, net in ((mn, tn, tpn, "ON"), (mp, tp, tnp, "ONB")):
        bar = gate_bar(device)
        gx = (tie.gate[0] + tie.gate[2]) // 2
        shapes.append(tech.rect("metal1", gx - M1_HALF, bar[1], gx + M1_HALF, upper.gate[3] + 30, net))
        # via stack clear of the ring's metal1 and the tie's A strap
        space = tech.METALS["metal2"].space + tech.VIAS["via2"].bottom_pad[0] // 2
        strap_left, strap_right = tie_span[tie.name]
        if device.kind == "n":
            vx = min(bar[0] + STRAP_HALF, strap_left - space)
        else:
            vx = max(bar[2] - STRAP_HALF, strap_right + space)
        vy = bar[1] + tech.VIAS["via1"].bottom_pad[1] // 2
        shapes += via_stack(vx, vy, ("via1", "via2"), net)
        # extend a one-finger bar from under the A strap to the stack
        pad = tech.VIAS["via1"].bottom_pad[0] // 2
        bar = (min(bar[0], vx - pad), bar[1], max(bar[2], vx + pad), bar[3])
        shapes.append(box_rect("metal1", bar, net))
        half = tech.WIDTH["metal3"] // 2
        wire_bottom = vy - tech.VIAS["via2"].top_pad[1] // 2
        gate_floor = min(gate_floor, wire_bottom)
        shapes.append(tech.rect("metal3", vx - half, wire_bottom, vx + half, y1, net))
        pins.append((net, "metal3", (vx - half, y1 - PIN_LENGTH, vx + half, y1)))

    shapes += dummy_gates(mn, "BN") + dummy_gates(mp, "BP")

    # source and drain fishbone
    net_of = {}
    for device in (mn, mp):
        for contact, net in zip(device.strips, device.nets()):
            net_of[contact] = net
            shapes += finger_strap(contact, net)
    half = FINGER_STRAP // 2
    a_end = max(centre(c) for c in contacts if net_of[c] == "A") + half + STRAP_END
    b_end = min(centre(c) for c in contacts if net_of[c] == "B") - half - STRAP_END
    spans = [(min(c[1] for c in device.strips), max(c[3] for c in device.strips)) for device in (mn, mp)]
    rows = strap_rows(spans, gate_floor - STRAP_SPACE)
    via = tech.VIAS["via2"].size // 2
    for net, low, high in rows:
        span = (x0, a_end) if net == "A" else (b_end, x1)
        shapes.append(tech.rect("metal3", span[0], low, span[1], high, net))
        for contact in contacts:
            if net_of[contact] == net and contact[1] <= low and high <= contact[3]:
                x = centre(contact)
                shapes.append(tech.rect("via2", x - via, low + VIA_INSET, x + via, high - VIA_INSET, net))

    # A and B spines
    floor_y, top_y = rows[0][1], rows[-1][2]
    a_spine = (x0, floor_y, b_end - STRAP_SPACE, top_y)
    b_spine = (a_end + STRAP_SPACE, floor_y, x1, top_y)
    shapes.append(box_rect("metal3", a_spine, "A"))
    shapes.append(box_rect("metal3", b_spine, "B"))
    middle = tech.snap((floor_y + top_y) // 2)
    pins.append(("A", "metal3", (a_spine[0], middle - PIN_LENGTH // 2, a_spine[2], middle + PIN_LENGTH // 2)))
    pins.append(("B", "metal3", (b_spine[0], middle - PIN_LENGTH // 2, b_spine[2], middle + PIN_LENGTH // 2)))

    # VCC off tie
    shapes += tie_to_ring(gp, vcc_li_top, "VCC", up=False)
    c = gp.strips[-1]
    column = mp.ring_side("left")
    shapes.append(tech.rect("metal1", c[0] - 30, c[1] - 60, column[2] + 30, c[1] + 240, "BP"))
    shapes.append(tech.rect("metal1", column[0] - 30, column[3] - 600, column[2] + 30, c[1] + 240, "BP"))
    gx = (gp.gate[0] + gp.gate[2]) // 2
    shapes.append(tech.rect("metal1", gx - M1_HALF, gp.gate[1] - 30, gx + M1_HALF, y1, "OFFB"))
    pins.append(("OFFB", "metal1", (gx - M1_HALF, y1 - PIN_LENGTH, gx + M1_HALF, y1)))

    # GND off tie
    c = gn.strips[0]
    column = mn.ring_side("right")
    shapes.append(tech.rect("metal1", column[0] - 30, c[3] - 240, c[2] + 30, c[3] + 60, "BN"))
    c = gn.strips[-1]
    ring_g = gn.ring_side("right")
    shapes.append(tech.rect("li", c[0], c[3] - JUMPER, ring_g[2], c[3], "GND"))
    gx = (gn.gate[0] + gn.gate[2]) // 2
    shapes.append(tech.rect("metal1", gx - M1_HALF, y0, gx + M1_HALF, gn.gate[3] + 30, "OFF"))
    pins.append(("OFF", "metal1", (gx - M1_HALF, y0, gx + M1_HALF, y0 + PIN_LENGTH)))
    # labels beside the rings' mcon, so that they land on metal1 alone
    column = max((b for b in gn.rects("metal1") if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[2])
    middle_g = (column[1] + column[3]) // 2
    pins.append(("GND", "metal1", (column[2], middle_g - 300, column[2] + 300, middle_g + 300)))
    inset = (tech.TAP_WIDTH - tech.VIAS["mcon"].size) // 2
    middle_v = (bottom + top) // 2
    pins.append(("VCC", "metal1", (tx0, middle_v - 300, tx0 + inset, middle_v + 300)))

    dsn = Design(name=f"{cell}_placed", libname=LIBNAME)
    grid = tech.grids()["placement"]
    for inst, device in placed.items():
        template = tech.native_template(device.device, LIBNAME)
        instance = template.generate(name=inst)
        pitch = tech.PLACEMENT_PITCH
        dsn.place(inst=instance, grid=grid, mn=[device.x // pitch, device.y // pitch])
    for shape in shapes:
        dsn.append(shape)
    for net, metal, box in pins:
        dsn.append(Pin(xy=tech.box(*box), layer=tech.layer(metal, "pin"), netname=net, name=net))
    return dsn, (x0, y0, x1, y1), placed, wells


def dummy_pads(placed):
    """A box around the poly contact pad of each dummy finger and the pad's metal1, in nm."""
    grow = 100
    return [((x0 - grow, y0 - grow, x1 + grow, y1 + grow), (x0 - 60, y0 - 30, x1 + 60, y1 + 30))
            for device in (placed["XMN"], placed["XMP"])
            for x0, y0, x1, y1 in (device.gate_pads()[0], device.gate_pads()[-1])]


def emit_tcl(dsn, workdir, cell=CELL, cut=()):
    """laygo2's cell, flattened into the switch.

    The switch's wells overlap the device cells' own, which Magic's hierarchical checks refuse, so the
    cell is written flat and its ports made again in the schematic's order. The mcon of each dummy gate
    pad in cut (a box around the contact, the pad's metal1) is erased and the metal1 repainted, so that
    the dummy gate stays on li under the gate bar's metal1.
    """
    ports = PORTS[cell]
    lines = [magic.laygo2_tcl(dsn, LIBNAME, ports, workdir, scale=tech.SCALE, techname=tech.TECH_NAME),
             f"flatten {cell}", f"load {cell}", "select top cell", "edit"]
    for around, metal in cut:
        lines += ["box " + " ".join(f"{value / tech.UM:g}um" for value in around), "erase mcon",
                  "box " + " ".join(f"{value / tech.UM:g}um" for value in metal), "paint metal1"]
    for index, port in enumerate(ports, start=1):
        lines += [f"findlabel {port}", f"port make {index}"]
    return "\n".join(lines) + "\n"


def build(size=None, outdir="build", cell=CELL):
    """Draw the switch of the given size under the cell name, dpp_switch or dpp_shunt."""
    if PORTS.get(cell) != SWITCH_PORTS:
        raise ValueError(f"{cell} is not a switch cell")
    size = size or SwitchSize()
    outdir = Path(outdir)
    libdir = outdir / "mag"
    workdir = (outdir / "magic" / cell).resolve()
    devices = draw_devices(size, libdir, workdir)
    dsn, bbox, placed, _ = design(size, devices, cell)
    tcl = emit_tcl(dsn, workdir, cell, dummy_pads(placed))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{cell}_laygo2.tcl").write_text(tcl)
    mag, gds = magic.write_cell(cell, tcl, outdir, libpaths=[libdir], workdir=workdir)
    width, height = (bbox[2] - bbox[0]) / tech.UM, (bbox[3] - bbox[1]) / tech.UM
    return {"mag": mag, "gds": gds, "size_um": (width, height), "area_um2": width * height}
