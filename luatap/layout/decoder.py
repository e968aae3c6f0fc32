from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .. import kit
from ..cells import DECODER_CELL
from . import magic, tech

CELL = DECODER_CELL
LIBNAME = "luatap"
KINDS = {"inv": 1, "nand2": 2, "nor2": 2, "nor3": 3}
RAILS = ("VCC", "GND")

# channel lines as wide as via1's pad, so vias add nothing beside them
LINE = 260
LINE_SPACE = 140
# generator's gate contact metal1 past the contact
PAD_OVER = 60
PAD_METAL = (PAD_OVER, 30)
TRACK_WIDTH = 260
TRACK_PITCH = 460
TRACK_SPACE = 140
TRACK_END = tech.EXTENSION["metal2"]
# track centre to gate contact metal1, half a via pad plus spacing
CHANNEL_MARGIN = 300
# a line starts this far inside its contact strip
STRIP_INSET = 100
STRIP_METAL = (30, 60)
# diffusion to tap, diff/tap.15b (0.37 um) plus the poly end caps
TAP_SPACE = 400
NWELL_OVER_TAP = 330
# tap columns keep every device within REACH of a tap, under the 15 um latch-up limit (LU.2, LU.3)
REACH = 12000
COLUMN_SPACE = {"n": 400, "p": 300}
# tap islands along the rails
ISLAND = 700
TAP_PITCH = 20000
# GND strap margins
EDGE = 700
STRAP = (60, 460)
# routing grid period, beyond any coordinate of the cell
PERIOD = 10_000_000


def fmt(value):
    return f"{value:.2f}".replace(".", "p")


def up(value, grid=tech.MFG_GRID):
    return -(-int(value) // grid) * grid


def union(boxes):
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no shapes")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def columns(boxes):
    """Boxes merged where their x ranges overlap, from the left."""
    merged = []
    for box in sorted(boxes):
        if merged and box[0] <= merged[-1][2]:
            merged[-1] = union([merged[-1], box])
        else:
            merged.append(box)
    return merged


def grow(box, dx, dy):
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def check(decoder):
    """Refuse a decoder that the generator cannot draw, before Magic starts."""
    size = decoder.size
    if size.nfet not in kit.NFETS or size.pfet not in kit.PFETS:
        raise ValueError(f"{size.nfet} and {size.pfet} are not thick-oxide devices of the kit "
                         f"({', '.join(list(kit.NFETS) + list(kit.PFETS))})")
    if not decoder.gates:
        raise ValueError("the decoder has no gates")
    names = set()
    for gate in decoder.gates:
        if KINDS.get(gate.kind) != len(gate.inputs):
            raise ValueError(f"gate {gate.name}: no layout for a {gate.kind} of {len(gate.inputs)} inputs")
        if gate.output in RAILS or set(gate.inputs) & set(RAILS):
            raise ValueError(f"gate {gate.name} ties a rail to a signal")
        if gate.name in names:
            raise ValueError(f"gate {gate.name} appears twice")
        names.add(gate.name)
    for device in decoder.devices():
        model = size.nfet if device.kind == "n" else size.pfet
        shortest = (kit.NFETS if device.kind == "n" else kit.PFETS)[model]
        if not device.width >= kit.MIN_WIDTH[model]:
            raise ValueError(f"{device.name}: w = {device.width} um is under the {kit.MIN_WIDTH[model]} um minimum")
        if not device.length >= shortest:
            raise ValueError(f"{device.name}: l = {device.length} um is under the {shortest} um minimum")
    nets = {net for gate in decoder.gates for net in gate.inputs + (gate.output,)} | set(RAILS)
    missing = [port for port in decoder.ports if port not in nets]
    if missing:
        raise ValueError(f"ports {missing} are on no gate")


def rows(decoder):
    """The gates in two rows: the gates joined to the first wiper phase, and all the others.

    Gates that share a signal net stay in one row, so that no wire runs between the rows. Within a row,
    each group of joined gates keeps the decoder's order.
    """
    groups = []
    for gate in decoder.gates:
        nets = set(gate.inputs) | {gate.output}
        joined = [group for group in groups if group[0] & nets]
        group = (nets.union(*(g[0] for g in joined)), [g for j in joined for g in j[1]] + [gate])
        groups = [g for g in groups if g not in joined] + [group]
    order = {gate.name: i for i, gate in enumerate(decoder.gates)}
    groups = [sorted(gates, key=lambda gate: order[gate.name]) for _, gates in
              sorted(groups, key=lambda group: min(order[gate.name] for gate in group[1]))]
    first = decoder.outputs[0]
    wiper = [group for group in groups if any(gate.output == first for gate in group)]
    others = [gate for group in groups if group not in wiper for gate in group]
    if not wiper or not others:
        raise ValueError("the decoder's gates do not form two rows, the wiper phases' and the others'")
    return [gate for group in wiper for gate in group], others


def cell_key(device, facing):
    """Device cells are shared by devices of one kind, size and gate contact side."""
    return device.kind, device.width, device.length, facing


def cell_name(key):
    kind, width, length, facing = key
    return f"{LIBNAME}_dec_{kind}{'u' if facing > 0 else 'd'}_w{fmt(width)}_l{fmt(length)}"


def facings(decoder):
    """Gate contact side of every device, +1 up and -1 down: each row's contacts face its channel."""
    found = {}
    for index, row in enumerate(rows(decoder)):
        n_facing = 1 if index % 2 == 0 else -1
        for gate in row:
            for device in gate.devices():
                found[device.name] = n_facing if device.kind == "n" else -n_facing
    return found


def draw_devices(decoder, libdir, workdir):
    """Every device cell, one finger each, drawn by the kit's generator; keyed as cell_key."""
    check(decoder)
    facing = facings(decoder)
    generators = {"n": decoder.size.nfet, "p": decoder.size.pfet}
    cells = {}
    for device in decoder.devices():
        key = cell_key(device, facing[device.name])
        if key in cells:
            continue
        name = cell_name(key)
        # no guard ring, because the rows' tap rails are the bulk taps
        params = {"w": device.width, "l": device.length, "nf": 1, "guard": 0,
                  "topc": int(key[3] > 0), "botc": int(key[3] < 0)}
        cells[key] = magic.draw_device(name, generators[device.kind], params, libdir, [],
                                       workdir=Path(workdir) / name)
    return cells


class Placed:
    """A schematic device, the cell that draws it, and where that cell's origin sits."""

    def __init__(self, device, cell, facing):
        self.device = device
        self.cell = cell
        self.facing = facing
        self.x = 0
        self.y = 0
        kind = device.kind
        rects = cell.rects
        self.local_mos = union(rects.get(f"mv{kind}mos", []))
        self.local_diff = union(rects.get(f"mv{kind}diff", []) + [self.local_mos])
        self.local_strips = columns(rects.get(f"mv{kind}diffc", []))
        self.local_pad = union(rects.get("polycont", []))
        if len(self.local_strips) != 2:
            raise magic.MagicError(f"{cell.name}: {len(self.local_strips)} contact strips, not a one-finger device")
        self.gate_offset = tech.snap((self.local_mos[0] + self.local_mos[2]) / 2)
        self.left_line = self.local_pad[0] - PAD_OVER - LINE_SPACE - LINE // 2 - self.gate_offset
        self.right_line = self.local_pad[2] + PAD_OVER + LINE_SPACE + LINE // 2 - self.gate_offset
        for line, strip in zip((self.left_line, self.right_line), self.local_strips):
            metal = grow(strip, *STRIP_METAL)
            if not (line - LINE // 2 < metal[2] - self.gate_offset and metal[0] - self.gate_offset < line + LINE // 2):
                raise magic.MagicError(f"{cell.name}: a line beside the gate contact misses its strip")

    def shift(self, box):
        return (box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y)

    @property
    def diff(self):
        return self.shift(self.local_diff)

    @property
    def strips(self):
        return [self.shift(strip) for strip in self.local_strips]

    @property
    def pad(self):
        return self.shift(self.local_pad)

    @property
    def gate_x(self):
        return self.x + self.gate_offset

    @property
    def height(self):
        return self.local_diff[3] - self.local_diff[1]

    @property
    def diff_left(self):
        return self.local_diff[0] - self.gate_offset

    @property
    def diff_right(self):
        return self.local_diff[2] - self.gate_offset

    @property
    def extent(self):
        """Left and right reach of the device's lines from its gate centre."""
        return -self.left_line + LINE // 2, self.right_line + LINE // 2

    def edge(self):
        """The diffusion edge that faces the channel."""
        diff = self.diff
        return diff[3] if self.facing > 0 else diff[1]

    def far_edge(self):
        diff = self.diff
        return diff[1] if self.facing > 0 else diff[3]

    def pad_reach(self):
        """How far the gate contact's metal1 stands out of the diffusion, towards the channel."""
        pad, diff = self.local_pad, self.local_diff
        return pad[3] + PAD_METAL[1] - diff[3] if self.facing > 0 else diff[1] - (pad[1] - PAD_METAL[1])

    def place(self, gate_x, edge):
        diff = self.local_diff
        y = edge - (diff[3] if self.facing > 0 else diff[1])
        x = gate_x - self.gate_offset
        if x % tech.MFG_GRID or y % tech.MFG_GRID:
            raise ValueError(f"{self.device.name} placed off grid at {x}, {y}")
        self.x, self.y = x, y


def oriented(slots, kind):
    """(device, left net, right net) of one gate's n or p devices side by side in input order.

    Series devices share their inner contacts, and parallel devices alternate, so that neighbours meet
    on one net.
    """
    result = []
    for device in (d for pair in slots for d in pair if d.device.kind == kind):
        nets = (device.device.drain, device.device.source)
        left = result[-1][2] if result and result[-1][2] in nets else device.device.drain
        right = nets[1] if left == nets[0] else nets[0]
        result.append((device, left, right))
    return result


def gate_span(slots):
    """One gate's slot centres from its first, the reach of its lines either side of them, and the span
    of its n and of its p diffusion."""
    offsets = [0]
    for (a, b), (c, d) in zip(slots, slots[1:]):
        offsets.append(offsets[-1] + max(a.extent[1], b.extent[1]) + LINE_SPACE + max(c.extent[0], d.extent[0]))
    reach = (max(d.extent[0] for d in slots[0]), offsets[-1] + max(d.extent[1] for d in slots[-1]))
    spans = {}
    for kind in ("n", "p"):
        found = [(offset + d.diff_left, offset + d.diff_right)
                 for offset, pair in zip(offsets, slots) for d in pair if d.device.kind == kind]
        spans[kind] = (min(low for low, _ in found), max(high for _, high in found))
    return offsets, reach, spans


class Row:
    """One row of gates: n devices and p devices either side of a routing channel."""

    def __init__(self, gates, placed):
        self.gates = gates
        self.slots = {}
        for gate in gates:
            devices = [placed[device.name] for device in gate.devices()]
            ns = [d for d in devices if d.device.kind == "n"]
            ps = [d for d in devices if d.device.kind == "p"]
            self.slots[gate.name] = list(zip(ns, ps))
        self.tracks = {}
        self.track_y = []
        self.columns = []
        self.column_boxes = []

    @property
    def devices(self):
        return [d for slots in self.slots.values() for pair in slots for d in pair]

    def side(self, kind):
        return [d for d in self.devices if d.device.kind == kind]

    def place_x(self, left, kinds=()):
        """Slots side by side, each n and p device centred on its slot's gate.

        For each side in kinds, a tap column goes in between two gates wherever a device would otherwise
        stand more than REACH from the column before it. Returns the right end of the row's lines.
        """
        self.columns = []
        bound = left
        last_diff = {}
        last_column = {}
        for gate in self.gates:
            slots = self.slots[gate.name]
            offsets, reach, spans = gate_span(slots)
            centre = bound + reach[0]
            needed = [kind for kind in kinds
                      if kind not in last_column or centre + spans[kind][1] - last_column[kind] > REACH]
            if needed:
                x0 = up(max([bound] + [last_diff[kind] + COLUMN_SPACE[kind] for kind in needed if kind in last_diff]))
                x1 = x0 + tech.TAP_WIDTH
                centre = max([centre, x1 + LINE_SPACE + reach[0]] +
                             [x1 + COLUMN_SPACE[kind] - spans[kind][0] for kind in needed])
                for kind in needed:
                    self.columns.append((kind, x0))
                    last_column[kind] = x0
            centre = up(centre)
            for kind in kinds:
                if centre + spans[kind][1] - last_column[kind] > REACH:
                    raise ValueError(f"gate {gate.name} is wider than a tap column reaches")
            for offset, pair in zip(offsets, slots):
                for device in pair:
                    device.x = centre + offset - device.gate_offset
            bound = centre + reach[1] + LINE_SPACE
            last_diff = {kind: centre + spans[kind][1] for kind in ("n", "p")}
        return bound - LINE_SPACE

    def place_side(self, kind, edge):
        for device in self.side(kind):
            device.place(device.x + device.gate_offset, edge)

    def lines(self):
        """(x, net, ends) of every metal1 line into the channel; ends are the y where it starts in devices."""
        found = {}

        def add(x, net, y):
            found.setdefault(x, []).append((net, y))

        for gate in self.gates:
            slots = self.slots[gate.name]
            for pair in slots:
                for device in pair:
                    add(device.gate_x, device.device.gate, self.pad_y(device))
            for kind in ("n", "p"):
                side = oriented(slots, kind)
                for i, (device, left, right) in enumerate(side):
                    bridged_left = i > 0 and side[i - 1][2] == left
                    if left == gate.output and not bridged_left:
                        add(device.gate_x + device.left_line, left, self.strip_y(device))
                    if right == gate.output:
                        add(device.gate_x + device.right_line, right, self.strip_y(device))
        lines = []
        for x, ends in sorted(found.items()):
            nets = {net for net, _ in ends}
            if len(nets) != 1 or len(ends) > 2:
                raise ValueError(f"lines of {sorted(nets)} collide at x = {x} nm")
            lines.append((x, ends[0][0], sorted(y for _, y in ends)))
        for (x0, net0, _), (x1, net1, _) in zip(lines, lines[1:]):
            if x1 - x0 < LINE + LINE_SPACE:
                raise ValueError(f"lines of {net0} and {net1} are {x1 - x0} nm apart")
        return lines

    def pad_y(self, device):
        pad = device.pad
        return tech.snap((pad[1] + pad[3]) / 2)

    def strip_y(self, device):
        return device.edge() - device.facing * STRIP_INSET

    def assign_tracks(self):
        """Left-edge packing of every net's span of lines onto metal2 tracks."""
        spans = {}
        for x, net, _ in self.lines():
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        ends = []
        self.tracks = {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
            for i, end in enumerate(ends):
                if low - TRACK_END >= end + TRACK_END + TRACK_SPACE:
                    break
            else:
                i = len(ends)
                ends.append(None)
            ends[i] = high
            self.tracks[net] = (i, low, high)
        return len(ends)

    def channel(self, floor):
        """Track heights from floor upwards."""
        count = max(i for i, _, _ in self.tracks.values()) + 1
        self.track_y = [floor + i * TRACK_PITCH for i in range(count)]
        return self.track_y[-1]


def floorplan(decoder, cells):
    """Every device placed, with the rows, taps and well, in nm with the lower GND tap's edge at y = 0.

    The lower row has its n devices at the bottom and the upper row is mirrored, so that the p devices
    of both rows share one n-well and the VCC tap between them.
    """
    facing = facings(decoder)
    placed = {}
    for gate in decoder.gates:
        for device in gate.devices():
            key = cell_key(device, facing[device.name])
            placed[device.name] = Placed(device, cells[key], key[3])
    lower, upper = (Row(gates, placed) for gates in rows(decoder))
    t = tech.TAP_WIDTH
    reach = t + TAP_SPACE
    ends = []
    for row in (lower, upper):
        far = [kind for kind in ("n", "p") if max(d.height for d in row.side(kind)) + reach > REACH]
        ends.append(row.place_x(EDGE, far))
    width = max(ends) + EDGE
    taps = {"gnd_lower": (0, 0, width, t)}

    # lower row
    ns, ps = lower.side("n"), lower.side("p")
    lower.place_side("n", reach + max(d.height for d in ns))
    lower.assign_tracks()
    top = lower.channel(max(d.edge() + d.pad_reach() for d in ns) + CHANNEL_MARGIN)
    lower.place_side("p", top + CHANNEL_MARGIN + max(d.pad_reach() for d in ps))
    vcc = max(d.diff[3] for d in ps) + TAP_SPACE
    taps["vcc"] = (NWELL_OVER_TAP, vcc, width - NWELL_OVER_TAP, vcc + t)
    well_bottom = min(d.y for d in ps)

    # upper row, mirrored
    ns, ps = upper.side("n"), upper.side("p")
    upper.place_side("p", vcc + t + TAP_SPACE + max(d.height for d in ps))
    upper.assign_tracks()
    top = upper.channel(max(d.edge() + d.pad_reach() for d in ps) + CHANNEL_MARGIN)
    upper.place_side("n", top + CHANNEL_MARGIN + max(d.pad_reach() for d in ns))
    gnd = max(d.diff[3] for d in ns) + TAP_SPACE
    taps["gnd_upper"] = (0, gnd, width, gnd + t)
    nwell = (0, well_bottom, width, max(d.y + d.cell.height for d in ps))

    # tap columns
    for row in (lower, upper):
        for kind, x0 in row.columns:
            devices = row.side(kind)
            tap = nearest_tap(devices[0], taps, "VCC" if kind == "p" else "GND")
            edge = devices[0].edge()
            if devices[0].facing > 0:
                row.column_boxes.append((kind, (x0, tap[1], x0 + t, edge), edge))
            else:
                row.column_boxes.append((kind, (x0, edge, x0 + t, tap[3]), edge))
    return placed, [lower, upper], taps, nwell, (0, 0, width, gnd + t)


def bridges(row):
    """metal1 between neighbouring contacts of one net inside a gate, over their common length."""
    shapes = []
    for slots in row.slots.values():
        for kind in ("n", "p"):
            side = oriented(slots, kind)
            for (a, _, net), (b, left, _) in zip(side, side[1:]):
                if net != left or net in RAILS:
                    continue
                sa, sb = grow(a.strips[1], *STRIP_METAL), grow(b.strips[0], *STRIP_METAL)
                shapes.append(tech.rect("metal1", sa[0], max(sa[1], sb[1]), sb[2], min(sa[3], sb[3]), net))
    return shapes


def rail_straps(row, taps):
    """metal1 from every source on a rail, straight out of the device's far end onto the tap strip."""
    shapes = []
    for slots in row.slots.values():
        for kind, rail in (("n", "GND"), ("p", "VCC")):
            for device, left, right in oriented(slots, kind):
                tap = nearest_tap(device, taps, rail)
                middle = (tap[1] + tap[3]) // 2
                for net, strip in zip((left, right), device.strips):
                    if net != rail:
                        continue
                    metal = grow(strip, *STRIP_METAL)
                    if device.facing > 0:
                        shapes.append(tech.rect("metal1", metal[0], middle, metal[2], metal[1] + STRIP_INSET, rail))
                    else:
                        shapes.append(tech.rect("metal1", metal[0], metal[3] - STRIP_INSET, metal[2], middle, rail))
    return shapes


def tap_rail(box, kind, net, end=None):
    """A metal1 rail over box, with short contacted tap islands along it at most TAP_PITCH apart.

    A tap contacted along its whole length puts a node of Magic's resistance extraction on every licon
    and mcon cut, so the taps are islands on a rail. A column's islands start at its channel end, and its
    other end lies on a row's tap rail.
    """
    x0, y0, x1, y1 = box
    shapes = [tech.rect("metal1", *box, net)]
    if x1 - x0 > y1 - y0:
        span = x1 - x0 - ISLAND
        count = -(-span // TAP_PITCH) + 1
        for k in range(count):
            x = x0 + tech.snap(k * span / (count - 1))
            shapes += tech.tap_strip(x, y0, x + ISLAND, y1, kind, net)
        return shapes
    # tap column
    length = y1 - y0
    down = end == y1
    k = 0
    while k == 0 or k * TAP_PITCH + ISLAND + TAP_PITCH // 2 <= length:
        y = y1 - ISLAND - k * TAP_PITCH if down else y0 + k * TAP_PITCH
        shapes += tech.tap_strip(x0, y, x1, y + ISLAND, kind, net)
        k += 1
    return shapes


def nearest_tap(device, taps, rail):
    names = ["vcc"] if rail == "VCC" else ["gnd_lower", "gnd_upper"]
    y = device.far_edge()
    return min((taps[name] for name in names), key=lambda tap: abs((tap[1] + tap[3]) / 2 - y))


def route_channel(dsn, row, name, ports):
    """Lines, vias and tracks of one channel on a laygo2 routing grid whose tracks are the row's own.

    The device contacts are 0.79 um apart at L = 0.5 um, which no uniform track pitch meets, so the
    grid's vertical tracks are the lines' own x and its horizontal tracks the channel's metal2 tracks
    and the lines' ends in the devices.
    """
    lines = row.lines()
    xs = [x for x, _, _ in lines]
    ys = sorted({y for _, _, ends in lines for y in ends} | set(row.track_y))
    grid = tech.routing_grid(name, "metal1", "metal2", vpitch=PERIOD, hpitch=PERIOD, vwidth=LINE,
                             hwidth=TRACK_WIDTH, vtracks=xs, htracks=ys)
    column = {x: i for i, x in enumerate(xs)}
    level = {y: j for j, y in enumerate(ys)}
    pins = []
    for x, net, ends in lines:
        track = row.track_y[row.tracks[net][0]]
        low, high = min(ends + [track]), max(ends + [track])
        wire = dsn.route(grid=grid, mn=[[column[x], level[low]], [column[x], level[high]]])
        wire.netname = net
        dsn.via(grid=grid, mn=[column[x], level[track]])
    for net, (index, low, high) in sorted(row.tracks.items()):
        y = row.track_y[index]
        wire = dsn.route(grid=grid, mn=[[column[low], level[y]], [column[high], level[y]]])
        wire.netname = net
        if net in ports:
            half = TRACK_WIDTH // 2
            pins.append(Pin(xy=tech.box(low - TRACK_END, y - half, high + TRACK_END, y + half),
                            layer=tech.layer("metal2", "pin"), netname=net, name=net))
    return pins


def gnd_straps(dsn, taps, outline):
    """metal2 up both sides of the cell from the lower GND tap to the upper one, with via1 on each tap."""
    lower, upper = taps["gnd_lower"], taps["gnd_upper"]
    template = tech.via_template("via1")
    x0, x1 = STRAP
    width = outline[2]
    for left, right in ((x0, x1), (width - x1, width - x0)):
        dsn.append(tech.rect("metal2", left, (lower[1] + lower[3]) // 2 - 200, right,
                             (upper[1] + upper[3]) // 2 + 200, "GND"))
        for tap in (lower, upper):
            via = template.generate()
            via.xy = np.array([(left + right) // 2, (tap[1] + tap[3]) // 2])
            dsn.append(via)


def design(decoder, cells, cell=CELL):
    check(decoder)
    placed, built, taps, nwell, outline = floorplan(decoder, cells)
    dsn = Design(name=f"{cell}_placed", libname=LIBNAME)
    grid = tech.grids()["placement"]
    pitch = tech.PLACEMENT_PITCH
    for name, device in placed.items():
        template = tech.native_template(device.cell, LIBNAME)
        dsn.place(inst=template.generate(name=name), grid=grid, mn=[device.x // pitch, device.y // pitch])

    # wells and taps
    dsn.append(tech.rect("nwell", *nwell))
    for name, tap in taps.items():
        kind, net = ("mvntap", "VCC") if name == "vcc" else ("mvptap", "GND")
        for shape in tap_rail(tap, kind, net):
            dsn.append(shape)
    for row in built:
        for kind, box, end in row.column_boxes:
            kind, net = ("mvntap", "VCC") if kind == "p" else ("mvptap", "GND")
            for shape in tap_rail(box, kind, net, end):
                dsn.append(shape)
    gnd_straps(dsn, taps, outline)

    # gates' own wiring
    for row in built:
        for shape in bridges(row) + rail_straps(row, taps):
            dsn.append(shape)

    # channels and pins
    ports = set(decoder.ports)
    for index, row in enumerate(built):
        for pin in route_channel(dsn, row, f"channel_{index}", ports):
            dsn.append(pin)
    # rail labels beside the taps' mcon, so they land on metal1 alone
    inset = (tech.TAP_WIDTH - tech.VIAS["mcon"].size) // 2
    middle = outline[2] // 2
    for net, tap in (("GND", taps["gnd_lower"]), ("VCC", taps["vcc"])):
        dsn.append(Pin(xy=tech.box(middle - 500, tap[1], middle + 500, tap[1] + inset),
                       layer=tech.layer("metal1", "pin"), netname=net, name=net))
    return dsn, outline, placed, built


def emit_tcl(dsn, ports, workdir, cell=CELL):
    """laygo2's cell, flattened.

    The cell's n-well overlaps the p device cells' own, which Magic's hierarchical checks refuse, so the
    cell is written flat and its ports made again in the schematic's order.
    """
    lines = [magic.laygo2_tcl(dsn, LIBNAME, ports, workdir, scale=tech.SCALE, techname=tech.TECH_NAME),
             f"flatten {cell}", f"load {cell}", "select top cell", "edit"]
    for index, port in enumerate(ports, start=1):
        lines += [f"findlabel {port}", f"port make {index}"]
    return "\n".join(lines) + "\n"


def build(decoder, outdir="build"):
    cell = decoder.name
    outdir = Path(outdir)
    libdir = outdir / "mag"
    workdir = (outdir / "magic" / cell).resolve()
    cells = draw_devices(decoder, libdir, workdir)
    dsn, outline, _, _ = design(decoder, cells, cell)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = emit_tcl(dsn, decoder.ports, workdir, cell)
    (workdir / f"{cell}_laygo2.tcl").write_text(tcl)
    mag, gds = magic.write_cell(cell, tcl, outdir, libpaths=[libdir], workdir=workdir)
    width, height = (outline[2] - outline[0]) / tech.UM, (outline[3] - outline[1]) / tech.UM
    return {"mag": mag, "gds": gds, "size_um": (width, height), "area_um2": width * height}
